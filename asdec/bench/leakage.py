"""Standby leakage of one cell at one corner, from an operating point of each input state and
from one long transient through all of them. Leakage is in pA, the power drawn from every
source over VDD."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from asdec.bench.common import BenchError, figure, printed_values
from asdec.characterise import measure, ngspice
from asdec.characterise.arcs import ArcError, states, three_states, value
from asdec.characterise.decks import instance, ports

# TIMES, s
HOLD = 200e-6
HOLD_COLD = 2e-3        # below 0 C
EDGE = 100e-12
LEAD = 10e-9            # before the first edge
TAIL = 10e-9            # past the last hold, which rounding would otherwise cut

# SOLVER
ABSTOL = 1e-15          # A
# The trapezoid rule rings on the long steps of a hold, by microamps against picoamps of
# leakage, so the transient integrates by Gear.
METHOD = "gear"
# The longest step is a fixed share of the hold, so that a cold corner's longer hold costs no
# more points, and the last quarter of a hold gets 50 points or more.
STEPS_PER_HOLD = 200
PRINT_STEP = 1e-9       # s, tran's first argument

# LIMITS
SETTLING_LIMIT = 1.0    # %, last half against last quarter of a hold
LEVEL_TOLERANCE = 1e-3  # V, of an input against its state


@dataclass(frozen=True)
class Result:
    state: tuple        # ((pin, level), ...)
    dc: float           # A
    half: float         # A, transient over the last half of the hold
    quarter: float      # A, over the last quarter
    # (output, level at the operating point, at the end of the hold, and its change over the
    # last quarter) in V, of each output that floats in the state
    floating: tuple = ()


def bits(state):
    return "".join(str(level) for _, level in state)


def source(pin):
    return f"vin_{pin.lower()}"


def node(pin):
    return f"in_{pin.lower()}"


def level(output):
    return f"v_{output.lower()}"


def hold(corner):
    return HOLD_COLD if corner.temp < 0 else HOLD


def sequence(cell):
    """The cell's input states in the order the transient walks them."""
    try:
        found = states(cell)
    except ArcError as error:
        raise BenchError(str(error)) from None
    if len(found) < 2:
        raise BenchError(f"{cell}: {len(found)} input state, no sequence to walk")
    return found


def floating(cell, state):
    """The outputs whose three-state condition holds in the state."""
    levels = dict(state)
    return [output for output, condition in three_states(cell).items() if value(condition, levels)]


# MEASURES

def drawn(currents, state):
    """Current drawn from VDD and from each input held high. ngspice gives a source's current
    flowing into its plus node. An input held low is left out whichever way its current flows,
    because that current came from VDD or a high input first (Design review note, case S1)."""
    total = -np.asarray(currents["vdd"], dtype=float)
    for pin, level in state:
        if level:
            total = total - np.asarray(currents[source(pin)], dtype=float)
    return total


def state_end(index, duration):
    return LEAD + (index + 1) * duration


def averages(time, current, end, duration):
    """Mean current over the last half and the last quarter of a hold that ends at end."""
    half = measure.charge(time, current, end - duration / 2, end) / (duration / 2)
    quarter = measure.charge(time, current, end - duration / 4, end) / (duration / 4)
    return half, quarter


def settling(half, quarter):
    """How far the last quarter's mean lies from the last half's, in %."""
    if not half > 0:
        raise BenchError(f"transient leakage over the last half is {half:g} A, not above zero")
    return abs(half - quarter) / half * 100


def agreement(dc, transient):
    """How far the transient lies from the operating point, in % of the latter."""
    if not dc > 0:
        raise BenchError(f"DC leakage is {dc:g} A, not above zero")
    return abs(transient - dc) / dc * 100


def greatest(pairs):
    """The greatest (value, label) pair, the first of equals."""
    return measure.worst(pairs)


def figures(results):
    """Every figure of the bench as (name, value)."""
    if not results:
        raise BenchError("no states measured")
    found = []
    for result in results:
        found.append((f"leakage_{bits(result.state)}_pA", result.dc * 1e12))
    for result in results:
        found.append((f"transient_{bits(result.state)}_pA", result.half * 1e12))
    settled, _ = greatest((settling(r.half, r.quarter), bits(r.state)) for r in results)
    agreed, _ = greatest((agreement(r.dc, r.half), bits(r.state)) for r in results)
    found += [("settling_pct", settled), ("agreement_pct", agreed)]
    # a floating output settles on leakage alone, so its distance from its operating point shows
    # whether the hold settled it
    for result in results:
        for output, point, last, change in result.floating:
            name = f"{output.lower()}_{bits(result.state)}"
            found += [(f"{name}_from_dc_mV", abs(last - point) * 1e3),
                      (f"{name}_drift_mV", abs(change) * 1e3)]
    return found


def check_settled(results):
    """Fail when any hold has not settled."""
    late = []
    for result in results:
        found = settling(result.half, result.quarter)
        if found > SETTLING_LIMIT:
            late.append(f"{bits(result.state)} by {found:.3g}%")
    if late:
        raise BenchError(f"last half and last quarter differ by more than {SETTLING_LIMIT:g}% "
                         f"in state {', '.join(late)}")


# DECK

def waveform(levels, vdd, duration):
    """PWL points of one input: the last state's level from time zero, then each state's
    level from its edge on."""
    points = [(0.0, levels[-1])]
    for index, level in enumerate(levels):
        start = LEAD + index * duration
        points += [(start, points[-1][1]), (start + EDGE, level)]
    return " ".join(f"{time:.12g} {level * vdd:.6g}" for time, level in points)


def circuit(setting, order, state_list, duration):
    """The cell, its supplies and one source on each input, without a control block."""
    vdd = setting.corner.vdd
    inputs = [pin for pin, _ in state_list[0]]
    lines = [
        f"* {setting.cell} standby leakage at {setting.corner.name}",
        f".include {Path(setting.header).resolve()}",
        f".include {Path(setting.netlist).resolve()}",
        f".option abstol={ABSTOL:g} method={METHOD}",
        f"vdd vdd 0 {vdd:g}",
        "vss vss 0 0",
    ]
    for index, pin in enumerate(inputs):
        levels = [state[index][1] for state in state_list]
        lines.append(f"{source(pin)} {node(pin)} 0 dc 0 pwl({waveform(levels, vdd, duration)})")
    lines.append(instance(setting.cell, order, inputs))
    return lines


def alter(state, vdd):
    return [f"alter {source(pin)} dc = {level * vdd:g}" for pin, level in state]


def deck(setting, order, state_list):
    """An operating point of every state, then the transient through them all, which starts
    from the operating point of the last state because the sources' waveforms begin there."""
    duration = hold(setting.corner)
    inputs = [pin for pin, _ in state_list[0]]
    outputs = list(three_states(setting.cell))
    lines = circuit(setting, order, state_list, duration)
    lines += [".control", "set numdgt=12"]

    for index, state in enumerate(state_list):
        lines += alter(state, setting.corner.vdd)
        lines.append("op")
        names = [f"dc_{index}_vdd"] + [f"dc_{index}_{pin.lower()}" for pin in inputs]
        lines.append(f"let dc_{index}_vdd = i(vdd)")
        lines += [f"let dc_{index}_{pin.lower()} = i({source(pin)})" for pin in inputs]
        names += [f"dc_{index}_{level(output)}" for output in outputs]
        lines += [f"let dc_{index}_{level(output)} = v({output.lower()})" for output in outputs]
        lines.append(f"print {' '.join(names)}")

    stop = LEAD + len(state_list) * duration + TAIL
    vectors = (["i(vdd)"] + [f"i({source(pin)})" for pin in inputs]
               + [f"v({node(pin)})" for pin in inputs]
               + [f"v({output.lower()})" for output in outputs])
    lines += [
        f"tran {PRINT_STEP:g} {stop:.12g} 0 {duration / STEPS_PER_HOLD:g}",
        f"wrdata transient.txt {' '.join(vectors)}",
        ".endc", ".end", "",
    ]
    return "\n".join(lines)


# READING

PRINTED = re.compile(r"^(dc_\d+_\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def operating_points(log, state_list, outputs=()):
    """The branch currents of each state's operating point, and the levels of the given
    outputs, as the deck printed them."""
    printed = printed_values(PRINTED.findall(log))
    found = []
    for index, state in enumerate(state_list):
        currents = {}
        keys = [("vdd", "vdd")] + [(source(pin), pin.lower()) for pin, _ in state]
        keys += [(level(output), level(output)) for output in outputs]
        for key, pin in keys:
            name = f"dc_{index}_{pin}"
            if name not in printed:
                raise BenchError(f"the operating point of state {bits(state)} printed no {name}")
            currents[key] = printed[name]
        found.append(currents)
    return found


def transient_names(inputs, outputs=()):
    return ["vdd"] + [source(pin) for pin in inputs] + [node(pin) for pin in inputs] + \
        [output.lower() for output in outputs]


def check_levels(wave, state_list, vdd, duration):
    """Each input at its state's level over each averaged window, and at the last state's
    level at time zero."""
    checks = [(0.0, state_list[-1])]
    for index, state in enumerate(state_list):
        end = state_end(index, duration)
        checks += [(end - duration / 2, state), (end, state)]
    for time, state in checks:
        for pin, level in state:
            found = float(np.interp(time, wave["time"], wave[node(pin)]))
            if abs(found - level * vdd) > LEVEL_TOLERANCE:
                raise BenchError(f"input {pin} is at {found:g} V at {time:g} s, "
                                 f"not the {level * vdd:g} V of state {bits(state)}")


def read_transient(path, state_list, vdd, duration, outputs=()):
    """The transient's wrdata file, with every input checked against its states."""
    inputs = [pin for pin, _ in state_list[0]]
    wave = ngspice.read_wrdata(path, transient_names(inputs, outputs))
    check_levels(wave, state_list, vdd, duration)
    return wave


def hold_means(wave, state_list, duration):
    """Last-half and last-quarter means of every hold."""
    found = []
    for index, state in enumerate(state_list):
        current = drawn(wave, state)
        found.append(averages(wave["time"], current, state_end(index, duration), duration))
    return found


def transients(path, state_list, vdd, duration):
    """Last-half and last-quarter means of every hold, from the transient's wrdata file."""
    return hold_means(read_transient(path, state_list, vdd, duration), state_list, duration)


def floating_levels(wave, point, cell, state, index, duration):
    """(output, level at the operating point, at the end of the hold, and change over its last
    quarter) of each output that floats in the state, in V."""
    end = state_end(index, duration)
    found = []
    for output in floating(cell, state):
        last = float(np.interp(end, wave["time"], wave[output.lower()]))
        earlier = float(np.interp(end - duration / 4, wave["time"], wave[output.lower()]))
        found.append((output, point[level(output)], last, last - earlier))
    return tuple(found)


# BENCH

def measure_cell(setting):
    """Every state's DC and transient leakage. The run's files stay in a folder of their own
    inside the setting's, beside what signoff writes there."""
    state_list = sequence(setting.cell)
    order = ports(setting.netlist, setting.cell)
    inputs = [pin for pin, _ in state_list[0]]
    missing = [pin for pin in inputs + ["VDD", "VSS"] if pin not in order]
    if missing:
        raise BenchError(f"{setting.netlist}: {setting.cell} has no port {' '.join(missing)}")

    folder = Path(setting.folder) / "leakage"
    log = ngspice.run(deck(setting, order, state_list), folder)
    outputs = list(three_states(setting.cell))
    points = operating_points(log, state_list, outputs)
    duration = hold(setting.corner)
    wave = read_transient(folder / "transient.txt", state_list, setting.corner.vdd, duration, outputs)
    means = hold_means(wave, state_list, duration)

    results = []
    for index, (state, currents, (half, quarter)) in enumerate(zip(state_list, points, means)):
        results.append(Result(state, float(drawn(currents, state)), half, quarter,
                              floating_levels(wave, currents, setting.cell, state, index, duration)))
    return results


def main(setting):
    results = measure_cell(setting)
    for name, value in figures(results):
        figure(name, value)
    for result in results:
        for output, point, last, change in result.floating:
            print(f"{output} floats in state {bits(result.state)}: {point:.4f} V at the operating point, "
                  f"{last:.4f} V at the end of the hold, {change * 1e3:+.3f} mV over its last quarter, "
                  f"its current settled to {settling(result.half, result.quarter):.3g}%")
    check_settled(results)
