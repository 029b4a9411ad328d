# ------------------------------------------------------------------------------
# test_settling.py  settling run: ring model trace, counts, relock, step error
# ------------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from benches import logic, settling, spice
from benches.measure import crossings, read_wrdata
from model.sokil_model import Params

T_REF = 10e-9
T_OUT = T_REF / 8
HEADER = "# centre_ps error_ps pull_ps band fine acc sd late\n"


def record(rows):
    return HEADER + "".join(f"{c:.4f} {e:.4f} {g:.4f} 4 36 576 8 0\n" for c, e, g in rows)


def pulses(e_ps, g_ps=None, spacing=T_REF, start=100e-9):
    e = np.asarray(e_ps, dtype=float) * 1e-12
    g = np.zeros_like(e) if g_ps is None else np.asarray(g_ps, dtype=float) * 1e-12
    return {"centre": start + spacing * np.arange(e.size), "e": e, "g": g,
            "band": np.full(e.size, 4), "fine": np.full(e.size, 36),
            "acc": np.full(e.size, 576), "sd": np.zeros(e.size, int),
            "late": np.zeros(e.size, int)}


# ------------------------------------------------------------------------------
# Trace
# ------------------------------------------------------------------------------

def test_trace_reads_back_in_seconds(tmp_path):
    (tmp_path / settling.DCO_TRACE).write_text(record([(1000.0, -12.5, -6.0), (11000.0, 3.0, 1.5)]))
    trace = settling.read_dco_trace(tmp_path)
    assert trace["centre"] == pytest.approx([1e-9, 11e-9])
    assert trace["e"] == pytest.approx([-12.5e-12, 3e-12])
    assert list(trace["fine"]) == [36, 36]


@pytest.mark.parametrize("text", ["", "0.0 1.0 2.0 4 36 576 8 0\n",
                                  HEADER + "1000.0 abc 2.0 4 36 576 8 0\n", HEADER])
def test_garbled_or_empty_trace_fails(tmp_path, text):
    (tmp_path / settling.DCO_TRACE).write_text(text)
    with pytest.raises(ValueError):
        settling.read_dco_trace(tmp_path)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(ValueError):
        settling.read_dco_trace(tmp_path)


# ------------------------------------------------------------------------------
# Counts and relock
# ------------------------------------------------------------------------------

def flat_params():
    params = Params.nominal(100e6)
    return params.replace(band_hz=[800e6 / params.fine_rel[36]] * 32)


def test_eight_cycles_a_pulse_read_sixteen_halves():
    params = flat_params()
    assert list(settling.half_counts(pulses([10, 5, 2]), params)) == [16, 16]


def test_a_slip_reads_in_the_count():
    params = flat_params()
    slipped = pulses([0, 0, 0])
    slipped["centre"][2] += T_OUT / 2
    assert list(settling.half_counts(slipped, params)) == [16, 17]


def test_relock_counts_to_the_start_of_the_held_stretch():
    deassert = 100e-9 - 0.4 * T_REF
    # ring stopped for three cycles, then errors that fall within the limit
    trace = pulses([200, 80, 30, 10, 5, 3, 2, 1, 1, 1, 1, 1, 1, 1], start=100e-9 + 3 * T_REF)
    count, initial = settling.relock(trace, T_REF, T_OUT, deassert,
                                     deassert + 17 * T_REF, 100e-9 + 3.5 * T_REF)
    assert count == 6
    assert initial == pytest.approx(80e-12 / T_OUT * 360)


def test_relock_none_without_a_held_stretch():
    trace = pulses([200, 80, 60, 50, 40, 30, 40, 30, 40, 30])
    count, _ = settling.relock(trace, T_REF, T_OUT, 95e-9, 195e-9, 96e-9)
    assert count is None


# ------------------------------------------------------------------------------
# Trajectory error
# ------------------------------------------------------------------------------

def test_trajectory_error_scales_by_the_run_excursion():
    run = np.array([0.0, 10.0, 20.0, 20.0])
    model = run + np.array([0.0, 2.0, -2.0, 2.0])
    assert settling.trajectory_error_pct(model, run) == pytest.approx(np.sqrt(3.0) / 20 * 100)


def test_trajectory_error_is_not_symmetric_in_its_arguments():
    run = np.array([0.0, 10.0, 20.0])
    model = np.array([0.0, 20.0, 40.0])
    assert settling.trajectory_error_pct(model, run) == pytest.approx(
        np.sqrt((100 + 400) / 3) / 20 * 100)
    assert settling.trajectory_error_pct(run, model) == pytest.approx(
        np.sqrt((100 + 400) / 3) / 40 * 100)


@pytest.mark.parametrize("model, run", [([1.0, 2.0], [1.0, 1.0]), ([1.0], [1.0]),
                                        ([1.0, 2.0, 3.0], [1.0, 2.0])])
def test_trajectory_error_refuses_flat_short_or_unequal(model, run):
    with pytest.raises(ValueError):
        settling.trajectory_error_pct(model, run)


# ------------------------------------------------------------------------------
# Crossing locators
# ------------------------------------------------------------------------------

EDGE_DECK = """\
* bridge crossing of a fast edge
vsupply vdd 0 1.8
vground vss 0 0
vstep src vss pwl(0 0 1n 0 1.03n 1.8 3n 1.8 3.03n 0)
rdrive src inj_p 1k
cload inj_p vss 100f
{locators}
.control
set num_threads=1
option method=trap
tran 25p 4n 0 100p
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata edge.txt v(inj_p)
quit
.endc
.end
"""


def crossing_lateness(tmp_path, locators):
    """Time from each mid-supply crossing of the edge to the first time
    point past it, from an ngspice run."""
    (tmp_path / "edge.sp").write_text(EDGE_DECK.format(locators="\n".join(locators)))
    run = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    assert spice.log_problem(run.stdout + run.stderr, "* bridge crossing of a fast edge") is None
    data = read_wrdata(tmp_path / "edge.txt")
    time, value = data["time"], data["v(inj_p)"]
    above = value >= 0.9
    after = np.flatnonzero(above[1:] != above[:-1]) + 1
    crossing = crossings(time, value, 0.9)
    crossing = np.sort(np.concatenate([crossing, crossings(time, value, 0.9, rising=False)]))
    assert after.size == crossing.size == 2
    return time[after] - crossing


def test_locators_put_a_time_point_on_each_crossing(tmp_path):
    bare = crossing_lateness(tmp_path, [])
    located = crossing_lateness(tmp_path, settling.locators(1.8, nodes=["inj_p"]))
    assert bare.max() > 10e-12
    assert located.max() < 0.5e-12


def test_locators_ladder_within_the_supply():
    lines = settling.locators(1.71)
    thresholds = [float(line.split("vt=")[1].split()[0]) for line in lines
                  if line.startswith(".model locate_") and "fine" not in line]
    assert len(thresholds) == len(settling.LADDER)
    assert all(0 < value < 1.71 for value in thresholds)
    assert any("v = 10 * (v(inj_p) - 0.855)" in line for line in lines)
    for node in settling.LOCATED:
        assert sum(f" {node} vss locate_" in line for line in lines) == len(settling.LADDER)


# ------------------------------------------------------------------------------
# Ring model in Icarus
# ------------------------------------------------------------------------------

TESTBENCH = """\
`timescale 1ps/1fs
module tb;
  logic run = 0, inj_p = 0, en_div = 1, ref_clk = 0;
  logic [4:0] band = 0; logic [5:0] fine = 0;
  wire ph0, ph4, ph1, ph5, sh1, sh5, div_clk;
  sokil_dco #(.out_lag_ps(200.0), .in_lag_ps(1.0), .neutral_ps(0.0), .release_ps(200.0),
              .beta_late(0.5), .beta_early(0.5), .taper(6.0)) dut (.*);
  real c;
  always @(dut.injected)
    $display("PULSE %0.3f %0.3f %0.3f %0d", dut.centre_ps, dut.error_ps, dut.pull_ps,
             dut.late_edges);
  always @(posedge sh1) $display("SH1 %0.3f", $realtime + 200.0);
  always @(posedge ph1) $display("PH1 %0.3f", $realtime + 200.0);
  initial begin
    #1000 run = 1;
    for (int k = 1; k <= 6; k++) begin
      c = 1000 + k * 10000.0 + ((k >= 3) ? 60.0 : 0.0) + ((k >= 4) ? -200.0 : 0.0);
      #(c - 550 + 1 - $realtime) ref_clk = 1;
      #(550 - 75) if (k != 5) inj_p = 1;
      #150 inj_p = 0;
      #3000 ref_clk = 0;
    end
    #5000 $finish;
  end
endmodule
"""


def test_ring_model_pulls_by_the_model_correction(tmp_path):
    """800 MHz ring, pulses 10 ns apart: on time, 60 ps late, 200 ps early,
    one missing. The first pull is 0.5 e (1 - (e / T/4)^6) of the release's
    error, the shadow shows the unmoved edge, and no stage-1 edge is late."""
    (tmp_path / settling.DCO_TABLE).write_text(
        "".join(f"band_hz[{b}] = 8.0e8;\n" for b in range(32))
        + "".join(f"fine_rel[{f}] = 1.0;\n" for f in range(64)))
    (tmp_path / "tb.sv").write_text(TESTBENCH)
    subprocess.run(["iverilog", "-g2012", f"-I{tmp_path}", "-o", str(tmp_path / "tb"),
                    str(tmp_path / "tb.sv"), str(settling.DCO_SOURCE)], check=True)
    text = subprocess.run(["vvp", str(tmp_path / "tb")], check=True, capture_output=True,
                          text=True).stdout
    rows = [[float(value) for value in line.split()[1:]] for line in text.splitlines()
            if line.startswith("PULSE")]
    assert len(rows) == 5
    centre, error, pull, late = zip(*rows)
    # release at 999 ps plus 200 ps puts ph0 at 1199, so the first pulse sees +199 ps
    assert error[0] == pytest.approx(199.0, abs=0.01)
    assert pull[0] == pytest.approx(0.5 * 199 * (1 - (199 / 312.5) ** 6), abs=0.01)
    assert error[1] == pytest.approx(199.0 - pull[0], abs=0.01)
    # a pulse 60 ps late finds the ring 60 ps early
    assert error[2] == pytest.approx(error[1] - pull[1] - 60.0, abs=0.01)
    # 200 ps early pulse, predicted at the ref_clk edge, then corrected
    assert error[3] == pytest.approx(error[2] - pull[2] + 200.0, abs=0.01)
    assert max(late) == 0
    shadows = [float(line.split()[1]) for line in text.splitlines() if line.startswith("SH1")]
    rings = [float(line.split()[1]) for line in text.splitlines() if line.startswith("PH1")]
    moved = [s - r for s, r in zip(shadows, rings) if abs(s - r) > 0.01]
    assert any(abs(m - pull[3]) < 0.01 for m in moved)


def test_controller_compiles_with_the_ring_model(tmp_path):
    params = Params.nominal(100e6)
    blocks = {"band": 4, "tuning": [{"band": 4, "top_v": 1.3, "rise_s": 200e-12}],
              "injection": {"probe": {"release_lead_s": 150e-12}}}
    oscillator = settling.oscillator(tmp_path, params, blocks, 0.0)
    vvp = logic.compile_cosim(tmp_path, 4, 36, oscillator=oscillator)
    assert vvp.is_file()
    wrapper = (tmp_path / f"{logic.COSIM_WRAPPER}.sv").read_text()
    assert "input  logic       div_clk" not in wrapper
    assert "output logic       sh5" in wrapper
