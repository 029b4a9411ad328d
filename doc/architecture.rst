Sokil second loop: detection, crossing, bias and standby
=======================================================

This note is the plan of the changes made after the first closed loop. The
first loop locked at typical only, because its sampler read the injected edge
of tap0 through a samp_clk delay set in the closed loop at typical, so that
an alignment error d parked the timing error at d / (1 - beta) (44 to 79 ps at
the slow and fast corners, beta 0.46 to 0.74).

1 Timing-error detection
------------------------

Two never-injected stages are placed in ring_core on vring. The first is a
copy of stage 0 (main inverters, cross-coupled latch, tied-off injection pair
and stop devices, and one node's band-bank slice on each of its two nodes,
switched by the same band bits), driven by ph3 and ph7, whose nodes sh0 and
sh4 cross where ph0 and ph4 would cross without the pulse. The second is a
copy of stage 1 driven by sh0 and sh4, whose nodes sh1 and sh5 cross where
ph1 and ph5 would. Every shadow node carries the gate loads that a ring node
drives (the next stage's main inverter, real or dummy, and a dummy copy of
the shadow's gate load), so it sees exactly the load of its ring node. The
shadow's gate load on ph3 and ph7 is copied as a dummy inverter gate pair on
the other six nodes. sh1 and sh5 are buffered by copies of the outbuf
ring-node and tap inverters, with a dummy gate pair standing in for the lane
driver's first stage, into shtap1 and shtap5. sh0 and sh4, which no longer
drive a buffer, carry a dummy gate pair of the outbuf ring-node inverter in
its place.

The comparison is made one stage after the injected one. The pulse shorts
ph0 to ph4 and holds both near the middle of the swing for its width, so any
threshold on those nodes is crossed at a time that depends on the pulse
shape, not only on the phase that the ring keeps. Stage 1 sees that
disturbance only through its inputs, and its nodes swing rail to rail again.
In an injected run at typical with fixed codes (runs/detector,
stage1_offsets), at the neutral point (no correction) the stage-0 requests
of the first detector differed from the shadow's by -29 ps, the differential
stage-0 crossings by -56 ps, and the differential stage-1 crossings by
0.0 ps, which followed 1.3 times the injection's correction over plus and
minus 40 ps of it.

A new block, detector, holds two NAND arbiters (mutual-exclusion latches with
a metastability filter): arbiter A compares the ring's request, tap1 high and
tap5 low, with the shadow's, shtap1 high and shtap5 low, and arbiter B the
same pairs the other way round. Each arbiter has two grant outputs, and both
grants of both arbiters are captured, so that an arbiter that has not
resolved by the capture instant gives no decision (both grants low) rather
than a default one; the logic then holds the code for that cycle. Each
arbiter resets while both of its inputs are low, which happens every ring
cycle, and holds its decision for half a ring period after the earlier
request. Five TSPC samplers with static output latches, all clocked by
samp_clk, capture both grants of arbiter A and of arbiter B and the level of
tap1 (taken two gates into the capture chain, so it holds until the capture
at the slow corner).

samp_clk is made inside the detector from the ring itself. The injection
pulse, delayed by eight inverters, arms a latch, and the first tap1 edge
after it (rising after a rising crossing of ph0, falling after a falling
one) fires samp_clk through a fixed chain of gates (an edge pulse, a NAND
and a driver, about 300 ps at typical), which also clears the latch. The
arbiters therefore get a time to resolve that scales with the corner like
their own delay, and the capture comes long before the requests fall half a
ring period after they rose. A samp_clk timed from ref_clk (the first
attempt) came before arbiter A resolved for a late ring at typical and
before the tap1 edge at the fast corner and 75 MHz, because the pulse-to-tap
delay and the RC delay scale differently with the corner (model bench runs
of those cells, ``runs/detector``).

Each arbiter reads the four taps through inverters of its own. A NAND
arbiter kicks its request gates when it resets, on the very edge that the
other arbiter compares next, which moved that edge by about 9 ps with the
previous decision while both arbiters shared the tap gates.

When the injection holds the rising crossing of ph0, the ring's ph1 edge
leads the shadow's sh1 edge exactly when the pulse pulled the ring earlier,
which is when the free-running ring was late (slow). The decision is
therefore the sign of the correction itself, beta e, and not the position of
an edge against a delayed clock. With an arbiter offset o (mismatch of the
shadow stages, their buffers and the arbiter), the loop balances at
e = -o / beta. Under the kit's mismatch o has a sigma of 9.1 ps at typical
with the request inverters at 0.25 um length (14.7 ps at minimum length),
of which the shadow stages give 3.2 to 3.6 ps (detoffset bench, schematic,
``runs/detector/offset_mismatch.txt``), so the offset must be nulled by a
calibration with injection off (section 7.4). A ring edge later than
the capture window gives a stale grant during a large phase error; injection
with beta of at least 0.45 removes such errors within two cycles, and the
logic counts these cycles as no decision once the level sample is
inconsistent.

The tap1 level sample tells which crossing is held. At samp_clk, tap1 is high
after a rising crossing of ph0 (one stage later) and low after a falling one. The logic uses
arbiter A when the level is high and arbiter B when it is low, so a ring that
locks on the falling crossing (ph4 rising at the pulse) is tracked with the
same sign. No decision is ever inverted.

Tap loads: tap1 and tap5 each drive a long (0.25 um) and a wider inverter (one for
each arbiter), tap1 also drives the capture clock, and every ring and
shadow tap carries dummies for the gates that it does not drive, so the eight taps load their buffers alike except
tap2, which also drives div8 (the spacing work that comes with the drawn
core equalises it).

The two shadow stages draw two stages' current from vring, half as much
again as the four ring stages. Against the first shadow design (five stages)
the second shadow adds a fifth, and the ring ran about 9% slower at the same
DAC code (three bands at typical in the run above). Every DAC unit is made a
fifth wider at the same gate bias, so the units keep their headroom, the
standby holding load is scaled by the same share, and the range and overlap
rows are measured again at every corner. Power grows by about 0.6 mW against
the 10 mW row.

Pulse gating (one pulse in 16 or 32 skipped, with a slow loop trimming
samp_clk) was the other choice. It was not taken because it needs a
calibration loop whose convergence is far slower than any transistor run
(one skipped sample in 16 cycles, at 2 to 3 ps a trim step over 40 steps),
so the transistor loop would rest on a trim preset found by a separate bench,
and because the model then carries half a trim step divided by (1 - beta)
into the timing error.

2 Frequency-tracking logic
--------------------------

The FTL steps the fine code once a reference cycle from the chosen decision:
"shadow first" means the free-running ring was early (fast), so the code goes
down. Acquisition steps one LSB a cycle, tracking integrates 1/16 LSB a
decision into a 6-bit code through a first-order sigma-delta (at most one code
step a cycle). The decision is registered on the ref_clk edge after samp_clk
(samp_clk follows the ref_clk edge through the pulse, the ring's stage-1 edge
and the capture chain, about 2 ns at typical and under 3.5 ns at the slow
corner with a quarter period of phase error, so there are more than 6.5 ns
of margin).

3 Ring supply and standby
-------------------------

- idac: the top two fine bits are thermometer-coded into three equal
  segments of 16 units, so no code step moves more than 16 units. The source
  bias is filtered by a res_high_po and MIM RC with a bypass switch that
  holds it through start-up, standby and the first microsecond after the
  ring's release. The plan's corner was near 1 MHz; the resistor is about 5
  kohm by the kit's model, so the corner is near 3 MHz. The bias's temperature slope is set so that the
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
    s[n]   = sign(k g(e[n]) - d + o + w[n]), or no decision while
             |k g(e[n]) - d + o| is inside the arbiter's dead zone
    c[n+1] = FTL(s[0..n])

where g(e) is the correction that one injection gives, fitted against e from
an injection run at the corner (it saturates and changes sign beyond a
quarter period, so the model can slip to the other crossing), e is wrapped to
one ring period, and the decision outside the capture window is that of the
offset alone. T(b, c) comes from the ring bench at the corner, o and the
dead zone from a detector bench. cocotb runs the RTL against this model.

k and d describe what the detector sees of a correction. The first request
of the held arbiter after a pulse (tap1 high and tap5 low for arbiter A)
moves k times the ring's lasting shift g, and at g = 0 it stands d from the
shadow's request beyond their free-running difference. Both are fitted at
the corner from the five pulses of the injection run, on a line through
those whose shift lies within 40 ps, which must hold both signs and span at
least 20 ps. On the CI rehearsal's injection records k was 1.18 to 1.32,
and d was -4.4 and -2.6 ps at ss, 0.2 and 1.5 ps at tt and 2.1 and 1.7 ps
at ff (100 and 75 MHz). Without them the model and the settling run
balanced up to 16 ps later than the transistor loop at ss, because each ps
of d moves the balance by about 1 / (k beta) ps
(``runs/loop4/settle_lock_point.txt``). The settling run's behavioural
shadow shows the same edge: the first stage-1 crossing after a pulse stands
k g - d from the ring's.

6 Loop bench and CPU time
-------------------------

This section describes the second loop's two-run bench. Its settling run
and the fit shared through a store are gone; section 7.5 describes the
bench as it stands.

The closed loop on transistors costs 13 to 28 CPU-s a reference cycle on
this machine (about 1000 time points a cycle at a step of a ring period over
125, ``runs/loop2``). The figures of the loop rows need a 32-cycle window,
two wakes of about 28 cycles each and 64 cycles after a 1% reference step,
about 150 cycles or 33 to 70 CPU-minutes a point, which is over the 30
minutes at which the specification's two-run fallback applies. The loop
bench therefore makes two runs at every corner and reference end, side by
side, and every figure that it prints names its run (settle_* and tran_*).

Both runs take the corner fit of the model bench (tuning of the target band,
beta for early and late errors, the neutral point, the taper, the ring's
release, the shadow's skew). The fit is made once for each corner and
reference end and stored under ``build/fits`` by a hash of the header, the
netlist, the sources of the cells and benches and the point's settings,
under a file lock, so whichever bench asks first pays for it and the other
reads it.

The settling run simulates refrx, injpulse, the two phase buffers that feed
tap1 and tap5, the detector with its shadow tap gates and the gate loads of
the ring and the DAC on inj_p, inj_n and run, all on transistors, with the
controller in d_cosim. The ring with its DAC and div8 is a behavioural model
in SystemVerilog beside the controller in the same d_cosim instance
(``benches/behavioural/sokil_dco.sv``). It keeps the ring's phase in time
at femtosecond resolution, runs at the fitted ``T(band, fine)`` of the code
in force, and drives ph1, ph5 and the shadow's sh1, sh5 through dac_bridges
with the fitted node swing and rise time. At each pulse it takes the error
e of the crossing of ph0 nearer the neutral point and moves every edge from
the first stage-0 crossing after the pulse's start by the fitted g(e), with
the taper and both slopes. At the one stage-1 crossing after that edge the
shadow, driven from stage 3, stands k g - d later than the ring's crossing
(section 5), with g positive for a ring pulled earlier. Because the
d_cosim output delay and half the node ramp are sent ahead of every edge,
the pull is put in at the ref_clk edge from the centre that the previous
pulse's lead predicts, and the pulse then corrects it (or takes it back when
no pulse comes). The adc_bridges into d_cosim report a crossing at the
first time point after it, up to 38 ps late at a tenth of a ring cycle, so
a ladder of voltage switches on a node of their own, controlled by inj_p,
ref_clk and run, puts a time point within 0.1 ps of each crossing
(``runs/loop4/settle_cost.txt``). A low run stops the model, and a rising run starts it with
the release lead that the fit measures on transistors. div_clk counts ph2 as
div8 does and is held low while en_div is low. The model's period follows a
code change at once, so the DAC's settling after a step is not in this run.

The settling run's schedule at every reference frequency, in reference
cycles: preset with the ring stopped (about 15), a 20 degree reference step
5.5 cycles after the release, 10 cycles of settling and the 32-cycle window
(settle_locked, settle_te_ps), two standby periods of two cycles, each
followed by a reference step of plus and then minus T_out/6 at the first
reference peak after the releasing pulse and 26 judged cycles, of which the
last six must hold lock (relock_cycles, relock0_initial_deg and
relock1_initial_deg), and a 1%
reference step with 64 cycles after it, which the cycle model predicts from
the run's own state at the step (e, fine code and the FTL integrator), with
the same fit (model_phase_err_pct, model_fine_err_pct). The fine trajectory
is compared as the integrator's code with its fraction, because the fine
code itself dithers by one LSB around it. The errors are the ring model's
own, which are exact; the relock count runs from the standby pin's fall to
the first cycle of the in-lock stretch that ends the segment.

The transistor run simulates the whole analog top with the controller in
d_cosim, preset to the fit's code through the controller's registers without
tracking, so that it starts as a cold start does after the band search: wake
releases the ring at once, it runs free for four cycles, and injection
starts with the FTL in acquisition. The fit's code lands one to five LSB from
the code at which the released ring holds the pulse, because the fit's
tuning runs see the ring soon after its release, and acquisition removes
that offset before the window. Acquisition settles into a limit cycle of
four to ten codes and hands over to tracking after its fourth reversal, 16
to 29 cycles after the first pulse (29 at ss 100 MHz in the CI rehearsal of
this landing), so the run holds 34 cycles after the first pulse, then a
10-cycle window (tran_te_ps, tran_spur_dbc, tran_power_mw) in which the
controller must be tracking (tran_track_window, which locked needs), then
reference steps of plus and minus 20 degrees, each followed by two cycles.
The
largest time step is a sixtieth of a ring cycle, which holds each cycle's
error within about 1 ps of 125 steps at half the time points
(``runs/loop4/inlock_steps.txt``). Every reference cycle from
the window on must hold exactly eight ring cycles (tran_count_ok, edges
counted in windows that start half a ring period after each pulse), and
every decision that the controller reads must have the sign of the measured
error where that error exceeds the fit's offset and dead zone over beta plus
3 ps (tran_sign_ok, tran_sign_judged).

The rows take their figures as follows. locked is 1 when the settling run
locks and the transistor run holds the count and the sign. te_ps is the
worse of settle_te_ps and tran_te_ps. relock_cycles and the model rows come
from the settling run, spur_dbc and power_mw from the transistor run (the
analog top's supply; the controller draws nothing in d_cosim).

Budget: at most 15 CPU-minutes a loop run, twelve runs (a settling and a
transistor run at each of six points) beside six corner fits and three ring
runs, within a CI of 30 minutes on 8 cores and 200 CPU-minutes in all. The
CPU of each run and of the fit is printed with its figures.

7 Repairs of the second loop
----------------------------

The second loop locked at five of six points. Its bias moves against the
ring at the legal crossings, its wake latch does not set when cold, a 1%
reference step slips whole ring cycles while lock stays asserted, and its
loop rows took figures from a behavioural ring. This section plans the
repairs.

7.1 Bias that follows the ring
..............................

The ring bench at the seven crossing points (``runs/crossings``) gives, for
each point, the window of DAC base current (fine 0) in which one current
reaches both 582 and 824 MHz over the bands. The windows, in mA, are listed
below.

============================  ===========  ==================
Point                         Window       Resistor bias gave
============================  ===========  ==================
tt 25 C 1.80 V                0.93-1.46    1.137
ss 125 C 1.71 V, rc high      1.12-1.99    1.255
ff -40 C 1.89 V, rc low       0.81-1.14    1.089
ss -40 C 1.71 V               1.06-1.79    0.823
ff 125 C 1.71 V               0.81-1.13    1.465
ss 125 C 1.71 V, rc low       0.95-1.33    1.487
ff -40 C 1.89 V, rc high      0.89-1.56    0.897
============================  ===========  ==================

The ring needs about 40% more current with high cap and slow devices than
with low cap and fast ones, and almost no change with temperature. A
resistor-referenced core moves with the resistor corner and with
temperature, and the seven windows share only 1.12 to 1.13 mA.

The new reference is a switched-MIM resistor clocked by ref_clk. A MIM
capacitor Cs is charged to a node X and discharged to vss once a reference
cycle by two non-overlapping phases made from ref_clk, so it draws
Cs Vx f_ref from X. A five-transistor amplifier holds X at Vr, a fraction of
vdd set by a res_high_po divider, by driving the gate of the pfet that feeds
X, and that gate is the diode reference of the DAC sources (through the
existing RC filter and its bypass). The core current is therefore
Cs r vdd f_ref with r the divider ratio. It follows the MIM corner and the
supply, has no temperature term beyond the MIM's, and is proportional to the
reference frequency, so the ring's free-running frequency follows 8 f_ref
and the band that holds the target is nearly the same at 75 and 100 MHz.

With the current proportional to f_ref, each window above widens at its top
by 100/75, since a current I at 100 MHz becomes 0.75 I at 75 MHz: the low end
must still reach 824 MHz at 100 MHz, and the high end only 582 MHz at
75 MHz. Expressed as the current at 100 MHz and nominal MIM and supply, and
with the MIM taken at plus or minus 10% and the supply at 1.71 and 1.89 V
where each point has them, the seven windows then share 1.12 to 1.59 mA.
The design centre is 1.33 mA at 100 MHz, about 17% from either edge. Slow and
fast devices are not followed by the reference. The windows show that the
band bank covers them once the temperature and resistor terms are gone.

Numbers for the first cut: Cs about 1 pF, Vr about 0.5 vdd, so the core
carries about 90 uA at 100 MHz and the DAC mirrors it about 15 times. A
reservoir MIM on X of about 20 pF keeps the ripple at X within about 5%, the
amplifier's bandwidth of about 2 MHz attenuates it about 40 times at 75 MHz,
and the RC filter on pb (corner near 3 MHz) by as much again, so the
reference ripple on the ring current stays below 1e-4 of it and the spur
row keeps its margin. The loop settles to 0.1% in about 0.6 us, so the
sequencer's bias wait (BIASWAIT) is raised to cover it, about 64 reference
cycles, which the cold start budget (750 cycles at 75 MHz) carries.

The phases run only while en_bias is high. Without reference edges the
capacitor stops drawing current, X rises and the amplifier turns the source
off within about 100 ns. The div_clk watchdog fires after four div_clk
cycles (about 40 ns), before the ring slows appreciably, and the restarted
search waits for the bias again.

The ring bench measures the range rows at the reference end that sets each
of them: the lowest frequency with a 75 MHz reference and the highest with
a 100 MHz reference, and the band overlap at both ends over the bands that
reach 600 to 800 MHz at that end.

The alternative, a coarse current range stepped by the band search when it
runs out of bands, was not taken. It leaves the temperature term of a
resistor reference in place, so a ring tracked across a drift from -40 to
125 C would leave the fine range and re-band.

The DAC keeps its headroom at 1.71 V and 125 C with room for the extracted
ring. nfet_01v8_lvt may be used for the ring's main nfets where that is
needed for speed, which also lowers vring.

Status. The reference was built as a design study and is not in the loop
(``runs/bias/switched_mim.txt``). The fault reading of this section (review
section 8, N1, N2, N6, N9) and the study changed it: the switched node sits
at 3/4 vdd, since the pfet threshold is near 1 V, the amplifier drives a
degenerated sink under the source diode with an 18 pF dominant pole, and the
reservoir is 4 pF. It meets the range rows at the three corners and at four
crossing points, misses range_high at ss 125 C with res and cap low
(769.3 MHz), and needs more than 300 reference cycles of bias wait at the
slow corners, because its loop gain rests on two resistors. The model does
not yet carry the bias's response to the reference. Until then the product
keeps the weak-inversion core, whose resistor is now res_high_po.

7.2 Wake latch
..............

The wake latch of injpulse is made non-ratioed: its feedback is cut while it
is transparent, so the pass gate never fights a keeper. It must set at
-40 C and 1.71 V at ss and tt, and release the ring at every crossing point. The
keeper is a clocked inverter cut off while ref_clk is low, and run now sets
at all eight points (``runs/crossings/wake_latch.txt``).

7.3 Tracking gear and lock
..........................

After a 1% reference step (about ten fine LSB) the injection alone holds
0.6 to 0.9% while tracking moves a sixteenth of an LSB a decision, so the ring
slips from about the seventh cycle on. Tracking gains a gear: after a run of
G equal decisions the integrator steps whole LSBs, one a decision, and the
first reversal returns it to the fine rate. The gear never steps past a rail.

The gear must not widen the FTL bandwidth past 2 MHz at one LSB peak FM. At
fm near the bandwidth the decisions run in one sign for half the modulation
period, 25 cycles at 100 MHz for 2 MHz, so a gear that engages after fewer
cycles lifts the response above 0.707 there. G is therefore chosen with the
model between the slip at the step (which wants G small) and the bandwidth
(which wants G at least the half period at 2 MHz), and where no G serves
both, the late side of the injection is strengthened (a wider default pulse
trim) until the step is held for G cycles. The model must show a 1% step of
either sign without a slip at every corner fit and both reference ends.

The model contradicts part of this. At one LSB peak FM the runs of equal
decisions reach 40 cycles, so G is 48, and 2 LSB are given back at the
reversal so that the gear does not hunt; ftl_bw then stays at 1.28 to
1.72 MHz. The gear recovers the code in 52 to 66 cycles, but the +1% step
still slips 1 to 5 times at every corner fit, because the first slip comes
6 to 11 cycles after the step, before any run reaches G. A wider pulse trim
does not help: at ss and 100 MHz beta late is 0.374, 0.351 and 0.293 at
trims 0, 4 and 7 while beta early rises, so the width moves strength from
the late side to the early side. The injection itself must become about 1.4
times stronger on both sides (``runs/model/gear.txt``), which is a change of
the ring core's injection devices.

The transistors contradict that in turn. A 6 um nfet_01v8_lvt shorting
device with finer pulse trims raised beta to 0.51 to 0.56 late and 0.67 to
0.84 early at every fit, and the model then holds both steps without a slip
(``runs/inject/strength.txt``, schematic fits, model). Mapped on transistors
at ss 100 MHz, though, the late correction peaks near 71 ps a pulse at about
170 ps of error, whatever the device's width beyond 6 um, while a +1% step
drifts 100 ps a cycle at 100 MHz and 133 ps at 75 MHz. A short across one
stage can advance a late ring by only part of a stage delay, so no stronger
pair can hold the step alone, and the model's taper overstates the late
peak (107 ps on the same fit). The stronger pair is not applied. The step
needs frequency help from tracking within a few cycles of it, or a second
injection point, and the model needs a late correction fitted from pulses
out to about 250 ps.

Lock falls when the ring slips: a window whose decisions do not balance
clears lock. WINDOW is clamped to 24 or more, where W plus or minus 1 still
separates a seventh or ninth harmonic. The watchdog is armed in the band
search, and the search restarts on its alarm. Standby is honoured in every
state, the failed one included. The watchdog is cleared while wake is low,
and STATUS reads synchronized flags only.

7.4 Detector offset under mismatch
..................................

A fixed-seed run of 30 mismatch samples of the detection path (shadow
stages with their ring stages, the tap and shadow buffers, the arbiters) at
typical gives the spread of the arbiter offset o. The loop balances at
TE = o / (k beta), so the worst corner's TE from three sigma of o must stay
within the te row's margin, or the path is sized up.

The run (detoffset bench, 30 samples at typical, schematic) gives a mean of
-0.8 ps and a sigma of 9.1 ps after the first request inverters were made
0.84/1.68 um at 0.25 um length, against 14.7 ps before, so the mean plus
three sigma is 28.2 ps against 2.0 ps. The shadow stages, which stay copies
of the ring stages, give about 11 ps of three sigma on their own, so no
sizing of the detector reaches the margin. The offset must be nulled at
start-up: with injection off the ring and the shadow are nominally aligned,
and the controller can step a trim on the shadow path (about plus or minus
30 ps in steps of 0.5 ps or less) until the decisions balance. That
calibration is not built.

7.5 Loop bench on transistors
.............................

Every loop row that names transistors takes its figure from one transistor
run of the whole top with the controller in d_cosim, at each corner and
reference end. The bench makes its own corner fit (no store, no other
bench's results) at most 3 CPU-minutes a point, and presets the codes
through the controller's registers in tracking. The schedule, in reference
cycles:

=====================================  ======  ==========================================
Segment                                Cycles  Figures
=====================================  ======  ==========================================
release and settle in tracking          12     settling judged, not assumed
window                                  10     te, beta, spur, power by block, count, sign
neutral-point steps, both signs         12     neutral point c and its uncertainty
standby, wake at +60 degrees            24     relock_cycles, relock0_initial_deg
standby, wake at -60 degrees            24     relock_cycles, relock1_initial_deg
1% reference step                       30     model_fine, model_phase
=====================================  ======  ==========================================

The neutral point is fitted on this run's own pulses from reference phase
steps of 15 to 30 ps of both signs, and te and the sign of each decision are
judged against it. A wake whose error at its first pulse is outside 60 plus
or minus 10 degrees fails the bench. The model's prediction after the step
starts from the run's own state at the step, with the run's own fit.

At about 12 CPU-s a reference cycle, 112 cycles cost about 22 CPU-minutes a
point. With six points, twelve fits (model and loop bench each make their
own) and three ring runs, CI is about 190 CPU-minutes.

What is built. The fit moved to its own module, which the model and loop
benches each call in their own run, and the store is gone. The fit costs
about 410 to 490 CPU-s a point (model bench runs at tt 100, ss 75 and ff
100 MHz on a loaded machine, ``runs/model/fit_cost.txt``): its tuning runs
and probe see the detector as its input loads and the divider as the gates
on its clock, and the injection run alone still takes 180 to 200 CPU-s.

The loop bench has two transistor runs. The window run, which CI makes at
every point, starts in acquisition from the fit's code and gives lock, te,
spur and power from a 34-cycle settle, a 10-cycle window and two sign-test
steps of 20 degrees. The full run (``make loop-full``, the loop bench with
``SOKIL_LOOP_RUN=full``) is one paused ngspice session: the bench stops the
transient before each step and wake, reads the run's own edges, alters the
controls of the reference phase and the standby pin, and resumes. It judges
the settle online from cycle 12, opens the window at cycle 40, fits the
neutral point on two aimed phase steps of 45 ps, wakes twice at plus and
minus 60 degrees, and ends with the 1% step and 36 cycles. The first pulse
after a reference phase step follows only 85 to 88% of it (the receiver's
AC coupling), so the wake steps are scaled by the fraction measured on the
run's own neutral-point steps. At tt and ss 100 MHz it took 146 and 147
cycles at 14.6 to 18.9 CPU-s a cycle (36 to 46 CPU-minutes a point), too
long for CI's budget, so relock, model_fine and model_phase stay on the
pending list with its figures (``runs/loop6/attempts.txt``).

7.6 Offset calibration of the detector
......................................

The calibration nulls each arbiter's offset with injection off, where the
ring's stage 0 and the shadow's stage 0 are driven by the same nodes (ph3
and ph7), so the decisions of both arbiters read the mismatch of stage 0,
stage 1, their buffers and the arbiter together. The systematic part of the
detection line (d, -4.4 to 2.0 ps at zero shift in the corner fits) is not
removed by it and is carried by the te row's remaining margin.

Each arbiter gets its own signed delay trim with matched switched-load banks
on both inputs of its shadow request (sa1n and sa5n for A, sb5n and sb1n for
B), driven by one code, and fixed half-scale loads on both inputs of the
ring's request, so that mid-code is balanced and every request still rises
with the stage-1 crossing. The trim covers at least four sigma of the
offset at every corner, with a step of at most 0.5 ps at the slow corner,
from 8 bits or a sub-binary bank; the whole step table is measured, not
only the step at mid-code. The trims reset to mid-code, are static in lock
and are held through standby.

During calibration inj_en gates only the drive of the injection pair, so
the pulse generator still arms samp_clk as in lock, and an edge select from
the controller makes samp_clk fire on a rising tap1 edge for arbiter A and a
falling one for B, alternating cycle by cycle. A capture toggle that each
samp_clk flips tells a new capture from a stale one.

The calibration runs after the band search at the chosen band and fine
code, and again after every re-band and watchdog restart, but not at wake.
Each bit takes an odd number of valid decisions of its arbiter within a
cycle limit, with the watchdog armed. The calibration fails (STATUS.cal_fail)
only when the final code and its neighbour do not bracket the balance; the
part then continues with that code. A CTRL.calibrate write is taken in idle
and lock only: lock clears, the FTL freezes, the codes stay, and the return
is as after a wake, with a fresh window. CALA and CALB can be read and
preset like the band and fine codes.

The row detector_offset is judged in lock: after the calibration each
mismatch sample's neutral point is measured in an injected run at fixed
codes with reference phase steps of both signs, at the slow corner. To keep
CI's budget, the bench measures each sample's offset and bit weights in a
few injection-off cycles (one decision a code is enough in a noiseless run),
runs the controller's search against them, and confirms the final code and
its neighbour on transistors; the full transistor search of the worst
samples is a make target. Drift of the calibrated offset over temperature
and supply is measured per sample. The findings that shaped this plan are
in the design review's findings on the calibration plan. None of it is
built yet.
