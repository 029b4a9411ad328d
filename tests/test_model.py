# ------------------------------------------------------------------------------
# test_model.py  known-answer tests of the cycle model and its fit
# ------------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from benches import fit as fit_bench
from model import figures, fit, loop
from model.ftl import Ftl
from model.sokil_model import RATIO, Params, Plant, correction, held_error

PS = 1e-12


def quiet(fref_hz=100e6, **changes):
    """Nominal parameters without noise."""
    return Params.nominal(fref_hz, jitter_s=0.0, arbiter_noise_s=0.0, **changes)


def exact_reference(params, band, fine, drift):
    """Reference period that leaves the ring drift late a cycle at these codes."""
    return RATIO * params.period(band, fine) - drift


# ------------------------------------------------------------------------------
# Plant
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("beta", [0.3, 0.5, 0.8])
def test_linear_error_is_drift_over_beta(beta):
    params = quiet(beta_late=beta, beta_early=beta)
    drift = 6 * PS
    t_ref = exact_reference(params, 3, 40, drift)
    plant = Plant(params, 3, 40)
    for _ in range(200):
        sample = plant.cycle(3, 40, 1, 1, t_ref=t_ref)
    assert sample.e == pytest.approx(drift / beta, rel=1e-3)


def test_correction_is_linear_near_lock_and_turns_at_a_quarter():
    period = 1250 * PS
    assert correction(5 * PS, period, 0.6, 0.6, 6) == pytest.approx(3 * PS, rel=1e-6)
    assert correction(-5 * PS, period, 0.6, 0.4, 6) == pytest.approx(-2 * PS, rel=1e-6)
    assert correction(period / 4 - 1 * PS, period, 0.6, 0.6, 6) > 0
    assert correction(period / 4 + 1 * PS, period, 0.6, 0.6, 6) < 0
    assert correction(period / 2, period, 0.6, 0.6, 6) == pytest.approx(0, abs=1e-18)


def test_drift_beyond_the_largest_correction_slips_to_the_other_crossing():
    params = quiet()
    period = params.period(3, 40)
    largest = max(correction(x * period / 4, period, 0.71, 0.71, 6) for x in np.linspace(0, 1, 200))
    plant = Plant(params, 3, 40)
    t_ref = exact_reference(params, 3, 40, 1.2 * largest)
    held = [plant.cycle(3, 40, 1, 1, t_ref=t_ref).rising for _ in range(40)]
    assert held[0] and not all(held)


def test_start_beyond_a_quarter_locks_on_the_falling_crossing():
    params = quiet()
    period = params.period(3, 40)
    plant = Plant(params, 3, 40, phase=150.0)
    t_ref = exact_reference(params, 3, 40, 0.0)
    for _ in range(60):
        sample = plant.cycle(3, 40, 1, 1, t_ref=t_ref)
    error, rising = held_error(sample.e, period)
    assert not rising
    assert sample.level == 0
    assert abs(error) < 10 * PS


@pytest.mark.parametrize("phase, level", [(0.0, 1), (180.0, 0)])
def test_late_ring_reads_late_on_either_crossing(phase, level):
    params = quiet(offset_a_s=0.0, offset_b_s=0.0)
    plant = Plant(params, 3, 40, phase=phase + 20 * PS / params.period(3, 40) * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert sample.level == level
    assert sample.decision == 1


def test_early_ring_reads_early():
    params = quiet(offset_a_s=0.0, offset_b_s=0.0)
    plant = Plant(params, 3, 40, phase=-20 * PS / params.period(3, 40) * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert (sample.early_a, sample.late_a, sample.level) == (1, 0, 1)
    assert sample.decision == -1


def test_dead_zone_gives_no_decision():
    params = quiet(offset_a_s=0.0, offset_b_s=0.0, dead_zone_s=2 * PS, neutral_s=0.0)
    plant = Plant(params, 3, 40, phase=1 * PS / params.period(3, 40) * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert (sample.early_a, sample.late_a, sample.early_b, sample.late_b) == (0, 0, 0, 0)
    assert sample.decision == 0


def test_capture_follows_the_ring_tap_edge_however_late():
    params = quiet(offset_a_s=3 * PS, offset_b_s=-3 * PS, beta_late=0.3, beta_early=0.3)
    period = params.period(3, 40)
    plant = Plant(params, 3, 40, phase=280 * PS / period * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert sample.level == 1
    assert sample.decision == 1


def test_edge_before_the_arming_is_read_on_the_opposite_crossing():
    params = quiet(offset_a_s=3 * PS, offset_b_s=-3 * PS, early_reach_s=250 * PS,
                   arm_s=250 * PS)
    period = params.period(3, 40)
    plant = Plant(params, 3, 40, phase=-200 * PS / period * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert (sample.early_a, sample.late_a, sample.level) == (0, 0, 0)
    assert sample.decision == -1


def test_capture_past_half_a_period_reads_the_opposite_crossing():
    params = quiet(samp_after_tap_s=700 * PS, offset_b_s=10 * PS, arbiter_tau_s=400 * PS)
    period = params.period(3, 40)
    assert params.samp_after_tap_s > period / 2
    plant = Plant(params, 3, 40, phase=20 * PS / period * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert (sample.early_a, sample.late_a, sample.early_b, sample.late_b) == (0, 0, 0, 1)
    assert sample.level == 0


def test_dead_zone_widens_as_the_capture_comes_sooner():
    params = quiet(offset_a_s=0.0, offset_b_s=0.0, dead_zone_s=1 * PS, neutral_s=0.0,
                   beta_late=0.5, beta_early=0.5, arbiter_tau_s=30 * PS)
    period = params.period(3, 40)
    phase = 4 * PS / period * 360
    assert Plant(params, 3, 40, phase=phase).cycle(3, 40, 1, 1).decision == 1
    sooner = params.replace(capture_error_s=-60 * PS)
    assert Plant(sooner, 3, 40, phase=phase).cycle(3, 40, 1, 1).decision == 0


def test_ring_cycles_add_up_to_the_ratio_in_lock():
    params = quiet()
    plant = Plant(params, 3, 40, phase=30.0)
    t_ref = exact_reference(params, 3, 40, 0.0)
    total = sum(plant.cycle(3, 40, 1, 1, t_ref=t_ref).ring_cycles for _ in range(100))
    assert total == pytest.approx(100 * RATIO, abs=0.5)


def test_release_by_the_first_pulse_starts_aligned():
    params = quiet(restart_s=0.0)
    plant = Plant(params, 3, 40, phase=90.0)
    assert plant.cycle(3, 40, 1, 0).running is False
    assert plant.cycle(3, 40, 1, 1).e == 0.0


def test_params_round_trip(tmp_path):
    params = Params.nominal(75e6, beta_late=0.5)
    path = tmp_path / "params.json"
    params.save(path)
    assert Params.load(path) == params


def test_params_with_a_missing_field_fail(tmp_path):
    data = json.loads(Params.nominal(75e6).to_json())
    del data["offset_a_s"]
    path = tmp_path / "params.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="offset_a_s"):
        Params.load(path)


# ------------------------------------------------------------------------------
# Frequency-tracking reference
# ------------------------------------------------------------------------------

def test_ftl_acquires_one_lsb_a_cycle_and_holds_without_a_decision():
    ftl = Ftl()
    ftl.load(20)
    assert [ftl.step(1) for _ in range(3)] == [21, 22, 23]
    assert ftl.step(0) == 23
    assert ftl.step(-1) == 22


def test_ftl_quiet_acquisition_hands_over_at_the_code_in_force():
    ftl = Ftl()
    ftl.load(20)
    ftl.step(1)
    for _ in range(15):
        assert ftl.step(0) == 21
    assert not ftl.tracking
    ftl.step(0)
    assert ftl.tracking
    assert ftl.acc == 21 << ftl.frac_bits
    assert ftl.step(1) == 21


def test_ftl_quiet_count_restarts_at_a_decision():
    ftl = Ftl()
    ftl.load(40)
    for _ in range(15):
        ftl.step(0)
    ftl.step(-1)
    for _ in range(15):
        ftl.step(0)
    assert not ftl.tracking
    assert ftl.fine == 39


def test_ftl_tracking_moves_one_lsb_in_sixteen_decisions():
    ftl = Ftl()
    ftl.load(30)
    for decision in (1, -1, 1, -1, 1):
        ftl.step(decision)
    assert ftl.tracking
    start = ftl.fine
    codes = [ftl.step(1 if index % 2 else -1) for index in range(20)]
    codes += [ftl.step(1) for _ in range(32)]
    assert max(np.diff([start, *codes])) <= 1
    assert codes[-1] - start == pytest.approx(2, abs=1)
    assert not ftl.geared


def test_ftl_gear_engages_after_a_run_and_backs_off_at_the_reversal():
    ftl = Ftl()
    ftl.load(20, tracking=True)
    codes = [ftl.step(1) for _ in range(ftl.gear_run)]
    assert ftl.geared
    assert codes[-1] - 20 == pytest.approx(ftl.gear_run / 16, abs=1)
    acc = ftl.acc
    codes += [ftl.step(1) for _ in range(10)]
    assert ftl.acc - acc == 10 << ftl.frac_bits
    assert max(np.diff(codes)) <= 1
    acc = ftl.acc
    ftl.step(-1)
    assert ftl.acc == acc - (ftl.backoff << ftl.frac_bits)
    assert not ftl.geared
    acc = ftl.acc
    ftl.step(-1)
    assert ftl.acc == acc - 1


def test_ftl_gear_stops_at_both_rails():
    for preset, decision, rail in ((50, 1, 63), (13, -1, 0)):
        ftl = Ftl()
        ftl.load(preset, tracking=True)
        codes = [ftl.step(decision) for _ in range(ftl.gear_run + 40)]
        assert codes[-1] == rail and ftl.rail
        assert ftl.acc == (rail << ftl.frac_bits)
        assert min(codes) >= 0 and max(codes) <= 63


def test_ftl_without_gear_keeps_the_fine_rate():
    ftl = Ftl(gear_run=0)
    ftl.load(20, tracking=True)
    codes = [ftl.step(1) for _ in range(96)]
    assert codes[-1] - 20 == pytest.approx(6, abs=1)


def test_ftl_reference_matches_the_rtl(tmp_path):
    from model import rtl_sim
    tests = rtl_sim.run("sokil_ftl", [rtl_sim.RTL / "sokil_ftl.sv"], "model.cocotb_ftl",
                        tmp_path / "ftl", settings={"cycles": 3000, "seed": 7})
    assert tests == 1


def test_fitted_params_follow_the_printout():
    values = {"fit_band": 2, "fit_f_fine32_mhz": 790.186, "fit_fine_lsb_pct": 0.0930854,
              "fit_fine_span_pct": 6.05307, "fit_band_step_pct": 2.94777,
              "fit_beta_late": 0.35, "fit_beta_early": 0.49, "fit_neutral_ps": 17.3,
              "fit_offset_a_ps": -2.7, "fit_offset_b_ps": -3.3, "fit_detect_gain": 1.18,
              "fit_detect_offset_ps": -4.4, "fit_dead_zone_ps": 2.1, "fit_arbiter_tau_ps": 45.2,
              "fit_tap_delay_ps": 319.3, "fit_arm_ps": 173.9, "fit_samp_after_tap_ps": 397.1,
              "fit_early_reach_ps": 136.9}
    params = figures.fitted_params(values, 100e6)
    summary = fit.fit_summary(params, 2)
    for name in ("fit_f_fine32_mhz", "fit_fine_lsb_pct", "fit_fine_span_pct",
                 "fit_band_step_pct", "fit_beta_late", "fit_detect_offset_ps"):
        assert summary[name] == pytest.approx(values[name], rel=1e-6)
    with pytest.raises(ValueError, match="fit_arm_ps"):
        figures.fitted_params({k: v for k, v in values.items() if k != "fit_arm_ps"}, 100e6)


def test_ftl_rails():
    ftl = Ftl()
    ftl.load(1)
    assert [ftl.step(-1) for _ in range(3)] == [0, 0, 0]
    assert ftl.rail


# ------------------------------------------------------------------------------
# Bandwidth measurement
# ------------------------------------------------------------------------------

def test_first_order_loop_bandwidth_within_ten_percent():
    gain = 0.1
    f_sample = 1.0
    cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
    expected = math.acos(cosine) / (2 * math.pi) * f_sample

    def response(f_mod):
        cycles = int(40 / f_mod) + 200
        n = np.arange(cycles)
        drive = np.sin(2 * math.pi * f_mod * n / f_sample)
        output = np.zeros(cycles)
        for index in range(1, cycles):
            output[index] = output[index - 1] + gain * (drive[index - 1] - output[index - 1])
        return figures.fundamental(output[200:], f_mod, f_sample)

    found = figures.corner_frequency(response, 1e-3, 0.4)
    assert found == pytest.approx(expected, rel=0.1)


@pytest.mark.parametrize("fref", [75e6, 100e6])
def test_ftl_bandwidth_near_its_slew_bound(fref):
    params = Params.nominal(fref)
    found = figures.ftl_bandwidth(params, 1.0)
    bound = figures.slew_bound(fref, 1.0)
    assert 0.6 * bound < found < 1.1 * bound


@pytest.mark.parametrize("fref", [75e6, 100e6])
def test_ftl_bandwidth_halved_rate_falls_below(fref):
    params = Params.nominal(fref)
    found = figures.ftl_bandwidth(params, 1.0, ftl=Ftl(frac_bits=5))
    assert found < 0.6 * figures.slew_bound(fref, 1.0)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def synthetic_measurements(params, band=3):
    tuning = [dict(band=b, fine=c, frequency_hz=params.frequency(b, c))
              for b, c in ((band, 0), (band, 32), (band, 63), (band - 1, 32), (band + 1, 32))]
    period = params.period(band, 32)
    injection = []
    for x in (-0.6, -0.1, 0.05, 0.6):
        error = x * period / 4
        g = correction(error - params.neutral_s, period, params.beta_late,
                       params.beta_early, params.taper)
        injection.append(dict(error_s=error, shift_s=-g))
    detector = dict(offset_a_s=params.offset_a_s, offset_b_s=params.offset_b_s,
                    dead_zone_s=params.dead_zone_s)
    timing = dict(tap_delay_s=params.tap_delay_s, arm_s=params.arm_s,
                  samp_after_tap_s=params.samp_after_tap_s,
                  early_reach_s=params.early_reach_s, beyond_reach=params.beyond_reach)
    return tuning, injection, detector, timing


def test_fit_recovers_the_parameters_it_was_given():
    truth = Params.nominal(100e6, beta_late=0.55, beta_early=0.65, neutral_s=15 * PS)
    fitted = fit.fit_params(100e6, *synthetic_measurements(truth))
    assert fitted.beta_late == pytest.approx(0.55, rel=0.01)
    assert fitted.beta_early == pytest.approx(0.65, rel=0.01)
    assert fitted.neutral_s == pytest.approx(15 * PS, abs=0.2 * PS)
    assert np.allclose(fitted.fine_rel, truth.fine_rel, rtol=1e-4)
    assert np.allclose(fitted.band_hz[2:5], truth.band_hz[2:5], rtol=1e-6)


def test_fit_fails_on_a_garbled_tuning_point():
    tuning, injection, detector, timing = synthetic_measurements(Params.nominal(100e6))
    tuning[1]["frequency_hz"] = float("nan")
    with pytest.raises(ValueError, match="frequency_hz"):
        fit.fit_params(100e6, tuning, injection, detector, timing)


def test_fit_fails_on_too_few_injection_points():
    tuning, injection, detector, timing = synthetic_measurements(Params.nominal(100e6))
    with pytest.raises(ValueError, match="at least 3"):
        fit.fit_params(100e6, tuning, injection[:2], detector, timing)


def test_fit_fails_on_a_missing_detector_figure():
    tuning, injection, detector, timing = synthetic_measurements(Params.nominal(100e6))
    del detector["dead_zone_s"]
    with pytest.raises(ValueError, match="dead_zone_s"):
        fit.fit_params(100e6, tuning, injection, detector, timing)


def test_arbiter_sweep_gives_offset_and_dead_zone():
    offset, dead_zone = 2 * PS, 1 * PS
    sweep = []
    for lag in np.arange(-8, 8.01, 0.25) * PS:
        gap = lag + offset
        sweep.append(dict(lag_s=lag, early=int(gap < -dead_zone), late=int(gap > dead_zone)))
    found = fit.fit_arbiter(sweep)
    assert found["offset_s"] == pytest.approx(offset, abs=0.2 * PS)
    assert found["dead_zone_s"] == pytest.approx(dead_zone, abs=0.2 * PS)


def test_arbiter_sweep_with_interleaved_grants_fails():
    sweep = [dict(lag_s=k * PS, early=int(k % 2 == 0), late=int(k % 2 == 1)) for k in range(-4, 5)]
    with pytest.raises(ValueError, match="interleave|ordered"):
        fit.fit_arbiter(sweep)


def test_arm_sweep_gives_the_earliest_edge_that_fires():
    sweep = [dict(after_centre_s=d * PS, fired=int(d >= 160)) for d in range(100, 300, 10)]
    assert fit.fit_arm(sweep) == pytest.approx(155 * PS)


def test_arm_sweep_that_fires_everywhere_fails():
    sweep = [dict(after_centre_s=d * PS, fired=1) for d in range(100, 300, 10)]
    with pytest.raises(ValueError, match="bracket"):
        fit.fit_arm(sweep)


def test_loop_settles_from_two_lsb_at_nominal():
    params = Params.nominal(100e6)
    band, code = loop.target_codes(params, RATIO * params.fref_hz)
    trace = loop.run(params, band, int(round(code)) + 2, 400)
    assert trace.tracking[-1]
    assert loop.settle_cycle(trace) is not None


@pytest.mark.parametrize("step", [0.01, -0.01])
def test_reference_step_slips_only_on_a_weak_injection(step):
    weak = figures.reference_step(Params.nominal(100e6, beta_late=0.3, beta_early=0.3), step)
    strong = figures.reference_step(Params.nominal(100e6, beta_late=0.8, beta_early=0.8), step)
    assert weak["slipped"] and weak["slips"] >= 1
    assert not strong["slipped"] and strong["slips"] == 0
    assert strong["peak_ps"] < weak["peak_ps"]


# ------------------------------------------------------------------------------
# Bench helpers
# ------------------------------------------------------------------------------

def test_planned_shifts_meet_their_errors_on_the_guessed_ring():
    from benches import fit as bench
    t_ref = 10e-9 + 3 * PS
    probe = {"edge0": 2.5e-9 + 15 * PS, "period": 1250 * PS, "delay": 0.4e-9}
    shifts, planned = bench.plan_shifts(probe, t_ref)
    moved = 0.0
    for index, (shift, error) in enumerate(zip(shifts, planned)):
        pulse = (bench.FIRST_PULSE_EDGE + 0.5 + index) * t_ref + probe["delay"] + shift
        cycles = round((pulse - probe["edge0"] - moved) / probe["period"])
        edge = probe["edge0"] + cycles * probe["period"] + moved
        assert edge - pulse == pytest.approx(error, abs=1e-15)
        moved -= bench.GUESS_BETA * (error - bench.GUESS_NEUTRAL)


def test_split_lags_halve_each_step_where_a_grant_changes():
    from benches import fit as bench
    rows = [{"lag_s": lag * PS, "a": grant} for lag, grant in
            ((-4, (1, 0)), (-2, (1, 0)), (0, (0, 0)), (1.75, (0, 0)), (2, (0, 1)), (4, (0, 1)))]
    lags = np.array(bench.split_lags(rows, "a")) / PS
    assert np.allclose(lags, [-1.0])


def test_bisection_leaves_each_grant_change_within_a_fine_step():
    from benches import fit as bench
    edges = (-0.6 * PS, 3.1 * PS)

    def read(lag):
        return (1, 0) if lag < edges[0] else (0, 1) if lag > edges[1] else (0, 0)

    rows = [{"lag_s": lag, "a": read(lag)} for lag in bench.LAG_COARSE]
    for _ in range(bench.BISECT_ROUNDS):
        lags = bench.split_lags(rows, "a")
        if not lags:
            break
        rows += [{"lag_s": lag, "a": read(lag)} for lag in lags]
    assert not bench.split_lags(rows, "a")
    found = fit.fit_arbiter([{"lag_s": row["lag_s"], "early": row["a"][0], "late": row["a"][1]}
                             for row in rows])
    assert found["offset_s"] == pytest.approx(-(edges[0] + edges[1]) / 2,
                                              abs=bench.LAG_FINE_STEP / 2)
    assert found["dead_zone_s"] == pytest.approx((edges[1] - edges[0]) / 2,
                                                 abs=bench.LAG_FINE_STEP / 2)


def test_split_arm_closes_the_bracket_on_the_arming_grid():
    from benches import fit as bench
    arm = 143 * PS
    rows = [{"shift_s": shift, "fired": int(shift < arm)} for shift in bench.ARM_COARSE]
    for _ in range(bench.BISECT_ROUNDS):
        shifts = bench.split_arm(rows)
        if not shifts.size:
            break
        rows += [{"shift_s": shift, "fired": int(shift < arm)} for shift in shifts]
    fired = max(row["shift_s"] for row in rows if row["fired"])
    missed = min(row["shift_s"] for row in rows if not row["fired"])
    assert fired < arm < missed
    assert missed - fired == pytest.approx(bench.ARM_STEP)


def test_metastability_time_constant_from_grant_times():
    from benches import fit as bench
    tau = 35 * PS
    gaps = np.array([-8, -4, -2, -0.01, 2, 4, 8]) * PS
    rows = [{"resolve_s": [None, 100 * PS - tau * math.log(gap / PS)] if gap > 0 else
             [100 * PS - tau * math.log(-gap / PS) if gap < -PS else None, None]}
            for gap in gaps]
    found, _ = bench.metastability(rows, gaps)
    assert found == pytest.approx(tau, rel=1e-6)


def linear(beta):
    return lambda error: beta * error


def test_early_reach_lies_between_the_last_miss_and_the_first_read_edge():
    points = [dict(error_s=e * PS, decision=d) for e, d in
              ((-200, 1), (-150, 0), (-100, -1), (-60, -1), (5, 0), (80, 1))]
    offset, reach, bounded, beyond = fit.fit_decisions(points, 20 * PS, linear(0.5))
    assert offset is None
    assert bounded
    assert reach == pytest.approx(145 * PS)
    assert beyond == 0


def test_late_reads_near_lock_move_the_offset_out():
    points = [dict(error_s=e * PS, decision=d) for e, d in
              ((-200, -1), (-60, 1), (-40, 1), (40, 1), (120, 1))]
    offset, reach, bounded, _ = fit.fit_decisions(points, 0.0, linear(0.5))
    assert offset == pytest.approx(0.5 * 130 * PS)
    assert reach == pytest.approx(200 * PS)
    assert not bounded


def test_decisions_with_a_miss_between_read_edges_fail():
    points = [dict(error_s=e * PS, decision=d) for e, d in ((-200, -1), (-150, 1), (-100, -1))]
    with pytest.raises(ValueError, match="missed between"):
        fit.fit_decisions(points, 0.0, linear(0.5))


def test_armed_edge_before_the_pulse_reach_reads_the_offset():
    params = quiet(offset_a_s=2 * PS, early_reach_s=100 * PS, neutral_s=0.0, arm_s=50 * PS)
    plant = Plant(params, 3, 40, phase=-150 * PS / params.period(3, 40) * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert sample.level == 1
    assert sample.decision == 1
    assert sample.g < 0


def test_edge_beyond_the_reach_reads_as_the_fit_found():
    params = quiet(offset_a_s=-2 * PS, early_reach_s=100 * PS, neutral_s=0.0, beyond_reach=1.0)
    plant = Plant(params, 3, 40, phase=-150 * PS / params.period(3, 40) * 360)
    assert plant.cycle(3, 40, 1, 1).decision == 1


def test_unarmed_edge_before_the_pulse_reach_reads_the_missed_correction():
    params = quiet(offset_b_s=2 * PS, early_reach_s=100 * PS, neutral_s=0.0, arm_s=160 * PS)
    plant = Plant(params, 3, 40, phase=-150 * PS / params.period(3, 40) * 360)
    sample = plant.cycle(3, 40, 1, 1)
    assert sample.level == 0
    assert (sample.early_b, sample.late_b) == (1, 0)


def _synthetic_tuning(lsb, step, f32_band0):
    """tuning_run stand-in: f = f32(band) * (1 + lsb)^(fine - 32), bands
    step down in frequency by step each."""
    def run(env, name, segments, *args):
        points = [{"band": band, "fine": fine,
                   "frequency_hz": f32_band0 / (1 + step) ** band * (1 + lsb) ** (fine - 32)}
                  for band, fine in segments]
        return points, 1.0
    return run


@pytest.mark.parametrize("target_band, target_code", [(3, 62.0), (5, 2.0)])
def test_fine_run_moves_off_a_code_near_a_rail(monkeypatch, target_band, target_code):
    lsb, step, f32 = 0.001, 0.028, 900e6
    target = f32 / (1 + step) ** target_band * (1 + lsb) ** (target_code - 32)
    monkeypatch.setattr(fit_bench, "tuning_run", _synthetic_tuning(lsb, step, f32))
    env = {"fref": target / 8}
    table = Params.nominal(env["fref"])
    band, code, *_ = fit_bench.fine_runs(env, table, target_band)
    assert band == target_band + (-1 if target_code > 32 else 1)
    assert 12 <= code <= 52


def test_fine_run_keeps_a_code_near_mid_scale(monkeypatch):
    lsb, step, f32 = 0.001, 0.028, 900e6
    target = f32 / (1 + step) ** 4 * (1 + lsb) ** (40 - 32)
    monkeypatch.setattr(fit_bench, "tuning_run", _synthetic_tuning(lsb, step, f32))
    env = {"fref": target / 8}
    band, code, *_ = fit_bench.fine_runs(env, Params.nominal(env["fref"]), 4)
    assert band == 4
    assert code == pytest.approx(40.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Fit tops
# ------------------------------------------------------------------------------

CHAIN = """
.subckt chain in out vdd vss
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ first
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid s2  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ $ stacked
xn3 z   out vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cmid mid vss 2f
cout out vss 3f
.ends chain
"""


def _loads(tmp_path, depth):
    path = tmp_path / "chain.spice"
    path.write_text(CHAIN)
    name, lines = fit_bench.input_loads(fit_bench.subcircuits(path), "chain", {"in"}, depth)
    return name, [line.split() for line in lines]


def test_input_loads_keep_the_first_stage_and_stand_the_next_gates_alone(tmp_path):
    name, lines = _loads(tmp_path, 1)
    assert name == "chain_loads"
    assert lines[0] == [".subckt", "chain_loads", "in", "out", "vdd", "vss"]
    devices = {words[0]: words[1:5] for words in lines[1:-1]}
    assert devices == {"xn1": ["mid", "in", "vss", "vss"], "xp1": ["mid", "in", "vdd", "vdd"],
                       "cmid": ["mid", "vss", "2f"], "xn2": ["vss", "mid", "vss", "vss"]}
    xn2 = next(words for words in lines if words[0] == "xn2")
    assert xn2[5:] == ["sky130_fd_pr__nfet_01v8", "w=1", "l=0.15", "ad=0.29", "as=0.29",
                       "pd=2.58", "ps=2.58"]


def test_input_loads_at_depth_zero_hold_only_the_input_gates(tmp_path):
    _, lines = _loads(tmp_path, 0)
    devices = {words[0]: words[1:5] for words in lines[1:-1]}
    assert devices == {"xn1": ["vss", "in", "vss", "vss"], "xp1": ["vdd", "in", "vdd", "vdd"]}


def test_input_loads_stop_on_an_input_without_a_gate(tmp_path):
    path = tmp_path / "chain.spice"
    wired = CHAIN.replace("mid in  ", "mid in_gate ")
    path.write_text(wired.replace("cmid", "rin in in_gate 10\ncmid"))
    with pytest.raises(fit_bench.BenchError, match="gated directly by in"):
        fit_bench.input_loads(fit_bench.subcircuits(path), "chain", {"in"}, 1)


@pytest.mark.parametrize("detector", [True, False])
def test_fit_top_changes_only_the_divider_and_the_detector(tmp_path, detector):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join((fit_bench.ROOT / "cells" / f"{cell}.spice").read_text()
                                 for cell in ("detector", "div8")))
    path, name = fit_bench.fit_top({"netlist": netlist, "work": tmp_path}, detector)
    cells = fit_bench.subcircuits(path)
    assert name == ("sokil_fit" if detector else "sokil_ring")
    ports, statements = fit_bench.subcircuits(fit_bench.TOP)["sokil"]
    fitted_ports, fitted = cells[name]
    assert fitted_ports == ports
    cell_of = {"xdet": "detector" if detector else "detector_loads", "xdiv": "div8_loads"}
    for original, line in zip(statements, fitted, strict=True):
        words, new = original.split(), line.split()
        if words[0] in cell_of:
            assert new == words[:-1] + [cell_of[words[0]]]
        else:
            assert new == words
    assert ("detector_loads" in cells) is not detector
    gates = [line.split() for line in cells["div8_loads"][1]]
    assert gates and all(words[2] == "clk" and words[1] == words[3] == words[4]
                         for words in gates)
