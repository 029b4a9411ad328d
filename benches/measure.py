# ------------------------------------------------------------------------------
# measure.py  edge, timing-error, spur and power measurements
# ------------------------------------------------------------------------------

import math
import warnings
from pathlib import Path

import numpy as np

# Units are seconds, hertz, volts, amperes and watts throughout. Every function
# raises ValueError on input it cannot measure, never returning 0 or NaN.

FIT_SPREAD_MIN    = 1e-12    # s, least spread of t_pre - tp for the beta fit
BETA_MAX          = 1.5

# Resampled points per output period. At 64, trapezoidal rail-to-rail edges
# fold harmonics 63 and 65 onto the sidebands and moved a -40 dBc test spur
# by 1 to 4 dB, so the floor is 256.
SPUR_SAMPLES_MIN  = 256


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not numeric") from error
    if array.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name}: {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name}: contains NaN or inf")
    return array


def _increasing(name, array):
    step = np.diff(array)
    if np.any(step <= 0):
        index = int(np.flatnonzero(step <= 0)[0])
        raise ValueError(f"{name}: not strictly increasing at index {index + 1}")


def _same_length(first_name, first, second_name, second):
    if first.size != second.size:
        raise ValueError(f"{first_name} has {first.size} values but "
                         f"{second_name} has {second.size}")


def _scalar(name, value, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: NaN or inf")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be positive, got {number}")
    return number


def _integer(name, value, minimum):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name}: expected an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name}: must be at least {minimum}, got {value}")
    return int(value)


def _trace(t, v, name="v"):
    t = _vector("t", t, 2)
    v = _vector(name, v, 2)
    _same_length("t", t, name, v)
    _increasing("t", t)
    return t, v


# ------------------------------------------------------------------------------
# ngspice wrdata files
# ------------------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the columns keyed by the names in the header, scale first.
    Exact repeats of the scale (a breakpoint) keep their first row.
    """
    path = Path(path)
    try:
        with path.open("r", encoding="utf-8") as handle:
            header = handle.readline()
            with warnings.catch_warnings():
                warnings.simplefilter("ignore")
                rows = np.loadtxt(handle, dtype=float, comments=None, ndmin=2)
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error})") from error
    except ValueError as error:
        raise ValueError(f"{path}: data after the header: {error}") from error

    # header
    names = header.split()
    if not names:
        raise ValueError(f"{path}: empty file or header without vector names")
    if _is_number(names[0]):
        raise ValueError(f"{path}: first line is numeric, write it with wr_vecnames set")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: vector names repeated ({', '.join(repeated)}), "
                         f"write it with wr_singlescale set")

    # data rows
    if rows.size == 0:
        raise ValueError(f"{path}: no data rows")
    if rows.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names in the header but "
                         f"{rows.shape[1]} columns of data")
    bad = ~np.all(np.isfinite(rows), axis=1)
    if np.any(bad):
        raise ValueError(f"{path}: NaN or inf in data row {int(np.flatnonzero(bad)[0]) + 1}")

    # scale
    scale = rows[:, 0]
    step = np.diff(scale)
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0]) + 2
        raise ValueError(f"{path}: {names[0]} goes backwards at data row {row}")
    keep = np.concatenate(([True], step > 0))
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path}: fewer than two distinct {names[0]} points")

    return {name: np.ascontiguousarray(rows[keep, column])
            for column, name in enumerate(names)}


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, rising=True):
    """Linearly interpolated times at which v crosses level in one direction.

    A sample exactly at level belongs to the high side. An empty array means
    that v never crossed, which a stopped ring legitimately gives.
    """
    t, v = _trace(t, v)
    level = _scalar("level", level)
    if not isinstance(rising, (bool, np.bool_)):
        raise ValueError(f"rising: expected True or False, got {rising!r}")

    high = v >= level
    if rising:
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def request_edges(high_edges, low_edges, window):
    """Times at which one input rises and the other has fallen: each rising
    crossing of the first input paired with the falling crossing of the
    second nearest to it within window, taking the later of the two."""
    high_edges = np.asarray(high_edges, dtype=float)
    low_edges = np.asarray(low_edges, dtype=float)
    window = _scalar("window", window)
    if window <= 0:
        raise ValueError("request_edges: window must be positive")
    if high_edges.ndim != 1 or low_edges.ndim != 1:
        raise ValueError("request_edges: edges must be 1-D")
    if low_edges.size == 0:
        return np.array([])
    requests = []
    for edge in high_edges:
        partner = low_edges[np.argmin(np.abs(low_edges - edge))]
        if abs(partner - edge) <= window:
            requests.append(max(edge, partner))
    return np.array(requests)


def frequency(t, v, level, skip_cycles=3):
    """Mean frequency over the whole cycles after the first skip_cycles."""
    skip_cycles = _integer("skip_cycles", skip_cycles, 0)
    edges = crossings(t, v, level, rising=True)[skip_cycles:]
    cycles = edges.size - 1
    if cycles < 4:
        raise ValueError(f"frequency: {max(cycles, 0)} whole cycles after skipping "
                         f"{skip_cycles}, at least 4 needed")
    return cycles / (edges[-1] - edges[0])


def pulse_centers(t, v, level, positive=True):
    """Mid-points of the whole pulses of v through level.

    A pulse already running at the start of the record or still running at
    its end is ignored.
    """
    if not isinstance(positive, (bool, np.bool_)):
        raise ValueError(f"positive: expected True or False, got {positive!r}")
    leading = crossings(t, v, level, rising=positive)
    trailing = crossings(t, v, level, rising=not positive)

    # pair each leading edge with the next trailing edge
    if trailing.size and leading.size and trailing[0] < leading[0]:
        trailing = trailing[1:]
    count = min(leading.size, trailing.size)
    if count == 0:
        raise ValueError("pulse_centers: no whole pulse in the record")
    return 0.5 * (leading[:count] + trailing[:count])


# ------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------

def band_overlaps(f_lo, f_hi, f_min, f_max):
    """Overlap of adjacent bands, f_hi[b+1] / f_lo[b] - 1, in percent.

    Returns every pair in band order and the least overlap over the pairs in
    which either band reaches into [f_min, f_max].
    """
    f_lo = _vector("f_lo", f_lo, 2)
    f_hi = _vector("f_hi", f_hi, 2)
    _same_length("f_lo", f_lo, "f_hi", f_hi)
    f_min = _scalar("f_min", f_min, positive=True)
    f_max = _scalar("f_max", f_max, positive=True)
    if f_max <= f_min:
        raise ValueError(f"band_overlaps: f_max {f_max} is not above f_min {f_min}")
    if np.any(f_lo <= 0):
        raise ValueError("band_overlaps: band frequencies must be positive")

    # band order
    inverted = np.flatnonzero(f_hi < f_lo)
    if inverted.size:
        raise ValueError(f"band_overlaps: f_hi below f_lo in bands {inverted.tolist()}")
    if np.any(np.diff(f_lo) >= 0) or np.any(np.diff(f_hi) >= 0):
        raise ValueError("band_overlaps: frequency must fall as the band code rises")

    # pairs that count
    reaches = (f_hi >= f_min) & (f_lo <= f_max)
    counts = reaches[:-1] | reaches[1:]
    if not np.any(counts):
        raise ValueError(f"band_overlaps: no band reaches {f_min:.6g} to {f_max:.6g} Hz")

    overlaps = 100.0 * (f_hi[1:] / f_lo[:-1] - 1.0)
    return [float(value) for value in overlaps], float(np.min(overlaps[counts]))


# ------------------------------------------------------------------------------
# Timing error of the injected edge
# ------------------------------------------------------------------------------

def _nearest_edges(edges, pulses):
    after = np.searchsorted(edges, pulses)
    before = np.clip(after - 1, 0, edges.size - 1)
    after = np.clip(after, 0, edges.size - 1)
    closer_before = np.abs(pulses - edges[before]) <= np.abs(edges[after] - pulses)
    return np.where(closer_before, before, after)


def _free_running(anchor, next_anchor, ratio, skip, cycle):
    first = anchor + skip
    last = min(anchor + ratio - 1, next_anchor - 1)
    if last - first + 1 < 2:
        raise ValueError(f"timing_errors: reference cycle {cycle} holds "
                         f"{next_anchor - anchor} ring edges, too few to fit "
                         f"its free-running stretch")
    return np.arange(first, last + 1)


def _line_at(edges, indices, target):
    mean_index = indices.mean()
    mean_time = edges[indices].mean()
    spread = indices - mean_index
    slope = np.dot(spread, edges[indices] - mean_time) / np.dot(spread, spread)
    return mean_time + slope * (target - mean_index)


def _check_beta(beta):
    if not 0.0 < beta <= BETA_MAX:
        raise ValueError(f"timing_errors: beta {beta:.4g} outside (0, {BETA_MAX}]")


def timing_errors(edge_times, pulse_times, ratio=8, skip=2, beta=None, c=None,
                  settled=None):
    """Timing error of the injected edge in every reference cycle.

    edge_times are rising crossings of ph0 (or tap0), pulse_times the centers
    of the injection pulses, one per reference cycle. The edge nearest pulse n
    is predicted from the free-running edges skip to ratio-1 after pulse n-1
    (t_pre) and from those after pulse n (t_post). The fit
    t_post - tp = (1 - beta) (t_pre - tp) + beta c gives e = t_pre - tp - c,
    positive when the ring is late. Passing beta alone fits only c, and
    passing both skips the fit.

    The fit uses only the last settled cycles, which must be given whenever
    anything is fitted. Beta depends on the size of the error, so a fit over
    the lock transient would pull beta and c away from their values at lock.
    """
    edges = _vector("edge_times", edge_times, 2)
    pulses = _vector("pulse_times", pulse_times, 3)
    _increasing("edge_times", edges)
    _increasing("pulse_times", pulses)
    ratio = _integer("ratio", ratio, 2)
    skip = _integer("skip", skip, 0)
    if skip > ratio - 2:
        raise ValueError(f"timing_errors: skip {skip} leaves fewer than two "
                         f"free-running edges of {ratio}")
    if c is not None and beta is None:
        raise ValueError("timing_errors: c can only be given together with beta")
    fitted = beta is None or c is None
    if fitted and settled is None:
        raise ValueError("timing_errors: settled must be given to fit beta or c")

    # pulses inside the edge record
    inside = np.flatnonzero((pulses >= edges[0]) & (pulses <= edges[-1]))
    cycles = inside[1:-1]
    if cycles.size < 3:
        raise ValueError(f"timing_errors: {cycles.size} reference cycles with edges "
                         f"on both sides, at least 3 needed")
    anchor = _nearest_edges(edges, pulses)

    # extrapolated edge before and after each injection
    t_pre = np.empty(cycles.size)
    t_post = np.empty(cycles.size)
    for slot, n in enumerate(cycles):
        before = _free_running(anchor[n - 1], anchor[n], ratio, skip, n - 1)
        after = _free_running(anchor[n], anchor[n + 1], ratio, skip, n)
        t_pre[slot] = _line_at(edges, before, anchor[n])
        t_post[slot] = _line_at(edges, after, anchor[n])

    # Edges are counted from anchor to anchor, not between pulse centers,
    # because an injected edge that sits on its pulse would otherwise
    # read 7 and 9 in turn while locked.
    count = anchor[cycles + 1] - anchor[cycles]

    # settled cycles for the fit
    tp = pulses[cycles]
    pre_offset = t_pre - tp
    post_offset = t_post - tp
    if fitted:
        settled = _integer("settled", settled, 3)
        if settled > cycles.size:
            raise ValueError(f"timing_errors: {settled} settled cycles asked, "
                             f"{cycles.size} measured")
        pre_fit = pre_offset[-settled:]
        post_fit = post_offset[-settled:]

    # injection model
    if beta is None:
        spread = float(np.ptp(pre_fit))
        if spread < FIT_SPREAD_MIN:
            raise ValueError(f"timing_errors: t_pre - tp spreads {spread:.3g} s, "
                             f"under {FIT_SPREAD_MIN:g} s, so beta cannot be fitted; "
                             f"pass beta and c")
        centered = pre_fit - pre_fit.mean()
        slope = np.dot(centered, post_fit - post_fit.mean()) / np.dot(centered, centered)
        beta = 1.0 - slope
        _check_beta(beta)
        c = (post_fit.mean() - slope * pre_fit.mean()) / beta
    else:
        beta = _scalar("beta", beta)
        _check_beta(beta)
        if c is None:
            c = float(np.mean(post_fit - (1.0 - beta) * pre_fit)) / beta
        else:
            c = _scalar("c", c)

    return {
        "index":  cycles,
        "pulse":  tp,
        "t_pre":  t_pre,
        "t_post": t_post,
        "shift":  t_post - t_pre,
        "count":  count,
        "e":      pre_offset - c,
        "offset": post_offset,
        "beta":   float(beta),
        "c":      float(c),
    }


def injected_edges(edge_times, pulse_times, t_ref, ratio=8, skip=2):
    """Held edge of each pulse before and after its injection, t_pre and t_post.

    Unlike timing_errors, every pulse stands alone, so the ring may stop and
    start between pulses. The held edge is the one nearest the pulse, and
    t_pre is extrapolated to it from the ratio - skip edges before it,
    t_post from the edges skip to ratio - 1 after it. After a release,
    only the edges from skip ring periods after the releasing pulse count
    (at least three), which leaves out the release's long first period.
    Either is NaN where its edges are missing, as after the last pulse
    before a stop.
    """
    edges = np.asarray(edge_times, dtype=float)
    pulses = _vector("pulse_times", pulse_times, 1)
    t_ref = _scalar("t_ref", t_ref, positive=True)
    ratio = _integer("ratio", ratio, 2)
    skip = _integer("skip", skip, 0)
    if skip > ratio - 2:
        raise ValueError(f"injected_edges: skip {skip} leaves fewer than two "
                         f"free-running edges of {ratio}")
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("injected_edges: edge_times must be 1-D and finite")
    if edges.size > 1:
        _increasing("edge_times", edges)
    t_pre = np.full(pulses.size, np.nan)
    t_post = np.full(pulses.size, np.nan)
    if edges.size < ratio:
        return t_pre, t_post

    # A held edge lies within about half a ring period of its pulse, and the
    # ring runs through a pulse whose held edge is found.
    period = t_ref / ratio
    anchor = _nearest_edges(edges, pulses)
    held = np.abs(edges[anchor] - pulses) <= 0.6 * period
    for slot, (index, pulse) in enumerate(zip(anchor, pulses)):
        if not held[slot]:
            continue
        before = np.arange(max(index - ratio + skip, 0), index)
        previous = slot > 0 and pulse - pulses[slot - 1] < 1.5 * t_ref
        if not (previous and held[slot - 1]):
            start = pulses[slot - 1] if previous else pulse - t_ref
            before = before[edges[before] > start + (skip - 0.5) * period]
        if before.size >= 3 and edges[before[0]] > pulse - 1.5 * t_ref:
            t_pre[slot] = _line_at(edges, before, index)
        after = np.arange(index + skip, index + ratio)
        if after[-1] < edges.size and edges[after[-1]] < pulse + 1.25 * t_ref:
            t_post[slot] = _line_at(edges, after, index)
    return t_pre, t_post


def lock_verdict(e, count, ratio=8, window=32, limit=25e-12):
    """Worst |e|, its index into e and the lock flag over the last window cycles."""
    e = _vector("e", e, 1)
    count = _vector("count", count, 1)
    _same_length("e", e, "count", count)
    ratio = _integer("ratio", ratio, 1)
    window = _integer("window", window, 1)
    limit = _scalar("limit", limit, positive=True)
    if e.size < window:
        raise ValueError(f"lock_verdict: {e.size} cycles, window needs {window}")
    if np.any(count != np.round(count)):
        raise ValueError("lock_verdict: count holds non-integer values")

    first = e.size - window
    e = e[first:]
    count = count[first:]
    worst = int(np.argmax(np.abs(e)))
    locked = bool(np.all(count == ratio) and np.all(np.abs(e) <= limit))
    return {
        "te":      float(abs(e[worst])),
        "e_worst": float(e[worst]),
        "worst":   first + worst,
        "locked":  int(locked),
    }


# ------------------------------------------------------------------------------
# Settling and relock
# ------------------------------------------------------------------------------

def settling_cycle(te, limit=25e-12, hold=1):
    """First cycle from which |te| stays within limit to the end of the run.

    None when the run ends outside the limit or inside it for fewer than
    hold cycles.
    """
    te = _vector("te", te, 1)
    limit = _scalar("limit", limit, positive=True)
    hold = _integer("hold", hold, 1)
    return _first_good(np.abs(te) > limit, hold)


def relock_cycles(te, phase, standby, limit=25e-12, hold=32):
    """Cycles from the standby deassertion until the loop holds lock again.

    te and phase hold one value a reference cycle, phase being the output
    edge against the reference. A cycle is out of lock when |te| exceeds
    limit or phase is more than limit from its settled value, the median of
    the last hold cycles. The count runs from standby to the first cycle of
    the in-lock stretch that ends the run. None when that stretch is shorter
    than hold cycles, so a run that never settles gives no count.
    """
    te = _vector("te", te, 1)
    phase = _vector("phase", phase, 1)
    _same_length("te", te, "phase", phase)
    limit = _scalar("limit", limit, positive=True)
    hold = _integer("hold", hold, 1)
    standby = _integer("standby", standby, 0)
    if standby + hold > te.size:
        raise ValueError(f"relock_cycles: {te.size} cycles, standby at {standby} "
                         f"leaves fewer than {hold}")

    drift = np.abs(phase - np.median(phase[-hold:]))
    out = (np.abs(te) > limit) | (drift > limit)
    return _first_good(out[standby:], hold)


def _first_good(out, hold):
    late = np.flatnonzero(out)
    first = int(late[-1]) + 1 if late.size else 0
    return first if out.size - first >= hold else None


def settled_window(pulse_times, window=32):
    """First and last pulse of the last window whole reference cycles."""
    pulses = _vector("pulse_times", pulse_times, 2)
    _increasing("pulse_times", pulses)
    window = _integer("window", window, 1)
    if pulses.size < window + 1:
        raise ValueError(f"settled_window: {pulses.size} pulses, "
                         f"{window} cycles need {window + 1}")
    return float(pulses[-window - 1]), float(pulses[-1])


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def spur_dbc(t, v, f_ref, ratio=8, cycles=None, samples=SPUR_SAMPLES_MIN):
    """Larger sideband at f_out +- f_ref against the carrier, in dBc.

    The last whole reference cycles of the record (all, or the last cycles)
    are resampled uniformly with samples points per output period. The record
    is coherent, so the FFT takes no window.
    """
    t, v = _trace(t, v)
    f_ref = _scalar("f_ref", f_ref, positive=True)
    ratio = _integer("ratio", ratio, 2)
    samples = _integer("samples", samples, SPUR_SAMPLES_MIN)

    # whole reference cycles at the end
    available = math.floor((t[-1] - t[0]) * f_ref + 1e-9)
    if available < 1:
        raise ValueError("spur_dbc: record shorter than one reference cycle")
    if cycles is None:
        cycles = available
    cycles = _integer("cycles", cycles, 1)
    if cycles > available:
        raise ValueError(f"spur_dbc: {cycles} cycles asked, record holds {available}")

    # uniform resampling
    points = cycles * ratio * samples
    span = cycles / f_ref
    grid = t[-1] - span + np.arange(points) * (span / points)
    trace = np.interp(grid, t, v)
    trace -= trace.mean()

    # carrier and sidebands
    spectrum = np.abs(np.fft.rfft(trace))
    carrier = spectrum[cycles * ratio]
    sideband = max(spectrum[cycles * (ratio - 1)], spectrum[cycles * (ratio + 1)])
    if carrier <= 0:
        raise ValueError("spur_dbc: no carrier at ratio * f_ref")
    if sideband <= 0:
        raise ValueError("spur_dbc: sidebands are exactly zero")
    return 20.0 * math.log10(sideband / carrier)


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def mean_power(t, i, vdd, t0, t1):
    """Mean power that a supply source delivers over [t0, t1].

    ngspice gives a voltage source's current into its positive terminal, so a
    supply that delivers power reads negative and the power is -vdd * i.
    """
    t, i = _trace(t, i, "i")
    vdd = _scalar("vdd", vdd, positive=True)
    t0 = _scalar("t0", t0)
    t1 = _scalar("t1", t1)
    if t1 <= t0:
        raise ValueError(f"mean_power: window end {t1} is not after its start {t0}")
    if t0 < t[0] or t1 > t[-1]:
        raise ValueError(f"mean_power: window {t0:.6g} to {t1:.6g} s is outside "
                         f"the record {t[0]:.6g} to {t[-1]:.6g} s")

    # trapezoids over the window
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    current = np.interp(times, t, i)
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(times))
    power = -vdd * charge / (t1 - t0)
    if power <= 0:
        raise ValueError(f"mean_power: the source absorbs {-power:.4g} W on average, "
                         f"so its current sign or the source is wrong")
    return float(power)
