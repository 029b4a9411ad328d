#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py  corner fit and the figures of the model it drives
# ------------------------------------------------------------------------------
"""Model bench of the Sokil clock multiplier. The bench makes its own corner
fit (benches/fit.py), which drives the cycle model for the FTL bandwidth,
the cold start of the controller RTL and the loop tables."""

import json
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import fit                # noqa: E402
from benches import spice              # noqa: E402
from benches.fit import BenchError     # noqa: E402
from model import figures              # noqa: E402
from model import fit as model_fit     # noqa: E402
from model.sokil_model import Plant    # noqa: E402


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def detector_check(params, band, fine, points):
    """Injection pulses whose level and decision the fitted model repeats."""
    plant = Plant(params.replace(arbiter_noise_s=0.0, jitter_s=0.0), band, fine)
    agree = 0
    for point in points:
        bits, _, _ = plant.detect(point["error_s"] - params.neutral_s,
                                  params.period(band, fine), True)
        model = dict(zip(("early_a", "late_a", "early_b", "late_b", "level"), bits))
        agree += int(model["level"] == point["level"]
                     and fit.decision(model) == fit.decision(point))
    return agree


def main():
    env = fit.environment()
    cpu_start = cpu_seconds()
    corner = fit.corner_fit(env)
    print(f"fit_cpu_s = {sum(corner['cpu'].values()):.1f}")
    report(env, corner)
    print(f"cpu_s = {cpu_seconds() - cpu_start:.1f}")
    return 0


def report(env, corner):
    """The fit's figures and those of the model it drives, printed."""
    blocks, detector, params = corner["blocks"], corner["detector"], corner["params"]
    shape, skew = corner["injection_fit"], corner["shadow_skew_s"]
    injection = blocks["injection"]["points"]
    probe = blocks["injection"]["probe"]
    samp_delay = float(np.mean([point["samp_delay_s"] for point in injection]))
    samp_after_tap = float(np.mean([point["samp_after_tap_s"] for point in injection]))
    own = [point for point in blocks["tuning"] if point["band"] == blocks["band"]]
    tap_delay = float(np.mean([point["tap_delay_s"] for point in own]))
    params.save(env["work"] / "params.json")
    (env["work"] / "blocks.json").write_text(json.dumps(
        {**blocks, "detector": detector, "shadow_skew_s": skew,
         "early_reach_s": corner["early_reach_s"],
         "early_reach_bounded": corner["early_reach_bounded"], "cpu": corner["cpu"]},
        indent=1, default=float) + "\n")

    # Injection pulses and capture timing
    for index, point in enumerate(injection):
        print(f"inject{index}_error_ps = {point['error_s'] * 1e12:.2f}")
        print(f"inject{index}_shift_ps = {point['shift_s'] * 1e12:.2f}")
        print(f"inject{index}_decision = {fit.decision(point)}")
        for name in ("samp_delay", "samp_after_tap", "request_ring", "request_shadow",
                     "release_ring", "release_shadow", "grant_setup", "detect"):
            if point.get(f"{name}_s") is not None:
                print(f"inject{index}_{name}_ps = {point[f'{name}_s'] * 1e12:.2f}")
    print(f"ring_neutral_ps = {shape['neutral_s'] * 1e12:.2f}")
    print(f"ring_beta_late = {shape['beta_late']:.4f}")
    print(f"ring_beta_early = {shape['beta_early']:.4f}")
    print(f"ring_samp_delay_ps = {samp_delay * 1e12:.2f}")
    print(f"ring_samp_after_tap_ps = {samp_after_tap * 1e12:.2f}")
    print(f"ring_tap_delay_ps = {tap_delay * 1e12:.2f}")
    print(f"ring_release_lead_ps = {probe['release_lead_s'] * 1e12:.2f}")
    sys.stdout.flush()

    # Figures of the fitted model
    # A figure the model cannot reach is left out, so its row fails as
    # missing, and the reason is printed beside it.
    results = {}
    try:
        results["ftl_bw_mhz"] = figures.ftl_bandwidth(params, 1.0) / 1e6
    except figures.BelowRange:
        results["ftl_low_response"] = figures.fm_response(
            params, params.fref_hz * figures.FM_LOW, 1.0)
    worst, records = figures.cold_start(params, env["work"] / "coldstart")
    if worst is None:
        results["coldstart_unlocked"] = sum(record["lock_cycle"] is None for record in records)
    else:
        results["coldstart_us"] = worst * 1e6
    runs = [figures.settled(params, offset) for offset in (-2, 2)]
    results["te_model_ps"] = max(run["te_ps"] for run in runs)
    phases = figures.start_phases(params)
    results["phases_locked"] = sum(row["locked"] for row in phases)
    step_up = figures.reference_step(params, +0.01)
    step_down = figures.reference_step(params, -0.01)
    results["step_peak_ps"] = max(step_up["peak_ps"], step_down["peak_ps"])
    results["step_slips"] = int(step_up["slipped"]) + int(step_down["slipped"])
    results["detector_agree"] = detector_check(params, blocks["band"], blocks["fine"], injection)
    results["detector_pulses"] = len(injection)
    (env["work"] / "figures.json").write_text(json.dumps(
        {"results": results, "phases": phases, "step_up": step_up, "step_down": step_down,
         "coldstart": [{key: record[key] for key in ("scale", "lock_cycle", "settle_cycle")}
                       for record in records]}, indent=1) + "\n")
    for name, step in (("step_up", step_up), ("step_down", step_down)):
        figures.write_trajectory(env["work"] / f"{name}.csv", step)

    for name, value in model_fit.fit_summary(params, blocks["band"]).items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"fit_fine_target = {blocks['fine']}")
    print(f"fit_shadow_skew_ps = {skew * 1e12:.3f}")
    print(f"fit_injection_residual_ps = {shape['residual_s'] * 1e12:.3f}")
    print(f"fit_early_reach_bounded = {int(corner['early_reach_bounded'])}")
    print(f"fit_offset_from_pulses = {int(corner['offset_from_pulses'])}")
    print(f"fit_sweep_offset_a_ps = {(detector['a']['offset_s'] + skew) * 1e12:.3f}")
    print(f"fit_sweep_dead_zone_ps = "
          f"{max(detector['a']['dead_zone_s'], detector['b']['dead_zone_s']) * 1e12:.3f}")
    print(f"fit_sweep_offset_b_ps = {(detector['b']['offset_s'] + skew) * 1e12:.3f}")
    print(f"fit_sweep_samp_after_tap_ps = {detector['samp_after_tap_s'] * 1e12:.2f}")
    print(f"fit_sweep_samp_b_after_tap_ps = {detector['samp_b_after_tap_s'] * 1e12:.2f}")
    print(f"fit_sweep_tap_after_pulse_ps = {detector['pulse_after_centre_s'] * 1e12:.2f}")
    print(f"fit_grant_setup_ps = {detector['grant_setup_s'] * 1e12:.2f}")
    print(f"fit_grant_hold_ps = {detector['grant_hold_s'] * 1e12:.2f}")
    print(f"fit_arm_margin_ps = "
          f"{(shape['neutral_s'] + tap_delay - detector['arm_s']) * 1e12:.2f}")
    for row in detector["resolve"]:
        early, late = row["resolve_s"]
        grant = late if row["gap_s"] > 0 else early
        side = "late" if row["gap_s"] > 0 else "early"
        name = f"fit_resolve_{side}{abs(row['gap_s']) * 1e12:.0f}"
        if grant is not None:
            print(f"{name}_grant_ps = {grant * 1e12:.2f}")
            print(f"{name}_setup_ps = {(row['samp_s'] - grant) * 1e12:.2f}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

    print(f"spice_cpu_s = {sum(corner['cpu'].values()):.1f}")


def cpu_seconds():
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.BenchError, ValueError, OSError, RuntimeError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
