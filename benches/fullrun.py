# ------------------------------------------------------------------------------
# fullrun.py  transistor run with wakes and the 1% step
# ------------------------------------------------------------------------------

import json
import math
import resource
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cosim, logic, loop, measure, spice   # noqa: E402
from benches.inlock import (BIAS_WAIT, LOGIC_DELAY, LOOP_STEPS,  # noqa: E402
                            RELEASE_EDGE, RING_WAIT, TRTOL, cycle_counts, judge_signs,
                            release_edge, sign_bound, time_mean)
from model.ftl import Ftl                                 # noqa: E402
from model.sokil_model import Plant, Sample, held_error   # noqa: E402

RATIO           = 8
TE_LIMIT        = 25e-12
STATE_TRACK     = 5                  # sequencer state of tracking in STATUS
FRACTION        = 1 << Ftl().frac_bits


# ------------------------------------------------------------------------------
# Schedule, in reference cycles
# ------------------------------------------------------------------------------

# Acquisition from the fit's code hands over to tracking 16 to 29 cycles
# after the first pulse, so settling is judged from cycle 12 on at every
# pause, and the window starts at cycle 40 at the latest, settled or not.
SETTLE_MIN      = 12
SETTLE_MAX      = 40
SETTLE_HOLD     = 4                  # pulses tracking and within SETTLE_SPREAD
SETTLE_SPREAD   = 15e-12
WINDOW          = 10

# Each neutral-point step puts the next pulse this far from the estimated
# neutral point, and the pulses after it decay towards the balance.
NEUTRAL_REACH   = 45e-12
NEUTRAL_CYCLES  = 3
NEUTRAL_EXTRA   = 2                  # steps added for a side short of pulses
NEUTRAL_SPAN    = 60e-12             # |t_pre - tp - c| of the pulses fitted
NEUTRAL_SIDE    = 3                  # least pulses on each side of c

# The receiver's coupling lets the first pulse after a reference step move
# only part of the step (0.85 to 0.87 at tt 100 MHz), and the rest follows
# over the next cycles. The part is measured on the run's own neutral-point
# steps and the wake steps are scaled by it.
RESPONSE_RANGE  = (0.6, 1.05)

PIN_PHASE       = 0.33               # pins move a third of a cycle after a rising crossing
STANDBY_SIT     = 1.5                # cycles from the ring's stop to the pin's fall
STOP_WAIT       = 7                  # cycles after the pin rises for the ring to stop
RELEASE_WAIT    = 8                  # cycles after the pin falls for the ring to restart
WAKE_DEG        = (60.0, -60.0)      # error at the first pulse after each release
WAKE_TOLERANCE  = 10.0
WAKE_MAX        = 26                 # cycles from the pin's fall, relocked or not
RELOCK_HOLD     = 6                  # in-lock cycles that end a relock

STEP            = 0.01               # reference frequency step
COMPARE_MIN     = 24                 # cycles of model against run after the step
STEP_MAX        = 36
STEP_HOLD       = 4                  # in-lock cycles that end the step's settling

PAUSE_LEAD      = 0.02               # cycles between a pause and the trough it precedes
JUMP_TIME       = 20e-12             # a reference phase step takes this long
SIGN_JUDGED_MIN = 4

TOP = ROOT / "cells" / "sokil.spice"

BLOCKS = ["refrx", "injpulse", "ring", "outbuf", "detector", "div8"]
SAVES = (["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(xip.run)", "v(xip.vring)",
          "v(out0)", "v(standby)"] + [f"i(vdd_{block})" for block in BLOCKS])
PAUSE_SAVES = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(xip.run)"]
RECORD = "fullrun.txt"
FAR_NS = 1e6                         # a control time that never comes


class RunError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Stimulus from control sources
# ------------------------------------------------------------------------------

class Stimulus:
    """Phase of the bench's crystal source and the standby pin, as the deck's
    B sources make them from their DC control sources. Every change goes to
    the paused run and to this copy together, so the bench can place its
    pauses and steps on the reference.

    The phase is rate t - pi/2 - acc - step ramp((t - at) / JUMP_TIME)
    + df rate (t - fat) after fat, times in the controls in ns."""

    def __init__(self, fref, session=None):
        self.rate = 2 * math.pi * fref
        self.session = session
        self.acc = 0.0
        self.step = 0.0
        self.at = FAR_NS * 1e-9
        self.df = 0.0
        self.fat = FAR_NS * 1e-9
        self.rise = FAR_NS * 1e-9
        self.fall = FAR_NS * 1e-9
        self.events = []

    def phase_at(self, t):
        ramp = min(max((t - self.at) / JUMP_TIME, 0.0), 1.0)
        return (self.rate * t - math.pi / 2 - self.acc - self.step * ramp
                + self.df * self.rate * max(t - self.fat, 0.0))

    def time_of_phase(self, phase, after):
        """First time from after at which the phase reaches phase."""
        t = after
        for _ in range(50):
            miss = phase - self.phase_at(t)
            if abs(miss) < 1e-12:
                return t
            t += miss / (self.rate * (1 + (self.df if t > self.fat else 0.0)))
        raise RunError(f"no time found for reference phase {phase:.6g}")

    def next_phase(self, t, fraction):
        """First time after t at which the reference stands fraction of a
        cycle past a rising zero crossing."""
        turns = self.phase_at(t) / (2 * math.pi) - fraction
        target = 2 * math.pi * (math.floor(turns) + 1 + fraction)
        return self.time_of_phase(target, t)

    def next_pulse_after(self, pulse):
        """Time of the pulse one reference cycle after a pulse at pulse."""
        return self.time_of_phase(self.phase_at(pulse) + 2 * math.pi, pulse)

    def set(self, **values):
        names = {"acc": "vref_acc", "step": "vref_step", "at": "vref_at", "df": "vref_df",
                 "fat": "vref_fat", "rise": "vsb_rise", "fall": "vsb_fall"}
        for name, value in values.items():
            setattr(self, name, float(value))
            if self.session is not None:
                scale = 1e9 if name in ("at", "fat", "rise", "fall") else 1.0
                self.session.alter(names[name], float(value) * scale)

    def delay(self, start, seconds, now):
        """From start on every reference edge comes seconds later."""
        if now < self.at + JUMP_TIME and self.at < FAR_NS * 1e-9:
            raise RunError("a reference step was asked before the last one ended")
        if start <= now:
            raise RunError(f"a reference step at {start:.6g} s is not after the pause")
        self.set(acc=self.acc + self.step, step=self.rate * seconds, at=start)
        self.events.append(("delay", start, seconds))

    def retune(self, start, ratio, now):
        if start <= now:
            raise RunError(f"the frequency step at {start:.6g} s is not after the pause")
        self.set(df=ratio - 1, fat=start)
        self.events.append(("retune", start, ratio))

    def standby(self, rise=None, fall=None):
        changes = {}
        if rise is not None:
            changes.update(rise=rise, fall=FAR_NS * 1e-9)
        if fall is not None:
            changes["fall"] = fall
        self.set(**changes)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def write_deck(env, path, vvp, t_out):
    vdd = env["vdd"]
    rate = 2 * math.pi * env["fref"]
    max_step = t_out / LOOP_STEPS
    if LOGIC_DELAY <= max_step:
        raise ValueError(f"logic delay {LOGIC_DELAY:g} s does not exceed the time step"
                         f" {max_step:g} s, so Icarus could be asked to step back")
    outs = " ".join(f"out{k}" for k in range(8))
    supplies = " ".join(f"vdd_{block}" for block in BLOCKS)

    def ramp(control, width):
        x = f"(time - 1e-9 * v({control})) * {1 / width:.9e}"
        return f"(uramp({x}) - uramp({x} - 1))"

    phase = (f"{rate:.12e} * time - {math.pi / 2:.12f} - v(ref_acc)"
             f" - v(ref_step) * {ramp('ref_at', JUMP_TIME)}"
             f" + v(ref_df) * {rate:.12e} * uramp(time - 1e-9 * v(ref_fat))")
    lines = [
        f"* sokil loop transistor run, {env['corner']}, {env['fref'] / 1e6:g} MHz reference",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {TOP}",
        "",
        "* one supply a block",
        *[f"vdd_{block} vdd_{block} 0 {vdd}" for block in BLOCKS],
        "vground vss 0 0",
        "",
        "* controls that the paused run alters, phases in rad, times in ns",
        "vref_acc  ref_acc  0 dc 0",
        "vref_step ref_step 0 dc 0",
        f"vref_at   ref_at   0 dc {FAR_NS:g}",
        "vref_df   ref_df   0 dc 0",
        f"vref_fat  ref_fat  0 dc {FAR_NS:g}",
        f"vsb_rise  sb_rise  0 dc {FAR_NS:g}",
        f"vsb_fall  sb_fall  0 dc {FAR_NS:g}",
        "",
        "* crystal reference with its phase steps, through the pad",
        f"bref ref_src vss v = {loop.REF_AMPLITUDE} * sin({phase})",
        f"rref ref_src ref_pad {loop.REF_SOURCE_OHM}",
        f"cpad ref_pad vss {loop.PAD_CAP:g}",
        "",
        "* system pins of the logic",
        f"bstandby standby_src vss v = {vdd} * ({ramp('sb_rise', 50e-12)}"
        f" - {ramp('sb_fall', 50e-12)})",
        "rstandby standby_src standby 1k",
        "cstandby standby vss 5f",
        # Icarus only sees a reset that falls after time zero
        f"vreset rst_n vss pwl(0 {vdd} 200p {vdd} 300p 0 2n 0 2.1n {vdd})",
        "cclk_logic ref_clk vss 20f",
        "cdiv_logic div_clk vss 10f",
        "",
        f"xip ref_pad {outs}",
        "+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5",
        "+ wtrim0 wtrim1 wtrim2 en_bias wake en_div inj_en ref_clk",
        f"+ early_a late_a early_b late_b level div_clk {supplies} vss sokil",
        "",
        *loop.lane_loads(),
        "",
        cosim.netlist(vvp, vdd, logic_delay=LOGIC_DELAY),
        *cosim.session_control(SAVES, TRTOL),
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return max_step


# ------------------------------------------------------------------------------
# Edges, counts and decisions
# ------------------------------------------------------------------------------

def ring_edges(t, ph0, ph4):
    """Rising and falling crossings of ph0 - ph4, keyed True and False."""
    return {True: measure.crossings(t, ph0 - ph4, 0.0),
            False: measure.crossings(t, ph0 - ph4, 0.0, rising=False)}


def held_polarity(edges, pulses):
    """Whether the pulses hold the rising crossing: the one nearer them."""
    def distance(times):
        if times.size < 2:
            return math.inf
        index = np.clip(np.searchsorted(times, pulses), 1, times.size - 1)
        return float(np.median(np.minimum(abs(times[index] - pulses),
                                          abs(times[index - 1] - pulses))))
    return distance(edges[True]) <= distance(edges[False])


def trace_rows(trace, pulses, t_ref):
    """Index of the first trace row after each pulse, which holds its captures."""
    times = np.asarray(trace["time_ns"]) * 1e-9
    rows = np.searchsorted(times, pulses, side="right")
    if rows.size and (rows[-1] >= times.size or np.any(times[rows] - pulses > t_ref)):
        raise ValueError("the logic trace has no row within a cycle after every pulse")
    return rows


def trace_decisions(trace, pulses, t_ref):
    """The controller's decision for each pulse: the captures in the first
    trace row after it, which the next rising edge reads."""
    rows = trace_rows(trace, pulses, t_ref)
    decisions, states = [], []
    for row in rows:
        sample = Sample(trace["early_a"][row], trace["late_a"][row], trace["early_b"][row],
                        trace["late_b"][row], trace["level"][row], 0.0, 0.0, 0.0, True, True)
        decisions.append(sample.decision)
        states.append(trace["state"][row])
    return np.array(decisions), np.array(states), rows


# ------------------------------------------------------------------------------
# Neutral point
# ------------------------------------------------------------------------------

def one_beta_line(pre, post):
    """c and beta of shift = -beta (x - c) over all the pulses given."""
    pre = np.asarray(pre, dtype=float)
    shift = np.asarray(post, dtype=float) - pre
    design = np.column_stack([-pre, np.ones_like(pre)])
    (beta, intercept), *_ = np.linalg.lstsq(design, shift, rcond=None)
    if not 0 < beta <= measure.BETA_MAX:
        raise ValueError(f"fit_neutral: beta {beta:.3g} from the first line")
    return float(intercept / beta), float(beta)


def fit_neutral(pre, post, span=NEUTRAL_SPAN, side=NEUTRAL_SIDE):
    """Neutral point c and the late and early beta from t_pre - tp and
    t_post - tp of the cycles given, on the pulses within span of c.

    Each pulse moves the held edge by -beta (x - c), with x = t_pre - tp and
    beta_late for x > c, beta_early below. Returns c, its standard error,
    both betas and the mask of the pulses fitted."""
    pre = np.asarray(pre, dtype=float)
    post = np.asarray(post, dtype=float)
    if pre.shape != post.shape or pre.ndim != 1:
        raise ValueError("fit_neutral: pre and post must be 1-D of one length")
    if not (np.all(np.isfinite(pre)) and np.all(np.isfinite(post))):
        raise ValueError("fit_neutral: NaN or inf in the input")
    shift = post - pre

    # one beta first, on the points near its own c, then each side
    c, beta = one_beta_line(pre, post)
    chosen = np.abs(pre - c) <= span
    for _ in range(5):
        if np.count_nonzero(chosen) < 2 * side:
            break
        c, beta = one_beta_line(pre[chosen], post[chosen])
        now = np.abs(pre - c) <= span
        if np.array_equal(now, chosen):
            break
        chosen = now
    guess = np.array([c, beta, beta])
    for _ in range(5):
        if (np.count_nonzero(chosen & (pre > c)) < side
                or np.count_nonzero(chosen & (pre < c)) < side):
            raise ValueError(f"fit_neutral: fewer than {side} pulses on a side of "
                             f"c = {c * 1e12:.1f} ps within {span * 1e12:.0f} ps")

        def residual(values, x=pre[chosen], y=shift[chosen]):
            c, late, early = values
            beta = np.where(x > c, late, early)
            return (y + beta * (x - c)) * 1e12

        result = optimize.least_squares(residual, guess)
        c, late, early = result.x
        guess = result.x
        now = np.abs(pre - c) <= span
        if np.array_equal(now, chosen):
            break
        chosen = now
    count = int(np.count_nonzero(chosen))
    if count <= 3:
        raise ValueError("fit_neutral: too few pulses for three parameters")
    if (np.count_nonzero(chosen & (pre > c)) < side
            or np.count_nonzero(chosen & (pre < c)) < side):
        raise ValueError(f"fit_neutral: fewer than {side} pulses on a side of "
                         f"c = {c * 1e12:.1f} ps after the fit")
    jacobian = result.jac * 1e-12
    variance = np.sum(result.fun ** 2) * 1e-24 / (count - 3)
    try:
        covariance = np.linalg.inv(jacobian.T @ jacobian) * variance
    except np.linalg.LinAlgError as error:
        raise ValueError(f"fit_neutral: singular fit ({error})") from error
    for name, value in (("late", late), ("early", early)):
        if not 0 < value <= measure.BETA_MAX:
            raise ValueError(f"fit_neutral: beta_{name} {value:.3g} out of range")
    return {"c": float(c), "c_error": float(math.sqrt(max(covariance[0, 0], 0.0))),
            "beta_late": float(late), "beta_early": float(early), "fitted": chosen}


# ------------------------------------------------------------------------------
# Aim of a reference step
# ------------------------------------------------------------------------------

def predict_edges(edges, since, until, steady=None):
    """The ring's edges, measured and then extrapolated from since on to
    until. The free-running period is the slope of the edges from 1.5
    periods after since. With steady, the period of the ring after a
    release, the excess of the last periods over it decays geometrically,
    at the ratio of the last two excesses."""
    edges = np.asarray(edges, dtype=float)
    free = edges[edges > since]
    if free.size < 4:
        raise RunError(f"{free.size} ring edges after {since * 1e9:.2f} ns, 4 needed to "
                       f"extrapolate")
    periods = np.diff(free)
    rough = float(np.median(periods))
    settled = free[free > since + 1.5 * rough]
    if settled.size < 3:
        raise RunError("too few settled ring edges to extrapolate")
    future = []
    last = float(free[-1])
    if steady is None:
        index = np.arange(settled.size)
        slope, intercept = np.polyfit(index, settled, 1)
        k = settled.size
        while True:
            edge = intercept + slope * k
            if edge > last + 0.25 * slope:
                future.append(edge)
                if edge > until:
                    break
            k += 1
    else:
        excess = np.diff(settled)[-2:] - steady
        ratio = excess[1] / excess[0] if excess[0] > 0 and excess[1] > 0 else 0.0
        ratio = min(max(ratio, 0.0), 0.8)
        now = excess[1]
        edge = last
        while edge <= until:
            now *= ratio
            edge += steady + now
            future.append(edge)
    return np.concatenate((edges, future))


def aim_delay(edges, previous_pulse, pulse, target, t_ref):
    """Reference delay that puts t_pre - tp of the pulse due at pulse at
    target, from the ring's edges that predict_edges gives.

    The pulse holds the crossing nearest it and t_pre is extrapolated as
    measure.injected_edges does, so the delay is found by iteration."""
    delay = 0.0
    for _ in range(6):
        tp = pulse + delay
        pre, _ = measure.injected_edges(edges, np.array([previous_pulse, tp]), t_ref,
                                        ratio=RATIO)
        if not math.isfinite(pre[1]):
            raise RunError(f"no held edge predicted at {tp * 1e9:.3f} ns")
        new = delay + (pre[1] - tp - target)
        if abs(new - delay) < 1e-14:
            return new
        delay = new
    return delay


def pulse_response(pulses, steps, t_ref):
    """Mean part of each reference step that the first pulse after it moved,
    from the pulse spacing across the step. steps hold the time and the
    delay of each step."""
    pulses = np.asarray(pulses, dtype=float)
    parts = []
    for step in steps:
        after = np.flatnonzero(pulses > step["time"])
        if after.size == 0 or after[0] == 0 or abs(step["delay"]) < 5e-12:
            continue
        moved = pulses[after[0]] - pulses[after[0] - 1] - t_ref
        parts.append(moved / step["delay"])
    if not parts:
        raise RunError("no reference step to measure the pulse's response on")
    part = float(np.mean(parts))
    if not RESPONSE_RANGE[0] <= part <= RESPONSE_RANGE[1]:
        raise RunError(f"the first pulse moved {part:.3f} of the reference steps, outside "
                       f"{RESPONSE_RANGE[0]} to {RESPONSE_RANGE[1]}")
    return part


def steady_period(edges, pulses, before, t_ref, cycles=3):
    """Free-running period of the ring in the last cycles before a time:
    the median period of the edges that no pulse has just moved."""
    edges = np.asarray(edges, dtype=float)
    recent = pulses[(pulses < before) & (pulses >= before - (cycles + 1) * t_ref)]
    if recent.size < 2:
        raise RunError("too few pulses before the standby to measure the ring's period")
    periods = []
    for start, end in zip(recent[:-1], recent[1:]):
        inside = edges[(edges > start + 2 * t_ref / RATIO) & (edges < end - 0.25 * t_ref / RATIO)]
        periods += list(np.diff(inside))
    if len(periods) < 3:
        raise RunError("too few free-running periods before the standby")
    return float(np.median(periods))


# ------------------------------------------------------------------------------
# Relock and the step
# ------------------------------------------------------------------------------

def relock_count(pulses, te, phase, deassert, end, t_ref, limit=TE_LIMIT, hold=RELOCK_HOLD):
    """Cycles from the standby pin's fall to the last reference cycle whose
    |te| exceeds limit or whose output phase is more than limit from its
    settled value. A cycle without a measured pulse counts as out of lock.
    None when the in-lock stretch that ends the span is shorter than hold."""
    pulses = np.asarray(pulses, dtype=float)
    te = np.asarray(te, dtype=float)
    phase = np.asarray(phase, dtype=float)
    cycles = int(round((end - deassert) / t_ref))
    if cycles < hold:
        raise ValueError(f"relock_count: {cycles} cycles, fewer than hold {hold}")
    slot_te = np.full(cycles, np.inf)
    slot_phase = np.full(cycles, np.nan)
    slots = np.floor((pulses - deassert) / t_ref).astype(int)
    for index, slot in enumerate(slots):
        if 0 <= slot < cycles and np.isfinite(te[index]) and np.isfinite(phase[index]):
            slot_te[slot] = abs(te[index])
            slot_phase[slot] = phase[index]
    tail = slot_phase[-hold:]
    if not np.all(np.isfinite(tail)):
        return None
    drift = np.abs(slot_phase - np.median(tail))
    out = ~(slot_te <= limit) | ~(drift <= limit)
    late = np.flatnonzero(out)
    count = int(late[-1]) + 1 if late.size else 0
    return count if cycles - count >= hold else None


def worse_wake(counts):
    """The larger relock count of the wakes; a wake without a count fails."""
    if not counts or any(count is None for count in counts):
        raise RunError("a wake did not relock within its span")
    return max(int(count) for count in counts)


def check_wake(initial_deg, target_deg, tolerance=WAKE_TOLERANCE):
    if not math.isfinite(initial_deg) or abs(initial_deg - target_deg) > tolerance:
        raise RunError(f"wake error {initial_deg:.1f} degrees, {target_deg:+.0f} plus or "
                       f"minus {tolerance:.0f} wanted")


def model_after_step(params, band, start, cycles, t_ref_new):
    """The cycle model and the reference FTL from the run's state at a pulse.

    start holds e (model convention), fine, acc and sd at that pulse. Returns
    the model's e before each pulse, the code in force and the integrator's
    code with its fraction, one a cycle."""
    plant = Plant(params.replace(jitter_s=0.0, arbiter_noise_s=0.0), band, start["fine"])
    plant.e = float(start["e"])
    ftl = Ftl()
    ftl.load(int(start["fine"]), tracking=True)
    ftl.acc = int(start["acc"])
    ftl.sd_error = int(start["sd"])
    fine = int(start["fine"])
    errors, codes, integrator = [], [], []
    for _ in range(cycles):
        integrator.append(ftl.acc / (1 << ftl.frac_bits))
        sample = plant.cycle(band, fine, 1, 1, t_ref=t_ref_new)
        held, _ = held_error(sample.e, plant.period(band, fine))
        errors.append(held)
        codes.append(fine)
        fine = ftl.step(sample.decision)
    return np.array(errors), np.array(codes), np.array(integrator)


def trajectory_error_pct(model, run):
    """RMS of model minus run over the run's largest excursion from its start."""
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.shape != run.shape or run.size < 2:
        raise ValueError("trajectories of unequal or too short length")
    excursion = float(np.max(np.abs(run - run[0])))
    if excursion <= 0:
        raise ValueError("the run's trajectory does not move, so no error can be scaled")
    return float(np.sqrt(np.mean((model - run) ** 2))) / excursion * 100.0


def step_errors(pre, edges, pulses, c, period):
    """Error of each pulse after the step, folded onto the nearer crossing as
    the model folds it. A pulse whose t_pre is missing, as where the ring
    slips a period, takes the nearest edge itself."""
    errors = []
    for value, pulse in zip(pre, pulses):
        if not math.isfinite(value):
            nearest = edges[np.argmin(np.abs(edges - pulse))]
            value = nearest
        errors.append(held_error(value - pulse - c, period)[0])
    return np.array(errors)


# ------------------------------------------------------------------------------
# The run, paused where it needs its own state
# ------------------------------------------------------------------------------

class Observer:
    """The run's pulses and edges at a pause."""

    def __init__(self, data, vdd, t_ref, rising=None):
        t = data["time"]
        self.now = float(t[-1])
        self.t_ref = t_ref
        self.pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], vdd / 2)
        self.edges = ring_edges(t, data["v(xip.ph0)"], data["v(xip.ph4)"])
        self.runs = {True: measure.crossings(t, data["v(xip.run)"], vdd / 2),
                     False: measure.crossings(t, data["v(xip.run)"], vdd / 2, rising=False)}
        self.rising = rising

    def offsets(self, rising=None):
        rising = self.rising if rising is None else rising
        pre, post = measure.injected_edges(self.edges[rising], self.pulses, self.t_ref,
                                           ratio=RATIO)
        return pre - self.pulses, post - self.pulses


def schedule_end(fref):
    """Longest run the schedule can make, in seconds."""
    cycles = (RELEASE_EDGE + BIAS_WAIT + RING_WAIT + SETTLE_MAX + WINDOW
              + (2 + NEUTRAL_EXTRA) * NEUTRAL_CYCLES + 4
              + 2 * (STOP_WAIT + STANDBY_SIT + 1 + RELEASE_WAIT + WAKE_MAX) + STEP_MAX + 6)
    return cycles / fref


def drive(env, session, stimulus, params, work):
    """Make the schedule on the paused run. Returns the marks of every
    segment and the choices made on the run's own state."""
    vdd = env["vdd"]
    t_ref = 1.0 / env["fref"]
    t_out = t_ref / RATIO
    lead = PAUSE_LEAD * t_ref
    marks = {"steps": []}

    def pause_at(trough):
        data = session.advance(trough - lead, PAUSE_SAVES)
        return Observer(data, vdd, t_ref, marks.get("rising"))

    def trough_after(t):
        return stimulus.next_phase(t, 0.75)

    def trace_now():
        return logic.read_cosim_trace(Path(work))

    # settle from the first pulse, judged at every cycle
    first_plan = (release_edge(BIAS_WAIT) + 0.25) * t_ref
    trough = trough_after(first_plan + (SETTLE_MIN - 1) * t_ref)
    while True:
        seen = pause_at(trough)
        started = min(edge[0] for edge in seen.edges.values() if edge.size) \
            if any(edge.size for edge in seen.edges.values()) else math.inf
        after = seen.pulses[seen.pulses > started]
        if after.size == 0:
            raise RunError("no pulse after the ring started")
        marks["first_pulse"] = float(after[0])
        rising = held_polarity(seen.edges, after[-SETTLE_HOLD:])
        x, _ = seen.offsets(rising)
        recent = x[-SETTLE_HOLD:]
        _, states, _ = trace_decisions(trace_now(), seen.pulses[-SETTLE_HOLD:], t_ref)
        settled = (np.all(np.isfinite(recent)) and np.ptp(recent) <= SETTLE_SPREAD
                   and np.all(states == STATE_TRACK))
        if settled or after.size >= SETTLE_MAX:
            break
        trough = trough_after(trough + 0.5 * t_ref)
    marks["rising"] = rising
    marks["settle_judged"] = int(settled)
    marks["window_start"] = seen.now

    # window
    trough = trough_after(seen.now + (WINDOW - 0.5) * t_ref)
    seen = pause_at(trough)
    marks["window_end"] = seen.now
    window = seen.pulses > marks["window_start"]
    if np.count_nonzero(window) != WINDOW:
        raise RunError(f"{np.count_nonzero(window)} pulses in the window, {WINDOW} planned")

    # neutral-point steps, each aimed from the ring's own edges
    c_guess = params.neutral_s
    sides = [1, -1]
    extra = 0
    neutral = None
    while sides:
        side = sides.pop(0)
        previous = float(seen.pulses[-1])
        pulse = stimulus.next_pulse_after(previous)
        edges = predict_edges(seen.edges[rising], previous, pulse + t_out, None)
        target = c_guess + side * NEUTRAL_REACH
        delay = aim_delay(edges, previous, pulse, target, t_ref)
        stimulus.delay(trough, delay, seen.now)
        marks["steps"].append({"time": trough, "delay": delay, "target": target,
                               "side": side})
        trough = trough_after(trough + (NEUTRAL_CYCLES - 0.5) * t_ref)
        seen = pause_at(trough)
        x, post = seen.offsets()
        local = (seen.pulses > marks["window_start"]) & np.isfinite(x) & np.isfinite(post)
        try:
            c_guess, _ = one_beta_line(x[local], post[local])
        except ValueError:
            pass
        if sides:
            continue
        try:
            neutral = fit_neutral(x[local], post[local])
            c_guess = neutral["c"]
        except ValueError:
            if extra == NEUTRAL_EXTRA:
                break
            extra += 1
            above = np.count_nonzero(x[local] > c_guess)
            below = np.count_nonzero(x[local] < c_guess)
            sides.append(1 if above < below else -1)
    marks["neutral_online_ps"] = c_guess * 1e12
    marks["neutral_online_fitted"] = int(neutral is not None)
    response = pulse_response(seen.pulses, marks["steps"], t_ref)
    marks["pulse_response"] = response

    # two standby periods, each woken into an aimed phase error
    for index, target_deg in enumerate(WAKE_DEG):
        rise = stimulus.next_phase(seen.now, PIN_PHASE)
        stimulus.standby(rise=rise)
        marks[f"standby{index}"] = rise
        before = seen
        trough = trough_after(rise + 1.5 * t_ref)
        while True:
            seen = pause_at(trough)
            stops = seen.runs[False][seen.runs[False] > rise]
            if stops.size:
                break
            if seen.now > rise + STOP_WAIT * t_ref:
                raise RunError(f"standby {index}: the ring did not stop within {STOP_WAIT} "
                               f"cycles of the pin")
            trough = trough_after(trough + 0.5 * t_ref)
        stop = float(stops[0])
        fall = stimulus.next_phase(max(stop + STANDBY_SIT * t_ref, seen.now), PIN_PHASE)
        stimulus.standby(fall=fall)
        marks[f"stop{index}"] = stop
        marks[f"deassert{index}"] = fall

        # the ring's period before the standby, moved to the code now held
        trace = trace_now()
        steady = steady_period(before.edges[rising], before.pulses, rise, t_ref)
        rows_before = trace_rows(trace, before.pulses[-1:], t_ref)
        band = int(trace["band"][rows_before[0]])
        fine_before = int(trace["fine"][rows_before[0]])

        trough = trough_after(fall + 1.5 * t_ref)
        while True:
            seen = pause_at(trough)
            releases = seen.runs[True][seen.runs[True] > fall]
            if releases.size:
                break
            if seen.now > fall + RELEASE_WAIT * t_ref:
                raise RunError(f"wake {index}: the ring did not restart within "
                               f"{RELEASE_WAIT} cycles of the pin")
            trough = trough_after(trough + 0.5 * t_ref)
        release = float(releases[0])
        releasing = seen.pulses[seen.pulses < release + 0.5 * t_out]
        if releasing.size == 0 or release - releasing[-1] > 0.5 * t_ref:
            raise RunError(f"wake {index}: no pulse released the ring")
        releasing = float(releasing[-1])
        if np.any(seen.pulses > release + 0.5 * t_ref):
            raise RunError(f"wake {index}: the first pulse after the release passed "
                           f"before the pause")
        trace = trace_now()
        fine_now = int(trace["fine"][-1])
        steady *= params.period(band, fine_now) / params.period(band, fine_before)
        pulse = stimulus.next_pulse_after(releasing)
        edges = predict_edges(seen.edges[rising], releasing, pulse + t_out, steady)
        target = c_guess + target_deg / 360.0 * t_out
        delay = aim_delay(edges, releasing, pulse, target, t_ref)
        delay = ((delay + t_out / 2) % t_out - t_out / 2) / response
        stimulus.delay(trough, delay, seen.now)
        marks[f"release{index}"] = release
        marks[f"wake_step{index}"] = trough
        marks[f"wake_delay{index}"] = delay
        marks[f"wake_steady{index}"] = steady
        marks[f"wake_fine{index}"] = fine_now

        # relock, judged at every cycle against the neutral point of the steps
        trough = trough_after(trough + 0.5 * t_ref)
        while True:
            seen = pause_at(trough)
            x, post = seen.offsets()
            span = seen.pulses > fall
            measured = span & np.isfinite(post)
            count = None
            if np.any(measured):
                end = float(seen.pulses[measured][-1]) + 0.5 * t_ref
                if end - fall >= RELOCK_HOLD * t_ref:
                    count = relock_count(seen.pulses[span], x[span] - c_guess,
                                         post[span] - c_guess, fall, end, t_ref)
            if count is not None or seen.now > fall + WAKE_MAX * t_ref:
                break
            trough = trough_after(trough + 0.5 * t_ref)
        marks[f"wake_end{index}"] = seen.now

    # the 1% step at the next crest, then the run to its settling
    crest = stimulus.next_phase(seen.now, 0.25)
    stimulus.retune(crest, 1 + STEP, seen.now)
    marks["ref_step"] = crest
    trough = trough_after(crest + (COMPARE_MIN - 0.5) * t_ref / (1 + STEP))
    while True:
        seen = pause_at(trough)
        x, _ = seen.offsets()
        after = seen.pulses > crest
        run_e = np.array([held_error(value - c_guess, t_out)[0] for value in x[after]
                          if math.isfinite(value)])
        settled = measure.settling_cycle(run_e, TE_LIMIT, hold=STEP_HOLD) \
            if run_e.size else None
        if (settled is not None and np.count_nonzero(after) >= COMPARE_MIN) \
                or np.count_nonzero(after) >= STEP_MAX:
            break
        trough = trough_after(trough + 0.5 * t_ref)
    # one more cycle closes the last pulse's edges and its count window
    end = trough_after(trough + 0.5 * t_ref)
    session.advance(end, PAUSE_SAVES)
    marks["end"] = end
    return marks


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

SEGMENT_BOUNDS = (("window", "window_start"), ("neutral", "window_end"),
                  ("standby0", "standby0"), ("wake0", "deassert0"),
                  ("standby1", "standby1"), ("wake1", "deassert1"), ("step", "ref_step"))


def segment_of(time, marks):
    """Segment of the schedule in which a time falls."""
    name = "settle"
    for label, mark in SEGMENT_BOUNDS:
        if time >= marks[mark]:
            name = label
    return name


def block_powers(data, vdd, t0, t1):
    return {block: measure.mean_power(data["time"], data[f"i(vdd_{block})"], vdd, t0, t1)
            for block in BLOCKS}


def figures(env, data, trace, ftl, marks, params, work):
    """Every figure of the run, unprefixed, and the failed checks."""
    vdd = env["vdd"]
    t_ref = 1.0 / env["fref"]
    t_out = t_ref / RATIO
    t = data["time"]
    values, failures = {}, []
    rising = bool(marks["rising"])

    # pulses with their captures in the trace, from the first after the release
    pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], vdd / 2)
    last_row = float(trace["time_ns"][-1]) * 1e-9
    pulses = pulses[(pulses >= marks["first_pulse"] - 1e-12) & (pulses < last_row)]
    values["first_pulse_ns"] = marks["first_pulse"] * 1e9
    edges = ring_edges(t, data["v(xip.ph0)"], data["v(xip.ph4)"])
    pre, post = measure.injected_edges(edges[rising], pulses, t_ref, ratio=RATIO)
    x = pre - pulses
    segments = np.array([segment_of(pulse, marks) for pulse in pulses])
    values["crossing_rising"] = int(rising)

    # neutral point and beta on the window and the steps
    local = np.isin(segments, ("window", "neutral")) & np.isfinite(pre) & np.isfinite(post)
    try:
        fit = fit_neutral(x[local], post[local] - pulses[local])
    except ValueError as error:
        raise RunError(f"neutral point: {error}") from error
    c = fit["c"]
    values["neutral_ps"] = c * 1e12
    values["neutral_uncertainty_ps"] = fit["c_error"] * 1e12
    values["neutral_corner_fit_ps"] = params.neutral_s * 1e12
    values["neutral_online_ps"] = marks["neutral_online_ps"]
    values["beta_late"] = fit["beta_late"]
    values["beta_early"] = fit["beta_early"]
    values["neutral_points"] = int(np.count_nonzero(fit["fitted"]))
    values["neutral_steps"] = len(marks["steps"])
    values["pulse_response"] = marks["pulse_response"]
    e = x - c
    shift = post - pre

    # settling before the window, then the window
    settle = np.flatnonzero(segments == "settle")
    window = np.flatnonzero(segments == "window")
    values["settle_cycles"] = int(settle.size)
    values["settle_judged_online"] = int(marks["settle_judged"])
    tail = e[settle[-SETTLE_HOLD:]]
    values["settled"] = int(tail.size == SETTLE_HOLD and np.all(np.isfinite(tail))
                            and np.all(np.abs(tail) <= TE_LIMIT))
    if not values["settled"]:
        failures.append("the errors were not within 25 ps over the last settle cycles")
    if window.size != WINDOW or not np.all(np.isfinite(e[window])):
        raise RunError(f"{window.size} measured pulses in the window, {WINDOW} expected")
    values["te_ps"] = float(np.max(np.abs(e[window]))) * 1e12
    values["te_mean_ps"] = float(np.mean(e[window])) * 1e12
    values["te_corner_fit_ps"] = float(np.max(np.abs(x[window] - params.neutral_s))) * 1e12

    # eight ring cycles in every cycle of the window and the steps
    offset = t_out / 2 if rising else 0.0
    counts = np.full(pulses.size, -1)
    closed = pulses[pulses + offset <= t[-1]]
    counts[:closed.size - 1] = cycle_counts(edges[True], closed, offset, t[-1])
    judged_counts = counts[np.isin(segments, ("window", "neutral"))]
    values["count_ok"] = int(np.all(judged_counts == RATIO))
    values["count_min"] = int(judged_counts.min())
    values["count_max"] = int(judged_counts.max())

    # decisions against the run's own neutral point
    decisions, states, rows = trace_decisions(trace, pulses, t_ref)
    judged_span = np.flatnonzero(np.isin(segments, ("window", "neutral")) & np.isfinite(e))
    reach = (-params.early_reach_s, t_out / 4)
    bound = sign_bound(params)
    judged, agreed, mask = judge_signs(e[judged_span], decisions[judged_span], bound, reach)
    judged_mask = np.zeros(pulses.size, dtype=bool)
    judged_mask[judged_span] = mask
    values["sign_bound_ps"] = bound * 1e12
    values["sign_judged"] = judged
    values["sign_agreed"] = agreed
    values["sign_ok"] = int(judged >= SIGN_JUDGED_MIN and agreed == judged)
    values["track_window"] = int(np.all(states[window] == STATE_TRACK))

    # spur and power over the window
    start, end = pulses[window[0] - 1], pulses[window[-1]]
    inside = t <= end
    values["spur_dbc"] = measure.spur_dbc(t[inside], data["v(out0)"][inside], env["fref"],
                                          ratio=RATIO, cycles=WINDOW)
    powers = block_powers(data, vdd, start, end)
    for block, power in powers.items():
        values[f"power_{block}_mw"] = power * 1e3
    values["power_mw"] = sum(powers.values()) * 1e3
    values["vring_window_v"] = time_mean(t, data["v(xip.vring)"], start, end)

    # standby: from half a cycle after the ring stops to the pin's fall
    stop, deassert = marks["stop0"], marks["deassert0"]
    if deassert - stop < t_ref:
        raise RunError("the ring did not stop for a whole cycle in the first standby")
    standby = block_powers(data, vdd, stop + 0.5 * t_ref, deassert)
    for block, power in standby.items():
        values[f"standby_power_{block}_mw"] = power * 1e3
    values["standby_power_mw"] = sum(standby.values()) * 1e3
    values["standby_pin_cycles"] = (deassert - marks["standby0"]) / t_ref

    # wakes
    relocks = []
    for index, target in enumerate(WAKE_DEG):
        deassert = marks[f"deassert{index}"]
        release = marks[f"release{index}"]
        after = np.flatnonzero((pulses > release + 0.5 * t_ref) & np.isfinite(e))
        if after.size == 0:
            raise RunError(f"wake {index}: no measured pulse after the release")
        first = int(after[0])
        if pulses[first] > release + 1.5 * t_ref:
            failures.append(f"wake {index}: the first pulse after the release has no error")
        initial = float(e[first]) / t_out * 360.0
        values[f"relock{index}_initial_deg"] = initial
        values[f"relock{index}_delay_ps"] = marks[f"wake_delay{index}"] * 1e12
        try:
            check_wake(initial, target)
        except RunError as error:
            failures.append(f"wake {index}: {error}")
        span = np.flatnonzero((pulses > deassert) & (pulses < marks[f"wake_end{index}"]))
        count = relock_count(pulses[span], e[span], post[span] - pulses[span] - c, deassert,
                             marks[f"wake_end{index}"], t_ref)
        values[f"relock{index}_cycles"] = -1 if count is None else count
        values[f"relock{index}_span_cycles"] = int(round((marks[f"wake_end{index}"] - deassert)
                                                         / t_ref))
        relocks.append(count)
    try:
        values["relock_cycles"] = worse_wake(relocks)
    except RunError as error:
        failures.append(str(error))

    # the 1% step against the model from the run's state
    fine = np.asarray(trace["fine"])[rows]
    band = int(np.asarray(trace["band"])[rows][-1])
    acc = np.asarray(ftl["acc"])[rows]
    sd = np.asarray(ftl["sd_error"])[rows]
    after = np.flatnonzero(pulses > marks["ref_step"])
    if after.size < COMPARE_MIN:
        raise RunError(f"{after.size} pulses after the step, {COMPARE_MIN} needed")
    period = params.period(band, int(fine[after[0]]))
    run_e = step_errors(pre[after], edges[rising], pulses[after], c, period)
    values["step_missing_pre"] = int(np.count_nonzero(~np.isfinite(pre[after])))
    settled = measure.settling_cycle(run_e, TE_LIMIT, hold=STEP_HOLD)
    values["step_settled_cycle"] = -1 if settled is None else int(settled)
    cycles = after.size if settled is None else int(min(max(settled, COMPARE_MIN), after.size))
    after = after[:cycles]
    run_e = run_e[:cycles]
    start = {"e": run_e[0], "fine": int(fine[after[0]]), "acc": int(acc[after[0]]),
             "sd": int(sd[after[0]])}
    model_e, model_fine, model_code = model_after_step(params, band, start, cycles,
                                                       t_ref / (1 + STEP))
    run_code = acc[after] / FRACTION
    values["model_cycles"] = cycles
    values["model_phase_err_pct"] = trajectory_error_pct(model_e, run_e)
    values["model_fine_err_pct"] = trajectory_error_pct(model_code, run_code)
    values["step_run_peak_ps"] = float(np.max(np.abs(run_e))) * 1e12
    values["step_model_peak_ps"] = float(np.max(np.abs(model_e))) * 1e12
    step_counts = counts[after]
    values["step_slips"] = int(np.count_nonzero((step_counts != RATIO) & (step_counts >= 0)))
    values["step_run_fine_moved"] = int(fine[after[-1]] - fine[after[0]])
    values["step_model_fine_moved"] = int(model_fine[-1] - model_fine[0])
    values["fine_start"] = int(fine[0])
    values["fine_end"] = int(fine[-1])
    write_step(Path(work) / "step.csv", run_e, model_e, fine[after], model_fine, run_code,
               model_code)

    # one row a reference cycle from the first pulse on
    write_cycles(Path(work), trace, pulses, rows, segments, e, shift, counts, decisions,
                 judged_mask, marks)
    return values, failures


def write_step(path, run_e, model_e, run_fine, model_fine, run_code, model_code):
    lines = ["cycle,run_e_ps,model_e_ps,run_fine,model_fine,run_code,model_code"]
    for k in range(run_e.size):
        lines.append(f"{k},{run_e[k] * 1e12:.2f},{model_e[k] * 1e12:.2f},{int(run_fine[k])},"
                     f"{int(model_fine[k])},{run_code[k]:.4f},{model_code[k]:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_cycles(work, trace, pulses, rows, segments, e, shift, counts, decisions, judged,
                 marks):
    """cycles.csv: one row a reference cycle from the first pulse, nan where
    no pulse was measured."""
    times = np.asarray(trace["time_ns"]) * 1e-9
    first = int(rows[0])
    by_row = {int(row): index for index, row in enumerate(rows)}
    lines = ["cycle,pulse_ns,segment,e_ps,shift_ps,count,decision,judged,state,fine"]
    for row in range(first, times.size):
        index = by_row.get(row)
        state, fine = trace["state"][row], trace["fine"][row]
        if index is None:
            segment = segment_of(times[row], marks)
            lines.append(f"{row - first},nan,{segment},nan,nan,-1,0,0,{state},{fine}")
            continue
        lines.append(f"{row - first},{pulses[index] * 1e9:.4f},{segments[index]},"
                     f"{e[index] * 1e12:.2f},{shift[index] * 1e12:.2f},{int(counts[index])},"
                     f"{int(decisions[index])},{int(judged[index])},{state},{fine}")
    Path(work / "cycles.csv").write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def analyse(env, work, marks, params):
    data = measure.read_wrdata(Path(work) / RECORD)
    trace = logic.read_cosim_trace(work)
    ftl = logic.read_ftl_trace(work)
    if ftl["cycle"] != trace["cycle"]:
        raise RunError("the FTL trace and the controller trace disagree on their cycles")
    return figures(env, data, trace, ftl, marks, params, work)


def run(env, band, fine, params, wtrim):
    """One transistor run from the fit's codes in acquisition, paused to aim
    each step on its own state. Returns the figures, named tran_*, the
    failed checks and the CPU seconds of ngspice and of the pauses."""
    work = Path(env["work"]) / "fullrun"
    work.mkdir(parents=True, exist_ok=True)
    t_ref = 1.0 / env["fref"]
    t_out = t_ref / RATIO
    vvp = logic.compile_cosim(work, band, fine, track=False, wtrim=wtrim, bias_wait=BIAS_WAIT,
                              ftl_trace=True)
    deck = work / "fullrun.sp"
    max_step = write_deck(env, deck, vvp, t_out)
    (work / "params.json").write_text(params.to_json())

    session = spice.Session(deck, cosim.tran_command(max_step, schedule_end(env["fref"])))
    stimulus = Stimulus(env["fref"], session)
    own = resource.getrusage(resource.RUSAGE_SELF)
    try:
        marks = drive(env, session, stimulus, params, work)
        marks["events"] = stimulus.events
        (work / "marks.json").write_text(json.dumps(marks, indent=1))
        cpu = session.finish(RECORD, SAVES, trace=logic.COSIM_TRACE,
                             trace_rows=int(marks["end"] / t_ref) - 2)
    except BaseException:
        session.abort()
        raise
    used = resource.getrusage(resource.RUSAGE_SELF)
    pause_cpu = used.ru_utime + used.ru_stime - own.ru_utime - own.ru_stime
    print(f"tran_run_cpu_s = {cpu:.1f}", flush=True)
    print(f"tran_pause_cpu_s = {pause_cpu:.1f}", flush=True)

    values, failures = analyse(env, work, marks, params)
    cycles = marks["end"] / t_ref
    values["cycles"] = int(round(cycles))
    values["cpu_s"] = cpu + pause_cpu
    values["cpu_per_cycle_s"] = (cpu + pause_cpu) / cycles
    return {f"tran_{name}": value for name, value in values.items()}, failures, cpu + pause_cpu
