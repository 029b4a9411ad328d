#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py  closed loop on transistors with the logic in d_cosim
# ------------------------------------------------------------------------------
"""Closed-loop bench of the Sokil clock multiplier.

The ring is first measured free-running at the corner to choose the preset
band and fine code. The corner's whole transistor deck then runs from those
codes, with the ring started from preset node voltages and a phase error
against the reference, for a fixed count of reference cycles. The figures are
taken over the last 32 settled reference cycles.

Time steps: at most 100 a ring cycle in the loop run, 50 in the preset runs.
"""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import cosim              # noqa: E402
from benches import measure            # noqa: E402
from benches import spice              # noqa: E402

RATIO = 8
WINDOW = 32
LOOP_CYCLES = 72                       # reference cycles in the loop run
PRESET_CYCLES = 24                     # ring cycles read in a preset run
PRESET_SKIP = 6                        # ring cycles of start-up skipped
LOOP_STEPS = 100                       # time steps a ring cycle, loop run
PRESET_STEPS = 50                      # time steps a ring cycle, preset runs
START_ERROR_DEG = -60.0                # ring edge this far from the first pulse
WTRIM_DEFAULT = 4                      # mid-scale pulse width
REF_AMPLITUDE = 0.4                    # 0.8 V peak-to-peak at the pad
REF_SOURCE_OHM = 50.0
PAD_CAP = 1e-12
FINE_MAX = 63
BANDS = 32
DRIVER_OHM = 1e3                       # output resistance of a small logic gate

TOP = ROOT / "cells" / "sokil.spice"


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Environment
# ------------------------------------------------------------------------------

def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None or value == "":
        raise BenchError(f"{name} is not set")
    return value


def bench_environment():
    header = Path(setting("SIGNOFF_HEADER"))
    netlist = Path(setting("SIGNOFF_NETLIST"))
    for path in (header, netlist, TOP):
        if not path.is_file():
            raise BenchError(f"missing file {path}")
    work = Path(setting("SIGNOFF_DIR"))
    work.mkdir(parents=True, exist_ok=True)
    return {
        "header": header.resolve(),
        "netlist": netlist.resolve(),
        "work": work.resolve(),
        "vdd": float(setting("SIGNOFF_VDD")),
        "fref": float(setting("SIGNOFF_FREF_MHZ", "100")) * 1e6,
        "corner": setting("SIGNOFF_CORNER", "unnamed"),
    }


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def bits(value, width):
    return [(int(value) >> bit) & 1 for bit in range(width)]


def logic_driver(name, level, vdd):
    """A static logic output: a DC level through the output resistance of a gate."""
    return [
        f"v{name}_src {name}_src vss {vdd if level else 0}",
        f"r{name}_drv {name}_src {name} {DRIVER_OHM:g}",
    ]


def lane_loads():
    """Four interpolator inputs and the estimated lane wire on every output.

    The four 10 fF inputs are lumped into one gate pair of four times the
    width (4.8/9.6 um at L = 0.15, about 40 fF), which loads the lane alike.
    """
    lines = []
    for phase in range(8):
        out = f"out{phase}"
        lines.append(f"xlin{phase} vss {out} vss vss sky130_fd_pr__nfet_01v8"
                     f" w=4.8 l=0.15 ad=1.39 as=1.39 pd=10.18 ps=10.18")
        lines.append(f"xlip{phase} vdd_lane {out} vdd_lane vdd_lane"
                     f" sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 ad=2.78 as=2.78"
                     f" pd=19.78 ps=19.78")
        lines.append(f"cwire{phase} {out} vss 80f")
    return lines


def ring_start(vdd):
    """Preset node voltages: stage 0 about to switch, the others settled."""
    high = 0.75 * vdd
    levels = {0: 0.0, 1: 0.0, 2: high, 3: high, 4: high, 5: high, 6: 0.0, 7: 0.0}
    return " ".join(f"v(xip.ph{k})={level:.3f}" for k, level in levels.items())


def write_deck(env, path, band, fine, fref, tstop, tmax, saves, waves,
               logic=None, inj_en=1, ref_delay=0.0, reset_until=0.0):
    vdd = env["vdd"]
    path = Path(path).resolve()
    lines = [
        f"* sokil loop bench, band {band}, {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {TOP}",
        "",
        "* supplies: the IP and the lane loads apart",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"vlane vdd_lane 0 {vdd}",
        "",
        "* crystal reference through the pad",
        f"vref ref_src vss sin(0 {REF_AMPLITUDE} {fref:.6g} {ref_delay:.6g})",
        f"rref ref_src ref_pad {REF_SOURCE_OHM}",
        f"cpad ref_pad vss {PAD_CAP:g}",
        "",
        "* static controls from the logic",
    ]
    controls = {"en_bias": 1, "run": 1, "en_div": 1, "inj_en": inj_en}
    controls.update({f"band{k}": b for k, b in enumerate(bits(band, 5))})
    controls.update({f"wtrim{k}": b for k, b in enumerate(bits(WTRIM_DEFAULT, 3))})
    if logic is None:
        controls.update({f"fine{k}": b for k, b in enumerate(bits(fine, 6))})
    for name, level in controls.items():
        lines += logic_driver(name, level, vdd)
    lines += ["", "* logic clock input and estimated wire", "cclk_logic ref_clk vss 20f",
              "cdiv_logic div_clk vss 10f", "csamp_logic samp vss 10f", ""]

    lines += [
        "xip ref_pad out0 out1 out2 out3 out4 out5 out6 out7",
        "+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5",
        "+ wtrim0 wtrim1 wtrim2 en_bias run en_div inj_en ref_clk samp div_clk vdd vss sokil",
        "",
    ]
    lines += lane_loads()
    lines.append("")
    if logic is not None:
        # reset held until the first ref_clk edges have passed
        # Icarus only sees a reset that falls after time zero
        lines.append(f"vreset rst_n vss pwl(0 {vdd} 200p {vdd} 300p 0 {reset_until:.6g} 0"
                     f" {reset_until + 100e-12:.6g} {vdd})")
        lines.append(cosim.netlist(logic, vdd))
    lines += [
        f".ic {ring_start(vdd)}",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"save {' '.join(saves)}",
        f"tran {tmax / 4:.4g} {tstop:.6g} 0 {tmax:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {waves} {' '.join(saves)}",
        "rusage totaltime",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def cpu_of_children():
    usage = os.times()
    return usage.children_user + usage.children_system


# ------------------------------------------------------------------------------
# Preset codes from the free-running ring
# ------------------------------------------------------------------------------

def free_running(env, band, fine, tag):
    """Free-running frequency at ph0's lane output, injection off."""
    target = RATIO * env["fref"]
    period = 1.0 / target
    deck = env["work"] / f"preset_{tag}.sp"
    waves = deck.with_suffix(".txt")
    tstop = (PRESET_CYCLES + PRESET_SKIP) * period * 1.4
    write_deck(env, deck, band, fine, env["fref"], tstop=tstop,
               tmax=period / PRESET_STEPS, saves=["v(out0)"], waves=waves.name,
               inj_en=0)
    spice.run(deck, tstop=tstop, record=waves.name)
    data = measure.read_wrdata(waves)
    return measure.frequency(data["time"], data["v(out0)"], env["vdd"] / 2,
                             skip_cycles=PRESET_SKIP)


def preset_codes(env):
    """Band by bisection at mid fine code, then the fine code by interpolation."""
    target = RATIO * env["fref"]
    low, high = 0, BANDS - 1
    measured = {}
    while low < high:
        band = (low + high) // 2
        measured[band] = free_running(env, band, 32, f"b{band:02d}_f32")
        # band code up means lower frequency
        if measured[band] > target:
            low = band + 1
        else:
            high = band
    candidates = [b for b in (low - 1, low) if 0 <= b < BANDS]
    for band in candidates:
        if band not in measured:
            measured[band] = free_running(env, band, 32, f"b{band:02d}_f32")
    band = min(candidates, key=lambda b: abs(measured[b] - target))

    f_low = free_running(env, band, 0, f"b{band:02d}_f00")
    f_high = free_running(env, band, FINE_MAX, f"b{band:02d}_f63")
    if not f_low < target < f_high:
        raise BenchError(f"band {band} spans {f_low / 1e6:.1f} to {f_high / 1e6:.1f} MHz"
                         f" and misses {target / 1e6:.1f} MHz")
    fine = round(FINE_MAX * (target - f_low) / (f_high - f_low))
    return band, int(min(max(fine, 0), FINE_MAX)), (f_low, f_high)


# ------------------------------------------------------------------------------
# Phase error at the first pulse
# ------------------------------------------------------------------------------

def free_running_line(edges, first_pulse, period):
    """Edge time against edge index, fitted clear of start-up and the first pulse."""
    free = edges[(edges > 3e-9) & (edges < first_pulse - period)]
    if free.size < 4:
        raise BenchError(f"only {free.size} free-running ring edges before the first pulse")
    slope, intercept = np.polyfit(np.arange(free.size), free, 1)
    return slope, intercept, free.size


def start_delay(env, band, fine, error_deg=START_ERROR_DEG):
    """Reference delay that puts the first pulse error_deg off the ring.

    The ring starts from the same preset node voltages in every run, so its
    edges up to the first pulse repeat. One reference cycle with injection
    gives those edges and the pulse's own latency.
    """
    fref = env["fref"]
    deck = env["work"] / "phase.sp"
    waves = deck.with_suffix(".txt")
    tstop = 1.0 / fref + 2e-9
    write_deck(env, deck, band, fine, fref, tstop=tstop,
               tmax=1.0 / (RATIO * fref) / LOOP_STEPS,
               saves=["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)"], waves=waves.name)
    spice.run(deck, tstop=tstop, record=waves.name)
    data = measure.read_wrdata(waves)
    t = data["time"]
    latency = measure.pulse_centers(t, data["v(xip.inj_p)"], env["vdd"] / 2)[0]
    edges = measure.crossings(t, data["v(xip.ph0)"] - data["v(xip.ph4)"], 0.0)

    period = 1.0 / (RATIO * fref)
    slope, intercept, count = free_running_line(edges, latency, period)

    # first predicted edge that leaves a positive delay
    wanted = -error_deg / 360.0 * slope
    k = count
    while intercept + slope * k + wanted - latency < 0:
        k += 1
    return float(intercept + slope * k + wanted - latency)


# ------------------------------------------------------------------------------
# Loop run
# ------------------------------------------------------------------------------

def loop_run(env, band, fine):
    fref = env["fref"]
    t_ref = 1.0 / fref
    t_out = t_ref / RATIO

    ref_delay = start_delay(env, band, fine)
    logic = cosim.compile_rtl(env["work"], preset_fine=fine)
    deck = env["work"] / "loop.sp"
    waves = deck.with_suffix(".txt")
    saves = ["v(xip.ph0)", "v(xip.ph4)", "v(xip.inj_p)", "v(out0)", "v(ref_clk)",
             "i(vsupply)"]
    tstop = LOOP_CYCLES * t_ref + ref_delay
    write_deck(env, deck, band, fine, fref, tstop=tstop,
               tmax=t_out / LOOP_STEPS, saves=saves, waves=waves.name, logic=logic,
               ref_delay=ref_delay, reset_until=ref_delay + 1.25 * t_ref)
    # The logic logs every falling ref_clk edge after its reset, which ends
    # 1.25 reference cycles into the run.
    spice.run(deck, tstop=tstop, record=waves.name, trace=cosim.TRACE_NAME,
              trace_rows=LOOP_CYCLES - 2)
    return measure.read_wrdata(waves), cosim.read_trace(env["work"]), ref_delay


def figures(env, data, trace, ref_delay):
    vdd = env["vdd"]
    fref = env["fref"]
    t = data["time"]

    edges = measure.crossings(t, data["v(xip.ph0)"] - data["v(xip.ph4)"], 0.0)
    pulses = measure.pulse_centers(t, data["v(xip.inj_p)"], vdd / 2)
    errors = measure.timing_errors(edges, pulses, ratio=RATIO, settled=WINDOW)
    verdict = measure.lock_verdict(errors["e"], errors["count"], ratio=RATIO,
                                   window=WINDOW)
    t0, t1 = measure.settled_window(pulses, window=WINDOW)
    spur = measure.spur_dbc(t, data["v(out0)"], fref, ratio=RATIO, cycles=WINDOW)
    power = measure.mean_power(t, data["i(vsupply)"], vdd, t0, t1)

    offset = errors["offset"][-WINDOW:] if "offset" in errors else \
        (errors["t_post"] - errors["pulse"])[-WINDOW:]
    shift = errors["shift"][-WINDOW:]
    ref_edges = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    if ref_edges.size == 0:
        raise BenchError("ref_clk never toggled")
    t_out = 1.0 / (RATIO * fref)
    write_cycles(env["work"] / "cycles.csv", errors, trace)
    return {
        "locked": verdict["locked"],
        "te_ps": verdict["te"] * 1e12,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "edge_offset_ps": float(offset.mean()) * 1e12,
        "beta": errors["beta"],
        "shift_ps": float(abs(shift).max()) * 1e12,
        "start_error_deg": start_error(edges, pulses[0], t_out) / t_out * 360.0,
        "ref_clk_first_ns": float(ref_edges[0]) * 1e9,
        "reset_release_ns": (ref_delay + 1.25 / fref) * 1e9,
        "fine_final": int(trace["fine"][-1]),
        "fine_span_settled": int(trace["fine"][-WINDOW:].max() - trace["fine"][-WINDOW:].min()),
        "tracking_cycle": int(trace["cycle"][trace["tracking"] == 1][0])
        if trace["tracking"].any() else -1,
        "cycles_simulated": LOOP_CYCLES,
    }


def start_error(edges, first_pulse, period):
    """Free-running ring edge against the first pulse, before any injection."""
    slope, intercept, _ = free_running_line(edges, first_pulse, period)
    k = np.round((first_pulse - intercept) / slope)
    return float(intercept + slope * k - first_pulse)


def write_cycles(path, errors, trace):
    """One row a reference cycle: timing error, shift, edge count and fine code."""
    slot = np.searchsorted(trace["time"], errors["pulse"]) - 1
    rows = ["cycle,pulse_ns,e_ps,shift_ps,count,fine"]
    for k, n in enumerate(errors["index"]):
        fine = int(trace["fine"][slot[k]]) if slot[k] >= 0 else int(trace["fine"][0])
        rows.append(f"{n},{errors['pulse'][k] * 1e9:.4f},{errors['e'][k] * 1e12:.2f},"
                    f"{errors['shift'][k] * 1e12:.2f},{errors['count'][k]},{fine}")
    path.write_text("\n".join(rows) + "\n")


def main():
    env = bench_environment()
    band, fine, _ = preset_codes(env)
    data, trace, ref_delay = loop_run(env, band, fine)
    result = figures(env, data, trace, ref_delay)

    print(f"preset_band = {band}")
    print(f"preset_fine = {fine}")
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_of_children():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.BenchError, cosim.CosimError, ValueError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
