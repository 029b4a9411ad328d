# ------------------------------------------------------------------------------
# test_inlock.py  edge count and decision sign of the in-lock run
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches.inlock import (cycle_counts, judge_signs,
                            sign_bound, trace_decisions)
from model.sokil_model import Params

PS = 1e-12
T_REF = 10e-9
T_OUT = T_REF / 8


def ring(counts, start=1e-9, jitter=0.0):
    """Pulses one reference period apart and count[k] evenly spaced edges in
    cycle k, the first of each cycle jitter after its pulse."""
    pulses = start + T_REF * np.arange(len(counts) + 1)
    edges = []
    for pulse, count in zip(pulses, counts):
        edges += list(pulse + jitter + np.arange(count) * T_REF / count)
    edges.append(pulses[-1] + jitter)
    return np.array(edges), pulses


# ------------------------------------------------------------------------------
# cycle_counts
# ------------------------------------------------------------------------------

def test_counts_locked_ring():
    edges, pulses = ring([8] * 6)
    counts = cycle_counts(edges, pulses, T_OUT / 2, pulses[-1] + T_OUT)
    np.testing.assert_array_equal(counts, [8] * 6)


@pytest.mark.parametrize("first, second", [(7, 9), (9, 7)])
def test_counts_unequal_cycles_either_order(first, second):
    edges, pulses = ring([8, first, second, 8])
    counts = cycle_counts(edges, pulses, T_OUT / 2, pulses[-1] + T_OUT)
    np.testing.assert_array_equal(counts, [8, first, second, 8])


@pytest.mark.parametrize("jitter", [-40 * PS, 40 * PS])
def test_counts_edge_beside_the_pulse(jitter):
    # A held edge just before or after its pulse stays in its own cycle.
    edges, pulses = ring([8] * 4, jitter=jitter)
    counts = cycle_counts(edges, pulses, T_OUT / 2, pulses[-1] + T_OUT)
    np.testing.assert_array_equal(counts, [8] * 4)


def test_counts_edge_on_the_window_start_belongs_to_it():
    pulses = np.array([0.0, T_REF])
    edges = np.array([T_OUT / 2, T_REF + T_OUT / 2])
    np.testing.assert_array_equal(cycle_counts(edges, pulses, T_OUT / 2, 2 * T_REF), [1])


def test_counts_stopped_ring():
    _, pulses = ring([8] * 3)
    counts = cycle_counts(np.array([]), pulses, T_OUT / 2, pulses[-1] + T_OUT)
    np.testing.assert_array_equal(counts, [0, 0, 0])


@pytest.mark.parametrize("change", [
    lambda e, p, o, r: (e, p[:1], o, r),                     # one pulse
    lambda e, p, o, r: (e[::-1], p, o, r),                   # edges out of order
    lambda e, p, o, r: (e, np.append(p, np.nan), o, r),      # garbled pulse
    lambda e, p, o, r: (e, p, -o, r),                        # negative offset
    lambda e, p, o, r: (e, p, T_REF, r),                     # offset reaches the next pulse
    lambda e, p, o, r: (e, p, o, p[-1]),                     # record ends before the window
    lambda e, p, o, r: (e.reshape(-1, 1), p, o, r),          # not 1-D
])
def test_counts_bad_input_raises(change):
    edges, pulses = ring([8] * 3)
    with pytest.raises(ValueError):
        cycle_counts(*change(edges, pulses, T_OUT / 2, pulses[-1] + T_OUT))


# ------------------------------------------------------------------------------
# judge_signs
# ------------------------------------------------------------------------------

def test_signs_known_answer():
    e = np.array([30, -30, 5, -5, 12, -12]) * PS
    decisions = np.array([1, -1, -1, 1, 1, -1])
    judged, agreed, mask = judge_signs(e, decisions, 10 * PS)
    assert (judged, agreed) == (4, 4)
    np.testing.assert_array_equal(mask, [1, 1, 0, 0, 1, 1])


@pytest.mark.parametrize("e, decision", [(30 * PS, -1), (-30 * PS, 1)])
def test_signs_wrong_decision_either_way(e, decision):
    judged, agreed, _ = judge_signs(np.array([e, -e]), np.array([decision, -decision]),
                                    10 * PS)
    assert (judged, agreed) == (2, 0)


@pytest.mark.parametrize("e", [30 * PS, -30 * PS])
def test_signs_missing_decision_disagrees(e):
    judged, agreed, _ = judge_signs(np.array([e]), np.array([0]), 10 * PS)
    assert (judged, agreed) == (1, 0)


def test_signs_bound_exclusive():
    judged, agreed, _ = judge_signs(np.array([10 * PS, -10 * PS]), np.array([-1, 1]),
                                    10 * PS)
    assert (judged, agreed) == (0, 0)


@pytest.mark.parametrize("e, decisions, bound", [
    ([], [], 10 * PS),                                  # empty
    ([30 * PS, 30 * PS], [1], 10 * PS),                 # lengths differ
    ([30 * PS], [2], 10 * PS),                          # not a decision
    ([np.nan], [1], 10 * PS),                           # garbled error
    ([30 * PS], [1], 0.0),                              # no bound
    ([30 * PS], [1], np.inf),
])
def test_signs_bad_input_raises(e, decisions, bound):
    with pytest.raises(ValueError):
        judge_signs(np.array(e), np.array(decisions), bound)


def test_sign_bound_from_worst_arbiter():
    params = Params.nominal(100e6, offset_a_s=-2 * PS, offset_b_s=1 * PS, dead_zone_s=1 * PS,
                            beta_late=0.5, beta_early=0.4)
    assert sign_bound(params) == pytest.approx((3 * PS) / 0.4 + 3 * PS)


@pytest.mark.parametrize("offsets", [(-2, 1), (1, -2)])
def test_sign_bound_around_the_detection_balance(offsets):
    # the balance sits at (d - o) / (k beta): 5 ps from arbiter -2 ps, 2 from 1 ps
    params = Params.nominal(100e6, offset_a_s=offsets[0] * PS, offset_b_s=offsets[1] * PS,
                            dead_zone_s=1 * PS, beta_late=0.5, beta_early=0.4,
                            detect_gain=1.5, detect_offset_s=3 * PS)
    assert sign_bound(params) == pytest.approx(6 * PS / (1.5 * 0.4) + 3 * PS)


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


@pytest.mark.parametrize("e, decision", [(-200 * PS, 0), (400 * PS, -1)])
def test_signs_outside_reach_not_judged(e, decision):
    judged, agreed, mask = judge_signs(np.array([e, 30 * PS]), np.array([decision, 1]),
                                       10 * PS, (-180 * PS, 300 * PS))
    assert (judged, agreed) == (1, 1)
    np.testing.assert_array_equal(mask, [0, 1])


@pytest.mark.parametrize("reach", [(-5 * PS, 300 * PS), (-180 * PS, 5 * PS), (np.nan, 1.0)])
def test_signs_reach_inside_bound_raises(reach):
    with pytest.raises(ValueError):
        judge_signs(np.array([30 * PS]), np.array([1]), 10 * PS, reach)
