"""Hand check of Z's capacitance on asdec_linedrv_tri with OE low, at the typical corner:
python -m asdec.bench.check_capacitance --netlists build/extracted.

We measure Z as the Liberty does for a three-state pin (Design review note, case R9): charge
over swing of Z ramped with OE low, at both levels of A, the larger kept. We hold it to a hand
figure: the zero-bias drain junction (bottom, sidewall and gate edge, from each device's ad, as,
pd and ps), gate-drain overlap and outer fringe capacitance of the output devices, worked out
from the kit's PSP parameters, and the extracted wiring on Z. The wiring and the fringe are
about half of Z on the extracted driver, so a hand figure without them could not catch a factor
of two both ways.

Left out, and printed beside the result, is the fall of capacitance with bias over the swing:
the junction term is worked out from the model's grading, and the overlap's own fall is not.
"""

import argparse
import ast
import math
import operator
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from asdec.bench.common import BenchError
from asdec.characterise.decks import corners
from asdec.characterise.measure import worst
from asdec.characterise.ngspice import KIT, CharacteriseError
from asdec.characterise.tables import capacitance_run
from asdec.count import CountError, device_parts, elements, si_value
from asdec.coupling import CouplingError, read_subckt

CELL = "asdec_linedrv_tri"
OUTPUT = "Z"
ENABLE = "OE"
DATA = "A"
LIMITS = "signoff/periphery.limits.toml"
CORNER = "typ_1p20V_25C"
# Measured within 40% of the hand figure: a factor of two either way lies outside
TOLERANCE = 0.40

EPSILON_0 = 8.8541878176e-12    # F/m, PSP's own
PARAMETERS = "sg13g2_moslv_parm.lib"
SUBCIRCUITS = "sg13g2_moslv_mod.lib"
CORNER_LIBRARY = "cornerMOSlv.lib"
MODELS = {"sg13_lv_nmos": "sg13g2_lv_nmos_psp", "sg13_lv_pmos": "sg13g2_lv_pmos_psp"}
SUPPLY = {"sg13_lv_nmos": "VSS", "sg13_lv_pmos": "VDD"}
WANTED = ("swjuncap", "swjunasym", "cjorbot", "cjorsti", "cjorgat", "vbirbot", "vbirsti",
          "vbirgat", "pbot", "psti", "pgat", "toxovo", "lov", "epsroxo", "wot", "wvaro", "dwq",
          "cfrw")
# In this mode JUNCAP2 takes the effective width as the junction's gate edge and the rest of
# its perimeter as sidewall
JUNCTION_MODE = 3


# KIT PARAMETERS

PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s']+)")


def models_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    folder = Path(root) / KIT / "libs.tech" / "ngspice" / "models"
    if not folder.is_dir():
        raise BenchError(f"no models at {folder}")
    return folder


def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None


def model_block(text, model, path):
    """The parameter text of one .model card, continuation lines joined."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".model" and words[1] == model:
            block = [" ".join(words[3:])]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                block.append(more[1:])
            return " ".join(block)
    raise BenchError(f"{path}: no .model {model}")


def subcircuit_defaults(text, name, path):
    """The parameter defaults on the .subckt line of the kit's device wrapper."""
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            block = [line]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                block.append(more[1:])
            return {key.lower(): value for key, value in PAIR.findall(" ".join(block))}
    raise BenchError(f"{path}: no .subckt {name}")


def corner_factors(text, section, path):
    """The .param values of one .LIB section of the kit's corner library."""
    inside = False
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".lib" and len(words) == 2 and words[1] == section:
            inside = True
        elif head == ".endl" and inside:
            return found
        elif head == ".param" and inside:
            for key, value in PAIR.findall(line[len(words[0]):]):
                found[key] = evaluate(value, {}, f"{path}: {key}")
    if inside:
        raise BenchError(f"{path}: section {section} has no .ENDL")
    raise BenchError(f"{path}: no section {section}")


OPERATIONS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names, what):
    """A model parameter's value: a number or a quoted sum, difference, product or quotient of
    numbers and named parameters. Anything else fails."""
    expression = text.strip().strip("'")

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise BenchError(f"{what}: {node.id} has no value")
            return float(names[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATIONS:
            return OPERATIONS[type(node.op)](walk(node.operand))
        raise BenchError(f"{what}: {expression!r} is not plain arithmetic")

    try:
        value = walk(ast.parse(expression, mode="eval"))
    except (SyntaxError, ZeroDivisionError) as error:
        raise BenchError(f"{what}: {expression!r} unreadable: {error}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what}: {expression!r} is {value}")
    return value


def model_parameters(parameters_text, factors, model, names, path):
    """The wanted PSP parameters of a model, with the corner's factors and the device's
    pre_layout and ng in scope."""
    pairs = {key.lower(): value for key, value in PAIR.findall(model_block(parameters_text, model, path))}
    scope = {**factors, **names}
    found = {}
    for key in WANTED:
        if key not in pairs:
            raise BenchError(f"{path}: .model {model} gives no {key}")
        found[key] = evaluate(pairs[key], scope, f"{path}: {model} {key}")
    if found["swjuncap"] != JUNCTION_MODE or found["swjunasym"] != 0:
        raise BenchError(f"{path}: {model} has swjuncap = {found['swjuncap']:g} and swjunasym = "
                         f"{found['swjunasym']:g}, where the hand figure follows swjuncap = 3 "
                         "with symmetric junctions")
    return found


# DEVICES ON Z

@dataclass(frozen=True)
class Device:
    name: str
    model: str
    width: float        # m, all fingers
    fingers: int
    area: float         # m2 of the junction on Z
    perimeter: float    # m of that junction
    pre_layout: float


def number(parameters, key, where, default=None):
    if key not in parameters:
        if default is None:
            raise BenchError(f"{where}: no {key}=")
        return default
    value = si_value(parameters[key])
    if value is None:
        raise BenchError(f"{where}: {key}={parameters[key]} is not a number")
    return value


def output_devices(netlist, cell, output, defaults):
    """Every device with a drain or source on the output, which must be one nMOS to VSS and one
    pMOS to VDD, each side on the output read with its own area and perimeter."""
    path = Path(netlist)
    text = read_text(path)
    found = []
    try:
        for where, tokens, ours in elements(text, path, cell):
            if not ours or tokens[0][0].lower() in "cr":
                continue
            if tokens[0][0].lower() not in "xm":
                raise BenchError(f"{where}: unparsed line: {' '.join(tokens)}")
            (drain, _, source, _), model, parameters = device_parts(tokens, where)
            if output not in (drain, source):
                continue
            if drain == source:
                raise BenchError(f"{where}: {tokens[0]} has both ends on {output}")
            if {drain, source} != {output, SUPPLY[model]}:
                raise BenchError(f"{where}: {tokens[0]} runs from {output} to "
                                 f"{source if drain == output else drain}, not to {SUPPLY[model]}")
            side = "d" if drain == output else "s"
            multiplier = number(parameters, "m", where, 1.0)
            if multiplier != 1:
                raise BenchError(f"{where}: {tokens[0]} has m={parameters['m']}, which the check does not count")
            if number(parameters, "rfmode", where, number(defaults[model], "rfmode", where)) != 0:
                raise BenchError(f"{where}: {tokens[0]} is an RF device, whose model the check does not read")
            fingers = number(parameters, "ng", where, number(defaults[model], "ng", where))
            found.append(Device(tokens[0], model, number(parameters, "w", where), int(fingers),
                                number(parameters, f"a{side}", where), number(parameters, f"p{side}", where),
                                number(parameters, "pre_layout", where,
                                       number(defaults[model], "pre_layout", where))))
    except CountError as error:
        raise BenchError(str(error)) from None
    kinds = sorted(item.model for item in found)
    if not found or set(kinds) != set(MODELS):
        raise BenchError(f"{path}: {cell} has {', '.join(kinds) or 'no device'} on {output}, "
                         "not an output nMOS and pMOS")
    return found


@dataclass(frozen=True)
class Terms:
    bottom: float       # F, each at zero bias
    sidewall: float
    gate_edge: float
    overlap: float
    fringe: float
    # charge over the swing against the zero-bias figure, of the three junction terms
    swing: float

    @property
    def junction(self):
        return self.bottom + self.sidewall + self.gate_edge

    @property
    def device(self):
        return self.junction + self.overlap + self.fringe


def swing_share(built_in, grading, vdd):
    """Mean capacitance of an abrupt-style junction over 0 to vdd of reverse bias, as a share
    of its zero-bias value."""
    return built_in / (1 - grading) / vdd * ((1 + vdd / built_in) ** (1 - grading) - 1)


def terms(item, parameters, vdd):
    """The device's zero-bias capacitance on the output, by JUNCAP2 with swjuncap = 3 and the
    PSP overlap and fringe charge."""
    per_finger = item.width / item.fingers
    effective = per_finger + parameters["wvaro"] - 2 * parameters["wot"]
    gate_length = item.fingers * effective
    sidewall_length = item.perimeter - gate_length
    if sidewall_length < 0:
        raise BenchError(f"{item.name}: perimeter {item.perimeter:g} m is shorter than its gate edge "
                         f"{gate_length:g} m")
    bottom = parameters["cjorbot"] * item.area
    sidewall = parameters["cjorsti"] * sidewall_length
    gate_edge = parameters["cjorgat"] * gate_length
    overlap_width = per_finger + parameters["wvaro"] - 2 * parameters["wot"] + parameters["dwq"]
    overlap = item.fingers * EPSILON_0 * parameters["epsroxo"] * overlap_width * parameters["lov"] \
        / parameters["toxovo"]
    # CFRW is given for a channel 1 um wide
    fringe = item.fingers * parameters["cfrw"] * (per_finger + parameters["wvaro"] + parameters["dwq"]) / 1e-6
    shares = [swing_share(parameters[f"vbir{kind}"], parameters[f"p{kind}"], vdd) for kind in ("bot", "sti", "gat")]
    junction = bottom + sidewall + gate_edge
    swing = (bottom * shares[0] + sidewall * shares[1] + gate_edge * shares[2]) / junction
    return Terms(bottom, sidewall, gate_edge, overlap, fringe, swing)


def hand_terms(netlist, cell, output, corner, folder=None):
    """Each output device with its terms."""
    folder = models_folder() if folder is None else Path(folder)
    parameters_path, wrappers_path, corner_path = (folder / PARAMETERS, folder / SUBCIRCUITS,
                                                   folder / CORNER_LIBRARY)
    parameters_text, wrappers_text = read_text(parameters_path), read_text(wrappers_path)
    factors = corner_factors(read_text(corner_path), corner.section, corner_path)
    defaults = {model: subcircuit_defaults(wrappers_text, model, wrappers_path) for model in MODELS}
    found = []
    for item in output_devices(netlist, cell, output, defaults):
        names = {"pre_layout": item.pre_layout, "ng": item.fingers}
        parameters = model_parameters(parameters_text, factors, MODELS[item.model], names, parameters_path)
        found.append((item, terms(item, parameters, corner.vdd)))
    return found


def wiring(netlist, cell, output):
    """Extracted capacitance from the output to every other net, in F."""
    try:
        capacitors, _ = read_subckt(netlist, cell)
    except CouplingError as error:
        raise BenchError(str(error)) from None
    net = output.casefold()
    return sum(value for first, second, value, _ in capacitors if net in (first, second) and first != second) * 1e-15


# MEASUREMENT

def measured(netlist, corner, folder):
    """Charge over swing of the output with the driver off, rising and falling, at each level
    of the data input, in F, and the largest of them with its label."""
    found = []
    for level in (0, 1):
        side = ((DATA, level), (ENABLE, 0))
        run = capacitance_run(CELL, corner, netlist, OUTPUT, side, Path(folder) / f"{DATA.lower()}{level}")
        found += [(run["rise"] * 1e-12, f"{DATA} = {level}, {OUTPUT} rising"),
                  (run["fall"] * 1e-12, f"{DATA} = {level}, {OUTPUT} falling")]
    return found, largest(found)


def largest(pairs):
    """The greatest (value, label), the first of equals; every value must be above zero."""
    pairs = list(pairs)
    if not pairs:
        raise BenchError("nothing measured")
    for value, label in pairs:
        if not value > 0:
            raise BenchError(f"{label}: {value:g} F is not above zero")
    return worst(pairs)


def difference(hand, found):
    """The measured figure against the hand figure, as a share of the latter."""
    if not hand > 0:
        raise BenchError(f"hand figure is {hand:g} F, not above zero")
    return (found - hand) / hand


def agrees(hand, found):
    return abs(difference(hand, found)) <= TOLERANCE


def check(netlists, folder):
    netlist = Path(netlists) / f"{CELL}.spice"
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    found_corners = corners(LIMITS)
    if CORNER not in found_corners:
        raise BenchError(f"{LIMITS} has no corner {CORNER}")
    corner = found_corners[CORNER]

    devices = hand_terms(netlist, CELL, OUTPUT, corner)
    wires = wiring(netlist, CELL, OUTPUT)
    runs, (value, label) = measured(netlist, corner, folder)
    hand = sum(item_terms.device for _, item_terms in devices) + wires

    print(f"{CELL} at {CORNER}, {ENABLE} = 0, {OUTPUT} charge over swing")
    for run_value, run_label in runs:
        print(f"  {run_label:24} {run_value * 1e15:8.3f} fF")
    print(f"  largest                  {value * 1e15:8.3f} fF ({label})")
    print("hand figure at zero bias, fF")
    print(f"  {'device':8} {'model':13} {'bottom':>7} {'sidewall':>8} {'gate edge':>9} {'overlap':>8} "
          f"{'fringe':>7} {'sum':>7}")
    for item, item_terms in devices:
        print(f"  {item.name:8} {item.model:13} {item_terms.bottom * 1e15:7.3f} {item_terms.sidewall * 1e15:8.3f} "
              f"{item_terms.gate_edge * 1e15:9.3f} {item_terms.overlap * 1e15:8.3f} {item_terms.fringe * 1e15:7.3f} "
              f"{item_terms.device * 1e15:7.3f}")
    print(f"  {'wiring on ' + OUTPUT:22} {wires * 1e15:10.3f} fF")
    print(f"  {'hand figure':22} {hand * 1e15:10.3f} fF")
    junction = sum(item_terms.junction for _, item_terms in devices)
    lower = sum(item_terms.junction * (1 - item_terms.swing) for _, item_terms in devices)
    print("left out")
    print(f"  {'junctions over swing':22} {-lower * 1e15:10.3f} fF, {lower / junction * 100:.0f}% of their "
          f"{junction * 1e15:.3f} fF at zero bias")
    print(f"  {'overlap over swing':22} {'':>10}    not worked out; the figures differ by "
          f"{(value - hand + lower) * 1e15:+.3f} fF beyond the junctions' fall")
    share = difference(hand, value)
    print(f"measured against hand    {share * 100:+10.1f} %, limit {TOLERANCE * 100:g} %")
    return agrees(hand, value)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.bench.check_capacitance")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--folder", default="build/check_capacitance")
    args = parser.parse_args(argv)
    try:
        ok = check(args.netlists, args.folder)
    except CharacteriseError as error:
        print(f"asdec.bench.check_capacitance: {error}", file=sys.stderr)
        return 1
    print("asdec.bench.check_capacitance: " + ("agrees" if ok else "DISAGREES"))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
