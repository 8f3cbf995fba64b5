"""Build the slices' GDS: python -m asdec.build [CELL ...]"""

import argparse
import sys
from pathlib import Path

from asdec.slices import decoders, drivers, muxes, postdecoders

SLICES = {**decoders.SLICES, **postdecoders.SLICES, **muxes.SLICES, **drivers.SLICES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.build")
    parser.add_argument("cells", nargs="*", help="cells to build (default: all)")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--devices", default="build/devices")
    args = parser.parse_args(argv)

    names = args.cells or sorted(SLICES)
    unknown = [name for name in names if name not in SLICES]
    if unknown:
        print(f"asdec.build: unknown cells {unknown}", file=sys.stderr)
        return 1
    for name in names:
        sliced = SLICES[name](args.devices)
        path = sliced.write(Path(args.out) / f"{name}.gds")
        print(f"{name}: {sliced.width:.2f} x {sliced.height:.2f} um -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
