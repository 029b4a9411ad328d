#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fullloop.py  closed loop with wakes and the 1% step
# ------------------------------------------------------------------------------
"""The closed loop at one point with every transistor row: the bench's own
corner fit, then one paused run of the whole transistor top
(benches/fullrun.py) with its window, neutral-point steps, two wakes and the
1% reference step. Every row figure is the run's tran_* figure, printed
again under the row's name."""

import sys
from pathlib import Path


ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cosim, fit, fullrun, logic, loop, spice   # noqa: E402


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

ROW_FIGURES = ("tran_count_ok", "tran_sign_ok", "tran_track_window", "tran_settled",
               "tran_te_ps", "tran_spur_dbc", "tran_power_mw", "tran_relock_cycles",
               "tran_model_fine_err_pct", "tran_model_phase_err_pct")


def rows(tran):
    """The rows' figures, each from the transistor run. A figure that the run
    did not give fails the bench."""
    missing = [name for name in ROW_FIGURES if name not in tran]
    if missing:
        raise spice.BenchError(f"transistor run gave no {', '.join(missing)}")
    figures = {}
    figures["locked"] = int(bool(tran["tran_count_ok"] and tran["tran_sign_ok"]
                                 and tran["tran_track_window"] and tran["tran_settled"]))
    figures["te_ps"] = tran["tran_te_ps"]
    figures["te_margin_ps"] = loop.TE_LIMIT * 1e12 - figures["te_ps"]
    figures["spur_dbc"] = tran["tran_spur_dbc"]
    figures["spur_margin_db"] = -32.0 - figures["spur_dbc"]
    figures["power_mw"] = tran["tran_power_mw"]
    figures["relock_cycles"] = tran["tran_relock_cycles"]
    figures["model_fine_err_pct"] = tran["tran_model_fine_err_pct"]
    figures["model_phase_err_pct"] = tran["tran_model_phase_err_pct"]
    return figures


def main():
    env, corner, fit_cpu = loop.corner_preset()
    blocks = corner["blocks"]

    tran, failures, tran_cpu = fullrun.run(env, blocks["band"], blocks["fine"],
                                           corner["params"], loop.WTRIM)
    for name, value in tran.items():
        loop.show(name, value)
    print(f"loop_cpu_s = {tran_cpu:.1f}")
    print(f"cpu_s = {tran_cpu + fit_cpu:.1f}")

    # every row from the transistor run, each printed under its own name
    for name, value in rows(tran).items():
        loop.show(name, value)
    for failure in failures:
        print(f"loop bench check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


def entry():
    try:
        return main()
    except (spice.BenchError, fit.BenchError, cosim.CosimError, logic.LogicError,
            fullrun.RunError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(entry())
