#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# detoffset.py  detection-path offset of one mismatch sample
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spice  # noqa: E402
from benches.measure import read_wrdata, request_edges  # noqa: E402
from benches.ring import TAP_GATES  # noqa: E402

# The ring and the shadow run free with injection off, and one steady cycle
# of ph1, ph5, sh1 and sh5 is recorded. Ladder runs replay that cycle into
# the same detector and ph1 and ph5 buffers, the shadow pair shifted by a
# known lag at every cycle, and find the lag at which each arbiter changes
# its decision. The offset is that lag with its sign turned, so it holds the
# stages, the buffers, the request inverters and the latch. The kit draws a
# sample's mismatch in netlist order, so every deck places the detector and
# the two buffers first, and their threshold shifts are compared between
# the decks of a sample.

# Free-running ring at the typical fit's code for 100 MHz. The replayed
# cycle is the second after the release, about 3% longer than the settled
# period, which saves a third of the free run.
BAND               = 4
FINE               = 35
RELEASE_S          = 0.1e-9
SOURCE_OHMS        = 1000
CONTROL_EDGE_S     = 50e-12
FREE_STOP_S        = 4.3e-9
FREE_STEP_S        = 20e-12
REPLAYED_CYCLE     = 1

# ladders: the recorded cycle repeated, one compare of each arbiter a cycle
REPLAY_OHMS        = 50
LADDER_START_S     = 0.2e-9
LADDER_STEP_S      = 20e-12
COARSE_PS          = (-24, -16, -8, 0, 8, 16, 24)
WIDE_PS            = (-90, -70, -50, -32, 32, 50, 70, 90)
FINE_POINTS        = 6

# The replay gives the mid-node skews of the free run to 0.03 ps, but its
# latch settles on other time steps, which moved the balance by up to 1 ps
# against ladders of 0.14 ps. The free run's own decision is held to the
# offset's sign only beyond this.
AGREE_PS           = 1.5

# latch reads
READ_S             = 500e-12
DECIDED_V          = 0.1
LINEAR_V           = 0.3
SEPARATED_V        = 0.005
TRACE_S            = np.arange(0, 500e-12, 5e-12)

# Each arbiter's request at the buffers' mid nodes (the first falls, the
# second rises) and the NAND outputs of its latch, the ring's first.
ARBITERS = {
    "a": dict(ring=("xbuf1.mid", "xbuf5.mid"), shadow=("xdet.shmid1", "xdet.shmid5"),
              latch=("xdet.at", "xdet.as")),
    "b": dict(ring=("xbuf5.mid", "xbuf1.mid"), shadow=("xdet.shmid5", "xdet.shmid1"),
              latch=("xdet.bt", "xdet.bs")),
}
NODES = ("ph1", "ph5", "sh1", "sh5")
FINGERPRINT = ("xdet.xat1", "xdet.xas1", "xdet.xbt1", "xdet.xbs1", "xdet.xra2n",
               "xdet.xsa2n", "xdet.xrb6n", "xdet.xsb6n", "xdet.xbn1", "xdet.xbn5",
               "xbuf1.xn1", "xbuf5.xn1", "xbuf1.xn5", "xbuf5.xn5")
LATE, EARLY, NONE = 1, -1, 0
OPTIONS = "method=trap klu"


class MismatchError(spice.BenchError):
    pass


def fail(message):
    print(f"detoffset bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.BenchError(f"environment lacks {', '.join(missing)}")
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    workdir = Path(os.environ["SIGNOFF_DIR"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise spice.BenchError(f"{path} does not exist")

    if os.environ.get("SIGNOFF_VDD"):
        vdd = float(os.environ["SIGNOFF_VDD"])
    else:
        found = re.search(r"^\.param\s+vdd\s*=\s*([0-9.]+)", header.read_text(), re.MULTILINE)
        if not found:
            raise spice.BenchError(f"no SIGNOFF_VDD and no .param vdd in {header}")
        vdd = float(found.group(1))

    cells = netlist.read_text().lower()
    for cell in ("ring_core", "idac", "outbuf", "detector", "sampler"):
        if not re.search(rf"^\.subckt\s+{cell}\s", cells, re.MULTILINE):
            raise spice.BenchError(f"{netlist} holds no subcircuit {cell}")
    return header, netlist, workdir, vdd


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def fet(name, drain, gate, source, bulk, kind, width, length=0.15):
    area = width * 0.29
    return (f"{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{kind}_01v8 w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={2 * width + 0.58:.4g} ps={2 * width + 0.58:.4g}")


def detection_path(header, netlist, title):
    return [
        f"* detoffset bench, {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        "*---- detector and the buffers of ph1 and ph5",
        "* First in every deck, so that they draw the same mismatch in each.",
        "xdet  sh1 sh5 tap1 tap5 inj_p samp_clk early_a late_a early_b late_b level vdd vss detector",
        "xbuf1 ph1 out1 tap1 vdd vss outbuf",
        "xbuf5 ph5 out5 tap5 vdd vss outbuf",
    ]


def dac_without_mismatch():
    return [
        "* The loop retunes the code against the DAC's own mismatch, which moved",
        "* the free-running ring from 800 MHz down to 470 MHz, so the DAC runs",
        "* without mismatch and the ring stays at the loop's frequency.",
        ".subckt idac_loop fine0 fine1 fine2 fine3 fine4 fine5 en run vring vdd vss",
        ".param MC_MM_SWITCH=0",
        "xdac fine0 fine1 fine2 fine3 fine4 fine5 en run vring vdd vss idac",
        ".ends idac_loop",
    ]


def buffer_loads(nodes):
    lines = []
    for node in nodes:
        lines += [f"cwire_out{node} out{node} vss 80f",
                  f"cwire_tap{node} tap{node} vss 4f"]
        lines += [f"xlane{node}{lane} out{node} vss sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09"
                  for lane in range(4)]
    return lines


def latch_vectors():
    names = []
    for arbiter in ARBITERS.values():
        names += [f"v({node})" for node in arbiter["ring"] + arbiter["shadow"] + arbiter["latch"]]
    return list(dict.fromkeys(names))


def free_vectors():
    return [f"v({node})" for node in NODES] + ["v(vring)"] + latch_vectors()


def control(record, vectors, tstop, step):
    prints = [f"print @m.{name}.msky130_fd_pr__nfet_01v8[delvto]" for name in FINGERPRINT]
    return [
        f".options {OPTIONS}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:g} {tstop:.6g} 0 {step:g}",
        f"wrdata {record} {' '.join(vectors)}",
        *prints,
        "quit",
        ".endc",
        ".end",
        "",
    ]


def free_deck(header, netlist, vdd, record):
    """Ring and shadow free-running, injection off, with the loads of the top."""
    lines = detection_path(header, netlist, "ring and shadow free-running, injection off")
    lines += [
        "",
        "*---- supplies",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "",
        "*---- ring and DAC",
        *dac_without_mismatch(),
        "xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sh0 sh4 sh1 sh5 inj_p inj_n band0 band1 band2 band3 band4",
        "+     run vring vdd vss ring_core",
        "xidac fine0 fine1 fine2 fine3 fine4 fine5 en run vring vdd vss idac_loop",
        "cwire_vring vring vss 20f",
        "cwire_injp  inj_p vss 8f",
        "cwire_injn  inj_n vss 8f",
        "",
        "*---- controls through a source resistance",
        f"vrun  run_src 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + CONTROL_EDGE_S:g} {vdd})",
        f"rrun  run_src run {SOURCE_OHMS}",
        f"ven   en_src 0 {vdd}",
        f"ren   en_src en {SOURCE_OHMS}",
        "vinjp injp_src 0 0",
        f"rinjp injp_src inj_p {SOURCE_OHMS}",
        f"vinjn injn_src 0 {vdd}",
        f"rinjn injn_src inj_n {SOURCE_OHMS}",
    ]
    for name, width, code in (("band", 5, BAND), ("fine", 6, FINE)):
        for bit in range(width):
            lines += [f"v{name}{bit} {name}{bit}_src 0 {vdd * (code >> bit & 1):g}",
                      f"r{name}{bit} {name}{bit}_src {name}{bit} {SOURCE_OHMS}"]

    lines += ["", "*---- the other buffers and the loads of the top"]
    lines += [f"xbuf{node} ph{node} out{node} tap{node} vdd vss outbuf" for node in (0, 2, 3, 4, 6, 7)]
    lines += buffer_loads(range(8))
    lines += [f"cwire_ph{node} ph{node} vss 3f" for node in range(8)]
    for node in (0, 4):
        lines += [fet(f"xshn{node}", "vss", f"sh{node}", "vss", "vss", "nfet", 2),
                  fet(f"xshp{node}", "vdd", f"sh{node}", "vdd", "vdd", "pfet", 0.84)]
    lines += [f"cwire_sh{node} sh{node} vss 3f" for node in (0, 4, 1, 5)]
    for node in (0, 2, 3, 4, 6, 7):
        for kind, (width_n, width_p, length) in TAP_GATES.items():
            lines += [fet(f"xd{kind}n{node}", "vss", f"tap{node}", "vss", "vss", "nfet", width_n, length),
                      fet(f"xd{kind}p{node}", "vdd", f"tap{node}", "vdd", "vdd", "pfet", width_p, length)]

    lines += [""] + control(record, free_vectors(), FREE_STOP_S, FREE_STEP_S)
    return "\n".join(lines)


def replay(time, value, start, period, lags_a, lags_b):
    """Piecewise-linear copy of one recorded cycle, repeated once for each
    pair of lags. The cycle runs from start, a quarter period ahead of the
    rising crossing of ph1 - ph5. Its first half holds arbiter A's edges and
    is shifted by lags_a, its second half arbiter B's, shifted by lags_b.
    Where a shift makes two halves overlap, the nodes rest at a rail, and
    the later half's points win."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(lags_a) != len(lags_b) or not len(lags_a):
        raise spice.BenchError("replay: one lag of each arbiter a cycle, at least one cycle")
    if max(np.abs(lags_a).max(), np.abs(lags_b).max()) >= period / 8:
        raise spice.BenchError("replay: lags must stay within an eighth of the period")
    if start < time[0] or start + period > time[-1]:
        raise spice.BenchError("replay: the recorded cycle lies outside the record")

    halves = []
    for begin, end in ((start, start + period / 2), (start + period / 2, start + period)):
        inside = (time > begin) & (time < end)
        halves.append((np.concatenate(([begin], time[inside], [end])) - start,
                       np.interp(np.concatenate(([begin], time[inside], [end])), time, value)))

    points_t, points_v = [0.0], [float(halves[0][1][0])]
    for cycle, lags in enumerate(zip(lags_a, lags_b)):
        for (offsets, levels), lag in zip(halves, lags):
            times = LADDER_START_S + cycle * period + offsets + lag
            while len(points_t) > 1 and points_t[-1] >= times[0]:
                points_t.pop()
                points_v.pop()
            points_t += list(times)
            points_v += list(levels)
    return points_t, points_v


def pwl(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise spice.BenchError("pwl: one value for each time, two or more")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise spice.BenchError("pwl: times must increase")
    return "pwl(time, " + ", ".join(f"{time:.8g}, {value:.5g}" for time, value in zip(times, values)) + ")"


def ladder_stop(cycles, period):
    return LADDER_START_S + (cycles + 0.5) * period


def ladder_deck(header, netlist, vdd, recorded, start, period, lags_a, lags_b, record):
    """The detector and the ph1 and ph5 buffers fed from the recorded cycle,
    the shadow pair shifted by lags_a at A's compare and lags_b at B's."""
    zero = np.zeros(len(lags_a))
    lines = detection_path(header, netlist, "recorded ring cycle replayed at known shadow lags")
    lines += [
        "",
        "*---- supplies",
        f"vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "vinjp injp_src 0 0",
        f"rinjp injp_src inj_p {SOURCE_OHMS}",
        "",
        "*---- recorded ring and shadow nodes, through a source resistance",
        "* Behavioural sources, because a piecewise-linear source puts a",
        "* breakpoint at every recorded point and made the ladder five times slower.",
    ]
    for node in NODES:
        shadow = node.startswith("sh")
        times, values = replay(recorded["time"], recorded[f"v({node})"], start, period,
                               lags_a if shadow else zero, lags_b if shadow else zero)
        lines += [f"b{node} {node}_src 0 v = {pwl(times, values)}",
                  f"r{node} {node}_src {node} {REPLAY_OHMS}"]
    lines += ["", "*---- buffer loads"] + buffer_loads((1, 5))
    lines += [""] + control(record, latch_vectors(), ladder_stop(len(lags_a), period), LADDER_STEP_S)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def crossing_times(time, value, level, rising=True):
    """Times at which value crosses level in one direction, each from a cubic
    through the two samples on either side. Edges at the record's ends, or
    where the cubic leaves the interval, fall back to a straight line.

    A cubic holds the time to about 0.03 ps at 10 ps steps on the request
    edges, where a straight line is off by up to 0.1 ps.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("crossing_times: time and value must be 1-D, of one length, two or more")
    if not np.all(np.diff(time) > 0):
        raise ValueError("crossing_times: time must increase")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("crossing_times: NaN or inf in the trace")

    high = value >= level
    index = np.flatnonzero((~high[:-1] & high[1:]) if rising else (high[:-1] & ~high[1:]))
    out = []
    for i in index:
        step = time[i + 1] - time[i]
        line = time[i] + (level - value[i]) / (value[i + 1] - value[i]) * step
        if i == 0 or i + 2 >= time.size:
            out.append(line)
            continue
        local = time[i - 1:i + 3] - time[i]
        coefficients = np.polyfit(local / step, value[i - 1:i + 3] - level, 3)
        roots = [root.real for root in np.roots(coefficients)
                 if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        out.append(time[i] + roots[0] * step if len(roots) == 1 else line)
    return np.array(out)


def request_times(time, first, second, level, window):
    """Times at which first has fallen and second has risen through level,
    the later of each pair within window."""
    return request_edges(crossing_times(time, first, level, rising=False),
                         crossing_times(time, second, level, rising=True), window)


def pair(ring, shadow, window):
    """Each ring time with the nearest shadow time within window."""
    ring = np.asarray(ring, dtype=float)
    shadow = np.asarray(shadow, dtype=float)
    if ring.size == 0 or shadow.size == 0:
        return np.empty((0, 2))
    pairs = []
    for edge in ring:
        partner = shadow[np.argmin(np.abs(shadow - edge))]
        if abs(partner - edge) <= window:
            pairs.append((edge, partner))
    return np.array(pairs).reshape(-1, 2)


def decision(time, ring_nand, shadow_nand, at):
    """LATE (ring first), EARLY (shadow first) or NONE from the latch at a
    time. The winner's NAND output is the lower one. The latch is read by the
    sign of the difference, because near the balance it is still resolving
    at the read and its sign is already the final one."""
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"decision: {at * 1e9:.3f} ns lies outside the record")
    difference = float(np.interp(at, time, shadow_nand) - np.interp(at, time, ring_nand))
    if difference > DECIDED_V:
        return LATE
    if difference < -DECIDED_V:
        return EARLY
    return NONE


def compares(data, vdd, window):
    """Every compare of both arbiters as (ring request, skew, decision, latch
    difference at TRACE_S after the later request)."""
    time = data["time"]
    out = {}
    for name, arbiter in ARBITERS.items():
        ring = request_times(time, *(data[f"v({node})"] for node in arbiter["ring"]),
                             vdd / 2, window)
        shadow = request_times(time, *(data[f"v({node})"] for node in arbiter["shadow"]),
                               vdd / 2, window)
        ring_nand, shadow_nand = (data[f"v({node})"] for node in arbiter["latch"])
        rows = []
        for ring_time, shadow_time in pair(ring, shadow, window):
            later = max(ring_time, shadow_time)
            if later + READ_S > time[-1]:
                continue
            trace = (np.interp(later + TRACE_S, time, shadow_nand)
                     - np.interp(later + TRACE_S, time, ring_nand))
            rows.append((ring_time, shadow_time - ring_time,
                         decision(time, ring_nand, shadow_nand, later + READ_S), trace))
        out[name] = rows
    return out


def balance(lags, verdicts):
    """Lag at which the decisions change from EARLY to LATE, with its
    bracket, or None while the ladder holds one kind only.

    A later shadow (larger lag) favours LATE, so every EARLY must lie below
    every LATE. Undecided compares lie inside the bracket.
    """
    lags = np.asarray(lags, dtype=float)
    verdicts = np.asarray(verdicts)
    if lags.ndim != 1 or lags.shape != verdicts.shape or lags.size == 0:
        raise ValueError("balance: lags and decisions must pair up, at least one of each")
    if not np.all(np.isfinite(lags)):
        raise ValueError("balance: NaN or inf among the lags")
    if not np.all(np.isin(verdicts, (LATE, EARLY, NONE))):
        raise ValueError("balance: decisions must be LATE, EARLY or NONE")
    early = lags[verdicts == EARLY]
    late = lags[verdicts == LATE]
    if early.size == 0 or late.size == 0:
        return None
    if early.max() >= late.min():
        raise ValueError(f"decisions are not monotonic in the lag: EARLY at "
                         f"{early.max() * 1e12:+.3f} ps, LATE at {late.min() * 1e12:+.3f} ps")
    return (early.max() + late.min()) / 2, early.max(), late.min()


def interpolated_balance(early_lag, early_trace, late_lag, late_trace):
    """Lag at which the latch difference is zero, from two compares of
    opposite decisions, or None.

    The difference is read at the latest common time at which both compares
    have begun to separate with their final signs and neither has passed
    LINEAR_V, where it is nearly proportional to the lag. Near the balance
    it follows the lag only over about a picosecond, because the latch's gain
    differs on the two sides by as much as the mismatch makes it.
    """
    early_trace = np.asarray(early_trace, dtype=float)
    late_trace = np.asarray(late_trace, dtype=float)
    if early_trace.shape != late_trace.shape or early_trace.ndim != 1:
        raise ValueError("interpolated_balance: traces must be 1-D and of one length")
    if not early_lag < late_lag:
        raise ValueError("interpolated_balance: the EARLY compare must have the smaller lag")
    usable = ((early_trace <= -SEPARATED_V) & (late_trace >= SEPARATED_V)
              & (early_trace >= -LINEAR_V) & (late_trace <= LINEAR_V))
    if not usable.any():
        return None
    index = np.flatnonzero(usable)[-1]
    early, late = early_trace[index], late_trace[index]
    return early_lag + (late_lag - early_lag) * -early / (late - early)


def free_figures(data, vdd):
    """The replayed cycle of the free-running ring, its stage skews and the
    decisions that its own arbiters made on it."""
    time = data["time"]
    edges = crossing_times(time, data["v(ph1)"] - data["v(ph5)"], 0.0)
    if edges.size < REPLAYED_CYCLE + 2:
        raise ValueError(f"the ring made {edges.size} rising crossings of ph1 - ph5, "
                         f"{REPLAYED_CYCLE + 2} needed")
    rise = edges[REPLAYED_CYCLE]
    period = float(edges[REPLAYED_CYCLE + 1] - rise)
    out = dict(period=period, start=rise - period / 4,
               vring=float(np.mean(data["v(vring)"][(time >= rise) & (time < rise + period)])))

    for name, high, low, edge in (("a", "1", "5", rise), ("b", "5", "1", rise + period / 2)):
        ring = crossing_times(time, data[f"v(ph{high})"] - data[f"v(ph{low})"], 0.0)
        shadow = crossing_times(time, data[f"v(sh{high})"] - data[f"v(sh{low})"], 0.0)
        pairs = pair(ring, shadow, period / 4)
        near = pairs[np.abs(pairs[:, 0] - edge) < period / 4] if len(pairs) else pairs
        if len(near) != 1:
            raise ValueError(f"arbiter {name}: {len(near)} ring and shadow crossings in the "
                             "replayed cycle, one expected")
        out[f"node_{name}"] = float(near[0, 1] - near[0, 0])

    for name, rows in compares(data, vdd, period / 4).items():
        edge = rise if name == "a" else rise + period / 2
        near = [row for row in rows if 0 < row[0] - edge < period / 2]
        if len(near) != 1:
            raise ValueError(f"arbiter {name}: {len(near)} compares in the replayed cycle, "
                             "one expected")
        out[f"free_{name}"] = near[0][2]
    return out


def fingerprint(text):
    """Threshold shifts of the shared devices, as ngspice printed them."""
    found = dict(re.findall(r"^@m\.(\S+?)\.msky130_fd_pr__nfet_01v8\[delvto\]\s*=\s*(\S+)\s*$",
                            text, re.MULTILINE))
    if sorted(found) != sorted(FINGERPRINT):
        raise ValueError(f"threshold shifts printed for {sorted(found)}, "
                         f"{sorted(FINGERPRINT)} expected")
    try:
        return tuple(float(found[name]) for name in FINGERPRINT)
    except ValueError:
        raise ValueError(f"unreadable threshold shift among {found}") from None


def same_draws(first, found, name):
    if first is not None and found != first:
        raise MismatchError(f"{name}: the detector drew other mismatch than in the first deck "
                            "of this sample")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

class Sample:
    def __init__(self, header, netlist, workdir, vdd):
        self.header, self.netlist, self.workdir, self.vdd = header, netlist, workdir, vdd
        self.cpu = {}
        self.fingerprint = None

    def simulate(self, name, text, tstop, vectors):
        deck = self.workdir / f"{name}.spice"
        deck.write_text(text)
        self.cpu[name] = spice.run(deck, tstop=tstop, record=f"{name}.txt")
        found = fingerprint(deck.with_suffix(".log").read_text(errors="replace"))
        same_draws(self.fingerprint, found, name)
        self.fingerprint = found
        data = read_wrdata(self.workdir / f"{name}.txt")
        missing = [vector for vector in vectors if vector not in data]
        if missing:
            raise ValueError(f"{name}.txt lacks {', '.join(missing)}")
        return data

    def free_run(self):
        data = self.simulate("free", free_deck(self.header, self.netlist, self.vdd, "free.txt"),
                             FREE_STOP_S, free_vectors())
        return data, free_figures(data, self.vdd)

    def ladder(self, name, recorded, free, lags):
        """(lag, skew, decision, latch difference) of every ladder compare."""
        period = free["period"]
        text = ladder_deck(self.header, self.netlist, self.vdd, recorded, free["start"], period,
                           lags["a"], lags["b"], f"{name}.txt")
        data = self.simulate(name, text, ladder_stop(len(lags["a"]), period), latch_vectors())
        found = compares(data, self.vdd, period / 4)
        out = {}
        for arbiter, quarter in (("a", 1), ("b", 3)):
            rows = []
            for cycle, lag in enumerate(lags[arbiter]):
                edge = LADDER_START_S + (cycle + quarter / 4) * period
                near = [row for row in found[arbiter] if 0 < row[0] - edge < period / 2]
                if len(near) != 1:
                    raise ValueError(f"{name}: arbiter {arbiter} made {len(near)} compares "
                                     f"after the edge at {edge * 1e9:.3f} ns, one expected")
                rows.append((float(lag), *near[0][1:]))
            out[arbiter] = rows
        return out

    def search(self, recorded, free):
        """Lag at which each arbiter balances, and the bracket around it.

        A coarse ladder brackets the balance, or else one wide ladder does,
        and a fine ladder fills the bracket. The balance is interpolated
        between the two fine compares on either side of it, or taken midway
        where the latch gives no usable difference.
        """
        coarse = np.array(COARSE_PS) * 1e-12
        plan = [dict(a=coarse, b=coarse)]
        rows = {arbiter: [] for arbiter in ARBITERS}
        widened = fined = False
        while plan:
            lags = plan.pop()
            found = self.ladder(f"ladder{len(self.cpu)}", recorded, free, lags)
            out = {}
            for arbiter in ARBITERS:
                rows[arbiter] += found[arbiter]
                result = balance([row[0] for row in rows[arbiter]],
                                 [row[2] for row in rows[arbiter]])
                if result is not None:
                    out[arbiter] = result
            if len(out) < len(ARBITERS):
                if widened:
                    raise ValueError("an arbiter gave one decision over the coarse and wide ladders")
                widened = True
                wide = np.array(WIDE_PS) * 1e-12
                plan.append(dict(a=wide, b=wide))
            elif not fined:
                fined = True
                plan.append({arbiter: np.linspace(low, high, FINE_POINTS + 2)[1:-1]
                             for arbiter, (_, low, high) in out.items()})

        balances = {}
        for arbiter, (middle, low, high) in out.items():
            early = next(row for row in rows[arbiter] if row[0] == low)
            late = next(row for row in rows[arbiter] if row[0] == high)
            lag = interpolated_balance(low, early[3], high, late[3])
            balances[arbiter] = dict(lag=middle if lag is None else lag, low=low, high=high,
                                     interpolated=lag is not None)
        return balances


def offsets(balances):
    """Offset of each arbiter: the shadow lag that balances it, with its sign
    turned. Positive reads LATE with no correction."""
    return {arbiter: -found["lag"] for arbiter, found in balances.items()}


def figures(free, balances, offset, cpu):
    worst = max(offset.values(), key=abs)
    out = [("offset_ps", worst * 1e12, 3)]
    for arbiter, found in balances.items():
        out += [(f"offset_{arbiter}_ps", offset[arbiter] * 1e12, 3),
                (f"stages_{arbiter}_ps", free[f"node_{arbiter}"] * 1e12, 3),
                (f"buffers_and_arbiter_{arbiter}_ps",
                 (offset[arbiter] - free[f"node_{arbiter}"]) * 1e12, 3),
                (f"bracket_{arbiter}_ps", (found["high"] - found["low"]) * 1e12, 3),
                (f"interpolated_{arbiter}", int(found["interpolated"]), 0),
                (f"free_decision_{arbiter}", free[f"free_{arbiter}"], 0)]
    out += [("ring_mhz", 1e-6 / free["period"], 2), ("vring_v", free["vring"], 4),
            ("ladders", len(cpu) - 1, 0), ("cpu_free_s", cpu["free"], 1),
            ("cpu_s", sum(cpu.values()), 1)]
    return out


def check_free_decisions(free, offset):
    """The free-running ring's own decisions on the replayed cycle must agree
    with the offset's sign wherever the offset exceeds AGREE_PS."""
    for arbiter, value in offset.items():
        if abs(value) <= AGREE_PS * 1e-12:
            continue
        expected = LATE if value > 0 else EARLY
        if free[f"free_{arbiter}"] != expected:
            raise ValueError(f"arbiter {arbiter}: offset {value * 1e12:+.3f} ps, but the "
                             f"free-running ring gave decision {free[f'free_{arbiter}']}")


def main():
    try:
        header, netlist, workdir, vdd = environment()
        workdir.mkdir(parents=True, exist_ok=True)
        sample = Sample(header, netlist, workdir, vdd)
        recorded, free = sample.free_run()
        balances = sample.search(recorded, free)
        offset = offsets(balances)
        check_free_decisions(free, offset)
        out = figures(free, balances, offset, sample.cpu)
    except (spice.BenchError, ValueError) as error:
        fail(str(error))

    print(f"detoffset bench, schematic, seed {os.environ.get('SIGNOFF_SEED', 'none')}, "
          f"free-running ring and {len(sample.cpu) - 1} ladders, steps of at most "
          f"{FREE_STEP_S * 1e12:g} and {LADDER_STEP_S * 1e12:g} ps")
    for name, value, digits in out:
        print(f"{name} = {value:.{digits}f}")


if __name__ == "__main__":
    main()
