"""Characterise cells on their extracted netlists and write one Liberty file per corner:
python -m asdec.characterise --limits signoff/asdec.limits.toml --out build/lib CELL ..."""

import argparse
import sys
import time
from pathlib import Path

from asdec import template as T
from asdec.characterise import decks, tables
from asdec.characterise.arcs import ArcError
from asdec.characterise.ngspice import CharacteriseError
from asdec.characterise.pool import run_all
from asdec.liberty import LibertyError, library, write
from asdec.tiles import TileError, lef_size

# make lib writes the CI corners, make corners the fast ones
MADE_BY = ("make lib", "make corners")


def characterise(cells, corner, args):
    work = Path(args.work)
    jobs = []
    for cell in cells:
        netlist = Path(args.netlists) / f"{cell}.spice"
        if not netlist.is_file():
            raise CharacteriseError(f"no extracted netlist {netlist}")
        jobs += [(cell, kind, label, job) for label, job, kind in tables.jobs(cell, corner, netlist, work)]
    results = run_all([(label, job) for _, _, label, job in jobs], workers=args.jobs)

    found = {}
    for (cell, kind, _, _), result in zip(jobs, results):
        entry = found.setdefault(cell, {"arc": [], "capacitance": [], "leakage": None})
        if kind == "leakage":
            entry["leakage"] = result
        else:
            entry[kind].append(result)

    cells_content = {}
    for cell in cells:
        width, rows = lef_size(Path(args.lef) / f"{cell}.lef", cell)
        entry = found[cell]
        content = tables.assemble(cell, corner, entry["arc"], entry["capacitance"], entry["leakage"])
        cells_content[cell] = (width * rows * T.PITCH, content)
    name = f"{args.prefix}_{corner.name}"
    return write(Path(args.out) / f"{name}.lib", library(name, corner, cells_content, note(args.made_by)))


def note(made_by):
    """The header's note, naming the make target that writes the file."""
    if made_by not in MADE_BY:
        raise CharacteriseError(f"no make target {made_by!r} writes Liberty")
    return ("Written by asdec.characterise from ngspice runs on the netlists of signoff extract; "
            f"regenerate it with {made_by}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.characterise")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--limits", required=True, help="limits file whose [[corner]] entries to run")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef", default="lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--prefix", default="asdec")
    parser.add_argument("--jobs", type=int, help="ngspice runs at once (default: the cores given)")
    parser.add_argument("--made-by", default="make lib", choices=MADE_BY,
                        help="the make target that each file's header names")
    args = parser.parse_args(argv)

    try:
        found = decks.corners(args.limits)
        wanted = args.corner or list(found)
        unknown = [name for name in wanted if name not in found]
        if unknown:
            raise CharacteriseError(f"{args.limits} has no corner {' '.join(unknown)}")
        for name in wanted:
            start = time.monotonic()
            path = characterise(args.cells, found[name], args)
            print(f"{path}: {len(args.cells)} cells in {time.monotonic() - start:.0f} s")
    except (ArcError, CharacteriseError, LibertyError, TileError) as error:
        print(f"asdec.characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
