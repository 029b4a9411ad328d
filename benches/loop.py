#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors with the controller in d_cosim
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cosim, logic, measure, spice   # noqa: E402
from benches import model as model_bench           # noqa: E402
from model.sokil_model import Params                # noqa: E402

RATIO          = 8
WINDOW         = 32                  # settled cycles judged for lock and TE
BIAS_WAIT      = 11                  # bias wait in cycles after the preset's restart
WTRIM          = 6                   # pulse width trim, wide for a strong injection
TE_LIMIT       = 25e-12
LOOP_STEPS     = 125                 # largest time step, a ring cycle over this
TRTOL          = 7                   # transient tolerance, also with the 'A' devices
LOGIC_DELAY    = 20e-12              # logic outputs, longer than the largest time step

# schedule, in reference cycles
# en_bias rises at the first ref_clk edge, and 250 ns later the gate of the
# idac's sources is within 0.2 mV (a third of an LSB) of its final value, so
# the release at about 26 cycles finds the bias settled.
PRESET_CYCLES  = 23                  # APB preset and bias start with the ring stopped
START_DEG      = 20.0                # phase step that starts the settling
SETTLE_CYCLES  = 40                  # the preset can land three LSB off, and tracking moves one in 16

REF_AMPLITUDE  = 0.4                 # 0.8 V peak-to-peak at the pad
REF_SOURCE_OHM = 50.0
PAD_CAP        = 1e-12
JUMP_TIME      = 20e-12              # a reference phase step takes this long

TOP = ROOT / "cells" / "sokil.spice"


# ------------------------------------------------------------------------------
# Reference and standby schedule
# ------------------------------------------------------------------------------

class Reference:
    """Phase of the bench's crystal source: a steady frequency with phase
    steps, written as a piecewise-linear phase in radians."""

    def __init__(self, fref):
        self.points = [(0.0, -math.pi / 2)]
        self.rate = 2 * math.pi * fref

    def phase_at(self, t):
        t0, phase0 = self.points[-1]
        if t < t0:
            raise ValueError("reference events must come in time order")
        return phase0 + self.rate * (t - t0)

    def peak_after(self, t):
        """First peak of the sine after t, where a phase step disturbs the waveform least."""
        phase = self.phase_at(t)
        turns = math.ceil((phase - math.pi / 2) / (2 * math.pi))
        target = math.pi / 2 + 2 * math.pi * turns
        t0, phase0 = self.points[-1]
        return t0 + (target - phase0) / self.rate

    def delay(self, t, seconds):
        """From the peak after t on, every reference edge comes seconds later."""
        start = self.peak_after(t)
        phase = self.phase_at(start)
        self.points.append((start, phase))
        end = start + JUMP_TIME
        self.points.append((end, phase + self.rate * JUMP_TIME - self.rate * seconds))
        return start

    def pwl(self, tstop):
        points = self.points + [(tstop, self.phase_at(tstop))]
        return " ".join(f"{t:.6e} {phase:.9e}" for t, phase in points)


def schedule(fref, t_out):
    """Reference and the times of each phase of the run."""
    t_ref = 1.0 / fref
    reference = Reference(fref)
    marks = {"release": PRESET_CYCLES * t_ref}
    # The preset takes a few cycles more than PRESET_CYCLES before the first
    # pulse releases the ring, and the step must come after that release.
    marks["start_step"] = reference.delay(marks["release"] + 5.5 * t_ref,
                                          -START_DEG / 360 * t_out)
    tstop = marks["start_step"] + (SETTLE_CYCLES + WINDOW + 1.5) * t_ref
    marks["window_end"] = tstop
    return reference, [], marks, tstop


def standby_pwl(standby, vdd, tstop):
    points = [(0.0, 0.0)]
    for start, end in standby:
        points += [(start, 0.0), (start + 50e-12, vdd), (end, vdd), (end + 50e-12, 0.0)]
    points.append((tstop, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def lane_loads():
    """Four interpolator inputs of about 10 fF and 80 fF of lane wire on every output.

    The inputs are kit MIMs, which load the lane alike and cost far less
    simulation time than sixteen more transistors.
    """
    lines = []
    for phase in range(8):
        lines.append(f"xlane{phase} out{phase} vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 m=4")
        lines.append(f"cwire{phase} out{phase} vss 80f")
    return lines


SAVES = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(out0)", "v(ref_clk)",
         "i(vsupply)"]


def write_deck(env, path, vvp, reference, standby, tstop, t_out):
    vdd = env["vdd"]
    max_step = t_out / LOOP_STEPS
    if LOGIC_DELAY <= max_step:
        raise ValueError(f"logic delay {LOGIC_DELAY:g} s does not exceed the time step"
                         f" {max_step:g} s, so Icarus could be asked to step back")
    outs = " ".join(f"out{k}" for k in range(8))
    lines = [
        f"* sokil loop bench, {env['corner']}, {env['fref'] / 1e6:g} MHz reference",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {TOP}",
        "",
        "* supply",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "* crystal reference with phase and frequency steps, through the pad",
        f"vphase ref_phase 0 pwl({reference.pwl(tstop)})",
        f"bref ref_src vss v = {REF_AMPLITUDE} * sin(v(ref_phase))",
        f"rref ref_src ref_pad {REF_SOURCE_OHM}",
        f"cpad ref_pad vss {PAD_CAP:g}",
        "",
        "* system pins of the logic",
        f"vstandby standby vss pwl({standby_pwl(standby, vdd, tstop)})",
        # Icarus only sees a reset that falls after time zero
        f"vreset rst_n vss pwl(0 {vdd} 200p {vdd} 300p 0 2n 0 2.1n {vdd})",
        "cclk_logic ref_clk vss 20f",
        "cdiv_logic div_clk vss 10f",
        "",
        f"xip ref_pad {outs}",
        "+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5",
        "+ wtrim0 wtrim1 wtrim2 en_bias wake en_div inj_en ref_clk",
        "+ early_a late_a early_b late_b level div_clk vdd vss sokil",
        "",
        *lane_loads(),
        "",
        cosim.netlist(vvp, vdd, logic_delay=LOGIC_DELAY),
        ".control",
        "set num_threads=1",
        # source stepping finds the stopped ring's operating point at ff
        "option method=trap gminsteps=0",
        # ngspice drops trtol to 1 for any 'A' device unless xtrtol is set.
        # Over six reference cycles the ring's phase at trtol 7 and a step of
        # a ring cycle over 125 stays within 3.8 ps of trtol 1 at 150 steps
        # (2.4 ps at 100 steps), and the running loop takes 30% fewer iterations.
        f"set xtrtol={TRTOL}",
        f"save {' '.join(SAVES)}",
        f"tran {max_step / 4:.4g} {tstop:.6g} 0 {max_step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata loop.txt {' '.join(SAVES)}",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def held_edges(t, ph0, ph4, pulses):
    """Crossings of ph0 - ph4 that the pulses hold, rising or falling."""
    rising = measure.crossings(t, ph0 - ph4, 0.0)
    falling = measure.crossings(t, ph0 - ph4, 0.0, rising=False)

    def distance(edges):
        if edges.size == 0:
            return math.inf
        index = np.clip(np.searchsorted(edges, pulses[-WINDOW:]), 1, edges.size - 1)
        return float(np.median(np.minimum(abs(edges[index] - pulses[-WINDOW:]),
                                          abs(edges[index - 1] - pulses[-WINDOW:]))))

    if distance(rising) <= distance(falling):
        return rising, True
    return falling, False


def figures(env, data, marks):
    vdd = env["vdd"]
    fref = env["fref"]
    t_ref = 1.0 / fref
    t_out = t_ref / RATIO
    t = data["time"]

    pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], vdd / 2)
    edges, rising = held_edges(t, data["v(xip.ph0)"], data["v(xip.ph4)"], pulses)
    edges = edges[edges > marks["release"]]
    chosen = pulses[(pulses > edges[0] + 2 * t_ref) & (pulses < edges[-1] - t_ref)]

    # Spur and power need only the window. The timing error needs beta and
    # the neutral point, whose fit fails on a ring that the pulses do not
    # hold, and then its rows get no figure.
    t0, t1 = measure.settled_window(chosen[:-1], window=WINDOW)
    inside = t <= t1
    spur = measure.spur_dbc(t[inside], data["v(out0)"][inside], fref, ratio=RATIO,
                            cycles=WINDOW)
    power = measure.mean_power(t, data["i(vsupply)"], vdd, t0, t1)
    window = {"spur_dbc": spur, "spur_margin_db": -32.0 - spur, "power_mw": power * 1e3}
    try:
        errors = measure.timing_errors(edges, chosen, ratio=RATIO, settled=WINDOW)
    except ValueError as error:
        print(f"timing error not measured: {error}", file=sys.stderr)
        return window, None
    verdict = measure.lock_verdict(errors["e"], errors["count"], ratio=RATIO, window=WINDOW,
                                   limit=TE_LIMIT)
    settled_at = measure.settling_cycle(errors["e"], TE_LIMIT)
    after_step = errors["pulse"] > marks["start_step"]
    return {
        "locked": verdict["locked"],
        "te_ps": verdict["te"] * 1e12,
        "te_margin_ps": (TE_LIMIT - verdict["te"]) * 1e12,
        "beta": errors["beta"],
        "neutral_ps": errors["c"] * 1e12,
        "crossing_rising": int(rising),
        "start_error_deg": float(errors["e"][after_step][0]) / t_out * 360.0,
        "settled_cycle": -1 if settled_at is None else int(settled_at),
        "shift_ps": float(np.abs(errors["shift"][-WINDOW:]).max()) * 1e12,
        **window,
    }, errors


def write_cycles(path, errors, trace):
    """One row a reference cycle: timing error, shift, edge count and fine code."""
    slot = np.searchsorted(np.asarray(trace["time_ns"]) * 1e-9, errors["pulse"]) - 1
    rows = ["cycle,pulse_ns,e_ps,shift_ps,count,fine"]
    for k, n in enumerate(errors["index"]):
        fine = int(trace["fine"][max(slot[k], 0)])
        rows.append(f"{n},{errors['pulse'][k] * 1e9:.4f},{errors['e'][k] * 1e12:.2f},"
                    f"{errors['shift'][k] * 1e12:.2f},{errors['count'][k]},{fine}")
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Preset from this run's own ring fit
# ------------------------------------------------------------------------------

def block_fit(env):
    """Band and fine code for the target from free-running runs of the top at
    the corner, as the model bench takes them: three coarse bands, then the
    chosen band at two fine codes. The neighbouring bands, which only the
    model's fit reads, are left out."""
    nominal = Params.nominal(env["fref"])
    band, table, _, cpu_coarse = model_bench.coarse_band(env, nominal)
    band, code, _, _, _, cpu_fine = model_bench.fine_runs(env, table, band, neighbours=False)
    return {"band": int(band), "fine": int(min(max(round(code), 0), 63)),
            "fine_estimate": float(code), "cpu_s": cpu_coarse + cpu_fine}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def bench_environment():
    header = Path(spice.setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(spice.setting("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise spice.BenchError(f"missing file {path}")
    work = Path(spice.setting("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return {
        "header": header,
        "netlist": netlist,
        "work": work,
        "vdd": float(spice.setting("SIGNOFF_VDD")),
        "fref": spice.reference_mhz() * 1e6,
        "corner": spice.setting("SIGNOFF_CORNER"),
    }


def main():
    env = bench_environment()
    print(f"fref_mhz = {env['fref'] / 1e6:g}")
    fit = block_fit(env)

    t_ref = 1.0 / env["fref"]
    t_out = t_ref / RATIO
    reference, standby, marks, tstop = schedule(env["fref"], t_out)
    vvp = logic.compile_cosim(env["work"], fit["band"], fit["fine"], track=True,
                              wtrim=WTRIM, bias_wait=BIAS_WAIT)
    deck = env["work"] / "loop.sp"
    write_deck(env, deck, vvp, reference, standby, tstop, t_out)
    cpu = spice.run(deck, tstop=tstop, record="loop.txt", trace=logic.COSIM_TRACE,
                    trace_rows=int(tstop / t_ref) - 2)
    data = measure.read_wrdata(env["work"] / "loop.txt")
    trace = logic.read_cosim_trace(env["work"])
    result, errors = figures(env, data, marks)
    if errors is not None:
        write_cycles(env["work"] / "cycles.csv", errors, trace)

    print(f"preset_band = {fit['band']}")
    print(f"preset_fine = {fit['fine']}")
    print(f"preset_fine_estimate = {fit['fine_estimate']:.2f}")
    print(f"fine_final = {int(trace['fine'][-1])}")
    print(f"fine_span_window = {int(np.ptp(trace['fine'][-WINDOW:]))}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cycles_simulated = {int(round(tstop / t_ref))}")
    print(f"fit_cpu_s = {fit['cpu_s']:.1f}")
    print(f"loop_cpu_s = {cpu:.1f}")
    print(f"cpu_s = {cpu + fit['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, model_bench.BenchError, cosim.CosimError, logic.LogicError,
            ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
