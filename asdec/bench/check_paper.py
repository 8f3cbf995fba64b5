"""Hand checks of the paper bench on 2-4LP at the typical corner:
python -m asdec.bench.check_paper --netlists build/extracted."""

import argparse
import sys
from pathlib import Path

from asdec.bench import paper
from asdec.bench.common import BenchError, own_setting
from asdec.characterise.ngspice import CharacteriseError

CELL = "asdec_dec2to4_lp"
CORNER = "typ_1p20V_25C"
LIMITS = "signoff/asdec.limits.toml"
# Design review note, R2: C V^2 of one 3 fF output at 1.2 V
STEP_ENERGY = 4.32e-15
# a loaded output switches more slowly, which adds some short-circuit energy to the difference
STEP_TOLERANCE = 0.10
# the buffers' own short-circuit energy changes with their load, so the second sum agrees less closely
SUM_TOLERANCE = 0.15


def agrees(measured, expected, tolerance):
    if expected == 0:
        raise BenchError("nothing to compare with")
    return abs(measured - expected) <= tolerance * abs(expected)


def step_energy(wave, states, vdd, before, after):
    """Energy from both supplies over the first step from state before to state after."""
    for k in range(1, len(states)):
        if states[k - 1] == before and states[k] == after:
            start = paper.starts(states)[k]
            return sum(paper.energy(wave, label, vdd, start, start + paper.STEP)
                       for label in ("slice", "buffer"))
    raise BenchError(f"the sequence has no step from {before} to {after}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench.check_paper")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--work", default="build/check_paper")
    args = parser.parse_args(argv)
    work = Path(args.work)

    try:
        setting = own_setting(CELL, LIMITS, CORNER, Path(args.netlists) / f"{CELL}.spice", work / "bench")
        vdd = setting.corner.vdd
        found, _ = paper.names(CELL, setting.netlist)
        states = paper.sequence(found.inputs)

        # 00 TO 01, the load's C V^2 as the difference of a loaded and an unloaded run
        loaded = paper.simulate(setting, states, work / "loaded", True, paper.LOAD)
        unloaded = paper.simulate(setting, states, work / "unloaded", True, 0)
        before, after = {"A": 0, "B": 0}, {"A": 0, "B": 1}
        whole = step_energy(loaded, states, vdd, before, after)
        measured = whole - step_energy(unloaded, states, vdd, before, after)
        expected = paper.LOAD * vdd ** 2
        print(f"{CELL} {CORNER}: 00 to 01 step {whole * 1e15:.3f} fJ, loaded less unloaded "
              f"{measured * 1e15:.3f} fJ, C V^2 {expected * 1e15:.3f} fJ")
        ok = agrees(measured, expected, STEP_TOLERANCE)
        if abs(expected - STEP_ENERGY) > 1e-18:
            raise BenchError(f"C V^2 is {expected * 1e15:.3f} fJ where the review gives 4.32 fJ")

        # POWER, every supply less the bare bench against the slice's VDD and its pins
        result = paper.bench(setting)
        parts = result.supply + result.pins
        print(f"{CELL} {CORNER}: bench energy {result.energy * 1e15:.1f} fJ, slice VDD "
              f"{result.supply * 1e15:.1f} fJ plus VDD times the input charge "
              f"{result.pins * 1e15:.1f} fJ = {parts * 1e15:.1f} fJ")
        ok = agrees(result.energy, parts, SUM_TOLERANCE) and ok
    except CharacteriseError as error:
        print(f"asdec.bench.check_paper: {error}", file=sys.stderr)
        return 1

    print("asdec.bench.check_paper: " + ("agrees" if ok else "DISAGREES"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
