"""Second simulation of a column's worst delay: the sum of its predecoder's and postdecoder's
worst delays from their own paper benches at the loads they see in the column.
python -m asdec.bench.check_column, after signoff run signoff/arrays.toml."""

import argparse
import csv
import sys
from pathlib import Path

from liberty.parser import parse_liberty

from asdec.bench import paper
from asdec.bench.common import BenchError, own_setting, pending_verdict
from asdec.characterise.ngspice import CharacteriseError
from asdec.coupling import CouplingError, pending_rows, read_subckt

# each column, its predecoder and the prefix of its spec rows in signoff/arrays.toml
COLUMNS = {
    "asdec_dec4to16_lp": ("asdec_dec2to4_lpi", "col_lp"),
    "asdec_dec4to16_hp": ("asdec_dec2to4_hpi", "col_hp"),
    "asdec_dec4to16_cmos": ("asdec_dec2to4_cmos_inv", "col_cmos"),
}
POSTDECODER = "asdec_postdec_nor2"
# The first predecoder's lines feed the postdecoders' A pins and the second's their B pins.
LINES = {f"ab{k}": "A" for k in range(4)} | {f"cd{k}": "B" for k in range(4)}
FANOUT = 4
CORNER = "typ_1p20V_25C"
TOLERANCE = 15.0        # %
PENDING_KEY = "brief:second:"


# LOADS

def line_wiring(netlist, column):
    """The extracted capacitance on each predecoded line, in F."""
    try:
        capacitors, _ = read_subckt(netlist, column)
    except CouplingError as error:
        raise BenchError(str(error)) from None
    found = {name: 0.0 for name in LINES}
    for first, second, value, _ in capacitors:
        for net in (first, second):
            if net in found:
                found[net] += value * 1e-15
    empty = [name for name, value in found.items() if value <= 0]
    if empty:
        raise BenchError(f"{netlist}: no capacitance on line {' '.join(empty)}")
    return found


def pin_capacitance(library_path, cell, pin):
    """A pin's capacitance from a Liberty file, in F."""
    try:
        library = parse_liberty(Path(library_path).read_text())
    except OSError as error:
        raise BenchError(f"cannot read {library_path}: {error}") from None
    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise BenchError(f"{library_path}: {len(cells)} cells named {cell}")
    pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == pin]
    if len(pins) != 1:
        raise BenchError(f"{library_path}: {cell} has {len(pins)} pins named {pin}")
    return float(pins[0]["capacitance"]) * 1e-12


def line_load(wiring, pins):
    """The heaviest line's load, its wiring and the four postdecoder pins it feeds, in F."""
    loads = {name: wiring[name] + FANOUT * pins[LINES[name]] for name in LINES}
    name = max(sorted(loads), key=lambda key: loads[key])
    return name, loads[name]


# DELAYS

def column_delay(values, prefix):
    """The column's worst delay at typ from signoff's spec/values.csv, in s."""
    path = Path(values)
    row = f"{prefix}_delay"
    try:
        with open(path, newline="") as handle:
            rows = [entry for entry in csv.DictReader(handle) if entry.get("row") == row
                    and entry.get("where") == CORNER]
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if len(rows) != 1:
        raise BenchError(f"{path}: {len(rows)} rows {row} at {CORNER}")
    try:
        return float(rows[0]["value"]) * 1e-12
    except (TypeError, ValueError):
        raise BenchError(f"{path}: {row} at {CORNER} is not a number") from None


def difference(column, parts):
    """The sum against the column's delay, in % of the latter."""
    if not column > 0:
        raise BenchError(f"column delay {column:g} s is not above zero")
    return (parts - column) / column * 100


def judge(column, value, rows):
    """Report line and errors, given the difference in % and the pending rows."""
    shown = f"{value:+.1f}%"
    verdict, errors = pending_verdict(column, shown, abs(value) <= TOLERANCE, rows, PENDING_KEY + column,
                                      f"{TOLERANCE:g}%", f"{column}: the sum lies {shown} from the column's delay")
    return f"{column}  {shown}  limit {TOLERANCE:g}%  {verdict}", errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench.check_column")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--values", default="build/signoff/arrays/spec/values.csv")
    parser.add_argument("--library", default="lib/asdec_periphery_typ_1p20V_25C.lib")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--work", default="build/check_column")
    args = parser.parse_args(argv)
    netlists, work = Path(args.netlists), Path(args.work)

    errors = []
    try:
        rows = pending_rows(args.pending, PENDING_KEY)
        pins = {pin: pin_capacitance(args.library, POSTDECODER, pin) for pin in ("A", "B")}
        setting = own_setting(POSTDECODER, "signoff/periphery.limits.toml", CORNER,
                              netlists / f"{POSTDECODER}.spice", work / POSTDECODER)
        postdecoder = paper.bench(setting)
        print(f"{POSTDECODER} at {paper.LOAD * 1e15:g} fF: {postdecoder.delay * 1e12:.1f} ps")

        for column, (predecoder, prefix) in COLUMNS.items():
            line, load = line_load(line_wiring(netlists / f"{column}.spice", column), pins)
            setting = own_setting(predecoder, "signoff/asdec.limits.toml", CORNER,
                                  netlists / f"{predecoder}.spice", work / column)
            first = paper.bench(setting, load=load)
            measured = column_delay(args.values, prefix)
            parts = first.delay + postdecoder.delay
            print(f"{column}: {predecoder} at {load * 1e15:.1f} fF (line {line}) "
                  f"{first.delay * 1e12:.1f} ps plus {postdecoder.delay * 1e12:.1f} ps = "
                  f"{parts * 1e12:.1f} ps, the column's bench {measured * 1e12:.1f} ps")
            text, found = judge(column, difference(measured, parts), rows)
            print(text)
            errors += found
    except (CharacteriseError, CouplingError) as error:
        errors.append(str(error))

    for text in errors:
        print(f"asdec.bench.check_column: {text}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
