"""Runs ngspice on a deck in a folder and reads what it printed and wrote."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np


class SimulationError(Exception):
    pass


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def init():
    """signoff's start-up lines for ngspice, from $SPICE_USERINIT_DIR, then one thread a run, so the
    model's runs read as signoff's benches do: without them (ngbehavior=hsa among them) the trip
    bench at ss and -40 C read each trip point 6 to 8 mV from signoff's run of the same deck."""
    where = os.environ.get("SPICE_USERINIT_DIR")
    if not where:
        raise SimulationError("SPICE_USERINIT_DIR is not set: run the model bench under signoff")
    try:
        lines = (Path(where) / ".spiceinit").read_text()
    except OSError as error:
        raise SimulationError(f"no start-up file from signoff: {error}")
    return lines.rstrip("\n") + "\nset num_threads=1\n"


def write_init(folder):
    """The folder's .spiceinit, replaced whole and only when it differs: the fits run several
    ngspice at once in one folder, and one that started while another run rewrote the file in
    place ran without its lines, ngbehavior=hsa among them (the preamplifier's gain at ff read
    6.87 for 4.67)."""
    path = Path(folder) / ".spiceinit"
    text = init()
    try:
        if path.read_text() == text:
            return
    except OSError:
        pass
    partial = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)


def run(folder, name, text):
    """Writes NAME.sp into folder, runs it on one thread and returns the log; any error or a missing end fails."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    # ngspice reads .spiceinit from the folder it starts in before signoff's
    write_init(folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if re.search(r"error|singular matrix|timestep too small|no convergence", line, re.I)]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[:1] or result.returncode}), see {folder / name}.log")
    return log


def printed(log, names):
    """Values echoed as 'name = number'; each name must appear."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
        if not found:
            raise SimulationError(f"{name} not printed")
        values[name] = float(found[-1])
    return values


def table(path, columns):
    """A wrdata file of `columns` vectors as an array (rows, columns + 1): the sweep, then each vector."""
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no record {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path}: {error}")
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path}: {data.shape[1]} fields in {data.shape[0]} rows, {2 * columns} expected")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: not finite")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])
