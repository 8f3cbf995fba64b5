"""Liberty views written with liberty-parser from the characterised tables."""

from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from asdec.characterise import decks


class LibertyError(Exception):
    pass


# HEADER, the kit's units and thresholds
UNITS = [
    ("delay_model", "table_lookup"),
    ("capacitive_load_unit", [1, "pf"]),
    ("current_unit", EscapedString("1uA")),
    ("leakage_power_unit", EscapedString("1pW")),
    ("pulling_resistance_unit", EscapedString("1kohm")),
    ("time_unit", EscapedString("1ns")),
    ("voltage_unit", EscapedString("1V")),
]
THRESHOLDS = [
    ("input_threshold_pct_fall", 50), ("input_threshold_pct_rise", 50),
    ("output_threshold_pct_fall", 50), ("output_threshold_pct_rise", 50),
    ("slew_derate_from_library", 1),
    ("slew_lower_threshold_pct_fall", 20), ("slew_lower_threshold_pct_rise", 20),
    ("slew_upper_threshold_pct_fall", 80), ("slew_upper_threshold_pct_rise", 80),
]
TEMPLATES = {"static": decks.LOADS_STATIC, "passed": decks.LOADS_PASSED, "line": decks.LOADS_LINE}


def numbers(values):
    return EscapedString(", ".join(f"{value:.6g}" for value in values))


def attributes(pairs):
    return [Attribute(name, value) for name, value in pairs]


def template_of(loads):
    for name, values in TEMPLATES.items():
        if tuple(loads) == tuple(values):
            return name
    raise LibertyError(f"no table template has the loads {loads}")


def table(kind, prefix, loads, values):
    """A table group over the slews and loads, refusing one with a missing point."""
    values = np.asarray(values, dtype=float)
    if values.shape != (len(decks.SLEWS), len(loads)):
        raise LibertyError(f"{kind}: {values.shape} points, not {len(decks.SLEWS)} by {len(loads)}")
    if not np.isfinite(values).all():
        raise LibertyError(f"{kind}: a point is missing")
    rows = [numbers(row) for row in values]
    return Group(kind, [f"{prefix}_{template_of(loads)}"], attributes([
        ("index_1", [numbers(decks.SLEWS)]),
        ("index_2", [numbers(loads)]),
        ("values", rows),
    ]))


def worst(first, second):
    """Of two tables of one arc under different side states, the greater at every point."""
    first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
    if first.shape != second.shape:
        raise LibertyError(f"side states give tables of {first.shape} and {second.shape} points")
    return np.maximum(first, second)


def timing_group(entry):
    tables = entry["tables"]
    groups = [table(kind, "delay", entry["loads"], tables[kind])
              for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    pairs = [("related_pin", EscapedString(entry["related_pin"])),
             ("timing_sense", entry["sense"]),
             ("timing_type", entry.get("timing_type", "combinational"))]
    if entry["when"]:
        pairs.append(("when", EscapedString(entry["when"])))
    return Group("timing", [], attributes(pairs), groups)


def power_group(entry):
    pairs = [("related_pin", EscapedString(entry["related_pin"]))]
    if entry["when"]:
        pairs.append(("when", EscapedString(entry["when"])))
    groups = [table(kind, "energy", entry["loads"], entry[kind]) for kind in ("rise_power", "fall_power")]
    return Group("internal_power", [], attributes(pairs), groups)


def cell_group(name, area, content):
    groups = []
    for state, value in content["leakage"]:
        groups.append(Group("leakage_power", [], attributes([
            ("value", float(f"{value:.6g}")), ("when", EscapedString(state))])))
    for pin, found in sorted(content["inputs"].items()):
        groups.append(Group("pin", [pin], attributes([
            ("direction", "input"),
            ("capacitance", float(f"{found['capacitance']:.6g}")),
            ("rise_capacitance", float(f"{found['rise_capacitance']:.6g}")),
            ("fall_capacitance", float(f"{found['fall_capacitance']:.6g}")),
        ])))
    for pin, found in content["outputs"].items():
        pairs = [("direction", "output"), ("function", EscapedString(found["function"]))]
        if found.get("held"):
            # held to a reduced swing, which no delay or slew table could hold
            if found["timing"] or found["power"] or "max_capacitance" in found:
                raise LibertyError(f"{name}: output {pin} is held to a reduced swing but has arcs or a load")
            groups.append(Group("pin", [pin], attributes(pairs)))
            continue
        if not found["timing"]:
            raise LibertyError(f"{name}: output {pin} has no arc")
        if "three_state" in found:
            # a floating output loads the line it shares (Design review note, case R9)
            measured = [found.get(key) for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
            if not all(value is not None and np.isfinite(value) and value > 0 for value in measured):
                raise LibertyError(f"{name}: three-state output {pin} has no capacitance")
            pairs += [("three_state", EscapedString(found["three_state"]))]
            pairs += [(key, float(f"{value:.6g}"))
                      for key, value in zip(("capacitance", "rise_capacitance", "fall_capacitance"), measured)]
        pairs.append(("max_capacitance", found["max_capacitance"]))
        groups.append(Group("pin", [pin], attributes(pairs),
                            [timing_group(entry) for entry in found["timing"]]
                            + [power_group(entry) for entry in found["power"]]))
    return Group("cell", [name], attributes([
        ("area", float(f"{area:.6g}")),
        ("cell_leakage_power", float(f"{content['cell_leakage']:.6g}")),
    ]), groups)


def library(name, corner, cells, note):
    """The whole library: header, templates and cells, given {cell: (area, content)}."""
    pairs = [("comment", EscapedString(note))] + UNITS + THRESHOLDS + [
        ("nom_process", 1), ("nom_temperature", corner.temp), ("nom_voltage", corner.vdd),
        ("default_operating_conditions", corner.name),
    ]
    groups = [Group("operating_conditions", [corner.name], attributes([
        ("process", 1), ("temperature", corner.temp), ("voltage", corner.vdd)]))]
    # only the templates that its cells use, so that a new one stays out of the other libraries
    used = {template_of(entry["loads"]) for _, content in cells.values()
            for found in content["outputs"].values() for entry in found["timing"]}
    for kind, prefix, variable in (("lu_table_template", "delay", "total_output_net_capacitance"),
                                   ("power_lut_template", "energy", "total_output_net_capacitance")):
        for template, loads in TEMPLATES.items():
            if template not in used:
                continue
            first = "input_net_transition" if prefix == "delay" else "input_transition_time"
            groups.append(Group(kind, [f"{prefix}_{template}"], attributes([
                ("variable_1", first), ("variable_2", variable),
                ("index_1", [numbers(decks.SLEWS)]), ("index_2", [numbers(loads)]),
            ])))
    for cell, (area, content) in sorted(cells.items()):
        groups.append(cell_group(cell, area, content))
    return Group("library", [name], attributes(pairs), groups)


def write(path, group):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(str(group) + "\n")
    return path
