#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring.py  free-running tuning curves of the ring, every band
# ------------------------------------------------------------------------------

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.measure import (band_overlaps, crossings,  # noqa: E402
                             mean_power, read_wrdata)

# One transient visits every point, with the codes switched on the fly. A
# short probe run first times three points, from which the length of every
# point of the main run is planned: its settling time and measured cycles,
# an eighth of a cycle for the phase of the switch and a margin for the
# plan's error. The frequency is read from the last whole cycles before the
# next switch, taken between zero crossings of ph k - ph k+4, of which there
# are eight a cycle. These are smooth to about 0.1 ps at 50 steps a cycle,
# where out0 with its fast edges scatters by 1 ps.
STEPS_PER_CYCLE    = 50
PROBE_F_HZ         = 1.05e9
RELEASE_S          = 0.2e-9
SOURCE_OHMS        = 1000
CODE_EDGE_S        = 20e-12
HOLD_OHMS          = 100
PLAN_MARGIN        = 0.02
PROBE_PERIOD_S     = 2.3e-9
SWITCH_LIMIT_PCT   = 0.05

BANDS              = 32
FINE_TOP           = 63
MID_BAND           = 16
MID_FINE           = 32
GROUP_CODES        = (0, 1, 15, 16, 31, 32, 47, 48, 63)
CARRIES            = (15, 31, 47)
F_MIN_HZ           = 600e6
F_MAX_HZ           = 800e6

# detector gates on every tap, nfet and pfet widths in um
TAP_GATES          = {"small": (0.84, 1.68, 0.25), "wide": (1, 2, 0.15), "clock": (0.42, 0.84, 0.15)}

# settling time in cycles and measured whole cycles of each kind of point; a
# band bit that switches kicks vring through the charge of its plates, by
# its weight
PHASE_SLACK        = 0.125
START              = (6.25, 2)
FINE_SMALL         = (3.25, 2)
FINE_LARGE         = (4.25, 2)
FINE_FULL          = (5.25, 2)
BAND_SETTLE        = (1.25, 1.25, 2.25, 3.25, 3.25)
BAND_MEASURE       = 1


@dataclass
class Point:
    band: int
    fine: int
    role: str
    settle: float
    measure: int


def fail(message):
    print(f"ring bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        fail(f"environment lacks {', '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            fail(f"{path} does not exist")

    # supply from the environment, else from the header's .param vdd
    if os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.MULTILINE)
        if not found:
            fail(f"no SIGNOFF_VDD and no .param vdd in {header}")
        vdd = float(found.group(1))

    cells = netlist.read_text().lower()
    for cell in ("ring_core", "idac", "outbuf", "detector", "div8", "injpulse"):
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE):
            fail(f"{netlist} holds no subcircuit {cell}")
    idac = re.search(r"^\.subckt\s+idac\s.*?^\.ends", cells, re.MULTILINE | re.DOTALL).group(0)
    for node in ("pd", "pb"):
        if not re.search(rf"\s{node}\s", idac):
            fail(f"idac has no node {node}, which the bench holds")
    return header, netlist, workdir, vdd


# ------------------------------------------------------------------------------
# Points
# ------------------------------------------------------------------------------

def gray(index):
    return index ^ (index >> 1)


def band_step(previous, band, fine):
    """A band point reached from the previous band, one bit away."""
    changed = previous ^ band
    bit = changed.bit_length() - 1
    return Point(band, fine, "sweep", BAND_SETTLE[bit], BAND_MEASURE)


def sequence():
    """Every point of the main run, in order.

    The run starts at the mid point and steps the fine group down at the mid
    band, then walks every band at fine 0 and back at fine 63 in Gray order,
    so that one band bit moves at a time, and ends with the rest of the group.
    The last point is the mid point again, compared with its fresh start.
    """
    def fine_point(fine, previous, role="group"):
        step = abs(fine - previous)
        timing = FINE_SMALL if step == 1 else FINE_LARGE if step < 32 else FINE_FULL
        return Point(MID_BAND, fine, role, *timing)

    # the group reads 32 again after 31, so that every carry compares two
    # switched points
    points = [Point(MID_BAND, MID_FINE, "start", *START)]
    for previous, fine in zip((32, 31, 32, 16, 15, 1), (31, 32, 16, 15, 1, 0)):
        points.append(fine_point(fine, previous))

    # gray(31) is the mid band, so the walk runs from it down to band 0 and back
    walk = [gray(index) for index in range(BANDS - 1, -1, -1)]
    for previous, band in zip(walk, walk[1:]):
        points.append(band_step(previous, band, 0))
    points.append(Point(0, FINE_TOP, "sweep", *FINE_FULL))
    walk.reverse()
    for previous, band in zip(walk, walk[1:]):
        points.append(band_step(previous, band, FINE_TOP))

    for previous, fine in zip((63, 48), (48, 47)):
        points.append(fine_point(fine, previous))
    points.append(Point(MID_BAND, MID_FINE, "return", *FINE_LARGE))
    return points


def probe_points():
    """The mid point and the mid fine code at both end bands."""
    return [Point(MID_BAND, MID_FINE, "start", 4.5, 1),
            Point(0, MID_FINE, "probe", 2.5, 1),
            Point(BANDS - 1, MID_FINE, "probe", 2.5, 1)]


def bits(code, width):
    return [code >> bit & 1 for bit in range(width)]


def cycles(point):
    return point.settle + point.measure + PHASE_SLACK


def plan(points, periods):
    """Switch times: every point lasts its cycles of its expected period."""
    times = [RELEASE_S]
    for point, period in zip(points, periods):
        times.append(times[-1] + cycles(point) * period * (1 + PLAN_MARGIN))
    return times


def expected_periods(points, probe, current):
    """Periods from the probe, quadratic in the band, and from the DAC.

    The frequency is taken to follow the 0.6th power of the DAC current,
    which holds to a few tenths of a percent over the fine range.
    """
    t_mid, t_fast, t_slow = probe
    bands = np.array([MID_BAND, 0, BANDS - 1], dtype=float)
    fit = np.polyfit(bands, [t_mid, t_fast, t_slow], 2)
    return [np.polyval(fit, p.band) * (current[MID_FINE] / current[p.fine]) ** 0.6
            for p in points]


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def circuit(header, netlist, vdd):
    """Ring, DAC and the loads that the analog top puts on them."""
    lines = [
        f".include {header}",
        f".include {netlist}",
        "",
        "*---- supplies, ring and idac on their own source for power",
        f"vring_supply vdd_ring 0 {vdd}",
        f"vload_supply vdd_load 0 {vdd}",
        "vground      vss      0 0",
        "",
        "*---- static controls through a source resistance",
        "* wake releases the ring through injpulse, whose latch sets at once",
        "* while inj_en is low. ref_clk is held low, so no pulse arms the capture clock.",
        f"vwake wake_src 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + 50e-12:g} {vdd})",
        f"rwake wake_src wake {SOURCE_OHMS}",
        f"ven   en_src 0 {vdd}",
        f"ren   en_src en {SOURCE_OHMS}",
        "vref  ref_clk 0 0",
        "vinj  inj_en 0 0",
        "vdiv  en_div 0 0",
    ]
    for bit in range(3):
        lines.append(f"vtrim{bit} wtrim{bit} 0 0")

    lines += [
        "",
        "*---- oscillator",
        "xinj  ref_clk inj_en wtrim0 wtrim1 wtrim2 wake inj_p inj_n run vdd_load vss injpulse",
        "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sh0 sh4 sh1 sh5 inj_p inj_n band0 band1 band2 band3 band4",
        "+     run vring vdd_ring vss ring_core",
        "xidac fine0 fine1 fine2 fine3 fine4 fine5 en run vring vdd_ring vss idac",
        "cwire_vring vring vss 20f",
        "cwire_injp  inj_p vss 8f",
        "cwire_injn  inj_n vss 8f",
        "",
        "*---- bias filter",
        "* The bias filter of idac takes about a microsecond to settle after vring",
        "* moves, so pb is held to pd through a small resistance. Both are equal",
        "* at DC, so no steady state changes.",
        "ehold pb_hold 0 xidac.pd 0 1",
        f"rhold pb_hold xidac.pb {HOLD_OHMS}",
        "",
        "*---- buffers, detector and divider",
        "xdet  sh1 sh5 tap1 tap5 inj_p samp_clk early_a late_a early_b late_b level vdd_load vss detector",
        "xdiv  tap2 en_div div_clk vdd_load vss div8",
    ]
    for node in (0, 4):
        lines += [
            f"xshn{node} vss sh{node} vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 "
            "ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"xshp{node} vdd_load sh{node} vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
            "ad=0.2436 as=0.2436 pd=2.26 ps=2.26",
        ]
    lines += [f"cwire_sh{node} sh{node} vss 3f" for node in (0, 4, 1, 5)]
    for node in range(8):
        lines += [
            f"xbuf{node} ph{node} out{node} tap{node} vdd_load vss outbuf",
            f"cwire_ph{node} ph{node} vss 3f",
            f"cwire_out{node} out{node} vss 80f",
            f"cwire_tap{node} tap{node} vss 4f",
        ]
        for lane in range(4):
            lines.append(f"xlane{node}{lane} out{node} vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09")
        # the detector's tap gates on the taps it does not read, as the top copies them
        if node not in (1, 5):
            for kind, (width_n, width_p, length) in TAP_GATES.items():
                lines += [
                    f"xd{kind}n{node} vss tap{node} vss vss sky130_fd_pr__nfet_01v8 w={width_n} "
                    f"l={length} ad={width_n * 0.29:.4g} as={width_n * 0.29:.4g} "
                    f"pd={2 * width_n + 0.58:.4g} ps={2 * width_n + 0.58:.4g}",
                    f"xd{kind}p{node} vdd_load tap{node} vdd_load vdd_load sky130_fd_pr__pfet_01v8 "
                    f"w={width_p} l={length} ad={width_p * 0.29:.4g} as={width_p * 0.29:.4g} "
                    f"pd={2 * width_p + 0.58:.4g} ps={2 * width_p + 0.58:.4g}",
                ]
    return lines


def code_sources(points, times, vdd):
    """Band and fine lines from piecewise-linear sources through 1 kohm."""
    lines = ["", "*---- codes, switched at the planned times"]
    for name, width, pick in (("band", 5, lambda p: p.band), ("fine", 6, lambda p: p.fine)):
        for bit in range(width):
            levels = [vdd * bits(pick(point), width)[bit] for point in points]
            corners = [f"0 {levels[0]:g}"]
            for index in range(1, len(points)):
                if levels[index] != levels[index - 1]:
                    corners.append(f"{times[index]:.6g} {levels[index - 1]:g} "
                                   f"{times[index] + CODE_EDGE_S:.6g} {levels[index]:g}")
            lines.append(f"v{name}{bit} {name}{bit}_src 0 pwl({' '.join(corners)})")
            lines.append(f"r{name}{bit} {name}{bit}_src {name}{bit} {SOURCE_OHMS}")
    return lines


def deck(header, netlist, vdd, points, times, record, title, step):
    lines = [f"* ring bench, {title}"]
    lines += circuit(header, netlist, vdd)
    lines += code_sources(points, times, vdd)
    lines += [
        "",
        "* only the recorded vectors, not about 3700 of 19000 points each",
        f".save {' '.join(f'v(ph{node})' for node in range(8))} i(vring_supply) v(vring)",
        ".options method=trap klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:g} {times[-1]:.6g} 0 {step:g}",
        f"wrdata {record} {' '.join(f'v(ph{node})' for node in range(8))} i(vring_supply) v(vring)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def dac_deck(header, netlist, vdd, vring):
    """Every fine code into vring held at its running value, for monotonicity."""
    lines = ["* ring bench, DAC current of every fine code",
             f".include {header}", f".include {netlist}",
             f"vsupply vdd 0 {vdd}", "vground vss 0 0",
             f"ven en 0 {vdd}", f"vrun run 0 {vdd}", f"vhold vring 0 {vring:.5f}"]
    lines += [f"vfine{bit} fine{bit} 0 0" for bit in range(6)]
    lines += ["xidac fine0 fine1 fine2 fine3 fine4 fine5 en run vring vdd vss idac",
              ".options klu",
              ".control", "set num_threads=1"]
    for code in range(FINE_TOP + 1):
        lines += [f"alter vfine{bit} dc = {vdd * value:g}" for bit, value in enumerate(bits(code, 6))]
        lines += ["op", "let current = i(vhold)", f"echo dac_code {code} $&current"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def measure_points(data, vdd, points, times):
    """Frequency, vring and power of every point over its last whole cycles.

    Of the eight crossing phases, the one whose last whole cycles end nearest
    the next switch leaves the most settling time, so it is read.
    """
    time = data["time"]
    phases = []
    for stage in range(4):
        difference = data[f"v(ph{stage})"] - data[f"v(ph{stage + 4})"]
        phases.append(crossings(time, difference, 0.0, rising=True))
        phases.append(crossings(time, difference, 0.0, rising=False))

    values = []
    for point, start, end in zip(points, times[:-1], times[1:]):
        windows = []
        for edges in phases:
            inside = edges[(edges > start) & (edges < end)]
            if inside.size >= point.measure + 1:
                windows.append(inside[-point.measure - 1:])
        if not windows:
            raise ValueError(f"band {point.band} fine {point.fine}: fewer than "
                             f"{point.measure + 1} ring edges in its time")
        window = max(windows, key=lambda edges: edges[-1])
        period = (window[-1] - window[0]) / point.measure
        if window[0] - start < point.settle * period:
            raise ValueError(f"band {point.band} fine {point.fine}: "
                             f"{(window[0] - start) / period:.2f} cycles of settling, "
                             f"{point.settle} planned")
        span = (time >= window[0]) & (time <= window[-1])
        values.append(dict(
            f=1 / period,
            vring=float(np.mean(data["v(vring)"][span])),
            power=mean_power(time, data["i(vring_supply)"], vdd, window[0], window[-1]),
            steps=(span.sum() - 1) / point.measure))
    return values


def dac_currents(log):
    found = re.findall(r"^dac_code (\d+) ([-+0-9.eE]+)", Path(log).read_text(), re.MULTILINE)
    codes = [int(code) for code, _ in found]
    if codes != list(range(FINE_TOP + 1)):
        raise ValueError(f"{log}: DAC currents of {len(codes)} codes, {FINE_TOP + 1} expected")
    return np.array([float(value) for _, value in found])


def run_points(header, netlist, workdir, vdd, points, times, name, title, step):
    deck_path = workdir / f"{name}.spice"
    record = f"{name}.txt"
    deck_path.write_text(deck(header, netlist, vdd, points, times, record, title, step))
    cpu = spice.run(deck_path, tstop=times[-1], record=record)
    data = read_wrdata(workdir / record)
    return measure_points(data, vdd, points, times), float(data["v(vring)"][0]), cpu


def simulate(header, netlist, workdir, vdd):
    """Probe, DAC deck and main run; every value that the figures need."""
    workdir.mkdir(parents=True, exist_ok=True)

    # probe, planned for a slow ring whose period grows by about 2% a band
    probe = probe_points()
    guess = [PROBE_PERIOD_S * (1 + 0.022 * (p.band - MID_BAND)) for p in probe]
    probe_values, standby, probe_cpu = run_points(
        header, netlist, workdir, vdd, probe, plan(probe, guess), "probe",
        "probe of three points", 1 / (STEPS_PER_CYCLE * PROBE_F_HZ))

    # DAC current of every code at the running vring
    dac_path = workdir / "dac.spice"
    dac_path.write_text(dac_deck(header, netlist, vdd, probe_values[0]["vring"]))
    dac_cpu = spice.run(dac_path)
    current = dac_currents(dac_path.with_suffix(".log"))

    # main run
    points = sequence()
    periods = expected_periods(points, [1 / value["f"] for value in probe_values], current)
    times = plan(points, periods)
    step = min(periods) / STEPS_PER_CYCLE / (1 + PLAN_MARGIN)
    values, _, main_cpu = run_points(header, netlist, workdir, vdd, points, times,
                                     "ring", "injection off, every band at fine 0 and 63", step)
    cpu = dict(probe=probe_cpu, dac=dac_cpu, main=main_cpu)

    sweep = {(p.band, p.fine): v for p, v in zip(points, values) if p.role == "sweep"}
    group = {p.fine: v for p, v in zip(points, values) if p.role in ("group", "start")}
    group[0] = sweep[(MID_BAND, 0)] = next(v for p, v in zip(points, values)
                                           if p.role == "group" and p.fine == 0)
    sweep[(MID_BAND, FINE_TOP)] = group[FINE_TOP] = next(
        v for p, v in zip(points, values) if p.role == "sweep" and (p.band, p.fine) == (MID_BAND, FINE_TOP))

    return dict(points=points, values=values, periods=periods, step=step, sweep=sweep, group=group,
                start=values[0], back=values[-1], standby=standby, current=current, cpu=cpu)


def figures(run):
    """Every printed figure in order, the codes that are not monotonic and
    the switched point's error."""
    sweep, group, current = run["sweep"], run["group"], run["current"]
    f_lo = [sweep[(band, 0)]["f"] for band in range(BANDS)]
    f_hi = [sweep[(band, FINE_TOP)]["f"] for band in range(BANDS)]
    overlaps, worst = band_overlaps(f_lo, f_hi, F_MIN_HZ, F_MAX_HZ)

    mean_step = (group[FINE_TOP]["f"] / group[0]["f"]) ** (1 / FINE_TOP) - 1
    steps = {code: group[code + 1]["f"] / group[code]["f"] - 1 for code in (0,) + CARRIES}
    dnl = {code: steps[code] / mean_step - 1 for code in CARRIES}
    current_steps = np.diff(current) / current[:-1]
    switched = 100 * (run["back"]["f"] / run["start"]["f"] - 1)

    out = [("fmin_mhz", min(f_lo) / 1e6, 2), ("fmax_mhz", max(f_hi) / 1e6, 2),
           ("overlap_pct", worst, 3)]
    out += [(f"overlap_b{band:02d}_pct", value, 3) for band, value in enumerate(overlaps)]
    for band in range(BANDS):
        out += [(f"f_lo_b{band:02d}_mhz", f_lo[band] / 1e6, 2),
                (f"f_hi_b{band:02d}_mhz", f_hi[band] / 1e6, 2)]
    out += [("f_mid_mhz", group[MID_FINE]["f"] / 1e6, 2),
            ("fine_range_pct", 100 * (group[FINE_TOP]["f"] / group[0]["f"] - 1), 3),
            ("fine_lsb_pct", 100 * max(steps.values()), 4),
            ("fine_lsb_mean_pct", 100 * mean_step, 4)]
    for code in CARRIES:
        out += [(f"fine_step_{code}_{code + 1}_pct", 100 * steps[code], 4),
                (f"fine_dnl_{code}_{code + 1}_lsb", dnl[code], 3)]
    out += [("dac_step_max_pct", 100 * current_steps.max(), 4),
            ("dac_step_min_pct", 100 * current_steps.min(), 4),
            ("ring_power_mw", run["start"]["power"] * 1e3, 3),
            ("vring_run_v", run["start"]["vring"], 4),
            ("vring_stop_v", run["standby"], 4),
            ("switched_error_pct", switched, 4),
            ("cpu_s", sum(run["cpu"].values()), 1)]
    out += [(f"cpu_{name}_s", value, 1) for name, value in run["cpu"].items()]

    falling = [code for code in steps if steps[code] <= 0]
    falling += [code for code in range(FINE_TOP) if current_steps[code] <= 0]
    return out, sorted(set(falling)), switched


def tuning_table(run, path):
    with Path(path).open("w") as handle:
        handle.write("band,fine,f_mhz,vring_v\n")
        for point, value in zip(run["points"], run["values"]):
            if point.role == "sweep":
                handle.write(f"{point.band},{point.fine},{value['f'] / 1e6:.4f},{value['vring']:.4f}\n")
        for fine in GROUP_CODES:
            if fine not in (0, FINE_TOP):
                value = run["group"][fine]
                handle.write(f"{MID_BAND},{fine},{value['f'] / 1e6:.4f},{value['vring']:.4f}\n")


def report(run, out):
    steps = [value["steps"] for value in run["values"]]
    print(f"ring bench, schematic, {len(run['points'])} points in one run after a probe of three, "
          f"largest step {run['step'] * 1e12:.1f} ps, 1/{STEPS_PER_CYCLE} of the fastest expected "
          f"cycle ({min(steps):.0f} to {max(steps):.0f} time points a measured cycle)")
    for name, value, digits in out:
        print(f"{name} = {value:.{digits}f}")


def main():
    header, netlist, workdir, vdd = environment()
    try:
        run = simulate(header, netlist, workdir, vdd)
        out, falling, switched = figures(run)
    except (spice.BenchError, ValueError) as error:
        fail(str(error))
    tuning_table(run, workdir / "tuning.csv")
    report(run, out)

    # a fine code that is not monotonic fails the bench, as does a switched
    # point that strays from the fresh start
    if falling:
        fail("fine code not monotonic at the mid band, at codes "
             + ", ".join(f"{code}/{code + 1}" for code in falling))
    if abs(switched) > SWITCH_LIMIT_PCT:
        fail(f"the switched mid point is {switched:.4f}% from the fresh start, "
             f"more than {SWITCH_LIMIT_PCT}%")


if __name__ == "__main__":
    main()
