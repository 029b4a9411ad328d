# ------------------------------------------------------------------------------
# spice.py  ngspice runs and settings shared by the benches
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from benches.measure import read_wrdata

# Every line is judged on its own, so a "no error" elsewhere in the log
# excuses nothing. Some of these come with exit code 0.
FAILURE = re.compile(
    r"error|fatal|aborted|interrupted|timestep too small|doanalyses"
    r"|no such vector|cannot compute|is not available|failed"
    r"|unable to open|mismatched xspice/co-simulator",
    re.IGNORECASE)

HOMOTOPY = re.compile(r"^\s*Warning: (gmin|source) stepping failed\s*$")
OP_FOUND = re.compile(r"^\s*Note: Transient op finished successfully\s*$")

COSIM_LOGIC = re.compile(r"sim_args\s*=\s*\[\s*\"([^\"]+)\"", re.IGNORECASE)


class BenchError(RuntimeError):
    pass


class SpiceError(BenchError):
    pass


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def reference_mhz():
    text = setting("SIGNOFF_FREF_MHZ")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_FREF_MHZ is not a number: {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"SIGNOFF_FREF_MHZ must be positive, got {text!r}")
    return value


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def run(deck, tstop=None, record=None, trace=None, trace_rows=None):
    """Run ngspice -b on deck in its own folder and judge the run.

    record is the wrdata file, which must reach tstop to within its largest
    time step, and trace a logic trace that must hold at least trace_rows
    data rows. Returns the CPU seconds of the ngspice process.
    """
    deck = Path(deck).resolve()
    folder = deck.parent
    log = deck.with_suffix(".log")
    outputs = [folder / name for name in (record, trace) if name is not None]
    if tstop is not None and record is None:
        raise SpiceError("tstop is checked against a record, give one")
    if (trace is None) != (trace_rows is None):
        raise SpiceError("trace and trace_rows go together")

    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SpiceError("ngspice is not on PATH")
    if not deck.is_file():
        raise SpiceError(f"missing deck {deck}")
    check_cosim_logic(deck)

    # Outputs of an earlier run are removed, so they cannot pass for this one.
    for path in outputs:
        path.unlink(missing_ok=True)

    with log.open("w") as handle:
        process = subprocess.Popen([ngspice, "-b", deck.name], cwd=folder,
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise SpiceError(f"ngspice exit {code} on {deck.name}, see {log}")
    problem = log_problem(log.read_text(errors="replace"), title(deck))
    if problem:
        raise SpiceError(f"ngspice reported {problem!r}, see {log}")

    if record is not None:
        check_record(folder / record, tstop)
    if trace is not None:
        check_trace(folder / trace, trace_rows)
    return usage.ru_utime + usage.ru_stime


def log_problem(text, deck_title=None):
    """First log line that shows a failed or incomplete run, else None.

    The only lines excused are ngspice's echoes of the deck's own title, and
    a failed gmin or source stepping that ngspice follows by finding the
    operating point with its transient method.
    """
    echoes = {f"Circuit: {deck_title}", f"Reset re-loads circuit {deck_title}"}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not FAILURE.search(line) or (deck_title and line.strip() in echoes):
            continue
        if HOMOTOPY.match(line) and any(OP_FOUND.match(later) for later in lines[index + 1:]):
            continue
        return line.strip()
    return None


def title(deck):
    with Path(deck).open(errors="replace") as handle:
        return handle.readline().strip()


# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

def check_cosim_logic(deck):
    # d_cosim does not exit when its logic file is missing: the simulator
    # reports it and then waits for ever, so the file is checked beforehand.
    # ngspice folds the deck to lower case, file names included.
    for name in COSIM_LOGIC.findall(deck.read_text(errors="replace")):
        path = deck.parent / name.lower()
        if not path.is_file():
            raise SpiceError(f"{deck.name}: d_cosim logic {path} is missing")


def check_record(path, tstop=None):
    try:
        data = read_wrdata(path)
    except ValueError as error:
        raise SpiceError(f"record: {error}") from None
    time = next(iter(data.values()))
    if tstop is None:
        return
    step = float(np.max(np.diff(time)))
    if time[-1] < tstop - step * (1 + 1e-9):
        raise SpiceError(f"{path} ends at {time[-1]:.6g} s, short of tstop {tstop:.6g} s")


def check_trace(path, rows):
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"missing logic trace {path}")
    lines = path.read_text(errors="replace").splitlines()
    count = sum(1 for line in lines if line.strip() and not line.startswith("#"))
    if count < rows:
        raise SpiceError(f"{path} holds {count} rows, {rows} expected")
