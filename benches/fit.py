# ------------------------------------------------------------------------------
# fit.py  corner fit of the blocks for the model
# ------------------------------------------------------------------------------
"""Short transistor runs at the corner measure the ring's tuning around the
target band, the injection's correction against the ring edge error, the
detector's offset, dead zone, resolving time and capture timing, and the
DAC's current at every code. corner_fit returns those figures and the
Params fitted to them. Every bench that needs the fit makes its own."""

import concurrent.futures
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import measure            # noqa: E402
from benches import spice              # noqa: E402
from model import fit as model_fit     # noqa: E402
from model import loop as model_loop   # noqa: E402
from model.sokil_model import RATIO, Params, correction  # noqa: E402

TOP = ROOT / "cells" / "sokil.spice"

COARSE_STEPS     = 50
INJECT_STEPS     = 100
SWEEP_STEPS      = 100
START_CYCLES     = 4           # ring cycles from the release to a steady swing
COARSE_SETTLE    = 2           # after a band change, in the coarse run
SETTLE_CYCLES    = 3           # after a code change
COARSE_CYCLES    = 2           # measured a coarse segment
FINE_CYCLES      = 2           # measured a fine segment
COARSE_BANDS     = (4, 16, 28) # spread so that the target band is interpolated
COARSE_MARGIN    = 1.2         # the coarse run allows a ring this much slower
FINE_MARGIN      = 1.1
COARSE_RESIDUAL  = 5e-12
FINE_CODES       = (8, 56)
FINE_LOW         = -2          # fine code range, extrapolated, that keeps a band
FINE_HIGH        = 65
FINE_KEEP        = (12, 52)    # codes that leave tracking room on both sides
RELEASE_S        = 0.1e-9      # wake, with the reference low
FIRST_PULSE_EDGE = 2           # first pulse two cycles after release, past the bias's fastest settling
ERRORS_QUARTER   = (0.05, -0.05, 0.2, 0.5, -0.5)   # planned, over T/4
GUESS_BETA       = 0.55
GUESS_NEUTRAL    = 50e-12
TAIL_CYCLES      = 9           # ring cycles run after the last pulse, one past the framing pulse
PROBE_TAIL       = 0.25        # reference cycles run after the first pulse edge
REF_AMPLITUDE    = 0.4
REF_SOURCE_OHM   = 50.0
PAD_CAP          = 1e-12
DRIVER_OHM       = 1e3
RESET_WTRIM      = 4           # pulse width trim unless the bench sets env['wtrim']
LAG_COARSE       = np.array([-24, -16, -8, -4, -2, 0, 2, 4, 6, 8, 16, 24]) * 1e-12
LAG_WIDE         = np.arange(-72, 72.01, 6) * 1e-12
LAG_FINE_STEP    = 0.25e-12
ROW_CYCLES       = 3           # ring cycles a lag, with captures 1.5 periods apart
RESOLVE_GAPS     = np.array([2, 4, 8, 16]) * 1e-12
# At ss and 75 MHz the latch still arms for an edge 240 ps after the
# pulse's planned place, so the coarse arming shifts reach twice as far.
# Their 80 ps step halves to the 10 ps bracket in three rounds, as many as
# the lags take from their 2 ps steps.
ARM_COARSE       = np.arange(-120, 520.1, 80) * 1e-12
ARM_STEP         = 10e-12      # arming bracket left by the bisection
ARM_GAP          = 20e-12      # past the balance, in the arming sweep
BISECT_ROUNDS    = 6
PULSE_WIDTH      = 200e-12
PULSE_EDGE       = 30e-12
READ_GUARD       = 20e-12      # a capture is read this long before the next samp_clk
PARALLEL         = 2
EDGE_RESIDUAL    = 1e-12       # largest misfit of a free-running edge line
COARSE_TRTOL     = 7           # transient tolerances, see control_block
INJECT_TRTOL     = 7
SWEEP_TRTOL      = 7


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def environment():
    header = Path(spice.setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(spice.setting("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    work = Path(spice.setting("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return {
        "header": header, "netlist": netlist, "work": work,
        "vdd": float(spice.setting("SIGNOFF_VDD")),
        "fref": spice.reference_mhz() * 1e6,
        "corner": spice.setting("SIGNOFF_CORNER"),
    }


def bits(value, width):
    return [(int(value) >> bit) & 1 for bit in range(width)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def stepped(levels, vdd, edge=50e-12):
    """PWL points of a logic level that changes at given times: [(t, bit)]."""
    points = [(0.0, vdd * levels[0][1])]
    for time, level in levels[1:]:
        points += [(time, points[-1][1]), (time + edge, vdd * level)]
    return points


def driver(name, points):
    return [f"v{name}_src {name}_src vss {pwl(points)}",
            f"r{name}_drv {name}_src {name} {DRIVER_OHM:g}"]


def control_block(saves, waves, tstop, tmax, trtol):
    # Gmin stepping fails on the stopped ring at ff, where source stepping
    # finds the operating point, so the solver goes straight to the latter.
    # Every run keeps the default trtol of 7, which lengthens the ring period
    # by 0.05 to 0.2% at 50 steps a cycle against trtol 1. The fine tuning
    # and the injection runs take 100 steps a cycle, which costs a tenth more
    # than 50 at trtol 7, and the fine points then share the probe's steps.
    return [
        ".control",
        "set num_threads=1",
        f"option method=trap gminsteps=0 trtol={trtol}",
        f"save {' '.join(saves)}",
        f"tran {tmax / 4:.4g} {tstop:.6g} 0 {tmax:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {waves} {' '.join(saves)}",
        "quit",
        ".endc",
        ".end",
    ]


def lane_loads():
    """Interpolator inputs and lane wire on every output, as in the loop bench."""
    lines = []
    for phase in range(8):
        out = f"out{phase}"
        lines += [f"xlin{phase} vss {out} vss vss sky130_fd_pr__nfet_01v8"
                  f" w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18",
                  f"xlip{phase} vdd_lane {out} vdd_lane vdd_lane sky130_fd_pr__pfet_01v8"
                  f" w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.78 ps=19.78",
                  f"cwire{phase} {out} vss 80f"]
    return lines


# ------------------------------------------------------------------------------
# Analog top as the fit runs it
# ------------------------------------------------------------------------------

def spice_statements(text):
    """Statements of a SPICE file, continuation lines joined and comments cut."""
    statements = []
    for line in text.splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:].strip()
        else:
            statements.append(line.strip())
    return statements


def subcircuits(path):
    """{name: (ports, statements)} of every subcircuit in a netlist."""
    cells, name = {}, None
    for statement in spice_statements(Path(path).read_text(errors="replace")):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower()
            cells[name] = ([word.lower() for word in words[2:]], [])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name][1].append(statement)
    return cells


def is_mosfet(words):
    return words[0].lower().startswith("x") and len(words) > 5 \
        and "fet_01v8" in words[5].lower()


def input_loads(cells, cell, inputs, depth):
    """A stand-in for a cell that keeps only what its inputs see. Transistors
    gated by an input are kept whole when depth is 1, so their drains swing
    into the gates of the next stage, which then stand alone with drain and
    source on their bulk. With depth 0 the input gates stand alone."""
    if cell not in cells:
        raise BenchError(f"the netlist holds no cell {cell}")
    ports, statements = cells[cell]
    rails = {ports[-2], ports[-1]}
    live, kept, gated = set(inputs), [], []
    mosfets = [statement.split() for statement in statements if is_mosfet(statement.split())]

    # An input that reaches its gates through a wire resistance, as in an
    # extracted netlist, would lose its load here, so it stops the fit.
    bare = sorted(set(inputs) - {words[2].lower() for words in mosfets})
    if bare:
        raise BenchError(f"{cell}: no transistor gated directly by {', '.join(bare)},"
                         " so its stand-in would drop that load")
    if depth:
        for words in mosfets:
            if words[2].lower() in live:
                kept.append(" ".join(words))
        live |= {words[1].lower() for words in mosfets if words[2].lower() in inputs} - rails
    for words in mosfets:
        gate = words[2].lower()
        if gate in live and " ".join(words) not in kept:
            bulk = words[4]
            gated.append(" ".join([words[0], bulk, words[2], bulk, bulk] + words[5:]))
    for statement in statements:
        words = statement.split()
        if words[0].lower().startswith("c") and len(words) >= 4 \
                and {words[1].lower(), words[2].lower()} <= live | rails:
            kept.append(statement)
    name = f"{cell}_loads"
    return name, [f".subckt {name} {' '.join(ports)}"] + kept + gated + [f".ends {name}"]


def fit_top(env, detector):
    """The analog top in a file of the work folder, and the name of its cell.
    The divider is disabled in every fit run, so it stands as the gates on
    its clock. Without detector, as for the free-running ring, the detector
    stands as its input gates and their first stages, its outputs open."""
    cells = subcircuits(env["netlist"])
    stand_ins = {"div8": input_loads(cells, "div8", {"clk"}, 0)}
    if not detector:
        stand_ins["detector"] = input_loads(cells, "detector",
                                            {"sh1", "sh5", "tap1", "tap5", "inj_p"}, 1)
    name = "sokil_fit" if detector else "sokil_ring"
    top = subcircuits(TOP)
    if "sokil" not in top:
        raise BenchError(f"{TOP} holds no cell sokil")
    ports, statements = top["sokil"]
    lines = [line for _, cell_lines in stand_ins.values() for line in cell_lines]
    lines.append(f".subckt {name} {' '.join(ports)}")
    for statement in statements:
        words = statement.split()
        if words[0].lower().startswith("x") and words[-1].lower() in stand_ins:
            words[-1] = stand_ins[words[-1].lower()][0]
        lines.append(" ".join(words))
    lines.append(f".ends {name}")
    path = env["work"] / f"{name}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path, name


# ------------------------------------------------------------------------------
# Analog top decks
# ------------------------------------------------------------------------------

def top_deck(env, path, title, codes, inj_en, wake, phase_points, tstop, tmax, trtol, saves,
             waves, detector=True):
    """The analog top with codes [(t, band, fine)], inj_en and wake [(t, bit)]
    and the reference phase program [(t, radians)]. The run starts in standby,
    so the operating point holds the stopped ring and wake releases it."""
    vdd = env["vdd"]
    top_file, top_name = fit_top(env, detector)
    lines = [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
             f".include {top_file}", "",
             f"vsupply vdd 0 {vdd}", "vground vss 0 0", f"vlane vdd_lane 0 {vdd}", "",
             "* crystal reference with a programmed phase",
             f"vphase phase 0 {pwl(phase_points)}",
             f"bref ref_src vss v={REF_AMPLITUDE}*sin(6.283185307179586*{env['fref']:.9g}*time"
             "+v(phase))",
             f"rref ref_src ref_pad {REF_SOURCE_OHM}", f"cpad ref_pad vss {PAD_CAP:g}", ""]
    for bit in range(5):
        lines += driver(f"band{bit}", stepped([(t, bits(b, 5)[bit]) for t, b, _ in codes], vdd))
    for bit in range(6):
        lines += driver(f"fine{bit}", stepped([(t, bits(f, 6)[bit]) for t, _, f in codes], vdd))
    lines += driver("inj_en", stepped(inj_en, vdd))
    lines += driver("wake", stepped(wake, vdd))
    trim = bits(env.get("wtrim", RESET_WTRIM), 3)
    for name, level in (("en_bias", 1), ("en_div", 0),
                        ("wtrim0", trim[0]), ("wtrim1", trim[1]), ("wtrim2", trim[2])):
        lines += driver(name, [(0.0, vdd * level)])
    lines += ["cclk_logic ref_clk vss 20f"]
    if detector:
        lines += [f"cgrant_{name} {name} vss 5f" for name in
                  ("early_a", "late_a", "early_b", "late_b", "level")]
    lines += ["",
              "xip ref_pad out0 out1 out2 out3 out4 out5 out6 out7",
              "+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5",
              "+ wtrim0 wtrim1 wtrim2 en_bias wake en_div inj_en ref_clk",
              f"+ early_a late_a early_b late_b level div_clk vdd vdd vdd vdd vdd vdd vss"
              f" {top_name}", ""]
    lines += lane_loads()
    lines += [""] + control_block(saves, waves, tstop, tmax, trtol)
    Path(path).write_text("\n".join(lines) + "\n")


TUNING_SAVES = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.ph1)", "v(xip.sh1)", "v(xip.vring)",
                "v(xip.tap1)"]


def ring_edges(data):
    """Rising crossings of ph0 against ph4."""
    return measure.crossings(data["time"], data["v(xip.ph0)"] - data["v(xip.ph4)"], 0.0)


def line_fit(edges):
    """Period, intercept and worst misfit of evenly spaced edges."""
    index = np.arange(edges.size)
    slope, intercept = np.polyfit(index, edges, 1)
    residual = float(np.max(np.abs(edges - (intercept + slope * index))))
    return float(slope), float(intercept), residual


# ------------------------------------------------------------------------------
# Tuning runs
# ------------------------------------------------------------------------------

def segment_starts(start, period_guess, settle, measured_cycles, margin):
    """Start of each code segment from start on, and the end of the last.
    Each segment lasts margin times its guessed length, so a slower ring
    still fills it."""
    starts, time = [], start
    for period in period_guess:
        starts.append(time)
        time += (settle + measured_cycles + 1) * period * margin
    return starts, time


def window_point(name, data, vdd, band, fine, chosen, residual_limit):
    """Frequency, vring, swing, rise time and the shadow's skews over the
    evenly spaced ring edges chosen."""
    t = data["time"]
    period_fit, _, residual = line_fit(chosen)
    if residual > residual_limit:
        raise BenchError(f"{name}: band {band} fine {fine} edges stray {residual:.3g} s"
                         " from a line, so the ring has not settled")
    taps = measure.crossings(t, data["v(xip.tap1)"], vdd / 2)
    window = (t >= chosen[0]) & (t <= chosen[-1])
    vring = float(np.mean(data["v(xip.vring)"][window]))
    top = float(np.max(data["v(xip.ph0)"][window]))
    bottom = float(np.min(data["v(xip.ph0)"][window]))
    middle = (top + bottom) / 2
    nodes = measure.crossings(t, data["v(xip.ph1)"], middle)
    shadow_nodes = measure.crossings(t, data["v(xip.sh1)"], middle)
    low = measure.crossings(t, data["v(xip.ph0)"], bottom + 0.2 * (top - bottom))
    high = measure.crossings(t, data["v(xip.ph0)"], bottom + 0.8 * (top - bottom))
    rises = [high[high > start_low][0] - start_low for start_low in low
             if chosen[0] <= start_low <= chosen[-1] and np.any(high > start_low)]
    skews = []
    for edge in chosen[:-1]:
        node = nodes[nodes > edge - period_fit / 4][:1]
        shadow_node = shadow_nodes[shadow_nodes > edge - period_fit / 4][:1]
        tap = taps[taps > edge][:1]
        if node.size and shadow_node.size and tap.size:
            skews.append((shadow_node[0] - node[0], tap[0] - edge, node[0] - edge))
    if not skews:
        raise BenchError(f"{name}: no shadow node and tap edges in band {band} fine {fine}")
    skews = np.array(skews)
    return {"band": band, "fine": fine, "frequency_hz": 1 / period_fit,
            "vring_v": vring, "top_v": top,
            "rise_s": float(np.mean(rises)) / 0.6 if rises else float("nan"),
            "shadow_skew_s": float(np.mean(skews[:, 0])),
            "tap_delay_s": float(np.mean(skews[:, 1])),
            "node_delay_s": float(np.mean(skews[:, 2]))}


def segment_points(name, data, vdd, segments, starts, tstop, period_guess, settle,
                   measured_cycles, margin, residual_limit):
    """A window point for each code segment, over measured_cycles after it
    has settled."""
    edges = ring_edges(data)
    points = []
    for (band, fine), start, end, period in zip(segments, starts, starts[1:] + [tstop],
                                                period_guess):
        first = start + settle * period * margin
        chosen = edges[(edges > first) & (edges < end)][: measured_cycles + 1]
        if chosen.size < measured_cycles + 1:
            raise BenchError(f"{name}: band {band} fine {fine} gave {chosen.size} edges,"
                             f" {measured_cycles + 1} needed")
        points.append(window_point(name, data, vdd, band, fine, chosen, residual_limit))
    return points


def tuning_run(env, name, segments, measured_cycles, period_guess, margin, residual_limit,
               settle, steps, trtol):
    """Free-running ring through code segments [(band, fine)]; returns a
    window point for each."""
    starts, tstop = segment_starts(RELEASE_S + START_CYCLES * period_guess[0] * margin,
                                   period_guess, settle, measured_cycles, margin)
    codes = [(0.0 if index == 0 else start, band, fine)
             for index, (start, (band, fine)) in enumerate(zip(starts, segments))]
    deck = env["work"] / f"{name}.sp"
    # The reference starts low, so the wake latch is open and wake releases
    # the ring at once.
    top_deck(env, deck, f"model bench {name}, {env['corner']}", codes, [(0.0, 0)],
             [(0.0, 0), (RELEASE_S, 1)], [(0.0, math.pi)], tstop, min(period_guess) / steps,
             trtol, TUNING_SAVES, f"{name}.txt", detector=False)
    cpu = spice.run(deck, tstop=tstop, record=f"{name}.txt")
    data = measure.read_wrdata(env["work"] / f"{name}.txt")
    return segment_points(name, data, env["vdd"], segments, starts, tstop, period_guess,
                          settle, measured_cycles, margin, residual_limit), cpu


def scaled_table(nominal, points):
    """The nominal band table with its period mapped linearly onto measured
    fine-32 points (scaled alone from one point)."""
    bands = [point["band"] for point in points]
    periods = [1 / point["frequency_hz"] for point in points]
    nominal_periods = np.array([1 / nominal.frequency(band, 32) for band in range(32)])
    if len(set(bands)) == 1:
        scale, shift = periods[0] / nominal_periods[bands[0]], 0.0
    else:
        scale, shift = np.polyfit(nominal_periods[bands], periods, 1)
    mapped = scale * nominal_periods + shift
    if np.any(mapped <= 0) or np.any(np.diff(mapped) <= 0):
        raise BenchError("measured bands do not map onto the nominal table")
    return nominal.replace(band_hz=[float(1 / period / nominal.fine_rel[32]) for period in mapped])


def coarse_band(env, nominal):
    """The band for the target, from three bands' frequencies mapped onto the
    nominal table. Returns the band, the mapped table and the points."""
    target = RATIO * env["fref"]
    bands = list(COARSE_BANDS)
    points, cpu = tuning_run(env, "tune_coarse", [(band, 32) for band in bands], COARSE_CYCLES,
                             [1 / nominal.frequency(band, 32) for band in bands],
                             COARSE_MARGIN, COARSE_RESIDUAL, COARSE_SETTLE, COARSE_STEPS,
                             COARSE_TRTOL)
    table = scaled_table(nominal, points)
    band, _ = model_loop.target_codes(table, target)
    return band, table, points, cpu


# ------------------------------------------------------------------------------
# Injection runs
# ------------------------------------------------------------------------------

def inject_deck(env, name, codes, period, shifts, tstop, detector=True):
    """The top at codes [(t, band, fine)], released at once, with injection
    from the first pulse edge on for as many edges as there are shifts, each
    reference edge moved by its shift. The reference starts low, so the wake
    latch is open. Without detector only the ring and the pulse are saved."""
    fref = env["fref"]
    t_ref = 1 / fref
    first = (FIRST_PULSE_EDGE + 0.5) * t_ref
    inj_en = [(0.0, 0), (first - 0.5 * t_ref, 1), (first + (len(shifts) - 0.5) * t_ref, 0)]
    phase = [(0.0, math.pi)]
    level = math.pi
    for index, shift in enumerate(shifts):
        edge = first + index * t_ref
        target = math.pi - 2 * math.pi * fref * shift
        phase += [(edge - 0.75 * t_ref, level), (edge - 0.25 * t_ref, target)]
        level = target
    deck = env["work"] / f"{name}.sp"
    saves = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(xip.run)"]
    if detector:
        saves += ["v(xip.samp_clk)", "v(early_a)", "v(late_a)", "v(early_b)", "v(late_b)",
                  "v(level)", "v(xip.tap1)", "v(xip.tap5)", "v(xip.xdet.shtap1)",
                  "v(xip.xdet.shtap5)", "v(xip.xdet.gae)", "v(xip.xdet.gal)",
                  "v(xip.xdet.gbe)", "v(xip.xdet.gbl)"]
    top_deck(env, deck, f"model bench {name}, {env['corner']}", codes, inj_en,
             [(0.0, 0), (RELEASE_S, 1)], phase, tstop, period / INJECT_STEPS, INJECT_TRTOL,
             saves, f"{name}.txt", detector)
    return deck


def probe_run(env, band, fine, period):
    """Free run up to the first pulse: the ring's edge line, the pulse delay
    and the release lead. The injection run repeats this run up to its first
    pulse with the whole detector, whose back end moves no ring edge."""
    t_ref = 1 / env["fref"]
    first = (FIRST_PULSE_EDGE + 0.5) * t_ref
    tstop = first + PROBE_TAIL * t_ref
    deck = inject_deck(env, "inject_probe", [(0.0, band, fine)], period, [0.0], tstop,
                       detector=False)
    cpu = spice.run(deck, tstop=tstop, record="inject_probe.txt")
    data = measure.read_wrdata(env["work"] / "inject_probe.txt")
    pulses = measure.pulse_centers(data["time"], data["v(xip.inj_p)"], env["vdd"] / 2)
    if pulses.size != 1:
        raise BenchError(f"inject_probe: {pulses.size} pulses, one expected")
    edges = ring_edges(data)
    free = edges[(edges > pulses[0] - t_ref + 2 * period) & (edges < pulses[0] - period / 2)]
    if free.size < RATIO - 3:
        raise BenchError(f"inject_probe: {free.size} free-running edges before the pulse")
    period_fit, intercept, residual = line_fit(free)
    if residual > EDGE_RESIDUAL:
        raise BenchError(f"inject_probe: edges stray {residual:.3g} s from a line")

    # The first cycle after the release is longer than the rest, so the lead
    # is to the line's first edge after run rises, not to the first actual edge.
    runs = measure.crossings(data["time"], data["v(xip.run)"], env["vdd"] / 2)
    if runs.size != 1:
        raise BenchError(f"inject_probe: run rose {runs.size} times, once expected")
    lead = intercept + math.ceil((runs[0] - intercept) / period_fit) * period_fit - runs[0]
    return {"edge0": float(free[0]), "period": period_fit,
            "delay": float(pulses[0] - first), "residual": residual,
            "run_rise_s": float(runs[0]), "release_lead_s": float(lead)}, cpu


def capture_timing(data, vdd, tick, period, arbiter):
    """Where samp_clk falls in the capture window of the arbiter that the
    level picks: after the ring's and the shadow's stage-1 requests (tap1
    high and tap5 low for arbiter A), before the first of them falls again,
    and after the grant that it captures. None where an edge is missing."""
    t = data["time"]
    high, low = ("tap1", "tap5") if arbiter == "a" else ("tap5", "tap1")
    requests = {"ring": (data[f"v(xip.{high})"] > vdd / 2) & (data[f"v(xip.{low})"] < vdd / 2),
                "shadow": (data[f"v(xip.xdet.sh{high})"] > vdd / 2)
                & (data[f"v(xip.xdet.sh{low})"] < vdd / 2)}
    timing = {}
    for side, request in requests.items():
        level = request.astype(float)
        rises = measure.crossings(t, level, 0.5)
        rises = rises[(rises > tick - 0.75 * period) & (rises < tick)][-1:]
        falls = measure.crossings(t, level, 0.5, rising=False)
        falls = falls[falls > rises[0]][:1] if rises.size else falls[:0]
        timing[f"request_{side}_s"] = float(tick - rises[0]) if rises.size else None
        timing[f"release_{side}_s"] = float(falls[0] - tick) if falls.size else None
    grants = []
    for name in (f"g{arbiter}e", f"g{arbiter}l"):
        wave = data[f"v(xip.xdet.{name})"]
        if wave[np.searchsorted(t, tick)] > vdd / 2:
            rises = measure.crossings(t, wave, vdd / 2)
            grants += list(rises[rises < tick][-1:])
    timing["grant_setup_s"] = float(tick - grants[0]) if grants else None
    return timing


def request_times(data, vdd, period, arbiter, side):
    """Rises of one arbiter's request from the ring (side "") or the shadow
    (side "sh"): tap1 high and tap5 low for arbiter A, the other way for B."""
    t = data["time"]
    high, low = ("tap1", "tap5") if arbiter == "a" else ("tap5", "tap1")
    node = (lambda tap: f"v(xip.{tap})") if side == "" else (lambda tap: f"v(xip.xdet.sh{tap})")
    return measure.request_edges(measure.crossings(t, data[node(high)], vdd / 2),
                                 measure.crossings(t, data[node(low)], vdd / 2, rising=False),
                                 period / 4)


def detection_lag(requests, pulse, free_from, arbiter):
    """The ring's first request after the pulse against the shadow's,
    less their free-running difference from free_from to the first pulse.
    requests holds the ring's and the shadow's request times of each arbiter."""
    ring, shadow = requests[arbiter]
    if ring.size == 0 or shadow.size == 0:
        raise BenchError(f"inject: no request of arbiter {arbiter.upper()}")

    def lag(edge):
        return float(edge - shadow[np.argmin(np.abs(shadow - edge))])

    free = [lag(edge) for edge in ring[(ring > free_from[0]) & (ring < free_from[1])]]
    after = ring[ring > pulse][:1]
    if len(free) < 2 or after.size == 0:
        raise BenchError(f"inject: arbiter {arbiter.upper()} requests missing around the "
                         f"pulse at {pulse * 1e9:.2f} ns")
    return lag(after[0]) - float(np.mean(free))


def plan_shifts(probe, t_ref):
    """Reference edge shifts that meet the planned errors (small ones first,
    while the guessed correction has moved the edge least), with the edge
    moved by a guessed linear correction after each pulse."""
    period = probe["period"]
    moved = 0.0
    shifts, planned = [], []
    for index, quarter in enumerate(ERRORS_QUARTER):
        nominal = (FIRST_PULSE_EDGE + 0.5 + index) * t_ref + probe["delay"]
        cycles = round((nominal - probe["edge0"] - moved) / period)
        edge = probe["edge0"] + cycles * period + moved
        error = GUESS_NEUTRAL + quarter * period / 4
        shifts.append(edge - error - nominal)
        planned.append(error)
        moved -= GUESS_BETA * (error - GUESS_NEUTRAL)
    return shifts, planned


def inject_run(env, band, fine, probe, step_period):
    """One pulse a reference cycle after the probe's free run, each reference
    edge moved so that the free-running edge meets its pulse with a planned
    error. The time step is the probe's, from step_period."""
    t_ref = 1 / env["fref"]
    period = probe["period"]
    shifts, planned = plan_shifts(probe, t_ref)
    count = len(shifts)
    last = (FIRST_PULSE_EDGE + 0.5 + count - 1) * t_ref + probe["delay"] + shifts[-1]
    tstop = last + (TAIL_CYCLES + 1) * period
    deck = inject_deck(env, "inject", [(0.0, band, fine)], step_period, shifts, tstop)
    cpu = spice.run(deck, tstop=tstop, record="inject.txt")

    data = measure.read_wrdata(env["work"] / "inject.txt")
    t = data["time"]
    vdd = env["vdd"]
    pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], vdd / 2)
    if pulses.size != count:
        raise BenchError(f"inject: {pulses.size} pulses, {count} planned")

    # virtual pulses one reference period out frame the first and last
    framed = np.concatenate([[pulses[0] - t_ref], pulses, [pulses[-1] + t_ref]])
    result = measure.timing_errors(ring_edges(data), framed, ratio=RATIO, skip=2,
                                   beta=1.0, c=0.0)
    if list(result["index"]) != list(range(1, count + 1)):
        raise BenchError(f"inject: errors found for pulses {list(result['index'])}")
    samp = measure.crossings(t, data["v(xip.samp_clk)"], vdd / 2)
    taps = np.sort(np.concatenate([measure.crossings(t, data["v(xip.tap1)"], vdd / 2, rising)
                                   for rising in (True, False)]))
    # requests of both arbiters, and the free-running ones in the cycle
    # before the first pulse
    requests = {arbiter: (request_times(data, vdd, period, arbiter, ""),
                          request_times(data, vdd, period, arbiter, "sh"))
                for arbiter in ("a", "b")}
    free_from = (pulses[0] - t_ref, pulses[0] - 0.1 * t_ref)
    points = []
    for slot, pulse in enumerate(pulses):
        tick = samp[samp > pulse][:1]
        if tick.size == 0:
            raise BenchError(f"inject: no samp_clk edge after pulse {slot}")
        fired_by = taps[(taps < tick[0]) & (taps > pulse)][-1:]
        if fired_by.size == 0:
            raise BenchError(f"inject: no tap1 edge between pulse {slot} and its samp_clk")
        read = np.searchsorted(t, pulse + 0.5 * t_ref)
        grants = {name: int(data[f"v({name})"][read] > vdd / 2)
                  for name in ("early_a", "late_a", "early_b", "late_b", "level")}
        points.append({"error_s": float(result["e"][slot]),
                       "shift_s": float(result["shift"][slot]),
                       "planned_s": planned[slot],
                       "samp_delay_s": float(tick[0] - pulse),
                       "samp_after_tap_s": float(tick[0] - fired_by[0]), **grants,
                       "detect_s": detection_lag(requests, float(pulse), free_from,
                                                 "a" if grants["level"] else "b"),
                       **capture_timing(data, vdd, float(tick[0]), period,
                                        "a" if grants["level"] else "b")})
    return {"points": points, "period_s": period, "probe": probe}, cpu


# ------------------------------------------------------------------------------
# Detector sweep
# ------------------------------------------------------------------------------

def sweep_deck(env, path, lags, shifts, period, swing, rise, waves):
    """Two outbufs and the detector on ideal stage-1 node edges, with ideal
    injection pulses one stage ahead of ph1, so that the detector makes its
    own samp_clk. Row k holds sh1 and sh5 lags[k] behind ph1 and ph5 for
    ROW_CYCLES cycles. The pulse before the rising crossing of its second
    cycle, shifts[k] late, fires the capture of arbiter A, and the pulse
    before the falling crossing of its third that of arbiter B. One cycle
    without a pulse follows the last row."""
    vdd = env["vdd"]
    ring, ring5, shadow, shadow5, pulse = [(0.0, 0.0)], [(0.0, swing)], [(0.0, 0.0)], \
        [(0.0, swing)], [(0.0, 0.0)]
    start = 2 * period
    cycles = [(lag, shift, index % ROW_CYCLES) for lag, shift in zip(lags, shifts)
              for index in range(ROW_CYCLES)] + [(lags[-1], 0.0, None)]
    for cycle, (lag, shift, place) in enumerate(cycles):
        t0 = start + cycle * period
        for edge, rising in ((t0, True), (t0 + period / 2, False)):
            low, high = (0.0, swing) if rising else (swing, 0.0)
            ring += [(edge, low), (edge + rise, high)]
            ring5 += [(edge, high), (edge + rise, low)]
            shadow += [(edge + lag, low), (edge + lag + rise, high)]
            shadow5 += [(edge + lag, high), (edge + lag + rise, low)]
            if (place, rising) not in ((1, True), (2, False)):
                continue
            centre = edge + rise / 2 - period / 8 + (shift if rising else 0.0)
            first, last = centre - PULSE_WIDTH / 2, centre + PULSE_WIDTH / 2
            pulse += [(first - PULSE_EDGE / 2, 0.0), (first + PULSE_EDGE / 2, vdd),
                      (last - PULSE_EDGE / 2, vdd), (last + PULSE_EDGE / 2, 0.0)]
    tstop = start + len(cycles) * period
    lines = [f"* model bench detector sweep, {env['corner']}",
             f".include {env['header']}", f".include {env['netlist']}", "",
             f"vsupply vdd 0 {vdd}", "vground vss 0 0", f"vlane vdd_lane 0 {vdd}", "",
             "* ring and shadow nodes, the lag set cycle by cycle",
             f"vph1 ph1 0 {pwl(ring)}", f"vph5 ph5 0 {pwl(ring5)}",
             f"vsh1 sh1 0 {pwl(shadow)}", f"vsh5 sh5 0 {pwl(shadow5)}",
             f"vinjp inj_p 0 {pwl(pulse)}", "",
             "xbuf1 ph1 out1 tap1 vdd vss outbuf",
             "xbuf5 ph5 out5 tap5 vdd vss outbuf",
             "xdet sh1 sh5 tap1 tap5 inj_p samp_clk early_a late_a early_b late_b level vdd vss"
             " detector",
             "cw_tap1 tap1 vss 4f", "cw_tap5 tap5 vss 4f"]
    lines += [f"cgrant_{name} {name} vss 5f" for name in
              ("early_a", "late_a", "early_b", "late_b", "level")]
    for phase in (1, 5):
        lines += [f"xlin{phase} vss out{phase} vss vss sky130_fd_pr__nfet_01v8"
                  f" w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18",
                  f"xlip{phase} vdd_lane out{phase} vdd_lane vdd_lane sky130_fd_pr__pfet_01v8"
                  f" w=9.6 l=0.15 ad=2.78 as=2.78 pd=19.78 ps=19.78",
                  f"cwire{phase} out{phase} vss 80f"]
    saves = ["v(tap1)", "v(tap5)", "v(xdet.shtap1)", "v(xdet.shtap5)", "v(samp_clk)",
             "v(inj_p)", "v(early_a)", "v(late_a)", "v(early_b)", "v(late_b)", "v(level)",
             "v(xdet.gae)", "v(xdet.gal)", "v(xdet.gbe)", "v(xdet.gbl)"]
    lines += [""] + control_block(saves, waves, tstop, period / SWEEP_STEPS, SWEEP_TRTOL)
    Path(path).write_text("\n".join(lines) + "\n")
    return start, tstop


def first_after(edges, time, within):
    chosen = edges[(edges > time) & (edges < time + within)][:1]
    return float(chosen[0]) if chosen.size else None


def sweep_run(env, name, lags, period, swing, rise, shifts=None):
    """Grants and timing at each lag (and pulse shift). Times of a row are
    taken after the tap1 edge that its capture follows."""
    deck = env["work"] / f"{name}.sp"
    lags = np.asarray(lags, dtype=float)
    shifts = np.zeros(lags.size) if shifts is None else np.asarray(shifts, dtype=float)
    start, tstop = sweep_deck(env, deck, lags, shifts, period, swing, rise, f"{name}.txt")
    cpu = spice.run(deck, tstop=tstop, record=f"{name}.txt")
    data = measure.read_wrdata(env["work"] / f"{name}.txt")
    t = data["time"]
    vdd = env["vdd"]
    rises = measure.crossings(t, data["v(tap1)"], vdd / 2)
    falls = measure.crossings(t, data["v(tap1)"], vdd / 2, rising=False)
    samp = measure.crossings(t, data["v(samp_clk)"], vdd / 2)
    grants = {key: [(measure.crossings(t, data[f"v(xdet.{node})"], vdd / 2),
                     measure.crossings(t, data[f"v(xdet.{node})"], vdd / 2, rising=False))
                    for node in nodes]
              for key, nodes in (("a", ("gae", "gal")), ("b", ("gbe", "gbl")))}

    def read(node, capture):
        """The sampler output just before the samp_clk edge after capture."""
        following = samp[samp > capture + READ_GUARD][:1]
        time = following[0] - READ_GUARD if following.size else tstop
        return int(data[f"v({node})"][min(np.searchsorted(t, time), t.size - 1)] > vdd / 2)

    def grant_times(key, edge):
        """Rise and fall of each grant in the window of the crossing, which
        ends before the loser can take the grant as the winner's request
        falls."""
        times = []
        for up, down in grants[key]:
            rise_time = first_after(up, edge - period / 4, period / 4 + 3 * period / 8)
            fall_time = first_after(down, rise_time, period) if rise_time is not None else None
            times.append((rise_time - edge if rise_time is not None else None,
                          fall_time - edge if fall_time is not None else None))
        return times

    rows = []
    for index, (lag, shift) in enumerate(zip(lags, shifts)):
        t0 = start + (index * ROW_CYCLES + 1) * period
        centre = t0 + rise / 2 - period / 8 + shift
        tap = first_after(rises, t0, period / 2)
        tap_fall = first_after(falls, t0 + 1.5 * period, period / 2)
        if tap is None or tap_fall is None:
            raise BenchError(f"{name}: no tap1 edges in row {index}")
        samp_a = first_after(samp, tap, period / 2)
        samp_b = first_after(samp, tap_fall, period / 2)
        if samp_b is None or (samp_a is None and shift == 0):
            raise BenchError(f"{name}: no samp_clk after the tap1 edges of row {index},"
                             f" lag {lag * 1e12:+.2f} ps")
        times_a = grant_times("a", tap)
        rows.append({
            "lag_s": float(lag), "shift_s": float(shift),
            "tap_after_node_s": tap - t0 - rise / 2,
            "tap_after_centre_s": tap - centre,
            "fired": int(samp_a is not None),
            "samp_s": samp_a - tap if samp_a is not None else None,
            "samp_b_s": samp_b - tap_fall,
            "resolve_s": [time[0] for time in times_a],
            "grant_end_s": [time[1] for time in times_a],
            "a": (read("early_a", samp_a), read("late_a", samp_a))
            if samp_a is not None else None,
            "b": (read("early_b", samp_b), read("late_b", samp_b)),
        })
    return rows, cpu


def split_lags(rows, key):
    """Lags halfway, on the fine grid, between neighbouring lags whose grants
    differ and which lie more than one fine step apart."""
    rows = sorted(rows, key=lambda row: row["lag_s"])
    lags = []
    for before, after in zip(rows, rows[1:]):
        if before[key] != after[key] and after["lag_s"] - before["lag_s"] > 1.5 * LAG_FINE_STEP:
            middle = (before["lag_s"] + after["lag_s"]) / 2
            lags.append(round(middle / LAG_FINE_STEP) * LAG_FINE_STEP)
    return lags


def split_arm(rows):
    """The shift halfway, on the arming grid, between the latest pulse that
    fired samp_clk and the earliest that missed, while they lie more than one
    step apart."""
    fired = [row["shift_s"] for row in rows if row["fired"]]
    missed = [row["shift_s"] for row in rows if not row["fired"]]
    if not fired or not missed or min(missed) < max(fired):
        return np.zeros(0)
    if min(missed) - max(fired) <= 1.5 * ARM_STEP:
        return np.zeros(0)
    return np.array([round((max(fired) + min(missed)) / 2 / ARM_STEP) * ARM_STEP])


def reaches_both(rows, key):
    return any(row[key] == (1, 0) for row in rows) and any(row[key] == (0, 1) for row in rows)


def unresolved(rows, key):
    """Why an arbiter gave no decision on one side: the grant times of
    arbiter A at the widest lags against samp_clk, all after the tap1 edge."""
    widest = [min(rows, key=lambda row: row["lag_s"]), max(rows, key=lambda row: row["lag_s"])]
    grants = []
    for row in widest:
        times = [value for value in row["resolve_s"] if value is not None]
        grants.append(f"{min(times) * 1e12:.0f} ps" if times else "none")
    return (f"sweep: arbiter {key.upper()} reads {sorted({row[key] for row in rows})} over lags"
            f" {widest[0]['lag_s'] * 1e12:+.0f} to {widest[1]['lag_s'] * 1e12:+.0f} ps;"
            f" samp_clk comes {widest[0]['samp_s'] * 1e12:.0f} ps after the tap1 edge,"
            f" arbiter A grants at {grants[0]} and {grants[1]} at those lags")


def arbiter_figures(rows, key):
    sweep = [{"lag_s": row["lag_s"], "early": row[key][0], "late": row[key][1]} for row in rows]
    return model_fit.fit_arbiter(sweep)


# ------------------------------------------------------------------------------
# DAC
# ------------------------------------------------------------------------------

def dac_run(env, vring):
    """The DAC's current into a held vring at every code."""
    vdd = env["vdd"]
    lines = [f"* model bench dac steps, {env['corner']}",
             f".include {env['header']}", f".include {env['netlist']}", "",
             f"vsupply vdd 0 {vdd}", "vground vss 0 0", f"vhold vring 0 {vring:.5f}"]
    for name in ("en", "run"):
        lines.append(f"v{name} {name} 0 {vdd}")
    lines += [f"vfine{bit} fine{bit} 0 0" for bit in range(6)]
    lines += ["xdac fine0 fine1 fine2 fine3 fine4 fine5 en run vring vdd vss idac", "",
              ".control", "set num_threads=1", "option gminsteps=0"]
    for code in range(64):
        for bit in range(6):
            lines.append(f"alter vfine{bit} dc={vdd * bits(code, 6)[bit]}")
        lines += ["op", f"echo dac_code {code}", "print i(vhold)"]
    lines += ["quit", ".endc", ".end"]
    deck = env["work"] / "dac.sp"
    deck.write_text("\n".join(lines) + "\n")
    cpu = spice.run(deck)
    text = deck.with_suffix(".log").read_text(errors="replace")
    currents = {}
    code = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "dac_code":
            code = int(words[1])
        elif code is not None and "i(vhold)" in line and "=" in line:
            currents[code] = float(line.split("=")[1])
            code = None
    if sorted(currents) != list(range(64)):
        raise BenchError(f"dac: currents read for {len(currents)} codes of 64")
    return [currents[code] for code in range(64)], cpu


# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

def parallel(jobs):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in jobs]
        return [future.result() for future in futures]


def fine_runs(env, table, band):
    """Tuning at two fine codes of the band, with neighbours also at fine 32
    of the bands on either side, and the fine code nearest the target. Moves
    one band and runs again when the target lies outside the band."""
    target = RATIO * env["fref"]
    cpu = 0.0
    for attempt in range(2):
        segments = [(band, fine) for fine in FINE_CODES]
        segments += [(band - 1, 32)] if band > 0 else []
        segments += [(band + 1, 32)] if band < 31 else []
        periods = [1 / table.frequency(b, f) for b, f in segments]
        tuning, used = tuning_run(env, f"tune_fine{attempt}", segments, FINE_CYCLES, periods,
                                  FINE_MARGIN, EDGE_RESIDUAL, SETTLE_CYCLES, INJECT_STEPS,
                                  INJECT_TRTOL)
        cpu += used
        own = [point for point in tuning if point["band"] == band]
        slope, intercept = np.polyfit([point["fine"] for point in own],
                                      np.log([point["frequency_hz"] for point in own]), 1)
        code = (math.log(target) - intercept) / slope

        # A code near a rail leaves tracking no room, so a neighbour whose
        # fine-32 point puts the target nearer mid-scale is taken instead.
        near_rail = FINE_LOW <= code <= FINE_HIGH and not FINE_KEEP[0] <= code <= FINE_KEEP[1]
        if attempt == 0 and near_rail:
            nearer = [(abs(32 + (math.log(target / point["frequency_hz"])) / slope - 32),
                       point["band"]) for point in tuning
                      if point["band"] != band and point["fine"] == 32]
            if nearer and min(nearer)[0] < abs(code - 32):
                table = scaled_table(table, [point for point in tuning if point["fine"] == 32])
                band = min(nearer)[1]
                continue
        if FINE_LOW <= code <= FINE_HIGH:
            return band, code, slope, intercept, tuning, cpu
        table = scaled_table(table, [point for point in tuning if point["fine"] == 32])
        nearest, _ = model_loop.target_codes(table, target)
        step = 1 if code < FINE_LOW else -1
        band = nearest if (nearest - band) * step > 0 else min(max(band + step, 0), 31)
    raise BenchError(f"band {band} reaches the target only at fine code {code:.1f}")


def measure_blocks(env):
    """Tuning, then the injection runs beside the detector sweeps, which need
    only the tuning of the chosen band."""
    nominal = Params.nominal(env["fref"])
    cpu = {}
    band, table, coarse, cpu["tune_coarse"] = coarse_band(env, nominal)
    band, code, slope, intercept, tuning, cpu["tune_fine"] = fine_runs(env, table, band)
    fine = int(min(max(round(code), 0), 63))
    period = 1 / math.exp(intercept + slope * fine)
    own = [point for point in tuning if point["band"] == band]
    vring = float(np.mean([point["vring_v"] for point in own]))
    blocks = {"band": band, "fine": fine, "fine_estimate": code, "coarse": coarse,
              "tuning": coarse + tuning}

    def injection_lane():
        used = {}
        currents, used["dac"] = dac_run(env, vring)
        probe, used["inject_probe"] = probe_run(env, band, fine, period)
        injection, used["inject"] = inject_run(env, band, fine, probe, period)
        return {"injection": injection, "currents": currents}, used

    (injection, cpu_injection), (detector, cpu_sweep) = parallel([
        (injection_lane,), (detector_sweeps, env, blocks)])
    blocks.update(injection)
    cpu.update(cpu_injection)
    cpu.update(cpu_sweep)
    return blocks, detector, cpu


def detector_sweeps(env, blocks):
    own = [point for point in blocks["tuning"] if point["band"] == blocks["band"]]
    period = 1 / np.mean([point["frequency_hz"] for point in own])
    swing = float(np.mean([point["top_v"] for point in own]))
    rise = float(np.mean([point["rise_s"] for point in own]))
    if not math.isfinite(rise) or rise <= 0:
        raise BenchError("no rise time of ph0 was measured")
    cpu = {}

    # Coarse lags, then the pulse moved later in coarse steps until samp_clk
    # misses the edge
    rows, cpu["sweep_coarse"] = sweep_run(
        env, "sweep_coarse", np.concatenate([LAG_COARSE, np.full(ARM_COARSE.size, ARM_GAP)]),
        period, swing, rise, shifts=np.concatenate([np.zeros(LAG_COARSE.size), ARM_COARSE]))
    coarse, arm_rows = rows[:LAG_COARSE.size], rows[LAG_COARSE.size:]

    # An offset beyond the coarse range gets one wider run
    if not all(reaches_both(coarse, key) for key in ("a", "b")):
        wide, cpu["sweep_wide"] = sweep_run(env, "sweep_wide", LAG_WIDE, period, swing, rise)
        coarse += wide
    for key in ("a", "b"):
        if not reaches_both(coarse, key):
            raise BenchError(unresolved(coarse, key))

    # Bisection of every grant change and of the arming bracket, a round a
    # run. The first round also holds the gaps about arbiter A's balance for
    # its resolving time.
    centre = -arbiter_figures(coarse, "a")["offset_s"]
    gaps = centre + np.concatenate([-RESOLVE_GAPS[::-1], RESOLVE_GAPS])
    lag_rows, resolve_rows, fine_rows = [], [], []
    for round_index in range(BISECT_ROUNDS + 1):
        lags = np.array(sorted({round(float(lag), 15) for key in ("a", "b")
                                for lag in split_lags(coarse + lag_rows, key)}))
        arm = split_arm(arm_rows)
        first = gaps if round_index == 0 else np.zeros(0)
        if lags.size + arm.size + first.size == 0:
            break
        if round_index == BISECT_ROUNDS:
            raise BenchError(f"sweep: grant changes or arming still open after {BISECT_ROUNDS}"
                             " bisection rounds")
        name = f"sweep_fine{round_index}"
        rows, cpu[name] = sweep_run(
            env, name, np.concatenate([lags, first, np.full(arm.size, centre + ARM_GAP)]),
            period, swing, rise,
            shifts=np.concatenate([np.zeros(lags.size + first.size), arm]))
        lag_rows += rows[:lags.size]
        resolve_rows += rows[lags.size:lags.size + first.size]
        arm_rows += rows[lags.size + first.size:]
        fine_rows += rows

    result = {key: arbiter_figures(coarse + lag_rows, key) for key in ("a", "b")}
    captured = coarse + lag_rows + resolve_rows
    result["samp_after_tap_s"] = float(np.mean([row["samp_s"] for row in captured]))
    result["samp_b_after_tap_s"] = float(np.mean([row["samp_b_s"] for row in captured]))
    result["tau_s"], result["resolve"] = metastability(
        resolve_rows, gaps + result["a"]["offset_s"])
    result["arm_s"] = model_fit.fit_arm([{"after_centre_s": row["tap_after_centre_s"],
                                    "fired": row["fired"]} for row in arm_rows])
    result["pulse_after_centre_s"] = float(np.mean([row["tap_after_centre_s"]
                                                    for row in captured]))

    # samp_clk against the grant it captures, from the grant's rise to its
    # fall as the winner's request falls half a period on
    windows = []
    for row in captured:
        winner = {(1, 0): 0, (0, 1): 1}.get(row["a"])
        if winner is not None and row["resolve_s"][winner] is not None \
                and row["grant_end_s"][winner] is not None:
            windows.append((row["samp_s"] - row["resolve_s"][winner],
                            row["grant_end_s"][winner] - row["samp_s"]))
    if not windows:
        raise BenchError("sweep: no captured grant of arbiter A has both edges")
    result["grant_setup_s"] = min(window[0] for window in windows)
    result["grant_hold_s"] = min(window[1] for window in windows)
    result["rows"] = coarse + arm_rows[:ARM_COARSE.size] + fine_rows
    return result, cpu


def metastability(rows, gaps):
    """Time constant of arbiter A from its grant times against the input gap
    (lag plus offset), and samp_clk against each grant. A gap that gives no
    grant within the window is left out, but four must remain."""
    points = []
    for row, gap in zip(rows, gaps):
        early, late = row["resolve_s"]
        time = late if gap > 0 else early
        if time is not None:
            points.append((math.log(abs(gap)), time))
    if len(points) < 4:
        raise BenchError(f"arbiter A resolved {len(points)} of {len(rows)} gaps, 4 needed")
    slope, _ = np.polyfit([point[0] for point in points], [point[1] for point in points], 1)
    if slope >= 0:
        raise BenchError("arbiter A resolves no faster for wider input gaps")
    return float(-slope), [{"gap_s": float(gap), "resolve_s": row["resolve_s"],
                            "samp_s": row.get("samp_s"), "read": row.get("a")}
                           for gap, row in zip(gaps, rows)]


def decision(point):
    early, late = (point["early_a"], point["late_a"]) if point["level"] \
        else (point["early_b"], point["late_b"])
    return int(late and not early) - int(early and not late)


def corner_fit(env):
    """The blocks measured at the corner and the Params fitted to them, with
    the CPU seconds of each ngspice run."""
    nominal = Params.nominal(env["fref"])
    blocks, detector, cpu = measure_blocks(env)
    injection = blocks["injection"]["points"]
    target_period = blocks["injection"]["period_s"]
    shape = model_fit.fit_injection(injection, target_period, nominal.taper)
    samp_after_tap = float(np.mean([point["samp_after_tap_s"] for point in injection]))
    own = [point for point in blocks["tuning"] if point["band"] == blocks["band"]]
    tap_delay = float(np.mean([point["tap_delay_s"] for point in own]))

    def correction_of(error):
        return correction(error, target_period, shape["beta_late"], shape["beta_early"],
                          nominal.taper)

    offset_ring, reach, reach_bounded, beyond = model_fit.fit_decisions(
        [{"error_s": point["error_s"], "decision": decision(point)} for point in injection],
        shape["neutral_s"], correction_of)

    # The sweep puts its lag on the nodes, so the ring's own node skew adds to
    # the arbiter offsets: a shadow node that rises late reads as a late ring.
    skew = float(np.mean([point["shadow_skew_s"] for point in own]))

    # The sweep's samp_clk came a little sooner or later after the tap1 edge
    # than the ring's, so the dead zone is moved to the ring's capture by the
    # measured time constant.
    dead_zone = max(detector["a"]["dead_zone_s"], detector["b"]["dead_zone_s"])
    dead_zone *= math.exp((detector["samp_after_tap_s"] - samp_after_tap) / detector["tau_s"])
    # Where the injected ring's decisions put the balance elsewhere, their
    # offset stands for both arbiters, as the pulses only tried arbiter A.
    offsets = (detector["a"]["offset_s"] + skew, detector["b"]["offset_s"] + skew)
    if offset_ring is not None:
        offsets = (offset_ring, offset_ring)
    figures_in = {
        "offset_a_s": offsets[0],
        "offset_b_s": offsets[1],
        "dead_zone_s": dead_zone,
        "arbiter_tau_s": detector["tau_s"],
    }
    timing = {"tap_delay_s": tap_delay, "arm_s": detector["arm_s"],
              "samp_after_tap_s": samp_after_tap, "early_reach_s": reach, "beyond_reach": beyond}
    # what the arbiters see of a pulse's correction, on a line near lock
    try:
        timing.update(model_fit.fit_detection([(point["shift_s"], point["detect_s"])
                                         for point in injection], 0.0))
    except ValueError as error:
        raise BenchError(f"inject: {error}") from error
    params = model_fit.fit_params(env["fref"], blocks["tuning"], injection, figures_in,
                            timing, currents=blocks["currents"], band=blocks["band"],
                            period=target_period)
    return {"blocks": blocks, "detector": detector, "params": params, "cpu": cpu,
            "injection_fit": shape, "shadow_skew_s": skew, "early_reach_s": reach,
            "early_reach_bounded": reach_bounded, "offset_from_pulses": offset_ring is not None}
