Sokil second loop: detection, crossing, bias and standby
=======================================================

This note is the plan of the changes made after the first closed loop. The
first loop locked at typical only, because its sampler read the injected edge
of tap0 through a samp_clk delay set in the closed loop at typical, so that
an alignment error d parked the timing error at d / (1 - beta) (44 to 79 ps at
the slow and fast corners, beta 0.46 to 0.74).

1 Timing-error detection
------------------------

A shadow of stage 0 is placed in ring_core on vring. It is a copy of the
stage (main inverters, cross-coupled latch, tied-off injection pair and stop
devices, and one node's band-bank slice on each of its two nodes, switched by
the same band bits), driven by ph3 and ph7 and never injected. Each shadow
node also carries the gate loads that a ring node drives (a dummy main
inverter for the next stage and a dummy copy of the shadow's own gate load),
so that it sees exactly the load of ph0 and ph4. Its nodes sh0
and sh4 therefore cross where ph0 and ph4 would cross without the pulse. Its
gate load on ph3 and ph7 (one main inverter each) is copied as a dummy
inverter gate pair on the other six nodes, so every ring node still carries
the same load. sh0 and sh4 are buffered by copies of the outbuf ring-node and
tap inverters, with a dummy gate pair standing in for the lane driver's first
stage, into shtap0 and shtap4.

A new block, detector, holds two NAND arbiters (mutual-exclusion latches with
a metastability filter): arbiter A compares the ring's request, tap0 high and
tap4 low, with the shadow's, shtap0 high and shtap4 low, and arbiter B the
same pairs the other way round. A request on the rising edge of tap0 alone
was tried first and read the wrong sign on the injected ring, because the
pulse holds both stage-0 nodes above the tap inverter's trip point and lifts
tap0 early. Each arbiter has two grant
outputs, and both grants of both arbiters are captured, so that an arbiter
that has not resolved by the capture instant gives no decision (both grants
low) rather than a default one; the logic then holds the code for that
cycle. The shadow taps carry the same sampler and arbiter input loads as tap0
and tap4. Each arbiter resets while both of
its inputs are low, which happens every ring cycle, and holds its decision for
half a ring period after the later rising edge. Three TSPC samplers with
static output latches, all clocked by samp_clk, capture arbiter A, arbiter B
and the level of tap0. samp_clk is moved to about 445 ps after the pulse
centre at typical (302 ps at the fast corner, 671 ps at the slow one) (it comes from the same reference edge through the injpulse replica
chain and extra inverter delay), inside the window from the arbiters'
resolution (about 100 ps after the edges) to the falling edges (half a ring
period, 625 to 833 ps).

When the injection holds the rising crossing of ph0, the ring edge at tap0
leads the shadow's edge exactly when the pulse pulled the ring earlier, which
is when the free-running ring was late (slow). The decision is therefore the
sign of the correction itself, beta e, and not the position of an edge
against a delayed clock. With an arbiter offset o (mismatch of the shadow
stage, its buffers and the arbiter, a few ps), the loop balances at
e = -o / beta, about 10 ps for o = 3 ps at beta = 0.3. The samp_clk instant
does not enter the lock point while the arbiter resolves before it; an
unresolved arbiter is read as no decision. A ring edge later than the
capture window (about (1 - beta) e + 150 ps beyond samp_clk, so e of 200 to
300 ps at the fast corner) gives a stale grant during a large phase error;
injection with beta of at least 0.45 removes such errors within two cycles,
and the logic counts these cycles as no decision once the level sample is
inconsistent.

The tap0 level sample tells which crossing is held. At samp_clk, tap0 is high
a quarter ring period after a rising crossing of ph0 and low after a falling
one. The logic uses arbiter A when the level is high and arbiter B when it is
low, so a ring that locks on the falling crossing (ph4 rising at the pulse)
is tracked with the same sign. No decision is ever inverted.

Tap loads: tap0 drives the level sampler and arbiter A, tap4 drives arbiter
B and a dummy sampler input, and every other tap carries a dummy sampler
input and a dummy arbiter input, so the eight taps load their buffers alike
except tap2, which also drives div8 (the spacing work that comes with the drawn core
equalises it).

Pulse gating (one pulse in 16 or 32 skipped, with a slow loop trimming
samp_clk) was the other choice. It was not taken because it needs a
calibration loop whose convergence is far slower than any transistor run
(one skipped sample in 16 cycles, at 2 to 3 ps a trim step over 40 steps),
so the transistor loop would rest on a trim preset found by a separate bench,
and because the model then carries half a trim step divided by (1 - beta)
into the timing error. The shadow adds one stage's current to vring (about
a quarter more ring current, 0.5 to 0.7 mW) and about 60 devices.

2 Frequency-tracking logic
--------------------------

The FTL steps the fine code once a reference cycle from the chosen decision:
"shadow first" means the free-running ring was early (fast), so the code goes
down. Acquisition steps one LSB a cycle, tracking integrates 1/16 LSB a
decision into a 6-bit code through a first-order sigma-delta (at most one code
step a cycle). The decision is registered on the ref_clk edge after samp_clk
(samp_clk is about 1.3 ns after the ref_clk edge, so there is 7.5 to 12 ns of
margin).

3 Ring supply and standby
-------------------------

- idac: the top two fine bits are thermometer-coded into three equal
  segments of 16 units, so no code step moves more than 16 units. The source
  bias is filtered by a res_high_po and MIM RC (corner near 1 MHz) with a
  start-up bypass switch. The bias's temperature slope is set so that the
  bands cover 600 to 800 MHz at the three corners and at the crossings
  (ss at -40 C and 1.71 V, ff at 125 C and 1.71 V).
- The pulse width trim keeps beta at 0.45 or more at every corner, so that a
  1% reference step, whose drift of 0.08 T a cycle injection holds at
  0.08 T / beta, stays well inside a quarter period and the ring does not slip
  to the other crossing while the FTL follows.
- In standby (run low) the ring current is steered into a holding load that
  copies the running ring's V-I, so vring does not sag and the stop devices do
  not fight the current source. run is released by the first injection
  pulse after the controller raises its wake request, so the ring restarts
  from the injected crossing with a phase error that does not depend on the
  corner.
- The band bank uses single MIMs for bits 2 to 4 and series strings only for
  the two smallest bits, with one switch a bit, to cut floating plates and the
  simulation time.

4 Controller
------------

sokil_ctrl runs on ref_clk and holds the sequencer (bias, ring and divider
enables, then the band search, then injection and the FTL), a band search
(successive approximation on band bits 4 to 1 with trials that end as
soon as the count of both div_clk edges departs from twice the cycle count,
then one long count of 128 cycles on the chosen band that sets the fine
preset and, where the preset falls more than 12 codes from mid-scale, one
more long count on the neighbouring band; at most 430 cycles to lock on the
model, 5.7 us at 75 MHz), the FTL, lock and loss-of-lock detection
(count W plus or minus 1, two bad windows for loss of lock), a div_clk
watchdog that sets lol when ref_clk stops for four div_clk cycles, standby
(lock cleared on entry, loss of lock held off, a fresh window after wake, and
wake resumes tracking with the stored codes), a band step and restart of
acquisition when the fine code rails, and an APB register block with test
registers through which a bench presets band, fine and the state.

5 Model
-------

One sample a reference cycle:

    e[n+1] = (1 - beta) e[n] + N T(b, c[n]) - T_ref
    s[n]   = sign(g(e[n]) + o + w[n]), or no decision while |g(e[n]) + o| is
             inside the arbiter's dead zone
    c[n+1] = FTL(s[0..n])

where g(e) is the correction that one injection gives, fitted against e from
an injection run at the corner (it saturates and changes sign beyond a
quarter period, so the model can slip to the other crossing), e is wrapped to
one ring period, and the decision outside the capture window is that of the
offset alone. T(b, c) comes from the ring bench at the corner, o and the
dead zone from a detector bench. cocotb runs the RTL against this model.

6 Loop bench and CPU time
-------------------------

The loop bench measures the blocks at the corner (a short ring run around the
target band, one injection run, the detector's offset), presets the codes
from that fit through the controller's test registers, starts within two LSB
of the settled code, then runs settle, two standby and wake cycles with the
reference stepped by plus and minus T_out/6 from the second reference edge
after the ring's release (the first pulse releases the ring aligned), and
the first error sample checked against 60 degrees, and a 1% reference step
that is compared with the model. Budget: at most 15 CPU-minutes a run, six
runs, about 90 CPU-minutes, within a CI of 30 minutes on 8 cores and 200
CPU-minutes in all. The cost of one reference cycle of the whole deck is
measured first; where a corner's run would exceed 30 minutes, the
specification's two-run fallback is built for it.
