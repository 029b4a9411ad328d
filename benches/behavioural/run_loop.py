#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_loop.py  behavioural loop run with the FTL logic
# -----------------------------------------------------------------------------

import argparse
import math
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
import cosim  # noqa: E402

BLOCKS = ["b_ring_core.spice", "b_idac.spice", "b_injpulse.spice", "b_sampler.spice"]
HEADER = HERE.parents[1] / "build" / "headers" / "tt_25C_1v80.spice"
VDD = 1.8
MAX_TIME = 3e-6
STEPS_PER_RING_CYCLE = 200
SETTLED_CYCLES = 32
HELD_CYCLES = 64
DECISION_RESOLUTION = 2e-12


class LoopError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def write_deck(run_dir, fref, target, preset, phase_deg, beta, k_fine, cycles):
    tstop = cycles / fref
    if tstop > MAX_TIME * (1 + 1e-9):
        raise LoopError(f"{cycles} cycles at {fref / 1e6:g} MHz exceed {MAX_TIME * 1e6:g} us")
    f_ring = 8 * fref
    f0 = f_ring / (1 + k_fine * (target - 32))

    # First pulse centre: source delay and half its rise, 50 ohm x 100 fF,
    # bridge and gate delays, the 150 ps lead, half the bridge ramp and half
    # the 140 ps pulse. The ring only uses it as its first estimate.
    t_centre = 1e-9 + 10e-12 + 5e-12 + 1e-12 + 150e-12 + 2e-12 + 10e-12 + 70e-12
    inj_phase = (f_ring * t_centre) % 1.0

    # The ring starts at code 0 (the logic outputs are unknown at the operating
    # point) and vring reaches the preset about 0.35 ns + 1 ns later. psi0
    # allows for that drift and for the preset's own, to first order. The run
    # prints the error that it really met.
    f_preset = f0 * (1 + k_fine * (preset - 32))
    drift = (f_preset - f_ring) * t_centre - f0 * k_fine * preset * 1.35e-9
    psi0 = (phase_deg / 360.0 - inj_phase - drift) % 1.0

    vvp = cosim.compile_rtl(run_dir, preset_fine=preset)
    (run_dir / "cosim.spice").write_text(cosim.netlist(vvp, VDD))
    if not HEADER.is_file():
        raise LoopError(f"missing model header {HEADER}")
    shutil.copyfile(HEADER, run_dir / "header.spice")
    cells = [f".include {HERE / name}" for name in BLOCKS]
    if not cosim.SC_HD_SPICE.is_file():
        raise LoopError(f"missing standard cells {cosim.SC_HD_SPICE}")
    cells.append(f".include {cosim.SC_HD_SPICE}")
    (run_dir / "cells.spice").write_text("\n".join(cells) + "\n")

    fields = {
        "FREF": f"{fref:.6g}",
        "F0": f"{f0:.9g}",
        "PSI0": f"{psi0:.6f}",
        "INJPHASE": f"{inj_phase:.6f}",
        "BETA": f"{beta:g}",
        "KFINE": f"{k_fine:g}",
        "TSTEP": f"{1 / f_ring / 20:.4g}",
        "TSTOP": f"{tstop:.6g}",
        "TMAX": f"{1 / f_ring / STEPS_PER_RING_CYCLE:.4g}",
        "WAVES": "waves.txt",
    }
    deck = (HERE / "loop_tb.spice").read_text()
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", value)
    if "@" in deck:
        raise LoopError("unfilled field in loop_tb.spice")
    (run_dir / "deck.spice").write_text(deck)
    return f_ring, inj_phase


def run_ngspice(run_dir):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise LoopError("ngspice is not on PATH")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(run_dir / "ngspice.log", "w") as log:
        result = subprocess.run([ngspice, "-b", "deck.spice"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (run_dir / "ngspice.log").read_text()
    if result.returncode != 0:
        raise LoopError(f"ngspice exit {result.returncode}, see {run_dir / 'ngspice.log'}")
    for marker in ("error", "timestep too small", "doanalyses", "cannot compute"):
        if marker in text.lower():
            raise LoopError(f"ngspice reported {marker!r}, see {run_dir / 'ngspice.log'}")
    return cpu


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def phase_errors(run_dir, f_ring):
    """Ring phase error at each pulse centre, positive when early, in seconds."""
    path = run_dir / "waves.txt"
    if not path.is_file():
        raise LoopError(f"missing {path}")
    waves = np.loadtxt(path, skiprows=1)
    if waves.ndim != 2 or waves.shape[1] != 5:
        raise LoopError(f"{path} does not hold time, psi, inj_n, vring and centre")
    time, psi, inj = waves[:, 0], waves[:, 1], waves[:, 2]
    estimate = waves[-1, 4]

    high = inj > VDD / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(rising) < 2 or len(falling) < 2:
        raise LoopError("no injection pulses in the run")
    starts = time[rising] + (VDD / 2 - inj[rising]) / (inj[rising + 1] - inj[rising]) \
        * (time[rising + 1] - time[rising])
    ends = time[falling] + (VDD / 2 - inj[falling]) / (inj[falling + 1] - inj[falling]) \
        * (time[falling + 1] - time[falling])
    ends = ends[ends > starts[0]][:len(starts)]
    starts = starts[:len(ends)]

    # Free-running phase at the pulse centre, taken from psi just before the pulse.
    before = np.interp(starts - 5e-12, time, psi)
    phi = f_ring * (0.5 * (starts + ends)) + before
    error = phi - np.round(phi)
    return 0.5 * (starts + ends), error / f_ring, ends - starts, estimate


def centre_offset(centres, f_ring, estimate):
    """Largest pulse centre offset from the ring's own estimate at the end, in seconds."""
    offset = f_ring * centres - estimate
    offset -= np.round(offset)
    return float(np.max(np.abs(offset[1:]))) / f_ring


def lock_cycle(fine, held=HELD_CYCLES):
    """First logged cycle from which the code spans at most one LSB to the end."""
    span_top = np.maximum.accumulate(fine[::-1])[::-1]
    span_bottom = np.minimum.accumulate(fine[::-1])[::-1]
    inside = np.nonzero(span_top - span_bottom <= 1)[0]
    if len(inside) == 0 or len(fine) - inside[0] < held:
        return None
    return int(inside[0])


def summarise(trace, centres, errors, widths, f_ring, cpu):
    fine = trace["fine"]
    cycle = trace["cycle"]
    index = lock_cycle(fine)
    handover = np.nonzero(trace["tracking"])[0]
    settled = np.abs(errors[-SETTLED_CYCLES:]) * 1e12

    # Trace row n and pulse n both belong to the n-th reference edge. A
    # decision is only judged where the error exceeds the decision resolution.
    count = min(len(cycle), len(errors))
    clear = np.abs(errors[:count]) > DECISION_RESOLUTION
    wrong = (trace["samp"][:count] == 1) != (errors[:count] > 0)
    report = {
        "cycles": int(cycle[-1]),
        "initial_error_deg": float(errors[0] * f_ring * 360),
        "pulse_width_ps": float(np.median(widths) * 1e12),
        "tracking_cycle": int(cycle[handover[0]]) if len(handover) else None,
        "lock_cycle": int(cycle[index]) if index is not None else None,
        "codes_after_lock": sorted(set(fine[index:].tolist())) if index is not None else [],
        "settled_error_ps": float(settled.max()),
        "rail_cycles": int(trace["rail"].sum()),
        "wrong_decisions": int(np.sum(wrong & clear)),
        "cpu_s": cpu,
    }
    return report


def main():
    parser = argparse.ArgumentParser(description="behavioural loop run with the FTL logic")
    parser.add_argument("run_dir")
    parser.add_argument("--fref-mhz", type=float, required=True)
    parser.add_argument("--target", type=float, required=True,
                        help="fine code at which the ring runs at 8 x f_ref")
    parser.add_argument("--preset", type=int, required=True)
    parser.add_argument("--phase-deg", type=float, default=60.0)
    parser.add_argument("--beta", type=float, default=0.8)
    parser.add_argument("--k-fine", type=float, default=1.1e-3)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args()

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    fref = args.fref_mhz * 1e6
    f_ring, inj_phase = write_deck(run_dir, fref, args.target, args.preset, args.phase_deg,
                        args.beta, args.k_fine, args.cycles)
    cpu = run_ngspice(run_dir)
    trace = cosim.read_trace(run_dir)
    if trace["cycle"][-1] < args.cycles - 2:
        raise LoopError(f"trace ends at cycle {trace['cycle'][-1]} of {args.cycles}")
    centres, errors, widths, estimate = phase_errors(run_dir, f_ring)
    report = summarise(trace, centres, errors, widths, f_ring, cpu)
    report["centre_offset_ps"] = centre_offset(centres, f_ring, estimate) * 1e12
    report["prior_offset_ps"] = centre_offset(centres, f_ring, inj_phase) * 1e12

    np.savetxt(run_dir / "trajectory.txt",
               np.column_stack([trace["cycle"], trace["samp"], trace["fine"],
                                trace["tracking"], trace["rail"]]),
               fmt="%d", header="cycle samp fine tracking rail")
    np.savetxt(run_dir / "phase_error.txt",
               np.column_stack([centres * 1e9, errors * 1e12]),
               fmt="%.4f", header="pulse_centre_ns phase_error_ps (positive early)")

    print(f"run             {run_dir}")
    print(f"fref_mhz        {args.fref_mhz:g}")
    print(f"target_code     {args.target:g}")
    print(f"preset_code     {args.preset}")
    for key, value in report.items():
        print(f"{key:<15} {value}")
    print("fine_codes      " + " ".join(str(code) for code in trace["fine"]))

    failures = []
    if report["lock_cycle"] is None:
        failures.append("the code never settles to a one-LSB dither held for "
                        f"{HELD_CYCLES} cycles")
    elif max(report["codes_after_lock"]) - min(report["codes_after_lock"]) > 1:
        failures.append("the code dithers over more than one LSB")
    if report["tracking_cycle"] is None:
        failures.append("the logic never entered tracking")
    if report["wrong_decisions"]:
        failures.append("sampler decisions disagree with the ring's phase error")
    if report["centre_offset_ps"] > 2:
        failures.append("the ring model pulls toward an instant off the pulse centre")
    if report["settled_error_ps"] > 25:
        failures.append("settled phase error above 25 ps")
    if failures:
        for failure in failures:
            print("FAIL " + failure)
        sys.exit(1)
    print("PASS")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, cosim.CosimError) as error:
        print(f"FAIL {error}")
        sys.exit(1)
