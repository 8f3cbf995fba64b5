"""Our arc runs on kit cells, compared with the kit's own Liberty tables:
python -m asdec.characterise.reference --kit-lib PATH --netlists DIR --work DIR CELL ...

The kit's tables are interpolated at our grid points that lie inside their indices. An error
is ours less the kit's, over the kit's. Its size never fails the run. Of a three-state output
the enable is compared and the disable is not, since the kit's disable delay is flat along the
load with a transition equal to it, which is no measure of ours.
"""

import argparse
import sys
import time
from pathlib import Path

import numpy as np
import sympy
from liberty.parser import parse_liberty
from liberty.types import EscapedString, parse_boolean_function

from asdec.characterise import decks, tables
from asdec.characterise.arcs import THREE_STATE, ArcError, arcs
from asdec.characterise.ngspice import CharacteriseError
from asdec.characterise.pool import run_all
from asdec.liberty import THRESHOLDS, UNITS

CORNER = "typ_1p20V_25C"
DELAYS = ("cell_rise", "cell_fall")
TRANSITIONS = ("rise_transition", "fall_transition")
# the kit's header must give our units and thresholds, or its tables measure something else
HEADER = [pair for pair in UNITS if pair[0] in ("time_unit", "capacitive_load_unit")] + THRESHOLDS


# KIT LIBERTY
def plain(value):
    if isinstance(value, list):
        return [plain(item) for item in value]
    if isinstance(value, EscapedString):
        return value.value
    if isinstance(value, (int, float)):
        return float(value)
    return str(value).strip('"')


def read_library(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None
    # liberty-parser raises errors of several unrelated types on a bad file
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise CharacteriseError(f"cannot parse {path}: {error}") from None
    for name, ours in HEADER:
        theirs = library.get_attributes(name)
        if [plain(found) for found in theirs] != [plain(ours)]:
            raise CharacteriseError(f"{path}: {name} is {theirs or 'not given'}, not {ours}")
    return library


def only(groups, what):
    if len(groups) != 1:
        raise CharacteriseError(f"{what}: found {len(groups)}, not one")
    return groups[0]


def kit_cell(library, cell):
    found = [group for group in library.get_groups("cell") if plain(group.args[0]) == cell]
    return only(found, f"cell {cell} in the kit Liberty")


def same_states(first, second):
    first = parse_boolean_function(first) if first else sympy.true
    second = parse_boolean_function(second) if second else sympy.true
    return sympy.satisfiable(sympy.Xor(first, second)) is False


def kit_pin(cell_group, cell, output):
    pins = [group for group in cell_group.get_groups("pin") if plain(group.args[0]) == output]
    return only(pins, f"pin {output} of {cell} in the kit Liberty")


def kit_arc(cell_group, arc):
    """The kit's timing group of our arc, of the same pin, output and kind. Of the pin's groups
    the one whose when holds exactly our side state is taken; where none has a when, their one
    group serves every side state."""
    output = kit_pin(cell_group, arc.cell, arc.output)
    kind = "three_state_enable" if arc.kind == THREE_STATE else "combinational"
    groups = [group for group in output.get_groups("timing") if plain(group.get("related_pin")) == arc.pin
              and plain(group.get("timing_type", "combinational")) == kind]
    what = f"the kit's arc for {arc.label}"
    bare = [group for group in groups if not plain(group.get("when", ""))]
    matching = [group for group in groups if group not in bare and arc.when
                and same_states(plain(group.get("when")), arc.when)]
    if matching:
        group = only(matching, what)
    elif arc.when and arc.kind != THREE_STATE and len(bare) != len(groups):
        raise CharacteriseError(f"{what}: none of the kit's {len(groups)} groups of {arc.pin} holds "
                                f"the condition {arc.when}")
    else:
        group = only(bare, what)
    sense = plain(group.get("timing_sense"))
    if sense != arc.sense:
        raise CharacteriseError(f"{arc.label}: the kit's arc is {sense}, ours {arc.sense}")
    return group


def own_load(pin, kind, index_2):
    """The kit counts a three-state output's own capacitance in its tables' load index, whose
    first load is min_capacitance plus the pin's capacitance of the table's edge. Our load is
    the one outside the pin, so it is shifted by the first load less min_capacitance, which
    puts our lightest load on the kit's first where the two start alike."""
    if not plain(pin.get("three_state", "")):
        return 0.0
    edge = "rise" if "rise" in kind else "fall"
    try:
        own, least = (float(plain(pin.get(name))) for name in (f"{edge}_capacitance", "min_capacitance"))
    except (TypeError, ValueError):
        raise CharacteriseError(f"three-state pin {plain(pin.args[0])}: no {edge}_capacitance "
                                "or min_capacitance") from None
    shift = index_2[0] - least
    if abs(shift - own) > 1e-6 * index_2[0]:
        raise CharacteriseError(f"three-state pin {plain(pin.args[0])}: the {kind} table's first load "
                                f"{index_2[0]:g} is not min_capacitance {least:g} plus {own:g}")
    return shift


def kit_table(library, timing, kind):
    """Index 1, index 2 and values of one table. Indices that the table leaves out come from
    its template."""
    table = only(timing.get_groups(kind), f"{kind} table")
    source = table
    if "index_1" not in table or "index_2" not in table:
        source = only(library.get_groups("lu_table_template", table.args[0]),
                      f"template {table.args[0]}")
    index_1 = source.get_array("index_1").ravel()
    index_2 = source.get_array("index_2").ravel()
    values = table.get_array("values")
    if values.shape != (len(index_1), len(index_2)):
        raise CharacteriseError(f"{kind}: {values.shape} values for indices of "
                                f"{len(index_1)} and {len(index_2)}")
    for index in (index_1, index_2):
        if len(index) < 2 or not (np.diff(index) > 0).all():
            raise CharacteriseError(f"{kind}: index {list(index)} does not rise over two points or more")
    return index_1, index_2, values


# COMPARISON
def inside(index_1, index_2, slew, load):
    return index_1[0] <= slew <= index_1[-1] and index_2[0] <= load <= index_2[-1]


def bilinear(index_1, index_2, values, slew, load):
    """The table at one point from the four grid points around it."""
    if not inside(index_1, index_2, slew, load):
        raise CharacteriseError(f"slew {slew:g} and load {load:g} lie outside the table")
    i = min(int(np.searchsorted(index_1, slew, side="right")) - 1, len(index_1) - 2)
    j = min(int(np.searchsorted(index_2, load, side="right")) - 1, len(index_2) - 2)
    u = (slew - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (load - index_2[j]) / (index_2[j + 1] - index_2[j])
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


def errors(ours, slews, loads, index_1, index_2, values):
    """Relative errors of our table against the kit's at our points inside the kit's indices."""
    found = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            if not inside(index_1, index_2, slew, load):
                continue
            kit = bilinear(index_1, index_2, values, slew, load)
            if kit <= 0:
                raise CharacteriseError(f"the kit's table is {kit:g} at slew {slew:g} and load {load:g}")
            found.append((ours[i][j] - kit) / kit)
    return found


def median(values):
    values = sorted(values)
    if not values:
        raise CharacteriseError("no values to take the median of")
    middle = len(values) // 2
    if len(values) % 2:
        return values[middle]
    return (values[middle - 1] + values[middle]) / 2


def compare(library, runs):
    """Relative errors of every arc and table kind, as (arc, kind, errors)."""
    found = []
    for run in runs:
        arc = run["arc"]
        cell = kit_cell(library, arc.cell)
        timing = kit_arc(cell, arc)
        pin = kit_pin(cell, arc.cell, arc.output)
        ours = tables.enable_timing(run) if arc.kind == THREE_STATE else tables.timing(run)
        for kind in (kind for kind in DELAYS + TRANSITIONS if kind in ours):
            index_1, index_2, values = kit_table(library, timing, kind)
            loads = [load + own_load(pin, kind, index_2) for load in run["loads"]]
            points = errors(ours[kind], decks.SLEWS, loads, index_1, index_2, values)
            if not points:
                raise CharacteriseError(f"{arc.label} {kind}: none of our points lies inside the kit's table")
            found.append((arc, kind, points))
    return found


# REPORT
def percent(values):
    absolute = median([abs(value) for value in values]) * 100
    return (f"{len(values):6d} {absolute:14.1f} {median(values) * 100:+13.1f}"
            f" {min(values) * 100:+8.1f} {max(values) * 100:+8.1f}")


def report(cell, found, out=sys.stdout):
    print(f"{'arc':36s} {'kind':16s} {'points':>6s} {'median |error|':>14s} {'median error':>13s}"
          f" {'least':>8s} {'greatest':>8s}", file=out)
    for arc, kind, points in found:
        if arc.cell == cell:
            print(f"{arc.label:36s} {kind:16s} {percent(points)}", file=out)
    for name, kinds in (("delays", DELAYS), ("slews", TRANSITIONS)):
        pooled = [value for arc, kind, points in found if arc.cell == cell and kind in kinds
                  for value in points]
        print(f"{cell + ' ' + name:36s} {'all':16s} {percent(pooled)}", file=out)
    print(file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.characterise.reference")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--kit-lib", required=True, help="the kit's Liberty at the corner")
    parser.add_argument("--limits", default="signoff/asdec.limits.toml")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/reference")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores given)")
    args = parser.parse_args(argv)

    start = time.monotonic()
    try:
        corners = decks.corners(args.limits)
        if args.corner not in corners:
            raise CharacteriseError(f"{args.limits} has no corner {args.corner}")
        corner = corners[args.corner]
        library = read_library(args.kit_lib)

        # Every kit arc and netlist is found before any run starts
        jobs = []
        for cell in args.cells:
            group = kit_cell(library, cell)
            for arc in arcs(cell):
                kit_arc(group, arc)
            netlist = Path(args.netlists) / f"{cell}.spice"
            if not netlist.is_file():
                raise CharacteriseError(f"no extracted netlist {netlist}")
            jobs += [(label, job) for label, job, kind in tables.jobs(cell, corner, netlist, args.work)
                     if kind == "arc"]

        found = compare(library, run_all(jobs, workers=args.jobs))
    except (CharacteriseError, ArcError) as error:
        print(f"asdec.characterise.reference: {error}", file=sys.stderr)
        return 1

    print(f"Our {corner.name} arcs against {args.kit_lib}")
    print("Errors are ours less the kit's, over the kit's, in percent.\n")
    for cell in args.cells:
        report(cell, found)
    print(f"{len(jobs)} arc runs in {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
