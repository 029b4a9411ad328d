.. -----------------------------------------------------------------------------
.. ftl.rst  controller and frequency-tracking loop design note
.. -----------------------------------------------------------------------------

===================================================
Sokil controller and frequency-tracking loop
===================================================

1 Design
========

The controller ``sokil_ctrl`` runs on ``ref_clk`` and brings the ring from
power-up to lock without software. It enables the bias, releases the ring and
the divider, finds the band by counting ``div_clk`` against the reference,
presets the fine code from that count, and then turns injection on and hands
the fine code to the frequency-tracking loop (FTL). The FTL moves the fine
code once a reference cycle from the detector's decision, and shifts to
whole-LSB steps after a long run of equal decisions. Lock windows count
``div_clk`` and the decisions and watch the held crossing, a watchdog in the
``div_clk`` domain reports a stopped reference, and standby stops the ring
with both codes kept. An APB register block gives control, status and a test
path that presets the codes.

The RTL is split into the modules below.

================  ==============================================================
Module            Contents
================  ==============================================================
sokil_ctrl        top level, sequencer, decision select, lock and lol flags
sokil_ftl         fine-code acquisition, tracking integrator, gear and sigma-delta
sokil_search      successive approximation, band walk and fine preset
sokil_lock        lock windows on the count, the decision balance and slips
sokil_divclk      Gray counter and reference watchdog, clocked by div_clk
sokil_regs        APB registers
sokil_sync        two-flop synchronizer
================  ==============================================================

1.1 Sequence
------------

The sequencer states are listed below with their outputs. The state code is
read in STATUS.

=====  ========  =======  ====  ======  ======  ========================================
Code   State     en_bias  wake  en_div  inj_en  Leaves when
=====  ========  =======  ====  ======  ======  ========================================
0      OFF       0        0     0       0       enable is set
1      BIAS      1        0     0       0       BIASWAIT + 1 cycles have passed
2      RING      1        1     1       0       five cycles have passed
3      SEARCH    1        1     1       0       the fine preset is known, or a watchdog alarm
4      ACQUIRE   1        1     1       1       the FTL enters tracking
5      TRACK     1        1     1       1       loss of lock or a held rail
6      STANDBY   1        0     1       0       the standby request falls
7      WAKE      1        0     1       1       after one cycle
8      FAIL      1        1     1       0       restart or enable low
=====  ========  =======  ====  ======  ======  ========================================

After reset (``enable`` resets high) the bias is enabled and settles for
BIASWAIT + 1 cycles (17). ``rst_n`` must be held low for at least 2 us after
the supplies are up, because the bias core starts with the supply and the
17-cycle bias wait covers only the sources. The ring is then released with
injection off, so the injection pulser frees it at once, and the divider is
enabled. After five cycles of free running the band search starts at band 16
and fine 32. When the search ends, ``fine`` takes the preset, ``inj_en`` rises
and acquisition starts. ``refrx`` has no enable from this logic. It is tied
on in the analog top.

The CTRL preset bit replaces the search by the codes in TBAND and TFINE, so
RING goes straight to ACQUIRE. With the track bit as well, BIAS goes straight
to WAKE, and the ring is released by the first injection pulse and starts in
tracking, as after standby.

A loss of lock in tracking (two bad count windows) restarts the band search
with injection off. A code held at a rail in tracking steps the band and
restarts acquisition. A target beyond every band ends in FAIL with the ring
running, injection off and ``cal_fail`` set, and the sequence only leaves it
on restart, reset or enable low. A watchdog alarm during the search returns
to BIAS, because a stopped reference spoils the counts and stops the
switched-capacitor bias, and the search then starts again after the bias
wait. Standby is taken in every state from BIAS on (section 5).

1.2 Decision
------------

The detector's five captures are taken by ``samp_clk`` about 1.3 ns after the
``ref_clk`` edge and read on the next edge, which leaves 7.5 to 12 ns. The
logic picks ``(early, late) = level ? (early_a, late_a) : (early_b, late_b)``.
``early`` alone moves the code down, ``late`` alone moves it up, and both or
neither is no decision, which holds every FTL register for that cycle. A
decision counts only when ``inj_en`` and ``wake`` were both high during the
two cycles before the edge, so the capture of a pulse that met a stopped ring,
or came before injection was enabled, is never used. The FTL holds while
``force`` is set.

2 Band search
=============

The search counts both edges of ``div_clk`` (the ring divided by 8), so a
band that runs at the target gives two edges a reference cycle. The 10-bit
Gray count of rising edges from the ``div_clk`` domain is extended by one
bit, which a flop on the falling edge sets to the inverse of the count's
parity. The 11 bits form a Gray count of all edges that changes one bit at a
time, every half ``div_clk`` period. It is read through a two-flop
synchronizer and converted to binary, and a window's count is the difference
of two readings, exact to one edge because both pass the same synchronizer.
The lock windows use its upper ten bits, the rising edges alone. Each window
opens two cycles after its band is set, which is when the synchronizer first
shows edges made on the new band.

The search runs as follows.

1. Successive approximation on band bits 4 to 1, starting at band 16. A
   trial ends at the first cycle n of its window at which the count differs
   from 2n, and a count above 2n keeps the trial bit. Fewer than n
   ``div_clk`` periods hold at most 2n edges and more than n hold at least
   2n, whatever the duty cycle, so such a decision is right unless a
   metastable reading moves a window edge across a ring edge. That can only
   misjudge a band within about 0.4 % of the target, and the walk of step 3
   then repairs it. A band far from the target is decided within a few cycles,
   and a band one step away within about 1/(2s) cycles for a band step s.
2. A long count of 128 cycles (256 edges at the target) on the band that the
   four trials give, with bit 0 set. A trial whose count is still level after
   48 cycles lies within 1.04 % of the target. It runs on as the long count
   of its own band, and the remaining bits are skipped.
3. With e = count - 256, the fine preset is 32 - round(e x FSCALE / 4). The
   band is kept when the preset lies within 12 codes of 32. Otherwise the
   next band toward the target gets its own long count, and the walk goes on
   until a count is kept or crosses 256. Once it crosses, the nearer of the
   last two bands (the smaller deviation of the count, the later band on a
   tie) is kept with its own preset. The preset is clamped to 0 to 63.

FSCALE (13) is the fine LSBs per edge of the long count in quarter LSBs, for
an edge of 0.39 % and a fine LSB of 0.12 %. With every trial right, the
target lies between the band of the first long count and one neighbour, so
at most two long counts are made, each of 130 cycles with its settling. On
the band tables of section 10 the trials took up to 79 cycles in all, and
the search took 130 to 324 cycles.

The search fails when the chosen band is 0 and the preset before clamping
lies above 67, or the band is 31 and it lies below -4.

3 Frequency-tracking loop
=========================

The FTL (``sokil_ftl``) has two states.

* **Acquisition.** The code moves one LSB for each decision. A sign-only loop
  with the two-cycle delay settles into a limit cycle of three to four codes.
  Acquisition ends at the fourth sign change of the decisions after a load,
  or after 16 injected cycles in a row without a decision (``hold``): the
  injection then holds a frequency error small enough to keep the detector
  inside its dead zone, and the code in force is the lock code.
* **Tracking.** A fractional integrator of 6 + FRAC_BITS bits moves by one
  fractional LSB for each decision (1/16 LSB with FRAC_BITS = 4). Its fraction
  drives a first-order sigma-delta at the reference rate, so the code is the
  integer part plus the modulator's carry, and it never moves more than one
  step a cycle.
* **Gear.** After GEAR_RUN (48) equal decisions in a row in tracking, each
  further decision of that sign moves the integrator a whole LSB. The
  reversal that ends such a run moves it BACKOFF (2) whole LSBs the other way
  and returns it to the fine rate. The integrator stops at 0 and at 63 with a
  zero fraction, so no step of the gear passes a rail.

The gear serves large frequency steps. After a 1 % reference step (about ten
fine LSBs) the fine rate needs about 160 decisions. Where the injection holds
the step, the model's error settles within 25 ps 52 to 66 cycles after it
with the gear and 113 to 158 cycles without (corner fits with both slopes
scaled by 1.5, section 13). The loop delay of
two cycles and the injection's own lag leave the code two to three LSBs past
its target when the decisions turn, which the fine rate would take 32 to 48
decisions to undo, long enough to engage the gear again the other way. The
back-off removes that overshoot, so the gear does not hunt. GEAR_RUN is
longer than the runs of equal decisions that a frequency modulation of one
LSB peak gives at the fine rate, which reach 40 near 0.6 MHz at the slow
corner fit (section 12), so the gear stays out of the bandwidth row.

The gear cannot keep a weak injection from slipping. The first slip after a
1 % step comes about seven cycles after it, before any run of decisions can
engage a gear that stays out of the bandwidth, and each slip then reverses
the decisions and restarts the run. A 1 % step is held without a slip only
when the late side of the injection is strong enough (section 13).

At the hand-over from acquisition the integrator takes the midpoint of the
last two turning codes and the modulator error half scale. A load into
tracking (the preset path and ``force``) sets the integrator to the code with a
zero fraction. The integrator stops at exactly 63 with a zero fraction, so the
carry never passes the top rail.

``push_rail`` is high when a decision pushes against a rail, which is the code
at 0 or 63 in acquisition and the integrator at 0 or its top in tracking. In
acquisition one such decision steps the band toward the target (band down
when the code is at 63 and the ring is slow) and reloads fine 32. More than
four band steps in one acquisition, or a step past band 0 or 31, ends in FAIL.
In tracking, 32 such decisions in a row set the ``rail`` flag and ``lol``,
step the band and restart acquisition from fine 32.

The update below is listed in order of priority, with every right-hand side
taken before the edge. ``model/ftl.py`` is its bit-exact Python reference.

1. ``rst_n`` low: ``fine = 32`` and every other register is cleared.
2. ``load`` or ``load_track`` high: ``fine = preset_fine``,
   ``tracking = load_track``, and the other registers (``run`` included) are
   cleared, except that ``load_track`` sets ``acc = preset_fine << FRAC_BITS``
   and ``sd_error = 2^(FRAC_BITS - 1)``.
3. ``hold`` high in acquisition (an injected cycle without a decision):
   ``quiet`` counts up, and at the sixteenth ``tracking = 1``,
   ``acc = fine << FRAC_BITS``, ``sd_error = 2^(FRAC_BITS - 1)`` and
   ``quiet = 0``. Otherwise, with ``step`` low, every register holds.
4. With a decision: ``last_early = !up``, ``primed = 1`` and ``quiet = 0``.
5. Acquisition: ``fine`` steps by one toward the decision (held at a rail).
   On a sign change (``primed`` and ``!up != last_early``) ``reversals``
   counts up and ``turn_fine = fine``. If that change is the fourth, then
   instead ``tracking = 1``, ``fine`` holds,
   ``acc = (fine + turn_fine) << (FRAC_BITS - 1)`` and
   ``sd_error = 2^(FRAC_BITS - 1)``.
6. Tracking: with ``geared = (run == GEAR_RUN)`` before the edge, the step
   is ``BACKOFF << FRAC_BITS`` when geared on a sign change,
   ``1 << FRAC_BITS`` when geared otherwise, and 1 when not geared. ``acc``
   moves by the step toward the decision, limited to 0 .. 63 << FRAC_BITS.
   ``run`` becomes 1 on a sign change and otherwise counts up, stopping at
   GEAR_RUN. With ``sum = sd_error + frac(acc)`` (from the new ``acc``),
   ``sd_error = sum mod 2^FRAC_BITS`` and the target is
   ``int(acc) + (sum >> FRAC_BITS)``. ``fine`` moves one step toward the
   target, or holds when it equals it.

4 Lock and loss of lock
=======================

Lock windows run only in TRACK, with WINDOW cycles (64) a window, and
WINDOW values below 24 act as 24. At 24 cycles the count limit of plus or
minus 1 still rejects a ring at seven or nine times the reference (21 and
27). A window opens two cycles after TRACK is entered, after a wake and
after a watchdog alarm, and the next one opens as each closes. Over a window
the logic counts ``div_clk`` and the balance of up and down decisions, and
it watches the held crossing. A window is good when its count is WINDOW plus
or minus 1, its imbalance (up less down decisions, in magnitude) is at most
WINDOW / 4 and no slip was seen in it. ``lock`` is set at the end of a good
window and cleared at the end of any other one. It is also cleared at once
by a slip, on leaving TRACK (standby included), on a watchdog alarm and on a
loss of lock.

A slip is a change of ``level`` between two captured pulses in tracking.
``level`` is the tap1 sample that tells which crossing of ph0 the pulses
hold, so it changes when the error passes a quarter period, on the way to a
slip of half or a whole ring cycle. A slip is seen the cycle after its pulse
and clears ``lock`` on that edge. In the model ``level`` also changes when
an early error of more than about 160 ps (slow corner fit) puts the tap1
edge before the capture is armed, so that the opposite edge fires
``samp_clk``. Lock then falls without a slip.

The balance tolerance of WINDOW / 4 does not tell a held frequency step from
a slip. A 1 % step that the injection holds gives a run of 48 or more equal
decisions before the gear ends it, so the window that holds the step reads
unbalanced and clears ``lock`` for one or two windows without a slip, and
``lol`` stays low. The slip itself is marked by the level change.

``lol`` is set by two windows in a row whose count is off by more than 1, by
a code held at a rail in tracking, and by the watchdog. A ring locked on the
seventh or ninth harmonic gives 56 or 72 per 64 and raises ``lol`` after two
windows, and the search then runs again with injection off. ``lol`` is
cleared by the next lock, by restart and by enable low. No window runs in
standby, so standby never raises it.

The watchdog is clocked by ``div_clk``. It samples a 2-bit Gray code that steps
on every ``ref_clk`` edge, through a two-flop synchronizer, and raises its
alarm when two samples in a row show no change. For any ratio of the two clocks
below two, a running reference changes the synchronized code at least every
second ``div_clk`` edge, metastable samples included. The alarm is armed in
SEARCH, ACQUIRE and TRACK, one ``div_clk`` edge after its synchronized arm, so
that a ring restarted together with the arm never compares a stale sample. It
acts at once on the pins, because ``ref_clk`` may have stopped, as
``lock = lock_held & !alarm`` and ``lol = lol_held | alarm``. With a locked
ring it rises no later than four ``div_clk`` cycles after the first missing
reference edge (30 ns, three periods, in the bench at 100 MHz). When the
reference returns the synchronized alarm sets ``lol_held``. In tracking a
fresh window then opens and the loop locks again on the stored codes, and in
the search the sequence returns to BIAS.

While ``wake`` is low the watchdog is held clear, and the clear is released
through two ``div_clk`` flops. A stopped ring also stops ``div_clk``, which
would otherwise keep the last reference code in the watchdog's flops and
compare it with a code that a stop of a multiple of four reference cycles
brings back unchanged. STATUS reads ``lock_held & !alarm_seen`` and
``lol_held | alarm_seen``, from the synchronized alarm, so that a read never
samples the raw alarm.

5 Standby
=========

Standby is requested by the ``standby`` pin (synchronized by two flops) or by
the CTRL standby bit, and it is taken in every state from BIAS on, WAKE and
FAIL included. On entry ``inj_en`` and ``wake`` fall together, ``lock`` is
cleared, and band and fine hold. The bias and the divider enable stay on.
When the request falls, ``inj_en`` rises first (WAKE) and ``wake`` follows
one reference cycle later, so the injection pulser releases the ring on the
first pulse after ``wake``. From ACQUIRE or TRACK the loop then resumes in
the state it left with the stored codes, and a fresh lock window opens. A
request that the synchronizer holds for one cycle runs the whole sequence,
with the ring stopped for at least one cycle.

Only ACQUIRE and TRACK hold codes from a completed search or a preset. The
state that standby will resume is kept in a register (``resume``) on entry,
and wake acts on it as listed below.

===========================  ============================================
Standby taken in             Wake
===========================  ============================================
TRACK                        WAKE, then TRACK on the stored codes
ACQUIRE                      WAKE, then ACQUIRE on the stored codes
WAKE                         as the standby before it
FAIL                         FAIL with the ring running, ``cal_fail`` kept
BIAS, RING or SEARCH         BIAS, and the whole start-up again
===========================  ============================================

6 Ports
=======

The ports of ``sokil_ctrl`` are listed below. Every input is synchronous to
``ref_clk`` except ``rst_n``, ``div_clk`` and ``standby``.

============  =====  ===========================================================
Port          Dir    Function
============  =====  ===========================================================
rst_n         in     asynchronous reset, active low, held for at least 2 us
                     after the supplies are up
ref_clk       in     reference clock, 75 to 100 MHz
div_clk       in     ring divided by 8, asynchronous
early_a       in     arbiter A, shadow edge first (ring early)
late_a        in     arbiter A, ring tap edge first (ring late)
early_b       in     arbiter B, shadow edge first
late_b        in     arbiter B, ring tap edge first
level         in     tap0 at samp_clk, 1 selects arbiter A
standby       in     standby request, asynchronous
en_bias       out    bias enable
wake          out    ring run request
en_div        out    divider enable
inj_en        out    injection enable
wtrim[2:0]    out    pulse width trim, from WTRIM
band[4:0]     out    band code, up is a lower frequency
fine[5:0]     out    fine code, up is a higher frequency
lock          out    lock
lol           out    loss of lock
psel          in     APB select
penable       in     APB enable
pwrite        in     APB write
paddr[3:0]    in     APB address
pwdata[7:0]   in     APB write data
prdata[7:0]   out    APB read data, 0 unless psel is high and pwrite low
============  =====  ===========================================================

7 Registers
===========

The APB port is clocked by ``ref_clk`` and has no wait states and no error
response. A write takes effect on the edge that ends its access phase. The
registers are listed below.

=======  ========  ======  =====  ======  =======================================================
Address  Name      Access  Reset  Bits    Function
=======  ========  ======  =====  ======  =======================================================
0x0      CTRL      rw      0x01   0       enable, low turns bias, ring, divider and injection off
                                  1       standby request, ORed with the standby pin
                                  2       preset, the next start loads TBAND and TFINE and skips
                                          the band search
                                  3       track, with preset the start goes straight to tracking
                                          and the ring is released by the first pulse
                                  4       force, in acquisition and tracking band and fine follow
                                          TBAND and TFINE and decisions are ignored
                                  7       restart, writing 1 restarts from BIAS and clears the
                                          flags, reads 0
0x1      STATUS    r, w1c  0x00   0       lock, as the pin with the synchronized alarm
                                  1       lol, as the pin with the synchronized alarm
                                  2       rail, a code was held at a rail in tracking, sticky,
                                          cleared by writing 1
                                  3       cal_fail, the target lies beyond every band
                                  7:4     sequencer state
0x2      BAND      r       16     4:0     band code in force
0x3      FINE      r       32     5:0     fine code in force
0x4      WTRIM     rw      4      2:0     pulse width trim, drives wtrim
0x5      WINDOW    rw      64     7:0     lock window in reference cycles, values below 24 act as 24
0x6      BIASWAIT  rw      16     7:0     bias settling, the ring is released BIASWAIT + 1 cycles
                                          after en_bias
0x7      FSCALE    rw      13     7:0     fine LSBs per edge of the 128-cycle long count, in
                                          quarter LSBs
0x8      TBAND     rw      16     4:0     band for preset and force
0x9      TFINE     rw      32     5:0     fine code for preset and force
0xA      COUNT     r       0      7:0     div_clk count of the last lock window, 255 above
0xB-0xF  RESERVED  r       0      7:0     read as 0
=======  ========  ======  =====  ======  =======================================================

A bench that starts in tracking from known codes writes TBAND, TFINE and then
CTRL = 0x8D (enable, preset, track, restart). The sequence then takes
BIASWAIT + 1 cycles of bias, one WAKE cycle with ``inj_en`` high, and enters
TRACK with ``wake`` high.

8 Implementation
================

8.1 Clock-domain crossings
--------------------------

Three signals cross from ``div_clk`` or from the pin into the ``ref_clk``
domain, each through ``sokil_sync``: the Gray count of both div_clk edges
(11 bits, the upper 10 being the rising-edge count), the watchdog
alarm and the standby pin. Two cross the other way: the reference Gray code
(2 bits) and the watchdog arm, a level. The ``div_clk`` domain releases its
reset through two flops of its own. The paths into each first synchronizer
flop are false paths, except the two Gray buses, whose skew must stay below
half a period of their source clock (one period for the reference code) so
that only one bit is in flight. ``lock``
and ``lol`` mix the alarm in combinationally and are asynchronous outputs.

8.2 Synthesis and lint
----------------------

``yosys -p "read_slang rtl/*.sv --top sokil_ctrl; synth -top sokil_ctrl"``
elaborates the design with no warning from slang, and ``check -assert``
passes. The generic netlist has 284 flip-flops (all with asynchronous reset),
no latches and 2870 cells in all, of which the fine-preset multiply of the
search is the largest single block. ``verilator --lint-only -Wall`` gives no
warning. The OpenROAD flow has not been run.

The watchdog's clear is an asynchronous reset made from ``rst_n`` and
``wake``, a ``ref_clk`` flop. It is asserted at once and released through two
``div_clk`` flops, and ``div_clk`` only runs again after the ring is
released, one pulse after ``wake`` rises.

9 Logic bench
=============

``python3 benches/logic.py`` runs the cocotb tests of ``tests/logic`` in
Icarus against the cycle model of ``model/sokil_model.py``, used as
the plant, then the reset test and Verilator lint. The gear, lock-rule,
watchdog and standby cases are in ``gear_cases``. It works in
``$SIGNOFF_DIR`` or ``build/rtl/logic`` (``--out`` overrides), takes
``--test NAME`` for one test, and prints these figures:

==========================  ====================================================
Figure                      Meaning
==========================  ====================================================
tests                       cocotb tests declared in the case modules
failures                    tests that failed or never reported
reset_unknown_outputs       output bits unknown at the reset checks
lint_warnings               Verilator warnings with -Wall
cpu_s                       CPU seconds of the bench and its tools
==========================  ====================================================

It exits non-zero when a tool is missing or a simulation leaves no results.
The names and outcome of every test are written to ``tests.txt`` in the work
folder.

The bench drives the logic from the plant once a reference cycle. The codes
read 10 ps after a ``ref_clk`` edge go to ``Plant.cycle``, the captures reach
the five pins 1.3 ns after the edge, and ``div_clk`` toggles where the ring has
run whole multiples of four cycles, spread evenly over the cycle from the
plant's ring-cycle count. The bench models the injection pulser's run latch
as ``wake`` itself, which matches the plant's release by the first pulse.

The reset test drives ``rst_n`` from unknown to low with both clocks still,
then runs ``ref_clk`` alone, reads every address and finally runs
``div_clk``. It counts the output bits that are X or Z at 20 instants (two in
reset, one after the release, one in each of the 16 register reads and one
with ``div_clk`` running). The tests and their results are listed below.

==============================  ==================================================  ======
Test                            Checks                                              Result
==============================  ==================================================  ======
registers                       reset values, read-write fields, read-only          pass
                                fields, status word, restart bit, idle prdata
enable_and_restart              enable low turns every output off, enable and       pass
                                restart start again from BIAS
cold_start_100mhz               start-up order, search with injection off and       pass
                                fine 32, band within one of the best, lock
                                within 650 cycles, no lol, error below 25 ps
                                while locked
cold_start_75mhz                the same at 75 MHz from a 90 degree start           pass
band_search_sweep               nine targets over one band step (689 to 706 MHz),   pass
                                band one of the two, its code at least 4 from a
                                rail, preset within 5 LSB, lock
cold_start_sweep                a target every 5 MHz from 600 to 800 MHz on three   pass
                                band tables (section 10), lock within 650
                                cycles, band within one of the best, no lol
calibration_fails_high          a 960 MHz target fails at band 0, holds FAIL for    pass
                                100 cycles, restart clears the flag, twice
calibration_fails_low           a 440 MHz target fails at band 31, the same         pass
acquisition_steps               one LSB a cycle from a preset 10 low, tracking      pass
                                within 2 LSB of the ideal code
ftl_matches_model               fine code and tracking flag equal to the Python     pass
                                reference every cycle, with a 0.3 % reference step
decision_select                 level selects A or B, split and empty pairs hold    pass
acquisition_rail_band_step      code at 63 in acquisition steps the band, reloads   pass
                                32, locks without lol
railed_code                     32 decisions at the rail in tracking set rail and   pass
                                lol, step the band, relock, rail cleared by 1
force_codes                     codes follow TBAND and TFINE and decisions are      pass
                                ignored, tracking resumes
lock_needs_balance              right count with one-sided decisions gives no       pass
                                lock, balanced decisions lock (WINDOW 32)
standby_short                   2-cycle pin pulse: lock cleared, ring and           pass
                                injection off, codes kept, no lol, inj_en one
                                cycle before wake, tracking resumed, relock
standby_long                    1000 cycles by register with the reference          pass
                                stopped for 1 us inside, the same checks
reference_loss                  reference stopped 1 us while locked, lol within     pass
                                four div_clk cycles, lock cleared with it, relock
                                on the stored codes without a search
harmonic_ninth                  ring locked at 9 x fref: no lock, lol, count 72,    pass
                                search again, relock near the best band
harmonic_seventh                the same at 7 x fref, count 56                      pass
sync_window_sweep               div_clk edge swept from -145 to +155 ps about the   pass
                                ref_clk edge while locked, synchronizers that
                                resolve at random within 20 ps: counts within
                                one, lock held, no lol
sync_cold_start                 search and lock at three divider phases with the    pass
                                random synchronizers
gear_run_and_reversal           forced decisions from fine 20 up and fine 44 down:  pass
                                at most 4 LSB in the first 48 decisions, then one
                                LSB a cycle, 2 to 3 LSB back at the reversal and
                                the fine rate after it, the code stops at 63 and
                                at 0, bit-exact with the reference FTL
gear_step_ss_fit                1 % reference step of either sign on the slow       pass
                                corner fits at 100 and 75 MHz: lock low within
                                three cycles of every slip of the held crossing,
                                code moved 7 LSB or more, lock again, no lol
slip_clears_lock                a change of level with balanced decisions clears    pass
                                lock within three cycles, a window with three
                                decisions in four one way clears it without lol,
                                relock after each
harmonic_ninth_short_window     WINDOW 8 acts as 24: ring at 9 x fref counts 27,    pass
                                no lock, lol, search again and lock
harmonic_seventh_short_window   the same at 7 x fref, count 21                      pass
reference_loss_in_search        reference stopped 1 us in the search: alarm on      pass
                                lol, BIAS then a new search, lock near the best
                                band, lol cleared
short_stops                     standby pulses stopping the ring 2 to 9 cycles      pass
                                (4 and 8 included): no lol, relock
standby_every_state             standby in BIAS, RING and SEARCH returns to BIAS,   pass
                                in ACQUIRE and TRACK resumes them on the stored
                                codes, in WAKE is taken again, in FAIL returns to
                                FAIL with the ring running and cal_fail kept
==============================  ==================================================  ======

The last two tests replace ``sokil_sync`` with ``tests/logic/sokil_sync_random.sv``,
which takes a bit that changed within 20 ps of the clock edge, before or after
it, as its old or new value at random. In the sweep four phases put the
``div_clk`` edge inside that window, and the windows there counted 63 to 65.

The last run gave the results below.

=======================  =====
Figure                   Value
=======================  =====
tests                    30
failures                 0
reset_unknown_outputs    0
lint_warnings            0
cpu_s                    40
=======================  =====

In ``gear_step_ss_fit`` the fitted plant slipped seven times after the +1 %
step at 100 MHz (cycles 7 to 73) and eight times at 75 MHz (cycles 6 to 85),
and lock was low within three cycles of each. It did not slip after the
-1 % step at either end. The ``short_stops`` case also passes on
the watchdog without the clear, because two unchanged samples in a row never
came after the bench's restarts, so it guards the rule rather than
reproducing a failure.

10 Cold start
=============

The bench's ``cold_start_sweep`` runs a cold start at every 5 MHz from 600 to
800 MHz (8 x fref) on three band tables: the nominal table of the model and
the same table scaled by 0.88 and 1.12 in frequency, which stand in for the
slow and fast corners. Targets whose best band needs a code outside 4 to 59
are left out, which drops two on the slow table. Lock is counted from the
release of reset and must come within 650 cycles (8.7 us at 75 MHz). The last
run gave the lock times below, in reference cycles.

=====  =======  =======  ======  =====  ===================
Table  Targets  Fastest  Median  Worst  Worst at 75 MHz
=====  =======  =======  ======  =====  ===================
x0.88  39       240      377     430    5.73 us
x1.00  41       240      266     427    5.69 us
x1.12  41       235      267     419    5.59 us
=====  =======  =======  ======  =====  ===================

A start spends 22 cycles in bias and free running, 130 to 324 in the search,
13 to 20 in acquisition and 66 in the first lock window. The band was the one
nearest mid-code for 107 of the 121 targets and a neighbour for the rest, and
the preset lay within 3.3 LSB of the ideal code. The slower starts are those
with two long counts. They make up half of the slow table, whose band steps of
2.4 to 3.6 % often leave the first band's preset more than 12 codes from 32.

11 Cosimulation build
=====================

``benches/logic.py`` also builds the logic for a transistor deck.
``compile_cosim(run_dir, band, fine, track=True, wtrim=4, window=64,
bias_wait=1)`` writes the wrapper ``sokil_ctrl_cosim.sv`` into the run folder
and compiles it with the RTL (``iverilog -g2012``) into
``run_dir/sokil_ctrl.vvp``. Any message from iverilog raises ``LogicError``.

The wrapper holds ``sokil_ctrl`` and a small APB master. In the first 12
cycles after reset it writes TBAND, TFINE, WTRIM, WINDOW, CTRL (enable,
preset, restart and track) and BIASWAIT, two cycles a write, and then keeps
STATUS on ``prdata``. With ``bias_wait = 1`` and ``track`` the ring is released
and tracking starts on cycle 15 after reset, with ``inj_en`` high from
cycle 14. The default sequence never releases the ring before that, because
its own bias wait is 16 cycles.

The wrapper's d_cosim ports are ``COSIM_INPUTS`` (``ref_clk rst_n div_clk
early_a late_a early_b late_b level standby``) and ``COSIM_OUTPUTS``
(``en_bias wake en_div inj_en``, ``wtrim2`` to ``wtrim0``, ``band4`` to
``band0``, ``fine5`` to ``fine0``, ``lock lol``), vectors highest bit first as
d_cosim maps them. A reset that is low from time zero never reaches Icarus as
an edge, so the deck must drive ``rst_n`` high, low and high again within the
first nanosecond.

The wrapper writes ``ctrl_trace.txt`` into the run folder, one line a
reference cycle at the falling edge of ``ref_clk``: the cycle counted from the
first rising edge after reset, the time in ns, the five captures of that
cycle's pulse, band, fine, ``inj_en``, ``wake``, the state, ``lock``, ``lol``,
``rail`` and ``cal_fail``. The state and the two flags read 0 until the writes
end. ``read_cosim_trace(run_dir)`` returns the columns as lists and raises on a
missing file or header, an unparsed line (an unknown ``x`` included) or a gap
in the cycle count.

This build was checked in ngspice with d_cosim, pulse sources on the inputs
and ``late_a`` and ``level`` tied high. The trace showed WAKE on cycle 14 with
band 21 and fine 45, TRACK from cycle 15, and the code stepping up by the
tracking gain, and the bridge outputs matched band 21, fine 46 and wtrim 5
bit for bit.

12 Bandwidth
============

In tracking the integrator slews at most S = f_ref x 2^-FRAC_BITS LSB per
second. Of every waveform whose slope stays within S, the triangle wave has
the largest fundamental, 2 S / (pi^2 f) at frequency f. With a sinusoidal
reference frequency modulation of A LSB peak, the code's fundamental falls
to A / sqrt(2) no later than

    f_3dB = 2 sqrt(2) S / (pi^2 A) = 0.287 f_ref 2^-FRAC_BITS / A.

This bound is independent of beta and of the detector. It gives the
following values at A = 1 LSB.

==========  ===========  ===========
FRAC_BITS   f_ref (MHz)  Bound (MHz)
==========  ===========  ===========
3           100          3.58
4           100          1.79
4           75           1.34
5           100          0.90
==========  ===========  ===========

The default FRAC_BITS = 4 keeps the bound below the specification's 2 MHz at
both reference ends, with 10 % margin at 100 MHz.

The bound holds only while the gear stays out, that is while the runs of
equal decisions stay shorter than GEAR_RUN. With the fine rate alone and one
LSB peak of modulation, the longest runs in the model on the corner fits
(model bench printouts of the last sign-off run) are listed below.

=====================  =============  ===================
Corner fit, f_ref      Longest run    Near (MHz)
=====================  =============  ===================
tt, 100 MHz            37             0.64 to 0.74
tt, 75 MHz             37             0.64 to 1.01
ss, 100 MHz            40             0.47 to 0.87
ss, 75 MHz             37             0.55 to 1.01
ff, 100 MHz            32             1.36
ff, 75 MHz             40             0.74 to 0.87
=====================  =============  ===================

A gear that engages at 20 to 26 decisions lifts the response near 1.5 to
2 MHz and moves the -3 dB point up to 2.5 MHz, over the limit at 20 and
within 2 % of it at 24. One that engages at 28 to 40 decisions works in the
band and dents the response there (down to 0.71 at 0.7 MHz on the ff fit at
75 MHz with 30). At 44 and 48 the response at one LSB equals that of the fine
rate alone at every frequency of the sweep. The -3 dB points with the gear
at 48, from ``python3 -m model.figures fm-sweep --fits`` on the six corner
fits, are listed below in MHz.

=====================  ======  ======  ======  ======
Corner fit, f_ref      0.5     1       2       4 LSB
=====================  ======  ======  ======  ======
tt, 100 MHz            3.07    1.59    0.99    0.93
tt, 75 MHz             2.40    1.28    0.73    0.69
ss, 100 MHz            3.53    1.48    0.96    0.92
ss, 75 MHz             2.29    1.32    0.74    0.70
ff, 100 MHz            3.08    1.72    0.95    0.93
ff, 75 MHz             2.30    1.28    0.74    0.70
=====================  ======  ======  ======  ======

At 2 and 4 LSB the gear engages and the -3 dB point lies above the slew
bound (0.90 and 0.45 MHz at 100 MHz), which only the row at one LSB limits.

13 Reference step and injection strength
========================================

A 1 % reference step moves the free-running edge by T_ref / 100 a cycle
(100 ps at 100 MHz, 133 ps at 75 MHz). Until the code follows, the injection
alone must hold that drift. In the cycle model its correction peaks at about
0.62 beta T/4, so the late slope needs 0.52 at 800 MHz and 0.51 at 600 MHz
to hold a step of +1 % indefinitely, and the fine rate's first few decisions
lower that to 0.47 to 0.52. The gear does not change it, since the first
slip comes 6 to 11 cycles after the step, before any run that a gear within
the bandwidth could use. The late slope needed in the model (G 48, no slip
of either sign over three seeds) is listed below against the corner fits of
the last sign-off run (schematic, WTRIM 4).

=====================  ==========  ==========  ===========
Corner fit, f_ref      Late fit    Early fit   Late needed
=====================  ==========  ==========  ===========
tt, 100 MHz            0.422       0.643       0.47
tt, 75 MHz             0.387       0.615       0.49
ss, 100 MHz            0.351       0.493       0.48
ss, 75 MHz             0.346       0.479       0.52
ff, 100 MHz            0.463       0.796       0.50
ff, 75 MHz             0.418       0.695       0.49
=====================  ==========  ==========  ===========

With the fitted slopes the +1 % step slips at every point (one to five
slips) and the -1 % step at none. With both slopes scaled by 1.4 neither
step slips at any point, the error settles within 25 ps 52 to 65 cycles
after the step, and the bandwidth at one LSB is 1.26 to 1.59 MHz.

The pulse width trim does not supply the late side. Model bench runs at the
slow corner and 100 MHz with the trim at 0 and 7 (schematic) gave the
slopes below.

=====  ==========  ===========  ============
WTRIM  Late        Early        Neutral (ps)
=====  ==========  ===========  ============
0      0.374       0.345        2.0
4      0.351       0.493        17.3
7      0.293       0.542        30.0
=====  ==========  ===========  ============

A wider pulse moves the neutral point later and strengthens the early side
at the expense of the late one, so no default trim holds the step at the
slow corner. The model's taper also saturates more gently than the fit's
largest late pulse (0.29 of a 153 ps error against 0.345 in the model), so
the needed slopes above are a lower bound. The runs and figures are in
``runs/model/gear.txt``.
