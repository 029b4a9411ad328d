# ------------------------------------------------------------------------------
# harness.py  plant-driven clocks and APB access for sokil_ctrl
# ------------------------------------------------------------------------------

import heapq
import math

import cocotb
from cocotb.triggers import Event, RisingEdge, Timer
from cocotb.utils import get_sim_time

from model.sokil_model import FINE_CODES, BANDS, Params, Plant

READ_PS = 10      # outputs read after a ref_clk edge
SAMP_PS = 1300    # samp_clk after the ref_clk edge
APB_PS  = 200     # APB signals change after the edge

STATE = {"off": 0, "bias": 1, "ring": 2, "search": 3, "acquire": 4, "track": 5,
         "standby": 6, "wake": 7, "fail": 8}
STATE_NAME = {value: key for key, value in STATE.items()}

ADDR = {"ctrl": 0x0, "status": 0x1, "band": 0x2, "fine": 0x3, "wtrim": 0x4, "window": 0x5,
        "biaswait": 0x6, "fscale": 0x7, "tband": 0x8, "tfine": 0x9, "count": 0xA}

CTRL_ENABLE  = 0x01
CTRL_STANDBY = 0x02
CTRL_PRESET  = 0x04
CTRL_TRACK   = 0x08
CTRL_FORCE   = 0x10
CTRL_RESTART = 0x80

RISE, READ, DETECT, FALL, DIV = range(5)


class Record:
    """What the bench saw in one reference cycle, read just after its edge."""
    __slots__ = ("n", "t", "ref_on", "band", "fine", "inj_en", "wake", "en_div", "en_bias",
                 "lock", "lol", "state", "tracking", "sample", "step", "up")

    def __init__(self, **values):
        for name in self.__slots__:
            setattr(self, name, values.get(name))

    @property
    def decision(self):
        """The decision the next edge applies: +1 up, -1 down, 0 none."""
        if not self.step:
            return 0
        return 1 if self.up else -1


class TestFailure(AssertionError):
    pass


def check(condition, message):
    if not condition:
        raise TestFailure(message)


def read_int(handle):
    value = handle.value
    if not value.is_resolvable:
        raise TestFailure(f"{handle._name} is unknown: {value}")
    return int(value)


def ideal_fine(params, band, f_out):
    """Fractional fine code at which a band runs at f_out, unclipped."""
    low = params.band_hz[band] * params.fine_rel[0]
    step = params.band_hz[band] * (params.fine_rel[1] - params.fine_rel[0])
    return (f_out - low) / step


def best_band(params, f_out):
    """Band whose code for f_out lies nearest mid-range."""
    middle = (FINE_CODES - 1) / 2
    return min(range(BANDS), key=lambda band: abs(ideal_fine(params, band, f_out) - middle))


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

class Bench:
    """Drives ref_clk, div_clk and the detector captures from the cycle model.

    Each reference cycle the codes in force after the edge go to the plant,
    whose captures reach the pins at samp_clk and whose ring cycles set the
    div_clk edges of that cycle."""

    def __init__(self, dut, fref_hz=100e6, params=None, seed=1, phase_deg=0.0,
                 div_phase=0.0):
        self.dut = dut
        self.params = params or Params.nominal(fref_hz)
        self.plant = Plant(self.params, 16, 32, phase=phase_deg, seed=seed)
        self.period_ps = 1e12 / self.params.fref_hz
        self.div_start = div_phase % 8
        self.phase = self.div_start
        self.div_level = 0
        self.skip = 0
        self.detector = None
        self.records = []
        self.div_rises = []
        self.ref_rises = []
        self.time = 0.0
        self.heap = []
        self.sequence = 0
        self.ticked = Event()
        self.started = False

    # --------------------------------------------------------------------------
    # Start and reset
    # --------------------------------------------------------------------------

    async def start(self, reset_cycles=3):
        dut = self.dut
        for name in ("ref_clk", "div_clk", "early_a", "late_a", "early_b", "late_b", "level",
                     "standby", "psel", "penable", "pwrite", "paddr", "pwdata"):
            getattr(dut, name).value = 0
        dut.rst_n.value = 1
        await Timer(1, "ns")
        dut.rst_n.value = 0
        self.time = get_sim_time("ps") + 4000.0
        self.started = True
        cocotb.start_soon(self._run())
        await self.cycles(reset_cycles)
        await Timer(int(self.period_ps / 4), "ps")
        dut.rst_n.value = 1

    async def reconfigure(self, fref_hz=None, params=None, seed=1, phase_deg=0.0,
                          div_phase=None, reset_cycles=2):
        """New plant and reference, then a reset of the logic."""
        self.params = params or Params.nominal(fref_hz)
        self.plant = Plant(self.params, 16, 32, phase=phase_deg, seed=seed)
        self.period_ps = 1e12 / self.params.fref_hz
        if div_phase is not None:
            self.div_start = div_phase % 8
        self.detector = None
        if not self.started:
            await self.start(reset_cycles)
            return
        self.dut.rst_n.value = 0
        await self.cycles(reset_cycles)
        await Timer(int(self.period_ps / 4), "ps")
        self.dut.rst_n.value = 1

    async def _at(self, when):
        delta = int(round(when)) - int(get_sim_time("ps"))
        if delta > 0:
            await Timer(delta, "ps")

    def _push(self, when, kind, value=None):
        self.sequence += 1
        heapq.heappush(self.heap, (when, self.sequence, kind, value))

    async def _run(self):
        dut = self.dut
        while True:
            start = self.time
            period = self.period_ps
            ref_on = self.skip == 0
            if ref_on:
                self._push(start, RISE)
            else:
                self.skip -= 1
            self._push(start + READ_PS, READ, (ref_on, period))

            while self.heap and self.heap[0][0] < start + period:
                when, _, kind, value = heapq.heappop(self.heap)
                await self._at(when)
                if kind == RISE:
                    dut.ref_clk.value = 1
                    self.ref_rises.append(when)
                elif kind == READ:
                    self._read(when, *value)
                elif kind == DETECT:
                    dut.early_a.value, dut.late_a.value, dut.early_b.value, dut.late_b.value, \
                        dut.level.value = value
                elif kind == FALL:
                    dut.ref_clk.value = 0
                    # step and up as the next edge will apply them
                    record = self.records[-1]
                    record.step = int(dut.step.value)
                    record.up = int(dut.up.value)
                else:
                    dut.div_clk.value = value
                    self.div_level = value
                    if value:
                        self.div_rises.append(when)
            self.time = start + period

    def _read(self, when, ref_on, period):
        dut = self.dut
        band = read_int(dut.band)
        fine = read_int(dut.fine)
        inj_en = read_int(dut.inj_en)
        wake = read_int(dut.wake)
        en_div = read_int(dut.en_div)
        en_bias = read_int(dut.en_bias)
        run = bool(wake and en_bias)
        sample = self.plant.cycle(band, fine, int(inj_en and ref_on), run, t_ref=period * 1e-12)
        record = Record(n=len(self.records), t=when - READ_PS, ref_on=ref_on, band=band,
                        fine=fine, inj_en=inj_en, wake=wake, en_div=en_div, en_bias=en_bias,
                        lock=read_int(dut.lock), lol=read_int(dut.lol),
                        state=read_int(dut.state), tracking=read_int(dut.ftl_tracking),
                        sample=sample, step=0, up=0)
        self.records.append(record)

        if ref_on:
            captures = (sample.early_a, sample.late_a, sample.early_b, sample.late_b,
                        sample.level)
            if self.detector is not None:
                captures = self.detector(record)
            self._push(record.t + SAMP_PS, DETECT, captures)
            self._push(record.t + period / 2, FALL)

        # div_clk rises where the ring has run a multiple of 8 cycles and
        # falls half way, spread evenly over the cycle
        if not en_div:
            if self.div_level:
                self._push(when, DIV, 0)
            self.phase = self.div_start
        elif sample.running and sample.ring_cycles > 0:
            rate = sample.ring_cycles / period
            first = self.phase
            last = first + sample.ring_cycles
            k = math.floor(first / 4) + 1
            while 4 * k < last:
                self._push(when + (4 * k - first) / rate, DIV, 1 if k % 2 == 0 else 0)
                k += 1
            self.phase = last % 8

        ticked, self.ticked = self.ticked, Event()
        ticked.set()

    # --------------------------------------------------------------------------
    # Waiting
    # --------------------------------------------------------------------------

    async def cycles(self, count):
        """Wait for count reference cycles of the bench (ref_clk running or not)."""
        for _ in range(count):
            await self.ticked.wait()
        return self.records[-1]

    async def until(self, predicate, limit, what):
        """Wait until predicate(record) holds; fail after limit cycles."""
        for _ in range(limit):
            record = await self.cycles(1)
            if predicate(record):
                return record
        raise TestFailure(f"{what}: not within {limit} cycles (state "
                          f"{STATE_NAME.get(self.records[-1].state)})")

    async def until_state(self, name, limit):
        return await self.until(lambda record: record.state == STATE[name], limit,
                                f"state {name}")

    def stop_reference(self, cycles):
        self.skip = cycles

    def set_fref(self, fref_hz):
        self.period_ps = 1e12 / fref_hz

    # --------------------------------------------------------------------------
    # APB
    # --------------------------------------------------------------------------

    async def _apb_edge(self):
        await RisingEdge(self.dut.ref_clk)
        await Timer(APB_PS, "ps")

    async def write(self, name, data):
        dut = self.dut
        await self._apb_edge()
        dut.paddr.value = ADDR[name] if isinstance(name, str) else name
        dut.pwdata.value = data
        dut.pwrite.value = 1
        dut.psel.value = 1
        dut.penable.value = 0
        await self._apb_edge()
        dut.penable.value = 1
        await self._apb_edge()
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, name):
        dut = self.dut
        await self._apb_edge()
        dut.paddr.value = ADDR[name] if isinstance(name, str) else name
        dut.pwrite.value = 0
        dut.psel.value = 1
        dut.penable.value = 0
        await self._apb_edge()
        dut.penable.value = 1
        await Timer(APB_PS, "ps")
        data = read_int(dut.prdata)
        await self._apb_edge()
        dut.psel.value = 0
        dut.penable.value = 0
        return data

    async def preset(self, band, fine, track=True, bias_wait=1):
        """Load the codes through the test registers and restart from them."""
        await self.write("tband", band)
        await self.write("tfine", fine)
        await self.write("biaswait", bias_wait)
        control = CTRL_ENABLE | CTRL_PRESET | CTRL_RESTART | (CTRL_TRACK if track else 0)
        await self.write("ctrl", control)

    # --------------------------------------------------------------------------
    # Trace checks
    # --------------------------------------------------------------------------

    def since(self, first):
        return self.records[first:]

    def check_one_step(self, first, last=None):
        """At most one fine code step a cycle while the loop runs."""
        records = self.records[first:last]
        for before, after in zip(records, records[1:]):
            if before.band == after.band and after.state in (STATE["acquire"], STATE["track"]) \
                    and before.state == after.state:
                check(abs(after.fine - before.fine) <= 1,
                      f"cycle {after.n}: fine {before.fine} -> {after.fine}")
