"""The bench inverter's pMOS width, chosen once at the typical corner for equal rise and fall
delay: python -m asdec.bench.inverter."""

import argparse
import sys
from pathlib import Path

from asdec.bench.common import BenchError, own_header
from asdec.characterise.decks import corners
from asdec.characterise.measure import delay
from asdec.characterise.ngspice import CharacteriseError, read_wrdata, run

WN = 0.74
LENGTH = 0.13
EDGE = 20e-12
# A width search of this many halvings between the bounds ends well below the 0.01 um we keep
HALVINGS = 14
BOUNDS = (0.74, 3.0)


def deck(header, vdd, wp):
    """A chain of three inverters from a ramp; the middle one drives the last."""
    rise, fall, stop = 0.1e-9, 1.1e-9, 2.1e-9
    return "\n".join([
        "* bench inverter, equal rise and fall delay",
        f".include {header}",
        ".subckt bench_inverter in out vdd vss",
        f"xn out in vss vss sg13_lv_nmos w={WN}u l={LENGTH}u ng=1 m=1",
        f"xp out in vdd vdd sg13_lv_pmos w={wp:.4f}u l={LENGTH}u ng=1 m=1",
        ".ends",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"vin in 0 pwl(0 0 {rise:g} 0 {rise + EDGE:g} {vdd:g} {fall:g} {vdd:g} {fall + EDGE:g} 0)",
        "x1 in first vdd vss bench_inverter",
        "x2 first second vdd vss bench_inverter",
        "x3 second third vdd vss bench_inverter",
        ".control",
        "set numdgt=12",
        f"tran 0.1p {stop:g} 0 1p",
        "wrdata chain.txt v(first) v(second)",
        ".endc",
        ".end",
        "",
    ])


def skew(header, vdd, wp, folder):
    """Rising less falling output delay of the middle inverter, in s."""
    run(deck(header, vdd, wp), folder)
    wave = read_wrdata(Path(folder) / "chain.txt", ["first", "second"])
    t = wave["time"]
    rising = delay(t, wave["first"], wave["second"], vdd, False, True)
    falling = delay(t, wave["first"], wave["second"], vdd, True, False)
    return rising - falling


def search(corner, folder):
    folder = Path(folder)
    header = own_header(corner, folder / "header.spice")
    low, high = BOUNDS
    if skew(header, corner.vdd, high, folder / "run") > 0 or skew(header, corner.vdd, low, folder / "run") < 0:
        raise BenchError(f"equal delays lie outside {low} to {high} um")
    for _ in range(HALVINGS):
        middle = (low + high) / 2
        if skew(header, corner.vdd, middle, folder / "run") > 0:
            low = middle
        else:
            high = middle
    return round((low + high) / 2, 2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench.inverter")
    parser.add_argument("--limits", default="signoff/asdec.limits.toml")
    parser.add_argument("--corner", default="typ_1p20V_25C")
    parser.add_argument("--work", default="build/bench_inverter")
    args = parser.parse_args(argv)
    try:
        found = corners(args.limits)
        if args.corner not in found:
            raise BenchError(f"{args.limits} has no corner {args.corner}")
        print(f"wp_um = {search(found[args.corner], args.work):.2f}")
    except CharacteriseError as error:
        print(f"asdec.bench.inverter: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
