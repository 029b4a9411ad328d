# ------------------------------------------------------------------------------
# spice.py  ngspice runs and settings shared by the benches
# ------------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
import time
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

# What ngspice prints when a stop condition pauses the transient
PAUSE_LINES = re.compile(
    r"^\s*(\d+\s*:\s*condition met: stop\s+when time > \S+"
    r"|doAnalyses: pause requested|(tran )?simulation interrupted)\s*$")
STOP_MET = re.compile(r"^\s*\d+\s*:\s*condition met: stop\s+when time > \S+\s*$")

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


class Session:
    """ngspice -p on a deck, fed its commands on stdin, so that one transient
    can be paused at given times, read, changed through its DC sources and
    resumed. The deck's .control block holds the settings only.

    Each pause writes the vectors asked for to a record and then touches a
    flag file, whose appearance tells that the record is complete. The log is
    judged at every pause and at the end as run() judges it, with only the
    lines of the pauses asked for excused."""

    POLL_S = 0.1

    def __init__(self, deck, tran, record="pause.txt", flag="pause.done"):
        self.deck = Path(deck).resolve()
        self.folder = self.deck.parent
        self.log = self.deck.with_suffix(".log")
        self.tran = tran
        self.record = self.folder / record
        self.flag = self.folder / flag
        self.stops = 0
        self.until = None
        ngspice = shutil.which("ngspice")
        if ngspice is None:
            raise SpiceError("ngspice is not on PATH")
        if not self.deck.is_file():
            raise SpiceError(f"missing deck {self.deck}")
        check_cosim_logic(self.deck)
        for path in (self.record, self.flag):
            path.unlink(missing_ok=True)
        self.handle = self.log.open("w")
        self.process = subprocess.Popen([ngspice, "-p", self.deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=self.handle,
                                        stderr=subprocess.STDOUT)

    def send(self, *commands):
        if self.process.poll() is not None:
            raise SpiceError(f"ngspice exited with {self.process.returncode} on "
                             f"{self.deck.name}, see {self.log}")
        self.process.stdin.write("".join(f"{line}\n" for line in commands).encode())
        self.process.stdin.flush()

    def alter(self, source, value):
        self.send(f"alter {source} dc = {float(value):.15g}")

    def advance(self, until, vectors):
        """Run the transient on to the first time point after until and read
        the vectors. Returns the record as read_wrdata gives it."""
        if self.until is not None and until <= self.until:
            raise SpiceError(f"pause at {until:.6g} s is not after the last at {self.until:.6g} s")
        self.flag.unlink(missing_ok=True)
        # a stop left in place fires again at once on resume
        self.send("delete all", f"stop when time > {until:.12e}",
                  self.tran if self.until is None else "resume",
                  f"wrdata {self.record.name} {' '.join(vectors)}",
                  f"shell touch {self.flag.name}")
        self.until = until
        self.stops += 1
        while not self.flag.exists():
            if self.process.poll() is not None:
                raise SpiceError(f"ngspice exited with {self.process.returncode} before the "
                                 f"pause at {until:.6g} s, see {self.log}")
            time.sleep(self.POLL_S)
        self.judge_log()
        try:
            data = read_wrdata(self.record)
        except ValueError as error:
            raise SpiceError(f"pause record: {error}") from None
        if data["time"][-1] < until:
            raise SpiceError(f"the transient ended at {data['time'][-1]:.6g} s, before the "
                             f"pause at {until:.6g} s, see {self.log}")
        return data

    def judge_log(self):
        if not self.handle.closed:
            self.handle.flush()
        text = self.log.read_text(errors="replace")
        problem = log_problem(text, title(self.deck), pauses=True)
        if problem:
            raise SpiceError(f"ngspice reported {problem!r}, see {self.log}")
        met = sum(1 for line in text.splitlines() if STOP_MET.match(line))
        if met != self.stops:
            raise SpiceError(f"{met} stops met in the log, {self.stops} asked for, see {self.log}")

    def finish(self, record, vectors, trace=None, trace_rows=None):
        """Write the whole record at the last pause and quit. Returns the CPU
        seconds of the ngspice process."""
        if self.until is None:
            raise SpiceError("the session ends before its transient started")
        (self.folder / record).unlink(missing_ok=True)
        self.send(f"wrdata {record} {' '.join(vectors)}", "quit")
        self.process.stdin.close()
        _, status, usage = os.wait4(self.process.pid, 0)
        self.handle.close()
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            raise SpiceError(f"ngspice exit {code} on {self.deck.name}, see {self.log}")
        self.judge_log()
        check_record(self.folder / record, self.until)
        if trace is not None:
            check_trace(self.folder / trace, trace_rows)
        return usage.ru_utime + usage.ru_stime

    def abort(self):
        """Stop this session's own ngspice after a failure."""
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if not self.handle.closed:
            self.handle.close()


def log_problem(text, deck_title=None, pauses=False):
    """First log line that shows a failed or incomplete run, else None.

    The only lines excused are ngspice's echoes of the deck's own title, and
    a failed gmin or source stepping that ngspice follows by finding the
    operating point with its transient method. With pauses, so are the
    lines of a stop condition that paused the transient.
    """
    echoes = {f"Circuit: {deck_title}", f"Reset re-loads circuit {deck_title}"}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not FAILURE.search(line) or (deck_title and line.strip() in echoes):
            continue
        if HOMOTOPY.match(line) and any(OP_FOUND.match(later) for later in lines[index + 1:]):
            continue
        if pauses and PAUSE_LINES.match(line):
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
