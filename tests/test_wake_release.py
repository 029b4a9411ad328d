# ------------------------------------------------------------------------------
# test_wake_release.py  ring release by wake at the corners and crossings
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import crossings, headers, ring, spice
from benches.measure import crossings as level_crossings
from benches.measure import read_wrdata

POINTS = {**headers.CORNERS, **crossings.POINTS}

# The ring bench's circuit and release, held at the mid code. run follows wake
# through the transparent latch, as ref_clk and inj_en are held low.
RUN_DELAY_S    = 1e-9
RUN_TIME_S     = 12e-9
CYCLES_MIN     = 3
STEP_S         = 1 / (ring.STEPS_PER_CYCLE * ring.PROBE_F_HZ)
RECORD         = "release.txt"
VECTORS        = [f"v(ph{node})" for node in range(8)] + ["v(run)"]


def release_deck(folder, name):
    process, res, cap, temp, vdd = POINTS[name]
    header = folder / "header.spice"
    header.write_text(headers.header(name, process, res, cap, temp, vdd))
    netlist = crossings.netlist(folder)

    tstop = ring.RELEASE_S + RUN_TIME_S
    point = ring.Point(ring.MID_BAND, ring.MID_FINE, "start", *ring.START)
    lines = [f"* wake release check, {name}"]
    lines += ring.circuit(header, netlist, vdd)
    lines += ring.code_sources([point], [ring.RELEASE_S, tstop], vdd)
    lines += [
        "",
        f".save {' '.join(VECTORS)}",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {STEP_S:g} {tstop:g} 0 {STEP_S:g}",
        f"wrdata {RECORD} {' '.join(VECTORS)}",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    deck = folder / "release.spice"
    deck.write_text("\n".join(lines))
    return deck, tstop, vdd


@pytest.mark.parametrize("name", sorted(POINTS))
def test_wake_starts_ring(tmp_path, name):
    deck, tstop, vdd = release_deck(tmp_path, name)
    spice.run(deck, tstop=tstop, record=RECORD)
    data = read_wrdata(tmp_path / RECORD)
    time = data["time"]

    # run rises once, soon after wake
    rises = level_crossings(time, data["v(run)"], vdd / 2, rising=True)
    assert rises.size == 1, f"run rose {rises.size} times"
    assert ring.RELEASE_S < rises[0] < ring.RELEASE_S + RUN_DELAY_S

    # stopped before, oscillating after
    difference = data["v(ph0)"] - data["v(ph4)"]
    edges = level_crossings(time, difference, 0.0, rising=True)
    assert np.all(edges > rises[0]), "ring moved before run rose"
    assert edges.size >= CYCLES_MIN + 1, f"{edges.size} rising ph0-ph4 crossings after wake"
    stopped = time < ring.RELEASE_S
    assert np.all(difference[stopped] < 0), "ring not stopped with ph0 low before wake"
