"""One ngspice run in a folder of its own, and the waveform files it writes."""

import math
import os
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"

# Stored points per analysis. ngspice 45 has no option for this (itl5 is reported as
# unsupported, limpts as obsolete), so the deck's control block sets a `stop after` breakpoint.
STEPS = 1_000_000
# Wall limit in seconds, a guard against a hang only
TIMEOUT = 3600

# Lines that ngspice 45 prints for a failed run
ERRORS = re.compile(
    r"^\s*error\b"                      # Error:, ERROR:, Error on line, Error opening osdi lib
    r"|timestep too small"
    r"|simulation\(s\) aborted"
    r"|simulation interrupted"
    r"|failed!\s*$"                     # a measure that found no value
    r"|can't find model"
    r"|no such command",
    re.IGNORECASE)
LIMIT = re.compile(r"condition met: stop\s+after", re.IGNORECASE)

_active = set()
_lock = threading.Lock()


class CharacteriseError(Exception):
    pass


def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError(f"{folder}: PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise CharacteriseError(f"{folder}: no .spiceinit at {path}")
    return path


def limited(deck, steps, folder):
    """The deck with a step limit at the start of each control block and after each reset,
    which drops every breakpoint with the circuit."""
    lines = []
    found = False
    for line in deck.splitlines():
        lines.append(line)
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".control":
            found = True
        if head in (".control", "reset"):
            lines.append(f"stop after {steps}")
    if not found:
        raise CharacteriseError(f"{folder}: the deck has no .control block to hold its step limit")
    return "\n".join(lines) + "\n"


def prepare(folder):
    """Empty a folder left by an earlier run so that none of its output is read again."""
    if folder.exists():
        if not folder.is_dir():
            raise CharacteriseError(f"{folder}: not a folder")
        entries = list(folder.iterdir())
        if entries and not (folder / "deck.sp").is_file():
            raise CharacteriseError(f"{folder}: holds files that no run wrote")
        for entry in entries:
            if entry.is_dir() and not entry.is_symlink():
                shutil.rmtree(entry)
            else:
                entry.unlink()
    folder.mkdir(parents=True, exist_ok=True)


def errors(log):
    return [line.strip() for line in log.splitlines() if ERRORS.search(line)]


def run(deck, folder, steps=STEPS, timeout=TIMEOUT):
    """Run the deck with `ngspice -b` in folder and return the log text."""
    folder = Path(folder)
    init = spiceinit(folder)
    if shutil.which("ngspice") is None:
        raise CharacteriseError(f"{folder}: ngspice is not on PATH")
    text = limited(deck, steps, folder)

    key = folder.resolve()
    with _lock:
        if key in _active:
            raise CharacteriseError(f"{folder}: another run is using this folder")
        _active.add(key)
    try:
        return _run(text, folder, init, timeout)
    finally:
        with _lock:
            _active.discard(key)


def _run(text, folder, init, timeout):
    prepare(folder)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text("set num_threads=1\n" + init.read_text())
    env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    log_path = folder / "ngspice.log"

    with open(log_path, "wb") as log:
        try:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                    stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise CharacteriseError(
                f"{folder}: ngspice ran past the {timeout} s wall limit; see {log_path}") from None
    log = log_path.read_text(errors="replace")

    if LIMIT.search(log):
        raise CharacteriseError(f"{folder}: an analysis reached the step limit; see {log_path}")
    found = errors(log)
    if found:
        shown = "\n  ".join(found[:5])
        raise CharacteriseError(f"{folder}: ngspice reported errors; see {log_path}\n  {shown}")
    if result.returncode != 0:
        raise CharacteriseError(
            f"{folder}: ngspice exited with {result.returncode}; see {log_path}")
    return log


# WAVEFORMS

def read_wrdata(path, names):
    """Vectors of a wrdata file, which holds a time and a value column for each vector."""
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise CharacteriseError(f"{path}: vector names must be distinct and not 'time': {names}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CharacteriseError(f"cannot read {path}: {error}") from None

    columns = 2 * len(names)
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise CharacteriseError(
                f"{path}:{number}: {len(fields)} columns where {len(names)} vectors give {columns}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise CharacteriseError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in row):
            raise CharacteriseError(f"{path}:{number}: not a finite number: {line.strip()}")
        rows.append(row)
    if not rows:
        raise CharacteriseError(f"{path}: no data")

    table = np.array(rows)
    time = table[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(table[:, 2 * k], time):
            raise CharacteriseError(f"{path}: the time column of {names[k]} differs from the first")
    falls = np.flatnonzero(np.diff(time) <= 0)
    if falls.size:
        raise CharacteriseError(
            f"{path}: time does not rise at data row {falls[0] + 2} ({time[falls[0] + 1]:g} s)")

    vectors = {"time": time}
    for k, name in enumerate(names):
        vectors[name] = table[:, 2 * k + 1]
    return vectors
