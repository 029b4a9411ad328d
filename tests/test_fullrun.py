# ------------------------------------------------------------------------------
# test_fullrun.py  wakes, neutral steps and the step of the full run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import spice
from benches.fullrun import (RunError, Stimulus, aim_delay, check_wake, fit_neutral,
                            predict_edges, pulse_response, relock_count, trace_decisions,
                            worse_wake)
from model.sokil_model import Params

PS = 1e-12
T_REF = 10e-9
T_OUT = T_REF / 8


# ------------------------------------------------------------------------------
# trace_decisions
# ------------------------------------------------------------------------------

def trace(rows):
    columns = ["time_ns", "early_a", "late_a", "early_b", "late_b", "level", "state", "fine"]
    return {name: [row[k] for row in rows] for k, name in enumerate(columns)}


def test_decisions_read_by_level():
    rows = [(5.0, 0, 1, 1, 0, 1, 5, 32),       # A reads late
            (15.0, 0, 1, 1, 0, 0, 5, 33),      # B reads early
            (25.0, 1, 1, 0, 0, 1, 5, 33)]      # both grants, no decision
    decisions, states, index = trace_decisions(trace(rows), np.array([1, 11, 21]) * 1e-9,
                                               T_REF)
    np.testing.assert_array_equal(decisions, [1, -1, 0])
    np.testing.assert_array_equal(index, [0, 1, 2])


def test_decisions_missing_row_raises():
    rows = [(5.0, 0, 1, 1, 0, 1, 5, 32)]
    with pytest.raises(ValueError):
        trace_decisions(trace(rows), np.array([1, 11]) * 1e-9, T_REF)


# ------------------------------------------------------------------------------
# Neutral point
# ------------------------------------------------------------------------------

def injected(pre, c, late, early):
    """t_post - tp of each pulse from t_pre - tp by the piecewise injection."""
    x = np.asarray(pre) - c
    return c + x - np.where(x > 0, late, early) * x


def stepped(c, late, early, steps, cycles=3, balance=-6 * PS):
    """t_pre - tp and t_post - tp of a window at balance and of reference
    steps that each put the error at c + step and then decay."""
    pre = [c + balance + offset for offset in np.array([1, -1, 2, 0, -2, 1, 0, -1, 2, 0]) * PS]
    for step in steps:
        x = step
        for _ in range(cycles):
            pre.append(c + x)
            x -= (late if x > 0 else early) * x
    pre = np.array(pre)
    return pre, injected(pre, c, late, early)


@pytest.mark.parametrize("c, late, early", [(35 * PS, 0.60, 0.70), (29 * PS, 0.44, 0.52),
                                            (-8 * PS, 0.6, 0.35)])
def test_neutral_fit_on_steps_known_answer(c, late, early):
    pre, post = stepped(c, late, early, (45 * PS, -45 * PS))
    post = post + np.random.default_rng(1).normal(0.0, 0.2 * PS, post.size)
    fit = fit_neutral(pre, post)
    assert fit["c"] == pytest.approx(c, abs=0.5 * PS)
    assert fit["beta_late"] == pytest.approx(late, abs=0.03)
    assert fit["beta_early"] == pytest.approx(early, abs=0.03)
    assert 0 < fit["c_error"] < 0.5 * PS


def test_neutral_fit_leaves_far_pulses_out():
    c, late, early = 10 * PS, 0.5, 0.4
    pre, post = stepped(c, late, early, (40 * PS, -40 * PS))
    pre = np.append(pre, c + 200 * PS)
    post = np.append(post, pre[-1])        # a pulse beyond reach that moved nothing
    fit = fit_neutral(pre, post)
    assert not fit["fitted"][-1]
    assert fit["c"] == pytest.approx(c, abs=0.1 * PS)


def test_neutral_fit_needs_both_sides():
    pre, post = stepped(10 * PS, 0.5, 0.5, (45 * PS, 40 * PS), balance=20 * PS)
    with pytest.raises(ValueError):
        fit_neutral(pre, post)


# ------------------------------------------------------------------------------
# Wakes and relock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("counts", [(7, 12), (12, 7)])
def test_worse_wake_either_order(counts):
    assert worse_wake(list(counts)) == 12


@pytest.mark.parametrize("counts", [(None, 7), (7, None), ()])
def test_wake_without_a_count_fails(counts):
    with pytest.raises(RunError):
        worse_wake(list(counts))


@pytest.mark.parametrize("initial, target", [(40.0, 60.0), (-40.0, -60.0), (71.0, 60.0),
                                             (float("nan"), 60.0)])
def test_wake_outside_its_span_fails(initial, target):
    with pytest.raises(RunError):
        check_wake(initial, target)


@pytest.mark.parametrize("initial, target", [(60.0, 60.0), (51.0, 60.0), (-69.0, -60.0)])
def test_wake_inside_its_span_passes(initial, target):
    check_wake(initial, target)


def canned_wake(bad_until, cycles=22, stopped=6):
    """Pulses of one wake, the pin falling at 100 ns: none while the ring is
    stopped, then errors out of lock up to cycle bad_until after the pin's
    fall and in lock from there."""
    deassert = 100e-9
    slots = np.arange(stopped, cycles)
    pulses = deassert + (slots + 0.75) * T_REF
    te = np.where(slots < bad_until, 80 * PS, 5 * PS)
    phase = np.where(slots < bad_until, 60 * PS, 3 * PS)
    return pulses, te, phase, deassert, deassert + cycles * T_REF


def test_relock_counted_from_the_pin():
    pulses, te, phase, deassert, end = canned_wake(bad_until=9)
    assert relock_count(pulses, te, phase, deassert, end, T_REF) == 9


def test_relock_counts_the_stopped_cycles():
    pulses, te, phase, deassert, end = canned_wake(bad_until=0, stopped=6)
    assert relock_count(pulses, te, phase, deassert, end, T_REF) == 6


def test_relock_counts_a_phase_still_moving():
    pulses, te, phase, deassert, end = canned_wake(bad_until=7)
    phase[10 - 6] = 40 * PS                   # te within 25 ps, phase 37 ps off
    assert relock_count(pulses, te, phase, deassert, end, T_REF) == 11


def test_relock_none_without_a_held_stretch():
    pulses, te, phase, deassert, end = canned_wake(bad_until=19)
    assert relock_count(pulses, te, phase, deassert, end, T_REF) is None


# ------------------------------------------------------------------------------
# Aim of a step from the run's state
# ------------------------------------------------------------------------------

def released_ring(release, steady, excess=(0.48e-9, 0.06e-9, 0.018e-9, 0.007e-9), ratio=0.4,
                  count=24):
    """Edges of a ring released at release: a long first period, then
    periods whose excess over steady decays geometrically."""
    periods = list(excess)
    while len(periods) < count:
        periods.append(periods[-1] * ratio)
    return release + 0.3e-9 + np.concatenate(([0.0], np.cumsum(steady + np.array(periods))))


@pytest.mark.parametrize("target", [60.0, -60.0])
def test_wake_aim_from_canned_state(target):
    # The ring was released by the pulse at 583.34 ns and the run pauses at
    # the trough 590 ns, with five edges since. The aim must put the first
    # error, measured as the run measures it, on target.
    steady, c = 1.2515e-9, 35 * PS
    releasing, pulse = 583.34e-9, 593.34e-9
    edges = released_ring(releasing, steady)
    seen = edges[edges < 590e-9]
    predicted = predict_edges(seen, releasing, pulse + T_OUT, steady)
    wanted = c + target / 360 * T_OUT
    delay = aim_delay(predicted, releasing, pulse, wanted, T_REF)
    from benches import measure
    pre, _ = measure.injected_edges(edges, np.array([releasing, pulse + delay]), T_REF)
    degrees = (pre[1] - pulse - delay - c) / T_OUT * 360
    assert degrees == pytest.approx(target, abs=1.0)


def test_step_aim_in_lock_from_canned_state():
    # A ring locked 4 ps late, running 2 ps a cycle slow, paused at the trough
    # after a pulse: the step puts the next pulse's t_pre - tp at +50 ps.
    period = T_OUT + 2 * PS / 8
    pulses = 500e-9 + np.arange(6) * T_REF
    edges = np.concatenate([pulse + 4 * PS + np.arange(8) * period for pulse in pulses])
    previous, pulse = pulses[-2], pulses[-1]
    seen = edges[edges < previous + 0.7 * T_REF]
    predicted = predict_edges(seen, previous, pulse + T_OUT)
    delay = aim_delay(predicted, previous, pulse, 50 * PS, T_REF)
    from benches import measure
    moved = np.concatenate([edges[edges < previous + 0.9 * T_REF],
                            previous + 4 * PS + np.arange(8, 16) * period])
    pre, _ = measure.injected_edges(moved, np.array([previous, pulse + delay]), T_REF)
    assert pre[1] - pulse - delay == pytest.approx(50 * PS, abs=0.05 * PS)


def test_stimulus_phase_steps_and_retune():
    stimulus = Stimulus(1 / T_REF)
    assert stimulus.next_phase(0.0, 0.0) == pytest.approx(T_REF / 4)
    trough = stimulus.next_phase(20e-9, 0.75)
    assert trough == pytest.approx(30e-9)
    stimulus.delay(trough, 100 * PS, trough - 0.2e-9)
    assert stimulus.next_phase(trough, 0.0) == pytest.approx(32.6e-9)
    with pytest.raises(RunError):
        stimulus.delay(trough + 5 * PS, 10 * PS, trough + 1 * PS)
    crest = stimulus.next_phase(40e-9, 0.25)
    stimulus.retune(crest, 1.01, crest - 1e-9)
    later = stimulus.next_phase(crest, 0.0)
    assert stimulus.next_phase(later, 0.0) - later == pytest.approx(T_REF / 1.01)


def test_pause_lines_excused_and_errors_not():
    paused = ("3 : condition met: stop  when time > 1.2e-08\n"
              "doAnalyses: pause requested\n\ntran simulation interrupted\n"
              "simulation interrupted\n")
    assert spice.log_problem(paused, pauses=True) is None
    assert spice.log_problem(paused) is not None
    assert spice.log_problem(paused + "Error: timestep too small\n", pauses=True) is not None


def test_pulse_response_from_the_steps():
    # Steps of -37 and +44 ps of which the first pulse moves 0.85, the rest
    # coming a cycle later.
    pulses = 500e-9 + np.arange(12) * T_REF
    steps = [{"time": 527e-9, "delay": -37 * PS}, {"time": 557e-9, "delay": 44 * PS}]
    for first, step in zip((3, 6), steps):
        pulses[first:] += 0.85 * step["delay"]
        pulses[first + 1:] += 0.15 * step["delay"]
    assert pulse_response(pulses, steps, T_REF) == pytest.approx(0.85, abs=0.01)
    with pytest.raises(RunError):
        pulse_response(pulses, [{"time": 530e-9, "delay": -37 * PS * 3}], T_REF)
