# ------------------------------------------------------------------------------
# cocotb_ftl.py  the FTL in RTL against its Python reference
# ------------------------------------------------------------------------------

import random

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from model.ftl import Ftl
from model.rtl_sim import settings


@cocotb.test()
async def ftl_matches_reference(dut):
    config = settings()
    cycles = int(config.get("cycles", 4000))
    rng = random.Random(int(config.get("seed", 1)))
    model = Ftl(frac_bits=int(config.get("frac_bits", 4)),
                gear_run=int(config.get("gear_run", Ftl.gear_run)),
                backoff=int(config.get("backoff", Ftl.backoff)))

    dut.rst_n.value = 1
    dut.step.value = 0
    dut.hold.value = 0
    dut.up.value = 0
    dut.load.value = 0
    dut.load_track.value = 0
    dut.preset_fine.value = 0
    Clock(dut.ref_clk, 10, unit="ns").start()
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1
    model.reset()

    # Decisions come in runs so that acquisition ends, tracking drifts and
    # the rails are reached, with presets and gaps mixed in, and now and
    # then a quiet run long enough to end acquisition without a reversal.
    bias = 0.5
    quiet = 0
    geared = 0
    for cycle in range(cycles):
        if quiet == 0 and rng.random() < 0.01:
            quiet = rng.choice([12, 20, 24])
        if rng.random() < 0.02:
            bias = rng.choice([0.0, 0.1, 0.5, 0.5, 0.9, 1.0])
        choice = rng.random()
        load = choice < 0.004
        load_track = 0.004 <= choice < 0.008
        preset = rng.choice([0, 1, 2, 31, 32, 61, 62, 63, rng.randrange(64)])
        decision = 0 if rng.random() < 0.1 else (1 if rng.random() < bias else -1)
        if quiet:
            quiet -= 1
            decision = 0

        dut.load.value = int(load)
        dut.load_track.value = int(load_track)
        dut.preset_fine.value = preset
        dut.step.value = int(decision != 0)
        dut.hold.value = int(decision == 0)
        dut.up.value = int(decision > 0)
        await Timer(1, unit="ns")
        if not (load or load_track):
            want_rail = int(model.push_rail(decision))
            assert int(dut.push_rail.value) == want_rail, \
                f"cycle {cycle}: RTL push_rail {int(dut.push_rail.value)}, reference {want_rail}"
        await RisingEdge(dut.ref_clk)
        await FallingEdge(dut.ref_clk)

        if load or load_track:
            model.load(preset, tracking=load_track)
        else:
            geared += int(model.geared and decision != 0)
            model.step(decision)
        got = (int(dut.fine.value), int(dut.tracking.value))
        want = (model.fine, int(model.tracking))
        assert got == want, f"cycle {cycle}: RTL (fine, tracking) {got}, reference {want}"

    assert geared > 0, "the gear never engaged"
