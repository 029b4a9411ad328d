#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# core.py  free-running spacing of the ring core's eight nodes
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import spice                 # noqa: E402
from benches.measure import crossings, read_wrdata  # noqa: E402

RING_CURRENT = 1.9e-3                     # about mid-range of the DAC at band 16, six stages on vring
BAND = 16
NODE_LOAD = 8e-15                         # outbuf input and wire on every node
SKIP_CYCLES = 6
MEASURE_CYCLES = 16
STEPS_PER_CYCLE = 200                     # ps timing is read
PERIOD_GUESS = 1.4e-9
SOURCE_OHM = 1e3


def deck(env, path, waves):
    vdd = env["vdd"]
    nodes = " ".join(f"ph{k}" for k in range(8))
    bands = " ".join(f"band{k}" for k in range(5))
    lines = [
        "* ring core alone, free-running, injection and stop gates off",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        f"iring vdd vring {RING_CURRENT:g}",
        "cvring vring vss 20f",
        "",
        "* gates held off through a driver resistance",
        f"vinjp injp_src vss 0",
        f"rinjp injp_src inj_p {SOURCE_OHM:g}",
        f"vinjn injn_src vss {vdd}",
        f"rinjn injn_src inj_n {SOURCE_OHM:g}",
        f"vrun run_src vss pwl(0 0 200p 0 250p {vdd})",
        f"rrun run_src run {SOURCE_OHM:g}",
    ]
    for bit in range(5):
        level = vdd if BAND >> bit & 1 else 0
        lines += [f"vband{bit} band{bit}_src vss {level}",
                  f"rband{bit} band{bit}_src band{bit} {SOURCE_OHM:g}"]
    lines += [f"cload{k} ph{k} vss {NODE_LOAD:g}" for k in range(8)]
    lines += [f"cload_{node} {node} vss {NODE_LOAD:g}" for node in ("sh0", "sh4", "sh1", "sh5")]
    tstop = (SKIP_CYCLES + MEASURE_CYCLES + 4) * PERIOD_GUESS
    step = PERIOD_GUESS / STEPS_PER_CYCLE
    saves = " ".join(f"v(ph{k})" for k in range(8))
    lines += [
        "",
        f"xcore {nodes} sh0 sh4 sh1 sh5 inj_p inj_n {bands} run vring vdd vss ring_core",
        "",
        ".control",
        "set num_threads=1",
        "option method=trap",
        f"save {saves}",
        f"tran {step:.4g} {tstop:.4g} 0 {step:.4g}",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        f"wrdata {waves} {saves}",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return tstop


def spacing(data, vdd):
    """Worst mean rising-edge spacing minus T/8 over the eight adjacent pairs."""
    t = data["time"]
    level = vdd / 2
    edges = [crossings(t, data[f"v(ph{k})"], level) for k in range(8)]
    first = edges[0][SKIP_CYCLES:]
    if first.size < MEASURE_CYCLES + 1:
        raise spice.SpiceError(f"only {first.size} cycles of ph0 after the skipped start")
    cycles = first[: MEASURE_CYCLES + 1]
    period = float(np.mean(np.diff(cycles)))
    starts = cycles[:-1]
    worst = 0.0
    for k in range(8):
        this = edges[k]
        after = edges[(k + 1) % 8]
        gaps = []
        for start in starts:
            a = this[(this >= start - period / 16)][:1]
            if a.size == 0:
                raise spice.SpiceError(f"ph{k} has no edge after {start:.4g} s")
            b = after[after > a[0]][:1]
            if b.size == 0:
                raise spice.SpiceError(f"ph{(k + 1) % 8} has no edge after ph{k}")
            gaps.append(b[0] - a[0])
        error = float(np.mean(gaps)) - period / 8
        if abs(error) > abs(worst):
            worst = error
    return worst, period


def main():
    env = {
        "header": Path(spice.setting("SIGNOFF_HEADER")).resolve(),
        "netlist": Path(spice.setting("SIGNOFF_NETLIST")).resolve(),
        "vdd": float(spice.setting("SIGNOFF_VDD")),
    }
    work = Path(spice.setting("SIGNOFF_DIR")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    path = work / "core.sp"
    waves = work / "core.txt"
    tstop = deck(env, path, waves.name)
    cpu = spice.run(path, tstop=tstop, record=waves)
    worst, period = spacing(read_wrdata(waves), env["vdd"])
    print(f"frequency_mhz = {1e-6 / period:.2f}")
    print(f"spacing_ps = {abs(worst) * 1e12:.3f}")
    print(f"spacing_signed_ps = {worst * 1e12:.3f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SpiceError, ValueError, OSError) as error:
        print(f"core bench failed: {error}", file=sys.stderr)
        sys.exit(1)
