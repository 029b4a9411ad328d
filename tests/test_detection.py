# ------------------------------------------------------------------------------
# test_detection.py  first tap edge after a pulse: fit and model
# ------------------------------------------------------------------------------

import pytest

from model import fit
from model.sokil_model import Params, Plant

PS = 1e-12


def quiet(**changes):
    return Params.nominal(100e6, jitter_s=0.0, arbiter_noise_s=0.0, offset_a_s=0.0,
                          offset_b_s=0.0, neutral_s=0.0, **changes)


def decision_at(params, late_ps):
    plant = Plant(params, 3, 40, phase=late_ps * PS / params.period(3, 40) * 360)
    return plant.cycle(3, 40, 1, 1).decision


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_detection_line_from_pulses_near_lock(order):
    # tap = 1.3 shift - 4 ps, free-running 0.5 ps; the far pulse bends away
    points = [(shift * PS, (1.3 * shift - 4.0) * PS) for shift in (-30.0, -20.0, 15.0)]
    points.append((-70.0 * PS, -110.0 * PS))
    result = fit.fit_detection(points[::order], 0.5 * PS)
    assert result["detect_gain"] == pytest.approx(1.3, abs=1e-6)
    assert result["detect_offset_s"] == pytest.approx(-4.5 * PS, abs=1e-15)


def test_detection_needs_both_signs_near_lock():
    points = [(-30 * PS, -40 * PS), (-20 * PS, -28 * PS), (60 * PS, 70 * PS)]
    with pytest.raises(ValueError, match="both signs"):
        fit.fit_detection(points, 0.0)


def test_detection_needs_spread_pulses():
    points = [(-3 * PS, -4 * PS), (5 * PS, 6 * PS)]
    with pytest.raises(ValueError, match="span"):
        fit.fit_detection(points, 0.0)


def test_detection_gain_far_from_one_fails():
    points = [(-20 * PS, 60 * PS), (15 * PS, -40 * PS)]
    with pytest.raises(ValueError, match="gain"):
        fit.fit_detection(points, 0.0)


def test_detection_fails_on_a_garbled_point():
    with pytest.raises(ValueError):
        fit.fit_detection([(-20 * PS, float("nan")), (15 * PS, 18 * PS)], 0.0)
    with pytest.raises(ValueError):
        fit.fit_detection([(-20 * PS,), (15 * PS, 18 * PS)], 0.0)


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def test_detection_offset_beyond_the_pull_reads_the_other_way():
    assert decision_at(quiet(), 20.0) == 1
    assert decision_at(quiet(detect_offset_s=20 * PS), 20.0) == -1
    assert decision_at(quiet(detect_offset_s=20 * PS), -20.0) == -1


def test_detection_gain_scales_the_pull_against_the_offset():
    assert decision_at(quiet(detect_offset_s=20 * PS, detect_gain=2.0), 20.0) == 1


def test_detection_gain_out_of_range_fails():
    with pytest.raises(ValueError, match="detect_gain"):
        quiet(detect_gain=0.1)


# ------------------------------------------------------------------------------
# Request edges
# ------------------------------------------------------------------------------

def test_request_takes_the_later_input_of_each_pair():
    from benches.measure import request_edges
    rises = [100 * PS, 900 * PS]
    falls = [104 * PS, 895 * PS, 2000 * PS]
    assert list(request_edges(rises, falls, 50 * PS)) == pytest.approx([104 * PS, 900 * PS])
    assert list(request_edges(rises, falls, 3 * PS)) == pytest.approx([])
