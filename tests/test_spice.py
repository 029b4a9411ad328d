# ------------------------------------------------------------------------------
# test_spice.py  ngspice runner, d_cosim bit order and preset search
# ------------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from benches import cosim, logic, spice
from benches import fit as corner_fit
from benches.measure import read_wrdata
from model.sokil_model import Params

CASES = Path(__file__).resolve().parent / "cases"
LOGS = CASES / "spice"
GOOD_LOG = (LOGS / "rc_pulse.log").read_text()
RECORD = (CASES / "rc_pulse.wrdata").read_text()
RECORD_NAME = "rc_pulse.wrdata"
TSTOP = 4e-9
TRACE_NAME = "ctrl_trace.txt"
TRACE = "# cycle time_ns fine\n" + "".join(
    f"{cycle} {6.039 + 10 * cycle:.3f} {38 + cycle}\n" for cycle in range(5))


# ------------------------------------------------------------------------------
# ngspice stand-in
# ------------------------------------------------------------------------------

def stand_in(tmp_path, monkeypatch, log=GOOD_LOG, exit_code=0, record=RECORD,
             trace=None, kill=False):
    """Deck and an ngspice on PATH that prints log and writes record and trace."""
    sources = tmp_path / "sources"
    sources.mkdir()
    (sources / "log.txt").write_text(log)
    lines = ["#!/bin/sh", f'cat "{sources / "log.txt"}"']
    for name, text in ((RECORD_NAME, record), (TRACE_NAME, trace)):
        if text is not None:
            (sources / name).write_text(text)
            lines.append(f'cp "{sources / name}" {name}')
    lines.append("kill -KILL $$" if kill else f"exit {exit_code}")

    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    script = bin_dir / "ngspice"
    script.write_text("\n".join(lines) + "\n")
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}{os.pathsep}{os.environ['PATH']}")

    deck = tmp_path / "run" / "rc_pulse.cir"
    deck.parent.mkdir()
    shutil.copy(CASES / "rc_pulse.cir", deck)
    return deck


def max_step():
    return float(np.max(np.diff(read_wrdata(CASES / RECORD_NAME)["time"])))


def with_line(line, log=GOOD_LOG):
    """The log with one more line before its last."""
    head, last = log.rstrip("\n").rsplit("\n", 1)
    return f"{head}\n{line}\n{last}\n"


# ------------------------------------------------------------------------------
# Good runs
# ------------------------------------------------------------------------------

def test_good_run_passes(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    cpu = spice.run(deck, tstop=TSTOP, record=RECORD_NAME)
    assert cpu >= 0
    assert deck.with_suffix(".log").read_text() == GOOD_LOG


def test_record_within_one_step_passes(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    spice.run(deck, tstop=TSTOP + 0.5 * max_step(), record=RECORD_NAME)


def test_kit_log_passes():
    # a SKY130 inverter run at typical with the models of the sign-off corners
    assert spice.log_problem((LOGS / "kit_inverter.log").read_text()) is None
    assert spice.log_problem(GOOD_LOG) is None


def test_title_is_excused_only_in_its_echoes():
    title = "phase error example"
    assert spice.log_problem(f"Circuit: {title}\n", title) is None
    assert spice.log_problem(f"Circuit: {title}\n") is not None
    assert spice.log_problem(f"{title}\n", title) is not None


def test_title_echo_is_excused(tmp_path, monkeypatch):
    title = "phase error example"
    log = GOOD_LOG.replace("Circuit: rc_pulse wrdata example for the measurement tests",
                           f"Circuit: {title}")
    deck = stand_in(tmp_path, monkeypatch, log=with_line(f"Reset re-loads circuit {title}",
                                                         log))
    text = deck.read_text().split("\n", 1)[1]
    deck.write_text(f"{title}\n{text}")
    spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


def test_title_echo_of_another_deck_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, log=GOOD_LOG.replace(
        "Circuit: rc_pulse wrdata example for the measurement tests",
        "Circuit: phase error example"))
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


# ------------------------------------------------------------------------------
# Failing logs
# ------------------------------------------------------------------------------

FAILING_LINES = {
    "error_beside_no_error": "Error: unknown subckt: xip nokit_top\nno error",
    "no_error_first":        "no error\nError: unknown subckt: xip nokit_top",
    "note_error":            "Note: strict_errorhandling is set",
    "aborted":               "tran simulation(s) aborted",
    "interrupted":           "tran simulation interrupted",
    "timestep":              "doAnalyses: TRAN:  Timestep too small; time = 2.73416e-09, "
                             "timestep = 1.25e-22: trouble with node \"xip.ph3\"",
    "transient_op":          "Error: Transient op failed, timestep too small",
    "fatal":                 "Fatal: out of memory",
    "no_such_vector":        "Error: no such vector absent",
    "cannot_compute":        "cannot compute v(out0) at 4e-09",
    "not_available":         "Warning from checkvalid: vector nosuch is not available or "
                             "has zero length.",
    "measure_failed":        " meas tran period trig v(out) val=0.9 rise=3 targ v(out) "
                             "val=0.9 rise=7 failed!",
    "cosim_unable":          "absent.vvp: Unable to open input file.",
    "cosim_mismatched":      "Instance: aftl_logic   Message: Warning: mismatched "
                             "XSPICE/co-simulator output counts: 8/0.",
    "progress_line":         " Reference value :  1.00003e-09\rError: singular matrix",
}


@pytest.mark.parametrize("name", sorted(FAILING_LINES))
def test_failing_log_line(tmp_path, monkeypatch, name):
    deck = stand_in(tmp_path, monkeypatch, log=with_line(FAILING_LINES[name]))
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


def test_cosim_without_logic_fails(tmp_path, monkeypatch):
    # the log of a real run whose logic file was missing, cut where it hung
    deck = stand_in(tmp_path, monkeypatch, log=(LOGS / "cosim_missing.log").read_text())
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


@pytest.mark.parametrize("exit_code", [1, 2, 139])
def test_nonzero_exit_fails(tmp_path, monkeypatch, exit_code):
    deck = stand_in(tmp_path, monkeypatch, exit_code=exit_code)
    with pytest.raises(spice.SpiceError, match="exit"):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


def test_killed_run_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, kill=True)
    with pytest.raises(spice.SpiceError, match="exit"):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


# ------------------------------------------------------------------------------
# Failing records and traces
# ------------------------------------------------------------------------------

def test_record_short_of_tstop_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    with pytest.raises(spice.SpiceError, match="short of tstop"):
        spice.run(deck, tstop=TSTOP + 1.5 * max_step(), record=RECORD_NAME)


def test_truncated_record_fails(tmp_path, monkeypatch):
    rows = RECORD.splitlines(keepends=True)
    deck = stand_in(tmp_path, monkeypatch, record="".join(rows[:40]))
    with pytest.raises(spice.SpiceError, match="short of tstop"):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


BAD_RECORDS = {
    "cut_number":  RECORD[:-30],
    "garbage_row": RECORD + " 4.1e-09 0.5 abc -1.8e-03\n",
    "backwards":   RECORD + " 3.0e-09 0.5 0.0 -1.8e-03\n",
    "empty":       "",
    "header_only": RECORD.splitlines(keepends=True)[0],
}


@pytest.mark.parametrize("name", sorted(BAD_RECORDS))
def test_garbled_record_fails(tmp_path, monkeypatch, name):
    deck = stand_in(tmp_path, monkeypatch, record=BAD_RECORDS[name])
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


def test_missing_record_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, record=None)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


def test_record_of_earlier_run_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, record=None)
    (deck.parent / RECORD_NAME).write_text(RECORD)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


def test_trace_rows(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch, trace=TRACE)
    spice.run(deck, tstop=TSTOP, record=RECORD_NAME, trace=TRACE_NAME, trace_rows=5)
    with pytest.raises(spice.SpiceError, match="5 rows, 6 expected"):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME, trace=TRACE_NAME,
                  trace_rows=6)


def test_missing_trace_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    (deck.parent / TRACE_NAME).write_text(TRACE)
    with pytest.raises(spice.SpiceError, match="missing logic trace"):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME, trace=TRACE_NAME,
                  trace_rows=5)


# ------------------------------------------------------------------------------
# Checks before the run
# ------------------------------------------------------------------------------

def cosim_deck(deck, logic):
    text = deck.read_text().replace(
        ".control", f'.model logic d_cosim simulation="ivlng" sim_args=["{logic}"]\n.control')
    deck.write_text(text)


def test_missing_cosim_logic_fails_before_the_run(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    cosim_deck(deck, "absent.vvp")
    with pytest.raises(spice.SpiceError, match="d_cosim logic"):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)
    assert not deck.with_suffix(".log").exists()


def test_cosim_logic_name_folded(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    cosim_deck(deck, "Sokil_Loop.vvp")
    (deck.parent / "sokil_loop.vvp").write_text("")
    spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


def test_no_ngspice_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(spice.SpiceError, match="not on PATH"):
        spice.run(deck, tstop=TSTOP, record=RECORD_NAME)


@pytest.mark.parametrize("options", [
    {"tstop": TSTOP},
    {"record": RECORD_NAME, "trace": TRACE_NAME},
    {"record": RECORD_NAME, "trace_rows": 5},
])
def test_incomplete_options_fail(tmp_path, monkeypatch, options):
    deck = stand_in(tmp_path, monkeypatch, trace=TRACE)
    with pytest.raises(spice.SpiceError):
        spice.run(deck, **options)


def test_missing_deck_fails(tmp_path, monkeypatch):
    deck = stand_in(tmp_path, monkeypatch)
    with pytest.raises(spice.SpiceError, match="missing deck"):
        spice.run(deck.with_name("absent.cir"))


# ------------------------------------------------------------------------------
# Real ngspice runs
# ------------------------------------------------------------------------------

def test_real_run_passes(tmp_path):
    deck = tmp_path / "rc_pulse.cir"
    shutil.copy(CASES / "rc_pulse.cir", deck)
    assert spice.run(deck, tstop=TSTOP, record=RECORD_NAME) > 0
    data = read_wrdata(tmp_path / RECORD_NAME)
    expected = read_wrdata(CASES / RECORD_NAME)
    for name in expected:
        np.testing.assert_allclose(data[name], expected[name], rtol=1e-12, atol=1e-18)


@pytest.mark.parametrize("name", ["no_such_vector.cir", "meas_failed.cir"])
def test_real_run_exiting_zero_fails(tmp_path, name):
    deck = tmp_path / name
    shutil.copy(LOGS / name, deck)
    with pytest.raises(spice.SpiceError, match="reported"):
        spice.run(deck)
    result = subprocess.run(["ngspice", "-b", name], cwd=tmp_path, capture_output=True)
    assert result.returncode == 0


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

def test_setting(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp/run")
    assert spice.setting("SIGNOFF_DIR") == "/tmp/run"
    for value in ("", "  "):
        monkeypatch.setenv("SIGNOFF_DIR", value)
        with pytest.raises(spice.BenchError):
            spice.setting("SIGNOFF_DIR")
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(spice.BenchError):
        spice.setting("SIGNOFF_DIR")


def test_reference_mhz(monkeypatch):
    monkeypatch.delenv("SIGNOFF_FREF_MHZ", raising=False)
    with pytest.raises(spice.BenchError):
        spice.reference_mhz()
    for value in ("abc", "0", "-75", "nan", "inf", ""):
        monkeypatch.setenv("SIGNOFF_FREF_MHZ", value)
        with pytest.raises(spice.BenchError):
            spice.reference_mhz()
    monkeypatch.setenv("SIGNOFF_FREF_MHZ", "75.5")
    assert spice.reference_mhz() == 75.5


# ------------------------------------------------------------------------------
# d_cosim bit order
# ------------------------------------------------------------------------------

def instance(lines, name):
    """Input and output nets of an XSPICE instance line."""
    for line in lines:
        if line.startswith(name + " "):
            groups = re.findall(r"\[([^\]]*)\]", line)
            return groups[0].split(), groups[1].split()
    raise AssertionError(f"no instance {name}")


CODES = {"wtrim": 3, "band": 5, "fine": 6}


def test_code_bits_reach_their_nodes(tmp_path):
    vvp = tmp_path / "logic.vvp"
    vvp.write_text("")
    lines = cosim.netlist(vvp, 1.8).splitlines()

    # Icarus hands a vector over highest bit first
    _, logic_out = instance(lines, "actrl_logic")
    dac_in, dac_out = instance(lines, "actrl_out")
    drivers = {line.split()[1]: line.split()[2] for line in lines
               if line.startswith("rctrl_")}
    position = {name: index for index, name in enumerate(logic.COSIM_OUTPUTS)}
    for name, width in CODES.items():
        for bit in range(width):
            index = position[f"{name}{bit}"]
            assert index == position[f"{name}{width - 1}"] + (width - 1 - bit)
            analog = dac_out[dac_in.index(logic_out[index])]
            assert drivers[analog] == f"{name}{bit}"


def read_bits_trace(path):
    rows = [line.split() for line in Path(path).read_text().splitlines()
            if line and not line.startswith("#")]
    return [(float(row[1]) * 1e-9, {"wtrim": int(row[2]), "band": int(row[3]),
                                    "fine": int(row[4])}) for row in rows]


def test_codes_of_the_trace_drive_the_deck(tmp_path):
    iverilog = shutil.which("iverilog")
    assert iverilog is not None, "iverilog is not on PATH"
    vvp = tmp_path / "bits.vvp"
    subprocess.run([iverilog, "-g2012", "-o", str(vvp), str(CASES / "cosim_bits.sv")],
                   check=True)

    nodes = [f"{name}{bit}" for name, width in CODES.items() for bit in range(width)]
    inputs = [name for name in logic.COSIM_INPUTS if name not in ("ref_clk", "rst_n")]
    deck = tmp_path / "bits.sp"
    deck.write_text("\n".join([
        "cosim bit order",
        "vclk ref_clk 0 pulse(0 1.8 1n 50p 50p 4.95n 10n)",
        "vrst rst_n 0 pwl(0 1.8 200p 1.8 300p 0 2n 0 2.1n 1.8)",
        *(f"v{name} {name} 0 0" for name in inputs),
        cosim.netlist(vvp, 1.8),
        *(f"cload_{node} {node} 0 10f" for node in nodes),
        ".control",
        "set num_threads=1",
        "option method=trap",
        "tran 10p 80n 0 20p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata bits.txt {' '.join(f'v({node})' for node in nodes)}",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    spice.run(deck, tstop=80e-9, record="bits.txt", trace="bits_trace.txt", trace_rows=7)

    trace = read_bits_trace(tmp_path / "bits_trace.txt")
    data = read_wrdata(tmp_path / "bits.txt")
    assert len({codes["fine"] for _, codes in trace}) >= 7
    for when, codes in trace:
        for name, width in CODES.items():
            for bit in range(width):
                high = np.interp(when, data["time"], data[f"v({name}{bit})"]) > 0.9
                assert high == bool(codes[name] >> bit & 1), \
                    f"{name}{bit} at {when * 1e9:.1f} ns"


# ------------------------------------------------------------------------------
# Preset search
# ------------------------------------------------------------------------------

def ring(band, fine):
    """Free-running frequency falling 3% a band, fine spanning 6% of a band."""
    return 905e6 * 0.97 ** band * (1 + 0.06 * (fine - 32) / 63)


def fake_tuning(frequency):
    def tuning_run(env, name, segments, cycles, periods, margin, residual, *options):
        return [{"band": band, "fine": fine, "frequency_hz": frequency(band, fine)}
                for band, fine in segments], 1.0
    return tuning_run


def preset_search(fref):
    """Band and fine code of the fit's search, as measure_blocks makes them."""
    env = {"fref": fref}
    band, table, _, _ = corner_fit.coarse_band(env, Params.nominal(fref))
    band, code, *_ = corner_fit.fine_runs(env, table, band)
    return band, int(min(max(round(code), 0), 63))


@pytest.mark.parametrize("fref", [75e6, 87.5e6, 100e6])
def test_preset_band_code_up_is_lower_frequency(monkeypatch, fref):
    monkeypatch.setattr(corner_fit, "tuning_run", fake_tuning(ring))
    band, fine = preset_search(fref)

    target = 8 * fref
    assert abs(ring(band, fine) / target - 1) < 0.001
    nearest = min(range(32), key=lambda candidate: abs(ring(candidate, 32) - target))
    assert abs(band - nearest) <= 1


def test_preset_search_fails_when_band_code_raises_frequency(monkeypatch):
    monkeypatch.setattr(corner_fit, "tuning_run", fake_tuning(lambda b, f: ring(31 - b, f)))
    with pytest.raises((corner_fit.BenchError, spice.BenchError)):
        preset_search(100e6)


# ------------------------------------------------------------------------------
# Operating point found after a failed homotopy
# ------------------------------------------------------------------------------

STEPPING = "Note: Starting source stepping\nWarning: source stepping failed\n"


def test_stepping_warning_excused_when_the_transient_op_succeeds():
    text = STEPPING + "Note: Transient op started\nNote: Transient op finished successfully\n"
    assert spice.log_problem(GOOD_LOG + text) is None


def test_stepping_warning_fails_without_an_operating_point():
    assert spice.log_problem(GOOD_LOG + STEPPING) == "Warning: source stepping failed"
    text = STEPPING + "Note: Transient op started\nError: Transient op failed\n"
    assert spice.log_problem(GOOD_LOG + text) == "Warning: source stepping failed"
