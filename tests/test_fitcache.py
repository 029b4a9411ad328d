# ------------------------------------------------------------------------------
# test_fitcache.py  key, store, lock and failures of the shared fit
# ------------------------------------------------------------------------------

import json
import multiprocessing
import time

import pytest

from benches import fitcache
from model.sokil_model import Params

POLLS = 3000         # 10 ms each


def project(root):
    """A project tree holding the files that the key reads."""
    for name, text in (("cells/sokil.spice", ".subckt sokil a b\n.ends\n"),
                       ("benches/model.py", "STEPS = 50\n"),
                       ("benches/loop.py", "STEPS = 125\n"),
                       ("model/fit.py", "LIMIT = 1\n"),
                       ("run/header.spice", "* tt_25C_1v80 fref_mhz=100.0\n.temp 25\n"),
                       ("run/cells.spice", "* The cells of bench model\n.subckt inv a y\n.ends\n")):
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return {"SIGNOFF_HEADER": str(root / "run/header.spice"),
            "SIGNOFF_NETLIST": str(root / "run/cells.spice"),
            "SIGNOFF_DIR": str(root / "run"),
            "SIGNOFF_CORNER": "tt_25C_1v80", "SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.8",
            "SIGNOFF_TEMP": "25", "SIGNOFF_SEED": "", "SIGNOFF_FREF_MHZ": "100.0",
            "HOME": "/root"}


def wait_for(path):
    for _ in range(POLLS):
        if path.exists():
            return
        time.sleep(0.01)
    raise AssertionError(f"{path} never appeared")


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------

def test_key_is_equal_for_equal_inputs(tmp_path):
    environ = project(tmp_path)
    assert fitcache.key(environ, tmp_path) == fitcache.key(dict(environ), tmp_path)


@pytest.mark.parametrize("name", ["cells/sokil.spice", "benches/model.py", "benches/loop.py",
                                  "model/fit.py", "run/header.spice", "run/cells.spice"])
def test_key_changes_with_a_file(tmp_path, name):
    environ = project(tmp_path)
    before = fitcache.key(environ, tmp_path)
    with (tmp_path / name).open("a") as handle:
        handle.write("r1 a b 1k\n")
    assert fitcache.key(environ, tmp_path) != before


def test_key_changes_with_a_new_source(tmp_path):
    environ = project(tmp_path)
    before = fitcache.key(environ, tmp_path)
    (tmp_path / "model/extra.py").write_text("")
    assert fitcache.key(environ, tmp_path) != before


@pytest.mark.parametrize("name, value", [
    ("SIGNOFF_CORNER", "ss_125C_1v71"), ("SIGNOFF_PROCESS", "ss"), ("SIGNOFF_VDD", "1.71"),
    ("SIGNOFF_TEMP", "125"), ("SIGNOFF_SEED", "7"), ("SIGNOFF_FREF_MHZ", "75.0"),
    ("SIGNOFF_RES", "high")])
def test_key_changes_with_a_setting(tmp_path, name, value):
    environ = project(tmp_path)
    before = fitcache.key(environ, tmp_path)
    assert fitcache.key({**environ, name: value}, tmp_path) != before


def test_key_ignores_the_run_folder_bench_title_and_other_variables(tmp_path):
    environ = project(tmp_path)
    before = fitcache.key(environ, tmp_path)
    other = tmp_path / "other"
    other.mkdir()
    netlist = other / "cells.spice"
    netlist.write_text((tmp_path / "run/cells.spice").read_text()
                       .replace("bench model", "bench loop"))
    changed = {**environ, "SIGNOFF_DIR": str(other), "SIGNOFF_NETLIST": str(netlist),
               "HOME": "/home/other"}
    assert fitcache.key(changed, tmp_path) == before


def test_key_without_a_netlist_fails(tmp_path):
    environ = project(tmp_path)
    with pytest.raises(fitcache.FitError, match="SIGNOFF_NETLIST"):
        fitcache.key({**environ, "SIGNOFF_NETLIST": ""}, tmp_path)
    with pytest.raises(fitcache.FitError, match="cannot read"):
        fitcache.key({**environ, "SIGNOFF_NETLIST": str(tmp_path / "none.spice")}, tmp_path)


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------

def fit_of(value):
    return {"blocks": {"band": 4, "fine": value, "pairs": (1, 0)},
            "params": Params.nominal(100e6), "cpu": {"tune_coarse": 12.5}}


def test_first_call_computes_and_the_next_reads(tmp_path):
    environ = project(tmp_path)
    store = tmp_path / "fits"
    calls = []

    def compute():
        calls.append(1)
        return fit_of(36)

    first, source = fitcache.shared(compute, environ, tmp_path, store)
    second, again = fitcache.shared(compute, environ, tmp_path, store)
    assert (source, again, len(calls)) == ("computed", "shared", 1)
    assert first == second
    assert first["params"] == Params.nominal(100e6)
    assert first["blocks"]["pairs"] == [1, 0]
    assert first["cpu"] == {"tune_coarse": 12.5}


def test_store_leaves_the_fit_and_no_temporary_file(tmp_path):
    environ = project(tmp_path)
    store = tmp_path / "fits"
    fitcache.shared(lambda: fit_of(36), environ, tmp_path, store)
    folder = store / fitcache.key(environ, tmp_path)
    assert sorted(path.name for path in folder.iterdir()) == ["fit.json", "lock"]
    assert json.loads((folder / "fit.json").read_text())["blocks"]["fine"] == 36


def test_failed_write_keeps_the_old_file(tmp_path, monkeypatch):
    path = tmp_path / "fit.json"
    fitcache.write_atomic(path, "old\n")

    def broken(source, target):
        raise OSError("disk full")

    monkeypatch.setattr(fitcache.os, "replace", broken)
    with pytest.raises(OSError, match="disk full"):
        fitcache.write_atomic(path, "new\n")
    assert path.read_text() == "old\n"
    assert [item.name for item in tmp_path.iterdir()] == ["fit.json"]


def test_another_point_computes_its_own(tmp_path):
    environ = project(tmp_path)
    store = tmp_path / "fits"
    fitcache.shared(lambda: fit_of(36), environ, tmp_path, store)
    fit, source = fitcache.shared(lambda: fit_of(5), {**environ, "SIGNOFF_FREF_MHZ": "75.0"},
                                  tmp_path, store)
    assert (source, fit["blocks"]["fine"]) == ("computed", 5)


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

def held_compute(root, environ, store):
    """Computes the fit, holding it until the test lets go."""
    def compute():
        with (root / "computed.txt").open("a") as handle:
            handle.write("computed\n")
        (root / "started").touch()
        wait_for(root / "release")
        return fit_of(36)
    _, source = fitcache.shared(compute, environ, root, store)
    (root / f"source_{source}").touch()


def waiting_compute(root, environ, store):
    def compute():
        with (root / "computed.txt").open("a") as handle:
            handle.write("computed\n")
        return fit_of(99)
    fit, source = fitcache.shared(compute, environ, root, store)
    (root / f"source_{source}").touch()
    (root / "fine.txt").write_text(str(fit["blocks"]["fine"]))


def test_second_process_waits_and_reads_the_first_ones_fit(tmp_path):
    environ = project(tmp_path)
    store = tmp_path / "fits"
    context = multiprocessing.get_context("fork")
    first = context.Process(target=held_compute, args=(tmp_path, environ, store))
    first.start()
    wait_for(tmp_path / "started")
    second = context.Process(target=waiting_compute, args=(tmp_path, environ, store))
    second.start()
    (tmp_path / "release").touch()
    first.join()
    second.join()
    assert (first.exitcode, second.exitcode) == (0, 0)
    assert (tmp_path / "computed.txt").read_text() == "computed\n"
    assert (tmp_path / "source_computed").exists() and (tmp_path / "source_shared").exists()
    assert (tmp_path / "fine.txt").read_text() == "36"


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_failed_fit_is_raised_again_with_its_message(tmp_path):
    environ = project(tmp_path)
    store = tmp_path / "fits"
    calls = []

    def failing():
        calls.append(1)
        raise ValueError("injection: beta late 0.01 outside 0.05 to 1.5")

    with pytest.raises(ValueError) as computed:
        fitcache.shared(failing, environ, tmp_path, store)
    with pytest.raises(fitcache.FitError) as shared:
        fitcache.shared(lambda: fit_of(36), environ, tmp_path, store)
    assert str(shared.value) == str(computed.value)
    assert len(calls) == 1
    assert not (store / fitcache.key(environ, tmp_path) / "fit.json").exists()


def test_fit_that_cannot_be_stored_is_a_failure(tmp_path):
    environ = project(tmp_path)
    store = tmp_path / "fits"
    with pytest.raises(TypeError):
        fitcache.shared(lambda: {"blocks": object()}, environ, tmp_path, store)
    with pytest.raises(fitcache.FitError):
        fitcache.shared(lambda: fit_of(36), environ, tmp_path, store)


@pytest.mark.parametrize("text", ["{\"blocks\": ", "{\"params\": {\"fref_hz\": 1}}"])
def test_stored_fit_that_does_not_load_fails(tmp_path, text):
    environ = project(tmp_path)
    store = tmp_path / "fits"
    folder = store / fitcache.key(environ, tmp_path)
    folder.mkdir(parents=True)
    (folder / "fit.json").write_text(text)
    calls = []
    with pytest.raises(fitcache.FitError, match="does not load"):
        fitcache.shared(lambda: calls.append(1) or fit_of(36), environ, tmp_path, store)
    assert not calls
