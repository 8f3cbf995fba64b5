"""Hand check of the high level of asdec_demux2_pt at the typical corner:
python -m asdec.bench.check_swing --netlists build/extracted.

Each output's lowest high level at the end of a step of the paper bench is held against VDD
less the threshold voltage of its pass device, which ngspice's operating point gives with the
device's source forced to that level and A and the device's gate at VDD. The threshold holds
the body effect of that source level. An output charged through an nMOS stops near that figure
and then creeps up in subthreshold (Design review note, R10), so at the end of a 2 ns step it
lies a little above it.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from asdec.bench import leakage, paper
from asdec.bench.check_leakage import devices
from asdec.bench.common import BenchError, own_setting, pending_verdict, printed_values
from asdec.characterise import ngspice
from asdec.characterise.decks import instance, ports
from asdec.characterise.measure import worst
from asdec.characterise.ngspice import CharacteriseError
from asdec.coupling import CouplingError, pending_rows

CELL = "asdec_demux2_pt"
LIMITS = "signoff/periphery.limits.toml"
CORNER = "typ_1p20V_25C"
PASS_MODEL = "sg13_lv_nmos"
# the select level that turns each output's pass device on
SELECTS = {"Y0": 0, "Y1": 1}
# Within 10% of VDD less the threshold: a level of a full VDD, or one a whole threshold lower,
# lies outside
TOLERANCE = 0.10
# a miss that signoff/pending lists under this key, with the measured figure, stays open
PENDING_KEY = "brief:hand:"


@dataclass(frozen=True)
class Level:
    output: str
    device: str
    high: float         # V, lowest high level at the end of a step
    vth: float          # V, the pass device's threshold with its source at that level
    vdd: float

    @property
    def hand(self):
        return self.vdd - self.vth


def difference(measured, hand):
    """The measured level against the hand figure, in % of the latter."""
    if not hand > 0:
        raise BenchError(f"VDD less the threshold is {hand:g} V, not above zero")
    return abs(measured - hand) / hand * 100


def agrees(measured, hand):
    return difference(measured, hand) <= TOLERANCE * 100


def judge(results, rows, cell=CELL):
    """Report line and errors for the output farthest from its hand figure, given the rows of
    signoff/pending under PENDING_KEY."""
    far, output = worst((difference(result.high, result.hand), result.output) for result in results)
    result = next(result for result in results if result.output == output)
    shown = f"{(result.high - result.hand) / result.hand * 100:+.1f}%"
    limit = f"{TOLERANCE * 100:g}%"
    verdict, errors = pending_verdict(
        cell, shown, far <= TOLERANCE * 100, rows, PENDING_KEY + cell, limit,
        f"{cell}: {output} lies {shown} from VDD less its pass device's threshold")
    return f"{cell}  {output}  {shown}  limit {limit}  {verdict}", errors


def pass_device(found, output):
    """The nMOS whose channel joins A and the output, exactly one."""
    matches = [item for item in found if item.model == PASS_MODEL and {item.drain, item.source} == {"A", output}]
    if len(matches) != 1:
        raise BenchError(f"{len(matches)} {PASS_MODEL} devices join A and {output}, not one")
    return matches[0]


def vector(item):
    return f"@n.xcell.{item.name.lower()}.n{item.model}[vth]"


def hand_deck(setting, order, chosen, highs):
    """One operating point for each output, A high, the select that passes A to the output, the
    output forced to its measured level and the other output held low."""
    vdd = setting.corner.vdd
    lines = [
        f"* {setting.cell} pass-device thresholds at {setting.corner.name}",
        f".include {Path(setting.header).resolve()}",
        f".include {Path(setting.netlist).resolve()}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
        f"{leakage.source('A')} {leakage.node('A')} 0 {vdd:g}",
        f"{leakage.source('S')} {leakage.node('S')} 0 0",
    ]
    lines += [f"vout_{output.lower()} {output.lower()} 0 0" for output in SELECTS]
    lines += [instance(setting.cell, order, ["A", "S"]), ".control", "set numdgt=12"]
    for output, item in chosen.items():
        lines.append(f"alter {leakage.source('S')} dc = {SELECTS[output] * vdd:g}")
        lines += [f"alter vout_{other.lower()} dc = {highs[output] * vdd if other == output else 0:.9g}"
                  for other in SELECTS]
        lines += ["op", f"print {vector(item)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


PRINTED = re.compile(r"^@n\.xcell\.(\w+)\.nsg13_lv_nmos\[vth\]\s*=\s*(\S+)\s*$", re.MULTILINE)


def thresholds(log, chosen):
    """Each output's printed threshold in V, in the order the deck printed them."""
    found = PRINTED.findall(log)
    names = [name for name, _ in found]
    wanted = [item.name.lower() for item in chosen.values()]
    if names != wanted:
        raise BenchError(f"ngspice printed the threshold of {' '.join(names) or 'no device'}, "
                         f"not of {' '.join(wanted)}")
    values = printed_values(found)
    for name, value in values.items():
        if not 0 < value < 1:
            raise BenchError(f"threshold of {name} is {value:g} V")
    return {output: values[item.name.lower()] for output, item in chosen.items()}


def high_levels(setting, folder):
    """Each output's lowest high level at the end of a step of the paper bench, in VDD."""
    found, _ = paper.names(setting.cell, setting.netlist)
    states = paper.sequence(found.inputs)
    wanted = paper.expected(setting.cell, states, found)
    wave = paper.simulate(setting, states, folder, True)
    levels = paper.samples(wave, found, states, setting.corner.vdd)
    return {output: high for output, (_, high) in paper.output_swings(levels, wanted).items()}


def check(netlists, root):
    netlist = Path(netlists) / f"{CELL}.spice"
    root = Path(root)
    setting = own_setting(CELL, LIMITS, CORNER, netlist, root / "bench")
    vdd = setting.corner.vdd

    highs = high_levels(setting, root / "bench")
    missing = [output for output in SELECTS if output not in highs]
    if missing:
        raise BenchError(f"the paper bench gave no high level of {' '.join(missing)}")
    found = devices(netlist, CELL)
    chosen = {output: pass_device(found, output) for output in SELECTS}
    log = ngspice.run(hand_deck(setting, ports(netlist, CELL), chosen, highs), root / "hand")
    vth = thresholds(log, chosen)

    results = [Level(output, chosen[output].name, highs[output] * vdd, vth[output], vdd) for output in SELECTS]
    print(f"{CELL} at {CORNER}, VDD = {vdd:g} V")
    print(f"{'output':6} {'device':8} {'high V':>8} {'vth V':>8} {'VDD-vth V':>10} {'difference':>11}")
    for result in results:
        print(f"{result.output:6} {result.device:8} {result.high:8.4f} {result.vth:8.4f} {result.hand:10.4f} "
              f"{difference(result.high, result.hand):9.2f} %")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench.check_swing")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--folder", default="build/check_swing")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)
    try:
        rows = pending_rows(args.pending, PENDING_KEY)
        line, errors = judge(check(args.netlists, args.folder), rows)
    except (CharacteriseError, CouplingError) as error:
        print(f"asdec.bench.check_swing: {error}", file=sys.stderr)
        return 1
    print(line)
    for error in errors:
        print(f"asdec.bench.check_swing: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
