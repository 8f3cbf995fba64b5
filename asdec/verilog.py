"""Specify blocks of the Verilog models, written from the typical Liberty:
python -m asdec.verilog --lib lib/asdec_typ_1p20V_25C.lib CELL ...

The function of each model is written with the cell; only the block between specify and
endspecify is ours to rewrite. Each path takes its delays at the second slew and the middle
load of its tables, a point inside the tables' range. A cell whose outputs are all held to a
reduced swing has no arcs and so no specify block.
"""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import select_cell

from asdec.characterise.arcs import ArcError, cell_entry, held

SLEW_INDEX = 1
LOAD_INDEX = 2
BLOCK = re.compile(r"\n\t// SPECIFY.*?endspecify\n", re.DOTALL)
END = re.compile(r"\nendmodule\s*$")


class VerilogError(Exception):
    pass


def unquoted(value):
    return str(value).strip('"')


def point(group, kind):
    tables = [table for table in group.groups if table.group_name == kind]
    if len(tables) != 1:
        raise VerilogError(f"{len(tables)} {kind} tables, not one")
    rows = tables[0].get_array("values")
    try:
        return float(rows[SLEW_INDEX][LOAD_INDEX])
    except IndexError:
        raise VerilogError(f"{kind} has no point {SLEW_INDEX}, {LOAD_INDEX}") from None


def condition(when):
    """A Liberty when of single pins and their negations as a Verilog condition."""
    if not when:
        return ""
    terms = [term.strip() for term in unquoted(when).split("&")]
    if not all(re.fullmatch(r"!?\w+", term) for term in terms):
        raise VerilogError(f"when {when} is not a product of pins")
    return "if (" + " && ".join(terms) + ") "


def attribute(group, name, default=""):
    return group[name] if name in [found.name for found in group.attributes] else default


def three_state_path(related, output, groups):
    """One path for an enable pin's enable and disable arcs, in Verilog's order of the six
    transitions 01, 10, 0z, z1, 1z and z0. The pin alone never takes the output from one level
    to the other, so 01 and 10 repeat z1 and z0."""
    missing = [kind for kind in ("three_state_enable", "three_state_disable") if kind not in groups]
    if missing:
        raise VerilogError(f"{related} to {output} has no {' or '.join(missing)} arc")
    enable, disable = groups["three_state_enable"], groups["three_state_disable"]
    if attribute(enable, "when") or attribute(disable, "when"):
        raise VerilogError(f"{related} to {output} enables or disables under a when")
    to_one, to_zero = point(enable, "cell_rise"), point(enable, "cell_fall")
    from_zero, from_one = point(disable, "cell_rise"), point(disable, "cell_fall")
    delays = ", ".join(f"{value:.4f}" for value in (to_one, to_zero, from_zero, to_one, from_one, to_zero))
    return f"\t\t({related} => {output}) = ({delays});"


def paths(library, cell):
    try:
        group = select_cell(library, cell)
    except Exception:
        raise VerilogError(f"the Liberty has no cell {cell}") from None
    lines = []
    for pin in group.groups:
        if pin.group_name != "pin":
            continue
        output = pin.args[0]
        # an enable and its disable make one path, where the first of them stands
        written, enables = [], {}
        for timing in (entry for entry in pin.groups if entry.group_name == "timing"):
            related = unquoted(timing["related_pin"])
            kind = unquoted(attribute(timing, "timing_type", "combinational"))
            if kind in ("three_state_enable", "three_state_disable"):
                if related not in enables:
                    written.append(related)
                enables.setdefault(related, {})[kind] = timing
                continue
            if kind != "combinational":
                raise VerilogError(f"{related} to {output} is a {kind} arc, which has no path here")
            rise, fall = point(timing, "cell_rise"), point(timing, "cell_fall")
            when = condition(attribute(timing, "when"))
            written.append(f"\t\t{when}({related} => {output}) = ({rise:.4f}, {fall:.4f});")
        lines += [three_state_path(line, output, enables[line]) if line in enables else line for line in written]
    if not lines and not all_held(cell):
        raise VerilogError(f"{cell} has no timing arc in the Liberty")
    return lines


def all_held(cell):
    try:
        outputs = [name for name, _ in cell_entry(cell).outputs]
        return bool(outputs) and held(cell) == outputs
    except ArcError as error:
        raise VerilogError(str(error)) from None


def rewrite(text, cell, lib_name, lines):
    """The model with its specify block written from the lines, or with none for no lines."""
    text = BLOCK.sub("", text)
    if not END.search(text):
        raise VerilogError(f"the model of {cell} does not end in endmodule")
    if not lines:
        return text
    block = "\n".join([f"\n\t// SPECIFY, written by asdec.verilog from {lib_name}", "\tspecify",
                       *lines, "\tendspecify\n"])
    return END.sub(block + "\nendmodule\n", text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="asdec.verilog")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--lib", required=True)
    parser.add_argument("--verilog", default="verilog")
    args = parser.parse_args(argv)
    try:
        library = parse_liberty(Path(args.lib).read_text())
    except OSError as error:
        print(f"asdec.verilog: cannot read {args.lib}: {error}", file=sys.stderr)
        return 1
    for cell in args.cells:
        path = Path(args.verilog) / f"{cell}.v"
        try:
            text = path.read_text()
            path.write_text(rewrite(text, cell, Path(args.lib).name, paths(library, cell)))
        except (OSError, VerilogError) as error:
            print(f"asdec.verilog: {cell}: {error}", file=sys.stderr)
            return 1
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
