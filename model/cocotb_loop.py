# ------------------------------------------------------------------------------
# cocotb_loop.py  the controller RTL closed around the cycle model
# ------------------------------------------------------------------------------

import json
import math
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, FallingEdge, ReadOnly, RisingEdge, Timer

from model.rtl_sim import settings
from model.sokil_model import Params, Plant, held_error

CAPTURE_PS  = 1500      # samp_clk and sampler delay after the ref_clk edge
DIV_HALF    = 4         # ring cycles a div_clk half period
TE_LIMIT    = 25e-12
TE_HOLD     = 64        # cycles the error must stay inside to count as settled


class Harness:
    """Drives the controller's analog-side inputs from the plant, one
    reference cycle at a time. Codes and enables registered at an edge act
    on the ring from that edge's pulse on, while the pulse itself and the
    ring release follow inj_en and wake as they were before the edge."""

    def __init__(self, dut, params, period_ps, seed):
        self.dut = dut
        self.params = params
        self.period_ps = period_ps
        self.plant = Plant(params, 16, 32, seed=seed)
        self.plant.running = False
        self.inj_en = 0
        self.wake = 0
        self.div_phase = 0.0
        self.div_level = 0

    def idle_inputs(self):
        dut = self.dut
        for name in ("early_a", "late_a", "early_b", "late_b", "level", "standby", "div_clk",
                     "psel", "penable", "pwrite"):
            getattr(dut, name).value = 0
        dut.paddr.value = 0
        dut.pwdata.value = 0

    async def captures(self, sample):
        await Timer(CAPTURE_PS, unit="ps")
        dut = self.dut
        dut.early_a.value = sample.early_a
        dut.late_a.value = sample.late_a
        dut.early_b.value = sample.early_b
        dut.late_b.value = sample.late_b
        dut.level.value = sample.level

    async def divider(self, ring_cycles, enabled):
        """div_clk toggles every DIV_HALF ring cycles while the divider is on."""
        if not enabled:
            self.div_phase = 0.0
            if self.div_level:
                await Timer(1, unit="ps")
                self.div_level = 0
                self.dut.div_clk.value = 0
            return
        start = self.div_phase
        end = start + ring_cycles
        toggle = (math.floor(start / DIV_HALF) + 1) * DIV_HALF
        elapsed = 0
        while toggle < end:
            at = max(int(round((toggle - start) / ring_cycles * self.period_ps)), elapsed + 1)
            await Timer(at - elapsed, unit="ps")
            elapsed = at
            self.div_level ^= 1
            self.dut.div_clk.value = self.div_level
            toggle += DIV_HALF
        self.div_phase = end % (2 * DIV_HALF)

    async def cycle(self):
        """One reference edge: returns the plant sample and the logic outputs."""
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        outputs = {name: int(getattr(dut, name).value)
                   for name in ("band", "fine", "inj_en", "wake", "en_div", "lock", "lol")}
        sample = self.plant.cycle(outputs["band"], outputs["fine"], self.inj_en, self.wake)
        self.inj_en, self.wake = outputs["inj_en"], outputs["wake"]
        cocotb.start_soon(self.captures(sample))
        cocotb.start_soon(self.divider(sample.ring_cycles, outputs["en_div"] and sample.running))
        return sample, outputs


async def cold_start(dut, params, period_ps, cycles, seed):
    """Reset, then run until lock or the cycle limit; returns the record."""
    harness = Harness(dut, params, period_ps, seed)
    harness.idle_inputs()
    dut.rst_n.value = 1
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 0
    await ClockCycles(dut.ref_clk, 2)
    await FallingEdge(dut.ref_clk)
    dut.rst_n.value = 1

    record = {"band": [], "fine": [], "e_ps": [], "lock": [], "inj_en": []}
    lock_cycle = None
    for index in range(cycles):
        sample, outputs = await harness.cycle()
        held = float("nan")
        if sample.running:
            held = held_error(sample.e, params.period(outputs["band"], outputs["fine"]))[0]
        record["band"].append(outputs["band"])
        record["fine"].append(outputs["fine"])
        record["e_ps"].append(held * 1e12)
        record["lock"].append(outputs["lock"])
        record["inj_en"].append(outputs["inj_en"])
        if outputs["lock"] and lock_cycle is None:
            lock_cycle = index + 1
        if lock_cycle is not None and index + 1 >= lock_cycle + TE_HOLD:
            break
    await Timer(2 * CAPTURE_PS, unit="ps")

    settle = None
    errors = record["e_ps"]
    for index in range(len(errors)):
        window = errors[index:]
        if record["inj_en"][index] and len(window) >= TE_HOLD \
                and all(abs(value) <= TE_LIMIT * 1e12 for value in window):
            settle = index + 1
            break
    record.update(lock_cycle=lock_cycle, settle_cycle=settle)
    return record


@cocotb.test()
async def cold_start_sweep(dut):
    config = settings()
    base = Params.from_dict(config["params"])
    period_ps = 2 * int(round(0.5e12 / base.fref_hz))
    Clock(dut.ref_clk, period_ps, unit="ps").start()

    results = []
    for point, scale in enumerate(config["scales"]):
        params = base.replace(band_hz=[value * scale for value in base.band_hz])
        record = await cold_start(dut, params, period_ps, int(config["cycles"]),
                                  int(config.get("seed", 1)) + point)
        record["scale"] = scale
        results.append(record)
        dut._log.info(f"point {point}: scale {scale:.5f}, lock cycle {record['lock_cycle']},"
                      f" settle cycle {record['settle_cycle']}, final band {record['band'][-1]},"
                      f" fine {record['fine'][-1]}")
    Path(config["out"]).write_text(json.dumps(results) + "\n")
    assert len(results) == len(config["scales"])
