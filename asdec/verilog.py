"""Specify blocks of the Verilog models, written from the typical Liberty:
python -m asdec.verilog --lib lib/asdec_typ_1p20V_25C.lib CELL ...

The function of each model is written with the cell; only the block between specify and
endspecify is ours to rewrite. Each path takes its delays at the second slew and the middle
load of its tables, a point inside the tables' range.
"""

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import select_cell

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


def paths(library, cell):
    try:
        group = select_cell(library, cell)
    except Exception:
        raise VerilogError(f"the Liberty has no cell {cell}") from None
    lines = []
    for pin in group.groups:
        if pin.group_name != "pin":
            continue
        for timing in (found for found in pin.groups if found.group_name == "timing"):
            related = unquoted(timing["related_pin"])
            when = timing["when"] if "when" in [a.name for a in timing.attributes] else ""
            rise, fall = point(timing, "cell_rise"), point(timing, "cell_fall")
            lines.append(f"\t\t{condition(when)}({related} => {pin.args[0]}) = ({rise:.4f}, {fall:.4f});")
    if not lines:
        raise VerilogError(f"{cell} has no timing arc in the Liberty")
    return lines


def rewrite(text, cell, lib_name, lines):
    block = "\n".join([f"\n\t// SPECIFY, written by asdec.verilog from {lib_name}", "\tspecify",
                       *lines, "\tendspecify\n"])
    text = BLOCK.sub("", text)
    if not END.search(text):
        raise VerilogError(f"the model of {cell} does not end in endmodule")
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
