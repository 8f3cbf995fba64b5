"""Timing arcs of a cell, found from the Liberty function of each output."""

from dataclasses import dataclass
from itertools import product

import sympy
from lark.exceptions import LarkError
from liberty.types import parse_boolean_function

from asdec.cells import CELLS, KIT_BLOCKS, KIT_CELLS


class ArcError(Exception):
    pass


COMBINATIONAL = "combinational"
THREE_STATE = "three_state"
# the specification's margin for a full-swing output, within 10% of each rail, in VDD
FULL_SWING = (0.1, 0.9)


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple            # ((pin, level), ...) of the other inputs, levels 0 or 1
    positive: bool         # the output follows the pin; for a three-state arc, the pin's rise enables
    kind: str = COMBINATIONAL
    level: int | None = None   # a three-state arc's output level once enabled

    @property
    def when(self):
        return condition(self.side)

    @property
    def sense(self):
        return "positive_unate" if self.positive else "negative_unate"

    @property
    def label(self):
        return f"{self.cell} {self.pin}->{self.output} when {self.when or '1'}"


def condition(levels):
    """A Liberty condition of (pin, level) pairs, such as "!A & B"."""
    return " & ".join(pin if level else f"!{pin}" for pin, level in levels)


def value(function, levels):
    """The function's level, 0 or 1, for a dict of input levels."""
    found = function.subs({sympy.Symbol(pin): bool(level) for pin, level in levels.items()})
    if found not in (sympy.true, sympy.false):
        raise ArcError(f"{function} is not decided by {levels}")
    return int(found == sympy.true)


def cell_entry(cell):
    """The cell's entry in CELLS, KIT_CELLS or KIT_BLOCKS."""
    for found in (CELLS, KIT_CELLS, KIT_BLOCKS):
        if cell in found:
            return found[cell]
    raise ArcError(f"{cell}: asdec.cells has no such cell")


def functions(cell):
    """Each output's parsed function and the inputs that all of them read, in name order."""
    outputs = cell_entry(cell).outputs
    if not outputs:
        raise ArcError(f"{cell}: asdec.cells gives no output functions")
    parsed = {name: parse_boolean_function(text) for name, text in outputs}
    inputs = sorted({str(symbol) for function in parsed.values() for symbol in function.free_symbols})
    return parsed, inputs


def three_states(cell):
    """Each three-state output's parsed condition, under which it floats."""
    outputs = [name for name, _ in cell_entry(cell).outputs]
    found = {}
    for output, text in cell_entry(cell).three_state:
        if output not in outputs:
            raise ArcError(f"{cell}: three-state output {output} has no function")
        try:
            found[output] = parse_boolean_function(text)
        except LarkError as error:
            first = str(error).splitlines()[0]
            raise ArcError(f"{cell}: three-state condition {text!r} of {output} unreadable: {first}") from None
    return found


def swing(cell):
    """The cell's swing as the highest low and the lowest high level, in VDD."""
    found = cell_entry(cell).swing
    numbers = isinstance(found, tuple) and len(found) == 2 and all(
        isinstance(level, (int, float)) and not isinstance(level, bool) for level in found)
    if not numbers:
        raise ArcError(f"{cell}: swing {found!r} is not a highest low and a lowest high level")
    low, high = found
    if not 0 <= low < high <= 1:
        raise ArcError(f"{cell}: swing {found!r} is not a low and a higher high level between 0 and 1 VDD")
    return low, high


def held(cell):
    """The outputs held to a reduced swing, which have no arcs in Liberty, only a direction."""
    low, high = swing(cell)
    if low > FULL_SWING[0] or high < FULL_SWING[1]:
        return [name for name, _ in cell_entry(cell).outputs]
    return []


def inputs(cell):
    """The pins that the functions and the three-state conditions read, in name order."""
    _, read = functions(cell)
    enables = {str(symbol) for found in three_states(cell).values() for symbol in found.free_symbols}
    return sorted(set(read) | enables)


def arcs(cell):
    """Every pin, output and side state in which the pin alone switches the output, or turns a
    three-state output on and off.

    A pin may switch an output in one sense under some side states and in the other under
    others, as a mux's select does; each side state is an arc of its own. An output held to a
    reduced swing has none.
    """
    parsed, _ = functions(cell)
    floating = three_states(cell)
    pins = inputs(cell)
    reduced = held(cell)
    found = []
    for output, function in parsed.items():
        if output in reduced:
            continue
        off = floating.get(output, sympy.false)
        for pin in pins:
            others = [other for other in pins if other != pin]
            for levels in product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low, high = ({**dict(side), pin: level} for level in (0, 1))
                if value(off, low) != value(off, high):
                    enabling = 0 if value(off, high) else 1
                    level = value(function, low if enabling == 0 else high)
                    found.append(Arc(cell, pin, output, side, enabling == 1, THREE_STATE, level))
                elif value(off, low):
                    continue
                elif value(function, low) != value(function, high):
                    found.append(Arc(cell, pin, output, side, value(function, high) > value(function, low)))
    return found


def states(cell):
    """Every input state as a tuple of (pin, level), for leakage."""
    found = inputs(cell)
    return [tuple(zip(found, levels)) for levels in product((0, 1), repeat=len(found))]
