#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ring.py  free-running tuning curves of the ring, every band
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

from measure import band_overlaps, crossings, frequency, mean_power, read_wrdata  # noqa: E402

# Each point starts from the stopped ring and runs SKIP_CYCLES + MEASURE_CYCLES
# + SPARE_CYCLES periods of the point before it, with STEPS_PER_CYCLE steps a
# period. Fine 63 runs before fine 0 in every band, so no point is more than
# about 8% slower than the one before, and the spare cycles cover that and the
# start from the stopped state. The first point has no predecessor: it steps
# for the fastest ring and runs long enough for the slowest. The LSB group
# skips and reads more cycles, because a 0.1% step must be resolved to about
# 0.005% and the restart leaves a 0.1% tail for about five cycles.
STEPS_PER_CYCLE   = 50
SKIP_CYCLES       = 3
MEASURE_CYCLES    = 8
SPARE_CYCLES      = 2
LSB_SKIP_CYCLES   = 6
LSB_CYCLES        = 16
FIRST_STEP_HZ     = 1.4e9
FIRST_SPAN_HZ     = 0.6e9
RELEASE_S         = 0.2e-9
SOURCE_OHMS       = 1000

BANDS             = 32
FINE_TOP          = 63
MID_BAND          = 16
MID_FINE          = 32
LSB_CODES         = (0, 1, 31, 32)
F_MIN_HZ          = 600e6
F_MAX_HZ          = 800e6

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small"
                           r"|no such vector|cannot compute", re.IGNORECASE | re.MULTILINE)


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
    for cell in ("ring_core", "idac", "outbuf"):
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE):
            fail(f"{netlist} holds no subcircuit {cell}")
    return header, netlist, workdir, vdd


# ------------------------------------------------------------------------------
# Operating points
# ------------------------------------------------------------------------------

def operating_points():
    """Band sweep at both fine extremes, then the LSB group at the mid band."""
    sweep = [(band, fine) for band in range(BANDS) for fine in (FINE_TOP, 0)]
    group = [(MID_BAND, fine) for fine in LSB_CODES]
    return sweep, group


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def deck(header, netlist, vdd, sweep, group, datadir):
    lines = [
        "* ring bench, injection off, every band at fine 0 and 63",
        f".include {header}",
        f".include {netlist}",
        "",
        "*---- supplies, ring and idac on their own source for power",
        f"vring_supply vdd_ring 0 {vdd}",
        f"vbuf_supply  vdd_buf  0 {vdd}",
        "vground      vss      0 0",
        "",
        "*---- static controls through a source resistance",
        f"vrun  run_src 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + 50e-12:g} {vdd})",
        f"rrun  run_src run {SOURCE_OHMS}",
        "vinjp injp_src 0 0",
        f"rinjp injp_src inj_p {SOURCE_OHMS}",
        f"vinjn injn_src 0 {vdd}",
        f"rinjn injn_src inj_n {SOURCE_OHMS}",
        f"ven   en_src 0 {vdd}",
        f"ren   en_src en {SOURCE_OHMS}",
    ]
    for bit in range(5):
        lines.append(f"vband{bit} band{bit}_src 0 0")
        lines.append(f"rband{bit} band{bit}_src band{bit} {SOURCE_OHMS}")
    for bit in range(6):
        lines.append(f"vfine{bit} fine{bit}_src 0 0")
        lines.append(f"rfine{bit} fine{bit}_src fine{bit} {SOURCE_OHMS}")

    lines += [
        "",
        "*---- oscillator",
        "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 inj_p inj_n band0 band1 band2 band3 band4",
        "+     run vring vdd_ring vss ring_core",
        "xidac fine0 fine1 fine2 fine3 fine4 fine5 en vring vdd_ring vss idac",
        "cwire_vring vring vss 20f",
        "",
        "*---- buffers and their loads",
        "* Every tap gets one nfet gate of about 4 fF as a stand-in for the",
        "* sampler's d input (tap0 and the dummies) and the divider's clock (tap2).",
    ]
    for node in range(8):
        lines += [
            f"xbuf{node} ph{node} out{node} tap{node} vdd_buf vss outbuf",
            f"cwire_ph{node} ph{node} vss 3f",
            f"cwire_out{node} out{node} vss 80f",
        ]
        for lane in range(4):
            lines.append(f"xlane{node}{lane} out{node} vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09")
        lines.append(f"xtap{node} vss tap{node} vss vss sky130_fd_pr__nfet_01v8 "
                     "w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")

    # control loop
    cycles = SKIP_CYCLES + MEASURE_CYCLES + SPARE_CYCLES
    level = vdd / 2
    lines += [
        "",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"let period = {1 / FIRST_STEP_HZ:g}",
        f"let period_first = {1 / FIRST_SPAN_HZ:g}",
        "let period_mid = period",
    ]

    def point(index, band, fine, step_source, span_source=None, cycles=cycles,
              skip=SKIP_CYCLES):
        span_source = span_source or step_source
        block = []
        for bit in range(5):
            block.append(f"alter vband{bit} dc = {vdd if band >> bit & 1 else 0}")
        for bit in range(6):
            block.append(f"alter vfine{bit} dc = {vdd if fine >> bit & 1 else 0}")
        block += [
            f"let step = {step_source} / {STEPS_PER_CYCLE}",
            f"let stop = {RELEASE_S:g} + {cycles} * {span_source}",
            "tran $&step $&stop 0 $&step",
            f"wrdata {datadir}/point{index:03d}.txt v(out0) i(vring_supply)",
            # the step estimate only; Python measures every figure again
            "let measured = 0",
            f"meas tran measured trig v(out0) val={level:g} rise={skip} "
            f"targ v(out0) val={level:g} rise={skip + 4}",
            "if measured > 0",
            "  let period = measured / 4",
            "end",
            "reset",
        ]
        return block

    for index, (band, fine) in enumerate(sweep):
        lines += point(index, band, fine, "period", "period_first" if index == 0 else None)
        if (band, fine) == (MID_BAND, 0):
            lines.append("let period_mid = period")
    # the LSB group shares one step so that the integration error cancels
    lsb_cycles = LSB_SKIP_CYCLES + LSB_CYCLES + SPARE_CYCLES
    for offset, (band, fine) in enumerate(group):
        lines += point(len(sweep) + offset, band, fine, "period_mid", cycles=lsb_cycles,
                       skip=LSB_SKIP_CYCLES)
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def measure_point(path, vdd, skip=SKIP_CYCLES, least=MEASURE_CYCLES):
    data = read_wrdata(path)
    for name in ("v(out0)", "i(vring_supply)"):
        if name not in data:
            raise ValueError(f"{path}: no column {name}")
    time = data[next(iter(data))]
    out = data["v(out0)"]
    level = vdd / 2

    edges = crossings(time, out, level)[skip:]
    if edges.size - 1 < least:
        raise ValueError(f"{path}: {max(edges.size - 1, 0)} whole cycles after "
                         f"skipping {skip}, at least {least} needed")
    f = frequency(time, out, level, skip_cycles=skip)
    power = mean_power(time, data["i(vring_supply)"], vdd, edges[0], edges[-1])
    inside = (time >= edges[0]) & (time <= edges[-1])
    steps = (inside.sum() - 1) / (edges.size - 1)
    return f, power, steps, edges.size - 1


def main():
    header, netlist, workdir, vdd = environment()
    workdir.mkdir(parents=True, exist_ok=True)
    datadir = workdir / "points"
    datadir.mkdir(exist_ok=True)
    for old in datadir.glob("point*.txt"):
        old.unlink()

    sweep, group = operating_points()
    deck_path = workdir / "ring.spice"
    deck_path.write_text(deck(header, netlist, vdd, sweep, group, datadir))

    # simulation
    log_path = workdir / "ring.log"
    with log_path.open("w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log,
                                stderr=subprocess.STDOUT, cwd=workdir)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        fail(f"ngspice returned {result.returncode}, see {log_path}")
    problem = ERROR_PATTERN.search(log_text)
    if problem:
        fail(f"ngspice reported '{problem.group(0).strip()}', see {log_path}")

    # every point
    points = sweep + group
    freq, power, steps, cycles = {}, {}, [], []
    for index, key in enumerate(points):
        path = datadir / f"point{index:03d}.txt"
        in_group = index >= len(sweep)
        try:
            if in_group:
                f, p, s, c = measure_point(path, vdd, LSB_SKIP_CYCLES, LSB_CYCLES)
            else:
                f, p, s, c = measure_point(path, vdd)
        except ValueError as error:
            fail(str(error))
        if in_group:
            key = ("group",) + key
        freq[key], power[key] = f, p
        steps.append(s)
        cycles.append(c)

    # bands
    f_lo = [freq[(band, 0)] for band in range(BANDS)]
    f_hi = [freq[(band, FINE_TOP)] for band in range(BANDS)]
    try:
        overlaps, worst = band_overlaps(f_lo, f_hi, F_MIN_HZ, F_MAX_HZ)
    except ValueError as error:
        fail(str(error))

    # fine steps at the mid band
    group_freq = {fine: freq[("group", MID_BAND, fine)] for fine in LSB_CODES}
    lsb_steps = [100 * (group_freq[code + 1] / group_freq[code] - 1)
                 for code in LSB_CODES[::2]]
    mid_key = ("group", MID_BAND, MID_FINE)

    # tuning table
    with (workdir / "tuning.csv").open("w") as table:
        table.write("band,fine,f_mhz\n")
        for band, fine in sweep:
            table.write(f"{band},{fine},{freq[(band, fine)] / 1e6:.4f}\n")
        for fine in LSB_CODES:
            if fine not in (0, FINE_TOP):
                table.write(f"{MID_BAND},{fine},{group_freq[fine] / 1e6:.4f}\n")

    # figures
    print(f"ring bench, schematic, {len(points)} points, largest step 1/{STEPS_PER_CYCLE} of the "
          f"previous period ({min(steps):.0f} to {max(steps):.0f} time points a cycle seen), "
          f"{SKIP_CYCLES} cycles skipped in the sweep and {LSB_SKIP_CYCLES} in the LSB group, "
          f"{min(cycles)} to {max(cycles)} whole cycles read")
    if min(lsb_steps) <= 0:
        print("fine code not monotonic at the mid band: steps "
              + ", ".join(f"{value:.4f}%" for value in lsb_steps))
    print(f"fmin_mhz = {min(f_lo) / 1e6:.2f}")
    print(f"fmax_mhz = {max(f_hi) / 1e6:.2f}")
    print(f"overlap_pct = {worst:.3f}")
    for band, value in enumerate(overlaps):
        print(f"overlap_b{band:02d}_pct = {value:.3f}")
    for band in range(BANDS):
        print(f"f_lo_b{band:02d}_mhz = {f_lo[band] / 1e6:.2f}")
        print(f"f_hi_b{band:02d}_mhz = {f_hi[band] / 1e6:.2f}")
    print(f"f_mid_mhz = {freq[mid_key] / 1e6:.2f}")
    print(f"fine_lsb_pct = {max(lsb_steps):.4f}")
    print(f"ring_power_mw = {power[mid_key] * 1e3:.3f}")


if __name__ == "__main__":
    main()
