"""Tables of one cell at one corner: NLDM delays and slews, internal energy, pin capacitance
and leakage, measured on the netlist that signoff extract writes. Times in ns, capacitance in
pF, energy in pJ and leakage in pW, the kit's Liberty units."""

import re
from pathlib import Path

import numpy as np

from asdec.characterise import decks, measure, ngspice
from asdec.characterise.arcs import (THREE_STATE, arcs, cell_entry, condition, held, inputs, states,
                                     three_states, value)
from asdec.characterise.ngspice import CharacteriseError
from asdec.liberty import worst

ARC_COLUMNS = ["input", "output", "supply", "driven", "side"]
LINE_COLUMNS = ARC_COLUMNS + ["sense"]
# the quiet tail of an edge's window, for the leakage drawn meanwhile
QUIET = 0.3


def loads(cell, output):
    entry = cell_entry(cell)
    if output in entry.passed:
        return decks.LOADS_PASSED
    if output in dict(entry.three_state):
        return decks.LOADS_LINE
    return decks.LOADS_STATIC


# RUNS
def arc_run(arc, corner, netlist, folder):
    """Every point of an arc's table, for the input's rising and falling edge."""
    folder = Path(folder)
    table_loads = loads(arc.cell, arc.output)
    ngspice.run(decks.arc_deck(arc, corner, netlist, table_loads), folder)
    vdd = corner.vdd
    points = {"rise": {}, "fall": {}}
    for i, slew in enumerate(decks.SLEWS):
        ramp = decks.ramp_time(slew)
        for j, load in enumerate(table_loads):
            rise, fall, stop = decks.edges(slew, load, loads=table_loads)
            wave = ngspice.read_wrdata(folder / f"point_{i}_{j}.txt", ARC_COLUMNS)
            time = wave["time"] * 1e9
            for edge, start, end in (("rise", rise, fall), ("fall", fall, stop)):
                in_rising = edge == "rise"
                points[edge][(i, j)] = edge_point(time, wave, vdd, in_rising, in_rising == arc.positive,
                                                  start, end, load, ramp)
    return {"arc": arc, "loads": table_loads, "points": points}


def edge_point(time, wave, vdd, in_rising, out_rising, start, end, load, ramp):
    """Delay, slew and charges of one input edge in the window from start to end."""
    crossed = measure.crossing(time, wave["input"], vdd / 2, in_rising, after=start)
    delay = measure.crossing(time, wave["output"], vdd / 2, out_rising, after=start) - crossed
    slew_out = measure.slew(time, wave["output"], vdd, out_rising,
                            decks.SLEW_LOW, decks.SLEW_HIGH, after=start)
    # charges in pC, from ns and A
    supply = -measure.charge(time, wave["supply"], start, end) * 1e3
    quiet = -measure.charge(time, wave["supply"], end - QUIET, end) * 1e3 / QUIET
    inputs = -measure.charge(time, wave["driven"] + wave["side"], start, end) * 1e3
    return {
        "delay": delay, "slew": slew_out,
        "supply": supply * vdd, "leakage": quiet * (end - start) * vdd,
        "inputs": inputs, "load": load, "ramp": ramp,
    }


def enable_run(arc, corner, netlist, folder):
    """Every point of a three-state arc's table: the output enabled from the other rail, and
    the disable delay of the output held at mid-rail."""
    folder = Path(folder)
    table_loads = loads(arc.cell, arc.output)
    ngspice.run(decks.enable_deck(arc, corner, netlist, table_loads), folder)
    vdd = corner.vdd
    out_rising = arc.level == 1
    points = {"enable": {}, "disable": {}}
    for i, slew in enumerate(decks.SLEWS):
        ramp = decks.ramp_time(slew)
        for j, load in enumerate(table_loads):
            enable, disable, middle, stop = decks.enable_edges(arc, slew, load, table_loads)
            wave = ngspice.read_wrdata(folder / f"point_{i}_{j}.txt", LINE_COLUMNS)
            time = wave["time"] * 1e9

            # ENABLE
            end = middle if arc.positive else stop
            points["enable"][(i, j)] = edge_point(time, wave, vdd, arc.positive, out_rising,
                                                  enable, end, load, ramp)

            # DISABLE, until the driver lets go of the output held at mid-rail
            current = wave["sense"] * (1 if arc.level else -1)
            until = stop if arc.positive else middle
            held = float(np.interp(disable, time, current))
            if not held > decks.HELD_LEAST:
                raise CharacteriseError(f"{folder}: point {i}, {j}: the driver gives {held * 1e6:.3g} uA "
                                        "at mid-rail before the disabling edge")
            crossed = measure.crossing(time, wave["input"], vdd / 2, not arc.positive, after=disable)
            let_go = measure.last_crossing(time, current, decks.LET_GO * held, disable, until)
            # its slew is the current's, between the library's thresholds
            high, low = (measure.last_crossing(time, current, share * held, disable, until)
                         for share in (decks.SLEW_HIGH, decks.SLEW_LOW))
            if not low > high:
                raise CharacteriseError(f"{folder}: point {i}, {j}: the driver's current falls past "
                                        f"{decks.SLEW_LOW:g} of its held value before {decks.SLEW_HIGH:g}")
            points["disable"][(i, j)] = {"delay": let_go - crossed, "slew": low - high}
    return {"arc": arc, "loads": table_loads, "points": points}


def capacitance_run(cell, corner, netlist, pin, side, folder):
    """Charge over swing of a pin with every output unloaded, rising and falling, in pF."""
    folder = Path(folder)
    ngspice.run(decks.capacitance_deck(cell, corner, netlist, pin, side), folder)
    wave = ngspice.read_wrdata(folder / "capacitance.txt", ["input", "driven"])
    time = wave["time"] * 1e9
    rise, fall, stop = decks.edges(decks.CAPACITANCE_SLEW)
    charged = -measure.charge(time, wave["driven"], rise, fall) * 1e3
    returned = measure.charge(time, wave["driven"], fall, stop) * 1e3
    return {"pin": pin, "side": side, "rise": charged / corner.vdd, "fall": returned / corner.vdd}


LEAKAGE = re.compile(r"^leakage_(\d+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def leakage_run(cell, corner, netlist, folder):
    """Leakage of every input state in pW: the power drawn from VDD and from each input held high."""
    folder = Path(folder)
    state_list = states(cell)
    ngspice.run(decks.leakage_deck(cell, corner, netlist, state_list), folder)
    text = (folder / "ngspice.log").read_text()
    found = {int(index): number for index, number in LEAKAGE.findall(text)}
    if sorted(found) != list(range(len(state_list))):
        raise CharacteriseError(f"{folder}: leakage printed for states {sorted(found)}, "
                                f"not all {len(state_list)}")
    values = []
    for index, state in enumerate(state_list):
        try:
            watts = float(found[index])
        except ValueError:
            raise CharacteriseError(f"{folder}: leakage_{index} = {found[index]} is not a number") from None
        values.append((state, watts * 1e12))
    return values


# TABLES
def grid(points, key):
    rows = len(decks.SLEWS)
    columns = len({j for _, j in points})
    table = np.full((rows, columns), np.nan)
    for (i, j), point in points.items():
        table[i, j] = point[key]
    if np.isnan(table).any():
        raise CharacteriseError(f"a point of the {key} table is missing")
    return table


def energy(run, edge, capacitance, vdd):
    """Internal energy of one input edge: from VDD, less leakage, less the load's C V^2 where
    VDD charged the load (Design review note, case R2)."""
    arc = run["arc"]
    own = capacitance * vdd * (1 if edge == "rise" else -1)
    return edge_energy(run["points"][edge], run["loads"], (edge == "rise") == arc.positive, own, vdd)


def edge_energy(points, table_loads, out_rising, own, vdd):
    """An edge's energy table from VDD less leakage, and less the load's C V^2 where VDD charged
    a rising output. Who charged the load is read at the table's largest load, where the load's
    charge dominates: the inputs did when they delivered at least half of it beyond the
    switching pin's own charge over swing."""
    table = grid(points, "supply") - grid(points, "leakage")
    if not out_rising:
        return table
    largest = points[(len(decks.SLEWS) - 1, len(table_loads) - 1)]
    by_inputs = largest["inputs"] - own >= 0.5 * largest["load"] * vdd
    if by_inputs:
        return table
    return table - np.array(table_loads)[None, :] * vdd * vdd


def timing(run):
    """cell_rise, cell_fall, rise_transition and fall_transition of an arc, by output edge."""
    arc = run["arc"]
    out_rise_edge = "rise" if arc.positive else "fall"
    out_fall_edge = "fall" if arc.positive else "rise"
    return {
        "cell_rise": grid(run["points"][out_rise_edge], "delay"),
        "rise_transition": grid(run["points"][out_rise_edge], "slew"),
        "cell_fall": grid(run["points"][out_fall_edge], "delay"),
        "fall_transition": grid(run["points"][out_fall_edge], "slew"),
    }


def enable_timing(run):
    """The enable's delay and slew of a three-state run, for the output edge of its level."""
    points = run["points"]["enable"]
    edge = "rise" if run["arc"].level else "fall"
    return {f"cell_{edge}": grid(points, "delay"), f"{edge}_transition": grid(points, "slew")}


def combinational(run, capacitance, vdd):
    """The timing and power entry of one combinational arc run."""
    arc = run["arc"]
    out_rise_edge = "rise" if arc.positive else "fall"
    out_fall_edge = "fall" if arc.positive else "rise"
    return {
        "related_pin": arc.pin, "sense": arc.sense, "timing_type": "combinational", "when": arc.when,
        "loads": run["loads"], "tables": timing(run),
        "rise_power": energy(run, out_rise_edge, capacitance[f"{out_rise_edge}_capacitance"], vdd),
        "fall_power": energy(run, out_fall_edge, capacitance[f"{out_fall_edge}_capacitance"], vdd),
    }


def merged(entries):
    """One arc of a pin to an output. Where several side states let the pin switch the output,
    the arc holds the worst of them at every point and no when."""
    if len(entries) == 1:
        return entries[0]
    senses = {entry["sense"] for entry in entries}
    if len(senses) > 1:
        raise CharacteriseError(f"{entries[0]['related_pin']} switches an output both ways")
    first = entries[0]
    tables = {kind: first["tables"][kind] for kind in first["tables"]}
    rise_power, fall_power = first["rise_power"], first["fall_power"]
    for entry in entries[1:]:
        tables = {kind: worst(tables[kind], entry["tables"][kind]) for kind in tables}
        rise_power = worst(rise_power, entry["rise_power"])
        fall_power = worst(fall_power, entry["fall_power"])
    return {**first, "when": "", "tables": tables, "rise_power": rise_power, "fall_power": fall_power}


def arcs_of_pin(entries):
    """The timing groups of one pin to an output. A pin that switches the output one way under
    every side state has one group, merged; one that switches it both ways, as a mux's select
    does, keeps each side state as a group with its own when and sense."""
    if len({entry["sense"] for entry in entries}) == 1:
        return [merged(entries)]
    return list(entries)


def three_state_entries(runs, capacitance, vdd):
    """The enable and the disable group of one pin and three-state output, from its runs at
    each enabled level, the worst run of a level at every point."""
    arc = runs[0]["arc"]
    found = {}
    for run in runs:
        level, points = run["arc"].level, run["points"]
        edge = "rise" if run["arc"].positive else "fall"
        own = capacitance[f"{edge}_capacitance"] * vdd * (1 if edge == "rise" else -1)
        delay, slew = enable_timing(run).values()
        tables = {
            "delay": delay,
            "slew": slew,
            "energy": edge_energy(points["enable"], run["loads"], level == 1, own, vdd),
            "disable": grid(points["disable"], "delay"),
            "let_go": grid(points["disable"], "slew"),
        }
        if level in found:
            tables = {kind: worst(found[level][kind], tables[kind]) for kind in tables}
        found[level] = tables
    if sorted(found) != [0, 1]:
        raise CharacteriseError(f"{arc.cell}: {arc.pin} enables {arc.output} at level "
                                f"{' and '.join(map(str, sorted(found)))} only")
    low, high = found[0], found[1]
    common = {"related_pin": arc.pin, "when": "", "loads": runs[0]["loads"]}
    enable = {**common, "sense": arc.sense, "timing_type": "three_state_enable",
              "tables": {"cell_rise": high["delay"], "rise_transition": high["slew"],
                         "cell_fall": low["delay"], "fall_transition": low["slew"]},
              "rise_power": high["energy"], "fall_power": low["energy"]}
    # a disable's rise is the output leaving 0, its fall the output leaving 1; its transition is
    # how fast the driver's current falls, since the floating output itself stays where it was
    disable = {**common, "sense": "negative_unate" if arc.positive else "positive_unate",
               "timing_type": "three_state_disable",
               "tables": {"cell_rise": low["disable"], "rise_transition": low["let_go"],
                          "cell_fall": high["disable"], "fall_transition": high["let_go"]}}
    return enable, disable


def assemble(cell, corner, arc_runs, capacitances, leakages):
    """The cell's Liberty content at one corner, from its runs."""
    vdd = corner.vdd
    entry = cell_entry(cell)
    pins = {}
    for found in capacitances:
        pin = pins.setdefault(found["pin"], {"rise": [], "fall": []})
        pin["rise"].append(found["rise"])
        pin["fall"].append(found["fall"])
    measured = {}
    for name, found in pins.items():
        rise, fall = max(found["rise"]), max(found["fall"])
        measured[name] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}
    names = [name for name, _ in entry.outputs]
    input_pins = {name: found for name, found in measured.items() if name not in names}

    outputs = {}
    floating = dict(entry.three_state)
    reduced = held(cell)
    for name, function in entry.outputs:
        if name in reduced:
            outputs[name] = {"function": function, "held": True, "timing": [], "power": []}
            continue
        outputs[name] = {"function": function, "max_capacitance": loads(cell, name)[-1],
                         "timing": [], "power": []}
        if name in floating:
            outputs[name]["three_state"] = floating[name]
            outputs[name].update(measured.get(name, {}))
    missing = [name for name in inputs(cell) if name not in input_pins]
    if missing:
        raise CharacteriseError(f"{cell}: no capacitance measured on {' '.join(missing)}")
    by_path = {}
    for run in arc_runs:
        if run["arc"].output in reduced:
            raise CharacteriseError(f"{cell}: {run['arc'].label}, but {run['arc'].output} is held "
                                    "to a reduced swing and has no arcs")
        by_path.setdefault((run["arc"].output, run["arc"].pin), []).append(run)
    for (output, pin), runs in by_path.items():
        if runs[0]["arc"].kind == THREE_STATE:
            enable, disable = three_state_entries(runs, input_pins[pin], vdd)
            outputs[output]["timing"] += [enable, disable]
            outputs[output]["power"].append(enable)
            continue
        entries = arcs_of_pin([combinational(run, input_pins[pin], vdd) for run in runs])
        outputs[output]["timing"] += entries
        outputs[output]["power"] += entries

    leakage = [(condition(state), value) for state, value in leakages]
    return {"inputs": input_pins, "outputs": outputs, "leakage": leakage,
            "cell_leakage": sum(value for _, value in leakage) / len(leakage)}


def jobs(cell, corner, netlist, root):
    """The cell's runs at a corner as (label, callable, kind) for the pool."""
    root = Path(root) / corner.name / cell
    found = []
    cell_arcs = arcs(cell)
    for index, arc in enumerate(cell_arcs):
        folder = root / f"arc_{index}"
        run = enable_run if arc.kind == THREE_STATE else arc_run
        found.append((f"{corner.name} {arc.label}",
                      lambda arc=arc, folder=folder, run=run: run(arc, corner, netlist, folder), "arc"))
    # every input, also of a cell whose outputs are held to a reduced swing and have no arcs
    pins = inputs(cell)
    for pin in pins:
        others = [other for other in pins if other != pin]
        for index, state in enumerate(states(cell)):
            side = tuple((name, level) for name, level in state if name in others)
            if any(name == pin and level for name, level in state):
                continue
            folder = root / f"capacitance_{pin}_{index}"
            found.append((f"{corner.name} {cell} {pin} capacitance {side}",
                          lambda pin=pin, side=side, folder=folder:
                          capacitance_run(cell, corner, netlist, pin, side, folder), "capacitance"))
    # a three-state output's capacitance, floating at every state that turns it off (Design
    # review note, case R9)
    for output, floating in three_states(cell).items():
        for index, state in enumerate(states(cell)):
            if not value(floating, dict(state)):
                continue
            folder = root / f"capacitance_{output}_{index}"
            found.append((f"{corner.name} {cell} {output} capacitance {state}",
                          lambda output=output, state=state, folder=folder:
                          capacitance_run(cell, corner, netlist, output, state, folder), "capacitance"))
    found.append((f"{corner.name} {cell} leakage",
                  lambda: leakage_run(cell, corner, netlist, root / "leakage"), "leakage"))
    return found
