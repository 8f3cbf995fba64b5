"""Tables of one cell at one corner: NLDM delays and slews, internal energy, pin capacitance
and leakage, measured on the netlist that signoff extract writes. Times in ns, capacitance in
pF, energy in pJ and leakage in pW, the kit's Liberty units."""

import re
from pathlib import Path

import numpy as np

from asdec.characterise import decks, measure, ngspice
from asdec.characterise.arcs import arcs, cell_entry, condition, states
from asdec.characterise.ngspice import CharacteriseError
from asdec.liberty import worst

ARC_COLUMNS = ["input", "output", "supply", "driven", "side"]
# the quiet tail of an edge's window, for the leakage drawn meanwhile
QUIET = 0.3


def loads(cell, output):
    return decks.LOADS_PASSED if output in cell_entry(cell).passed else decks.LOADS_STATIC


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
            rise, fall, stop = decks.edges(slew, load)
            wave = ngspice.read_wrdata(folder / f"point_{i}_{j}.txt", ARC_COLUMNS)
            time = wave["time"] * 1e9
            for edge, start, end in (("rise", rise, fall), ("fall", fall, stop)):
                in_rising = edge == "rise"
                out_rising = in_rising == arc.positive
                crossed = measure.crossing(time, wave["input"], vdd / 2, in_rising, after=start)
                delay = measure.crossing(time, wave["output"], vdd / 2, out_rising, after=start) - crossed
                slew_out = measure.slew(time, wave["output"], vdd, out_rising,
                                        decks.SLEW_LOW, decks.SLEW_HIGH, after=start)
                # charges in pC, from ns and A
                supply = -measure.charge(time, wave["supply"], start, end) * 1e3
                quiet = -measure.charge(time, wave["supply"], end - QUIET, end) * 1e3 / QUIET
                inputs = -measure.charge(time, wave["driven"] + wave["side"], start, end) * 1e3
                points[edge][(i, j)] = {
                    "delay": delay, "slew": slew_out,
                    "supply": supply * vdd, "leakage": quiet * (end - start) * vdd,
                    "inputs": inputs, "load": load, "ramp": ramp,
                }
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
    VDD charged the load (Design review note, case R2).

    Who charged the load is read at the table's largest load, where the load's charge
    dominates: the inputs did when they delivered at least half of it beyond the switching
    pin's own charge over swing.
    """
    arc = run["arc"]
    points = run["points"][edge]
    out_rising = (edge == "rise") == arc.positive
    table = grid(points, "supply") - grid(points, "leakage")
    if not out_rising:
        return table
    own = capacitance * vdd * (1 if edge == "rise" else -1)
    largest = points[(len(decks.SLEWS) - 1, len(run["loads"]) - 1)]
    by_inputs = largest["inputs"] - own >= 0.5 * largest["load"] * vdd
    if by_inputs:
        return table
    return table - np.array(run["loads"])[None, :] * vdd * vdd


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


def assemble(cell, corner, arc_runs, capacitances, leakages):
    """The cell's Liberty content at one corner, from its runs."""
    vdd = corner.vdd
    pins = {}
    for found in capacitances:
        pin = pins.setdefault(found["pin"], {"rise": [], "fall": []})
        pin["rise"].append(found["rise"])
        pin["fall"].append(found["fall"])
    inputs = {}
    for name, found in pins.items():
        rise, fall = max(found["rise"]), max(found["fall"])
        inputs[name] = {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}

    outputs = {}
    for name, function in cell_entry(cell).outputs:
        outputs[name] = {"function": function, "max_capacitance": loads(cell, name)[-1],
                         "timing": [], "power": []}
    by_path = {}
    for run in arc_runs:
        arc = run["arc"]
        edge_pin = {"rise": inputs[arc.pin]["rise_capacitance"], "fall": inputs[arc.pin]["fall_capacitance"]}
        out_rise_edge = "rise" if arc.positive else "fall"
        out_fall_edge = "fall" if arc.positive else "rise"
        by_path.setdefault((arc.output, arc.pin), []).append({
            "related_pin": arc.pin, "sense": arc.sense, "when": arc.when,
            "loads": run["loads"], "tables": timing(run),
            "rise_power": energy(run, out_rise_edge, edge_pin[out_rise_edge], vdd),
            "fall_power": energy(run, out_fall_edge, edge_pin[out_fall_edge], vdd),
        })
    for (output, _), entries in by_path.items():
        entry = merged(entries)
        outputs[output]["timing"].append(entry)
        outputs[output]["power"].append(entry)

    leakage = [(condition(state), value) for state, value in leakages]
    return {"inputs": inputs, "outputs": outputs, "leakage": leakage,
            "cell_leakage": sum(value for _, value in leakage) / len(leakage)}


def jobs(cell, corner, netlist, root):
    """The cell's runs at a corner as (label, callable, kind) for the pool."""
    root = Path(root) / corner.name / cell
    found = []
    cell_arcs = arcs(cell)
    for index, arc in enumerate(cell_arcs):
        folder = root / f"arc_{index}"
        found.append((f"{corner.name} {arc.label}",
                      lambda arc=arc, folder=folder: arc_run(arc, corner, netlist, folder), "arc"))
    pins = sorted({arc.pin for arc in cell_arcs})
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
    found.append((f"{corner.name} {cell} leakage",
                  lambda: leakage_run(cell, corner, netlist, root / "leakage"), "leakage"))
    return found
