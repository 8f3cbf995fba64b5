"""What a bench run takes from signoff, and how it prints its figures."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from asdec.characterise.decks import Corner, corners
from asdec.characterise.ngspice import KIT, CharacteriseError


class BenchError(CharacteriseError):
    pass


@dataclass(frozen=True)
class Setting:
    cell: str
    corner: Corner
    header: Path
    netlist: Path
    folder: Path


SIGNOFF = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
           "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP")


def from_signoff(cell, environ=None):
    """The setting of a bench command that signoff starts for one cell and corner."""
    environ = os.environ if environ is None else environ
    missing = [name for name in SIGNOFF if not environ.get(name)]
    if missing:
        raise BenchError(f"{cell}: not started by signoff run, {' '.join(missing)} unset")
    try:
        corner = Corner(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"],
                        float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise BenchError(f"{cell}: corner of signoff unreadable: {error}") from None
    return Setting(cell, corner, Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]),
                   Path(environ["SIGNOFF_DIR"]))


def own_header(corner, path):
    """A header like signoff's for runs outside it: the kit's models at the corner,
    its temperature and the vdd parameter."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set")
    models = Path(root) / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.is_file():
        raise BenchError(f"no models at {models}")
    path = Path(path).resolve()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join([
        f"* {corner.name}",
        f".lib {models} {corner.section}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        "",
    ]))
    return path


def own_setting(cell, limits, corner_name, netlist, folder):
    """The setting of a run outside signoff, at a corner of a limits file."""
    found = corners(limits)
    if corner_name not in found:
        raise BenchError(f"{limits} has no corner {corner_name}")
    folder = Path(folder)
    header = own_header(found[corner_name], folder.parent / f"{folder.name}_header.spice")
    return Setting(cell, found[corner_name], header, Path(netlist), folder)


def figure(name, value, out=None):
    """One figure as signoff reads it, name = number."""
    out = sys.stdout if out is None else out
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    print(f"{name} = {value:.6g}", file=out)


def printed_values(pairs):
    """Numbers a deck printed, from (key, text) pairs; a key printed twice or a text that is no
    number fails."""
    found = {}
    for key, text in pairs:
        if key in found:
            raise BenchError(f"{key} printed twice")
        try:
            found[key] = float(text)
        except ValueError:
            raise BenchError(f"{key} = {text} is not a number") from None
    return found


def pending_verdict(name, shown, within, rows, key, limit, miss):
    """A hand check's verdict against the rows of signoff/pending: ok within the limit, OPEN where
    a row gives the measured figure, else OUT with miss as the error."""
    errors = []
    if within:
        verdict = "ok"
        if name in rows:
            errors.append(f"{name}: within {limit}, so the row {key} must be removed")
    elif name not in rows:
        verdict = "OUT"
        errors.append(miss)
    elif shown not in rows[name]:
        verdict = "OUT"
        errors.append(f"{name}: the row {key} does not give the measured {shown}")
    else:
        verdict = f"OPEN ({key})"
    return verdict, errors
