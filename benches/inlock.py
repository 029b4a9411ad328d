# ------------------------------------------------------------------------------
# inlock.py  short transistor run of the whole top, locked in its window
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from benches import cosim, logic, loop, measure, spice   # noqa: E402
from model.sokil_model import Sample                      # noqa: E402

RATIO           = 8
SETTLE          = 34                 # cycles from the first pulse to the window: acquisition and hand-over
WINDOW          = 10                 # cycles of TE, spur and power
STEP_DEG        = 20.0               # reference steps, degrees of the output period
STEP_CYCLES     = 2                  # cycles after each step
SIGN_MARGIN     = 3e-12              # added to the detector's own bound
SIGN_JUDGED_MIN = 4
STATE_TRACK     = 5                  # sequencer state of tracking in STATUS

# A window fit further than this from the corner fit has fitted the release
# transient rather than the injection, so the corner fit's beta and c stand.
FIT_BETA_RATIO  = 2.0
FIT_NEUTRAL_S   = 25e-12

# 60 steps a ring cycle hold every cycle's timing error within 1.1 ps of
# 125 steps at ss 100 MHz and halve the rows; below 60 the error control
# sets the rows and each costs more (runs/loop4/inlock_steps.txt).
LOOP_STEPS      = 60                 # largest time step, a ring cycle over this
TRTOL           = 7
LOGIC_DELAY     = 40e-12             # longer than the largest time step at 600 MHz

# The wrapper's control write restarts the sequencer at reference edge 10
# and BIASWAIT lands two edges later. Preset without tracking, wake then
# releases the ring at once, it runs free for the controller's RING_WAIT
# cycles, and the first pulse comes at edge 17 + BIASWAIT, never before 19
# (typical, 100 MHz: ring released at 13.9 cycles, first pulse at 19.3).
RELEASE_EDGE    = 13
RING_WAIT       = 4
BIAS_WAIT_MIN   = 2

# The bias needs no wait beyond the register writes. enable resets high,
# so en_bias rises at the first reference edge, and at the release vring
# stands within about 1 mV of its standby level, against a step of about
# 16 mV that the release itself makes (typical, 100 MHz).
BIAS_WAIT       = BIAS_WAIT_MIN

TOP = ROOT / "cells" / "sokil.spice"

# nodes of the analog top, none inside its cells
SAVES = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(xip.vring)", "v(out0)",
         "v(ref_clk)", "i(vsupply)"]
RECORD = "inlock.txt"


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

def release_edge(bias_wait):
    """Reference edge of the first pulse."""
    return RELEASE_EDGE + max(int(bias_wait), BIAS_WAIT_MIN) + RING_WAIT


def schedule(fref, t_out, bias_wait):
    """Reference with its two steps, the planned times and tstop.

    The times are rising zero crossings of the reference. The pulse centres
    follow them by under a quarter period, and each step starts at the peak
    after one.
    """
    t_ref = 1.0 / fref
    reference = loop.Reference(fref)
    release = (release_edge(bias_wait) + 0.25) * t_ref
    marks = {"release": release,
             "window_start": release + SETTLE * t_ref,
             "window_end": release + (SETTLE + WINDOW) * t_ref}
    step = STEP_DEG / 360.0 * t_out
    marks["step_up"] = reference.delay(marks["window_end"] + 0.1 * t_ref, step)
    marks["step_down"] = reference.delay(marks["step_up"] + (STEP_CYCLES - 0.1) * t_ref, -step)
    # one more pulse after the last stepped cycle closes its count window
    tstop = marks["step_down"] + (STEP_CYCLES + 1) * t_ref
    return reference, marks, tstop


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def write_deck(env, path, vvp, reference, tstop, t_out):
    vdd = env["vdd"]
    max_step = t_out / LOOP_STEPS
    if LOGIC_DELAY <= max_step:
        raise ValueError(f"logic delay {LOGIC_DELAY:g} s does not exceed the time step"
                         f" {max_step:g} s, so Icarus could be asked to step back")
    outs = " ".join(f"out{k}" for k in range(8))
    lines = [
        f"* sokil in-lock bench, {env['corner']}, {env['fref'] / 1e6:g} MHz reference",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {TOP}",
        "",
        "* supply",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* crystal reference with two phase steps, through the pad",
        f"vphase ref_phase 0 pwl({reference.pwl(tstop)})",
        f"bref ref_src vss v = {loop.REF_AMPLITUDE} * sin(v(ref_phase))",
        f"rref ref_src ref_pad {loop.REF_SOURCE_OHM}",
        f"cpad ref_pad vss {loop.PAD_CAP:g}",
        "",
        "* system pins of the logic",
        f"vstandby standby vss pwl({loop.standby_pwl([], vdd, tstop)})",
        # Icarus only sees a reset that falls after time zero
        f"vreset rst_n vss pwl(0 {vdd} 200p {vdd} 300p 0 2n 0 2.1n {vdd})",
        "cclk_logic ref_clk vss 20f",
        "cdiv_logic div_clk vss 10f",
        "",
        f"xip ref_pad {outs}",
        "+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5",
        "+ wtrim0 wtrim1 wtrim2 en_bias wake en_div inj_en ref_clk",
        "+ early_a late_a early_b late_b level div_clk vdd vdd vdd vdd vdd vdd vss sokil",
        "",
        *loop.lane_loads(),
        "",
        cosim.netlist(vvp, vdd, logic_delay=LOGIC_DELAY),
        *cosim.control(SAVES, RECORD, tstop, max_step, TRTOL),
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Edge count and decision sign
# ------------------------------------------------------------------------------

def cycle_counts(edges, pulses, offset, record_end):
    """Edges in each reference cycle, one window from offset after a pulse
    centre to offset after the next, for every pair of pulses."""
    edges = np.asarray(edges, dtype=float)
    pulses = np.asarray(pulses, dtype=float)
    if edges.ndim != 1 or pulses.ndim != 1:
        raise ValueError("cycle_counts: edges and pulses must be 1-D")
    if pulses.size < 2:
        raise ValueError(f"cycle_counts: {pulses.size} pulses, at least 2 needed")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(pulses))):
        raise ValueError("cycle_counts: NaN or inf in the input")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(pulses) <= 0):
        raise ValueError("cycle_counts: edges and pulses must be strictly increasing")
    offset = float(offset)
    if not math.isfinite(offset) or offset < 0:
        raise ValueError(f"cycle_counts: offset {offset} must be finite and not negative")
    if offset >= float(np.min(np.diff(pulses))):
        raise ValueError(f"cycle_counts: offset {offset:.4g} s reaches the next pulse")
    bounds = pulses + offset
    if bounds[-1] > float(record_end):
        raise ValueError(f"cycle_counts: the last window ends at {bounds[-1]:.6g} s, "
                         f"after the record at {float(record_end):.6g} s")
    return np.diff(np.searchsorted(edges, bounds, side="left"))


def sign_bound(params):
    """Least |e| at which the detector must read the sign of e. The loop
    balances where detect_gain g - detect_offset + offset = 0 and dithers
    within the dead zone around it."""
    offset = max(abs(params.detect_offset_s - params.offset_a_s),
                 abs(params.detect_offset_s - params.offset_b_s))
    beta = min(params.beta_late, params.beta_early)
    return (offset + params.dead_zone_s) / (params.detect_gain * beta) + SIGN_MARGIN


def judge_signs(e, decisions, bound, reach=(-math.inf, math.inf)):
    """Cycles judged and those whose decision has the sign of e. A cycle is
    judged when |e| exceeds bound and e lies inside reach, the span in which
    the detector reads the held crossing. A judged cycle without a decision
    does not agree. Returns both counts and the mask of judged cycles."""
    e = np.asarray(e, dtype=float)
    decisions = np.asarray(decisions)
    if e.ndim != 1 or decisions.ndim != 1 or e.size == 0:
        raise ValueError("judge_signs: e and decisions must be non-empty 1-D arrays")
    if e.size != decisions.size:
        raise ValueError(f"judge_signs: {e.size} errors but {decisions.size} decisions")
    if not np.all(np.isfinite(e)):
        raise ValueError("judge_signs: NaN or inf in e")
    if not np.all(np.isin(decisions, (-1, 0, 1))):
        raise ValueError("judge_signs: decisions must be -1, 0 or 1")
    bound = float(bound)
    if not math.isfinite(bound) or bound <= 0:
        raise ValueError(f"judge_signs: bound {bound} must be positive")
    low, high = (float(limit) for limit in reach)
    if not low < -bound < bound < high:
        raise ValueError(f"judge_signs: reach {low:.4g} to {high:.4g} s leaves nothing "
                         f"beyond the bound")
    judged = (np.abs(e) > bound) & (e > low) & (e < high)
    agreed = judged & (decisions == np.sign(e))
    return int(np.count_nonzero(judged)), int(np.count_nonzero(agreed)), judged


def trace_decisions(trace, pulses, t_ref):
    """The controller's decision for each pulse: the captures in the first
    trace row after it, which the next rising edge reads."""
    times = np.asarray(trace["time_ns"]) * 1e-9
    rows = np.searchsorted(times, pulses, side="right")
    if rows.size and (rows[-1] >= times.size or np.any(times[rows] - pulses > t_ref)):
        raise ValueError("the logic trace has no row within a cycle after every pulse")
    decisions, states = [], []
    for row in rows:
        sample = Sample(trace["early_a"][row], trace["late_a"][row], trace["early_b"][row],
                        trace["late_b"][row], trace["level"][row], 0.0, 0.0, 0.0, True, True)
        decisions.append(sample.decision)
        states.append(trace["state"][row])
    return np.array(decisions), np.array(states), rows


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def ring_edges(t, ph0, ph4, pulses):
    """Rising and falling crossings of ph0 - ph4, and whether the pulses
    hold the rising one."""
    rising = measure.crossings(t, ph0 - ph4, 0.0)
    falling = measure.crossings(t, ph0 - ph4, 0.0, rising=False)

    def distance(edges):
        if edges.size < 2:
            return math.inf
        index = np.clip(np.searchsorted(edges, pulses), 1, edges.size - 1)
        return float(np.median(np.minimum(abs(edges[index] - pulses),
                                          abs(edges[index - 1] - pulses))))

    return rising, falling, distance(rising) <= distance(falling)


def errors_with_fallback(edges, pulses, window_end, params):
    """Timing errors of every cycle. beta and c are fitted on the window
    when its spread allows, else taken from the corner fit."""
    corner_beta = 0.5 * (params.beta_late + params.beta_early)
    fitted = pulses[pulses <= window_end + 1e-12]
    try:
        window_fit = measure.timing_errors(edges, np.append(fitted, pulses[fitted.size]),
                                           ratio=RATIO, settled=WINDOW)
        beta, c = window_fit["beta"], window_fit["c"]
        if not (1 / FIT_BETA_RATIO <= beta / corner_beta <= FIT_BETA_RATIO
                and abs(c - params.neutral_s) <= FIT_NEUTRAL_S):
            raise ValueError(f"window fit beta {beta:.3g}, c {c * 1e12:.1f} ps is far "
                             f"from the corner fit")
        from_window = 1
    except ValueError as error:
        print(f"in-lock run: beta and c from the corner fit ({error})", file=sys.stderr)
        beta, c, from_window = corner_beta, params.neutral_s, 0
    errors = measure.timing_errors(edges, pulses, ratio=RATIO, beta=beta, c=c)
    return errors, from_window


def time_mean(t, v, t0, t1):
    inner = (t > t0) & (t < t1)
    times = np.concatenate(([t0], t[inner], [t1]))
    values = np.interp(times, t, v)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times)) / (t1 - t0))


def figures(env, data, trace, marks, params, work):
    vdd = env["vdd"]
    t_ref = 1.0 / env["fref"]
    t_out = t_ref / RATIO
    t = data["time"]
    values = {}

    # release and the held crossing
    pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], vdd / 2)
    rising, falling, held_rising = ring_edges(t, data["v(xip.ph0)"], data["v(xip.ph4)"],
                                              pulses)
    if rising.size == 0 or falling.size == 0:
        raise ValueError("the ring never ran")
    # the ring runs free from wake, and the first pulse after its first edge
    # starts the injected run
    first_edge = min(rising[0], falling[0])
    release = int(np.searchsorted(pulses, first_edge))
    if release >= pulses.size:
        raise ValueError("no pulse after the ring started")
    # A first pulse a cycle early only lengthens the wait before the steps;
    # a late one would put the steps inside the window.
    early = marks["release"] - pulses[release]
    if not -0.5 * t_ref <= early <= 1.5 * t_ref:
        raise ValueError(f"the first pulse came at {pulses[release] * 1e9:.2f} ns, "
                         f"the schedule planned {marks['release'] * 1e9:.2f} ns")
    pulses = pulses[release:]
    if pulses.size < SETTLE + WINDOW + 2 * STEP_CYCLES + 2:
        raise ValueError(f"{pulses.size} pulses from the release, the schedule has "
                         f"{SETTLE + WINDOW + 2 * STEP_CYCLES + 2}")
    values["release_ns"] = float(pulses[0] * 1e9)
    values["crossing_rising"] = int(held_rising)

    # eight ring cycles in every reference cycle
    last = int(np.searchsorted(pulses, t[-1] - t_out, side="right")) - 1
    offset = t_out / 2 if held_rising else 0.0
    # The release cycle holds seven: the first period after the releasing
    # pulse is long, and the next pulse holds the edge before it. The run is
    # in lock from the window on, so the count is judged from there.
    counts = cycle_counts(rising, pulses[:last + 1], offset, t[-1])
    values["count_release_min"] = int(counts[:SETTLE].min())
    wrong = np.flatnonzero(counts[SETTLE:] != RATIO) + SETTLE
    values["count_ok"] = int(wrong.size == 0)
    values["count_min"] = int(counts.min())
    values["count_max"] = int(counts.max())
    values["count_cycles"] = int(counts.size)
    values["count_wrong"] = int(wrong.size)
    values["count_first_wrong"] = int(wrong[0]) if wrong.size else -1

    # spur and power over the window
    window_start = pulses[SETTLE]
    window_end = pulses[SETTLE + WINDOW]
    if not -0.5 * t_ref <= marks["window_end"] - window_end <= 1.5 * t_ref:
        raise ValueError("the window does not end at the planned cycle")
    inside = t <= window_end
    values["spur_dbc"] = measure.spur_dbc(t[inside], data["v(out0)"][inside], env["fref"],
                                          ratio=RATIO, cycles=WINDOW)
    # analog top only, the controller in d_cosim draws nothing from vsupply
    values["power_mw"] = measure.mean_power(t, data["i(vsupply)"], vdd, window_start,
                                            window_end) * 1e3

    # ring supply in the cycle before the release and over the window
    vring = data["v(xip.vring)"]
    values["vring_standby_v"] = time_mean(t, vring, pulses[0] - t_ref, pulses[0])
    values["vring_window_v"] = time_mean(t, vring, window_start, window_end)

    # timing error and decisions
    edges = rising if held_rising else falling
    values["sign_bound_ps"] = sign_bound(params) * 1e12
    try:
        errors, from_window = errors_with_fallback(edges, pulses, window_end, params)
    except ValueError as error:
        print(f"in-lock run: timing error not measured: {error}", file=sys.stderr)
        values.update(sign_judged=0, sign_agreed=0, sign_ok=0)
        return values
    e = errors["e"]
    in_window = ((errors["pulse"] > window_start + 1e-12)
                 & (errors["pulse"] <= window_end + 1e-12))
    if np.count_nonzero(in_window) != WINDOW:
        raise ValueError(f"{np.count_nonzero(in_window)} timing errors in the window, "
                         f"{WINDOW} expected")
    values["te_ps"] = float(np.abs(e[in_window]).max()) * 1e12
    values["te_mean_ps"] = float(e[in_window].mean()) * 1e12
    values["fit_window"] = from_window
    values["beta"] = errors["beta"]
    values["neutral_ps"] = errors["c"] * 1e12
    values["step_up_e_ps"] = float(e[errors["pulse"] > marks["step_up"]][0]) * 1e12
    values["step_down_e_ps"] = float(e[errors["pulse"] > marks["step_down"]][0]) * 1e12

    # An edge earlier than the fit's reach passes both taps before the pulse
    # and the detector reads only its offset, and a quarter period out the
    # other crossing of ph0 is the held one, so neither is judged.
    decisions, states, rows = trace_decisions(trace, errors["pulse"], t_ref)
    reach = (-params.early_reach_s, t_out / 4)
    judged, agreed, mask = judge_signs(e, decisions, sign_bound(params), reach)
    values["sign_out_of_reach"] = int(np.count_nonzero((e <= reach[0]) | (e >= reach[1])))
    values["sign_judged"] = judged
    values["sign_agreed"] = agreed
    values["sign_ok"] = int(judged >= SIGN_JUDGED_MIN and agreed == judged)

    # the window's figures are those of tracking only if acquisition has ended
    window_states = states[in_window]
    values["track_window"] = int(np.all(window_states == STATE_TRACK))
    values["track_first_cycle"] = int(np.argmax(states == STATE_TRACK)) \
        if np.any(states == STATE_TRACK) else -1

    fine = np.asarray(trace["fine"])[rows]
    values["fine_start"] = int(fine[0])
    values["fine_end"] = int(fine[-1])
    write_cycles(work / "cycles.csv", errors, counts, decisions, states, mask, fine, pulses,
                 (window_start, window_end))
    return values


def segment_of(pulse, window):
    """settle before the window, window, then the sign-test steps."""
    if pulse <= window[0] + 1e-12:
        return "settle"
    return "window" if pulse <= window[1] + 1e-12 else "neutral"


def write_cycles(path, errors, counts, decisions, states, judged, fine, pulses, window):
    """One row a measured cycle, counted from the release pulse."""
    rows = ["cycle,pulse_ns,segment,e_ps,shift_ps,count,decision,judged,state,fine"]
    for k, pulse in enumerate(errors["pulse"]):
        cycle = int(np.argmin(np.abs(pulses - pulse)))
        count = int(counts[cycle]) if cycle < counts.size else -1
        rows.append(f"{cycle},{pulse * 1e9:.4f},{segment_of(pulse, window)},"
                    f"{errors['e'][k] * 1e12:.2f},"
                    f"{errors['shift'][k] * 1e12:.2f},{count},{int(decisions[k])},"
                    f"{int(judged[k])},{int(states[k])},{int(fine[k])}")
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def run(env, band, fine, params, wtrim, bias_wait):
    """The in-lock run from the preset codes. Returns its figures, named
    tran_*, and the ngspice CPU seconds."""
    work = Path(env["work"]) / "inlock"
    work.mkdir(parents=True, exist_ok=True)
    t_ref = 1.0 / env["fref"]
    t_out = t_ref / RATIO

    reference, marks, tstop = schedule(env["fref"], t_out, bias_wait)
    # Acquisition from the fit's code, a few LSB from the lock code, hands
    # over to tracking within the settle cycles.
    vvp = logic.compile_cosim(work, band, fine, track=False, wtrim=wtrim, bias_wait=bias_wait)
    deck = work / "inlock.sp"
    write_deck(env, deck, vvp, reference, tstop, t_out)
    cpu = spice.run(deck, tstop=tstop, record=RECORD, trace=logic.COSIM_TRACE,
                             trace_rows=int(tstop / t_ref) - 2)
    data = measure.read_wrdata(work / RECORD)
    trace = logic.read_cosim_trace(work)

    values = figures(env, data, trace, marks, params, work)
    cycles = tstop / t_ref
    values["cycles"] = int(round(cycles))
    values["cycles_after_release"] = int(round((tstop - values["release_ns"] * 1e-9) / t_ref))
    values["cpu_s"] = cpu
    values["cpu_per_cycle_s"] = cpu / cycles

    return {f"tran_{name}": value for name, value in values.items()}, cpu
