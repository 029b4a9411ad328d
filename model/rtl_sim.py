# ------------------------------------------------------------------------------
# rtl_sim.py  cocotb runs of the logic against the model
# ------------------------------------------------------------------------------

import json
import os
import shutil
import sys
from pathlib import Path

from cocotb_tools.runner import get_results, get_runner

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"


class RtlError(RuntimeError):
    pass


TOOLS = {"icarus": ["iverilog", "vvp"], "verilator": ["verilator"]}


def run(toplevel, sources, test_module, build_dir, parameters=None, settings=None,
        simulator="icarus"):
    """Build and run one cocotb module; returns the tests run.

    settings is handed to the test module as JSON in SOKIL_MODEL_SETTINGS.
    Any failed test, a missing results file or a missing tool raises."""
    missing = [tool for tool in TOOLS[simulator] if shutil.which(tool) is None]
    if missing:
        raise RtlError(f"{', '.join(missing)} not on PATH")
    build_dir = Path(build_dir).resolve()
    build_dir.mkdir(parents=True, exist_ok=True)
    runner = get_runner(simulator)
    build_args = ["-Wno-fatal", "-Wno-lint", "-Wno-style"] if simulator == "verilator" else []
    runner.build(sources=[Path(source) for source in sources], hdl_toplevel=toplevel,
                 build_dir=build_dir, parameters=parameters or {}, always=True,
                 build_args=build_args, timescale=("1ns", "1ps"),
                 log_file=build_dir / "build.log")
    results = build_dir / "results.xml"
    if results.exists():
        results.unlink()
    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    environment = {"SOKIL_MODEL_SETTINGS": json.dumps(settings or {})}
    runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build_dir,
                test_dir=build_dir, extra_env=environment, results_xml=str(results),
                log_file=build_dir / "test.log")
    tests, failures = get_results(results)
    if tests == 0:
        raise RtlError(f"{test_module}: no test ran, see {build_dir / 'test.log'}")
    if failures:
        raise RtlError(f"{test_module}: {failures} of {tests} tests failed, see "
                       f"{build_dir / 'test.log'}")
    return tests


def settings():
    """The settings of the running cocotb module."""
    return json.loads(os.environ.get("SOKIL_MODEL_SETTINGS", "{}"))
