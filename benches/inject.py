#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# inject.py  injection strength for an early and a late ring
# ------------------------------------------------------------------------------
"""Injection bench of the Sokil clock multiplier.

The whole analog top runs at the preset codes of the loop bench with the
fine code held, so the ring is injected once per reference cycle without
tracking. A first run finds the lock point, where an injected edge is not
moved, and the sampler's alignment to it. Two more runs start the ring
60 degrees early and 60 degrees late at the first pulse, and the shift that
this pulse gives is divided by the error it saw.

Time steps: at most 200 a ring cycle.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop               # noqa: E402
from model import measure              # noqa: E402

SETTLE_CYCLES = 10                     # reference cycles of the lock-point run
STEP_CYCLES = 3                        # reference cycles of each step run
STEP_DEG = 60.0
SAVES = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(xip.tap0)", "v(xip.samp_clk)"]


def run(env, band, fine, tag, cycles, ref_delay):
    t_ref = 1.0 / env["fref"]
    deck = env["work"] / f"inject_{tag}.sp"
    waves = deck.with_suffix(".txt")
    loop.write_deck(env, deck, band, fine, env["fref"], tstop=cycles * t_ref + ref_delay,
                    tmax=t_ref / loop.RATIO / loop.LOOP_STEPS, saves=SAVES,
                    waves=waves.name, ref_delay=ref_delay)
    loop.run_ngspice(deck)
    data = measure.read_wrdata(waves)
    t = data["time"]
    edges = measure.crossings(t, data["v(xip.ph0)"] - data["v(xip.ph4)"], 0.0)
    pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], env["vdd"] / 2)
    return data, edges, pulses


def lock_point(env, band, fine):
    """Offset of the settled injected edge from its pulse, and the sampler's view of it."""
    data, edges, pulses = run(env, band, fine, "settle", SETTLE_CYCLES, 0.0)
    errors = measure.timing_errors(edges, pulses, ratio=loop.RATIO)
    offset = float(errors["t_post"][-1] - errors["pulse"][-1])

    # tap0's rising edge against samp_clk at the last settled pulse
    t = data["time"]
    half = env["vdd"] / 2
    tap = measure.crossings(t, data["v(xip.tap0)"], half)
    clock = measure.crossings(t, data["v(xip.samp_clk)"], half)
    pulse = errors["pulse"][-1]
    tap_edge = tap[(tap > pulse - 0.5e-9)][0]
    clock_edge = clock[(clock > pulse - 0.5e-9)][0]
    return offset, float(clock_edge - tap_edge), errors, pulses


def step_response(env, band, fine, sign, offset, pulses, edges_free):
    """Shift of the first pulse when the ring meets it sign x 60 degrees off."""
    t_out = 1.0 / (loop.RATIO * env["fref"])
    latency = pulses[0]                # first pulse from a reference started at zero
    # pick a free-running edge well after start-up and aim the first pulse at it
    edge = edges_free[edges_free > 4e-9][0]
    aim = edge - offset - sign * STEP_DEG / 360.0 * t_out
    ref_delay = aim - latency
    while ref_delay < 0:
        ref_delay += t_out
        aim += t_out
    _, edges, step_pulses = run(env, band, fine, "late" if sign > 0 else "early",
                                STEP_CYCLES, ref_delay)
    # A virtual pulse a reference period earlier frames the free-running stretch.
    framed = [step_pulses[0] - 1.0 / env["fref"], *step_pulses]
    errors = measure.timing_errors(edges, framed, ratio=loop.RATIO, beta=1.0, c=offset)
    first = int(list(errors["index"]).index(1))
    error = float(errors["e"][first])
    shift = float(errors["shift"][first])
    return error, shift


def main():
    env = loop.bench_environment()
    band, fine, _ = loop.preset_codes(env)
    offset, alignment, errors, pulses = lock_point(env, band, fine)

    # the ring from its preset state, free-running, up to the first pulse
    edges_free = measure.crossings(*free_edges(env, band, fine))
    figures = {"preset_band": band, "preset_fine": fine,
               "lock_point_ps": offset * 1e12, "samp_to_tap_ps": alignment * 1e12}
    t_out = 1.0 / (loop.RATIO * env["fref"])
    for sign, name in ((+1, "late"), (-1, "early")):
        error, shift = step_response(env, band, fine, sign, offset, pulses, edges_free)
        figures[f"{name}_error_deg"] = error / t_out * 360.0
        figures[f"{name}_shift_ps"] = shift * 1e12
        figures[f"beta_{name}"] = -shift / error
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


def free_edges(env, band, fine):
    t_ref = 1.0 / env["fref"]
    deck = env["work"] / "inject_free.sp"
    waves = deck.with_suffix(".txt")
    loop.write_deck(env, deck, band, fine, env["fref"], tstop=t_ref,
                    tmax=t_ref / loop.RATIO / loop.LOOP_STEPS,
                    saves=["v(xip.ph0)", "v(xip.ph4)"], waves=waves.name, inj_en=0)
    loop.run_ngspice(deck)
    data = measure.read_wrdata(waves)
    return data["time"], data["v(xip.ph0)"] - data["v(xip.ph4)"], 0.0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, ValueError, OSError, IndexError) as error:
        print(f"inject bench failed: {error}", file=sys.stderr)
        sys.exit(1)
