# ------------------------------------------------------------------------------
# test_measure.py  known-answer tests of the measurement code
# ------------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from benches import measure

from benches.measure import (_nearest_edges, band_overlaps, crossings, frequency,
                             lock_verdict, mean_power, pulse_centers, read_wrdata,
                             relock_cycles, settled_window, settling_cycle, spur_dbc,
                             timing_errors)

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def bessel_j(order, x):
    return sum((-1) ** k / (math.factorial(k) * math.factorial(k + order))
               * (x / 2) ** (2 * k + order) for k in range(30))


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# read_wrdata
# ------------------------------------------------------------------------------

HEADER = " time            v(tap0)         i(vdd)         \n"


def test_wrdata_columns_by_name(tmp_path):
    path = write(tmp_path / "run.txt", HEADER
                 + " 0.0e+00  1.0e-01 -1.0e-03 \n"
                 + " 1.0e-10  9.0e-01 -2.0e-03 \n"
                 + " 2.0e-10  1.7e+00 -3.0e-03 \n")
    data = read_wrdata(path)
    assert list(data) == ["time", "v(tap0)", "i(vdd)"]
    np.testing.assert_array_equal(data["time"], [0.0, 1e-10, 2e-10])
    np.testing.assert_array_equal(data["v(tap0)"], [0.1, 0.9, 1.7])
    np.testing.assert_array_equal(data["i(vdd)"], [-1e-3, -2e-3, -3e-3])


def test_wrdata_written_by_ngspice():
    data = read_wrdata(CASES / "rc_pulse.wrdata")
    assert list(data) == ["time", "v(out)", "v(in)", "i(vdd)"]
    np.testing.assert_allclose(data["i(vdd)"], -1.8e-3, rtol=1e-12)

    rise = crossings(data["time"], data["v(in)"], 0.9)
    fall = crossings(data["time"], data["v(in)"], 0.9, rising=False)
    np.testing.assert_allclose(rise, [1.05e-9], atol=1e-15)
    np.testing.assert_allclose(fall, [2.15e-9], atol=1e-15)


def test_wrdata_drops_repeated_time(tmp_path):
    path = write(tmp_path / "repeat.txt", HEADER
                 + " 0.0e+00  0.1 -1e-3\n"
                 + " 1.0e-10  0.5 -1e-3\n"
                 + " 1.0e-10  0.6 -1e-3\n"
                 + " 2.0e-10  0.9 -1e-3\n")
    data = read_wrdata(path)
    np.testing.assert_array_equal(data["time"], [0.0, 1e-10, 2e-10])
    np.testing.assert_array_equal(data["v(tap0)"], [0.1, 0.5, 0.9])


GARBLED = {
    "backwards":   HEADER + "0 0.1 -1e-3\n2e-10 0.5 -1e-3\n1e-10 0.6 -1e-3\n",
    "truncated":   HEADER + "0 0.1 -1e-3\n1e-10 0.5 -1e-3\n2e-10 0.6\n",
    "non_numeric": HEADER + "0 0.1 -1e-3\n1e-10 abc -1e-3\n2e-10 0.6 -1e-3\n",
    "cut_number":  HEADER + "0 0.1 -1e-3\n1e-10 0.5 -1e-3\n2e-10 0.6 -1e-\n",
    "nan":         HEADER + "0 0.1 -1e-3\n1e-10 nan -1e-3\n2e-10 0.6 -1e-3\n",
    "inf":         HEADER + "0 0.1 -1e-3\n1e-10 0.5 inf\n2e-10 0.6 -1e-3\n",
    "empty":       "",
    "blank_header": "   \n0 0.1 -1e-3\n1e-10 0.5 -1e-3\n",
    "no_names":    "0 0.1 -1e-3\n1e-10 0.5 -1e-3\n2e-10 0.6 -1e-3\n",
    "header_only": HEADER,
    "one_point":   HEADER + "0 0.1 -1e-3\n0 0.2 -1e-3\n",
    "few_columns": HEADER + "0 0.1\n1e-10 0.5\n",
    "two_scales":  "time v(a) time v(b)\n0 1 0 2\n1e-10 1 1e-10 2\n",
}


@pytest.mark.parametrize("name", sorted(GARBLED))
def test_wrdata_garbled_raises(tmp_path, name):
    path = write(tmp_path / f"{name}.txt", GARBLED[name])
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_wrdata_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "absent.txt")


def test_wrdata_binary_raises(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(b"time v(a)\n\xff\xfe\x00\x01\n")
    with pytest.raises(ValueError):
        read_wrdata(path)


# ------------------------------------------------------------------------------
# crossings and frequency
# ------------------------------------------------------------------------------

def test_crossings_rising_and_falling():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.5), [0.25, 2.25])
    np.testing.assert_allclose(crossings(t, v, 0.5, rising=False), [1.75, 3.75])


def test_crossings_sample_on_level():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    np.testing.assert_array_equal(crossings(t, v, 0.0), [1.0])
    np.testing.assert_array_equal(crossings(t, v, 0.0, rising=False), [3.0])


def test_crossings_of_sine():
    f = 700e6
    t = np.linspace(0, 5 / f, 5001)
    v = 0.9 + 0.9 * np.sin(2 * np.pi * f * t)
    rise = crossings(t, v, 1.35)
    fall = crossings(t, v, 1.35, rising=False)
    np.testing.assert_allclose(rise, (np.arange(5) + 1 / 12) / f, atol=0.01 * PS)
    np.testing.assert_allclose(fall, (np.arange(5) + 5 / 12) / f, atol=0.01 * PS)


def test_crossings_none_is_empty():
    t = np.arange(4.0)
    assert crossings(t, np.zeros(4), 0.9).size == 0


@pytest.mark.parametrize("t, v, level", [
    ([0, 1, 2], [0, 1], 0.5),
    ([0, 1, 1], [0, 1, 0], 0.5),
    ([0, 2, 1], [0, 1, 0], 0.5),
    ([0, 1, 2], [0, np.nan, 0], 0.5),
    ([0, np.inf, 2], [0, 1, 0], 0.5),
    ([0, 1, 2], [0, 1, 0], np.nan),
    ([0], [0], 0.5),
    ([], [], 0.5),
    (None, [0, 1], 0.5),
])
def test_crossings_bad_input_raises(t, v, level):
    with pytest.raises(ValueError):
        crossings(t, v, level)


def ring_trace(edges, points=100):
    """Sine through the given rising edges. The first and last edges sit on
    the ends of the record and are not crossings."""
    phase = np.arange(edges.size, dtype=float)
    t = np.linspace(edges[0], edges[-1], points * (edges.size - 1) + 1)
    return t, np.sin(2 * np.pi * np.interp(t, edges, phase))


def test_frequency_skips_start():
    start = np.arange(4) * 2.0e-9
    steady = start[-1] + np.arange(1, 12) * (1 / 700e6)
    t, v = ring_trace(np.concatenate((start, steady)))
    assert frequency(t, v, 0.0) == pytest.approx(700e6, rel=1e-6)
    assert frequency(t, v, 0.0, skip_cycles=0) < 680e6


def test_frequency_too_few_cycles_raises():
    t, v = ring_trace(np.arange(9) * 1.4e-9)
    assert frequency(t, v, 0.0, skip_cycles=2) == pytest.approx(1 / 1.4e-9, rel=1e-6)
    with pytest.raises(ValueError):
        frequency(t, v, 0.0, skip_cycles=3)
    with pytest.raises(ValueError):
        frequency(t, v, 0.0, skip_cycles=-1)
    with pytest.raises(ValueError):
        frequency(t, v * 0, 0.5)


# ------------------------------------------------------------------------------
# band_overlaps
# ------------------------------------------------------------------------------

F_LO = np.array([900, 840, 780, 720, 660, 610, 560, 520, 480]) * 1e6


def bands(overlaps):
    f_hi = np.empty_like(F_LO)
    f_hi[0] = 960e6
    f_hi[1:] = F_LO[:-1] * (1 + np.asarray(overlaps) / 100)
    return F_LO, f_hi


@pytest.mark.parametrize("inner, worst", [
    ([2.0, 3.0, 3.5, 4.0, 4.5, 5.0], 2.0),
    ([5.0, 4.5, 4.0, 3.5, 3.0, 2.0], 2.0),
    ([3.0, 4.0, -1.5, 4.5, 5.0, 3.5], -1.5),
])
def test_band_overlaps_worst_counting_pair(inner, worst):
    # bands 0, 1 sit above 800 MHz and bands 7, 8 below 600 MHz, so the
    # smaller overlaps of pairs 0 and 7 must not count
    overlaps = [0.5] + inner + [0.4]
    f_lo, f_hi = bands(overlaps)
    every, least = band_overlaps(f_lo, f_hi, 600e6, 800e6)
    np.testing.assert_allclose(every, overlaps, atol=1e-9)
    assert least == pytest.approx(worst, abs=1e-9)


def test_band_overlaps_one_band_reaching_counts():
    f_lo, f_hi = bands([0.5, 2.0, 3.0, 3.5, 4.0, 4.5, 5.0, 0.4])
    every, least = band_overlaps(f_lo, f_hi, 845e6, 850e6)
    assert least == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("change", ["inverted", "rising", "nowhere", "length", "nan",
                                    "range"])
def test_band_overlaps_bad_input_raises(change):
    f_lo, f_hi = bands([0.5, 2.0, 3.0, 3.5, 4.0, 4.5, 5.0, 0.4])
    f_min, f_max = 600e6, 800e6
    if change == "inverted":
        f_hi[4] = f_lo[4] * 0.99
    elif change == "rising":
        f_lo, f_hi = f_lo[::-1], f_hi[::-1]
    elif change == "nowhere":
        f_min, f_max = 2e9, 3e9
    elif change == "length":
        f_hi = f_hi[:-1]
    elif change == "nan":
        f_lo[2] = np.nan
    elif change == "range":
        f_min, f_max = f_max, f_min
    with pytest.raises(ValueError):
        band_overlaps(f_lo, f_hi, f_min, f_max)


# ------------------------------------------------------------------------------
# timing_errors
# ------------------------------------------------------------------------------

def injected_ring(d, beta, c, e0, cycles=40, period=1.4e-9, ratio=8, jitter=0.0):
    """Ring edges and pulses for e[n+1] = (1 - beta) e[n] + d.

    The injected edge itself and the first edge after it are displaced, as a
    real injection disturbs them, and the fit must not use either.
    """
    t_ref = ratio * period - d
    pulses = 5e-9 + t_ref * np.arange(cycles)
    e = np.empty(cycles)
    e[0] = e0
    edges = list(pulses[0] + c + e0 - period * np.arange(ratio, 0, -1))
    for n in range(cycles):
        if n:
            e[n] = (1 - beta) * e[n - 1] + d
        pre = pulses[n] + c + e[n]
        post = pulses[n] + c + (1 - beta) * e[n]
        edges.append(0.5 * (pre + post) + 4 * PS)
        edges.append(post + period + 3 * PS)
        edges.extend(post + period * np.arange(2, ratio))
    edges = np.array(edges)
    if jitter:
        edges += np.random.default_rng(7).normal(0, jitter, edges.size)
    return edges, pulses, e


@pytest.mark.parametrize("d, e0", [(2 * PS, 60 * PS), (-2 * PS, -60 * PS),
                                   (3 * PS, -45 * PS)])
def test_timing_errors_recovers_model(d, e0):
    beta, c = 0.8, 15 * PS
    edges, pulses, e = injected_ring(d, beta, c, e0)
    result = timing_errors(edges, pulses, settled=38)

    np.testing.assert_array_equal(result["index"], np.arange(1, 39))
    assert result["beta"] == pytest.approx(beta, abs=1e-3)
    assert result["c"] == pytest.approx(c, abs=0.1 * PS)
    np.testing.assert_allclose(result["e"], e[1:-1], atol=0.1 * PS)
    np.testing.assert_allclose(result["shift"], -beta * e[1:-1], atol=0.1 * PS)
    np.testing.assert_allclose(result["offset"], c + (1 - beta) * e[1:-1], atol=0.1 * PS)
    np.testing.assert_allclose(result["t_pre"], pulses[1:-1] + c + e[1:-1], atol=0.1 * PS)
    np.testing.assert_array_equal(result["count"], 8)
    assert result["e"][-1] == pytest.approx(d / beta, abs=0.1 * PS)


def test_timing_errors_late_and_early_ring_opposite():
    late = timing_errors(*injected_ring(2 * PS, 0.6, -10 * PS, 30 * PS)[:2], settled=38)
    early = timing_errors(*injected_ring(-2 * PS, 0.6, -10 * PS, 30 * PS)[:2], settled=38)
    assert late["e"][-1] == pytest.approx(2 * PS / 0.6, abs=0.1 * PS)
    assert early["e"][-1] == pytest.approx(-2 * PS / 0.6, abs=0.1 * PS)
    assert late["beta"] == pytest.approx(0.6, abs=1e-3)


def test_timing_errors_with_jitter():
    beta, c = 0.7, 5 * PS
    edges, pulses, e = injected_ring(4 * PS, beta, c, 50 * PS, jitter=0.02 * PS)
    result = timing_errors(edges, pulses, settled=38)
    assert result["beta"] == pytest.approx(beta, abs=5e-3)
    np.testing.assert_allclose(result["e"], e[1:-1], atol=0.1 * PS)


def test_timing_errors_settled_needs_beta():
    beta, c, d = 0.8, 15 * PS, 2 * PS
    edges, pulses, e = injected_ring(d, beta, c, d / beta)
    with pytest.raises(ValueError):
        timing_errors(edges, pulses, settled=38)

    given = timing_errors(edges, pulses, beta=beta, c=c)
    np.testing.assert_allclose(given["e"], d / beta, atol=0.1 * PS)
    fitted_c = timing_errors(edges, pulses, beta=beta, settled=32)
    assert fitted_c["c"] == pytest.approx(c, abs=0.1 * PS)
    with pytest.raises(ValueError):
        timing_errors(edges, pulses, c=c)


def test_timing_errors_beta_out_of_range_raises():
    edges, pulses, _ = injected_ring(2 * PS, 1.8, 0.0, 40 * PS)
    with pytest.raises(ValueError, match="beta"):
        timing_errors(edges, pulses, settled=38)
    edges, pulses, _ = injected_ring(2 * PS, 0.8, 0.0, 40 * PS)
    for beta in (0.0, -0.2, 1.6):
        with pytest.raises(ValueError):
            timing_errors(edges, pulses, beta=beta, c=0.0)


def test_timing_errors_counts_slipping_ring():
    # free-running ring 1/20 of a cycle slow per reference cycle: the nearest
    # edge wraps once every 20 cycles and that cycle holds 9 edges
    period = 1.4e-9
    edges = 1e-9 + period * np.arange(8 * 62)
    pulses = 3e-9 + 8.05 * period * np.arange(60)
    result = timing_errors(edges, pulses, beta=0.8, c=0.0)
    count = result["count"]
    assert set(count.tolist()) == {8, 9}
    assert np.count_nonzero(count == 9) == 3
    assert np.all(np.abs(result["shift"]) < 0.01 * PS)
    assert lock_verdict(result["e"], count)["locked"] == 0


@pytest.mark.parametrize("change", ["few", "unsorted_edges", "unsorted_pulses", "nan",
                                    "skip", "ratio", "sparse"])
def test_timing_errors_bad_input_raises(change):
    edges, pulses, _ = injected_ring(2 * PS, 0.8, 0.0, 40 * PS)
    options = {"settled": 38}
    if change == "few":
        pulses = pulses[:4]
    elif change == "unsorted_edges":
        edges[[50, 51]] = edges[[51, 50]]
    elif change == "unsorted_pulses":
        pulses[[5, 6]] = pulses[[6, 5]]
    elif change == "nan":
        edges[30] = np.nan
    elif change == "skip":
        options["skip"] = 7
    elif change == "ratio":
        options["ratio"] = 8.0
    elif change == "sparse":
        edges = edges[::3]
    with pytest.raises(ValueError):
        timing_errors(edges, pulses, **options)


def dithered_ring(beta, c, e0, periods, ratio=8, t_ref=10e-9):
    """Ring edges and pulses with a ring period and a beta for every cycle."""
    cycles = periods.size
    pulses = 5e-9 + t_ref * np.arange(cycles)
    e = np.empty(cycles)
    e[0] = e0
    edges = list(pulses[0] + c + e0 - periods[0] * np.arange(ratio, 0, -1))
    for n in range(cycles):
        if n:
            e[n] = (1 - beta[n - 1]) * e[n - 1] + ratio * periods[n - 1] - t_ref
        pre = pulses[n] + c + e[n]
        post = pulses[n] + c + (1 - beta[n]) * e[n]
        edges.append(0.5 * (pre + post) + 4 * PS)
        edges.append(post + periods[n] + 3 * PS)
        edges.extend(post + periods[n] * np.arange(2, ratio))
    return np.array(edges), pulses, e


def test_timing_errors_unequal_beta_fits_settled_cycles():
    # beta 0.4 through the lock transient and 0.2 at lock, with the ring
    # period dithered by 0.5 ps so that the settled errors spread
    cycles, settled = 72, 32
    beta = np.where(np.arange(cycles) < 24, 0.4, 0.2)
    periods = 1.25e-9 + np.random.default_rng(5).choice([-1, 1], cycles) * 0.5 * PS
    c = 12 * PS
    edges, pulses, e = dithered_ring(beta, c, -150 * PS, periods)

    result = timing_errors(edges, pulses, settled=settled)
    assert result["beta"] == pytest.approx(0.2, abs=1e-4)
    assert result["c"] == pytest.approx(c, abs=0.01 * PS)
    np.testing.assert_allclose(result["e"], e[1:-1], atol=0.01 * PS)

    # the same fit over every cycle is pulled toward the transient
    every = timing_errors(edges, pulses, settled=cycles - 2)
    assert every["beta"] > 0.3
    assert np.max(np.abs(every["e"][-settled:] - e[-settled - 1:-1])) > 0.1 * PS


def test_timing_errors_fit_needs_settled():
    edges, pulses, _ = injected_ring(2 * PS, 0.8, 0.0, 40 * PS)
    with pytest.raises(ValueError, match="settled"):
        timing_errors(edges, pulses)
    with pytest.raises(ValueError, match="settled"):
        timing_errors(edges, pulses, beta=0.8)
    assert timing_errors(edges, pulses, beta=0.8, c=0.0)["c"] == 0.0


@pytest.mark.parametrize("settled", [0, 2, 39, 32.0, True, "32"])
def test_timing_errors_bad_settled_raises(settled):
    edges, pulses, _ = injected_ring(2 * PS, 0.8, 0.0, 40 * PS)
    with pytest.raises(ValueError):
        timing_errors(edges, pulses, settled=settled)


@pytest.mark.parametrize("edges, pulses", [
    (None, "pulses"), ("edges", None), ([], "pulses"), ("edges", []),
    ("text", "pulses"), ("edges", "text"), ("grid", "pulses"),
])
def test_timing_errors_missing_or_garbled_raises(edges, pulses):
    good_edges, good_pulses, _ = injected_ring(2 * PS, 0.8, 0.0, 40 * PS)
    stand_ins = {
        "edges": good_edges, "pulses": good_pulses,
        "text": ["1.0e-9", "2.0e-9", "three"] * 20,
        "grid": np.vstack((good_edges, good_edges)),
    }
    edges = stand_ins.get(edges, edges) if isinstance(edges, str) else edges
    pulses = stand_ins.get(pulses, pulses) if isinstance(pulses, str) else pulses
    with pytest.raises(ValueError):
        timing_errors(edges, pulses, settled=32)


@pytest.mark.parametrize("pulse, nearest", [(4.0, 0), (6.0, 1), (14.9, 1), (15.1, 2),
                                            (-3.0, 0), (27.0, 2)])
def test_nearest_edge_either_side(pulse, nearest):
    edges = np.array([0.0, 10.0, 20.0])
    assert _nearest_edges(edges, np.array([pulse]))[0] == nearest


# ------------------------------------------------------------------------------
# lock_verdict and settled_window
# ------------------------------------------------------------------------------

def test_lock_verdict_worst_either_sign():
    e = np.full(40, 3 * PS)
    e[35] = -20 * PS
    e[36] = 12 * PS
    verdict = lock_verdict(e, np.full(40, 8))
    assert verdict["te"] == pytest.approx(20 * PS)
    assert verdict["e_worst"] == pytest.approx(-20 * PS)
    assert verdict["worst"] == 35
    assert verdict["locked"] == 1

    verdict = lock_verdict(-e, np.full(40, 8))
    assert verdict["e_worst"] == pytest.approx(20 * PS)


@pytest.mark.parametrize("first, second, worst", [
    (-20 * PS, 12 * PS, 0), (12 * PS, -20 * PS, 1),
    (20 * PS, -12 * PS, 0), (-12 * PS, 20 * PS, 1),
])
def test_lock_verdict_worst_in_either_order(first, second, worst):
    e = np.full(32, 1 * PS)
    e[10], e[20] = first, second
    verdict = lock_verdict(e, np.full(32, 8))
    assert verdict["worst"] == (10, 20)[worst]
    assert verdict["e_worst"] == (first, second)[worst]
    assert verdict["te"] == pytest.approx(20 * PS)


def test_lock_verdict_window_only():
    e = np.full(40, 3 * PS)
    e[2] = 200 * PS
    count = np.full(40, 8)
    count[5] = 9
    verdict = lock_verdict(e, count)
    assert verdict["locked"] == 1
    assert verdict["te"] == pytest.approx(3 * PS)


@pytest.mark.parametrize("where, value, count", [(39, 25.5 * PS, 8), (8, -26 * PS, 8),
                                                 (20, 3 * PS, 9), (30, 3 * PS, 7)])
def test_lock_verdict_unlocked(where, value, count):
    e = np.full(40, 3 * PS)
    counts = np.full(40, 8)
    e[where] = value
    counts[where] = count
    assert lock_verdict(e, counts)["locked"] == 0


def test_lock_verdict_limit_inclusive():
    e = np.full(32, 25 * PS)
    assert lock_verdict(e, np.full(32, 8))["locked"] == 1


@pytest.mark.parametrize("e, count", [(np.zeros(31), np.full(31, 8)),
                                      (np.zeros(32), np.full(33, 8)),
                                      (np.full(32, np.nan), np.full(32, 8)),
                                      (np.zeros(32), np.full(32, 8.5)),
                                      ([], [])])
def test_lock_verdict_bad_input_raises(e, count):
    with pytest.raises(ValueError):
        lock_verdict(e, count)


def test_settled_window():
    pulses = 2e-9 + 10e-9 * np.arange(50)
    assert settled_window(pulses) == (pulses[17], pulses[49])
    assert settled_window(pulses, window=4) == (pulses[45], pulses[49])
    with pytest.raises(ValueError):
        settled_window(pulses[:32])
    with pytest.raises(ValueError):
        settled_window(pulses[::-1])


# ------------------------------------------------------------------------------
# settling_cycle and relock_cycles
# ------------------------------------------------------------------------------

def test_settling_cycle_known_answer():
    # 200 ps decaying by 0.7 a cycle is 33.6 ps at cycle 5 and 23.5 ps at 6
    te = 200 * PS * 0.7 ** np.arange(40)
    assert settling_cycle(te) == 6
    assert settling_cycle(-te) == 6
    assert settling_cycle(np.full(10, 3 * PS)) == 0


@pytest.mark.parametrize("early, late, first", [(3, 30, 31), (30, 3, 31)])
def test_settling_cycle_last_excursion_counts(early, late, first):
    te = np.full(60, 2 * PS)
    te[early] = 40 * PS
    te[late] = -26 * PS
    assert settling_cycle(te) == first


def test_settling_cycle_never_settles():
    te = 40 * PS * (-1.0) ** np.arange(80)
    assert settling_cycle(te) is None
    te = np.full(80, 3 * PS)
    te[-1] = 30 * PS
    assert settling_cycle(te) is None
    te[-1] = 3 * PS
    te[-5] = 30 * PS
    assert settling_cycle(te, hold=4) == 76
    assert settling_cycle(te, hold=5) is None


def relock_trace(te_decay, phase_decay, standby=20, cycles=100):
    """TE from 200 ps and the phase from 60 ps off its 100 ps settled value,
    both decaying geometrically from the standby deassertion on."""
    k = np.clip(np.arange(cycles) - standby, 0, None)
    te = 200 * PS * te_decay ** k
    phase = 100 * PS + 60 * PS * phase_decay ** k
    te[:standby] = 500 * PS
    return te, phase


@pytest.mark.parametrize("te_decay, phase_decay, cycles", [
    (0.7, 0.8, 6),      # TE is 33.6 ps at 5 and 23.5 at 6, phase 24.6 ps off at 4
    (0.5, 0.9, 9),      # TE is 25 ps at 3, phase 25.8 ps off at 8 and 23.2 at 9
])
def test_relock_cycles_known_answer(te_decay, phase_decay, cycles):
    te, phase = relock_trace(te_decay, phase_decay)
    assert relock_cycles(te, phase, standby=20) == cycles


def test_relock_cycles_ignores_standby():
    te, phase = relock_trace(0.7, 0.8)
    assert relock_cycles(te, phase, standby=22) == 4


def test_relock_cycles_never_settles():
    te, phase = relock_trace(0.7, 0.8)
    ringing = te.copy()
    ringing[20:] = 40 * PS * (-1.0) ** np.arange(80)
    assert relock_cycles(ringing, phase, standby=20) is None

    # phase walking 3 ps a cycle stays off its median at the window ends
    drifting = phase + 3 * PS * np.arange(100)
    assert relock_cycles(te, drifting, standby=20) is None

    # settled for 31 cycles only
    late = te.copy()
    late[-32] = 30 * PS
    assert relock_cycles(late, phase, standby=20) is None


@pytest.mark.parametrize("change", ["length", "standby_late", "standby_negative",
                                    "standby_float", "nan", "empty"])
def test_relock_cycles_bad_input_raises(change):
    te, phase = relock_trace(0.7, 0.8)
    standby = 20
    if change == "length":
        phase = phase[:-1]
    elif change == "standby_late":
        standby = 70
    elif change == "standby_negative":
        standby = -1
    elif change == "standby_float":
        standby = 20.0
    elif change == "nan":
        te[50] = np.nan
    elif change == "empty":
        te, phase = [], []
    with pytest.raises(ValueError):
        relock_cycles(te, phase, standby)


def test_pulse_centers():
    t = np.array([0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11], dtype=float)
    v = np.array([1, 0, 0, 1, 1, 0, 0, 0, 1, 1, 1, 0], dtype=float) * 1.8
    np.testing.assert_allclose(pulse_centers(t, v, 0.9), [3.5, 9.0])
    np.testing.assert_allclose(pulse_centers(t, v, 0.9, positive=False), [1.5, 6.0])
    with pytest.raises(ValueError):
        pulse_centers(t[:3], v[:3], 0.9)


# ------------------------------------------------------------------------------
# spur_dbc
# ------------------------------------------------------------------------------

F_REF = 100e6
F_OUT = 8 * F_REF


def sim_time(start, stop, per_period=250, seed=3):
    """Uneven time steps, as a simulator's are."""
    step = 1 / F_OUT / per_period
    count = int((stop - start) / step * 1.1) + 2
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count) * step
    t = start + np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


@pytest.mark.parametrize("index", [0.02, 0.06])
def test_spur_phase_modulated_sine(index):
    t = sim_time(0.37e-9, 0.37e-9 + 10.6 / F_REF)
    v = 0.9 + 0.8 * np.cos(2 * np.pi * F_OUT * t + index * np.sin(2 * np.pi * F_REF * t))
    expected = 20 * math.log10(bessel_j(1, index) / bessel_j(0, index))
    assert spur_dbc(t, v, F_REF) == pytest.approx(expected, abs=0.2)


def test_spur_phase_modulated_square():
    index = 0.02
    t = sim_time(0.0, 12.3 / F_REF)
    phase = 2 * np.pi * F_OUT * t + index * np.sin(2 * np.pi * F_REF * t)
    v = 0.9 + 0.9 * np.clip(8 * np.cos(phase), -1, 1)
    expected = 20 * math.log10(bessel_j(1, index) / bessel_j(0, index))
    assert spur_dbc(t, v, F_REF) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("lower, upper", [(0.03, 0.01), (0.01, 0.03), (0.005, 0.0025)])
def test_spur_larger_sideband(lower, upper):
    t = sim_time(0.0, 9.5 / F_REF)
    v = (np.cos(2 * np.pi * F_OUT * t)
         + lower * np.cos(2 * np.pi * (F_OUT - F_REF) * t + 0.7)
         + upper * np.cos(2 * np.pi * (F_OUT + F_REF) * t - 1.1)
         + 0.2 * np.cos(2 * np.pi * 2 * F_OUT * t))
    expected = 20 * math.log10(max(lower, upper))
    assert spur_dbc(t, v, F_REF) == pytest.approx(expected, abs=0.2)


def test_spur_last_cycles_only():
    t = sim_time(0.0, 20 / F_REF)
    index = np.where(t < 10 / F_REF, 0.3, 0.02)
    v = np.cos(2 * np.pi * F_OUT * t + index * np.sin(2 * np.pi * F_REF * t))
    expected = 20 * math.log10(bessel_j(1, 0.02) / bessel_j(0, 0.02))
    assert spur_dbc(t, v, F_REF, cycles=8) == pytest.approx(expected, abs=0.2)
    assert spur_dbc(t, v, F_REF) > expected + 6


@pytest.mark.parametrize("change", ["short", "cycles", "samples", "flat", "nan", "ratio"])
def test_spur_bad_input_raises(change):
    t = sim_time(0.0, 4.2 / F_REF)
    v = np.cos(2 * np.pi * F_OUT * t)
    options = {}
    if change == "short":
        t, v = t[t < 0.9 / F_REF], v[t < 0.9 / F_REF]
    elif change == "cycles":
        options["cycles"] = 5
    elif change == "samples":
        options["samples"] = 32
    elif change == "flat":
        v = np.full_like(t, 0.9)
    elif change == "nan":
        v[100] = np.nan
    elif change == "ratio":
        options["ratio"] = 0
    with pytest.raises(ValueError):
        spur_dbc(t, v, F_REF, **options)


# ------------------------------------------------------------------------------
# mean_power
# ------------------------------------------------------------------------------

def test_mean_power_constant():
    t = np.linspace(0, 10e-9, 11)
    assert mean_power(t, np.full(11, -2e-3), 1.8, 1e-9, 9e-9) == pytest.approx(3.6e-3)


def test_mean_power_window_between_samples():
    t = np.linspace(0, 1e-9, 5)
    i = -(1e-3 + 1e-3 * t / 1e-9)
    assert mean_power(t, i, 1.8, 0.1e-9, 0.6e-9) == pytest.approx(1.8 * 1.35e-3, rel=1e-12)


def test_mean_power_current_spikes():
    # 0.5 mA standing plus a 10 mA triangle of 100 ps base every 1.25 ns
    t = sim_time(0.0, 8 * 1.25e-9, per_period=200)
    phase = np.mod(t, 1.25e-9)
    spike = np.clip(1 - np.abs(phase - 0.5e-9) / 50e-12, 0, None) * 10e-3
    i = -(0.5e-3 + spike)
    expected = 1.8 * (0.5e-3 + 10e-3 * 50e-12 / 1.25e-9)
    assert mean_power(t, i, 1.8, 1.25e-9, 6.25e-9) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("sign, vdd, t0, t1", [(1, 1.8, 1e-9, 9e-9),
                                               (-1, 1.8, -1e-9, 9e-9),
                                               (-1, 1.8, 1e-9, 11e-9),
                                               (-1, 1.8, 9e-9, 1e-9),
                                               (-1, 0.0, 1e-9, 9e-9),
                                               (-1, np.nan, 1e-9, 9e-9)])
def test_mean_power_bad_input_raises(sign, vdd, t0, t1):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(ValueError):
        mean_power(t, np.full(11, sign * 2e-3), vdd, t0, t1)


# ------------------------------------------------------------------------------
# injected_edges
# ------------------------------------------------------------------------------

def test_injected_edges_across_a_stop():
    # Two running stretches, each released by its first pulse. Every pulse
    # leaves its held edge 20 ps late, and the ring runs 1 ps a cycle slow.
    t_ref, ratio, after = 10e-9, 8, 20e-12
    period = t_ref / ratio + 1e-12 / ratio
    pulses = np.array([1, 2, 3, 4, 8, 9, 10]) * t_ref
    edges = []
    for first, last in ((0, 3), (4, 6)):
        edges += list(pulses[first] + after + np.arange(1, ratio) * period)
        for n in range(first + 1, last):
            edges += list(pulses[n] + after + np.arange(ratio) * period)
        edges += list(pulses[last] + after + np.arange(3) * period)
    pre, post = measure.injected_edges(np.array(edges), pulses, t_ref, ratio=ratio)
    stretch_pre = ~np.isin(np.arange(pulses.size), (0, 4))
    np.testing.assert_allclose((pre - pulses)[stretch_pre], after + 1e-12, atol=1e-16)
    assert np.all(np.isnan(pre[~stretch_pre]))
    stretch_post = ~np.isin(np.arange(pulses.size), (0, 3, 4, 6))
    np.testing.assert_allclose((post - pulses)[stretch_post], after, atol=1e-16)
    assert np.all(np.isnan(post[~stretch_post]))


def test_injected_edges_stopped_ring():
    pre, post = measure.injected_edges(np.array([]), np.array([1e-8, 2e-8]), 1e-8)
    assert np.all(np.isnan(pre)) and np.all(np.isnan(post))
