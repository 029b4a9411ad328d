# ------------------------------------------------------------------------------
# test_detoffset.py  known-answer tests of the offset bench's measurements
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from benches import detoffset as bench
from benches import spice
from benches.detoffset import EARLY, LATE, NONE

PS = 1e-12
VDD = 1.8


def ramp(time, start, duration, low, high):
    """Smooth edge (raised cosine) from low to high starting at start."""
    phase = np.clip((time - start) / duration, 0, 1)
    return low + (high - low) * (1 - np.cos(np.pi * phase)) / 2


# ------------------------------------------------------------------------------
# crossing_times
# ------------------------------------------------------------------------------

def test_crossing_of_a_cubic_is_exact():
    time = np.arange(0, 200, 10) * PS
    unit = (time - 93.7 * PS) / (50 * PS)
    value = unit * (unit + 3) * (unit - 4)
    found = bench.crossing_times(time, value, 0.0, rising=False)
    np.testing.assert_allclose(found, [93.7 * PS], atol=1e-6 * PS)


def test_crossing_beats_a_straight_line_on_a_smooth_edge():
    fine = np.linspace(0, 400 * PS, 40001)
    coarse = np.arange(0, 400 * PS, 20 * PS)
    exact = bench.crossing_times(fine, ramp(fine, 101.3 * PS, 60 * PS, 0, VDD), VDD / 2)
    found = bench.crossing_times(coarse, ramp(coarse, 101.3 * PS, 60 * PS, 0, VDD), VDD / 2)
    assert abs(found[0] - exact[0]) < 0.05 * PS


def test_crossing_directions():
    time = np.linspace(0, 1000 * PS, 1001)
    value = ramp(time, 100 * PS, 50 * PS, 0, VDD) - ramp(time, 600 * PS, 50 * PS, 0, VDD)
    np.testing.assert_allclose(bench.crossing_times(time, value, VDD / 2), [125 * PS], atol=1e-3 * PS)
    np.testing.assert_allclose(bench.crossing_times(time, value, VDD / 2, rising=False),
                               [625 * PS], atol=1e-3 * PS)


@pytest.mark.parametrize("time, value", [
    ([0.0, 1.0, 1.0, 2.0], [0, 1, 2, 3]),
    ([0.0, 1.0, 2.0], [0, np.nan, 2]),
    ([0.0, 1.0, 2.0], [0, 1]),
    ([0.0], [0]),
])
def test_crossing_rejects_garbled_traces(time, value):
    with pytest.raises(ValueError):
        bench.crossing_times(np.array(time), np.array(value, dtype=float), 0.5)


# ------------------------------------------------------------------------------
# requests and decisions
# ------------------------------------------------------------------------------

def test_request_is_the_later_of_its_two_edges():
    time = np.linspace(0, 1000 * PS, 2001)
    first = ramp(time, 200 * PS, 40 * PS, VDD, 0)
    second = ramp(time, 230 * PS, 40 * PS, 0, VDD)
    found = bench.request_times(time, first, second, VDD / 2, 100 * PS)
    np.testing.assert_allclose(found, [250 * PS], atol=1e-3 * PS)


def test_pair_takes_the_nearest_within_the_window():
    pairs = bench.pair([100 * PS, 500 * PS], [103 * PS, 90 * PS, 900 * PS], 50 * PS)
    np.testing.assert_allclose(pairs, [[100 * PS, 103 * PS]])
    assert bench.pair([], [1.0], 1.0).shape == (0, 2)


def test_decision_reads_the_lower_nand_as_the_winner():
    time = np.array([0.0, 1.0])
    low, high = np.array([0.2, 0.2]), np.array([1.6, 1.6])
    assert bench.decision(time, low, high, 0.5) == LATE
    assert bench.decision(time, high, low, 0.5) == EARLY
    assert bench.decision(time, high, high - 0.05, 0.5) == NONE
    with pytest.raises(ValueError):
        bench.decision(time, low, high, 2.0)


def synthetic_record(skew_a, skew_b, period=1250 * PS, cycles=3):
    """Mid nodes and latch outputs of both arbiters for a given shadow lag,
    each latch deciding by the sign of its skew."""
    time = np.arange(0, cycles * period + 800 * PS, 1 * PS)
    data = {"time": time}
    mids = {name: np.full(time.shape, VDD) for name in
            ("xbuf1.mid", "xbuf5.mid", "xdet.shmid1", "xdet.shmid5")}
    nands = {name: np.full(time.shape, VDD) for name in ("xdet.at", "xdet.as", "xdet.bt", "xdet.bs")}
    for cycle in range(cycles):
        start = 200 * PS + cycle * period
        for ring, other, shadow, shadow_other, skew, when, latch in (
                ("xbuf1.mid", "xbuf5.mid", "xdet.shmid1", "xdet.shmid5", skew_a, start,
                 ("xdet.at", "xdet.as")),
                ("xbuf5.mid", "xbuf1.mid", "xdet.shmid5", "xdet.shmid1", skew_b, start + period / 2,
                 ("xdet.bt", "xdet.bs"))):
            fall = (time >= when - 100 * PS) & (time < when + period / 2 - 100 * PS)
            mids[ring] = np.where(fall, ramp(time, when - 20 * PS, 40 * PS, VDD, 0), mids[ring])
            mids[other] = np.where(fall, ramp(time, when - 20 * PS, 40 * PS, 0, VDD), mids[other])
            lagged = when + skew
            mids[shadow] = np.where(fall, ramp(time, lagged - 20 * PS, 40 * PS, VDD, 0), mids[shadow])
            mids[shadow_other] = np.where(fall, ramp(time, lagged - 20 * PS, 40 * PS, 0, VDD),
                                          mids[shadow_other])
            loser = latch[1] if skew > 0 else latch[0]
            winner = latch[0] if skew > 0 else latch[1]
            held = (time >= when + 250 * PS) & (time < when + period / 2)
            nands[winner] = np.where(held, 0.0, nands[winner])
            nands[loser] = np.where(held, VDD, nands[loser])
    data.update({f"v({name})": value for name, value in {**mids, **nands}.items()})
    return data


def test_compares_known_skews_and_decisions():
    found = bench.compares(synthetic_record(3 * PS, -2 * PS), VDD, 300 * PS)
    assert len(found["a"]) == 3 and len(found["b"]) == 3
    for _, skew, verdict, _ in found["a"]:
        assert skew == pytest.approx(3 * PS, abs=1e-3 * PS)
        assert verdict == LATE
    for _, skew, verdict, _ in found["b"]:
        assert skew == pytest.approx(-2 * PS, abs=1e-3 * PS)
        assert verdict == EARLY


def test_compares_swapped_sign():
    found = bench.compares(synthetic_record(-3 * PS, 2 * PS), VDD, 300 * PS)
    assert all(row[2] == EARLY for row in found["a"])
    assert all(row[2] == LATE for row in found["b"])
    assert found["a"][0][1] == pytest.approx(-3 * PS, abs=1e-3 * PS)


# ------------------------------------------------------------------------------
# balance and offset
# ------------------------------------------------------------------------------

def test_balance_known_answer():
    lags = np.array([-4, -2, 0, 1, 2, 4]) * PS
    verdicts = [EARLY, EARLY, EARLY, NONE, LATE, LATE]
    middle, low, high = bench.balance(lags, verdicts)
    assert (middle, low, high) == pytest.approx((1 * PS, 0, 2 * PS))


def test_balance_needs_both_kinds():
    assert bench.balance([0.0, 1.0], [LATE, LATE]) is None
    assert bench.balance([0.0, 1.0], [EARLY, NONE]) is None


def test_balance_rejects_a_swapped_sign():
    with pytest.raises(ValueError, match="monotonic"):
        bench.balance(np.array([-2, 0, 2]) * PS, [LATE, EARLY, EARLY])


@pytest.mark.parametrize("lags, verdicts", [
    ([0.0, 1.0], [LATE]),
    ([], []),
    ([0.0, np.nan], [EARLY, LATE]),
    ([0.0, 1.0], [EARLY, 2]),
])
def test_balance_rejects_garbled_input(lags, verdicts):
    with pytest.raises(ValueError):
        bench.balance(np.array(lags, dtype=float), np.array(verdicts))


def test_offset_and_its_parts():
    free = dict(node_a=1.5 * PS, node_b=-0.5 * PS, free_a=EARLY, free_b=LATE,
                period=1250 * PS, vring=1.3)
    balances = {"a": dict(lag=0.5 * PS, low=0.0, high=5 * PS, interpolated=True),
                "b": dict(lag=-3.0 * PS, low=-5 * PS, high=0.0, interpolated=False)}
    offset = bench.offsets(balances)
    assert offset["a"] == pytest.approx(-0.5 * PS)
    assert offset["b"] == pytest.approx(3.0 * PS)
    out = dict((name, value) for name, value, _ in
               bench.figures(free, balances, offset, {"free": 8.0, "ladder1": 6.0}))
    assert out["offset_ps"] == pytest.approx(3.0)
    assert out["stages_b_ps"] + out["buffers_and_arbiter_b_ps"] == pytest.approx(out["offset_b_ps"])
    assert out["cpu_s"] == pytest.approx(14.0)
    assert out["ladders"] == 1
    bench.check_free_decisions(free, offset)


def test_free_decision_must_agree_with_the_offset():
    free = dict(free_a=LATE)
    with pytest.raises(ValueError, match="free-running"):
        bench.check_free_decisions(free, bench.offsets({"a": dict(lag=2 * PS)}))
    bench.check_free_decisions(free, bench.offsets({"a": dict(lag=0.3 * PS)}))


def test_interpolated_balance_known_answer():
    tau = np.linspace(0, 1, 11)
    early = -0.5 * tau
    late = 1.5 * tau
    found = bench.interpolated_balance(-2 * PS, early, 2 * PS, late)
    assert found == pytest.approx(-1 * PS)


def test_interpolated_balance_needs_opposite_signs():
    tau = np.linspace(0, 1, 11)
    assert bench.interpolated_balance(-2 * PS, 0.2 * tau, 2 * PS, 0.5 * tau) is None
    with pytest.raises(ValueError):
        bench.interpolated_balance(2 * PS, -tau, -2 * PS, tau)
    with pytest.raises(ValueError):
        bench.interpolated_balance(-2 * PS, -tau, 2 * PS, tau[:-1])


# ------------------------------------------------------------------------------
# fingerprint and environment
# ------------------------------------------------------------------------------

def printed(values):
    return "\n".join(f"@m.{name}.msky130_fd_pr__nfet_01v8[delvto] = {value:.6e}"
                     for name, value in zip(bench.FINGERPRINT, values)) + "\n"


def test_fingerprint_read_and_compared():
    values = [0.001 * index for index in range(len(bench.FINGERPRINT))]
    found = bench.fingerprint("Circuit: x\n" + printed(values))
    assert found == pytest.approx(tuple(values))
    bench.same_draws(None, found, "free")
    bench.same_draws(found, found, "ladder1")
    other = list(found)
    other[3] += 1e-4
    with pytest.raises(bench.MismatchError):
        bench.same_draws(found, tuple(other), "ladder1")


def test_fingerprint_missing_or_garbled():
    values = [0.001] * len(bench.FINGERPRINT)
    with pytest.raises(ValueError):
        bench.fingerprint(printed(values).split("\n", 1)[1])
    with pytest.raises(ValueError):
        bench.fingerprint(printed(values).replace("1.000000e-03", "nan?", 1))
    with pytest.raises(ValueError):
        bench.fingerprint("")


def test_environment_must_be_complete(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.BenchError, match="environment lacks"):
        bench.environment()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(spice.BenchError, match="does not exist"):
        bench.environment()
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "cells.spice").write_text(".subckt outbuf in out tap vdd vss\n.ends\n")
    with pytest.raises(spice.BenchError, match="no subcircuit"):
        bench.environment()


def test_replay_shifts_each_half_by_its_lag():
    period = 1000 * PS
    time = np.linspace(0, 3000 * PS, 3001)
    value = ramp(time, 1200 * PS, 100 * PS, 0, 1.4) - ramp(time, 1700 * PS, 100 * PS, 0, 1.4)
    start = 1000 * PS
    times, values = bench.replay(time, value, start, period, [3 * PS, -2 * PS], [-4 * PS, 5 * PS])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    times, values = np.array(times), np.array(values)
    rises = bench.crossing_times(times, values, 0.7)
    falls = bench.crossing_times(times, values, 0.7, rising=False)
    first = bench.LADDER_START_S
    np.testing.assert_allclose(rises - first, [250 * PS + 3 * PS, 1250 * PS - 2 * PS], atol=0.01 * PS)
    np.testing.assert_allclose(falls - first, [750 * PS - 4 * PS, 1750 * PS + 5 * PS], atol=0.01 * PS)


def test_replay_rejects_bad_lags_and_cycles():
    time = np.linspace(0, 3000 * PS, 301)
    value = np.zeros_like(time)
    with pytest.raises(spice.BenchError):
        bench.replay(time, value, 1000 * PS, 1000 * PS, [200 * PS], [0.0])
    with pytest.raises(spice.BenchError):
        bench.replay(time, value, 1000 * PS, 1000 * PS, [0.0, 0.0], [0.0])
    with pytest.raises(spice.BenchError):
        bench.replay(time, value, 2500 * PS, 1000 * PS, [0.0], [0.0])


def test_pwl_times_must_increase():
    assert bench.pwl([0.0, 1e-9], [0.0, 1.8]).startswith("pwl(time, 0, 0")
    with pytest.raises(spice.BenchError):
        bench.pwl([0.0, 1e-9, 1e-9], [0.0, 1.8, 0.0])
    with pytest.raises(spice.BenchError):
        bench.pwl([0.0], [0.0])
