#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py  logic bench and cosimulation build of sokil_ctrl
# ------------------------------------------------------------------------------

import argparse
import ast
import os
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[1]
RTL   = ROOT / "rtl"
TESTS = ROOT / "tests" / "logic"
TOP   = "sokil_ctrl"

RTL_FILES = [RTL / f"{name}.sv" for name in (
    "sokil_sync", "sokil_divclk", "sokil_ftl", "sokil_search", "sokil_lock", "sokil_regs",
    "sokil_ctrl")]
RANDOM_SYNC = TESTS / "sokil_sync_random.sv"
RESET_TB    = TESTS / "reset_tb.sv"

# cocotb module and the build it runs on
SUITES = [
    ("ctrl_cases", "rtl_sync"),
    ("gear_cases", "rtl_sync"),
    ("sync_cases", "random_sync"),
]


class LogicError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicError(f"{name} is not on PATH")
    return path


def quiet_run(command, log, cwd=None, env=None):
    """Run a command with its output in log; return the output text."""
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd, env=env)
    text = result.stdout + result.stderr
    Path(log).write_text(" ".join(str(part) for part in command) + "\n" + text)
    return result.returncode, text


# ------------------------------------------------------------------------------
# cocotb suites
# ------------------------------------------------------------------------------

def declared_tests(module):
    """Names of the cocotb tests in a case module, read from its source."""
    tree = ast.parse((TESTS / f"{module}.py").read_text())
    names = []
    for node in tree.body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if isinstance(target, ast.Attribute) and target.attr == "test":
                    names.append(node.name)
    return names


def run_suite(work, module, build, testcase=None):
    """Run one cocotb module; return {test: passed} for every declared test."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from error
    tool("iverilog")
    tool("vvp")

    sources = list(RTL_FILES)
    if build == "random_sync":
        sources = [path for path in sources if path.name != "sokil_sync.sv"] + [RANDOM_SYNC]
    for path in sources:
        if not path.is_file():
            raise LogicError(f"missing source {path}")

    build_dir = Path(work) / build
    build_dir.mkdir(parents=True, exist_ok=True)
    results = build_dir / f"{module}.xml"
    if results.exists():
        results.unlink()

    runner = get_runner("icarus")
    try:
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build_dir,
                     timescale=("1ns", "1ps"), always=True, log_file=build_dir / "build.log")
    except (SystemExit, RuntimeError, subprocess.CalledProcessError) as error:
        raise LogicError(f"Icarus build failed, see {build_dir / 'build.log'}") from error

    # the runner hands its own sys.path to the simulator's Python
    for folder in (str(TESTS), str(ROOT)):
        if folder not in sys.path:
            sys.path.insert(0, folder)
    try:
        runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build_dir,
                    test_dir=build_dir, results_xml=str(results), testcase=testcase,
                    seed=1, extra_env={"PYTHONHASHSEED": "0"},
                    log_file=build_dir / f"{module}.log")
    except (SystemExit, RuntimeError):
        # the simulator stopped early; what it wrote is still read below
        pass
    if not results.is_file():
        raise LogicError(f"cocotb wrote no results, see {build_dir / f'{module}.log'}")

    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        outcome[case.get("name")] = not failed
    wanted = declared_tests(module) if testcase is None else [testcase]
    if not wanted:
        raise LogicError(f"{module} declares no tests")
    # a test that never reported did not pass
    return {name: outcome.get(name, False) for name in wanted}


# ------------------------------------------------------------------------------
# Reset test and lint
# ------------------------------------------------------------------------------

RESET_LINE = re.compile(r"^reset unknown outputs: (\d+)$", re.MULTILINE)


def reset_unknowns(work):
    iverilog, vvp = tool("iverilog"), tool("vvp")
    binary = Path(work) / "reset_tb.vvp"
    code, text = quiet_run([iverilog, "-g2012", "-s", "reset_tb", "-o", binary,
                            *RTL_FILES, RESET_TB], Path(work) / "reset_build.log")
    if code != 0 or text.strip():
        raise LogicError(f"reset bench does not compile cleanly:\n{text}")
    code, text = quiet_run([vvp, "-n", binary], Path(work) / "reset_run.log")
    match = RESET_LINE.search(text)
    if code != 0 or match is None:
        raise LogicError(f"reset bench gave no count:\n{text}")
    return int(match.group(1))


def lint_warnings(work):
    verilator = tool("verilator")
    code, text = quiet_run([verilator, "--lint-only", "-Wall", "-Wno-fatal",
                            "--top-module", TOP, *RTL_FILES], Path(work) / "lint.log")
    if code != 0 or "%Error" in text:
        raise LogicError(f"Verilator lint failed:\n{text}")
    return sum(1 for line in text.splitlines() if line.startswith("%Warning"))


# ------------------------------------------------------------------------------
# Cosimulation build
# ------------------------------------------------------------------------------

COSIM_WRAPPER = "sokil_ctrl_cosim"
RESET_WTRIM   = 4                    # reset values of the registers, sokil_regs.sv
RESET_WINDOW  = 64
COSIM_TRACE   = "ctrl_trace.txt"
COSIM_HEADER  = ("# cycle time_ns early_a late_a early_b late_b level band fine inj_en wake "
                 "state lock lol rail cal_fail")

# d_cosim port order, vectors highest bit first
COSIM_INPUTS  = ["ref_clk", "rst_n", "div_clk", "early_a", "late_a", "early_b", "late_b",
                 "level", "standby"]
COSIM_OUTPUTS = (["en_bias", "wake", "en_div", "inj_en"]
                 + [f"wtrim{bit}" for bit in (2, 1, 0)]
                 + [f"band{bit}" for bit in (4, 3, 2, 1, 0)]
                 + [f"fine{bit}" for bit in (5, 4, 3, 2, 1, 0)]
                 + ["lock", "lol"])

FTL_TRACE     = "ftl_trace.txt"
FTL_HEADER    = "# cycle acc sd_error"

# The FTL's integrator and sigma-delta error, read through the hierarchy at
# each falling edge of ref_clk, before the edge that takes the last decision.
FTL_TEMPLATE = """
    integer ftl_trace;
    initial begin
        ftl_trace = $fopen("{trace}", "w");
        $fdisplay(ftl_trace, "{header}");
        $fflush(ftl_trace);
    end

    always @(negedge ref_clk)
        if (rst_n) begin
            $fdisplay(ftl_trace, "%0d %0d %0d", cycle, ctrl.ftl.acc, ctrl.ftl.sd_error);
            $fflush(ftl_trace);
        end
"""

# The wrapper is bench code. Its APB master writes the preset, two cycles a
# register, restarts the sequencer from it before the default bias wait
# ends, and then keeps STATUS on prdata for the trace
# (the state column reads 0 until then). The trace is written at each
# falling edge of ref_clk.
COSIM_TEMPLATE = """\
`timescale 1ns / 1ps

module {wrapper} (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       early_a,
    input  logic       late_a,
    input  logic       early_b,
    input  logic       late_b,
    input  logic       level,
    input  logic       standby,
    output logic       en_bias,
    output logic       wake,
    output logic       en_div,
    output logic       inj_en,
    output logic [2:0] wtrim,
    output logic [4:0] band,
    output logic [5:0] fine,
    output logic       lock,
    output logic       lol
);

    localparam int WRITES = {writes};

    logic       psel, penable, pwrite;
    logic [3:0] paddr;
    logic [7:0] pwdata;
    logic [7:0] prdata;
    logic [11:0] script [WRITES];
    integer     index;
    integer     trace;
    integer     cycle;

    sokil_ctrl ctrl (.*);

    initial begin
{script}        cycle = 0;
        trace = $fopen("{trace}", "w");
        if (trace == 0) begin
            $display("cannot open {trace}");
            $finish;
        end
        $fdisplay(trace, "{header}");
        $fflush(trace);
    end

    // two cycles a write, setup then access, then STATUS on prdata
    always @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            index   <= 0;
            psel    <= 1'b0;
            penable <= 1'b0;
            pwrite  <= 1'b0;
            paddr   <= 4'h1;
            pwdata  <= 8'h00;
        end else if (psel && !penable && pwrite) begin
            penable <= 1'b1;
        end else if (index < WRITES) begin
            psel    <= 1'b1;
            penable <= 1'b0;
            pwrite  <= 1'b1;
            paddr   <= script[index][11:8];
            pwdata  <= script[index][7:0];
            index   <= index + 1;
        end else begin
            psel    <= 1'b1;
            penable <= 1'b0;
            pwrite  <= 1'b0;
            paddr   <= 4'h1;
        end
    end

    always @(posedge ref_clk)
        if (rst_n)
            cycle = cycle + 1;

    always @(negedge ref_clk)
        if (rst_n) begin
            $fdisplay(trace, "%0d %0.3f %b %b %b %b %b %0d %0d %b %b %0d %b %b %b %b",
                      cycle, $realtime, early_a, late_a, early_b, late_b, level, band, fine,
                      inj_en, wake, prdata[7:4], lock, lol, prdata[2], prdata[3]);
            $fflush(trace);
        end
{extra_body}
endmodule
"""


def compile_cosim(run_dir, band, fine, track=True, wtrim=4, window=64, bias_wait=1,
                  name="sokil_ctrl", ftl_trace=False):
    """Compile sokil_ctrl with a wrapper that presets it through its registers.

    Returns run_dir/name.vvp. The wrapper has the ports COSIM_INPUTS and
    COSIM_OUTPUTS, and logs one line a reference cycle to COSIM_TRACE, and
    with ftl_trace the FTL integrator to FTL_TRACE."""
    checks = [(0 <= int(band) < 32, "band"), (0 <= int(fine) < 64, "fine"),
              (0 <= int(wtrim) < 8, "wtrim"), (24 <= int(window) < 256, "window"),
              (0 <= int(bias_wait) < 256, "bias_wait")]
    for ok, field in checks:
        if not ok:
            raise LogicError(f"{field} is out of range")
    iverilog = tool("iverilog")
    for path in RTL_FILES:
        if not path.is_file():
            raise LogicError(f"missing RTL file {path}")

    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    trace = run_dir / COSIM_TRACE
    if trace.exists():
        trace.unlink()
    control = 0x01 | 0x04 | 0x80 | (0x08 if track else 0)
    wrapper = run_dir / f"{COSIM_WRAPPER}.sv"
    extra_body = ""
    if ftl_trace:
        ftl_path = run_dir / FTL_TRACE
        if ftl_path.exists():
            ftl_path.unlink()
        extra_body = FTL_TEMPLATE.format(trace=ftl_path, header=FTL_HEADER)
    # Registers left at their reset value are not written, so the preset
    # takes as few reference cycles as it can. The bias wait is written after
    # the restart: written before it, a short wait would let the default
    # sequence start the ring.
    writes = [(0x8, int(band)), (0x9, int(fine))]
    writes += [(0x4, int(wtrim))] if int(wtrim) != RESET_WTRIM else []
    writes += [(0x5, int(window))] if int(window) != RESET_WINDOW else []
    writes += [(0x0, control), (0x6, int(bias_wait))]
    script = "".join(f"        script[{index}] = {{4'h{address:x}, 8'h{value:02x}}};\n"
                     for index, (address, value) in enumerate(writes))
    wrapper.write_text(COSIM_TEMPLATE.format(
        wrapper=COSIM_WRAPPER, writes=len(writes), script=script, trace=trace,
        header=COSIM_HEADER, extra_body=extra_body))

    vvp = run_dir / f"{name}.vvp"
    if vvp.exists():
        vvp.unlink()
    code, text = quiet_run([iverilog, "-g2012", "-s", COSIM_WRAPPER, "-o", vvp,
                            *RTL_FILES, wrapper],
                           run_dir / f"{name}.compile.log")
    # any message from iverilog is a failure, warnings included
    if code != 0 or text.strip() or not vvp.is_file():
        raise LogicError(f"iverilog failed (exit {code}):\n{text}")
    return vvp


TRACE_LINE = re.compile(r"^(\d+) (\d+\.\d{3})" + r" ([01])" * 5 + r" (\d+) (\d+) ([01]) ([01])"
                        r" (\d+)" + r" ([01])" * 4 + r"$")
TRACE_COLUMNS = COSIM_HEADER[2:].split()


FTL_LINE = re.compile(r"^(\d+) (\d+) (\d+)$")


def read_ftl_trace(run_dir):
    """The FTL trace as a dict of lists, keyed by cycle, acc and sd_error."""
    path = Path(run_dir) / FTL_TRACE
    if not path.is_file():
        raise LogicError(f"missing trace {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != FTL_HEADER:
        raise LogicError(f"{path} does not start with its header")
    columns = {"cycle": [], "acc": [], "sd_error": []}
    for number, line in enumerate(lines[1:], start=2):
        match = FTL_LINE.match(line)
        if match is None:
            raise LogicError(f"{path}:{number}: unparsed line {line!r}")
        for name, value in zip(columns, match.groups()):
            columns[name].append(int(value))
    if not columns["cycle"]:
        raise LogicError(f"{path} holds no cycles")
    return columns


def read_cosim_trace(run_dir):
    """The wrapper's trace as a dict of lists, one entry a reference cycle."""
    path = Path(run_dir) / COSIM_TRACE
    if not path.is_file():
        raise LogicError(f"missing trace {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0] != COSIM_HEADER:
        raise LogicError(f"{path} does not start with its header")
    columns = {name: [] for name in TRACE_COLUMNS}
    for number, line in enumerate(lines[1:], start=2):
        match = TRACE_LINE.match(line)
        if match is None:
            raise LogicError(f"{path}:{number}: unparsed line {line!r}")
        for name, value in zip(TRACE_COLUMNS, match.groups()):
            columns[name].append(float(value) if name == "time_ns" else int(value))
    if not columns["cycle"]:
        raise LogicError(f"{path} holds no cycles")
    if any(b - a != 1 for a, b in zip(columns["cycle"], columns["cycle"][1:])):
        raise LogicError(f"{path}: cycles are not consecutive")
    return columns


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="work folder (default $SIGNOFF_DIR or build/rtl/logic)")
    parser.add_argument("--test", help="run one cocotb test by name")
    args = parser.parse_args()

    work = Path(args.out or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rtl" / "logic")
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        outcome = {}
        for module, build in SUITES:
            if args.test and args.test not in declared_tests(module):
                continue
            outcome.update(run_suite(work, module, build, testcase=args.test))
        if not outcome:
            raise LogicError(f"no test named {args.test}")
        unknown = reset_unknowns(work)
        warnings = lint_warnings(work)
    except (LogicError, OSError, ElementTree.ParseError, SyntaxError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    failures = [name for name, passed in outcome.items() if not passed]
    summary = [f"{name} {'pass' if passed else 'FAIL'}" for name, passed in outcome.items()]
    (work / "tests.txt").write_text("\n".join(summary) + "\n")

    print(f"tests = {len(outcome)}")
    print(f"failures = {len(failures)}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"lint_warnings = {warnings}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
