#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed loop: settling run and transistor run at one point
# ------------------------------------------------------------------------------
"""The whole loop on transistors costs 13 to 28 CPU-s a reference cycle, so
the bench makes the two runs that stand in for it: the settling run with a
behavioural ring (benches/settling.py) and a short run of the whole
transistor top, locked from its window on (benches/inlock.py). Both take
the corner fit that the model bench shares. Figures of the settling run are
named settle_* and those of the transistor run tran_*; the rows' figures
are printed under their own names with the run that made them."""

import concurrent.futures
import math
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cosim, fit, inlock, logic, measure, settling, spice        # noqa: E402
from benches import model as model_bench                                      # noqa: E402

RATIO          = 8
WTRIM          = 6                   # pulse width trim, wide for a strong injection
SETTLE_BIAS_WAIT = 2                 # the behavioural ring has no bias to wait for
TE_LIMIT       = 25e-12

REF_AMPLITUDE  = 0.4                 # 0.8 V peak-to-peak at the pad
REF_SOURCE_OHM = 50.0
PAD_CAP        = 1e-12
JUMP_TIME      = 20e-12              # a reference phase step takes this long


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

    def retune(self, t, factor):
        """From the first rising crossing of the sine after t on, the reference
        runs factor times faster. Returns the crossing."""
        phase = self.phase_at(t)
        turns = math.ceil(phase / (2 * math.pi))
        t0, phase0 = self.points[-1]
        start = t0 + (2 * math.pi * turns - phase0) / self.rate
        self.points.append((start, 2 * math.pi * turns))
        self.rate *= factor
        return start

    def pwl(self, tstop):
        points = self.points + [(tstop, self.phase_at(tstop))]
        return " ".join(f"{t:.6e} {phase:.9e}" for t, phase in points)


def standby_pwl(standby, vdd, tstop):
    points = [(0.0, 0.0)]
    for start, end in standby:
        points += [(start, 0.0), (start + 50e-12, vdd), (end, vdd), (end + 50e-12, 0.0)]
    points.append((tstop, 0.0))
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


# ------------------------------------------------------------------------------
# Loads and environment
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


def bench_environment():
    header = Path(spice.setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(spice.setting("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist):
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


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settling_run(env, corner):
    params, blocks = corner["params"], corner["blocks"]
    work = env["work"] / "settle"
    work.mkdir(parents=True, exist_ok=True)
    t_ref = 1.0 / env["fref"]
    t_out = t_ref / RATIO
    reference = Reference(env["fref"])
    standby, marks, tstop = settling.schedule(reference, t_ref, t_out)
    oscillator = settling.oscillator(work, params, blocks, corner["shadow_skew_s"])
    vvp = logic.compile_cosim(work, blocks["band"], blocks["fine"], track=True, wtrim=WTRIM,
                              bias_wait=SETTLE_BIAS_WAIT, oscillator=oscillator)
    swing, rise = settling.ring_shape(blocks)
    deck = work / "settle.sp"
    settling.write_deck(env, deck, vvp, reference, standby, tstop, t_out, swing, rise,
                        lane_loads, standby_pwl, REF_AMPLITUDE, REF_SOURCE_OHM, PAD_CAP)
    cpu = spice.run(deck, tstop=tstop, record="settle.txt", trace=logic.COSIM_TRACE,
                    trace_rows=int(tstop / t_ref) - 2)
    data = measure.read_wrdata(work / "settle.txt")
    releases = measure.crossings(data["time"], data["v(run)"], env["vdd"] / 2)
    check_releases(releases, marks, t_ref)
    pulses = settling.read_dco_trace(work)
    result, trajectories = settling.figures(pulses, params, marks, t_ref, t_out, TE_LIMIT)
    write_trajectories(work / "step.csv", trajectories)
    cycles = int(round(tstop / t_ref))
    result["settle_cycles"] = cycles
    result["settle_cpu_s"] = cpu
    result["settle_cpu_per_cycle_s"] = cpu / cycles
    return result, cpu


def check_releases(releases, marks, t_ref):
    """The ring must restart after each wake, and the relock step must fall
    after the releasing pulse and within a cycle of it."""
    for index in (0, 1):
        wake, step = marks[f"wake{index}"], marks[f"relock_step{index}"]
        after = releases[releases > wake]
        if after.size == 0:
            raise spice.BenchError(f"settling run: the ring did not restart after wake {index}")
        if not after[0] < step < after[0] + t_ref:
            raise spice.BenchError(
                f"settling run: the relock step at {step / t_ref:.2f} cycles is not within the"
                f" cycle after the release at {after[0] / t_ref:.2f}")


def write_trajectories(path, trajectories):
    rows = ["cycle,run_e_ps,model_e_ps,run_fine,model_fine,run_code,model_code"]
    for k in range(len(trajectories["run_e"])):
        rows.append(f"{k},{trajectories['run_e'][k] * 1e12:.2f},"
                    f"{trajectories['model_e'][k] * 1e12:.2f},{int(trajectories['run_fine'][k])},"
                    f"{int(trajectories['model_fine'][k])},{trajectories['run_code'][k]:.4f},"
                    f"{trajectories['model_code'][k]:.4f}")
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def rows(settle, tran):
    """The rows' figures from the run that makes each."""
    figures = {}
    locked = (settle["settle_locked"] and tran["tran_count_ok"] and tran["tran_sign_ok"]
              and tran.get("tran_track_window", 0))
    figures["locked"] = int(bool(locked))
    te = [settle["settle_te_ps"]]
    if "tran_te_ps" in tran:
        te.append(tran["tran_te_ps"])
    figures["te_ps"] = max(te)
    figures["te_margin_ps"] = TE_LIMIT * 1e12 - figures["te_ps"]
    if "relock_cycles" in settle:
        figures["relock_cycles"] = settle["relock_cycles"]
    for name in ("model_fine_err_pct", "model_phase_err_pct"):
        figures[name] = settle[name]
    for name in ("spur_dbc", "power_mw"):
        if f"tran_{name}" in tran:
            figures[name] = tran[f"tran_{name}"]
    if "spur_dbc" in figures:
        figures["spur_margin_db"] = -32.0 - figures["spur_dbc"]
    return figures


def show(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    env = bench_environment()
    print(f"fref_mhz = {env['fref'] / 1e6:g}")
    # the fit's injection runs use the trim that this bench's runs drive
    env["wtrim"] = WTRIM
    corner, source = fit.corner_fit(env), "computed"
    fit_cpu = sum(corner["cpu"].values())
    blocks = corner["blocks"]
    print(f"fit_shared = {int(source == 'shared')}")
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"preset_band = {blocks['band']}")
    print(f"preset_fine = {blocks['fine']}")
    print(f"preset_fine_estimate = {blocks['fine_estimate']:.2f}")
    sys.stdout.flush()

    # The two runs are independent, one ngspice process each.
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        settle_job = pool.submit(settling_run, env, corner)
        tran_job = pool.submit(inlock.run, env, blocks["band"], blocks["fine"],
                               corner["params"], WTRIM, inlock.BIAS_WAIT)
        settle, settle_cpu = settle_job.result()
        tran, tran_cpu = tran_job.result()
    for name, value in {**settle, **tran}.items():
        show(name, value)

    # te, locked, relock and the model rows: settling run (locked also needs
    # the transistor run's count and sign); spur and power: transistor run
    for name, value in rows(settle, tran).items():
        show(name, value)
    own = settle_cpu + tran_cpu
    print(f"loop_cpu_s = {own:.1f}")
    print(f"cpu_s = {own + (fit_cpu if source == 'computed' else 0.0):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, model_bench.BenchError, cosim.CosimError, logic.LogicError,
            ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
