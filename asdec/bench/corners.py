"""The paper and leakage benches at the corners of make corners, which neither CI nor signoff
runs. Each bench is started as signoff starts it, through bench/run with the SIGNOFF_ variables
of its corner, and its figures go to one table."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from asdec.bench.common import BenchError, own_setting, printed_values
from asdec.characterise.arcs import ArcError
from asdec.characterise.decks import corners
from asdec.characterise.ngspice import CharacteriseError
from asdec.characterise.pool import run_all

ROOT = Path(__file__).resolve().parents[2]
COMMAND = ROOT / "bench" / "run"
CORNERS = "signoff/corners.toml"
BENCHES = ("paper", "leakage")
FIELDS = ("cell", "corner", "bench", "figure", "value", "unit")

# a figure's unit is the last part of its name, as the benches print them
UNITS = {"ps": "ps", "uW": "uW", "fJ": "fJ", "pA": "pA", "pct": "%", "mV": "mV"}
PRINTED = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def split(name):
    """(figure, unit) of a printed name; swing levels are fractions of VDD."""
    stem, _, last = name.rpartition("_")
    if stem and last in UNITS:
        return stem, UNITS[last]
    if name.startswith("swing_"):
        return name, "VDD"
    return name, ""


def environment(setting, base=None):
    """The variables that signoff sets for a bench command at one corner."""
    found = dict(os.environ if base is None else base)
    found.update({
        "PYTHON": sys.executable,
        "SIGNOFF_HEADER": str(Path(setting.header).resolve()),
        "SIGNOFF_NETLIST": str(Path(setting.netlist).resolve()),
        "SIGNOFF_DIR": str(Path(setting.folder).resolve()),
        "SIGNOFF_CORNER": setting.corner.name,
        "SIGNOFF_PROCESS": setting.corner.process,
        "SIGNOFF_VDD": f"{setting.corner.vdd:g}",
        "SIGNOFF_TEMP": f"{setting.corner.temp:g}",
    })
    return found


def figures(output):
    """(name, value) of every figure a bench printed; a name printed twice or a value that is
    no finite number fails, and so does a bench that printed none."""
    found = printed_values(PRINTED.findall(output))
    if not found:
        raise BenchError("the bench printed no figure")
    strange = [name for name, value in found.items() if not math.isfinite(value)]
    if strange:
        raise BenchError(f"{' '.join(strange)} not finite")
    return list(found.items())


def job(bench, cell, corners_file, corner, netlists, out):
    """One bench run as a pool job; it returns its table rows."""
    def run():
        folder = Path(out) / "bench" / corner / f"{bench}_{cell}"
        folder.mkdir(parents=True, exist_ok=True)
        setting = own_setting(cell, corners_file, corner, Path(netlists) / f"{cell}.spice", folder)
        if not setting.netlist.is_file():
            raise BenchError(f"no extracted netlist {setting.netlist}")
        done = subprocess.run([str(COMMAND), bench, cell], cwd=ROOT, env=environment(setting),
                              capture_output=True, text=True)
        (folder / "command.log").write_text(done.stdout + done.stderr)
        if done.returncode:
            last = (done.stderr.strip().splitlines() or ["no message"])[-1]
            raise BenchError(f"exit {done.returncode}: {last}")
        return [(cell, corner, bench, *split(name), value) for name, value in figures(done.stdout)]
    return f"{corner} {bench} {cell}", run


def write_table(path, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(FIELDS)
        for cell, corner, bench, name, unit, value in rows:
            writer.writerow((cell, corner, bench, name, f"{value:.6g}", unit))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench.corners")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corners", default=CORNERS, help="file whose [[corner]] entries to run")
    parser.add_argument("--corner", action="append", help="only these corners")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--out", default="build/corners")
    parser.add_argument("--jobs", type=int, help="benches at once (default: the cores given)")
    args = parser.parse_args(argv)

    try:
        found = corners(args.corners)
        wanted = args.corner or list(found)
        unknown = [name for name in wanted if name not in found]
        if unknown:
            raise BenchError(f"{args.corners} has no corner {' '.join(unknown)}")
        jobs = [job(bench, cell, args.corners, corner, args.netlists, args.out)
                for corner in wanted for cell in args.cells for bench in BENCHES]

        start = time.monotonic()
        results = run_all(jobs, workers=args.jobs)
        path = write_table(Path(args.out) / "figures.csv", [row for rows in results for row in rows])
        print(f"{path}: {len(jobs)} bench runs in {time.monotonic() - start:.0f} s")
    except (ArcError, CharacteriseError) as error:
        print(f"asdec.bench.corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
