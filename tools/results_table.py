#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py  README results table from runs/signoff
# ------------------------------------------------------------------------------

import csv
import re
import sys
from pathlib import Path

RUNS = Path(__file__).resolve().parents[1] / "runs" / "signoff"
CORNERS = ["tt_25C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]


def figure(bench, point, name):
    path = RUNS / "sokil" / bench / f"{point}.txt"
    if not path.is_file():
        return None
    for line in path.read_text().splitlines():
        match = re.match(rf"^{name} = (\S+)$", line)
        if match:
            return float(match.group(1))
    return None


def pair(bench, name, fmt):
    cells = []
    for corner in CORNERS:
        values = [figure(bench, f"{corner}_fref_mhz_{fref}", name) for fref in (100, 75)]
        cells.append(" / ".join("-" if value is None else fmt.format(value) for value in values))
    return cells


def row(name, limit, cells, run):
    print(f"| {name} | {limit} | " + " | ".join(cells) + f" | {run} |")


def main():
    values = {}
    for record in csv.DictReader(open(RUNS / "sokil_values.csv")):
        values.setdefault(record["row"], {})[record["where"]] = float(record["value"])

    def ring(name):
        return [f"{values[name][corner]:g}" for corner in CORNERS]

    def coldstart():
        cells = []
        for corner in CORNERS:
            value = figure("model", f"{corner}_fref_mhz_75", "coldstart_us")
            cells.append("-" if value is None else f"{value:.2f}")
        return cells

    print("| Figure | Limit | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |")
    print("|---|---|---|---|---|---|")
    row("Lowest band frequency, fine 0 (MHz)", "at most 600", ring("range_low"), "ring")
    row("Highest band frequency, fine 63 (MHz)", "at least 800", ring("range_high"), "ring")
    row("Least adjacent band overlap (%)", "at least 3", ring("band_overlap"), "ring")
    row("Lock held (1 = held)", "1", pair("loop", "locked", "{:.0f}"), "loop, transistor run")
    row("Timing error (ps)", "at most 25", pair("loop", "te_ps", "{:.1f}"), "loop, transistor run")
    row("Reference spur (dBc)", "at most -32", pair("loop", "spur_dbc", "{:.1f}"),
        "loop, transistor run")
    row("Supply power of the analog top (mW)", "at most 10 (tt, 100 MHz)",
        pair("loop", "power_mw", "{:.2f}"), "loop, transistor run")
    row("Cold start, 75 MHz (us)", "at most 10", coldstart(), "model")
    row("FTL bandwidth (MHz)", "at most 2", pair("model", "ftl_bw_mhz", "{:.2f}"), "model")
    row("Detection gain k, fit", "", pair("model", "fit_detect_gain", "{:.2f}"), "model (fit)")
    row("Detection offset d, fit (ps)", "", pair("model", "fit_detect_offset_ps", "{:.1f}"),
        "model (fit)")
    row("Model bench fit CPU time (s)", "", pair("model", "fit_cpu_s", "{:.0f}"), "model")
    row("Loop bench fit CPU time (s)", "", pair("loop", "fit_cpu_s", "{:.0f}"), "loop")
    row("Transistor run CPU time (s)", "", pair("loop", "tran_cpu_s", "{:.0f}"), "loop")
    return 0


if __name__ == "__main__":
    sys.exit(main())
