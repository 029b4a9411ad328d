#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# run_loop.py  behavioural loop run with the FTL logic
# -----------------------------------------------------------------------------

import argparse
import json
import os
import shutil
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))
from benches import cosim, spice  # noqa: E402

CELLS = ROOT / "cells"
STAND_INS = ["b_ring_core.spice", "b_idac.spice", "b_injpulse.spice", "b_sampler.spice"]
SWAPPABLE = ["refrx", "injpulse", "idac", "sampler"]
VDD = 1.8
MAX_TIME = 3e-6
STEPS_PER_RING_CYCLE = 200
SETTLED_CYCLES = 32
HELD_CYCLES = 64
DECISION_RESOLUTION = 2e-12
PULSE_WIDTH = {"behavioural": 140e-12, "transistor": 186e-12}

# cells/injpulse at tt, wtrim 4: samp_clk rises 82 ps after the inj_p centre
CELL_SAMP_DELAY = 82e-12

# First pulse centre behind the rising zero crossing of the sine, refrx and
# injpulse cells at tt. Only the ring's first estimate uses it.
CELL_CENTRE_DELAY = 870e-12

REF_AMPLITUDE = 0.4
REF_SOURCE_OHM = 50
PAD_CAP = 1e-12
RING_SUPPLY_CAP = 1e-12


class LoopError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Setup
# -----------------------------------------------------------------------------

def setup_file(argument, variable, required):
    value = argument or os.environ.get(variable)
    if not value:
        if required:
            raise LoopError(f"no {variable.lower()}: give it as an argument or set {variable}")
        return None
    path = Path(value).resolve()
    if not path.is_file():
        raise LoopError(f"missing file {path}")
    return path


def transistor_blocks(text):
    """Blocks taken from the cells, with the neighbours that they need."""
    chosen = [name for name in (text or "").split(",") if name]
    for name in chosen:
        if name == "ring_core":
            raise LoopError("the transistor ring is run by benches/loop.py, not here")
        if name not in SWAPPABLE:
            raise LoopError(f"unknown block {name!r}, choose from {', '.join(SWAPPABLE)}")
    chosen = set(chosen)
    if "injpulse" in chosen:
        chosen.add("refrx")
    return chosen


def standard_cells(run_dir):
    """Copy the kit's buffer, the only standard cell used, into the run folder."""
    if not cosim.SC_HD_SPICE.is_file():
        raise LoopError(f"missing standard cells {cosim.SC_HD_SPICE}")
    text = cosim.SC_HD_SPICE.read_text().splitlines()
    start = next((index for index, line in enumerate(text)
                  if line.startswith(".subckt sky130_fd_sc_hd__buf_2 ")), None)
    if start is None:
        raise LoopError(f"sky130_fd_sc_hd__buf_2 not found in {cosim.SC_HD_SPICE}")
    end = next(index for index in range(start, len(text)) if text[index].startswith(".ends"))
    path = run_dir / "sc_hd_buf_2.spice"
    path.write_text("\n".join(text[start:end + 1]) + "\n")
    return path


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def reference_lines(transistor, fref):
    if "refrx" in transistor:
        # rising zero crossing of the sine at 1 ns
        phase = -360.0 * ((fref * 1e-9) % 1.0)
        return [
            "* crystal reference through the pad into the receiver cell",
            f"vref ref_src vss SIN(0 {REF_AMPLITUDE} {fref:.6g} 0 0 {phase:.4f})",
            f"rref ref_src ref_pad {REF_SOURCE_OHM}",
            f"cpad ref_pad vss {PAD_CAP:g}",
            "xrefrx ref_pad vdd ref_clk vdd vss refrx",
            "cw_ref ref_clk vss 10f",
            "cclk_logic ref_clk vss 20f",
        ]
    return [
        "* 50 ohm source with the input load of the logic and injpulse (estimated)",
        "vref ref_src vss PULSE(0 {vdd} 1n 20p 20p {0.5 / fref - 20p} {1 / fref})",
        f"rref ref_src ref_clk {REF_SOURCE_OHM}",
        "cref ref_clk vss 100f",
        "",
        "* Bench time marks around each ref_clk crossing (14.7 ps after the source edge",
        "* starts). Their corners put time points there, so the bridges at ref_clk do",
        "* not report a crossing up to a whole time step late. Nothing is driven.",
        "vmark mark vss PULSE(0 {vdd} {1n + 13.5p} 1p 1p 1p {1 / fref})",
        "rmark mark vss 1k",
    ]


def loop_lines(transistor, ring, idac_k_fine, samp_delay):
    lines = []

    # injection pulse
    if "injpulse" in transistor:
        lines += [
            "xinjpulse ref_clk inj_en wtrim0 wtrim1 wtrim2 inj_p inj_n samp_clk vdd vss injpulse",
            "cw_injp inj_p vss 8f",
            "cw_injn inj_n vss 8f",
            "cw_sclk samp_clk vss 5f",
            "* gates of the ring's stage 0 injection pair",
            "xgate_n vss inj_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15"
            " ad=0.58 as=0.58 pd=4.58 ps=4.58",
            "xgate_p vdd inj_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15"
            " ad=0.87 as=0.87 pd=6.58 ps=6.58",
        ]
    else:
        t_samp = 81e-12 + samp_delay
        lines += [
            "xinjpulse ref_clk inj_en wtrim0 wtrim1 wtrim2 inj_p inj_n samp_clk vdd vss b_injpulse",
            f"+ vhigh={{vdd}} t_samp={t_samp:.4g}",
        ]
    lines.append("")

    # ring, always the stand-in here
    lines += [
        "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 inj_p inj_n band0 band1 band2 band3 band4",
        "+ run vring vdd vss b_ring_core",
        "+ " + " ".join(f"{key}={value}" for key, value in ring.items()),
        "",
    ]

    # current DAC
    if "idac" in transistor:
        lines += [
            "xidac fine0 fine1 fine2 fine3 fine4 fine5 en vring vdd vss idac",
            "cw_vring vring vss 20f",
        ]
    else:
        lines.append(f"xidac fine0 fine1 fine2 fine3 fine4 fine5 en vring vdd vss b_idac"
                     f" k_fine={idac_k_fine:g}")
    lines.append("")

    # sampler, through the ph0 buffer when it is the cell
    if "sampler" in transistor:
        lines += [
            "xbuf0 ph0 out0 tap0 vdd vss outbuf",
            "cw_tap0 tap0 vss 4f",
            "* one lane load on out0, as in benches/loop.py",
            "xlin0 vss out0 vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15"
            " ad=1.39 as=1.39 pd=10.18 ps=10.18",
            "xlip0 vdd out0 vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=0.15"
            " ad=2.78 as=2.78 pd=19.78 ps=19.78",
            "cwire0 out0 vss 80f",
            "xsampler samp_clk tap0 samp vdd vss sampler",
            "csamp_logic samp vss 10f",
        ]
    else:
        lines.append("xsampler samp_clk ph0 samp vdd vss b_sampler vhigh={vdd}")
    return lines


def write_deck(run_dir, setup, fref, preset, phase_deg, beta, cycles):
    tstop = cycles / fref
    if tstop > MAX_TIME * (1 + 1e-9):
        raise LoopError(f"{cycles} cycles at {fref / 1e6:g} MHz exceed {MAX_TIME * 1e6:g} us")
    transistor = setup["transistor"]
    fit = setup["fit"]
    f_ring = 8 * fref
    k_fine = setup["k_fine"]

    # relative frequency against b_idac, ring supply against the cell
    if "idac" in transistor:
        f0 = fit["f32_hz"]
        f_preset = f0 * (1 + k_fine * (preset - 32))
        ring = {"f0": f"{f0:.9g}", "kv": f"{fit['kv_per_v']:.6g}", "v_nom": f"{fit['v_nom']:.6g}",
                "i_nom": f"{fit['i_nom_a']:.6g}", "g_inc": f"{1 / fit['r_inc_ohm']:.6g}",
                "c_vring": f"{RING_SUPPLY_CAP:g}"}
    else:
        f0 = f_ring / (1 + k_fine * (setup["target"] - 32))
        f_preset = f0 * (1 + k_fine * (preset - 32))
        ring = {"f0": f"{f0:.9g}"}

    # First pulse centre. For the stand-in path: source delay and half its
    # rise, 50 ohm x 100 fF, bridge and gate delays, the 150 ps lead, half the
    # bridge ramp and half the 140 ps pulse. The ring only uses it as its
    # first estimate.
    if "injpulse" in transistor:
        t_centre = 1e-9 + CELL_CENTRE_DELAY
    else:
        t_centre = 1e-9 + 10e-12 + 5e-12 + 1e-12 + 150e-12 + 2e-12 + 10e-12 + 70e-12
    inj_phase = (f_ring * t_centre) % 1.0

    # The ring starts at code 0 (the logic outputs are unknown at the operating
    # point) and vring reaches the preset about 0.35 ns + 1 ns later. psi0
    # allows for that drift and for the preset's own, to first order. The run
    # prints the error that it really met.
    drift = (f_preset - f_ring) * t_centre - f0 * k_fine * preset * 1.35e-9
    psi0 = (phase_deg / 360.0 - inj_phase - drift) % 1.0

    ring.update({
        "f_carrier": "{f_carrier}",
        "beta": f"{beta:g}",
        "t_inj": f"{setup['t_inj']:.4g}",
        "inj_phase": f"{inj_phase:.6f}",
        "psi0": f"{psi0:.6f}",
    })
    if "sampler" in transistor:
        ring.update({"vtop": f"{fit['vtop_v']:.4g}", "steep": f"{fit['steep']:.4g}"})

    vvp = cosim.compile_rtl(run_dir, preset_fine=preset)
    (run_dir / "cosim.spice").write_text(cosim.netlist(vvp, VDD))
    shutil.copyfile(setup["header"], run_dir / "header.spice")
    cells = [f".include {HERE / name}" for name in STAND_INS]
    if transistor:
        if setup["netlist"] is not None:
            cells.append(f".include {setup['netlist']}")
        else:
            needed = set(transistor) | ({"outbuf"} if "sampler" in transistor else set())
            for name in sorted(needed):
                path = CELLS / f"{name}.spice"
                if not path.is_file():
                    raise LoopError(f"missing cell {path}")
                cells.append(f".include {path}")
    cells.append(f".include {standard_cells(run_dir)}")
    (run_dir / "cells.spice").write_text("\n".join(cells) + "\n")

    fields = {
        "FREF": f"{fref:.6g}",
        "REFERENCE": "\n".join(reference_lines(transistor, fref)),
        "LOOP": "\n".join(loop_lines(transistor, ring, k_fine, setup["samp_delay"])),
        "TSTEP": f"{1 / f_ring / 20:.4g}",
        "TSTOP": f"{tstop:.6g}",
        "TMAX": f"{1 / f_ring / STEPS_PER_RING_CYCLE:.4g}",
        "WAVES": "waves.txt",
    }
    deck = (HERE / "loop_tb.spice").read_text()
    for key, value in fields.items():
        deck = deck.replace(f"@{key}@", value)
    if "@" in deck:
        raise LoopError("unfilled field in loop_tb.spice")
    (run_dir / "deck.spice").write_text(deck)
    return f_ring, inj_phase


# -----------------------------------------------------------------------------
# Results
# -----------------------------------------------------------------------------

def phase_errors(run_dir, f_ring):
    """Ring phase error at each pulse centre, positive when early, in seconds."""
    path = run_dir / "waves.txt"
    if not path.is_file():
        raise LoopError(f"missing {path}")
    waves = np.loadtxt(path, skiprows=1)
    if waves.ndim != 2 or waves.shape[1] != 5:
        raise LoopError(f"{path} does not hold time, psi, inj_p, vring and centre")
    time, psi, inj = waves[:, 0], waves[:, 1], waves[:, 2]
    estimate = waves[-1, 4]

    high = inj > VDD / 2
    rising = np.nonzero(~high[:-1] & high[1:])[0]
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if len(rising) < 2 or len(falling) < 2:
        raise LoopError("no injection pulses in the run")
    starts = time[rising] + (VDD / 2 - inj[rising]) / (inj[rising + 1] - inj[rising]) \
        * (time[rising + 1] - time[rising])
    ends = time[falling] + (VDD / 2 - inj[falling]) / (inj[falling + 1] - inj[falling]) \
        * (time[falling + 1] - time[falling])
    ends = ends[ends > starts[0]][:len(starts)]
    starts = starts[:len(ends)]

    # Free-running phase at the pulse centre, taken from psi just before the pulse.
    before = np.interp(starts - 5e-12, time, psi)
    phi = f_ring * (0.5 * (starts + ends)) + before
    error = phi - np.round(phi)
    return 0.5 * (starts + ends), error / f_ring, ends - starts, estimate


def centre_offset(centres, f_ring, estimate):
    """Largest pulse centre offset from the ring's own estimate at the end, in seconds."""
    offset = f_ring * centres - estimate
    offset -= np.round(offset)
    return float(np.max(np.abs(offset[1:]))) / f_ring


def lock_cycle(fine, held=HELD_CYCLES):
    """First logged cycle from which the code spans at most one LSB to the end."""
    span_top = np.maximum.accumulate(fine[::-1])[::-1]
    span_bottom = np.minimum.accumulate(fine[::-1])[::-1]
    inside = np.nonzero(span_top - span_bottom <= 1)[0]
    if len(inside) == 0 or len(fine) - inside[0] < held:
        return None
    return int(inside[0])


def decision_threshold(samp, errors):
    """Error at which the decisions turn from late to early, in seconds.

    The threshold misclassifies the fewest decisions. It is the offset of the
    sampler's decision instant from the ring's lock point, seen as error.
    """
    candidates = np.sort(errors)
    candidates = np.concatenate(([candidates[0] - 1e-12], 0.5 * (candidates[1:] + candidates[:-1]),
                                 [candidates[-1] + 1e-12]))
    misses = [int(np.sum((samp == 1) != (errors > level))) for level in candidates]
    best = np.flatnonzero(np.array(misses) == min(misses))
    return float(np.mean(candidates[best])), min(misses)


def summarise(trace, centres, errors, widths, f_ring, cpu):
    fine = trace["fine"]
    cycle = trace["cycle"]
    index = lock_cycle(fine)
    handover = np.nonzero(trace["tracking"])[0]
    settled = np.abs(errors[-SETTLED_CYCLES:]) * 1e12

    # Trace row n and pulse n both belong to the n-th reference edge. A
    # decision is only judged where the error exceeds the decision resolution.
    count = min(len(cycle), len(errors))
    clear = np.abs(errors[:count]) > DECISION_RESOLUTION
    wrong = (trace["samp"][:count] == 1) != (errors[:count] > 0)
    threshold, misses = decision_threshold(trace["samp"][:count], errors[:count])
    settled_codes = fine[-SETTLED_CYCLES:]
    report = {
        "cycles": int(cycle[-1]),
        "initial_error_deg": float(errors[0] * f_ring * 360),
        "pulse_width_ps": float(np.median(widths) * 1e12),
        "tracking_cycle": int(cycle[handover[0]]) if len(handover) else None,
        "lock_cycle": int(cycle[index]) if index is not None else None,
        "codes_after_lock": sorted(set(fine[index:].tolist())) if index is not None else [],
        "settled_error_ps": float(settled.max()),
        "settled_mean_ps": float(np.mean(errors[-SETTLED_CYCLES:]) * 1e12),
        "settled_code_mean": float(np.mean(settled_codes)),
        "rail_cycles": int(trace["rail"].sum()),
        "wrong_decisions": int(np.sum(wrong & clear)),
        "decision_threshold_ps": threshold * 1e12,
        "threshold_misses": misses,
        "cpu_s": cpu,
    }
    return report


def main():
    parser = argparse.ArgumentParser(description="behavioural loop run with the FTL logic")
    parser.add_argument("run_dir")
    parser.add_argument("--header", help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cells netlist (default $SIGNOFF_NETLIST,"
                        " else cells/<block>.spice)")
    parser.add_argument("--transistor", default="",
                        help="comma-separated blocks taken from the cells: "
                        + ", ".join(SWAPPABLE))
    parser.add_argument("--ring-fit", help="JSON from ring_fit.py, needed with a transistor"
                        " idac or sampler")
    parser.add_argument("--fref-mhz", type=float, required=True)
    parser.add_argument("--target", type=float,
                        help="fine code at which the ring runs at 8 x f_ref (default from the fit)")
    parser.add_argument("--preset", type=int, required=True)
    parser.add_argument("--phase-deg", type=float, default=60.0)
    parser.add_argument("--beta", type=float, default=0.8)
    parser.add_argument("--k-fine", type=float,
                        help="relative frequency step a fine LSB (default from the fit, else 1.1e-3)")
    parser.add_argument("--samp-delay-ps", type=float,
                        help="stand-in samp_clk after the pulse centre (default 0, or 82 with"
                        " the sampler cell)")
    parser.add_argument("--t-inj-ps", type=float,
                        help="pulse width the ring stand-in assumes (default 140, or 186 with"
                        " the injpulse cell)")
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args()

    transistor = transistor_blocks(args.transistor)
    fit = None
    if args.ring_fit:
        fit = json.loads(Path(args.ring_fit).read_text())
    elif transistor & {"idac", "sampler"}:
        raise LoopError("a transistor idac or sampler needs --ring-fit")
    target = args.target if args.target is not None else (fit or {}).get("target_code")
    if target is None and "idac" not in transistor:
        raise LoopError("give --target or a --ring-fit with a target code")
    k_fine = args.k_fine if args.k_fine is not None else \
        (fit["k_fine"] if fit else 1.1e-3)
    samp_delay = args.samp_delay_ps * 1e-12 if args.samp_delay_ps is not None else \
        (CELL_SAMP_DELAY if "sampler" in transistor else 0.0)
    t_inj = args.t_inj_ps * 1e-12 if args.t_inj_ps is not None else \
        PULSE_WIDTH["transistor" if "injpulse" in transistor else "behavioural"]
    setup = {
        "header": setup_file(args.header, "SIGNOFF_HEADER", required=True),
        "netlist": setup_file(args.netlist, "SIGNOFF_NETLIST", required=False),
        "transistor": transistor,
        "fit": fit,
        "target": target,
        "k_fine": k_fine,
        "samp_delay": samp_delay,
        "t_inj": t_inj,
    }

    run_dir = Path(args.run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    fref = args.fref_mhz * 1e6
    f_ring, inj_phase = write_deck(run_dir, setup, fref, args.preset, args.phase_deg,
                                   args.beta, args.cycles)
    cpu = spice.run(run_dir / "deck.spice", tstop=args.cycles / fref, record="waves.txt",
                    trace=cosim.TRACE_NAME, trace_rows=args.cycles - 1)
    trace = cosim.read_trace(run_dir)
    if trace["cycle"][-1] < args.cycles - 2:
        raise LoopError(f"trace ends at cycle {trace['cycle'][-1]} of {args.cycles}")
    centres, errors, widths, estimate = phase_errors(run_dir, f_ring)
    report = summarise(trace, centres, errors, widths, f_ring, cpu)
    report["centre_offset_ps"] = centre_offset(centres, f_ring, estimate) * 1e12
    report["prior_offset_ps"] = centre_offset(centres, f_ring, inj_phase) * 1e12
    report["first_centre_ns"] = float(centres[0] * 1e9)

    np.savetxt(run_dir / "trajectory.txt",
               np.column_stack([trace["cycle"], trace["samp"], trace["fine"],
                                trace["tracking"], trace["rail"]]),
               fmt="%d", header="cycle samp fine tracking rail")
    np.savetxt(run_dir / "phase_error.txt",
               np.column_stack([centres * 1e9, errors * 1e12]),
               fmt="%.4f", header="pulse_centre_ns phase_error_ps (positive early)")

    print(f"run             {run_dir}")
    print(f"transistor      {','.join(sorted(transistor)) or 'none'}")
    print(f"fref_mhz        {args.fref_mhz:g}")
    print(f"target_code     {target if target is not None else 'set by the idac cell'}")
    print(f"k_fine          {k_fine:g}")
    print(f"preset_code     {args.preset}")
    print(f"samp_delay_ps   {samp_delay * 1e12:g}")
    print(f"t_inj_ps        {t_inj * 1e12:g}")
    for key, value in report.items():
        print(f"{key:<15} {value}")
    print("fine_codes      " + " ".join(str(code) for code in trace["fine"]))

    # Decision and pulse-centre checks hold the stand-ins to their own model,
    # so they only fail a run without cells.
    failures = []
    if report["lock_cycle"] is None:
        failures.append("the code never settles to a one-LSB dither held for "
                        f"{HELD_CYCLES} cycles")
    elif max(report["codes_after_lock"]) - min(report["codes_after_lock"]) > 1:
        failures.append("the code dithers over more than one LSB")
    if report["tracking_cycle"] is None:
        failures.append("the logic never entered tracking")
    if report["settled_error_ps"] > 25:
        failures.append("settled phase error above 25 ps")
    if not transistor:
        if report["wrong_decisions"]:
            failures.append("sampler decisions disagree with the ring's phase error")
        if report["centre_offset_ps"] > 2:
            failures.append("the ring model pulls toward an instant off the pulse centre")
    if failures:
        for failure in failures:
            print("FAIL " + failure)
        sys.exit(1)
    print("PASS")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, spice.BenchError, cosim.CosimError, OSError, ValueError) as error:
        print(f"FAIL {error}")
        sys.exit(1)
