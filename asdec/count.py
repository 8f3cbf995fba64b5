"""Transistor count of extracted netlists against the plan in asdec.cells."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from asdec.cells import CELLS

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(meg|[tgkmunpfa])?", re.IGNORECASE)
DOT_COMMANDS = {".subckt", ".ends", ".end", ".include", ".lib", ".param", ".option", ".global"}


class CountError(Exception):
    pass


@dataclass
class Count:
    nmos: int = 0
    pmos: int = 0

    @property
    def total(self):
        return self.nmos + self.pmos


def statements(text, path):
    """Lines of the netlist with continuations joined, comments and blank lines dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise CountError(f"{path}:{number}: continuation with no line to continue")
            joined[-1][1] += " " + line[1:]
        else:
            joined.append([number, line])
    return joined


def multiplier(value, where):
    try:
        number = float(value)
    except ValueError:
        raise CountError(f"{where}: m={value} is not a number") from None
    if not number.is_integer() or number < 1:
        raise CountError(f"{where}: m={value} is not a whole number of devices")
    return int(number)


def device_parts(tokens, where):
    """Nodes (drain, gate, source, body), model and parameters of an X or M line."""
    nodes_and_model = []
    parameters = {}
    for token in tokens:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if key in parameters:
                raise CountError(f"{where}: {tokens[0]} gives {key}= twice")
            parameters[key] = value
        elif parameters:
            raise CountError(f"{where}: {tokens[0]} has {token} after its parameters")
        else:
            nodes_and_model.append(token)

    # name, drain, gate, source, body, model
    if len(nodes_and_model) != 6:
        raise CountError(
            f"{where}: {tokens[0]} does not give four nodes and a model: {' '.join(tokens)}")
    model = nodes_and_model[-1].lower()
    if model not in MODELS:
        raise CountError(
            f"{where}: {tokens[0]} is a {nodes_and_model[-1]}, not sg13_lv_nmos or sg13_lv_pmos")
    return nodes_and_model[1:5], model, parameters


def device(tokens, where):
    """Model and multiplier of an X or M line."""
    _, model, parameters = device_parts(tokens, where)
    return model, multiplier(parameters.get("m", "1"), where)


def si_value(text):
    """A SPICE number with its scale suffix (0.74u, 2.5e-13, 1meg), or None where it is none."""
    match = VALUE.fullmatch(text)
    if not match:
        return None
    number, exponent, suffix = match.groups()
    value = float(number + (exponent or ""))
    if suffix:
        value *= SCALE[suffix.lower()]
    return value


def elements(text, path, cell):
    """Element lines of a netlist as (where, tokens, ours), ours for those inside the cell's .subckt.

    Dot-commands are checked and consumed. An unknown one, a nested, unclosed or repeated
    .subckt, and a netlist without the cell all fail.
    """
    found = False
    inside = None
    for number, line in statements(text, path):
        where = f"{path}:{number}"
        tokens = line.split()
        head = tokens[0].lower()

        if not head.startswith("."):
            yield where, tokens, inside == cell
            continue
        if head not in DOT_COMMANDS:
            raise CountError(f"{where}: unparsed line: {line}")
        if head == ".subckt":
            if len(tokens) < 2:
                raise CountError(f"{where}: .subckt without a name")
            if inside is not None:
                raise CountError(f"{where}: .subckt {tokens[1]} inside .subckt {inside}")
            inside = tokens[1]
            if inside == cell:
                if found:
                    raise CountError(f"{where}: second .subckt {cell}")
                found = True
        elif head == ".ends":
            if inside is None:
                raise CountError(f"{where}: .ends outside a .subckt")
            inside = None

    if inside is not None:
        raise CountError(f"{path}: .subckt {inside} has no .ends")
    if not found:
        raise CountError(f"{path}: no .subckt {cell}")


def count_devices(path, cell):
    """Devices of the cell's .subckt by model.

    Magic lists each finger of a device as a line of its own, and lvs merges them back into one
    device. Lines of one model with the same gate, the same two channel nets, the same body and
    the same L are therefore the fingers of one device and count once, as the schematic's ng
    does, while m on a line counts that many devices.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CountError(f"cannot read {path}: {error}") from None

    devices = {}
    for where, tokens, ours in elements(text, path, cell):
        head = tokens[0].lower()
        if head[0] in "cr":
            continue
        if head[0] not in "xm":
            raise CountError(f"{where}: unparsed line: {' '.join(tokens)}")
        nodes, model, parameters = device_parts(tokens, where)
        m = multiplier(parameters.get("m", "1"), where)
        if not ours:
            continue
        length = si_value(parameters.get("l", ""))
        if length is None:
            raise CountError(f"{where}: {tokens[0]} gives no length l")
        drain, gate, source, body = (node.casefold() for node in nodes)
        key = (model, gate, frozenset((drain, source)), body, round(length * 1e9, 3))
        devices[key] = max(devices.get(key, 0), m)

    count = Count()
    for (model, *_), m in devices.items():
        if model == "sg13_lv_nmos":
            count.nmos += m
        else:
            count.pmos += m
    if count.total == 0:
        raise CountError(f"{path}: .subckt {cell} holds no devices")
    return count


def compare(cell, count):
    """Whether the count meets the plan, and the report line."""
    plan = CELLS[cell]
    if plan.nmos is None:
        ok = count.total == plan.total
        line = f"{cell}  total {count.total}/{plan.total}"
    else:
        ok = (count.nmos, count.pmos) == (plan.nmos, plan.pmos)
        line = f"{cell}  nmos {count.nmos}/{plan.nmos}  pmos {count.pmos}/{plan.pmos}"
    return ok, f"{line}  {'ok' if ok else 'MISMATCH'}"


class Parser(argparse.ArgumentParser):
    # Usage errors exit 1 like every other failure, not argparse's 2.
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def main(argv=None):
    parser = Parser(
        prog="python3 -m asdec.count",
        description="Count sg13_lv_nmos and sg13_lv_pmos devices in extracted netlists "
                    "and compare them with asdec.cells.")
    parser.add_argument("--netlists", required=True, type=Path,
                        help="directory holding CELL.spice, normally build/extracted")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    failed = False
    for cell in args.cells:
        if cell not in CELLS:
            print(f"{cell}: not a cell of asdec.cells", file=sys.stderr)
            failed = True
            continue

        try:
            count = count_devices(args.netlists / f"{cell}.spice", cell)
        except CountError as error:
            print(f"{cell}: {error}", file=sys.stderr)
            failed = True
            continue

        ok, line = compare(cell, count)
        print(line)
        if not ok:
            print(f"{cell}: device counts differ from asdec.cells", file=sys.stderr)
            failed = True

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
