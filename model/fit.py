# ------------------------------------------------------------------------------
# fit.py  model parameters from measured block figures
# ------------------------------------------------------------------------------
"""Every function raises ValueError on input it cannot fit, never returning a
default in place of a measured value."""

import math

import numpy as np

from model.sokil_model import BANDS, FINE_CODES, FINE_MID, Params

NEUTRAL_STEP_S = 0.1e-12
EARLY_LEAST_S  = 20e-12
DETECT_SHIFT_S = 40e-12            # pulses near the lock point set the detection line
DETECT_SPREAD_S = 20e-12           # least span of their shifts
DETECT_GAIN    = (0.8, 2.0)


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(name, value, positive=False):
    if isinstance(value, bool):
        raise ValueError(f"{name}: not a number: {value!r}")
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name}: not a number: {value!r}") from error
    if not math.isfinite(number):
        raise ValueError(f"{name}: NaN or inf")
    if positive and number <= 0:
        raise ValueError(f"{name}: must be positive, got {number}")
    return number


def _code(name, value, top):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
            or not 0 <= value <= top:
        raise ValueError(f"{name}: expected an integer 0 to {top}, got {value!r}")
    return int(value)


def _flag(name, value):
    if isinstance(value, bool) or value not in (0, 1):
        raise ValueError(f"{name}: expected 0 or 1, got {value!r}")
    return int(value)


# ------------------------------------------------------------------------------
# Ring tuning
# ------------------------------------------------------------------------------

def tuning_points(points):
    """Checked (band, fine, frequency) rows of a list of dicts."""
    rows = []
    for index, point in enumerate(points):
        try:
            rows.append((_code(f"tuning[{index}].band", point["band"], BANDS - 1),
                         _code(f"tuning[{index}].fine", point["fine"], FINE_CODES - 1),
                         _number(f"tuning[{index}].frequency_hz", point["frequency_hz"], True)))
        except (KeyError, TypeError) as error:
            raise ValueError(f"tuning[{index}]: needs band, fine and frequency_hz") from error
    if not rows:
        raise ValueError("tuning: no points")
    return rows


def dac_currents(currents):
    """The DAC's output current at every code, checked."""
    if currents is None or len(currents) != FINE_CODES:
        raise ValueError(f"dac: {FINE_CODES} currents needed")
    values = np.array([_number(f"dac[{code}]", value, True) for code, value in enumerate(currents)])
    if values[-1] <= values[0]:
        raise ValueError("dac: current does not rise from code 0 to code 63")
    return values


def fit_fine_curve(rows, band, currents=None):
    """Frequency of each fine code over that of code 32, in the given band.

    With the DAC's currents, f follows I^kappa, and kappa is fitted to the
    ring's points in that band. Without them, ln f is a polynomial in the code."""
    points = [(fine, frequency) for point_band, fine, frequency in rows if point_band == band]
    codes = sorted({fine for fine, _ in points})
    if len(codes) < 2:
        raise ValueError(f"tuning: band {band} needs points at two fine codes at least")
    fines = np.array([fine for fine, _ in points], dtype=float)
    logs = np.log([frequency for _, frequency in points])
    if currents is not None:
        level = np.log(dac_currents(currents) / dac_currents(currents)[FINE_MID])
        x = level[fines.astype(int)]
        basis = np.column_stack([x, np.ones_like(x)])
        (kappa, _), *_ = np.linalg.lstsq(basis, logs, rcond=None)
        if not 0 < kappa < 5:
            raise ValueError(f"tuning: frequency against DAC current exponent {kappa:.3g}"
                             " outside 0 to 5")
        relative = np.exp(kappa * level)
    else:
        degree = min(2, len(codes) - 1)
        poly = np.polyfit(fines - FINE_MID, logs, degree)
        relative = np.exp(np.polyval(poly, np.arange(FINE_CODES) - FINE_MID) - np.polyval(poly, 0))
    if np.any(np.diff(relative) <= 0):
        raise ValueError("tuning: fitted fine curve is not monotonic")
    return [float(value) for value in relative]


def fit_band_table(rows, fine_rel, nominal):
    """Band centres at fine 32: measured bands directly, the others from the
    nominal table with its period scaled by the measured ratio, interpolated
    between the measured bands and held beyond them."""
    centres = {}
    for band, fine, frequency in rows:
        centres.setdefault(band, []).append(frequency / fine_rel[fine])
    measured = {band: float(np.mean(values)) for band, values in centres.items()}
    bands = sorted(measured)
    nominal_period = 1 / np.asarray(nominal)
    ratios = [nominal[band] / measured[band] for band in bands]
    scale = np.interp(np.arange(BANDS), bands, ratios)
    table = [float(1 / period) for period in scale * nominal_period]
    for band, value in measured.items():
        table[band] = value
    if np.any(np.diff(table) >= 0):
        raise ValueError("tuning: band frequencies do not fall with the band code")
    return table


# ------------------------------------------------------------------------------
# Injection
# ------------------------------------------------------------------------------

def _shape(error, period, taper):
    x = error / (period / 4)
    return error * (1 - abs(x) ** taper)


def fit_injection(points, period, taper):
    """beta on each side and the neutral point from single-pulse runs.

    points: dicts of error_s (free-running edge at the pulse against the
    pulse centre, positive late) and shift_s (edge after the pulse minus
    before). The neutral point is searched on a 0.1 ps grid, and the slopes
    on each side of it are least-squares fits for each candidate."""
    period = _number("period", period, True)
    rows = []
    for index, point in enumerate(points):
        try:
            rows.append((_number(f"injection[{index}].error_s", point["error_s"]),
                         _number(f"injection[{index}].shift_s", point["shift_s"])))
        except (KeyError, TypeError) as error:
            raise ValueError(f"injection[{index}]: needs error_s and shift_s") from error
    if len(rows) < 3:
        raise ValueError(f"injection: {len(rows)} points, at least 3 needed")
    errors = np.array([row[0] for row in rows])
    corrections = -np.array([row[1] for row in rows])
    if np.any(np.abs(errors) >= period / 4):
        raise ValueError("injection: an error lies a quarter period or more from the pulse")

    best = None
    for neutral in np.arange(-period / 8, period / 8, NEUTRAL_STEP_S):
        relative = errors - neutral
        late, early = relative > 0, relative < 0
        if late.sum() < 1 or early.sum() < 1:
            continue
        shapes = np.array([_shape(value, period, taper) for value in relative])
        betas = []
        for side in (late, early):
            x, y = shapes[side], corrections[side]
            betas.append(float(np.dot(x, y) / np.dot(x, x)))
        model = np.where(late, betas[0], betas[1]) * shapes
        residual = float(np.sqrt(np.mean((model - corrections) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, float(neutral), betas[0], betas[1])
    if best is None:
        raise ValueError("injection: no neutral point leaves errors on both sides")
    residual, neutral, beta_late, beta_early = best
    for name, beta in (("late", beta_late), ("early", beta_early)):
        if not 0.05 < beta < 1.5:
            raise ValueError(f"injection: beta {name} {beta:.3g} outside 0.05 to 1.5")
    return {"neutral_s": neutral, "beta_late": beta_late, "beta_early": beta_early,
            "residual_s": residual}


# ------------------------------------------------------------------------------
# Detector
# ------------------------------------------------------------------------------

def fit_arbiter(sweep):
    """Offset and dead zone from a sweep of the shadow's lag behind the tap.

    sweep: dicts of lag_s (shadow node edge minus ring node edge), early and
    late. A lag d reads late when d + o > dead zone, early when below minus
    the dead zone, and neither between."""
    rows = []
    for index, point in enumerate(sweep):
        try:
            rows.append((_number(f"sweep[{index}].lag_s", point["lag_s"]),
                         _flag(f"sweep[{index}].early", point["early"]),
                         _flag(f"sweep[{index}].late", point["late"])))
        except (KeyError, TypeError) as error:
            raise ValueError(f"sweep[{index}]: needs lag_s, early and late") from error
    rows.sort()
    if any(early and late for _, early, late in rows):
        raise ValueError("sweep: both grants captured at once")
    lags = np.array([row[0] for row in rows])
    early = np.array([row[1] for row in rows], dtype=bool)
    late = np.array([row[2] for row in rows], dtype=bool)
    if not early.any() or not late.any():
        raise ValueError("sweep: the lag range does not reach both grants")
    last_early = lags[early].max()
    first_late = lags[late].min()
    if last_early >= first_late:
        raise ValueError("sweep: early and late grants interleave")
    between = (lags > last_early) & (lags < first_late)
    if np.any(early & (lags > first_late)) or np.any(late & (lags < last_early)):
        raise ValueError("sweep: grants are not ordered by the lag")
    if between.any():
        low, high = lags[between].min(), lags[between].max()
        # no grant from low to high, so the edges of the band lie half a step out
        step_low = low - last_early
        step_high = first_late - high
        edge_low, edge_high = low - step_low / 2, high + step_high / 2
    else:
        edge_low = edge_high = (last_early + first_late) / 2
    offset = -(edge_low + edge_high) / 2
    dead_zone = (edge_high - edge_low) / 2
    resolution = float(np.min(np.diff(lags))) if lags.size > 1 else 0.0
    return {"offset_s": float(offset), "dead_zone_s": float(dead_zone),
            "step_s": resolution}


def fit_arm(sweep):
    """The earliest ring tap1 edge, after the pulse centre, that fires
    samp_clk, from dicts of after_centre_s and fired."""
    rows = []
    for index, point in enumerate(sweep):
        try:
            rows.append((_number(f"arm[{index}].after_centre_s", point["after_centre_s"]),
                         _flag(f"arm[{index}].fired", point["fired"])))
        except (KeyError, TypeError) as error:
            raise ValueError(f"arm[{index}]: needs after_centre_s and fired") from error
    rows.sort()
    fired = [time for time, flag in rows if flag]
    missed = [time for time, flag in rows if not flag]
    if not fired or not missed:
        raise ValueError("arm: the sweep does not bracket the arming of samp_clk")
    if max(missed) > min(fired):
        raise ValueError("arm: an edge missed samp_clk after an earlier one fired it")
    return (max(missed) + min(fired)) / 2


def fit_decisions(points, neutral, correction_of, least_error=EARLY_LEAST_S):
    """What the injected ring's detector read against the edge error.

    points: dicts of error_s (against the pulse centre) and decision (+1
    late, -1 early, 0 none). correction_of(e) is the fitted g. Edges within
    least_error of the neutral point are left out, as the dead zone may hold
    them. Going out from the neutral point on the early side, the decisions
    must read late (an offset that moves the balance out), then early, then
    anything else (past the pulse's reach); on the late side, early and then
    late. Returns the effective offset (None when every decision agrees with
    its sign, so the arbiter sweep stands), the reach, whether a miss bounds
    it, and the decision the misses share (0 when they differ or are none)."""
    rows = []
    for index, point in enumerate(points):
        try:
            error = _number(f"points[{index}].error_s", point["error_s"]) - neutral
            decision = point["decision"]
        except (KeyError, TypeError) as error_info:
            raise ValueError(f"points[{index}]: needs error_s and decision") from error_info
        if decision not in (-1, 0, 1):
            raise ValueError(f"points[{index}].decision: {decision!r}")
        if abs(error) > least_error:
            rows.append((error, decision))

    early = sorted((row for row in rows if row[0] < 0), reverse=True)
    late = sorted(row for row in rows if row[0] > 0)
    offset = None

    # early side, going out: late reads, early reads, then the rest
    index = 0
    while index < len(early) and early[index][1] == 1:
        index += 1
    inner = index
    while index < len(early) and early[index][1] == -1:
        index += 1
    read = [error for error, _ in early[inner:index]]
    rest = early[index:]
    if not read:
        raise ValueError("decisions: no early edge was read early")
    if any(decision == -1 for _, decision in rest):
        raise ValueError("decisions: an early edge was missed between two read ones")
    if inner:
        offset = -correction_of((early[inner - 1][0] + read[0]) / 2)

    # late side, going out: early reads, then late reads; past the capture
    # window anything may be read
    index = 0
    while index < len(late) and late[index][1] == -1:
        index += 1
    if index:
        if inner:
            raise ValueError("decisions: the balance moved both ways")
        if index == len(late) or late[index][1] != 1:
            raise ValueError("decisions: no late edge was read late")
        offset = -correction_of((late[index - 1][0] + late[index][0]) / 2)

    if rest:
        signs = {decision for _, decision in rest}
        beyond = signs.pop() if len(signs) == 1 else 0
        return offset, -(read[-1] + rest[0][0]) / 2, True, beyond
    return offset, -read[-1], False, 0


# ------------------------------------------------------------------------------
# Whole fit
# ------------------------------------------------------------------------------

def fit_detection(points, free_s, max_shift=DETECT_SHIFT_S):
    """detect_gain and detect_offset_s from single pulses.

    points: (shift_s, tap_s), the ring's lasting shift (positive early) and
    the held arbiter's first ring request after the pulse against the
    shadow's. free_s is that difference free-running. The line is fitted on the pulses whose
    shift lies within max_shift, which must hold both signs."""
    free_s = _number("free_s", free_s)
    rows = []
    for index, point in enumerate(points):
        if len(point) != 2:
            raise ValueError(f"detection point {index}: (shift_s, tap_s) needed")
        rows.append((_number(f"detection point {index} shift", point[0]),
                     _number(f"detection point {index} tap", point[1])))
    near = [(shift, tap) for shift, tap in rows if abs(shift) <= max_shift]
    if not any(shift > 0 for shift, _ in near) or not any(shift < 0 for shift, _ in near):
        raise ValueError(f"detection: no pulses of both signs within "
                         f"{max_shift * 1e12:.0f} ps of shift")
    shifts = np.array([shift for shift, _ in near])
    taps = np.array([tap for _, tap in near])
    if np.ptp(shifts) < DETECT_SPREAD_S:
        raise ValueError(f"detection: the pulses near lock span {np.ptp(shifts) * 1e12:.1f} ps "
                         f"of shift, {DETECT_SPREAD_S * 1e12:.0f} needed")
    gain, intercept = np.polyfit(shifts, taps, 1)
    if not DETECT_GAIN[0] <= gain <= DETECT_GAIN[1]:
        raise ValueError(f"detection: gain {gain:.3f} outside {DETECT_GAIN[0]} to "
                         f"{DETECT_GAIN[1]}")
    # tap = gain * shift + intercept, and the model's shadow-minus-tap is
    # gain * g - detect_offset_s with g = -shift
    return {"detect_gain": float(gain), "detect_offset_s": float(intercept - free_s)}


def fit_params(fref_hz, tuning, injection, detector, timing, currents=None, base=None,
               band=None, period=None):
    """Params from measured figures.

    tuning: ring points (band, fine, frequency_hz). injection: single-pulse
    points (error_s, shift_s). detector: offset_a_s, offset_b_s,
    dead_zone_s and optionally arbiter_tau_s. timing: tap_delay_s, arm_s,
    samp_after_tap_s, early_reach_s and beyond_reach.
    currents: the DAC's current at every code, or None. band: the band whose
    fine points set the fine curve, else the one with most codes. period: the
    ring period of the injection runs, else that of the band at fine 32.
    Fields not measured (noise, taper, restart) come from base, or the
    nominal set."""
    base = base or Params.nominal(fref_hz)
    rows = tuning_points(tuning)
    codes = {}
    for point_band, fine, _ in rows:
        codes.setdefault(point_band, set()).add(fine)
    target = band if band is not None else max(codes, key=lambda key: (len(codes[key]), -key))
    fine_rel = fit_fine_curve(rows, target, currents)
    band_hz = fit_band_table(rows, fine_rel, base.band_hz)
    period = 1 / band_hz[target] if period is None else _number("period", period, True)
    shape = fit_injection(injection, period, base.taper)

    values = {}
    for name in ("offset_a_s", "offset_b_s", "dead_zone_s"):
        try:
            values[name] = _number(f"detector.{name}", detector[name])
        except KeyError as error:
            raise ValueError(f"detector: missing {name}") from error
    for name in ("tap_delay_s", "arm_s", "samp_after_tap_s", "early_reach_s", "beyond_reach"):
        try:
            values[name] = _number(f"timing.{name}", timing[name], name != "beyond_reach")
        except KeyError as error:
            raise ValueError(f"timing: missing {name}") from error
    if values["dead_zone_s"] < 0:
        raise ValueError("detector: negative dead zone")
    if values["beyond_reach"] not in (-1, 0, 1):
        raise ValueError("timing.beyond_reach: -1, 0 or 1")
    if "arbiter_tau_s" in detector:
        values["arbiter_tau_s"] = _number("detector.arbiter_tau_s", detector["arbiter_tau_s"],
                                          True)
    for name in ("detect_gain", "detect_offset_s"):
        if name in timing:
            values[name] = _number(f"timing.{name}", timing[name], name == "detect_gain")

    return base.replace(fref_hz=float(fref_hz), band_hz=band_hz, fine_rel=fine_rel,
                        beta_late=shape["beta_late"], beta_early=shape["beta_early"],
                        neutral_s=shape["neutral_s"], **values)


def fit_summary(params, band):
    """The fitted figures worth printing, in customary units."""
    code = FINE_MID
    lsb = params.fine_rel[code + 1] / params.fine_rel[code] - 1
    return {
        "fit_band":              band,
        "fit_f_fine32_mhz":      params.band_hz[band] / 1e6,
        "fit_fine_lsb_pct":      lsb * 100,
        "fit_fine_span_pct":     (params.fine_rel[-1] / params.fine_rel[0] - 1) * 100,
        "fit_band_step_pct":     (params.band_hz[max(band - 1, 0)] / params.band_hz[max(band, 1)]
                                  - 1) * 100,
        "fit_beta_late":         params.beta_late,
        "fit_beta_early":        params.beta_early,
        "fit_neutral_ps":        params.neutral_s * 1e12,
        "fit_offset_a_ps":       params.offset_a_s * 1e12,
        "fit_offset_b_ps":       params.offset_b_s * 1e12,
        "fit_detect_gain":       params.detect_gain,
        "fit_detect_offset_ps":  params.detect_offset_s * 1e12,
        "fit_dead_zone_ps":      params.dead_zone_s * 1e12,
        "fit_arbiter_tau_ps":    params.arbiter_tau_s * 1e12,
        "fit_tap_delay_ps":      params.tap_delay_s * 1e12,
        "fit_arm_ps":            params.arm_s * 1e12,
        "fit_samp_after_tap_ps": params.samp_after_tap_s * 1e12,
        "fit_early_reach_ps":    params.early_reach_s * 1e12,
    }
