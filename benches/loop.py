#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors at one point
# ------------------------------------------------------------------------------
"""The closed loop at one point: the bench's own corner fit, then one run of
the whole transistor top with the controller (benches/inlock.py), preset
from the fit's codes. Every row figure is the transistor run's tran_*
figure, printed again under the row's name."""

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
    figures["te_margin_ps"] = TE_LIMIT * 1e12 - figures["te_ps"]
    figures["spur_dbc"] = tran["tran_spur_dbc"]
    figures["spur_margin_db"] = -32.0 - figures["spur_dbc"]
    figures["power_mw"] = tran["tran_power_mw"]
    figures["relock_cycles"] = tran["tran_relock_cycles"]
    figures["model_fine_err_pct"] = tran["tran_model_fine_err_pct"]
    figures["model_phase_err_pct"] = tran["tran_model_phase_err_pct"]
    return figures


def show(name, value):
    print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main():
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

    tran, failures, tran_cpu = inlock.run(env, blocks["band"], blocks["fine"],
                                          corner["params"], WTRIM)
    for name, value in tran.items():
        show(name, value)
    print(f"loop_cpu_s = {tran_cpu:.1f}")
    print(f"cpu_s = {tran_cpu + fit_cpu:.1f}")

    # every row from the transistor run, each printed under its own name
    for name, value in rows(tran).items():
        show(name, value)
    for failure in failures:
        print(f"loop bench check failed: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.BenchError, fit.BenchError, cosim.CosimError, logic.LogicError,
            inlock.RunError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
