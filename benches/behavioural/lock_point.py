#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# lock_point.py  injection strength and lock point of the cells
# -----------------------------------------------------------------------------

import argparse
import json
import os
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from benches import loop  # noqa: E402
from benches import measure, spice  # noqa: E402

LEAF_CELLS = ["refrx", "injpulse", "ring_core", "idac", "outbuf", "sampler", "div8"]
RATIO = 8
STEPS_PER_RING_CYCLE = 200
SAVES = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(xip.samp_clk)", "v(xip.tap0)", "v(samp)"]


class PointError(RuntimeError):
    pass


def run(env, fine, cycles, start_deg, reuse):
    """Sokil top at a fixed fine code with injection on, no logic."""
    fref = env["fref"]
    deck = env["work"] / f"inject_f{fine:02d}.sp"
    if reuse and deck.with_suffix(".txt").is_file():
        return measure.read_wrdata(deck.with_suffix(".txt")), float("nan")
    ref_delay = (start_deg / 360.0) / (RATIO * fref)
    tstop = cycles / fref + ref_delay
    loop.write_deck(env, deck, env["band"], fine, fref, tstop=tstop,
                    tmax=1 / (RATIO * fref) / STEPS_PER_RING_CYCLE, saves=SAVES,
                    waves=deck.with_suffix(".txt").name, ref_delay=ref_delay)
    cpu = spice.run(deck, tstop=tstop, record=deck.with_suffix(".txt").name)
    return measure.read_wrdata(deck.with_suffix(".txt")), cpu


def figures(env, data):
    vdd = env["vdd"]
    time = data["time"]
    edges = measure.crossings(time, data["v(xip.ph0)"] - data["v(xip.ph4)"], 0.0)
    pulses = measure.pulse_centers(time, data["v(xip.inj_p)"], vdd / 2)
    leading = measure.crossings(time, data["v(xip.inj_p)"], vdd / 2)
    trailing = measure.crossings(time, data["v(xip.inj_p)"], vdd / 2, rising=False)
    width = float(np.median(trailing[trailing > leading[0]][:leading.size] -
                            leading[:trailing[trailing > leading[0]].size]))

    # An edge outside the pulse is barely moved, so beta and the lock point
    # are fitted only on the cycles whose edge falls inside the pulse.
    errors = measure.timing_errors(edges, pulses, ratio=RATIO, beta=0.5, c=0.0)
    pre = errors["t_pre"] - errors["pulse"]
    post = errors["t_post"] - errors["pulse"]
    inside = np.abs(pre) < width / 2
    if np.count_nonzero(inside) < 3 or np.ptp(pre[inside]) < 20e-12:
        raise PointError(f"{np.count_nonzero(inside)} cycles with the edge inside the pulse,"
                         " too few for the fit")
    slope, intercept = np.polyfit(pre[inside], post[inside], 1)
    errors["beta"] = 1.0 - slope
    errors["c"] = intercept / errors["beta"]
    errors["width"] = width
    errors["inside"] = inside
    clocks = measure.crossings(time, data["v(xip.samp_clk)"], vdd / 2)
    taps = measure.crossings(time, data["v(xip.tap0)"], vdd / 2)

    # per injected cycle: samp_clk, the injected edge and its tap, the decision
    rows = []
    for pulse, pre, post in zip(errors["pulse"], errors["t_pre"], errors["t_post"]):
        clock = clocks[np.argmin(np.abs(clocks - pulse))]
        edge = edges[np.argmin(np.abs(edges - pulse))]
        tap = taps[taps > edge][0]
        after = time > clock + 150e-12
        decision = int(data["v(samp)"][np.flatnonzero(after)[0]] > vdd / 2)
        rows.append({
            "pre_ps": (pre - pulse) * 1e12,
            "post_ps": (post - pulse) * 1e12,
            "samp_clk_after_centre_ps": (clock - pulse) * 1e12,
            "edge_after_centre_ps": (edge - pulse) * 1e12,
            "tap_delay_ps": (tap - edge) * 1e12,
            "tap_before_clock_ps": (clock - tap) * 1e12,
            "decision_early": decision,
        })
    return errors, rows


def main():
    parser = argparse.ArgumentParser(description="injection strength and lock point")
    parser.add_argument("work")
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--fines", required=True, help="comma-separated fixed fine codes")
    parser.add_argument("--fref-mhz", type=float, default=100.0)
    parser.add_argument("--cycles", type=int, default=12)
    parser.add_argument("--start-deg", type=float, default=60.0)
    parser.add_argument("--json", required=True)
    parser.add_argument("--reuse", action="store_true", help="read the waves of an earlier run")
    args = parser.parse_args()

    header = args.header or os.environ.get("SIGNOFF_HEADER")
    if not header or not Path(header).is_file():
        raise PointError("no model header: give --header or set SIGNOFF_HEADER")
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    netlist = work / "cells.spice"
    netlist.write_text("".join((ROOT / "cells" / f"{name}.spice").read_text() + "\n"
                               for name in LEAF_CELLS))
    env = {"header": Path(header).resolve(), "netlist": netlist, "work": work,
           "vdd": 1.8, "fref": args.fref_mhz * 1e6, "corner": "swap", "band": args.band}

    fines = [int(value) for value in args.fines.split(",")]
    results = []
    for code in fines:
        data, cpu = run(env, code, args.cycles, args.start_deg, args.reuse)
        errors, rows = figures(env, data)
        results.append({
            "fine": code,
            "cpu_s": cpu,
            "beta": errors["beta"],
            "c_ps": errors["c"] * 1e12,
            "pulse_width_ps": errors["width"] * 1e12,
            "fitted_cycles": int(np.count_nonzero(errors["inside"])),
            "cycles": rows,
        })
        print(f"fine {code}: beta {errors['beta']:.3f}, c {errors['c'] * 1e12:+.1f} ps"
              f" from {np.count_nonzero(errors['inside'])} cycles, pulse"
              f" {errors['width'] * 1e12:.1f} ps, CPU {cpu:.0f} s")
        for row in rows:
            print("  " + " ".join(f"{key} {value:+.1f}" if isinstance(value, float)
                                  else f"{key} {value}" for key, value in row.items()))
    Path(args.json).write_text(json.dumps(results, indent=2) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (PointError, loop.BenchError, spice.BenchError, ValueError, OSError) as error:
        print(f"FAIL {error}")
        sys.exit(1)
