"""Running ngspice from the project's scripts, and reading what it wrote."""

import math
import os
import re
import subprocess
from pathlib import Path

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.80, "temp": 27},
    "ss": {"process": "ss", "vdd": 1.71, "temp": -40},
    "ff": {"process": "ff", "vdd": 1.89, "temp": 85},
}
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|"
                   r"could not find a valid modelname", re.I | re.M)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SimulationError(RuntimeError):
    """ngspice failed, or wrote nothing that can be read."""


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = Path(root, os.environ.get("PDK", "sky130A"), "libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise SimulationError(f"no model library at {path}")
    return path


def library_line(corner, mismatch=False):
    return f".lib {kit_library()} {CORNERS[corner]['process']}{'_mm' if mismatch else ''}"


def run_ngspice(deck, stem, minutes=20):
    """Run a deck in batch mode; returns the log. stem is a path without suffix."""
    stem = Path(stem)
    stem.parent.mkdir(parents=True, exist_ok=True)
    (stem.parent / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    deck_path = stem.with_suffix(".sp")
    deck_path.write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(stem.parent), OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=stem.parent, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck_path}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    stem.with_suffix(".log").write_text(log)
    if done.returncode != 0 or ERROR.search(log):
        found = ERROR.search(log)
        where = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"{deck_path}: ngspice failed ({where}); see {stem.with_suffix('.log')}")
    return log


def read_columns(path):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path}: no data written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(names) or not all(NUMBER.match(word) for word in words):
            raise SimulationError(f"{path}:{number}: garbled line {line[:60]!r}")
        for name, word in zip(names, words):
            columns[name].append(float(word))
    if not names or not columns[names[0]]:
        raise SimulationError(f"{path}: header without data")
    for name, values in columns.items():
        if any(math.isnan(value) for value in values):
            raise SimulationError(f"{path}: column {name} holds nan")
    return columns
