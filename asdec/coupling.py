"""Coupling between a slice's input tracks, read from the netlist that signoff extract writes."""

import sys
from itertools import combinations
from pathlib import Path

from asdec.cells import CELLS
from asdec.count import CountError, Parser, device, elements, si_value
from asdec.magic import magicrc

LIMIT = 1.0  # fF
PENDING_KEY = "brief:coupling:"


SIDEWALL_TYPES = ("allm2", "metal2")


class CouplingError(Exception):
    pass


def femtofarads(value, where):
    farads = si_value(value)
    if farads is None:
        raise CouplingError(f"{where}: capacitor value {value} is not a number")
    return farads / 1e-15


# NETLIST
def read_subckt(path, cell):
    """Capacitors of the cell's .subckt as (net, net, fF, where), and every net they and its devices name.

    Net names are case-folded, as ngspice reads them.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {path}: {error}") from None

    capacitors = []
    nets = set()
    try:
        for where, tokens, ours in elements(text, path, cell):
            kind = tokens[0][0].lower()
            if kind == "c":
                if len(tokens) != 4:
                    raise CouplingError(f"{where}: unparsed line: {' '.join(tokens)}")
                value = femtofarads(tokens[3], where)
                ends = (tokens[1].casefold(), tokens[2].casefold())
                if ours:
                    capacitors.append((*ends, value, where))
            elif kind == "r":
                if len(tokens) < 4:
                    raise CouplingError(f"{where}: unparsed line: {' '.join(tokens)}")
                ends = (tokens[1].casefold(), tokens[2].casefold())
            elif kind in "xm":
                device(tokens, where)
                ends = tuple(net.casefold() for net in tokens[1:5])
            else:
                raise CouplingError(f"{where}: unparsed line: {' '.join(tokens)}")
            if ours:
                nets.update(ends)
    except CountError as error:
        raise CouplingError(str(error)) from None
    return capacitors, nets


def pair_coupling(path, cell, tracks):
    """Summed capacitance in fF between each unordered pair of tracks, in the order of tracks."""
    capacitors, nets = read_subckt(path, cell)
    absent = [track for track in tracks if track.casefold() not in nets]
    if absent:
        raise CouplingError(f"{path}: .subckt {cell} has no net {' '.join(absent)}")

    def key(first, second):
        return frozenset((first.casefold(), second.casefold()))

    pairs = list(combinations(tracks, 2))
    totals = {key(*pair): 0.0 for pair in pairs}
    for first, second, value, _ in capacitors:
        if key(first, second) in totals:
            totals[key(first, second)] += value
    return [(first, second, totals[key(first, second)]) for first, second in pairs]


def largest(pairs):
    """The pair of greatest coupling, the first of equals."""
    return max(pairs, key=lambda pair: pair[2])


def figure(value):
    return f"{value:.3f} fF"


# PENDING LIST
def pending_rows(path, prefix=PENDING_KEY):
    """Reasons of the rows of signoff/pending whose key starts with prefix, by cell."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {path}: {error}") from None

    rows = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        key, *reason = line.split(maxsplit=1)
        if not key.startswith(prefix):
            continue
        cell = key[len(prefix):]
        if not reason:
            raise CouplingError(f"{path}:{number}: {key} gives no reason")
        if cell in rows:
            raise CouplingError(f"{path}:{number}: second row {key}")
        rows[cell] = reason[0]
    return rows


# SECOND CALCULATION
def extract_tech():
    return magicrc().parent / "ihp-sg13g2-extract.tech"


def sidewall_coefficients(tech=None):
    """Coefficient and offset of Metal2 sidewall coupling, in aF per um of facing length.

    Magic takes the coupling as coefficient / (spacing + offset). We read both from the
    defaultsidewall line of the first extraction style's default variant.
    """
    tech = Path(tech) if tech is not None else extract_tech()
    try:
        text = tech.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CouplingError(f"cannot read {tech}: {error}") from None

    default = None
    applies = True
    section = False
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#")[0].split()
        if not words:
            continue
        if not section:
            section = words == ["extract"]
            continue
        if words == ["end"]:
            break

        if words[0] == "style":
            if default is not None:
                break
            # first listed variant is the default
            variants = "".join(words[3:]).split(",") if words[2:3] == ["variants"] else ["()"]
            default = variants[0]
        elif words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            applies = "*" in listed or default in listed
        elif words[0] == "defaultsidewall" and tuple(words[1:3]) == SIDEWALL_TYPES and applies:
            found.append((number, words[3:]))

    if len(found) != 1:
        raise CouplingError(
            f"{tech}: {len(found)} defaultsidewall lines for {' '.join(SIDEWALL_TYPES)} "
            f"in the default extraction variant, not one")
    number, values = found[0]
    try:
        capacitance = float(values[0])
        offset = float(values[1]) if len(values) > 1 else 0.0
    except (IndexError, ValueError):
        raise CouplingError(f"{tech}:{number}: unparsed defaultsidewall line") from None
    return capacitance, offset


def sidewall_estimate(length, spacing, tech=None):
    """Metal2 coupling in fF of two lines facing each other over length at spacing, in um."""
    capacitance, offset = sidewall_coefficients(tech)
    if spacing + offset <= 0:
        raise ValueError(f"spacing {spacing} um is inside the rule's offset {offset} um")
    return capacitance / (spacing + offset) * length / 1000


# COMMAND
def judge(cell, pairs, rows):
    """Report lines and error messages of one cell, given its pairs and the pending rows."""
    lines = [f"{cell}  {first} {second}  {figure(value)}" for first, second, value in pairs]
    first, second, value = largest(pairs)
    head = f"{cell}  largest {first} {second}  {figure(value)}  limit {LIMIT:g} fF"
    key = PENDING_KEY + cell
    errors = []

    # A listed miss stays open only while its row gives the measured figure, so that a changed
    # layout brings its row up to date.
    if value <= LIMIT:
        lines.append(f"{head}  ok")
        if cell in rows:
            errors.append(f"{cell}: meets the limit, so the row {key} must be removed")
    elif cell not in rows:
        lines.append(f"{head}  OVER")
        errors.append(f"{cell}: {first} and {second} couple by more than {LIMIT:g} fF")
    elif figure(value) not in rows[cell]:
        lines.append(f"{head}  OVER")
        errors.append(f"{cell}: the row {key} does not give the measured {figure(value)}")
    else:
        lines.append(f"{head}  OPEN ({key})")
    return lines, errors


def main(argv=None):
    parser = Parser(
        prog="python3 -m asdec.coupling",
        description="Sum the extracted capacitance between each pair of a slice's track nets "
                    f"and fail when any pair exceeds {LIMIT:g} fF.")
    parser.add_argument("--netlists", required=True, type=Path,
                        help="directory holding CELL.spice, normally build/extracted")
    parser.add_argument("--pending", required=True, type=Path,
                        help="the pending list, normally signoff/pending")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)

    try:
        rows = pending_rows(args.pending)
    except CouplingError as error:
        print(error, file=sys.stderr)
        return 1

    failed = False
    for cell in args.cells:
        if cell not in CELLS:
            print(f"{cell}: not a cell of asdec.cells", file=sys.stderr)
            failed = True
            continue
        tracks = CELLS[cell].tracks
        if len(tracks) < 2:
            print(f"{cell}: asdec.cells names no pair of track nets", file=sys.stderr)
            failed = True
            continue

        try:
            pairs = pair_coupling(args.netlists / f"{cell}.spice", cell, tracks)
        except CouplingError as error:
            print(f"{cell}: {error}", file=sys.stderr)
            failed = True
            continue

        lines, errors = judge(cell, pairs, rows)
        print("\n".join(lines))
        for error in errors:
            print(error, file=sys.stderr)
        failed = failed or bool(errors)

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
