"""The paper's bench ("Design of Low-Power High-Performance 2-4 and 4-16 Mixed-Logic Line
Decoders", Section IV.A) on an extracted slice or kit-cell block."""

from dataclasses import dataclass, field, fields
from pathlib import Path
from string import Template

import numpy as np

from asdec.bench.common import BenchError, figure
from asdec.cells import Cell
from asdec.characterise import arcs
from asdec.characterise.arcs import ArcError, cell_entry, functions, three_states, value
from asdec.characterise.decks import ports
from asdec.characterise.measure import charge, crossing, worst
from asdec.characterise.ngspice import CharacteriseError, read_wrdata, run

DECK = Path(__file__).resolve().parents[2] / "bench" / "paper.sp"

# BENCH INVERTER, um; python -m asdec.bench.inverter gave wp_um = 0.89 at typ_1p20V_25C
BUFFER_WN = 0.74
BUFFER_WP = 0.89

LOAD = 3e-15            # F on each output, about one sg13g2_nor2_1 input
# F on each three-state output, a shared line of about 250 um of Metal2 with the inputs and
# driver outputs on it, which a two-finger output stage is meant for. At 300 fF sg13g2_ebufn_2
# leaves Z at 0.65 VDD at the end of a step at the slow corner.
LINE_LOAD = 100e-15
STEP = 2e-9             # s between input changes
EDGE = 20e-12           # s, ramp of the ideal sources
TIME_STEP = 1e-12
MAX_STEP = 5e-12        # s, the characterisation's longest step
LONG = 16               # transitions past which a sequence is long
# The 64 transitions of a three-input slice take 10 ps. Against a 2 ps run that moved the
# multiplexers' delay and power by 0.2% at most, where 20 ps moved the delay by 1.4%.
MIDDLE_MAX_STEP = 10e-12
MIDDLE = 64
# The 256 transitions of a column take a longer step. Against 5 ps it moved a column's delay
# by 0.04% and its power by 0.14% at most, for a quarter of the run time.
LONG_MAX_STEP = 20e-12
# s run past the last step, which rounding of the stop time would otherwise cut
TAIL = 10e-12
THRESHOLD = 0.5
# the expected level of an output while its three-state condition holds
FLOATING = "z"
# A cell whose stated swing is narrower than this is judged against its own swing
FULL_SWING = next(item.default for item in fields(Cell) if item.name == "swing")

# A kit block enabled by a low pin is driven from the complement of the slice's enable, so that
# its figures stand beside the slice's over the same sequence. The complement is an ideal source,
# through the same two bench inverters as every other pin.
COMPLEMENTS = {"kit_ebufn2": {"TE_B": "OE"}}


# SEQUENCE

def de_bruijn(symbols, order):
    """The cyclic de Bruijn sequence of the given order over range(symbols), least first."""
    if symbols < 1 or order < 1:
        raise BenchError(f"no de Bruijn sequence of order {order} over {symbols} symbols")
    word = [0] * (symbols * order)
    found = []

    def extend(t, p):
        if t > order:
            if order % p == 0:
                found.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for symbol in range(word[t - p] + 1, symbols):
            word[t] = symbol
            extend(t + 1, t)

    extend(1, 1)
    return found


def sequence(inputs):
    """Input states from the settling vector on, one for each ordered pair of states.

    A state's number reads the inputs in name order, the first as the most significant bit.
    """
    count = 2 ** len(inputs)
    cycle = de_bruijn(count, 2)
    numbers = cycle + cycle[:1]
    return [{pin: (number >> (len(inputs) - 1 - k)) & 1 for k, pin in enumerate(inputs)}
            for number in numbers]


def expected(cell, states, found=None):
    """Each output's level in each state, from the cell's functions, and FLOATING wherever its
    three-state condition holds. found maps the sequence's inputs onto the cell's pins."""
    parsed, _ = functions(cell)
    conditions = three_states(cell)
    wanted = {}
    for output, function in parsed.items():
        levels = []
        for k, state in enumerate(states):
            pins = found.levels(state) if found is not None else state
            try:
                if output in conditions and value(conditions[output], pins):
                    levels.append(FLOATING)
                else:
                    levels.append(value(function, pins))
            except ArcError as error:
                raise BenchError(f"step {k}: {output} has no defined level: {error}") from None
        wanted[output] = levels
    return wanted


def judged(level, output, k):
    """Whether a step's sample of an output is judged: a driven level is and a floating one is
    not. A driven step without a level of 0 or 1 fails."""
    if level == FLOATING:
        return False
    if level in (0, 1):
        return True
    raise BenchError(f"step {k}: {output} is driven and has no defined level ({level!r})")


def driven_steps(wanted):
    """Each output's count of judged steps."""
    return {output: sum(judged(level, output, k) for k, level in enumerate(levels))
            for output, levels in wanted.items()}


def starts(states):
    """Start of each state's step in s; the settling vector starts at 0 and lasts one step."""
    return [k * STEP for k in range(len(states))]


def sources(states, vdd):
    """PWL points of each input's ideal source, a ramp at the start of every change."""
    points = {pin: [(0.0, level * vdd)] for pin, level in states[0].items()}
    for start, before, after in zip(starts(states)[1:], states, states[1:]):
        for pin in after:
            if after[pin] != before[pin]:
                points[pin] += [(start, before[pin] * vdd), (start + EDGE, after[pin] * vdd)]
    return points


# DECK

@dataclass(frozen=True)
class Names:
    inputs: list            # the sequence's inputs
    outputs: list
    # pin: the input whose complement drives it
    complements: dict = field(default_factory=dict)

    def pin(self, name):
        """The pin that an input of the sequence drives, and whether through its complement."""
        for pin, source in self.complements.items():
            if source == name:
                return pin, True
        return name, False

    @property
    def pins(self):
        return [self.pin(name)[0] for name in self.inputs]

    def levels(self, state):
        """The pins' levels in a state of the sequence."""
        found = {}
        for name in self.inputs:
            pin, inverted = self.pin(name)
            found[pin] = 1 - state[name] if inverted else state[name]
        return found


def names(cell, netlist):
    pins = arcs.inputs(cell)
    complements = COMPLEMENTS.get(cell, {})
    strange = [pin for pin in complements if pin not in pins]
    if strange:
        raise BenchError(f"{cell} has no input {' '.join(strange)} to drive by a complement")
    inputs = sorted(complements.get(pin, pin) for pin in pins)
    outputs = [output for output, _ in cell_entry(cell).outputs]
    order = ports(netlist, cell)
    absent = [pin for pin in pins + outputs + ["VDD", "VSS"] if pin not in order]
    if absent:
        raise BenchError(f"{netlist}: {cell} has no port {' '.join(absent)}")
    extra = [pin for pin in order if pin not in pins + outputs + ["VDD", "VSS"]]
    if extra:
        raise BenchError(f"{netlist}: {cell} has ports the bench does not drive: {' '.join(extra)}")
    return Names(inputs, outputs, dict(complements)), order


def loads(cell, outputs, load=None):
    """The load on each output: the given load on all, or else the line load on a three-state
    output and the bench's load on every other."""
    if load is not None:
        return {output: load for output in outputs}
    floating = three_states(cell)
    return {output: LINE_LOAD if output in floating else LOAD for output in outputs}


def vectors(found):
    """wrdata labels and the expressions behind them."""
    pairs = [(pin.lower(), f"v({pin.lower()})") for pin in found.pins + found.outputs]
    pairs += [("slice", "i(vslice)"), ("buffer", "i(vbuffer)")]
    pairs += [(f"pin_{pin.lower()}", f"i(vpin_{pin.lower()})") for pin in found.pins]
    return pairs


def deck(setting, states, with_slice=True, load=None, data="paper.txt"):
    """The bench's deck and its wrdata labels. load, where given, replaces the bench's own
    loads on every output."""
    found, order = names(setting.cell, setting.netlist)
    vdd = setting.corner.vdd

    inputs = []
    for pin, points in sources([found.levels(state) for state in states], vdd).items():
        net = pin.lower()
        pwl = " ".join(f"{time:.6g} {level:.6g}" for time, level in points)
        inputs += [f"vsource_{net} source_{net} 0 pwl({pwl})",
                   f"xfirst_{net} source_{net} middle_{net} vdd_buffer vss bench_inverter",
                   f"xsecond_{net} middle_{net} driven_{net} vdd_buffer vss bench_inverter",
                   f"vpin_{net} driven_{net} {net} 0"]

    if with_slice:
        nodes = {"VDD": "vdd_slice", "VSS": "vss"}
        cell = [f"xcell {' '.join(nodes.get(port, port.lower()) for port in order)} {setting.cell}"]
        cell += [f"cload_{output.lower()} {output.lower()} 0 {value:g}"
                 for output, value in loads(setting.cell, found.outputs, load).items() if value]
        pairs = vectors(found)
    else:
        # outputs that nothing drives would leave the loads floating
        cell = ["* slice and loads removed"]
        pairs = [pair for pair in vectors(found) if pair[0] not in [o.lower() for o in found.outputs]]

    stop = starts(states)[-1] + STEP + TAIL
    max_step = longest_step(len(states) - 1)
    template = Template(DECK.read_text())
    return template.substitute(
        cell=setting.cell, header=Path(setting.header).resolve(),
        netlist=Path(setting.netlist).resolve(), vdd=f"{vdd:g}", wn=BUFFER_WN, wp=BUFFER_WP,
        inputs="\n".join(inputs), slice="\n".join(cell), step=f"{TIME_STEP:g}",
        stop=f"{stop:g}", max_step=f"{max_step:g}", data=data,
        vectors=" ".join(expression for _, expression in pairs)), [label for label, _ in pairs]


def longest_step(transitions):
    """ngspice's longest time step for a sequence of so many transitions."""
    if transitions <= LONG:
        return MAX_STEP
    if transitions <= MIDDLE:
        return MIDDLE_MAX_STEP
    return LONG_MAX_STEP


def simulate(setting, states, folder, with_slice=True, load=None):
    text, labels = deck(setting, states, with_slice, load)
    run(text, folder)
    return read_wrdata(Path(folder) / "paper.txt", labels)


# MEASURES

def energy(wave, label, vdd, start, end):
    """Energy drawn from a supply over a window, in J; a source delivering current reads negative."""
    return -vdd * charge(wave["time"], wave[label], start, end)


def samples(wave, found, states, vdd):
    """Each output's level at the end of each step, as a fraction of VDD."""
    ends = [start + STEP for start in starts(states)]
    if ends[-1] > wave["time"][-1] * (1 + 1e-9):
        raise BenchError(f"the waveform ends at {wave['time'][-1]:g} s, before the last step")
    return {output: [float(np.interp(end, wave["time"], wave[output.lower()])) / vdd for end in ends]
            for output in found.outputs}


def reduced_swing(cell):
    """The specification's (highest low, lowest high) of a cell held to a reduced swing, as
    fractions of VDD, or None for a full-swing cell."""
    stated = tuple(cell_entry(cell).swing)
    if stated == tuple(FULL_SWING):
        return None
    low, high = stated
    if not 0 <= low < high <= 1:
        raise BenchError(f"{cell}: stated swing {stated} is no pair of levels within VDD")
    return stated


def wrong(fraction, level, bounds):
    """Whether a sample of a driven output fails: on the wrong side of half VDD, or for a cell
    held to a reduced swing, a low further than its bound from VSS or a high below its bound."""
    if bounds is None:
        return (fraction > THRESHOLD) != bool(level)
    low, high = bounds
    return fraction < high if level else abs(fraction) > low


def decode_errors(levels, wanted, bounds=None):
    """Samples of driven outputs that fail, by half VDD or by the given reduced swing."""
    count = 0
    for output, fractions in levels.items():
        for k, (fraction, level) in enumerate(zip(fractions, wanted[output])):
            if judged(level, output, k) and wrong(fraction, level, bounds):
                count += 1
    return count


def output_swings(levels, wanted):
    """Each output's highest low and lowest high level over the samples in which it is driven,
    as fractions of VDD."""
    found = {}
    for output, fractions in levels.items():
        lows, highs = [], []
        for k, (fraction, level) in enumerate(zip(fractions, wanted[output])):
            if judged(level, output, k):
                (highs if level else lows).append(fraction)
        if not lows or not highs:
            raise BenchError(f"the sequence holds no low or no high sample of {output}")
        found[output] = (max(lows), min(highs))
    return found


def swing(levels, wanted):
    """The highest low and the lowest high level over every sample of a driven output, as
    fractions of VDD."""
    lows, highs = [], []
    for output, fractions in levels.items():
        for k, (fraction, level) in enumerate(zip(fractions, wanted[output])):
            if judged(level, output, k):
                (highs if level else lows).append(fraction)
    if not lows or not highs:
        raise BenchError("the sequence holds no low or no high sample of an output")
    return max(lows), min(highs)


def transitions(wave, found, states, wanted, vdd, levels=None):
    """(delay, label) of every output that changes, from the latest input crossing before it.

    A driven output's level before an enabling step is the one it floated at when the step
    began. A step that leaves an output floating gives no delay. An output that does not cross
    within its step is left out and returned as missed; the end-of-step samples count it as a
    decode error.

    Outputs cross half VDD, or where levels (the end-of-step samples) are given, half way
    between the level at the end of the step before and that at the end of the step.
    """
    t = wave["time"]
    level = THRESHOLD * vdd
    delays, missed = [], []
    for k in range(1, len(states)):
        start, end = starts(states)[k], starts(states)[k] + STEP
        changed = [name for name in found.inputs if states[k][name] != states[k - 1][name]]
        inputs = []
        for name in changed:
            pin, inverted = found.pin(name)
            rising = bool(states[k][name]) != inverted
            try:
                inputs.append(crossing(t, wave[pin.lower()], level, rising, start))
            except CharacteriseError:
                raise BenchError(f"input {pin} does not switch in step {k}") from None
        for output in found.outputs:
            before, after = wanted[output][k - 1], wanted[output][k]
            if not judged(after, output, k):
                continue
            enabling = not judged(before, output, k - 1)
            if enabling:
                before = int(float(np.interp(start, t, wave[output.lower()])) > level)
            if before == after:
                continue
            label = f"step {k} {output} {'rise' if after else 'fall'}" + (" on enable" if enabling else "")
            middle = level if levels is None else (levels[output][k - 1] + levels[output][k]) / 2 * vdd
            out = last_crossing(t, wave[output.lower()], middle, bool(after), start, end)
            earlier = [time for time in inputs if time <= out] if out is not None else []
            if not earlier:
                missed.append(label)
                continue
            delays.append((out - max(earlier), label))
    return delays, missed


def last_crossing(t, v, level, rising, start, end):
    """Time of the last crossing of level in the given sense within [start, end], or None."""
    inside = (t >= start) & (t <= end)
    if inside.sum() < 2:
        raise BenchError(f"no samples between {start:g} and {end:g} s")
    times, values = t[inside], v[inside]
    before, later = values[:-1], values[1:]
    crosses = (before < level) & (later >= level) if rising else (before > level) & (later <= level)
    found = np.flatnonzero(crosses)
    if not found.size:
        return None
    k = found[-1]
    return float(times[k] + (level - values[k]) * (times[k + 1] - times[k]) / (values[k + 1] - values[k]))


def worst_delay(delays):
    """The greatest (delay, label), the first of equals."""
    if not delays:
        raise BenchError("no output transition was measured")
    return worst(delays)


@dataclass(frozen=True)
class Result:
    delay: float            # s
    delay_label: str
    power: float            # W
    energy: float           # J, every supply less the bench without the slice
    supply: float           # J from the slice's VDD
    pins: float             # J, VDD times the charge that entered the inputs
    errors: int
    swing_low: float
    swing_high: float
    missed: list
    # steps of the sequence, and those in which each output is driven
    steps: int = 0
    driven: dict = field(default_factory=dict)
    # delays measured, and those of them on an enabling edge
    edges: int = 0
    enables: int = 0
    # each output's (highest low, lowest high), and the reduced swing judged, if any
    swings: dict = field(default_factory=dict)
    bounds: tuple | None = None

    @property
    def pdp(self):
        return self.power * self.delay


def measure(with_slice, without, found, states, wanted, vdd, bounds=None):
    window = (STEP, starts(states)[-1] + STEP)
    drawn = [energy(with_slice, label, vdd, *window) for label in ("slice", "buffer")]
    bare = [energy(without, label, vdd, *window) for label in ("slice", "buffer")]
    total = sum(drawn) - sum(bare)

    into = 0.0
    for pin in found.pins:
        current = with_slice[f"pin_{pin.lower()}"]
        into += vdd * charge(with_slice["time"], np.clip(current, 0, None), *window)

    levels = samples(with_slice, found, states, vdd)
    low, high = swing(levels, wanted)
    delays, missed = transitions(with_slice, found, states, wanted, vdd,
                                 levels if bounds is not None else None)
    errors = decode_errors(levels, wanted, bounds)
    if missed and not errors:
        raise BenchError(f"transitions not measured yet every sample decodes: {', '.join(missed)}")
    delay, label = worst_delay(delays)
    driven = driven_steps(wanted)
    enables = sum(1 for _, text in delays if text.endswith("on enable"))
    return Result(delay, label, total / (window[1] - window[0]), total, drawn[0], into,
                  errors, low, high, missed, len(states), driven, len(delays), enables,
                  output_swings(levels, wanted), bounds)


def bench(setting, load=None):
    found, _ = names(setting.cell, setting.netlist)
    states = sequence(found.inputs)
    wanted = expected(setting.cell, states, found)
    folder = Path(setting.folder)
    with_slice = simulate(setting, states, folder / "slice", True, load)
    without = simulate(setting, states, folder / "bare", False, load)
    return measure(with_slice, without, found, states, wanted, setting.corner.vdd,
                   reduced_swing(setting.cell))


def main(setting):
    result = bench(setting)
    figure("delay_ps", result.delay * 1e12)
    figure("power_uW", result.power * 1e6)
    figure("pdp_fJ", result.pdp * 1e15)
    figure("energy_fJ", result.energy * 1e15)
    figure("supply_fJ", result.supply * 1e15)
    figure("pins_fJ", result.pins * 1e15)
    figure("errors", result.errors)
    figure("swing_low", result.swing_low)
    figure("swing_high", result.swing_high)
    if result.bounds is not None:
        for output, (low, high) in result.swings.items():
            figure(f"swing_{output.lower()}_low", low)
            figure(f"swing_{output.lower()}_high", high)
    print(f"worst delay: {result.delay_label}")
    if result.bounds is not None:
        low, high = result.bounds
        print(f"reduced swing: a low sample within {low:g} VDD of VSS and a high one of at least {high:g} VDD; "
              "each delay ends half way between the output's levels at the ends of the step before and its own")
    for label in result.missed:
        print(f"not measured: {label}")
    for pin, source in COMPLEMENTS.get(setting.cell, {}).items():
        print(f"{pin} is driven by the complement of {source}, an ideal source through the two bench inverters")
    floating = three_states(setting.cell)
    for output in floating:
        print(f"{output} driven in {result.driven[output]} of {result.steps} steps, "
              "which alone the errors and swing judge")
    if floating:
        print(f"delays: {result.edges - result.enables} while enabled and {result.enables} on enable; "
              "a step that releases an output gives none")
