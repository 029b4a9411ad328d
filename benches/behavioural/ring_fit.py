#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# ring_fit.py  free-running transistor ring fit for the stand-in
# -----------------------------------------------------------------------------

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from benches import measure, spice  # noqa: E402

CELLS = ROOT / "cells"
VDD = 1.8
RING_CYCLES = 40
SKIP_CYCLES = 10
STEPS_PER_RING_CYCLE = 200
PARALLEL_RUNS = 2
F_GUESS = 800e6


class FitError(RuntimeError):
    pass


def header_path(argument):
    value = argument or os.environ.get("SIGNOFF_HEADER")
    if not value:
        raise FitError("no model header: give --header or set SIGNOFF_HEADER")
    path = Path(value).resolve()
    if not path.is_file():
        raise FitError(f"missing model header {path}")
    return path


def bits(value, width):
    return [(int(value) >> bit) & 1 for bit in range(width)]


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def write_deck(path, header, band, fine):
    period = 1 / F_GUESS
    lines = [
        f"* free-running ring, band {band}, fine {fine}",
        f".include {header}",
        *(f".include {CELLS / name}.spice" for name in ("ring_core", "idac", "outbuf")),
        "",
        "vsupply vdd 0 {VDD}".format(VDD=VDD),
        "vground vss 0 0",
        "vinj_p inj_p vss 0",
        f"vinj_n inj_n vss {VDD}",
        f"vrun run vss {VDD}",
        f"ven en vss {VDD}",
    ]
    for index, level in enumerate(bits(band, 5)):
        lines.append(f"vband{index} band{index} vss {VDD * level}")
    for index, level in enumerate(bits(fine, 6)):
        lines.append(f"vfine{index} fine{index} vss {VDD * level}")

    # The 0 V source carries the DAC current into the ring's supply.
    lines += [
        "",
        "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 inj_p inj_n band0 band1 band2 band3 band4",
        "+ run vring vdd vss ring_core",
        "xidac fine0 fine1 fine2 fine3 fine4 fine5 en vring_dac vdd vss idac",
        "vdac vring_dac vring 0",
        "cw_vring vring vss 20f",
        "",
    ]

    # buffers, taps and lane loads as in the analog top and benches/loop.py
    for phase in range(8):
        lines += [
            f"xbuf{phase} ph{phase} out{phase} tap{phase} vdd vss outbuf",
            f"cw_ph{phase} ph{phase} vss 3f",
            f"xdp{phase} vdd tap{phase} vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15"
            " ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xdn{phase} vss tap{phase} vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15"
            " ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"xlin{phase} vss out{phase} vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15"
            " ad=1.39 as=1.39 pd=10.18 ps=10.18",
            f"xlip{phase} vdd out{phase} vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15"
            " ad=2.78 as=2.78 pd=19.78 ps=19.78",
            f"cwire{phase} out{phase} vss 80f",
        ]

    high = 0.75 * VDD
    levels = {0: 0.0, 1: 0.0, 2: high, 3: high, 4: high, 5: high, 6: 0.0, 7: 0.0}
    lines += [
        "",
        ".ic " + " ".join(f"v(ph{k})={level:.3f}" for k, level in levels.items()),
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "save v(ph0) v(ph4) v(tap0) v(vring) i(vdac)",
        f"tran {period / 20:.4g} {RING_CYCLES * period * 1.4:.6g} 0"
        f" {period / STEPS_PER_RING_CYCLE:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"wrdata {path.stem}.txt v(ph0) v(ph4) v(tap0) v(vring) i(vdac)",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def run_point(work, header, band, fine):
    deck = work / f"ring_b{band:02d}_f{fine:02d}.spice"
    write_deck(deck, header, band, fine)
    cpu = spice.run(deck, tstop=RING_CYCLES * 1.4 / F_GUESS,
                    record=deck.with_suffix(".txt").name)
    data = measure.read_wrdata(deck.with_suffix(".txt"))
    return summarise(data, band, fine, cpu)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def summarise(data, band, fine, cpu):
    time = data["time"]
    ph0 = data["v(ph0)"]
    differential = ph0 - data["v(ph4)"]
    edges = measure.crossings(time, differential, 0.0)[SKIP_CYCLES:]
    if edges.size < 8:
        raise FitError(f"band {band} fine {fine}: only {edges.size} settled ring cycles")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    window = (time >= edges[0]) & (time <= edges[-1])

    # mean values over whole cycles
    weights = np.gradient(time)[window]
    vring = float(np.sum(data["v(vring)"][window] * weights) / np.sum(weights))
    current = float(np.sum(data["i(vdac)"][window] * weights) / np.sum(weights))

    # ph0 swing, slope at its mid-swing and the tap delay
    top = float(np.percentile(ph0[window], 99))
    bottom = float(np.percentile(ph0[window], 1))
    middle = 0.5 * (top + bottom)
    rising = measure.crossings(time, ph0, middle)
    rising = rising[rising >= edges[0]]
    slopes = np.interp(rising, time[1:], np.diff(ph0) / np.diff(time))
    slope = float(np.median(slopes))
    taps = measure.crossings(time, data["v(tap0)"], VDD / 2)
    delays = [float(taps[taps > edge][0] - edge) for edge in rising[:-1] if np.any(taps > edge)]

    return {
        "band": band,
        "fine": fine,
        "frequency_hz": float(frequency),
        "vring_v": vring,
        "ring_current_a": current,
        "ph0_top_v": top,
        "ph0_bottom_v": bottom,
        "ph0_slope_v_per_s": slope,
        "tap0_delay_s": float(np.median(delays)),
        "cpu_s": cpu,
    }


def fit(points, target):
    """Linear fits about fine code 32 and the code that gives target."""
    points = sorted(points, key=lambda point: point["fine"])
    codes = np.array([point["fine"] for point in points], dtype=float)
    frequency = np.array([point["frequency_hz"] for point in points])
    vring = np.array([point["vring_v"] for point in points])
    current = np.array([point["ring_current_a"] for point in points])
    mid = next(point for point in points if point["fine"] == 32)

    per_code = np.polyfit(codes, frequency, 1)[0]
    target_code = float(np.interp(target, frequency, codes)) if np.all(np.diff(frequency) > 0) \
        else None
    f_per_volt = np.polyfit(vring, frequency, 1)[0]
    volts_per_amp = np.polyfit(current, vring, 1)[0]
    return {
        "band": mid["band"],
        "f32_hz": mid["frequency_hz"],
        "k_fine": float(per_code / mid["frequency_hz"]),
        "target_hz": target,
        "target_code": target_code,
        "v_nom": mid["vring_v"],
        "kv_per_v": float(f_per_volt / mid["frequency_hz"]),
        "i_nom_a": mid["ring_current_a"],
        "r_inc_ohm": float(volts_per_amp),
        "vtop_v": mid["ph0_top_v"],
        "steep": float(mid["ph0_slope_v_per_s"] / (mid["ph0_top_v"] * np.pi * mid["frequency_hz"])),
        "tap0_delay_s": mid["tap0_delay_s"],
        "points": points,
    }


def main():
    parser = argparse.ArgumentParser(description="free-running transistor ring fit")
    parser.add_argument("work")
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--bands", required=True, help="comma-separated band codes")
    parser.add_argument("--fines", default="32", help="comma-separated fine codes")
    parser.add_argument("--target-mhz", type=float, default=800.0)
    parser.add_argument("--json", help="write the fit of a single band here")
    args = parser.parse_args()

    header = header_path(args.header)
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    bands = [int(value) for value in args.bands.split(",")]
    fines = [int(value) for value in args.fines.split(",")]
    jobs = [(band, fine) for band in bands for fine in fines]
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        points = list(pool.map(lambda job: run_point(work, header, *job), jobs))

    print(f"{'band':>4} {'fine':>4} {'MHz':>8} {'vring V':>8} {'I mA':>7} {'top V':>6}"
          f" {'tap ps':>7} {'CPU s':>6}")
    for point in points:
        print(f"{point['band']:>4} {point['fine']:>4} {point['frequency_hz'] / 1e6:8.2f}"
              f" {point['vring_v']:8.4f} {point['ring_current_a'] * 1e3:7.4f}"
              f" {point['ph0_top_v']:6.3f} {point['tap0_delay_s'] * 1e12:7.1f}"
              f" {point['cpu_s']:6.1f}")

    if args.json:
        if len(bands) != 1 or 32 not in fines or len(fines) < 2:
            raise FitError("a fit needs one band and at least two fine codes, 32 among them")
        result = fit(points, args.target_mhz * 1e6)
        result["header"] = str(header)
        Path(args.json).write_text(json.dumps(result, indent=2) + "\n")
        for key, value in result.items():
            if key != "points":
                print(f"{key:<14} {value}")


if __name__ == "__main__":
    try:
        main()
    except (FitError, spice.BenchError, ValueError, OSError) as error:
        print(f"FAIL {error}")
        sys.exit(1)
