# ------------------------------------------------------------------------------
# settling.py  settling run of the loop with the behavioural ring
# ------------------------------------------------------------------------------
"""The loop's settling run: reference receiver, pulse generator, the two
phase buffers of tap1 and tap5 and the detector on transistors, the
controller and a behavioural ring with its DAC and div8 in one d_cosim
instance. The ring keeps its phase exactly in time, runs at the fitted
T(band, fine) and moves its edges by the fitted correction g(e) at each
pulse (benches/behavioural/sokil_dco.sv)."""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from benches import cosim, logic, measure
from model.ftl import Ftl
from model.sokil_model import RATIO, Plant, held_error

ROOT = Path(__file__).resolve().parents[1]
DCO_SOURCE = ROOT / "benches" / "behavioural" / "sokil_dco.sv"
DCO_TABLE = "sokil_dco_table.svh"
DCO_TRACE = "dco_trace.txt"

INPUTS       = ["ref_clk", "rst_n", "early_a", "late_a", "early_b", "late_b", "level",
                "standby", "inj_p", "run"]
RING_OUTPUTS = ["ph1", "ph5", "sh1", "sh5"]

STEPS        = 10                # largest time step, a ring cycle over this
LOGIC_DELAY  = 180e-12           # longer than the largest step at 600 MHz
INPUT_DELAY  = 1e-12             # adc_bridge, taken off inside the ring model
TRTOL        = 7
LOCATED      = ["inj_p", "ref_clk", "run"]
LADDER       = [0.1, 0.3, 0.7, 0.9]    # coarse thresholds, fractions of the supply
LOCATE_GAIN  = 10                # fine threshold, volts of control a volt of node
FRACTION     = 1 << Ftl().frac_bits    # integrator steps a fine LSB


# ------------------------------------------------------------------------------
# Behavioural ring
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Oscillator:
    """The ring model's ports, instance and sources for logic.compile_cosim."""
    ports: str
    body: str
    sources: list
    include_dir: Path


def ring_shape(blocks):
    """Swing and full-swing ramp of the stage-1 nodes at the fitted band."""
    own = [point for point in blocks["tuning"] if point["band"] == blocks["band"]]
    swing = float(np.mean([point["top_v"] for point in own]))
    rise = float(np.mean([point["rise_s"] for point in own]))
    if not (math.isfinite(swing) and math.isfinite(rise)) or swing <= 0 or rise <= 0:
        raise ValueError("the fit holds no swing or rise time of the ring nodes")
    return swing, rise


def oscillator(run_dir, params, blocks, skew):
    """Writes the band table of the fit and returns the ring model's hookup.
    skew is the shadow's stage-1 node against the ring's, free-running."""
    run_dir = Path(run_dir)
    _, rise = ring_shape(blocks)
    release = blocks["injection"]["probe"].get("release_lead_s")
    if release is None:
        raise ValueError("the fit holds no release lead of the ring")
    skew = float(skew)
    table = [f"band_hz[{band}] = {hz:.9e};" for band, hz in enumerate(params.band_hz)]
    table += [f"fine_rel[{code}] = {rel:.12f};" for code, rel in enumerate(params.fine_rel)]
    (run_dir / DCO_TABLE).write_text("\n".join(table) + "\n")

    out_lag = LOGIC_DELAY + rise / 2
    settings = {
        "out_lag_ps": out_lag * 1e12, "in_lag_ps": INPUT_DELAY * 1e12,
        "beta_late": params.beta_late, "beta_early": params.beta_early,
        "taper": params.taper, "neutral_ps": params.neutral_s * 1e12,
        "release_ps": float(release) * 1e12, "skew_ps": skew * 1e12,
        "detect_gain": params.detect_gain, "detect_offset_ps": params.detect_offset_s * 1e12,
    }
    overrides = ", ".join(f".{name}({value:.6f})" for name, value in settings.items())
    trace = (run_dir / DCO_TRACE).resolve()
    ports = "".join(f",\n    input  logic       {name}" for name in ("inj_p", "run"))
    ports += "".join(f",\n    output logic       {name}" for name in RING_OUTPUTS)
    body = f"""
    logic div_clk;
    logic ph0, ph4;

    sokil_dco #({overrides}) dco (
        .run, .ref_clk, .inj_p, .en_div, .band, .fine,
        .ph0, .ph4, .ph1, .ph5, .sh1, .sh5, .div_clk
    );

    // one line a pulse: centre, model error and pull in ps, codes, integrator
    integer dco_trace;
    initial begin
        dco_trace = $fopen("{trace}", "w");
        $fdisplay(dco_trace, "# centre_ps error_ps pull_ps band fine acc sd late");
    end
    always @(dco.injected) begin
        $fdisplay(dco_trace, "%0.4f %0.4f %0.4f %0d %0d %0d %0d %0d", dco.centre_ps,
                  dco.error_ps, dco.pull_ps, band, fine, ctrl.ftl.acc, ctrl.ftl.sd_error,
                  dco.late_edges);
        $fflush(dco_trace);
    end
"""
    return Oscillator(ports=ports, body=body, sources=[DCO_SOURCE],
                      include_dir=run_dir.resolve())


TRACE_ROW = re.compile(r"^(-?\d+\.\d+) (-?\d+\.\d+) (-?\d+\.\d+) (\d+) (\d+) (\d+) (\d+) (\d+)$")


def read_dco_trace(run_dir):
    """The ring model's pulse record as arrays, times in seconds."""
    path = Path(run_dir) / DCO_TRACE
    if not path.is_file():
        raise ValueError(f"missing ring model trace {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# centre_ps"):
        raise ValueError(f"{path} does not start with its header")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        match = TRACE_ROW.match(line)
        if match is None:
            raise ValueError(f"{path}:{number}: unparsed line {line!r}")
        rows.append([float(value) for value in match.groups()])
    if not rows:
        raise ValueError(f"{path} holds no pulses")
    rows = np.array(rows)
    return {"centre": rows[:, 0] * 1e-12, "e": rows[:, 1] * 1e-12, "g": rows[:, 2] * 1e-12,
            "band": rows[:, 3].astype(int), "fine": rows[:, 4].astype(int),
            "acc": rows[:, 5].astype(int), "sd": rows[:, 6].astype(int),
            "late": rows[:, 7].astype(int)}


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def analog_top():
    """The blocks that stay on transistors, wired as in cells/sokil.spice, with
    the gate loads that the ring and the DAC put on inj_p, inj_n and run."""
    return """\
.subckt settle_top ref_in out1 out5 ph1 ph5 sh1 sh5 wtrim0 wtrim1 wtrim2 wake inj_en
+ ref_clk inj_p run early_a late_a early_b late_b level vdd vss
xrefrx   ref_in vdd ref_clk vdd vss refrx
xinj     ref_clk inj_en wtrim0 wtrim1 wtrim2 wake inj_p inj_n run vdd vss injpulse
xbuf1    ph1 out1 tap1 vdd vss outbuf
xbuf5    ph5 out5 tap5 vdd vss outbuf
xdet     sh1 sh5 tap1 tap5 inj_p samp_clk early_a late_a early_b late_b level vdd vss detector
* ring and DAC gates on the pulse lines and run
xlinn    vss inj_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlinp    vdd inj_n vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlrn     vss run vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrp     vdd run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldn     vss run vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xldp     vdd run vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_sh1   sh1 vss 3f
cw_sh5   sh5 vss 3f
cw_tap1  tap1 vss 4f
cw_tap5  tap5 vss 4f
cw_injp  inj_p vss 8f
cw_injn  inj_n vss 8f
cw_run   run vss 10f
cw_ref   ref_clk vss 10f
.ends settle_top
"""


def locators(vdd, nodes=LOCATED):
    """Switches that steer the time steps onto the bridge threshold of each node.

    An adc_bridge reports a crossing at the first time point past it. On
    inj_p that was up to 38 ps late at tt_25C_1v80, which moved the pulse
    centres that the ring model reads. A switch limits each step to three quarters of the way to
    its threshold at the last step's slope, so a ladder of them, the last one
    at mid-supply with its control amplified, puts a time point within 0.1 ps
    of the crossing. The switches load nothing."""
    half = float(vdd) / 2
    lines = [".model locate_fine sw vt=0 vh=0 ron=1k roff=1meg"]
    lines += [f".model locate_{index} sw vt={fraction * float(vdd):.4g} vh=0 ron=1k roff=1meg"
              for index, fraction in enumerate(LADDER)]
    lines.append("rlocate locate_load vss 1k")
    for node in nodes:
        lines.append(f"blocate_{node} locate_{node} vss v = {LOCATE_GAIN} * (v({node}) - {half:g})")
        lines.append(f"slocate_{node} locate_load vss locate_{node} vss locate_fine")
        lines += [f"slocate{index}_{node} locate_load vss {node} vss locate_{index}"
                  for index in range(len(LADDER))]
    return lines


SAVES = ["v(inj_p)", "v(run)", "v(ph1)", "v(sh1)", "v(xst.tap1)", "v(xst.samp_clk)"]


def write_deck(env, path, vvp, reference, standby, tstop, t_out, swing, rise, lane_loads,
               standby_pwl, reference_amplitude, source_ohm, pad_cap):
    vdd = env["vdd"]
    max_step = t_out / STEPS
    if LOGIC_DELAY <= max_step:
        raise ValueError(f"logic delay {LOGIC_DELAY:g} s does not exceed the time step"
                         f" {max_step:g} s")
    outputs = ["wake", "inj_en", "wtrim2", "wtrim1", "wtrim0"]
    # every controller output is driven, in wrapper order, and the unused ones
    # end on a small load
    all_outputs = logic.COSIM_OUTPUTS
    loads = [name for name in all_outputs if name not in outputs]
    lines = [
        f"* sokil settling run, behavioural ring, {env['corner']},"
        f" {env['fref'] / 1e6:g} MHz reference",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        analog_top(),
        "vsupply vdd 0 " + f"{vdd}",
        "vground vss 0 0",
        "",
        f"vphase ref_phase 0 pwl({reference.pwl(tstop)})",
        f"bref ref_src vss v = {reference_amplitude} * sin(v(ref_phase))",
        f"rref ref_src ref_pad {source_ohm}",
        f"cpad ref_pad vss {pad_cap:g}",
        "",
        f"vstandby standby vss pwl({standby_pwl(standby, vdd, tstop)})",
        f"vreset rst_n vss pwl(0 {vdd} 200p {vdd} 300p 0 2n 0 2.1n {vdd})",
        "cclk_logic ref_clk vss 20f",
        *[f"cload_{name} {name} vss 5f" for name in loads],
        "",
        "xst ref_pad out1 out5 ph1 ph5 sh1 sh5 wtrim0 wtrim1 wtrim2 wake inj_en",
        "+ ref_clk inj_p run early_a late_a early_b late_b level vdd vss settle_top",
        *[line for line in lane_loads() if re.search(r"out[15]\b", line)],
        "",
        "* bridge crossings",
        *locators(vdd),
        "",
        ".options klu",
        "",
        cosim.netlist(vvp, vdd, delay=INPUT_DELAY, logic_delay=LOGIC_DELAY, inputs=INPUTS,
                      outputs=all_outputs,
                      ring={"names": RING_OUTPUTS, "high": swing, "edge": rise}),
        *cosim.control(SAVES, "settle.txt", tstop, max_step, TRTOL),
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Model from the run's state
# ------------------------------------------------------------------------------

def model_after_step(params, band, start, cycles, t_ref_new):
    """The cycle model and the reference FTL from the run's state at a pulse.

    start holds e (model convention), fine, acc and sd at that pulse. Returns
    the model's e before each pulse, the code in force and the integrator's
    code with its fraction, one a cycle."""
    plant = Plant(params.replace(jitter_s=0.0, arbiter_noise_s=0.0), band, start["fine"])
    plant.e = float(start["e"])
    ftl = Ftl()
    ftl.load(int(start["fine"]), tracking=True)
    ftl.acc = int(start["acc"])
    ftl.sd_error = int(start["sd"])
    fine = int(start["fine"])
    errors, codes, integrator = [], [], []
    for _ in range(cycles):
        integrator.append(ftl.acc / (1 << ftl.frac_bits))
        sample = plant.cycle(band, fine, 1, 1, t_ref=t_ref_new)
        held, _ = held_error(sample.e, plant.period(band, fine))
        errors.append(held)
        codes.append(fine)
        fine = ftl.step(sample.decision)
    return np.array(errors), np.array(codes), np.array(integrator)


def trajectory_error_pct(model, run):
    """RMS of model minus run over the run's largest excursion from its start."""
    model = np.asarray(model, dtype=float)
    run = np.asarray(run, dtype=float)
    if model.shape != run.shape or run.size < 2:
        raise ValueError("trajectories of unequal or too short length")
    excursion = float(np.max(np.abs(run - run[0])))
    if excursion <= 0:
        raise ValueError("the run's trajectory does not move, so no error can be scaled")
    return float(np.sqrt(np.mean((model - run) ** 2))) / excursion * 100.0


# ------------------------------------------------------------------------------
# Schedule
# ------------------------------------------------------------------------------

PRESET_CYCLES  = 15            # APB preset and a short bias wait: the ring starts at 15.3
START_DEG      = 20.0          # phase step that starts the settling
SETTLE_CYCLES  = 10
WINDOW         = 32
STANDBY_CYCLES = 2
WAKE_CYCLES    = 5.1           # standby deassertion to just after the releasing pulse
RELOCK_CYCLES  = 26            # judged after each deassertion, the row's 20 and the hold
RELOCK_HOLD    = 6             # in-lock cycles that end a relock
STEP_CYCLES    = 64            # after the 1% reference step
STEP           = 0.01


def schedule(reference, t_ref, t_out):
    """Times of each phase of the settling run, with the reference's steps
    written into reference. Standby pins rise and fall a third of a cycle
    after a reference edge."""
    marks = {"release": PRESET_CYCLES * t_ref}
    marks["start_step"] = reference.delay(marks["release"] + 5.5 * t_ref,
                                          -START_DEG / 360 * t_out)
    marks["window_end"] = marks["start_step"] + (SETTLE_CYCLES + WINDOW + 0.5) * t_ref
    standby = []
    t = marks["window_end"]
    for index, sign in enumerate((1, -1)):
        start = (math.floor(t / t_ref) + 1.33) * t_ref
        end = start + STANDBY_CYCLES * t_ref
        standby.append((start, end))
        marks[f"standby{index}"] = start
        marks[f"wake{index}"] = end
        marks[f"relock_step{index}"] = reference.delay(end + WAKE_CYCLES * t_ref,
                                                       sign * t_out / 6)
        t = end + RELOCK_CYCLES * t_ref
        marks[f"relock_end{index}"] = t
    marks["ref_step"] = reference.retune(t + 0.5 * t_ref, 1 + STEP)
    tstop = marks["ref_step"] + (STEP_CYCLES + 1.5) * t_ref / (1 + STEP)
    marks["end"] = tstop
    return standby, marks, tstop


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def half_counts(pulses, params, ratio=RATIO):
    """Ring half-periods between consecutive pulses: the free-running edge of
    pulse n + 1 against the corrected edge of pulse n. Sixteen is a cycle held."""
    centre, e, g = pulses["centre"], pulses["e"], pulses["g"]
    periods = np.array([params.period(band, fine)
                        for band, fine in zip(pulses["band"], pulses["fine"])])
    spans = (centre[1:] + e[1:]) - (centre[:-1] + e[:-1] - g[:-1])
    return np.rint(spans / (periods[:-1] / 2)).astype(int)


def segment(pulses, start, end):
    chosen = (pulses["centre"] > start) & (pulses["centre"] < end)
    return {name: values[chosen] for name, values in pulses.items()}


def relock(pulses, t_ref, t_out, deassert, end, step_time):
    """Cycles from the standby deassertion to the start of the in-lock stretch
    that ends the segment, and the error after the reference step, in degrees."""
    part = segment(pulses, deassert, end)
    # A cycle without a pulse on the running ring reads as a second of error.
    cycles = int(round((end - deassert) / t_ref))
    te = np.full(cycles, 1.0)
    phase = np.full(cycles, 1.0)
    slot = np.floor((part["centre"] - deassert) / t_ref).astype(int)
    for index, k in enumerate(slot):
        if 0 <= k < cycles:
            te[k] = abs(part["e"][index])
            phase[k] = part["e"][index] - part["g"][index]
    count = measure.relock_cycles(te, phase, 0, limit=25e-12, hold=RELOCK_HOLD)
    after = np.flatnonzero(part["centre"] > step_time)
    initial = float(part["e"][after[0]]) / t_out * 360 if after.size else float("nan")
    return count, initial


def figures(pulses, params, marks, t_ref, t_out, te_limit=25e-12):
    """Settling, relock and step figures of the run, named settle_*."""
    result = {}
    late = int(pulses["late"][-1])
    result["settle_late_edges"] = late

    # settled window before the first standby
    window = segment(pulses, marks["start_step"], marks["standby0"])
    if window["centre"].size < WINDOW + 1:
        raise ValueError(f"settling run: {window['centre'].size} pulses before standby,"
                         f" {WINDOW + 1} needed")
    counts = half_counts(window, params)[-WINDOW:]
    e = window["e"][-WINDOW - 1:-1]
    result["settle_locked"] = int(bool(np.all(counts == 2 * RATIO))
                                  and bool(np.all(np.abs(e) <= te_limit)))
    result["settle_te_ps"] = float(np.max(np.abs(e))) * 1e12
    settled = measure.settling_cycle(window["e"], te_limit)
    result["settle_settled_cycle"] = -1 if settled is None else int(settled)
    result["settle_fine_min"] = int(window["fine"][-WINDOW:].min())
    result["settle_fine_max"] = int(window["fine"][-WINDOW:].max())

    # two wakes
    counts_relock = []
    for index in (0, 1):
        count, initial = relock(pulses, t_ref, t_out, marks[f"wake{index}"],
                                marks[f"relock_end{index}"], marks[f"relock_step{index}"])
        result[f"relock{index}_initial_deg"] = initial
        result[f"relock{index}_cycles"] = -1 if count is None else count
        counts_relock.append(count)
    if all(count is not None for count in counts_relock):
        result["relock_cycles"] = max(counts_relock)

    # 1% reference step against the model from the run's state
    after = segment(pulses, marks["ref_step"], marks["end"] + t_ref)
    if after["centre"].size < STEP_CYCLES:
        raise ValueError(f"settling run: {after['centre'].size} pulses after the step,"
                         f" {STEP_CYCLES} needed")
    start = {name: after[name][0] for name in ("e", "fine", "acc", "sd")}
    band = int(after["band"][0])
    model_e, model_fine, model_code = model_after_step(params, band, start, STEP_CYCLES,
                                                       t_ref / (1 + STEP))
    run_e = np.array([held_error(value, params.period(band, int(fine)))[0]
                      for value, fine in zip(after["e"][:STEP_CYCLES],
                                             after["fine"][:STEP_CYCLES])])
    run_fine = after["fine"][:STEP_CYCLES]
    run_code = after["acc"][:STEP_CYCLES] / FRACTION
    result["model_phase_err_pct"] = trajectory_error_pct(model_e, run_e)
    # The fine code dithers by one LSB around the integrator, whose code with
    # its fraction is the trajectory compared.
    result["model_fine_err_pct"] = trajectory_error_pct(model_code, run_code)
    result["model_fine_code_err_pct"] = trajectory_error_pct(model_fine, run_fine)
    result["step_run_peak_ps"] = float(np.max(np.abs(run_e))) * 1e12
    result["step_model_peak_ps"] = float(np.max(np.abs(model_e))) * 1e12
    result["step_run_fine_moved"] = int(run_fine[-1] - run_fine[0])
    result["step_model_fine_moved"] = int(model_fine[-1] - model_fine[0])
    return result, {"run_e": run_e, "model_e": model_e, "run_fine": run_fine,
                    "model_fine": model_fine, "run_code": run_code, "model_code": model_code}
