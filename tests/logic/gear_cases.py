# ------------------------------------------------------------------------------
# gear_cases.py  cocotb tests of the gear, lock rules, watchdog and standby
# ------------------------------------------------------------------------------

import cocotb
from cocotb.triggers import First, RisingEdge, Timer

from harness import (CTRL_ENABLE, CTRL_PRESET, CTRL_TRACK, STATE, STATE_NAME, Bench,
                     best_band, check, ideal_fine)
from model.figures import fitted_params
from model.ftl import Ftl
from model.sokil_model import Params

LOCK_WINDOW   = 64
SHORT_WINDOW  = 24
RELOCK_LIMIT  = 3 * (LOCK_WINDOW + 2) + 8
SEARCH_LIMIT  = 700

LATE  = (0, 1, 0, 0, 1)     # arbiter A, ring late: code up
EARLY = (1, 0, 0, 0, 1)     # arbiter A, ring early: code down
QUIET = (0, 0, 0, 0, 1)

# Fitted figures of the slow corner, from the model bench printouts of the
# last sign-off run (schematic, WTRIM 4).
SS_FIT_100 = {
    "fit_band":              2,
    "fit_f_fine32_mhz":      790.186,
    "fit_fine_lsb_pct":      0.0930854,
    "fit_fine_span_pct":     6.05307,
    "fit_band_step_pct":     2.94777,
    "fit_beta_late":         0.350855,
    "fit_beta_early":        0.493105,
    "fit_neutral_ps":        17.2639,
    "fit_offset_a_ps":       -2.66602,
    "fit_offset_b_ps":       -3.29102,
    "fit_detect_gain":       1.17796,
    "fit_detect_offset_ps":  -4.44643,
    "fit_dead_zone_ps":      2.11875,
    "fit_arbiter_tau_ps":    45.1561,
    "fit_tap_delay_ps":      319.301,
    "fit_arm_ps":            173.85,
    "fit_samp_after_tap_ps": 397.117,
    "fit_early_reach_ps":    136.855,
}

SS_FIT_75 = {
    "fit_band":              13,
    "fit_f_fine32_mhz":      615.016,
    "fit_fine_lsb_pct":      0.0946119,
    "fit_fine_span_pct":     6.15529,
    "fit_band_step_pct":     2.29096,
    "fit_beta_late":         0.345657,
    "fit_beta_early":        0.479397,
    "fit_neutral_ps":        9.17835,
    "fit_offset_a_ps":       -2.62908,
    "fit_offset_b_ps":       -3.25408,
    "fit_detect_gain":       1.19789,
    "fit_detect_offset_ps":  -2.55687,
    "fit_dead_zone_ps":      1.82112,
    "fit_arbiter_tau_ps":    43.3461,
    "fit_tap_delay_ps":      375.123,
    "fit_arm_ps":            170.724,
    "fit_samp_after_tap_ps": 400.085,
    "fit_early_reach_ps":    158.483,
}


def in_state(record, *names):
    return any(record.state == STATE[name] for name in names)


def target_hz(bench):
    return 8 * bench.params.fref_hz


async def locked_by_preset(bench, fref_hz=100e6, params=None, seed=1):
    await bench.reconfigure(fref_hz, params=params, seed=seed)
    f_out = target_hz(bench)
    band = best_band(bench.params, f_out)
    fine = int(round(ideal_fine(bench.params, band, f_out)))
    await bench.preset(band, fine, track=True)
    await bench.until(lambda record: record.lock, RELOCK_LIMIT + 40, "lock after preset")
    return band, fine


def compare_ftl(records, model):
    """Fine code and tracking flag against the reference, cycle by cycle."""
    for before, after in zip(records, records[1:]):
        predicted = model.step(before.decision)
        check(after.fine == predicted and after.tracking == model.tracking,
              f"cycle {after.n}: fine {after.fine} tracking {after.tracking}, "
              f"reference {predicted} {model.tracking}")


# ------------------------------------------------------------------------------
# Gear
# ------------------------------------------------------------------------------

@cocotb.test()
async def gear_run_and_reversal(dut):
    """A run of equal decisions engages whole-LSB steps, a reversal takes two
    back and returns to the fine rate, and the code stops at both rails."""
    bench = Bench(dut)
    await bench.start()
    pins = {"value": LATE}
    bench.detector = lambda record: pins["value"]
    gear = Ftl.gear_run

    # The forced decisions take the ring off the reference, so the windows
    # are made long enough that no loss of lock ends the run.
    await bench.write("window", 255)

    for preset, towards, away in ((20, LATE, EARLY), (44, EARLY, LATE)):
        direction = 1 if towards is LATE else -1
        pins["value"] = QUIET
        await bench.preset(5, preset, track=True)
        await bench.until_state("wake", 40)
        pins["value"] = towards
        start = await bench.until_state("track", 40)

        # fine rate, then the gear
        await bench.cycles(gear + 12)
        records = bench.since(start.n)
        fine = [r.fine for r in records]
        slow = abs(fine[gear - 2] - fine[0])
        check(slow <= gear // 16 + 1, f"code moved {slow} LSB in the first {gear} decisions")
        geared = [b - a for a, b in zip(fine[gear + 4:], fine[gear + 5:])]
        check(geared and all(step == direction for step in geared),
              f"no whole-LSB steps after a run of {gear}: {geared}")

        # reversal: two back, then the fine rate
        pins["value"] = away
        turn = bench.records[-1]
        await bench.cycles(12)
        after = [direction * r.fine for r in bench.since(turn.n)]
        peak = after.index(max(after))
        back = after[peak] - min(after[peak:])
        check(2 <= back <= 3, f"reversal took {back} LSB back: {after}")
        check(after[peak + 4] - after[-1] <= 1, f"gear kept after the reversal: {after}")

        # on to the rail, where it stops
        pins["value"] = towards
        rail = 63 if direction > 0 else 0
        reached = await bench.until(lambda record: record.fine == rail, 120, "rail")
        await bench.cycles(20)
        held = bench.since(reached.n)
        check(all(r.fine == rail and r.band == 5 for r in held), "code left the rail")

        pins["value"] = QUIET
        model = Ftl()
        model.load(start.fine, tracking=True)
        compare_ftl(bench.since(start.n), model)
        bench.check_one_step(start.n)
        dut._log.info("preset %d: geared after %d decisions, back %d at the reversal, "
                      "rail %d at cycle %d", preset, gear, back, rail, reached.n - start.n)


@cocotb.test()
async def gear_step_ss_fit(dut):
    """A 1 % reference step of either sign with the slow corner's fitted plant
    at both reference ends: lock falls within three cycles of every slip of
    the held crossing, and the loop locks again."""
    bench = Bench(dut)
    for fit, fref_hz, sign in ((SS_FIT_100, 100e6, 1), (SS_FIT_100, 100e6, -1),
                               (SS_FIT_75, 75e6, 1), (SS_FIT_75, 75e6, -1)):
        params = fitted_params(fit, fref_hz)
        await locked_by_preset(bench, fref_hz, params=params)
        await bench.cycles(10)
        first = len(bench.records)
        bench.set_fref(fref_hz * (1 + 0.01 * sign))
        await bench.cycles(160)
        records = bench.since(first)
        slips = [b.n for a, b in zip(records, records[1:])
                 if a.sample.running and b.sample.running and a.sample.rising != b.sample.rising]
        for slip in slips:
            near = bench.records[slip + 1:slip + 4]
            check(any(not r.lock for r in near), f"{sign:+d} %: lock held over the slip at {slip}")
        locked = [r.n for r in records if r.lock]
        moved = records[-1].fine - records[0].fine
        dut._log.info("%.0f MHz, step %+d %%: %d slips %s, code moved %d, lock in %d cycles",
                      fref_hz / 1e6, sign, len(slips), [n - first for n in slips], moved,
                      len(locked))
        check(moved * sign >= 7, f"code moved only {moved} LSB after the step")
        await bench.until(lambda record: record.lock, RELOCK_LIMIT, "lock after the step")
        check(not bench.records[-1].lol, "lol after the step")


# ------------------------------------------------------------------------------
# Lock rules
# ------------------------------------------------------------------------------

@cocotb.test()
async def slip_clears_lock(dut):
    """A change of the held crossing clears lock at once, and an unbalanced
    window clears it at its end."""
    bench = Bench(dut)
    await locked_by_preset(bench)
    await bench.cycles(5)

    # the other crossing, with the decisions still balanced
    flipped = {"count": 0}

    def other_crossing(record):
        flipped["count"] += 1
        sample = record.sample
        return (sample.early_b, sample.late_b, sample.early_a, sample.late_a, 1 - sample.level)

    bench.detector = other_crossing
    start = bench.records[-1]
    await bench.cycles(4)
    check(not bench.records[-1].lock, "lock held after the held crossing changed")
    first_low = next(r.n for r in bench.since(start.n) if not r.lock)
    check(first_low - start.n <= 3, f"lock fell {first_low - start.n} cycles after the slip")
    bench.detector = None
    await bench.until(lambda record: record.lock, RELOCK_LIMIT, "lock after the slip")

    # one-sided decisions with the count right
    await bench.cycles(2)
    bench.detector = lambda record: LATE if record.n % 4 else EARLY
    start = bench.records[-1]
    await bench.cycles(2 * LOCK_WINDOW + 4)
    check(not bench.records[-1].lock, "lock held over an unbalanced window")
    check(not bench.records[-1].lol, "lol raised by an unbalanced window")
    bench.detector = None
    await bench.until(lambda record: record.lock, RELOCK_LIMIT, "lock after the imbalance")


async def harmonic(dut, fref_hz, multiple):
    bench = Bench(dut, fref_hz)
    await bench.start()
    await bench.write("window", 8)
    params = Params.nominal(fref_hz)
    f_ring = multiple * fref_hz
    band = best_band(params, f_ring)
    await bench.preset(band, int(round(ideal_fine(params, band, f_ring))), track=True)
    start = await bench.until_state("track", 40)
    record = await bench.until(lambda record: record.lol, 3 * (SHORT_WINDOW + 2) + 8,
                               "lol on a harmonic")
    check(not any(r.lock for r in bench.since(start.n)), "lock on a harmonic")
    count = await bench.read("count")
    expected = SHORT_WINDOW * multiple // 8
    check(count == expected, f"window count {count}, expected {expected}")
    check(await bench.read("window") == 8, "WINDOW does not read back as written")
    dut._log.info("ring at %d x fref, WINDOW 8: lol %d cycles into tracking, count %d",
                  multiple, record.n - start.n, count)
    await bench.until_state("search", 4)
    record = await bench.until(lambda record: record.lock, SEARCH_LIMIT, "lock after search")
    check(not record.lol, "lol not cleared by the relock")


@cocotb.test()
async def harmonic_ninth_short_window(dut):
    """At WINDOW 8, which acts as 24, a ring at 9 x fref counts 27 and raises lol."""
    await harmonic(dut, 75e6, 9)


@cocotb.test()
async def harmonic_seventh_short_window(dut):
    """At WINDOW 8, which acts as 24, a ring at 7 x fref counts 21 and raises lol."""
    await harmonic(dut, 100e6, 7)


# ------------------------------------------------------------------------------
# Watchdog
# ------------------------------------------------------------------------------

@cocotb.test()
async def reference_loss_in_search(dut):
    """ref_clk stops for 1 us in the band search: the alarm rises, and the
    search starts again from the bias wait and locks."""
    bench = Bench(dut)
    await bench.start()
    await bench.until_state("search", 60)
    await bench.cycles(20)
    stop_cycles = int(round(1e-6 * bench.params.fref_hz))
    back = len(bench.records) + stop_cycles
    bench.stop_reference(stop_cycles)
    timeout = Timer(int(20 * bench.period_ps), "ps")
    fired = await First(RisingEdge(dut.lol), timeout)
    check(fired is not timeout, "no alarm in the search")

    first = len(bench.records)
    await bench.cycles(stop_cycles + 2)
    record = await bench.until(lambda record: record.lock, SEARCH_LIMIT, "lock after the search")
    records = bench.since(first)
    states = [r.state for r in records]
    check(STATE["bias"] in states, "search not restarted from the bias wait")
    bias = states.index(STATE["bias"])
    check(STATE["search"] in states[bias:], "no search after the bias wait")
    check(not record.lol, "lol not cleared by the lock")
    check(abs(record.band - best_band(bench.params, target_hz(bench))) <= 1,
          f"locked at band {record.band}")
    dut._log.info("bias wait %d cycles after the reference returned, lock after %d",
                  records[bias].n - back, record.n - back)


@cocotb.test()
async def short_stops(dut):
    """Standby pulses that stop the ring for 2 to 9 reference cycles, multiples of
    four included, raise no alarm after wake."""
    bench = Bench(dut)
    await locked_by_preset(bench)
    stops = set()
    for pulse in range(1, 9):
        await bench.cycles(8)
        first = len(bench.records)
        await Timer(int(bench.period_ps * 0.37), "ps")
        dut.standby.value = 1
        await Timer(int(bench.period_ps * pulse), "ps")
        dut.standby.value = 0
        await bench.until(lambda record: record.wake, pulse + 20, "wake")
        await bench.cycles(40)
        records = bench.since(first)
        stopped = sum(1 for r in records if not r.wake)
        stops.add(stopped)
        check(not any(r.lol for r in records), f"lol after a stop of {stopped} cycles")
        await bench.until(lambda record: record.lock, RELOCK_LIMIT, "relock")
    dut._log.info("stops of %s cycles", sorted(stops))
    check(4 in stops and 8 in stops, f"stops of four and eight cycles not reached: {sorted(stops)}")


# ------------------------------------------------------------------------------
# Standby in every state
# ------------------------------------------------------------------------------

async def standby_in(bench, dut, name, cycles=12):
    """Take standby by the pin in the named state; return the records from the
    request to the release and the record at the release."""
    record = await bench.until_state(name, SEARCH_LIMIT)
    dut.standby.value = 1
    await bench.cycles(cycles)
    records = bench.since(record.n)
    entered = [r for r in records if in_state(r, "standby")]
    check(entered, f"standby not taken in {name}")
    check(all(not r.wake and not r.inj_en for r in records if r.n >= entered[0].n),
          f"ring or injection on in standby from {name}")
    dut.standby.value = 0
    return records, entered[0]


@cocotb.test()
async def standby_every_state(dut):
    """Standby is taken in the bias wait, free running, the search, acquisition,
    tracking, wake and the failed state. Wake resumes tracking or acquisition
    on codes from a completed search, returns to the failed state from it, and
    otherwise starts again from the bias wait."""
    bench = Bench(dut)
    await bench.start()
    await bench.write("biaswait", 40)
    await bench.write("ctrl", CTRL_ENABLE | 0x80)

    for name in ("bias", "ring", "search"):
        _, entry = await standby_in(bench, dut, name)
        record = await bench.until(lambda record: not in_state(record, "standby"), 6, "leave")
        check(in_state(record, "bias") and not record.wake,
              f"standby from {name} left to {STATE_NAME[record.state]}")
        dut._log.info("standby from %s: back to the bias wait", name)

    records, entry = await standby_in(bench, dut, "acquire")
    band, fine = entry.band, entry.fine
    record = await bench.until(lambda record: record.wake, 6, "wake")
    check(in_state(record, "acquire") and record.band == band,
          f"standby from acquisition woke to {STATE_NAME[record.state]}")
    await bench.until(lambda record: record.lock, RELOCK_LIMIT, "lock after acquisition")

    records, entry = await standby_in(bench, dut, "track")
    record = await bench.until(lambda record: record.wake, 6, "wake")
    check(in_state(record, "track") and record.band == entry.band and record.tracking,
          f"standby from tracking woke to {STATE_NAME[record.state]}")
    await bench.until(lambda record: record.lock, RELOCK_LIMIT, "lock after tracking")

    # a one-cycle gap in the request lands in WAKE
    dut.standby.value = 1
    await bench.until_state("standby", 6)
    await bench.cycles(4)
    await Timer(int(bench.period_ps * 0.37), "ps")
    dut.standby.value = 0
    await Timer(int(bench.period_ps), "ps")
    dut.standby.value = 1
    wake = await bench.until_state("wake", 6)
    record = await bench.until(lambda record: not in_state(record, "wake"), 3, "leave wake")
    check(in_state(record, "standby") and not record.wake, "standby not taken in WAKE")
    dut.standby.value = 0
    record = await bench.until(lambda record: record.wake, 8, "wake")
    check(in_state(record, "track"), f"woke to {STATE_NAME[record.state]} after WAKE")
    await bench.until(lambda record: record.lock, RELOCK_LIMIT, "lock after WAKE")

    # failed state: a target above every band
    await bench.reconfigure(120e6)
    record = await bench.until_state("fail", SEARCH_LIMIT)
    records, entry = await standby_in(bench, dut, "fail")
    record = await bench.until(lambda record: not in_state(record, "standby"), 6, "leave")
    check(in_state(record, "fail") and not record.inj_en,
          f"standby from the failed state left to {STATE_NAME[record.state]}")
    await bench.cycles(30)
    tail = bench.since(record.n)
    check(all(in_state(r, "fail") and r.wake for r in tail), "failed state not held after wake")
    check((await bench.read("status")) & 0x08, "cal_fail lost over standby")
