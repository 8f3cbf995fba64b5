"""python -m asdec.bench BENCH CELL, started by signoff run once per corner."""

import argparse
import sys

from asdec.bench import leakage, paper
from asdec.bench.common import from_signoff
from asdec.characterise.arcs import ArcError
from asdec.characterise.ngspice import CharacteriseError

BENCHES = {"paper": paper.main, "leakage": leakage.main}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench](from_signoff(args.cell))
    except (ArcError, CharacteriseError) as error:
        print(f"asdec.bench {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
