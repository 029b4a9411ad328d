# ------------------------------------------------------------------------------
# sync_cases.py  cocotb tests with randomly resolving synchronizers
# ------------------------------------------------------------------------------

import statistics

import cocotb

from harness import READ_PS, STATE, Bench, best_band, check, ideal_fine
from model.sokil_model import Params

LOCK_WINDOW = 64
FREF_HZ     = 100e6


def div_offsets(bench, first_time):
    """Distance of each div_clk rise from the nearest ref_clk rise, in ps."""
    offsets = []
    rises = [t for t in bench.ref_rises if t >= first_time]
    index = 0
    for t in bench.div_rises:
        if t < first_time:
            continue
        while index + 1 < len(rises) and rises[index + 1] <= t:
            index += 1
        candidates = [rises[index] - t]
        if index + 1 < len(rises):
            candidates.append(rises[index + 1] - t)
        offsets.append(min(candidates, key=abs))
    return offsets


@cocotb.test()
async def sync_window_sweep(dut):
    """div_clk phase swept through the synchronizer's window while locked: every
    lock-window count stays within one, lock holds and lol stays low."""
    bench = Bench(dut, FREF_HZ)
    await bench.start()
    params = Params.nominal(FREF_HZ)
    f_out = 8 * FREF_HZ
    band = best_band(params, f_out)
    fine = int(round(ideal_fine(params, band, f_out)))
    period = 1e12 / FREF_HZ
    misses = []
    inside = 0
    picks_before = int(dut.count_sync.random_picks.value)

    for delta in range(-150, 151, 10):
        # phase of the divider at the ring's release that puts its rising
        # edge delta ps after a ref_clk edge
        await bench.reconfigure(params=params, seed=3, div_phase=8 * (READ_PS - delta) / period)
        await bench.preset(band, fine, track=True)
        start = await bench.until(lambda record: record.state == STATE["track"], 40, "track")
        counts = []
        lost = False
        for _ in range(4):
            record = await bench.cycles(LOCK_WINDOW)
            counts.append(int(dut.last_count.value))
            lost = lost or any(r.lol for r in bench.since(start.n))
        locked = bench.records[-1].lock
        offsets = div_offsets(bench, start.t + 20 * period)
        offset = statistics.median(offsets) if offsets else float("nan")
        if abs(offset) < 20:
            inside += 1
        dut._log.info("delta %+4d ps: div edge %+6.1f ps from ref, counts %s, lock %d",
                      delta, offset, counts, locked)
        if lost or not locked or any(abs(count - LOCK_WINDOW) > 1 for count in counts[1:]):
            misses.append(f"delta {delta}: counts {counts}, lock {locked}, lol {lost}")

    picks = int(dut.count_sync.random_picks.value) - picks_before
    dut._log.info("%d phases inside the aperture, %d random resolutions", inside, picks)
    check(inside >= 3, f"only {inside} phases put the div_clk edge in the aperture")
    check(picks > 0, "the synchronizer never resolved at random")
    check(not misses, "; ".join(misses))


@cocotb.test()
async def sync_cold_start(dut):
    """Band search, acquisition and lock with randomly resolving synchronizers."""
    bench = Bench(dut, 87e6, seed=5)
    await bench.start()
    misses = []
    for div_phase in (0.0, 2.7, 5.3):
        await bench.reconfigure(87e6, seed=5, div_phase=div_phase)
        first = len(bench.records)
        acquire = await bench.until(lambda record: record.state == STATE["acquire"], 700,
                                    "acquisition")
        record = await bench.until(lambda record: record.lock, 300, "lock")
        expected = best_band(bench.params, 8 * 87e6)
        dut._log.info("divider phase %.1f: band %d (best %d), lock after %d cycles",
                      div_phase, acquire.band, expected, record.n - first)
        if abs(acquire.band - expected) > 1:
            misses.append(f"phase {div_phase}: band {acquire.band}")
    check(not misses, "; ".join(misses))
