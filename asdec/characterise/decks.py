"""ngspice decks for the arcs, pin capacitances and leakage of one cell at one corner."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

from asdec.characterise.ngspice import CharacteriseError
from asdec.tiles import TileError, subckt_ports

# TABLE INDICES, ns and pF
SLEWS = (0.01, 0.04, 0.1, 0.25, 0.6)
LOADS_STATIC = (0.001, 0.003, 0.008, 0.016, 0.03)
# a pass output is held to 5 fF (Design review note, cases S2 and T3)
LOADS_PASSED = (0.0005, 0.001, 0.002, 0.0035, 0.005)
# a line driver's three-state output
LOADS_LINE = (0.001, 0.008, 0.03, 0.1, 0.3)

# THRESHOLDS, the kit's
SLEW_LOW, SLEW_HIGH = 0.2, 0.8
# A straight ramp crosses 20% to 80% in 60% of its full time
RAMP = SLEW_HIGH - SLEW_LOW

START = 0.1             # ns before the first edge
# ns after each ramp: five time constants of the weakest pull-up at the slow corner and the
# load, and time for the series nodes of a static gate to settle before the next edge
SETTLE = 2.0
SETTLE_PER_LOAD = 70.0  # ns per pF
# five time constants of the line driver's output stage, under 4 kOhm at the slow corner
SETTLE_PER_LOAD_LINE = 20.0
STEP = 0.005            # ns, the longest time step
TAIL = 0.05             # ns run past the last window, which rounding would otherwise cut
CAPACITANCE_SLEW = 0.04

# THREE-STATE RUNS
# An enabled output starts at the other rail, where a precharge holds it until just before the
# enabling ramp. For the disable the output is held at mid-rail, and the delay runs to the last
# moment at which the driver's current there exceeds a tenth of its held value.
PULL_OHMS = 100
RELEASE = 0.01          # ns between the precharge's release and the enabling ramp
LET_GO = 0.1
HELD_LEAST = 1e-6       # A; an enabled driver at mid-rail gives far more, a floating one picoamperes
GAP = 0.5               # ns for a pull to take hold between the two edges
SWITCH = 0.01           # ns in which a pull turns on or off


# the kit's cornerMOSlv.lib sections mos_<process>
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        return f"mos_{self.process}"


def corners(limits):
    """The [[corner]] entries of a limits file."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CharacteriseError(f"cannot read {limits}: {error}") from None
    found = {}
    for entry in data.get("corner", []):
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except KeyError as error:
            raise CharacteriseError(f"{limits}: a corner without {error}") from None
        except (TypeError, ValueError) as error:
            raise CharacteriseError(f"{limits}: a corner unreadable: {error}") from None
        if corner.process not in PROCESSES:
            raise CharacteriseError(f"{limits}: corner {corner.name} has process {corner.process!r}, "
                                    f"not one of {' '.join(PROCESSES)}")
        if not corner.vdd > 0:
            raise CharacteriseError(f"{limits}: corner {corner.name} has vdd {corner.vdd:g}")
        if corner.name in found:
            raise CharacteriseError(f"{limits}: corner {corner.name} given twice")
        found[corner.name] = corner
    if not found:
        raise CharacteriseError(f"{limits}: no [[corner]]")
    return found


def ports(netlist, cell):
    """The port order of the cell's .subckt line in the extracted netlist."""
    try:
        return subckt_ports(netlist, cell)
    except TileError as error:
        raise CharacteriseError(str(error)) from None


def ramp_time(slew):
    return slew / RAMP


def settle(load, loads=LOADS_STATIC):
    per_load = SETTLE_PER_LOAD_LINE if tuple(loads) == LOADS_LINE else SETTLE_PER_LOAD
    return SETTLE + per_load * load


def edges(slew, load=0.0, gap=0.0, loads=LOADS_STATIC):
    """Start times of the rising and the falling input ramp, and the end of the run, in ns."""
    ramp = ramp_time(slew)
    rise = START
    fall = rise + ramp + settle(load, loads) + gap
    return rise, fall, fall + ramp + settle(load, loads)


def pulse(slew, vdd, load=0.0, gap=0.0, loads=LOADS_STATIC):
    """PWL points of an input that rises, settles, falls and settles."""
    ramp = ramp_time(slew)
    rise, fall, _ = edges(slew, load, gap, loads)
    points = [(0, 0), (rise, 0), (rise + ramp, vdd), (fall, vdd), (fall + ramp, 0)]
    return " ".join(f"{time:.6g}n {level:.6g}" for time, level in points)


def header(corner, netlist, title):
    return "\n".join([
        f"* {title}",
        f".lib cornerMOSlv.lib {corner.section}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp:g}",
        ".option abstol=1e-15",
        f"vdd vdd 0 {corner.vdd:g}",
        "vss vss 0 0",
    ])


def instance(cell, order, inputs):
    """The cell with each input on its source v<pin>, each other port on its own net."""
    nodes = []
    for port in order:
        if port in ("VDD", "VSS"):
            nodes.append(port.lower())
        elif port in inputs:
            nodes.append(f"in_{port.lower()}")
        else:
            nodes.append(port.lower())
    return f"xcell {' '.join(nodes)} {cell}"


def arc_deck(arc, corner, netlist, loads):
    """One run for an arc: every slew and load of its table, an input rise and fall in each."""
    order = ports(netlist, arc.cell)
    inputs = [arc.pin] + [pin for pin, _ in arc.side]
    lines = [header(corner, netlist, arc.label)]
    lines.append(f"vin in_{arc.pin.lower()} 0 pwl({pulse(SLEWS[0], corner.vdd, loads[0], loads=loads)})")
    for pin, level in arc.side:
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 {corner.vdd * level:g}")
    lines.append(instance(arc.cell, order, inputs))
    lines.append(f"cload {arc.output.lower()} 0 {loads[0]}p")
    side = " + ".join(f"i(v{pin.lower()})" for pin, _ in arc.side) or "0 * i(vin)"
    # twelve digits keep the times of a long run apart in wrdata
    lines += [".control", "set numdgt=12"]
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads):
            _, _, stop = edges(slew, load, loads=loads)
            lines += [
                f"alter @vin[pwl] = [ {pulse(slew, corner.vdd, load, loads=loads).replace('n ', 'e-9 ')} ]",
                f"alter @cload[capacitance] = {load * 1e-12:.6g}",
                f"tran {STEP / 5:g}n {stop + TAIL:g}n 0 {STEP:g}n",
                f"let side = {side}",
                f"wrdata point_{i}_{j}.txt v(in_{arc.pin.lower()}) v({arc.output.lower()}) i(vdd) i(vin) side",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def enable_edges(arc, slew, load, loads=LOADS_LINE):
    """For a three-state arc: the start of the enabling and of the disabling ramp, the end of
    the enabling edge's window, where the pulls change over, and the end of the run, in ns."""
    rise, fall, stop = edges(slew, load, GAP, loads)
    middle = fall - GAP
    if arc.positive:
        return rise, fall, middle, stop
    return fall, rise, middle, stop


def steps(points):
    return " ".join(f"{time:.9g}e-9 {level:g}" for time, level in points)


def pulls(arc, slew, load, loads=LOADS_LINE):
    """PWL points, 0 or 1, of the precharge and of the hold pull."""
    enable, _, middle, _ = enable_edges(arc, slew, load, loads)
    release = enable - RELEASE
    if arc.positive:
        precharge = [(0, 1), (release - SWITCH, 1), (release, 0)]
        hold = [(0, 0), (middle, 0), (middle + SWITCH, 1)]
    else:
        hold = [(0, 1), (middle, 1), (middle + SWITCH, 0)]
        precharge = [(0, 0), (middle + SWITCH, 0), (middle + 2 * SWITCH, 1), (release - SWITCH, 1), (release, 0)]
    return steps(precharge), steps(hold)


def enable_deck(arc, corner, netlist, loads):
    """One run for a three-state arc: every slew and load of its table, the output enabled from
    the other rail and disabled while held at mid-rail in each."""
    order = ports(netlist, arc.cell)
    inputs = [arc.pin] + [pin for pin, _ in arc.side]
    output = arc.output.lower()
    line = f"{output}_line"
    other = corner.vdd * (1 - arc.level)
    middle = corner.vdd / 2
    lines = [header(corner, netlist, arc.label)]
    lines.append(f"vin in_{arc.pin.lower()} 0 pwl({pulse(SLEWS[0], corner.vdd, loads[0], GAP, loads)})")
    for pin, level in arc.side:
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 {corner.vdd * level:g}")
    lines.append(instance(arc.cell, order, inputs))
    precharge, hold = pulls(arc, SLEWS[0], loads[0], loads)
    lines += [
        f"vsense {output} {line} 0",
        f"cload {line} 0 {loads[0]}p",
        f"vprecharge precharge 0 pwl({precharge})",
        f"vhold hold 0 pwl({hold})",
        f"bprecharge {line} 0 i = v(precharge) * (v({line}) - {other:g}) / {PULL_OHMS:g}",
        f"bhold {line} 0 i = v(hold) * (v({line}) - {middle:g}) / {PULL_OHMS:g}",
    ]
    side = " + ".join(f"i(v{pin.lower()})" for pin, _ in arc.side) or "0 * i(vin)"
    lines += [".control", "set numdgt=12"]
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(loads):
            _, _, _, stop = enable_edges(arc, slew, load, loads)
            precharge, hold = pulls(arc, slew, load, loads)
            lines += [
                f"alter @vin[pwl] = [ {pulse(slew, corner.vdd, load, GAP, loads).replace('n ', 'e-9 ')} ]",
                f"alter @vprecharge[pwl] = [ {precharge} ]",
                f"alter @vhold[pwl] = [ {hold} ]",
                f"alter @cload[capacitance] = {load * 1e-12:.6g}",
                f"tran {STEP / 5:g}n {stop + TAIL:g}n 0 {STEP:g}n",
                f"let side = {side}",
                f"wrdata point_{i}_{j}.txt v(in_{arc.pin.lower()}) v({output}) i(vdd) i(vin) side i(vsense)",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def capacitance_deck(cell, corner, netlist, pin, side):
    """The pin ramped up and down with every output unloaded."""
    order = ports(netlist, cell)
    inputs = [pin] + [other for other, _ in side]
    lines = [header(corner, netlist, f"{cell} {pin} capacitance")]
    lines.append(f"vin in_{pin.lower()} 0 pwl({pulse(CAPACITANCE_SLEW, corner.vdd)})")
    for other, level in side:
        lines.append(f"v{other.lower()} in_{other.lower()} 0 {corner.vdd * level:g}")
    lines.append(instance(cell, order, inputs))
    _, _, stop = edges(CAPACITANCE_SLEW)
    lines += [".control", "set numdgt=12",
              f"tran {STEP / 5:g}n {stop + TAIL:g}n 0 {STEP:g}n",
              f"wrdata capacitance.txt v(in_{pin.lower()}) i(vin)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, corner, netlist, states):
    """A DC operating point for each input state, printing the current drawn from VDD and each input."""
    order = ports(netlist, cell)
    inputs = [pin for pin, _ in states[0]]
    lines = [header(corner, netlist, f"{cell} leakage")]
    for pin in inputs:
        lines.append(f"v{pin.lower()} in_{pin.lower()} 0 0")
    lines.append(instance(cell, order, inputs))
    lines.append(".control")
    for index, state in enumerate(states):
        for pin, level in state:
            lines.append(f"alter v{pin.lower()} dc = {corner.vdd * level:g}")
        lines.append("op")
        drawn = [f"-i(vdd)"] + [f"-i(v{pin.lower()})" for pin, level in state if level]
        lines.append(f"let leakage_{index} = {corner.vdd:g} * ({' + '.join(drawn)})")
        lines.append(f"print leakage_{index}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
