#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# crossings.py  ring bench at the corner crossings
# ------------------------------------------------------------------------------
"""Runs the ring bench at the points that no sign-off corner covers: the slow
and fast transistors at the other end of the temperature range, each of
them with the passives of the opposite corner, and typical transistors cold
at the low supply. The model headers are written here from the same files
as the sign-off corners, and a point whose bench fails is printed as failed
with the reason."""

import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import headers, ring, spice  # noqa: E402

CELLS = ["ring_core", "idac", "outbuf", "sampler", "detector", "div8", "injpulse"]

# name: process, res, cap, temperature, supply
POINTS = {
    "ss_n40C_1v71":        ("ss", "high", "high", -40, 1.71),
    "tt_n40C_1v71":        ("tt", "typical", "typical", -40, 1.71),
    "ff_125C_1v71":        ("ff", "low",  "low",  125, 1.71),
    "ss_125C_1v71_rclow":  ("ss", "low",  "low",  125, 1.71),
    "ff_n40C_1v89_rchigh": ("ff", "high", "high", -40, 1.89),
}

SUMMARY = ("fmin_mhz", "fmax_mhz", "overlap_pct", "f_mid_mhz", "fine_range_pct",
           "fine_lsb_pct", "fine_lsb_mean_pct", "ring_power_mw", "vring_run_v",
           "vring_stop_v", "switched_error_pct", "cpu_s")


def netlist(folder):
    """The cells of the bench in one file, as sign-off hands them over."""
    text = ["* the cells of the crossings bench"]
    for cell in CELLS:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise spice.BenchError(f"missing cell {path}")
        text.append(path.read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(text))
    return path


def run_point(name, out):
    """Ring bench at one point; its figures, or the reason it failed."""
    process, res, cap, temp, vdd = POINTS[name]
    folder = (out / name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(headers.header(name, process, res, cap, temp, vdd))
    for line in header.read_text().splitlines():
        if line.startswith(".include") and not Path(line.split()[1]).is_file():
            return name, None, f"missing model file {line.split()[1]}"

    os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist(folder)),
                      SIGNOFF_DIR=str(folder), SIGNOFF_VDD=f"{vdd}",
                      SIGNOFF_CORNER=name, SIGNOFF_PROCESS=process, SIGNOFF_TEMP=f"{temp}")
    try:
        header, cells, workdir, supply = ring.environment()
        run = ring.simulate(header, cells, workdir, supply)
        out_figures, falling, switched = ring.figures(run)
    except (spice.BenchError, ValueError) as error:
        return name, None, str(error)
    ring.tuning_table(run, folder / "tuning.csv")
    problems = []
    if falling:
        problems.append("fine code not monotonic at codes "
                        + ", ".join(f"{code}/{code + 1}" for code in falling))
    if abs(switched) > ring.SWITCH_LIMIT_PCT:
        problems.append(f"switched mid point {switched:.4f}% from the fresh start")
    return name, out_figures, "; ".join(problems)


def main():
    parser = argparse.ArgumentParser(description="ring bench at the corner crossings")
    parser.add_argument("names", nargs="*", metavar="NAME",
                        help=f"points to run, of {', '.join(POINTS)}; all by default")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--jobs", type=int, default=1)
    args = parser.parse_args()
    unknown = [name for name in args.names if name not in POINTS]
    if unknown:
        parser.error(f"unknown point {', '.join(unknown)}")
    names = args.names or list(POINTS)

    with ProcessPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(run_point, names, [args.out] * len(names)))

    failed = False
    for name, out_figures, problem in results:
        if out_figures is None:
            print(f"{name}: failed, {problem}")
            failed = True
            continue
        values = {figure: (value, digits) for figure, value, digits in out_figures}
        print(f"{name}:")
        for figure in SUMMARY:
            value, digits = values[figure]
            print(f"  {figure} = {value:.{digits}f}")
        for figure, value, digits in out_figures:
            if figure not in SUMMARY:
                print(f"  {figure} = {value:.{digits}f}")
        if problem:
            print(f"  problem: {problem}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
