#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors at one point
# ------------------------------------------------------------------------------
"""The closed loop at one point: the bench's own corner fit, then one run of
the whole transistor top with the controller (benches/inlock.py), preset
from the fit's codes. Every row figure is the transistor run's tran_*
figure, printed again under the row's name."""

import math
import os
import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cosim, fit, inlock, logic, spice   # noqa: E402

RATIO          = 8
WTRIM          = 6                   # pulse width trim, wide for a strong injection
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
# Main
# ------------------------------------------------------------------------------

def rows(tran):
    """The rows' figures, each from the transistor run. A figure that the run
    did not give fails the bench."""
    needed = ("tran_count_ok", "tran_sign_ok", "tran_track_window", "tran_te_ps",
              "tran_spur_dbc", "tran_power_mw")
    missing = [name for name in needed if name not in tran]
    if missing:
        raise spice.BenchError(f"transistor run gave no {', '.join(missing)}")
    figures = {}
    figures["locked"] = int(bool(tran["tran_count_ok"] and tran["tran_sign_ok"]
                                 and tran["tran_track_window"]))
    figures["te_ps"] = tran["tran_te_ps"]
    figures["te_margin_ps"] = TE_LIMIT * 1e12 - figures["te_ps"]
    figures["spur_dbc"] = tran["tran_spur_dbc"]
    figures["spur_margin_db"] = -32.0 - figures["spur_dbc"]
    figures["power_mw"] = tran["tran_power_mw"]
    return figures


def corner_preset():
    """The bench's environment and its own corner fit, whose codes preset the run."""
    env = bench_environment()
    print(f"fref_mhz = {env['fref'] / 1e6:g}")
    # the fit's injection runs use the trim that this bench's runs drive
    env["wtrim"] = WTRIM
    corner = fit.corner_fit(env)
    fit_cpu = sum(corner["cpu"].values())
    blocks = corner["blocks"]
    print(f"fit_cpu_s = {fit_cpu:.1f}")
    print(f"preset_band = {blocks['band']}")
    print(f"preset_fine = {blocks['fine']}")
    print(f"preset_fine_estimate = {blocks['fine_estimate']:.2f}")
    sys.stdout.flush()
    return env, corner, fit_cpu


def show(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
    env, corner, fit_cpu = corner_preset()
    blocks = corner["blocks"]

    tran, tran_cpu = inlock.run(env, blocks["band"], blocks["fine"], corner["params"], WTRIM,
                                inlock.BIAS_WAIT)
    for name, value in tran.items():
        show(name, value)

    # every row from the transistor run; relock and the model's agreement
    # are not measured on transistors by this bench
    for name, value in rows(tran).items():
        show(name, value)
    print(f"loop_cpu_s = {tran_cpu:.1f}")
    print(f"cpu_s = {tran_cpu + fit_cpu:.1f}")
    return 0


if __name__ == "__main__":
    # SOKIL_LOOP_RUN=full runs the longer transistor run of make loop-full
    # (wakes and the 1% step) in place of the window run that CI makes
    run_kind = os.environ.get("SOKIL_LOOP_RUN", "window")
    if run_kind == "full":
        from benches import fullloop
        sys.exit(fullloop.entry())
    if run_kind != "window":
        print(f"loop bench failed: SOKIL_LOOP_RUN is {run_kind!r}, not window or full",
              file=sys.stderr)
        sys.exit(1)
    try:
        sys.exit(main())
    except (spice.BenchError, fit.BenchError, cosim.CosimError, logic.LogicError,
            ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
