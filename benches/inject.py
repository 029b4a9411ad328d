#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# inject.py  injection strength for an early and a late ring
# ------------------------------------------------------------------------------
"""Injection bench of the Sokil clock multiplier.

The whole analog top runs at the loop bench's preset codes with the fine
code held, so the ring is injected once per reference cycle without
tracking. Two runs meet the ring 60 degrees early and 60 degrees late at the
first pulse, and the shift that this pulse gives is divided by the error
that it saw (beta). Errors are taken from the pulse center; the closed loop
settles its edges about 20 ps after it at typical.

Time steps: at most 100 a ring cycle.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import loop               # noqa: E402
from benches import measure            # noqa: E402
from benches import spice              # noqa: E402

STEP_CYCLES = 5                        # reference cycles of each step run
STEP_DEG = 60.0


def injected(env, band, fine, tag, cycles, ref_delay):
    """Ring edges and pulse centers of a run with the fine code held."""
    t_ref = 1.0 / env["fref"]
    deck = env["work"] / f"inject_{tag}.sp"
    waves = deck.with_suffix(".txt")
    tstop = cycles * t_ref + ref_delay
    loop.write_deck(env, deck, band, fine, env["fref"], tstop=tstop,
                    tmax=t_ref / loop.RATIO / loop.LOOP_STEPS,
                    saves=["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)"],
                    waves=waves.name, ref_delay=ref_delay)
    spice.run(deck, tstop=tstop, record=waves.name)
    data = measure.read_wrdata(waves)
    t = data["time"]
    edges = measure.crossings(t, data["v(xip.ph0)"] - data["v(xip.ph4)"], 0.0)
    pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], env["vdd"] / 2)
    return edges, pulses


def main():
    env = loop.bench_environment()
    band, fine, _ = loop.preset_codes(env)
    t_ref = 1.0 / env["fref"]
    t_out = t_ref / loop.RATIO

    figures = {"preset_band": band, "preset_fine": fine}
    for sign, name in ((+1, "late"), (-1, "early")):
        delay = loop.start_delay(env, band, fine, error_deg=sign * STEP_DEG)
        edges, pulses = injected(env, band, fine, name, STEP_CYCLES, delay)
        # A virtual pulse one reference period early frames the free run.
        framed = [pulses[0] - t_ref, *pulses]
        step = measure.timing_errors(edges, framed, ratio=loop.RATIO, beta=1.0, c=0.0)
        first = list(step["index"]).index(1)
        error = float(step["e"][first])
        shift = float(step["shift"][first])
        figures[f"{name}_error_deg"] = error / t_out * 360.0
        figures[f"{name}_shift_ps"] = shift * 1e12
        figures[f"beta_{name}"] = -shift / error

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (loop.BenchError, spice.BenchError, ValueError, OSError) as error:
        print(f"inject bench failed: {error}", file=sys.stderr)
        sys.exit(1)
