# ------------------------------------------------------------------------------
# ctrl_cases.py  cocotb tests of sokil_ctrl against the cycle model
# ------------------------------------------------------------------------------

import statistics

import cocotb
from cocotb.triggers import First, RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import (CTRL_ENABLE, CTRL_FORCE, CTRL_PRESET, CTRL_RESTART, CTRL_STANDBY,
                     CTRL_TRACK, STATE, STATE_NAME, Bench, best_band, check, ideal_fine)
from model.ftl import Ftl
from model.sokil_model import Params, held_error

COLD_START_LIMIT = 650    # reset to lock, cycles (8.7 us at 75 MHz)
LOCK_WINDOW      = 64
RELOCK_LIMIT     = 3 * (LOCK_WINDOW + 2) + 8
TABLE_SCALES     = (0.88, 1.0, 1.12)    # band tables standing in for ss, tt and ff


def target_hz(bench):
    return 8 * bench.params.fref_hz


def in_state(record, *names):
    return any(record.state == STATE[name] for name in names)


async def locked_by_preset(bench, fref_hz=100e6, offset=0, seed=1):
    """Reset, preset the best codes and start in tracking; return once locked."""
    await bench.reconfigure(fref_hz, seed=seed)
    f_out = target_hz(bench)
    band = best_band(bench.params, f_out)
    fine = int(round(ideal_fine(bench.params, band, f_out))) + offset
    await bench.preset(band, fine, track=True)
    await bench.until(lambda record: record.lock, RELOCK_LIMIT + 40, "lock after preset")
    return band, fine


async def hold_lock(bench, cycles):
    first = len(bench.records)
    await bench.cycles(cycles)
    for record in bench.since(first):
        check(record.lock and not record.lol, f"cycle {record.n}: lock lost while held")
    bench.check_one_step(first)
    return bench.since(first)


async def cold_start(bench, dut, limit=COLD_START_LIMIT):
    """Run the start-up sequence from reset to lock and check its order."""
    first = len(bench.records)
    record = await bench.until(lambda record: record.lock, limit, "cold-start lock")
    records = bench.since(first)

    bias_on = next(r.n for r in records if r.en_bias)
    ring_on = next(r.n for r in records if r.wake)
    check(all(r.en_bias for r in records if r.n >= bias_on), "en_bias dropped during start-up")
    check(ring_on - bias_on >= 16, f"ring released {ring_on - bias_on} cycles after bias")
    check(all(r.en_div for r in records if r.n >= ring_on), "divider not enabled with the ring")

    search = [r for r in records if in_state(r, "search")]
    check(search, "no band search")
    check(all(not r.inj_en and r.fine == 32 for r in search),
          "injection on or fine off 32 during the band search")
    acquire = next(r for r in records if in_state(r, "acquire"))
    check(acquire.inj_en, "injection off in acquisition")
    check(any(in_state(r, "track") for r in records), "tracking never reached")
    check(not any(r.lol for r in records), "lol during cold start")
    return record.n - first, acquire


# ------------------------------------------------------------------------------
# Registers and sequencing
# ------------------------------------------------------------------------------

@cocotb.test()
async def registers(dut):
    """Reset values, read-write fields, read-only fields and the status word."""
    bench = Bench(dut)
    await bench.start()
    expected = {"ctrl": 0x01, "wtrim": 4, "window": 64, "biaswait": 16, "fscale": 13,
                "tband": 16, "tfine": 32, "count": 0}
    for name, value in expected.items():
        data = await bench.read(name)
        check(data == value, f"{name} resets to {data:#x}, expected {value:#x}")
    for address in range(0xB, 0x10):
        data = await bench.read(address)
        check(data == 0, f"unused address {address:#x} reads {data:#x}")

    fields = {"wtrim": 0x07, "window": 0xFF, "biaswait": 0xFF, "fscale": 0xFF,
              "tband": 0x1F, "tfine": 0x3F}
    for name, mask in fields.items():
        for pattern in (0xA5, 0x5A):
            await bench.write(name, pattern)
            data = await bench.read(name)
            check(data == pattern & mask, f"{name} reads {data:#x} after {pattern:#x}")
    await bench.write("wtrim", 3)
    check(int(dut.wtrim.value) == 3, "wtrim pin does not follow its register")

    band = await bench.read("band")
    fine = await bench.read("fine")
    await bench.write("band", 0x0F ^ band)
    await bench.write("fine", 0x2A ^ fine)
    check(await bench.read("band") == int(dut.band.value), "band register differs from the pin")
    check(await bench.read("fine") == int(dut.fine.value), "fine register differs from the pin")

    status = await bench.read("status")
    check(status >> 4 == int(dut.state.value), "status state field differs from the state")
    check(status & 1 == int(dut.lock.value) and (status >> 1) & 1 == int(dut.lol.value),
          "status lock or lol bit differs from the pin")
    await bench.write("ctrl", CTRL_ENABLE | CTRL_RESTART)
    check(await bench.read("ctrl") == CTRL_ENABLE, "restart bit does not read back as 0")
    await Timer(1, "ps")
    check(int(dut.prdata.value) == 0, "prdata not zero while psel is low")


@cocotb.test()
async def enable_and_restart(dut):
    """enable low turns every block off, enable high and restart start again."""
    bench = Bench(dut)
    await bench.start()
    record = await bench.until_state("search", 60)
    await bench.write("ctrl", 0)
    record = await bench.cycles(2)
    check(in_state(record, "off"), f"state {STATE_NAME[record.state]} with enable low")
    check(not (record.en_bias or record.wake or record.en_div or record.inj_en),
          "an enable stays high with enable low")
    await bench.cycles(20)
    check(not bench.records[-1].en_bias, "bias turned on while disabled")

    await bench.write("ctrl", CTRL_ENABLE)
    record = await bench.until(lambda record: record.en_bias, 4, "bias after enable")
    check(not record.wake, "ring released together with the bias")
    await bench.until_state("search", 40)
    await bench.write("ctrl", CTRL_ENABLE | CTRL_RESTART)
    record = await bench.until_state("bias", 4)
    check(not record.wake and not record.inj_en, "ring or injection on after restart")


@cocotb.test()
async def cold_start_100mhz(dut):
    """Start-up order, band search, acquisition and lock at 100 MHz."""
    bench = Bench(dut, 100e6)
    await bench.start()
    cycles, acquire = await cold_start(bench, dut)
    expected = best_band(bench.params, target_hz(bench))
    dut._log.info("100 MHz: lock after %d cycles, band %d (best %d), preset %d",
                  cycles, acquire.band, expected, acquire.fine)
    check(abs(acquire.band - expected) <= 1, f"band {acquire.band}, best {expected}")
    records = await hold_lock(bench, 4 * LOCK_WINDOW)
    worst = max(abs(held_error(r.sample.e, bench.params.period(r.band, r.fine))[0])
                for r in records)
    check(worst < 25e-12, f"error {worst * 1e12:.1f} ps while locked")


@cocotb.test()
async def cold_start_75mhz(dut):
    """Start-up order, band search, acquisition and lock at 75 MHz."""
    bench = Bench(dut, 75e6, seed=2, phase_deg=90)
    await bench.start()
    cycles, acquire = await cold_start(bench, dut)
    expected = best_band(bench.params, target_hz(bench))
    dut._log.info("75 MHz: lock after %d cycles, band %d (best %d), preset %d",
                  cycles, acquire.band, expected, acquire.fine)
    check(abs(acquire.band - expected) <= 1, f"band {acquire.band}, best {expected}")
    await hold_lock(bench, 4 * LOCK_WINDOW)


@cocotb.test()
async def band_search_sweep(dut):
    """Target swept over one band step: band, fine preset and lock at each point."""
    bench = Bench(dut)
    await bench.start()
    params = Params.nominal(100e6)
    upper, lower = 8, 7
    misses = []
    points = 9
    for k in range(points):
        ratio = params.band_hz[lower] / params.band_hz[upper]
        f_out = params.band_hz[upper] * ratio ** (k / (points - 1))
        await bench.reconfigure(f_out / 8, seed=10 + k)
        first = len(bench.records)
        acquire = await bench.until_state("acquire", COLD_START_LIMIT)
        ideal = ideal_fine(bench.params, acquire.band, f_out)
        try:
            record = await bench.until(lambda record: record.lock,
                                       COLD_START_LIMIT - (acquire.n - first), "lock")
            cycles = record.n - first
        except AssertionError:
            cycles = None
        dut._log.info("target %.2f MHz: band %d, preset %d, ideal %.1f, lock after %s",
                      f_out / 1e6, acquire.band, acquire.fine, ideal, cycles)
        if acquire.band not in (lower, upper):
            misses.append(f"{f_out / 1e6:.2f} MHz: band {acquire.band}")
        elif not 4 <= ideal <= 59:
            misses.append(f"{f_out / 1e6:.2f} MHz: ideal code {ideal:.1f} near a rail")
        elif abs(acquire.fine - ideal) > 5:
            misses.append(f"{f_out / 1e6:.2f} MHz: preset {acquire.fine}, ideal {ideal:.1f}")
        if cycles is None:
            misses.append(f"{f_out / 1e6:.2f} MHz: no lock")
    check(not misses, "; ".join(misses))


@cocotb.test()
async def cold_start_sweep(dut):
    """Cold start at every 5 MHz from 600 to 800 MHz on three band tables: lock
    within COLD_START_LIMIT, band within one of the best, no lol."""
    bench = Bench(dut)
    await bench.start()
    misses = []
    for scale in TABLE_SCALES:
        cycles = []
        for index in range(41):
            f_out = 600e6 + 5e6 * index
            params = Params.nominal(f_out / 8)
            params = params.replace(band_hz=[value * scale for value in params.band_hz])
            best = best_band(params, f_out)
            if not 4 <= ideal_fine(params, best, f_out) <= 59:
                continue
            await bench.reconfigure(params=params, seed=200 + index)
            first = len(bench.records)
            try:
                record = await bench.until(lambda record: record.lock, 2 * COLD_START_LIMIT,
                                           "lock")
            except AssertionError:
                misses.append(f"x{scale} {f_out / 1e6:.0f} MHz: no lock")
                continue
            cycles.append(record.n - first)
            if record.n - first > COLD_START_LIMIT:
                misses.append(f"x{scale} {f_out / 1e6:.0f} MHz: lock after {record.n - first}")
            if abs(record.band - best) > 1:
                misses.append(f"x{scale} {f_out / 1e6:.0f} MHz: band {record.band}, best {best}")
            if any(r.lol for r in bench.since(first)):
                misses.append(f"x{scale} {f_out / 1e6:.0f} MHz: lol")
        if cycles:
            dut._log.info("table x%.2f: %d targets, lock after %d to %d cycles, median %g",
                          scale, len(cycles), min(cycles), max(cycles),
                          statistics.median(cycles))
    check(not misses, "; ".join(misses))


@cocotb.test()
async def calibration_fails_high(dut):
    """A target above every band raises the flag and stops in a defined state."""
    await calibration_fails(dut, 120e6, band=0)


@cocotb.test()
async def calibration_fails_low(dut):
    """A target below every band raises the flag and stops in a defined state."""
    await calibration_fails(dut, 55e6, band=31)


async def calibration_fails(dut, fref_hz, band):
    bench = Bench(dut, fref_hz)
    await bench.start()
    for attempt in range(2):
        first = len(bench.records)
        record = await bench.until_state("fail", 700)
        dut._log.info("%.0f MHz: failed after %d cycles at band %d", fref_hz / 1e6,
                      record.n - first, record.band)
        check(record.band == band, f"failed at band {record.band}")
        status = await bench.read("status")
        check(status & 0x08, "calibration-failed bit not set")
        await bench.cycles(100)
        tail = bench.since(record.n)
        check(all(in_state(r, "fail") and not r.inj_en and not r.lock for r in tail),
              "left the failed state or injected")
        await bench.write("ctrl", CTRL_ENABLE | CTRL_RESTART)
        await bench.until_state("bias", 4)
        check(not (await bench.read("status")) & 0x08, "flag not cleared by restart")


# ------------------------------------------------------------------------------
# Frequency-tracking loop
# ------------------------------------------------------------------------------

@cocotb.test()
async def acquisition_steps(dut):
    """Acquisition moves one LSB a cycle from a preset 10 codes low, then tracks."""
    bench = Bench(dut, 90e6)
    await bench.start()
    f_out = target_hz(bench)
    band = best_band(bench.params, f_out)
    ideal = ideal_fine(bench.params, band, f_out)
    await bench.preset(band, int(round(ideal)) - 10, track=False)
    start = await bench.until_state("acquire", 40)
    await bench.until_state("track", 120)
    records = bench.since(start.n)
    steps = [b.fine - a.fine for a, b in zip(records, records[1:]) if in_state(b, "acquire")]
    check(all(abs(step) <= 1 for step in steps), "acquisition step above one LSB")
    check(steps[2:9] == [1] * 7, f"acquisition does not climb one LSB a cycle: {steps[:12]}")
    await bench.until(lambda record: record.lock, RELOCK_LIMIT, "lock")
    final = bench.records[-1].fine
    check(abs(final - ideal) <= 2, f"tracking settled at {final}, ideal {ideal:.1f}")


@cocotb.test()
async def ftl_matches_model(dut):
    """Fine code bit-exact with the reference FTL through acquisition, tracking
    and a 0.3 % reference step."""
    bench = Bench(dut, 80e6)
    await bench.start()
    f_out = target_hz(bench)
    band = best_band(bench.params, f_out)
    await bench.preset(band, int(round(ideal_fine(bench.params, band, f_out))) + 6, track=False)
    start = await bench.until_state("acquire", 40)
    await bench.until(lambda record: record.lock, 300, "lock")
    bench.set_fref(80e6 * 1.003)
    await bench.cycles(300)
    bench.set_fref(80e6)
    await bench.cycles(200)

    records = bench.since(start.n)
    model = Ftl()
    model.load(records[0].fine)
    compared = 0
    for before, after in zip(records, records[1:]):
        check(in_state(after, "acquire", "track") and after.band == band,
              f"cycle {after.n}: left the loop (state {STATE_NAME[after.state]})")
        predicted = model.step(before.decision)
        check(after.fine == predicted and after.tracking == model.tracking,
              f"cycle {after.n}: fine {after.fine} tracking {after.tracking}, "
              f"model {predicted} {model.tracking}")
        compared += 1
    moved = max(r.fine for r in records[-500:]) - min(r.fine for r in records[-500:])
    dut._log.info("%d cycles compared, code span %d over the step", compared, moved)
    check(moved >= 2, "the reference step did not move the code")
    bench.check_one_step(start.n)


@cocotb.test()
async def decision_select(dut):
    """level picks arbiter A or B, a split or empty pair holds the code."""
    bench = Bench(dut, 100e6)
    await bench.start()
    await bench.preset(5, 32, track=False)
    pins = {"value": (0, 0, 0, 0, 1)}
    bench.detector = lambda record: pins["value"]
    await bench.until_state("acquire", 40)
    await bench.cycles(3)

    cases = [((1, 0, 0, 1, 1), -1, "A early"), ((1, 0, 0, 1, 0), 1, "B late"),
             ((0, 1, 1, 0, 1), 1, "A late"), ((1, 1, 0, 1, 1), 0, "A both"),
             ((0, 0, 1, 0, 1), 0, "A none"), ((0, 1, 1, 0, 0), -1, "B early"),
             ((1, 0, 1, 1, 0), 0, "B both")]
    for value, direction, name in cases:
        pins["value"] = value
        await bench.cycles(2)
        before = bench.records[-1].fine
        await bench.cycles(3)
        after = bench.records[-1].fine
        check(after - before == 3 * direction,
              f"{name}: fine {before} -> {after}, expected {3 * direction:+d}")


@cocotb.test()
async def acquisition_rail_band_step(dut):
    """A code at the top rail in acquisition steps the band and acquires again."""
    bench = Bench(dut)
    await bench.start()
    params = Params.nominal(100e6)
    band = 6
    f_out = params.frequency(band, 63) * 1.004
    await bench.reconfigure(f_out / 8)
    await bench.preset(band, 56, track=False)
    await bench.until_state("acquire", 40)
    record = await bench.until(lambda record: record.band != band, 60, "band step")
    check(record.band == band - 1 and record.fine == 32,
          f"band {record.band} fine {record.fine} after the rail")
    check(in_state(record, "acquire"), "acquisition not restarted")
    await bench.until(lambda record: record.lock, 200, "lock after the band step")
    check(not bench.records[-1].lol, "lol after a band step in acquisition")


@cocotb.test()
async def railed_code(dut):
    """A code held at a rail in tracking raises the flag and lol, steps the band
    and locks again."""
    bench = Bench(dut)
    await bench.start()
    params = Params.nominal(100e6)
    band = 6
    f_out = params.frequency(band, 63) * 1.003
    await bench.reconfigure(f_out / 8)
    await bench.preset(band, 60, track=True)
    start = await bench.until_state("track", 40)
    record = await bench.until(lambda record: record.band != band, 300, "drift restart")
    check(record.lol and not record.lock, "lol not raised by the railed code")
    check(record.band == band - 1 and in_state(record, "acquire"),
          f"band {record.band}, state {STATE_NAME[record.state]} after the rail")
    railed = [r for r in bench.since(start.n) if r.fine == 63]
    check(len(railed) >= 32, f"only {len(railed)} cycles at the rail before the restart")
    status = await bench.read("status")
    check(status & 0x04, "rail bit not set")
    await bench.until(lambda record: record.lock, RELOCK_LIMIT + 60, "relock")
    check(not bench.records[-1].lol, "lol not cleared by the relock")
    await bench.write("status", 0x04)
    check(not (await bench.read("status")) & 0x04, "rail bit not cleared by writing 1")


@cocotb.test()
async def force_codes(dut):
    """force holds band and fine at the test registers and ignores decisions."""
    bench = Bench(dut)
    band, fine = await locked_by_preset(bench)
    await bench.write("tfine", fine - 3)
    await bench.write("ctrl", CTRL_ENABLE | CTRL_PRESET | CTRL_TRACK | CTRL_FORCE)
    first = len(bench.records) + 2
    await bench.cycles(40)
    forced = bench.since(first)
    check(all(r.band == band and r.fine == fine - 3 for r in forced), "codes not forced")
    check(any(r.sample.decision for r in forced), "no decisions arrived while forced")
    await bench.write("ctrl", CTRL_ENABLE | CTRL_PRESET | CTRL_TRACK)
    await bench.cycles(60)
    check(bench.records[-1].fine > fine - 3, "tracking did not resume after force")


@cocotb.test()
async def lock_needs_balance(dut):
    """Windows with the right count but one-sided decisions do not lock, and the
    loop locks once the decisions balance, with a WINDOW of 32 cycles."""
    bench = Bench(dut)
    await locked_by_preset(bench)
    await bench.write("window", 32)
    await bench.write("ctrl", CTRL_ENABLE | CTRL_PRESET | CTRL_TRACK | CTRL_STANDBY)
    await bench.until_state("standby", 6)
    await bench.write("ctrl", CTRL_ENABLE | CTRL_PRESET | CTRL_TRACK)
    wake = await bench.until_state("track", 6)

    # three decisions in four one way for two windows, then the other way,
    # so that every window is off by 16 against a limit of 8
    first_window = wake.n + 3
    up, down = (0, 1, 0, 1, 1), (1, 0, 1, 0, 1)

    def one_sided(record):
        minority = record.n % 4 == 0
        rising = record.n < first_window + 64
        return (down if minority else up) if rising else (up if minority else down)

    bench.detector = one_sided
    await bench.cycles(first_window + 128 - bench.records[-1].n)
    count = await bench.read("count")
    check(abs(count - 32) <= 1, f"window count {count} with one-sided decisions")
    check(not any(r.lock for r in bench.since(wake.n)), "lock with one-sided decisions")
    bench.detector = None
    start = len(bench.records)
    record = await bench.until(lambda record: record.lock, 3 * 34, "lock when balanced")
    dut._log.info("lock %d cycles after the decisions balanced (window 32)",
                  record.n - start)
    check(not record.lol, "lol while locking")


# ------------------------------------------------------------------------------
# Standby
# ------------------------------------------------------------------------------

async def standby_cycle(bench, dut, cycles, by_register):
    band, fine = await locked_by_preset(bench)
    await bench.cycles(20)
    first = len(bench.records)
    if by_register:
        # the reference also stops for 1 us in the middle of it
        await bench.write("ctrl", CTRL_ENABLE | CTRL_PRESET | CTRL_TRACK | CTRL_STANDBY)
        await bench.cycles(cycles // 2)
        bench.stop_reference(100)
        await bench.cycles(cycles // 2)
        await bench.write("ctrl", CTRL_ENABLE | CTRL_PRESET | CTRL_TRACK)
    else:
        await Timer(int(bench.period_ps * 0.37), "ps")
        dut.standby.value = 1
        await Timer(int(bench.period_ps * cycles), "ps")
        dut.standby.value = 0
    wake = await bench.until(lambda record: record.wake, cycles + 20, "wake")
    await bench.until(lambda record: record.lock, RELOCK_LIMIT, "relock after wake")

    records = bench.since(first)
    entry = next(r for r in records if in_state(r, "standby"))
    stopped = [r for r in records if r.n >= entry.n and r.n < wake.n]
    check(all(not r.lock for r in records if r.n >= entry.n and r.n < wake.n + 3),
          "lock not cleared in standby")
    check(all(not r.inj_en and not r.wake for r in stopped if in_state(r, "standby")),
          "injection or ring on in standby")
    check(all(r.band == entry.band and r.fine == entry.fine for r in stopped),
          "codes changed in standby")
    check(not any(r.lol for r in records), "lol raised by standby")
    rise = next(r for r in records if r.n > entry.n and r.inj_en)
    check(rise.n == wake.n - 1, f"inj_en rose {wake.n - rise.n} cycles before wake")
    after = bench.records[wake.n + 1:]
    check(not any(in_state(r, "acquire", "search") for r in records if r.n >= entry.n),
          "acquisition or search after wake")
    check(after[0].tracking, "not tracking after wake")
    ring_stopped = [t for t in bench.div_rises
                    if entry.t + 3 * bench.period_ps < t < wake.t]
    check(not ring_stopped, f"{len(ring_stopped)} div_clk edges while stopped")
    dut._log.info("standby of %d cycles: entry %d, wake %d, relock %d cycles after wake",
                  cycles, entry.n, wake.n, bench.records[-1].n - wake.n)


@cocotb.test()
async def standby_short(dut):
    """A two-cycle standby pulse on the pin."""
    await standby_cycle(Bench(dut), dut, 2, by_register=False)


@cocotb.test()
async def standby_long(dut):
    """A 1000-cycle standby through the register, with the reference stopped
    for 1 us inside it."""
    await standby_cycle(Bench(dut), dut, 1000, by_register=True)


# ------------------------------------------------------------------------------
# Loss of lock
# ------------------------------------------------------------------------------

@cocotb.test()
async def reference_loss(dut):
    """ref_clk stops for 1 us while locked: lol within four div_clk cycles,
    relock on the stored codes when it returns."""
    bench = Bench(dut)
    band, fine = await locked_by_preset(bench)
    await bench.cycles(10)
    stop_cycles = int(round(1e-6 * bench.params.fref_hz))
    bench.stop_reference(stop_cycles)
    await bench.cycles(1)
    missing = bench.ref_rises[-1] + bench.period_ps

    timeout = Timer(int(20 * bench.period_ps), "ps")
    fired = await First(RisingEdge(dut.lol), timeout)
    check(fired is not timeout, "lol did not rise")
    raised = get_sim_time("ps")
    await Timer(1, "ps")
    check(int(dut.lock.value) == 0, "lock not cleared with lol")
    edges = [t for t in bench.div_rises if missing < t <= raised]
    dut._log.info("lol %.0f ps after the missing edge, %d div_clk edges",
                  raised - missing, len(edges))
    check(len(edges) <= 4, f"lol after {len(edges)} div_clk cycles")

    first = len(bench.records)
    await bench.cycles(stop_cycles + 2)
    record = await bench.until(lambda record: record.lock, RELOCK_LIMIT, "relock")
    records = bench.since(first)
    check(not any(in_state(r, "search", "acquire") for r in records), "search after reference loss")
    check(not record.lol, "lol not cleared by the relock")
    dut._log.info("relock %d cycles after the reference returned", record.n - first - stop_cycles)


async def harmonic(dut, fref_hz, multiple, expected_count):
    bench = Bench(dut, fref_hz)
    await bench.start()
    params = Params.nominal(fref_hz)
    f_ring = multiple * fref_hz
    band = best_band(params, f_ring)
    await bench.preset(band, int(round(ideal_fine(params, band, f_ring))), track=True)
    start = await bench.until_state("track", 40)
    record = await bench.until(lambda record: record.lol, 3 * (LOCK_WINDOW + 2) + 8,
                               "lol on a harmonic")
    check(not any(r.lock for r in bench.since(start.n)), "lock on a harmonic")
    count = await bench.read("count")
    check(count == expected_count, f"window count {count}, expected {expected_count}")
    dut._log.info("ring at %d x fref: lol %d cycles into tracking, count %d",
                  multiple, record.n - start.n, count)
    await bench.until_state("search", 4)
    record = await bench.until(lambda record: record.lock, COLD_START_LIMIT, "lock after search")
    check(not record.lol, "lol not cleared by the relock")
    check(abs(record.band - best_band(params, 8 * fref_hz)) <= 1,
          f"relocked at band {record.band}")


@cocotb.test()
async def harmonic_ninth(dut):
    """A ring injection-locked at 9 x fref (72 per 64) raises lol and searches again."""
    await harmonic(dut, 75e6, 9, 72)


@cocotb.test()
async def harmonic_seventh(dut):
    """A ring injection-locked at 7 x fref (56 per 64) raises lol and searches again."""
    await harmonic(dut, 100e6, 7, 56)
