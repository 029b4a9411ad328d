# -----------------------------------------------------------------------------
# cosim.py  d_cosim hookup of the loop logic
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RTL_FILES = [ROOT / "rtl" / "sokil_ftl.sv", ROOT / "rtl" / "sokil_loop_ctrl.sv"]
SC_HD_SPICE = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

WRAPPER = "sokil_loop_cosim"
TRACE_NAME = "ftl_trace.txt"
TRACE_HEADER = "# cycle time_ns samp fine tracking rail"
FINE_BITS = 6


class CosimError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Bench wrapper
# -----------------------------------------------------------------------------

# The wrapper is bench code only. It logs once a cycle at the falling edge of
# ref_clk, where fine is the code in force for that cycle and samp holds the
# decision of the injection at its start.
WRAPPER_TEMPLATE = """\
`timescale 1ns / 1ps

module {wrapper} (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       samp,
    output logic [5:0] fine,
    output logic       tracking,
    output logic       rail
);

    integer trace;
    integer cycle;

    sokil_loop_ctrl #(
        .PRESET_FINE (6'd{preset_fine}),
        .FRAC_BITS   ({frac_bits}),
        .HOLD_CYCLES ({hold_cycles})
    ) loop_ctrl (
        .ref_clk  (ref_clk),
        .rst_n    (rst_n),
        .samp     (samp),
        .fine     (fine),
        .tracking (tracking),
        .rail     (rail)
    );

    initial begin
        cycle = 0;
        trace = $fopen("{trace}", "w");
        if (trace == 0) begin
            $display("cannot open {trace}");
            $finish;
        end
        $fdisplay(trace, "{header}");
        $fflush(trace);
    end

    always @(posedge ref_clk)
        if (rst_n)
            cycle = cycle + 1;

    always @(negedge ref_clk)
        if (rst_n) begin
            $fdisplay(trace, "%0d %0.3f %b %0d %b %b",
                      cycle, $realtime, samp, fine, tracking, rail);
            $fflush(trace);
        end

endmodule
"""


def compile_rtl(run_dir, preset_fine=32, frac_bits=4, hold_cycles=2, name="sokil_loop"):
    """Compile the loop logic and its logging wrapper into run_dir/name.vvp."""
    if not 0 <= int(preset_fine) < 2 ** FINE_BITS:
        raise CosimError(f"preset_fine {preset_fine} is outside 0..63")
    if int(frac_bits) < 2 or int(hold_cycles) < 1:
        raise CosimError("frac_bits must be at least 2 and hold_cycles at least 1")
    iverilog = shutil.which("iverilog")
    if iverilog is None:
        raise CosimError("iverilog is not on PATH")
    for path in RTL_FILES:
        if not path.is_file():
            raise CosimError(f"missing RTL file {path}")

    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    trace = run_dir / TRACE_NAME
    if trace.exists():
        trace.unlink()

    wrapper = run_dir / f"{WRAPPER}.sv"
    wrapper.write_text(WRAPPER_TEMPLATE.format(
        wrapper=WRAPPER, preset_fine=int(preset_fine), frac_bits=int(frac_bits),
        hold_cycles=int(hold_cycles), trace=trace, header=TRACE_HEADER))

    vvp = run_dir / f"{name}.vvp"
    if vvp.exists():
        vvp.unlink()
    command = [iverilog, "-g2012", "-s", WRAPPER, "-o", str(vvp),
               *[str(path) for path in RTL_FILES], str(wrapper)]
    result = subprocess.run(command, capture_output=True, text=True)
    log = (result.stdout + result.stderr).strip()
    (run_dir / f"{name}.compile.log").write_text(" ".join(command) + "\n" + log + "\n")

    # Any message from iverilog is treated as a failure, warnings included.
    if result.returncode != 0 or log or not vvp.is_file():
        raise CosimError(f"iverilog failed (exit {result.returncode}):\n{log}")
    return vvp


# -----------------------------------------------------------------------------
# Netlist for the deck
# -----------------------------------------------------------------------------

def netlist(vvp, vdd, ref_clk="ref_clk", rst_n="rst_n", samp="samp",
            fine="fine", prefix="ftl",
            t_edge=50e-12, delay=10e-12, driver_ohm=1e3):
    """Return the d_cosim instance, its bridges and the fine-code drivers.

    ngspice folds the netlist to lower case, file names in sim_args too, so
    the compiled logic is named relative to the deck, which must sit beside
    it and be run from its folder.

    The analog fine nodes are named fine0 to fine5 by default, each driven
    through driver_ohm.
    rst_n must fall after time zero, because Icarus never sees a reset that is
    already low at the start as an edge.
    """
    vvp = Path(vvp).resolve()
    if not vvp.is_file():
        raise CosimError(f"missing compiled logic {vvp}")
    if not 1.0 < float(vdd) < 2.5:
        raise CosimError(f"vdd {vdd} is not a 1.8 V class supply")
    if t_edge <= 0 or delay <= 0:
        raise CosimError("bridge edges and delays must be positive")

    half = float(vdd) / 2
    digital_in = [f"{prefix}_{name}_d" for name in ("ref_clk", "rst_n", "samp")]
    # d_cosim maps a vector port highest bit first
    digital_fine = [f"{prefix}_fine{bit}_d" for bit in reversed(range(FINE_BITS))]
    digital_flags = [f"{prefix}_tracking_d", f"{prefix}_rail_d"]
    driven = [f"{prefix}_fine{bit}_a" for bit in range(FINE_BITS)]

    lines = [
        "* " + "-" * 77,
        f"* {prefix} loop logic through d_cosim",
        "* " + "-" * 77,
        "",
        f".model {prefix}_adc adc_bridge in_low={half:g} in_high={half:g}"
        f" rise_delay={delay:g} fall_delay={delay:g}",
        f".model {prefix}_dac dac_bridge out_low=0 out_high={float(vdd):g}"
        f" out_undef={half:g} t_rise={t_edge:g} t_fall={t_edge:g}",
        f'.model {prefix}_logic d_cosim simulation="ivlng" sim_args=["{vvp.name}"]'
        f" delay={delay:g}",
        "",
        f"a{prefix}_in [{ref_clk} {rst_n} {samp}] [{' '.join(digital_in)}] {prefix}_adc",
        f"a{prefix}_logic [{' '.join(digital_in)}]"
        f" [{' '.join(digital_fine + digital_flags)}] {prefix}_logic",
        f"a{prefix}_out [{' '.join(reversed(digital_fine))}] [{' '.join(driven)}]"
        f" {prefix}_dac",
        "",
    ]
    # The bridge's edges pass through the output resistance of a small gate,
    # which costs far less simulation time than a transistor buffer a bit.
    for bit in range(FINE_BITS):
        lines.append(f"r{prefix}_drv{bit} {driven[bit]} {fine}{bit} {driver_ohm:g}")
    lines.append("")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Code trajectory
# -----------------------------------------------------------------------------

TRACE_LINE = re.compile(r"^(\d+) (\d+\.\d{3}) ([01]) (\d+) ([01]) ([01])$")


def read_trace(run_dir):
    """Return the logged trajectory as a dict of NumPy arrays, one row a cycle."""
    path = Path(run_dir) / TRACE_NAME
    if not path.is_file():
        raise CosimError(f"missing trace {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != TRACE_HEADER:
        raise CosimError(f"{path} does not start with its header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        match = TRACE_LINE.match(line)
        if match is None:
            raise CosimError(f"{path}:{number}: unparsed line {line!r}")
        rows.append([float(value) for value in match.groups()])
    if not rows:
        raise CosimError(f"{path} holds no cycles")

    table = np.array(rows)
    cycle = table[:, 0].astype(int)
    if np.any(np.diff(cycle) != 1):
        raise CosimError(f"{path}: cycles are not consecutive")
    fine = table[:, 3].astype(int)
    if np.any(fine >= 2 ** FINE_BITS):
        raise CosimError(f"{path}: fine code out of range")
    return {
        "cycle": cycle,
        "time": table[:, 1] * 1e-9,
        "samp": table[:, 2].astype(int),
        "fine": fine,
        "tracking": table[:, 4].astype(int),
        "rail": table[:, 5].astype(int),
    }
