"""The comparison table of the paper bench and the leakage bench, from signoff's reports:
python -m asdec.report. It prints and gates nothing."""

import argparse
import csv
import json
import sys
from pathlib import Path

# "Design of Low-Power High-Performance 2-4 and 4-16 Mixed-Logic Line Decoders", Section IV.C:
# percent less than the conventional decoder, a cost negative
PAPER = {
    "asdec_dec2to4_lp": {"power": 9.3, "delay": -26.7, "pdp": -15.7},
    "asdec_dec2to4_hp": {"power": 8.2, "delay": 4.3, "pdp": 15.7},
    "asdec_dec2to4_lpi": {"power": 13.3, "delay": 11.0, "pdp": 25.0},
    "asdec_dec2to4_hpi": {"power": 11.2, "delay": 13.2, "pdp": 25.7},
    "asdec_dec4to16_lp": {"power": 7.4, "delay": 4.5, "pdp": 11.1},
    "asdec_dec4to16_hp": {"power": 6.5, "delay": 9.3, "pdp": 15.3},
}

# "Performance analysis of 1:2 demultiplexers in pass-transistor and CMOS logic", Table 2 (power
# in uW and delay in ps, at its own process and 1.2 V) and Section III (the 6T in half the area
# of the 14T, as percent less)
STUDY = {
    "asdec_demux2_pt": {"power": 4.65, "delay": 2100.0},
    "asdec_demux2_cmos": {"power": 20.36, "delay": 12200.0},
}
STUDY_AREA = 50.0
STUDY_PAIR = ("asdec_demux2_pt", "asdec_demux2_cmos")

# each slice, its conventional counterpart and the counterpart's kit-cell block
PAIRS = {
    "asdec_dec2to4_lp": ("asdec_dec2to4_cmos", "kit_dec2to4_nor"),
    "asdec_dec2to4_hp": ("asdec_dec2to4_cmos", "kit_dec2to4_nor"),
    "asdec_dec2to4_lpi": ("asdec_dec2to4_cmos_inv", "kit_dec2to4_nand"),
    "asdec_dec2to4_hpi": ("asdec_dec2to4_cmos_inv", "kit_dec2to4_nand"),
    "asdec_dec2to4_cmos": (None, "kit_dec2to4_nor"),
    "asdec_dec2to4_cmos_inv": (None, "kit_dec2to4_nand"),
    "asdec_postdec_nor2": (None, "kit_nor2"),
    "asdec_postdec_nand2": (None, "kit_nand2"),
    "asdec_mux2_tg": (None, "kit_mux2"),
    "asdec_demux2_pt": ("asdec_demux2_cmos", "kit_demux2"),
    "asdec_demux2_cmos": (None, "kit_demux2"),
    "asdec_linedrv_tri": (None, "kit_ebufn2"),
    "asdec_dec4to16_lp": ("asdec_dec4to16_cmos", None),
    "asdec_dec4to16_hp": ("asdec_dec4to16_cmos", None),
    "asdec_dec4to16_cmos": (None, None),
}

# slices whose counterpart's kit-cell block is their own equivalent too
SHARED_KIT = ("asdec_demux2_pt",)
# slices that the plan compares with a kit-cell equivalent of their own
KIT_EQUIVALENTS = {cell: kit for cell, (counterpart, kit) in PAIRS.items()
                   if kit is not None and (counterpart is None or cell in SHARED_KIT)}
# the columns have the paper bench alone
NO_LEAKAGE = ("asdec_dec4to16_lp", "asdec_dec4to16_hp", "asdec_dec4to16_cmos")

# the spec rows' prefixes in each configuration
PREFIXES = {
    "asdec": {"asdec_dec2to4_" + short: short for short in ("cmos", "cmos_inv", "lp", "hp", "lpi", "hpi")},
    "periphery": {"asdec_postdec_nor2": "nor2", "asdec_postdec_nand2": "nand2",
                  "asdec_mux2_tg": "mux2", "asdec_linedrv_tri": "linedrv",
                  "asdec_demux2_pt": "demux2_pt", "asdec_demux2_cmos": "demux2_cmos"},
    "arrays": {"kit_dec2to4_nor": "nor", "kit_dec2to4_nand": "nand", "kit_nor2": "kit_nor2",
               "kit_nand2": "kit_nand2", "kit_mux2": "kit_mux2", "kit_ebufn2": "kit_ebufn2",
               "kit_demux2": "kit_demux2",
               "asdec_dec4to16_lp": "col_lp", "asdec_dec4to16_hp": "col_hp",
               "asdec_dec4to16_cmos": "col_cmos"},
}

MEASURES = ("delay", "power", "pdp")
STATES = ("00", "01", "10", "11")
# the input states of each cell with other inputs than two, read in name order
STATES_OF = {cell: tuple(f"{k:03b}" for k in range(8)) for cell in ("asdec_mux2_tg", "kit_mux2")}
# kit_ebufn2's leakage rows read A and TE_B, and its bench drives TE_B with the complement of the
# driver's OE, so each of the driver's states is read from the row of the opposite TE_B
ROWS_OF = {"kit_ebufn2": {"00": "01", "01": "00", "10": "11", "11": "10"}}
# the paper's gains are judged at the typical corner, the nearest to its averaged runs
JUDGED = "typ_1p20V_25C"
# A slice is behind its kit cell when a figure is worse by more than this, in %. Our 20T
# slices and the kit-cell blocks hold the same circuit, and their leakage differs by 1e-5%.
BEHIND = 0.1


class ReportError(Exception):
    pass


def read_run(folder):
    """report.json's figures and spec/values.csv's rows of one signoff run."""
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        with open(folder / "spec" / "values.csv", newline="") as handle:
            rows = list(csv.DictReader(handle))
    except (OSError, json.JSONDecodeError) as error:
        raise ReportError(f"cannot read the run in {folder}: {error}") from None
    values = {}
    for row in rows:
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except (KeyError, ValueError):
            raise ReportError(f"{folder}/spec/values.csv: unreadable row {row}") from None
    return report.get("figures", {}), values


def area(figures, cell):
    found = [value for name, value in figures.items() if name.endswith(f"{cell}.area_um2")]
    if len(found) != 1:
        raise ReportError(f"report.json gives {len(found)} area figures for {cell}")
    return float(found[0])


def states_of(cell):
    return STATES_OF.get(cell, STATES)


def figures_of(runs, cell, corner):
    """area, delay, power, PDP and leakage per state of one cell at one corner."""
    for run, prefixes in PREFIXES.items():
        if cell in prefixes:
            figures, values = runs[run]
            short = prefixes[cell]
            found = {"area": area(figures, cell)}
            for name in MEASURES:
                found[name] = lookup(values, f"{short}_{name}", corner)
            if cell in NO_LEAKAGE:
                found["leakage"] = None
                return found
            rows = ROWS_OF.get(cell, {})
            for state in states_of(cell):
                found[state] = lookup(values, f"{short}_leakage_{rows.get(state, state)}", corner)
            found["leakage"] = sum(found[state] for state in states_of(cell)) / len(states_of(cell))
            return found
    raise ReportError(f"no configuration holds {cell}")


def lookup(values, row, corner):
    if (row, corner) not in values:
        raise ReportError(f"spec/values.csv has no {row} at {corner}")
    return values[(row, corner)]


def gain(ours, theirs):
    """Percent less than the other figure."""
    return 100.0 * (theirs - ours) / theirs


def corners_of(runs):
    _, values = runs["asdec"]
    return sorted({corner for _, corner in values}, key=lambda corner: (corner != JUDGED, corner))


def misses(runs):
    """(cell, measure, our gain, the paper's) wherever our gain falls short of the paper's."""
    found = []
    for cell, paper in PAPER.items():
        ours = figures_of(runs, cell, JUDGED)
        counterpart = figures_of(runs, PAIRS[cell][0], JUDGED)
        for name in MEASURES:
            ours_gain = gain(ours[name], counterpart[name])
            if ours_gain < paper[name]:
                found.append((cell, name, ours_gain, paper[name]))
    return found


def behind(runs):
    """(cell, figure, ours, the kit's) wherever a slice is worse than its kit-cell equivalent."""
    found = []
    for cell, kit in KIT_EQUIVALENTS.items():
        ours = figures_of(runs, cell, JUDGED)
        theirs = figures_of(runs, kit, JUDGED)
        for name in ("area",) + MEASURES + ("leakage",):
            if gain(ours[name], theirs[name]) < -BEHIND:
                found.append((cell, name, ours[name], theirs[name]))
    return found


def pending_keys(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error}") from None
    return {line.split()[0]: line for line in lines if line.strip()}


def miss_key(cell, name):
    return f"brief:paper:{cell}.{name}"


def behind_key(cell, name):
    return f"brief:kit:{cell}.{name}"


def figure_rows(runs, corner):
    """Each cell's row of figures, slices beside their kit-cell equivalents, grouped by the
    cells' input states."""
    groups = {}
    for cell in PAIRS:
        for who in (cell, PAIRS[cell][1]) if PAIRS[cell][0] is None else (cell,):
            if who is None:
                continue
            found = figures_of(runs, who, corner)
            leakage = "".join(f" {found[state]:12.2f}" for state in states_of(who)) \
                if found["leakage"] is not None else ""
            groups.setdefault(states_of(who), []).append(
                f"{who:24} {found['area']:9.1f} {found['delay']:9.1f} {found['power']:9.3f} "
                f"{found['pdp']:8.3f}" + leakage)
    return groups


def study_gains():
    """The study's percent less of the 6T than the 14T, None where it gives no figure."""
    ours, theirs = (STUDY[cell] for cell in STUDY_PAIR)
    found = {name: gain(ours[name], theirs[name]) if name in ours and name in theirs else None
             for name in MEASURES}
    found["area"] = STUDY_AREA
    return found


def study_lines(runs, corner):
    """The 6T against the 14T in every figure and state, beside the study's gains."""
    cell, counterpart = STUDY_PAIR
    ours, theirs = figures_of(runs, cell, corner), figures_of(runs, counterpart, corner)
    study = study_gains()
    lines = [f"{cell} against {counterpart} at {corner}, percent less, a cost negative, beside "
             "the pass-transistor demultiplexer study (Table 2, Section III)", ""]
    lines.append(f"{'figure':12} {cell:>18} {counterpart:>18} {'percent less':>13} {'study':>7}")
    units = {"area": "um2", "delay": "ps", "power": "uW", "pdp": "fJ"}
    for name in ("area",) + MEASURES:
        given = f"{study[name]:7.1f}" if study[name] is not None else f"{'-':>7}"
        lines.append(f"{name + ' ' + units[name]:12} {ours[name]:18.4g} {theirs[name]:18.4g} "
                     f"{gain(ours[name], theirs[name]):13.1f} {given}")
    for state in states_of(cell):
        lines.append(f"{'leak ' + state + ' pA':12} {ours[state]:18.4g} {theirs[state]:18.4g} "
                     f"{gain(ours[state], theirs[state]):13.1f} {'-':>7}")
    lines += ["", "The study gives power and delay at its own process and 1.2 V, and the area "
              "of the 6T as half that of the 14T. It gives no PDP or leakage."]
    return lines


def table(runs, pending):
    lines = []
    for corner in corners_of(runs):
        lines += [f"Figures at {corner}", ""]
        for states, rows in figure_rows(runs, corner).items():
            header = f"{'cell':24} {'area um2':>9} {'delay ps':>9} {'power uW':>9} {'PDP fJ':>8}" + \
                "".join(f" {'leak ' + state + ' pA':>12}" for state in states)
            if lines[-1]:
                lines.append("")
            lines.append(header)
            lines += rows
        lines += ["", "A state reads A0 A1 S on the multiplexers, A S on the demultiplexers, A OE on "
                  "the line drivers (kit_ebufn2 with TE_B the complement of OE) and A B on every other cell."]
        lines += ["Delays run from 50% of the input's swing to 50% of VDD, but on asdec_demux2_pt, held to a "
                  "reduced swing, to half way between the output's levels at the ends of the step before and "
                  "its own."]
        lines += ["", f"Percent less than the counterpart at {corner}, a cost negative, "
                  "leakage as the mean of the states", ""]
        lines.append(f"{'slice':24} {'against':24} {'area':>7} {'delay':>7} {'power':>7} {'PDP':>7} "
                     f"{'leakage':>8} {'paper delay':>12} {'paper power':>12} {'paper PDP':>10}")
        for cell, (counterpart, kit) in PAIRS.items():
            ours = figures_of(runs, cell, corner)
            for other in (counterpart, kit):
                if other is None:
                    continue
                theirs = figures_of(runs, other, corner)
                row = f"{cell:24} {other:24}" + "".join(
                    f" {gain(ours[name], theirs[name]):7.1f}" for name in ("area",) + MEASURES)
                if ours["leakage"] is None or theirs["leakage"] is None:
                    row += f" {'-':>8}"
                else:
                    row += f" {gain(ours['leakage'], theirs['leakage']):8.1f}"
                if other == counterpart and cell in PAPER:
                    paper = PAPER[cell]
                    row += f" {paper['delay']:12.1f} {paper['power']:12.1f} {paper['pdp']:10.1f}"
                lines.append(row)

        lines += ["", f"Leakage per state, percent less than the kit-cell equivalent at {corner}", ""]
        for cell, kit in KIT_EQUIVALENTS.items():
            ours, theirs = figures_of(runs, cell, corner), figures_of(runs, kit, corner)
            lines.append(f"{cell:24} {kit:24}" + "".join(
                f" {state} {gain(ours[state], theirs[state]):6.1f}" for state in states_of(cell)))
        lines.append("")
        lines += study_lines(runs, corner)
        lines.append("")

    lines += [f"Paper gains missed at {JUDGED}", ""]
    for cell, name, ours, paper in misses(runs):
        key = miss_key(cell, name)
        state = "in signoff/pending" if key in pending else "NOT in signoff/pending"
        lines.append(f"{key}: {ours:.1f}% against the paper's {paper:.1f}%, {state}")

    lines += ["", f"Figures behind the kit-cell equivalent at {JUDGED}", ""]
    for cell, name, ours, theirs in behind(runs):
        key = behind_key(cell, name)
        state = "in signoff/pending" if key in pending else "NOT in signoff/pending"
        lines.append(f"{key}: {ours:.4g} against {theirs:.4g}, {state}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.report")
    parser.add_argument("--asdec", default="build/signoff/asdec")
    parser.add_argument("--periphery", default="build/signoff/periphery")
    parser.add_argument("--arrays", default="build/signoff/arrays")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        runs = {"asdec": read_run(args.asdec), "periphery": read_run(args.periphery),
                "arrays": read_run(args.arrays)}
        print(table(runs, pending_keys(args.pending)))
    except ReportError as error:
        print(f"asdec.report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
