"""Timing arcs of a cell, found from the Liberty function of each output."""

from dataclasses import dataclass
from itertools import product

import sympy
from liberty.types import parse_boolean_function

from asdec.cells import CELLS, KIT_BLOCKS, KIT_CELLS


class ArcError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple            # ((pin, level), ...) of the other inputs, levels 0 or 1
    positive: bool         # the output follows the pin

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


def arcs(cell):
    """Every pin, output and side state in which the pin alone switches the output.

    A decoder arc has one such side state. Where a pin switches an output in both senses
    the arc is refused, because a unate table cannot hold it.
    """
    parsed, inputs = functions(cell)
    found = []
    for output, function in parsed.items():
        for pin in inputs:
            others = [other for other in inputs if other != pin]
            senses = set()
            for levels in product((0, 1), repeat=len(others)):
                side = tuple(zip(others, levels))
                low = value(function, {**dict(side), pin: 0})
                high = value(function, {**dict(side), pin: 1})
                if low != high:
                    senses.add(high > low)
                    found.append(Arc(cell, pin, output, side, high > low))
            if len(senses) > 1:
                raise ArcError(f"{cell}: {pin} switches {output} both ways")
    return found


def states(cell):
    """Every input state as a tuple of (pin, level), for leakage."""
    _, inputs = functions(cell)
    return [tuple(zip(inputs, levels)) for levels in product((0, 1), repeat=len(inputs))]
