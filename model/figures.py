#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figures.py  model figures of the fitted loop
# ------------------------------------------------------------------------------

import argparse
import json
import math
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import loop                                 # noqa: E402
from model.sokil_model import BANDS, FINE_CODES, FINE_MID, RATIO, Params  # noqa: E402

TE_LIMIT       = 25e-12
SETTLE_CYCLES  = 400      # tracking reached and settled before a stimulus
FM_PERIODS     = 12       # modulation periods measured
FM_SKIP        = 2        # periods of transient dropped
FM_MIN_CYCLES  = 512
SEARCH_STEPS   = 10       # bisections in log frequency
FM_LOW         = 1e-3     # lowest modulation searched, over f_ref
TE_CYCLES      = 700
TE_WINDOW      = 256      # settled cycles read for TE
STEP_CYCLES    = 500


# ------------------------------------------------------------------------------
# Corner fit from a model bench printout
# ------------------------------------------------------------------------------

PRINTOUT_FIELDS = {
    "fit_beta_late":         ("beta_late", 1.0),
    "fit_beta_early":        ("beta_early", 1.0),
    "fit_neutral_ps":        ("neutral_s", 1e-12),
    "fit_offset_a_ps":       ("offset_a_s", 1e-12),
    "fit_offset_b_ps":       ("offset_b_s", 1e-12),
    "fit_detect_gain":       ("detect_gain", 1.0),
    "fit_detect_offset_ps":  ("detect_offset_s", 1e-12),
    "fit_dead_zone_ps":      ("dead_zone_s", 1e-12),
    "fit_arbiter_tau_ps":    ("arbiter_tau_s", 1e-12),
    "fit_tap_delay_ps":      ("tap_delay_s", 1e-12),
    "fit_arm_ps":            ("arm_s", 1e-12),
    "fit_samp_after_tap_ps": ("samp_after_tap_s", 1e-12),
    "fit_early_reach_ps":    ("early_reach_s", 1e-12),
}
PRINTOUT_TABLE = ("fit_band", "fit_f_fine32_mhz", "fit_fine_lsb_pct", "fit_fine_span_pct",
                  "fit_band_step_pct")


def read_printout(path):
    """name = value lines of a bench printout, as floats where they parse."""
    values = {}
    for line in Path(path).read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            continue
        try:
            values[name.strip()] = float(value)
        except ValueError:
            values[name.strip()] = value.strip()
    return values


def printout_params(path, fref_hz):
    """Params of the fitted figures in a model bench printout."""
    return fitted_params(read_printout(path), fref_hz, str(path))


def fitted_params(values, fref_hz, source="fit"):
    """Params.nominal with the fitted figures of a model bench printout,
    given as a dict of its fit_* lines.

    The printout holds the fitted band, its frequency at fine 32, the fine
    LSB and span there and the step to the next band, not the whole tables.
    The fine curve is taken as quadratic through the LSB at 32 and the span,
    and the band periods keep the nominal curvature with the slope of the
    printed step. beyond_reach and the noise terms stay nominal."""
    missing = [name for name in (*PRINTOUT_FIELDS, *PRINTOUT_TABLE) if name not in values]
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    band = int(values["fit_band"])
    lsb = values["fit_fine_lsb_pct"] / 100
    span = values["fit_fine_span_pct"] / 100

    # r(x) = 1 + a x + b x^2 about fine 32, with r(1) = 1 + lsb and
    # r(31) / r(-32) = 1 + span
    low, high = -FINE_MID, FINE_CODES - 1 - FINE_MID
    matrix = np.array([[1.0, 1.0],
                       [high - (1 + span) * low, high ** 2 - (1 + span) * low ** 2]])
    a, b = np.linalg.solve(matrix, [lsb, span])
    codes = np.arange(FINE_CODES) - FINE_MID
    fine_rel = [float(1 + a * x + b * x * x) for x in codes]

    centre = 1 / (values["fit_f_fine32_mhz"] * 1e6)
    curve = -0.4017e-12
    slope = centre - centre / (1 + values["fit_band_step_pct"] / 100) + curve
    offsets = np.arange(BANDS) - band
    band_hz = [float(1 / (centre + slope * x + curve * x * x)) for x in offsets]

    changes = {field: values[name] * scale for name, (field, scale) in PRINTOUT_FIELDS.items()}
    return Params.nominal(fref_hz, band_hz=band_hz, fine_rel=fine_rel, **changes)


# ------------------------------------------------------------------------------
# Frequency response
# ------------------------------------------------------------------------------

def fundamental(signal, f_mod, f_sample):
    """Amplitude at f_mod of a record, by least squares on sine, cosine and mean."""
    signal = np.asarray(signal, dtype=float)
    if signal.size < 8:
        raise ValueError("fundamental: record too short")
    n = np.arange(signal.size)
    angle = 2 * math.pi * f_mod / f_sample * n
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (a, b, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return float(math.hypot(a, b))


class BelowRange(ValueError):
    pass


def corner_frequency(response, f_low, f_high, grid=24, steps=SEARCH_STEPS):
    """First frequency on a log grid where response(f) < 1/sqrt(2), refined
    by bisection between it and the grid point below. Raises when the
    response does not cross in the range."""
    level = 1 / math.sqrt(2)
    frequencies = np.geomspace(f_low, f_high, grid)
    values = [response(frequencies[0])]
    if values[0] < level:
        raise BelowRange(f"response {values[0]:.3f} already below -3 dB at {f_low:.3g} Hz")
    for index in range(1, grid):
        values.append(response(frequencies[index]))
        if values[-1] < level:
            low, high = frequencies[index - 1], frequencies[index]
            break
    else:
        raise ValueError(f"response above -3 dB up to {f_high:.3g} Hz")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if response(middle) < level:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def fm_response(params, f_mod, amplitude_lsb, seed=1, ftl=None):
    """Fine-code fundamental over its drive for reference FM of amplitude_lsb
    fine LSB peak. The FTL is loaded into tracking at the target code, as the
    logic's preset does, and settles before the FM starts."""
    f_out = RATIO * params.fref_hz
    band, code = loop.target_codes(params, f_out)
    depth = amplitude_lsb * loop.fine_lsb(params, band, code)
    cycles_per_period = params.fref_hz / f_mod
    measured = max(int(round(FM_PERIODS * cycles_per_period)), FM_MIN_CYCLES)
    skip = int(round(FM_SKIP * cycles_per_period))
    total = SETTLE_CYCLES + skip + measured

    def t_ref(n):
        if n < SETTLE_CYCLES:
            return 1 / params.fref_hz
        phase = 2 * math.pi * f_mod * (n - SETTLE_CYCLES) / params.fref_hz
        return 1 / (params.fref_hz * (1 + depth * math.sin(phase)))

    trace = loop.run(params, band, int(round(code)), total, seed=seed, t_ref=t_ref,
                     ftl=ftl, tracking=True)
    window = slice(SETTLE_CYCLES + skip, total)
    return fundamental(trace.fine[window], f_mod, params.fref_hz) / amplitude_lsb


def ftl_bandwidth(params, amplitude_lsb=1.0, seed=1, ftl=None):
    def response(f_mod):
        return fm_response(params, f_mod, amplitude_lsb, seed=seed, ftl=ftl)
    return corner_frequency(response, params.fref_hz * FM_LOW, params.fref_hz * 0.2)


def slew_bound(fref_hz, amplitude_lsb, frac_bits=4):
    """Highest -3 dB frequency of a code that slews 2^-frac_bits LSB a cycle."""
    return 2 * math.sqrt(2) * fref_hz * 2.0 ** -frac_bits / (math.pi ** 2 * amplitude_lsb)


# ------------------------------------------------------------------------------
# Timing error, start phase and step
# ------------------------------------------------------------------------------

def settled(params, preset_offset=0, phase_deg=0.0, cycles=TE_CYCLES, seed=1):
    """Run from the target code plus preset_offset and report the settled loop."""
    band, code = loop.target_codes(params, RATIO * params.fref_hz)
    preset = int(min(max(round(code) + preset_offset, 0), FINE_CODES - 1))
    trace = loop.run(params, band, preset, cycles, phase_deg=phase_deg, seed=seed)
    tail = slice(cycles - TE_WINDOW, cycles)
    return {
        "band":       band,
        "preset":     preset,
        "te_ps":      float(np.max(np.abs(trace.held[tail]))) * 1e12,
        "mean_ps":    float(np.mean(trace.held[tail])) * 1e12,
        "fine_min":   int(trace.fine[tail].min()),
        "fine_max":   int(trace.fine[tail].max()),
        "tracking":   bool(trace.tracking[-1]),
        "rising":     bool(trace.rising[tail].all()),
        "falling":    bool((~trace.rising[tail]).all()),
        "settle":     loop.settle_cycle(trace, TE_LIMIT),
        "no_decision": int(np.sum(trace.decision[tail] == 0)),
    }


def te_table(params, betas, offsets, capture_errors, presets=(-2, 2)):
    rows = []
    for beta in betas:
        for offset in offsets:
            for capture in capture_errors:
                varied = params.replace(beta_late=beta, beta_early=beta, offset_a_s=offset,
                                        offset_b_s=offset, capture_error_s=capture)
                runs = [settled(varied, preset) for preset in presets]
                rows.append({
                    "beta": beta, "offset_ps": offset * 1e12, "capture_ps": capture * 1e12,
                    "te_ps": max(run["te_ps"] for run in runs),
                    "locked": all(run["tracking"] and run["settle"] is not None
                                  and run["fine_max"] - run["fine_min"] <= 1 for run in runs),
                    "settle": max(run["settle"] if run["settle"] is not None else -1
                                  for run in runs),
                })
    return rows


def start_phases(params, step_deg=10, preset_offset=0):
    rows = []
    for phase in range(0, 360, step_deg):
        result = settled(params, preset_offset, phase_deg=float(phase))
        held = "rising" if result["rising"] else "falling" if result["falling"] else "both"
        rows.append({"phase_deg": phase, "held": held, "te_ps": result["te_ps"],
                     "settle": result["settle"],
                     "locked": result["tracking"] and result["settle"] is not None
                     and held != "both"})
    return rows


def reference_step(params, step=0.01, cycles=STEP_CYCLES, seed=1):
    """Fine code and error a cycle after the reference frequency steps by step,
    from settled tracking at the target code."""
    band, code = loop.target_codes(params, RATIO * params.fref_hz)

    def t_ref(n):
        factor = 1.0 if n < SETTLE_CYCLES else 1.0 + step
        return 1 / (params.fref_hz * factor)

    trace = loop.run(params, band, int(round(code)), SETTLE_CYCLES + cycles, seed=seed,
                     t_ref=t_ref, tracking=True)
    after = slice(SETTLE_CYCLES - 8, SETTLE_CYCLES + cycles)
    tail = loop.Trace(**{name: value[SETTLE_CYCLES:] for name, value in vars(trace).items()})
    return {
        "cycle":   list(range(-8, cycles)),
        "fine":    [int(value) for value in trace.fine[after]],
        "e_ps":    [float(value) * 1e12 for value in trace.held[after]],
        "rising":  [bool(value) for value in trace.rising[after]],
        "peak_ps": float(np.max(np.abs(tail.held))) * 1e12,
        "slipped": not bool(tail.rising.all()),
        "slips":   int(np.sum(tail.rising[:-1] & ~tail.rising[1:])),
        "settle":  loop.settle_cycle(tail, TE_LIMIT),
    }


# ------------------------------------------------------------------------------
# Cold start on the controller RTL
# ------------------------------------------------------------------------------

CONTROLLER = ["sokil_ctrl.sv", "sokil_ftl.sv", "sokil_search.sv", "sokil_lock.sv",
              "sokil_regs.sv", "sokil_divclk.sv", "sokil_sync.sv"]


def cold_start(params, work, points=8, cycles=2000, seed=1, simulator="icarus"):
    """The controller's whole cold start against the model, with the ring's
    band table scaled so that the target moves across one band step.
    Returns the worst lock time in seconds, or None when a point never
    locked, and the records."""
    from model import rtl_sim

    band, _ = loop.target_codes(params, RATIO * params.fref_hz)
    faster, slower = (band - 1, band) if band > 0 else (band, band + 1)
    step = params.band_hz[faster] / params.band_hz[slower]
    scales = [step ** (index / points) for index in range(points)]
    work = Path(work)
    out = work / "coldstart.json"
    sources = [rtl_sim.RTL / name for name in CONTROLLER]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise FileNotFoundError(f"controller sources missing: {', '.join(missing)}")
    rtl_sim.run("sokil_ctrl", sources, "model.cocotb_loop", work / "cocotb",
                settings={"params": json.loads(params.to_json()), "scales": scales,
                          "cycles": cycles, "seed": seed, "out": str(out.resolve())},
                simulator=simulator)
    records = json.loads(out.read_text())
    if any(record["lock_cycle"] is None for record in records):
        return None, records
    worst = max(record["lock_cycle"] for record in records)
    return worst / params.fref_hz, records


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def write_trajectory(path, step):
    lines = ["cycle,fine,e_ps,rising"]
    lines += [f"{cycle},{fine},{error:.3f},{int(rising)}" for cycle, fine, error, rising in
              zip(step["cycle"], step["fine"], step["e_ps"], step["rising"])]
    Path(path).write_text("\n".join(lines) + "\n")


def fm_sweep(params, amplitudes=(0.5, 1.0, 2.0, 4.0)):
    """-3 dB frequency at each amplitude, None where even the lowest
    modulation frequency is below -3 dB, with the response found there."""
    rows = []
    for amplitude in amplitudes:
        try:
            found = ftl_bandwidth(params, amplitude) / 1e6
        except BelowRange:
            found = None
        rows.append({"amplitude_lsb": amplitude, "f3db_mhz": found,
                     "low_response": fm_response(params, params.fref_hz * FM_LOW, amplitude),
                     "slew_bound_mhz": slew_bound(params.fref_hz, amplitude) / 1e6})
    return rows


def cpu_seconds():
    """CPU time of this process and of every finished child (simulators)."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def points(args):
    """(tag, Params) of every point the command line asks for."""
    frefs = args.fref_mhz or [75.0, 100.0]
    found = []
    if args.fits:
        for path in sorted(Path(args.fits).glob("*_fref_mhz_*.txt")):
            corner, _, fref = path.stem.partition("_fref_mhz_")
            if float(fref) in frefs:
                found.append((f"{corner}_fref_{float(fref):g}",
                              printout_params(path, float(fref) * 1e6)))
        if not found:
            raise SystemExit(f"no model bench printouts in {args.fits}")
    for fref_mhz in frefs if not args.fits else []:
        if args.params:
            params = Params.load(args.params).replace(fref_hz=fref_mhz * 1e6)
        else:
            params = Params.nominal(fref_mhz * 1e6)
        found.append((f"fref_{fref_mhz:g}", params))
    if args.beta_scale != 1.0:
        found = [(tag, params.replace(beta_late=params.beta_late * args.beta_scale,
                                      beta_early=params.beta_early * args.beta_scale))
                 for tag, params in found]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures of the Sokil loop")
    parser.add_argument("what", choices=["fm-sweep", "te", "phases", "step", "coldstart", "all"])
    parser.add_argument("--params", help="fitted parameters (JSON); nominal without")
    parser.add_argument("--fits", help="folder of model bench printouts, one corner fit each")
    parser.add_argument("--beta-scale", type=float, default=1.0,
                        help="both injection slopes scaled, as a wider pulse trim would")
    parser.add_argument("--fref-mhz", type=float, action="append",
                        help="reference, repeatable (default 75 and 100)")
    parser.add_argument("--out", required=True, help="folder for the JSON records")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    for tag, params in points(args):
        started = cpu_seconds()
        results = {}
        if args.what in ("fm-sweep", "all"):
            results["fm_sweep"] = fm_sweep(params)
            for row in results["fm_sweep"]:
                found = "below range" if row["f3db_mhz"] is None else f"{row['f3db_mhz']:.3f} MHz"
                print(f"{tag} fm {row['amplitude_lsb']:g} LSB: f3dB {found}, response"
                      f" {row['low_response']:.3f} at {params.fref_hz * FM_LOW / 1e3:g} kHz"
                      f" (slew bound {row['slew_bound_mhz']:.3f} MHz)")
        if args.what in ("te", "all"):
            results["te"] = te_table(params, [0.3, 0.4, 0.5, 0.6, 0.7, 0.8],
                                     [-4e-12, -2e-12, 0.0, 2e-12, 4e-12],
                                     [-40e-12, 0.0, 40e-12])
            worst = max(results["te"], key=lambda row: row["te_ps"])
            print(f"{tag} te: worst {worst['te_ps']:.1f} ps at beta {worst['beta']},"
                  f" offset {worst['offset_ps']:+.0f} ps, capture {worst['capture_ps']:+.0f} ps;"
                  f" unlocked {sum(not row['locked'] for row in results['te'])}")
        if args.what in ("phases", "all"):
            results["phases"] = start_phases(params)
            for row in results["phases"]:
                print(f"{tag} phase {row['phase_deg']:3d}: {row['held']:7s} te {row['te_ps']:5.1f} ps"
                      f" settle {row['settle']}")
        if args.what in ("step", "all"):
            results["step_up"] = reference_step(params, +0.01)
            results["step_down"] = reference_step(params, -0.01)
            for name in ("step_up", "step_down"):
                row = results[name]
                print(f"{tag} {name}: peak {row['peak_ps']:.1f} ps, slips {row['slips']},"
                      f" settle {row['settle']}")
                write_trajectory(out / f"{name}_{tag}.csv", row)
        if args.what in ("coldstart", "all"):
            worst, records = cold_start(params, out / f"coldstart_{tag}")
            results["coldstart"] = [{key: record[key] for key in ("scale", "lock_cycle",
                                                                 "settle_cycle")}
                                    for record in records]
            if worst is None:
                print(f"{tag} coldstart: no lock at some points")
            else:
                print(f"{tag} coldstart_us = {worst * 1e6:.2f}")
            for record in records:
                print(f"{tag}   scale {record['scale']:.4f}: lock cycle {record['lock_cycle']},"
                      f" settle cycle {record['settle_cycle']}")
        results["params"] = json.loads(params.to_json())
        results["cpu_s"] = cpu_seconds() - started
        (out / f"{args.what}_{tag}.json").write_text(json.dumps(results, indent=1) + "\n")
        print(f"{tag} cpu_s = {results['cpu_s']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
