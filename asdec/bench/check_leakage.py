"""Hand checks of the leakage bench. We hold its DC leakage of asdec_dec2to4_cmos at A = 0,
B = 1 and of asdec_postdec_nor2 at A = B = 0, at the typical corner, against the device
currents that ngspice gives at the same operating point.

We take the static 20T decoder because its inputs reach gates only. Every path from VDD or a
high input to VSS or a low input then runs through a device that is off, or through a gate
oxide, and no input feeds a channel whose current would depend on the operating point of a
pass device. In A = 0, B = 1 the input B is high, so the check covers the input term of the
definition beside VDD, and the low input A sinks gate current that the bench must not
subtract (Design review note, case S1).

Gate tunnelling in this kit is of the same order as the current of the off channels, so the
hand sum holds the gate currents of every device beside the channel currents of the off ones.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from asdec.bench import leakage
from asdec.bench.common import BenchError, own_setting, printed_values
from asdec.characterise import ngspice
from asdec.characterise.decks import ports
from asdec.characterise.ngspice import CharacteriseError
from asdec.count import CountError, device, elements

LIMITS = "signoff/asdec.limits.toml"
CORNER = "typ_1p20V_25C"
# A factor of two in either term, or a low input's current subtracted, lies far outside
TOLERANCE = 2.0     # %


@dataclass(frozen=True)
class Case:
    cell: str
    state: tuple
    # the model, the gate net and the two channel nets of each device that blocks a path from
    # a high node to a low one, and its role
    off: tuple
    limits: str = LIMITS


# 20T AT A = 0, B = 1
# With an = 1 and bn = 0, D1 is high and D0, D2 and D3 are low. Where a path runs through two
# devices in series we take the one on VDD's side, so that gate current into the node between
# them is not counted twice.
DECODER = Case("asdec_dec2to4_cmos", (("A", 0), ("B", 1)), (
    ("sg13_lv_nmos", "A", {"an", "VSS"}, "inverter of A, pull-down, an high"),
    ("sg13_lv_pmos", "B", {"bn", "VDD"}, "inverter of B, pull-up, bn low"),
    ("sg13_lv_pmos", "B", {"D0", "s0"}, "D0 pull-up at B, s0 at VDD through the device at A"),
    ("sg13_lv_nmos", "A", {"D1", "VSS"}, "D1 pull-down at A, D1 high"),
    ("sg13_lv_nmos", "bn", {"D1", "VSS"}, "D1 pull-down at bn, D1 high"),
    ("sg13_lv_pmos", "an", {"s2", "VDD"}, "D2 pull-up at an, above the one at B, also off"),
    ("sg13_lv_pmos", "an", {"s3", "VDD"}, "D3 pull-up at an, above the one at bn"),
))

# NOR2 POSTDECODER AT A = B = 0
# Y is high through both pMOS, and the two nMOS in parallel carry the channel leakage.
POSTDECODER = Case("asdec_postdec_nor2", (("A", 0), ("B", 0)), (
    ("sg13_lv_nmos", "A", {"Y", "VSS"}, "pull-down at A, Y high"),
    ("sg13_lv_nmos", "B", {"Y", "VSS"}, "pull-down at B, Y high"),
), limits="signoff/periphery.limits.toml")

CASES = (DECODER, POSTDECODER)

# DEVICE CURRENTS
# The kit's sg13_lv_nmos and sg13_lv_pmos wrap a PSP 103 instance named N<model>, so instance
# X0 of the cell is n.xcell.x0.nsg13_lv_nmos. PSP gives the channel current ids apart from the
# gate tunnelling currents igs, igd and igb and the drain and source junction currents idb and
# isb, which hold junction leakage, GIDL and impact ionisation.
CHANNEL = "ids"
GATE = ("igs", "igd", "igb")
JUNCTION = ("idb", "isb")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def vector(self):
        return f"n.xcell.{self.name.lower()}.n{self.model}"


def devices(netlist, cell):
    """The transistors of the cell's .subckt."""
    path = Path(netlist)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    found = []
    try:
        for where, tokens, ours in elements(text, path, cell):
            head = tokens[0].lower()
            if not ours or head[0] in "cr":
                continue
            if head[0] != "x":
                raise BenchError(f"{where}: unparsed line: {' '.join(tokens)}")
            model, multiplier = device(tokens, where)
            if multiplier != 1:
                raise BenchError(f"{where}: {tokens[0]} has m={multiplier}, which the check does not count")
            found.append(Device(tokens[0], model, *tokens[1:5]))
    except CountError as error:
        raise BenchError(str(error)) from None
    if not found:
        raise BenchError(f"{path}: .subckt {cell} holds no devices")
    return found


def off_devices(found, off):
    """The device of each off entry, exactly one for each."""
    chosen = []
    for model, gate, channel, role in off:
        matches = [item for item in found
                   if item.model == model and item.gate == gate and {item.drain, item.source} == channel]
        if len(matches) != 1:
            raise BenchError(f"{len(matches)} devices match {role} "
                             f"({model}, gate {gate}, channel {' '.join(sorted(channel))}), not one")
        chosen.append((matches[0], role))
    return chosen


def hand_deck(setting, order, found, state):
    """The bench's circuit at the checked state, printing every device's currents."""
    state_list = leakage.sequence(setting.cell)
    lines = leakage.circuit(setting, order, state_list, leakage.hold(setting.corner))
    lines += [".control", "set numdgt=12"]
    lines += leakage.alter(state, setting.corner.vdd)
    lines.append("op")
    for item in found:
        for name in (CHANNEL,) + GATE + JUNCTION:
            lines.append(f"print @{item.vector}[{name}]")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


PRINTED = re.compile(r"^@n\.xcell\.(\w+)\.nsg13_lv_[np]mos\[(\w+)\]\s*=\s*(\S+)\s*$", re.MULTILINE)


def device_currents(log, found):
    """Every printed current, by device name in lower case and parameter."""
    printed = printed_values(((name, parameter), text) for name, parameter, text in PRINTED.findall(log))
    for item in found:
        for parameter in (CHANNEL,) + GATE + JUNCTION:
            if (item.name.lower(), parameter) not in printed:
                raise BenchError(f"ngspice printed no {parameter} of {item.name}")
    return printed


def hand_sum(printed, found, chosen):
    """Channel current of the off devices, and gate and junction currents of every device,
    each flowing from a high node to a low one, as magnitudes in A."""
    channel = sum(abs(printed[(item.name.lower(), CHANNEL)]) for item, _ in chosen)
    gate = sum(abs(printed[(item.name.lower(), name)]) for item in found for name in GATE)
    junction = sum(abs(printed[(item.name.lower(), name)]) for item in found for name in JUNCTION)
    return channel, gate, junction


def difference(hand, bench):
    """The bench against the hand sum, in % of the latter."""
    if not hand > 0:
        raise BenchError(f"hand sum is {hand:g} A, not above zero")
    return abs(bench - hand) / hand * 100


def agrees(hand, bench):
    return difference(hand, bench) <= TOLERANCE


def check(netlists, root, case):
    netlist = Path(netlists) / f"{case.cell}.spice"
    root = Path(root) / case.cell
    setting = own_setting(case.cell, case.limits, CORNER, netlist, root / "bench")

    results = leakage.measure_cell(setting)
    bench = [result.dc for result in results if result.state == case.state]
    if len(bench) != 1:
        raise BenchError(f"the bench measured state {leakage.bits(case.state)} {len(bench)} times")

    found = devices(netlist, case.cell)
    chosen = off_devices(found, case.off)
    log = ngspice.run(hand_deck(setting, ports(netlist, case.cell), found, case.state), root / "hand")
    printed = device_currents(log, found)
    channel, gate, junction = hand_sum(printed, found, chosen)
    hand = channel + gate + junction

    levels = ", ".join(f"{pin} = {level}" for pin, level in case.state)
    print(f"{case.cell} at {CORNER}, {levels}")
    print(f"{'device':8} {'ids pA':>10}  role")
    for item, role in chosen:
        print(f"{item.name:8} {abs(printed[(item.name.lower(), CHANNEL)]) * 1e12:10.4f}  {role}")
    print(f"channel of the off devices   {channel * 1e12:10.4f} pA")
    print(f"gate, every device           {gate * 1e12:10.4f} pA")
    print(f"junction, every device       {junction * 1e12:10.4f} pA")
    print(f"hand sum                     {hand * 1e12:10.4f} pA")
    print(f"bench DC leakage             {bench[0] * 1e12:10.4f} pA")
    print(f"difference                   {difference(hand, bench[0]):10.4f} %, "
          f"limit {TOLERANCE:g} %")
    return agrees(hand, bench[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench.check_leakage")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--folder", default="build/check_leakage")
    args = parser.parse_args(argv)
    failed = []
    for case in CASES:
        try:
            if not check(args.netlists, args.folder, case):
                failed.append(f"{case.cell}: the bench and the hand sum disagree")
        except CharacteriseError as error:
            failed.append(str(error))
    for text in failed:
        print(f"asdec.bench.check_leakage: {text}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
