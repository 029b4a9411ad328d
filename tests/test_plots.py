# ------------------------------------------------------------------------------
# test_plots.py  tuning and lock plots on kept bench tables
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plots"

# Rows of the ring bench's own table at tt, six bands of it, from the run in
# runs/osc/ring_tt_plot.txt. The cycles are made up by make_cycles.py in the
# loop bench's format, not simulated.
TUNING = CASES / "tt_25C_1v80" / "tuning.csv"
CYCLES = CASES / "cycles.csv"
PNG = b"\x89PNG\r\n\x1a\n"


def plot(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / script), *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT)


def assert_png(done, output):
    assert done.returncode == 0, done.stderr
    assert output.read_bytes()[:8] == PNG


def assert_fails(done, output, words):
    assert done.returncode != 0
    assert words in done.stderr
    assert not output.exists()


def garble(tmp_path, source, change, folder="tt_25C_1v80"):
    path = tmp_path / folder / source.name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(change(source.read_text()))
    return path


# ------------------------------------------------------------------------------
# Tuning curves
# ------------------------------------------------------------------------------

def test_kept_table_lacks_band_16_fine_0():
    codes = {tuple(line.split(",")[:2]) for line in TUNING.read_text().splitlines()[1:]}
    assert ("16", "63") in codes and ("16", "0") not in codes


def test_tuning_plot(tmp_path):
    output = tmp_path / "tuning.png"
    done = plot("plot_tuning.py", TUNING, "-o", output)
    assert_png(done, output)
    assert "wrote" in done.stdout


def test_tuning_plot_of_two_corners(tmp_path):
    other = garble(tmp_path, TUNING, lambda text: text, folder="ss_125C_1v71")
    output = tmp_path / "tuning.png"
    assert_png(plot("plot_tuning.py", TUNING, other, "--run", "kept", "-o", output), output)


@pytest.mark.parametrize("change, words", [
    (lambda text: "", "empty file"),
    (lambda text: text.splitlines()[0] + "\n", "no rows"),
    (lambda text: text.replace("f_mhz", "freq", 1), "lacks"),
    (lambda text: text.replace(",", ";"), "lacks"),
    (lambda text: text.replace("\n16,63,", "\n16,63,x", 1), "not numbers"),
    (lambda text: text.replace("\n16,63,", "\n16,", 1), "another count"),
    (lambda text: text.replace("\n16,63,", "\n16,64,", 1), "outside"),
    (lambda text: text.replace("\n16,63,", "\n16,63,-", 1), "f_mhz"),
    (lambda text: text + text.splitlines()[1] + "\n", "repeats"),
])
def test_tuning_plot_fails_on_garbled_table(tmp_path, change, words):
    output = tmp_path / "tuning.png"
    assert_fails(plot("plot_tuning.py", garble(tmp_path, TUNING, change), "-o", output),
                 output, words)


def test_tuning_plot_fails_on_missing_table(tmp_path):
    output = tmp_path / "tuning.png"
    assert_fails(plot("plot_tuning.py", tmp_path / "tt" / "tuning.csv", "-o", output),
                 output, "No such file")


# ------------------------------------------------------------------------------
# Lock transient
# ------------------------------------------------------------------------------

def test_kept_cycles_match_their_generator(tmp_path):
    fresh = tmp_path / "cycles.csv"
    subprocess.run([sys.executable, str(CASES / "make_cycles.py"), str(fresh)], check=True)
    assert fresh.read_text() == CYCLES.read_text()


def test_lock_plot(tmp_path):
    output = tmp_path / "lock.png"
    done = plot("plot_lock.py", CYCLES, "--corner", "tt_25C_1v80", "--run", "kept", "-o", output)
    assert_png(done, output)


def test_lock_plot_names_point_from_folder(tmp_path):
    folder = "run/spec/loop/ss_125C_1v71_fref_mhz_75.0/inlock"
    output = tmp_path / "lock.png"
    done = plot("plot_lock.py", garble(tmp_path, CYCLES, lambda text: text, folder), "-o", output)
    assert_png(done, output)


def test_lock_plot_needs_corner_and_run(tmp_path):
    output = tmp_path / "lock.png"
    assert_fails(plot("plot_lock.py", CYCLES, "-o", output), output, "give --corner")


def drop_column(text, name):
    rows = [line.split(",") for line in text.splitlines()]
    index = rows[0].index(name)
    return "\n".join(",".join(row[:index] + row[index + 1:]) for row in rows) + "\n"


def swap_rows(text, first, second):
    lines = text.splitlines()
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("change, words", [
    (lambda text: "", "empty file"),
    (lambda text: text.splitlines()[0] + "\n", "fewer than two"),
    (lambda text: drop_column(text, "segment"), "lacks segment"),
    (lambda text: drop_column(text, "fine"), "lacks fine"),
    (lambda text: text.replace("fine\n", "fine,fine\n", 1), "repeats"),
    (lambda text: text.replace(",window,", ",windwo,", 1), "segment 'windwo'"),
    (lambda text: text.replace(",window,", ",window,x", 1), "e_ps"),
    (lambda text: text.replace(",window,", ",window,,", 1), "another number of fields"),
    (lambda text: text.replace(",neutral,", ",,", 1), "segment ''"),
    (lambda text: text.replace(",8,1,1,5,", ",8,1,2,5,", 1), "judged 2"),
    (lambda text: swap_rows(text, 5, 6), "do not rise"),
    (lambda text: text.replace(",step,", ",settle,"), "out of order"),
])
def test_lock_plot_fails_on_garbled_cycles(tmp_path, change, words):
    output = tmp_path / "lock.png"
    path = garble(tmp_path, CYCLES, change)
    done = plot("plot_lock.py", path, "--corner", "tt_25C_1v80", "--run", "kept", "-o", output)
    assert_fails(done, output, words)


def test_lock_plot_fails_on_empty_field_outside_standby(tmp_path):
    output = tmp_path / "lock.png"
    lines = CYCLES.read_text().splitlines()
    fields = lines[15].split(",")
    fields[3] = ""
    lines[15] = ",".join(fields)
    path = garble(tmp_path, CYCLES, lambda text: "\n".join(lines) + "\n")
    done = plot("plot_lock.py", path, "--corner", "tt_25C_1v80", "--run", "kept", "-o", output)
    assert_fails(done, output, "e_ps ''")
