Sokil design failures
=====================

Each failure met while the first loop was built is kept here with its cause
and its fix. The block notes in ``doc/notes`` keep the failures met inside a
single block.

1 Loop locked on the wrong crossing
-----------------------------------

A closed-loop run at typical started with the ring 60 degrees late at the
first pulse. The fine code then walked away from the target by one step a
cycle, with every decision reading early.

Cause. The injection pair shorts ph0 to ph4, so it forces a differential
crossing at the pulse and can hold either the rising or the falling crossing
of ph0. The sampler reads tap0, whose sense is inverted when the falling
crossing is held, so the frequency-tracking loop pushes the ring further away
until injection lets go. A fixed-code run (no logic) started 68 degrees late
moved the edge 88 ps and then 68 ps further late and settled on the falling
crossing. A run started 34 degrees early settled on the rising one.

Fix. The loop bench now starts the ring 60 degrees early, inside the rising
crossing's pull-in range, and prints the start error it measured. The logic
must still resolve the polarity at cold start; that item stays on the pending
list as ``polarity`` (a quadrature sample of tap6 at samp_clk tells the two
crossings apart).

2 Simulation time of the mixed-signal loop
------------------------------------------

The first closed-loop deck ran at about 0.2 ns of simulated time a second,
which puts a 64-cycle run over an hour.

Cause. Static logic levels were driven through kit buffers (about 100 extra
transistors evaluated at every step), and any XSPICE event node (a single
adc_bridge on the reset line is enough) doubles the number of time points,
1321 of 4895 of them rejected, against 2416 with none rejected without it.

Fix. Static controls and the fine code are driven through 1 kohm, the output
resistance of a small gate, and the four interpolator inputs of a lane are
lumped into one gate pair of the same capacitance. The loop run takes at
most 100 time steps a ring cycle and 64 reference cycles. The d_cosim cost
stays, because the logic must run inside the loop.

3 Timing error set by the sampler's alignment
---------------------------------------------

With samp_clk as first drawn (86 ps after the pulse center at typical), the
loop settled with the fine code five steps below its free-running match and
a timing error of 35 to 46 ps, every decision reading early.

Cause. The sampler reads tap0 while the injection pair acts on ph0, so it
sees the injected edge, which is already pulled towards the lock point, and
only a share (1 - beta) of the error before injection. A decision threshold
that sits d late of the lock point parks the error at d / (1 - beta), which
is 2.5 to 3.5 times d at the measured beta of 0.6 to 0.7.

Fix. The samp_clk delay (the MIM on the replica's ring-node stand-in in
injpulse) was set in the closed loop at typical: lengths of 2.9 to 3.2 um
gave lock with a timing error of 14 to 23 ps, and 3.05 um was chosen
(``runs/align``). The amplification stays, so the alignment at the slow and
fast corners and at 75 MHz is open; sampling an edge that the pulse has not
yet touched (the preceding phase, timed one stage earlier) would remove it.

4 Step at the DAC's major carry
-------------------------------

In a loop run that tracked across fine codes 31 and 32, the timing error
jumped by 32 ps where one code step gives about 10 ps.

Cause. The binary DAC's step from 31 to 32 is larger than one LSB at that
run's ring (about two LSB of drift a reference cycle), so the dither between
those codes moves the error by twice the usual amount.

Fix. None yet in the DAC. With the ring of the current schematic the loop
settles on codes 31 to 33 and the error stayed within 15 ps, which covers
this case at typical only. A segmented top bit would remove it.

5 Fast-corner loop over the run-time limit
------------------------------------------

In the first sign-off run both fast-corner loop runs (ff_n40C_1v89 at 75 and
100 MHz) were stopped by the bench's 40-minute limit, while the typical and
slow runs took 26 to 39 CPU-minutes.

Cause. At the fast corner every preset run needs source stepping for its
operating point, and the faster edges take more time steps a ring cycle, so
the seven preset runs and the 72-cycle loop take about an hour with eight runs
sharing the cores.

Fix. The loop bench's limit is raised to 100 minutes, so that the fast corner
gives its figures (2258 and 2597 CPU-seconds at 100 and 75 MHz, run alone). The specification's fallback for a corner over 30 minutes
(a behavioural settling run and ten cycles on transistors) is not built yet
and stays with the row lock on the pending list.

6 Bias that did not start after en rose
---------------------------------------

In the first closed-loop run of the second loop the ring never oscillated.
vring stayed near 0.26 V, although en_bias had risen 140 ns before the
release and the ring bench and the model bench had run the same idac well.

Cause. Those benches hold en_bias high from the operating point, where the
solver finds the running bias at once. Started from en low, the core stuck
near zero current, because its start-up sink was so weak that the kick ended
at a tiny current, and the core's gate node carries the 40-unit mirror
(about 6 pF) charged at the core current of about 7 uA. The timer of the
filter bypass was also reset while en was high and its switch was gated by
the inverted timer, so the bypass never acted (``runs/osc/bias_startup.txt``).

Fix. The core, its mirror and the start-up now run from power-up, en only
opens the sources and arms the bypass (two nfets in series), and the timer
is reset while en is low. vring reaches 99% of its value 300 ns after en
rises, at the cost of 0.32 mA drawn while the IP is disabled.

7 Ring release lost within the pulse
------------------------------------

With the bias mended, the ring still stayed stopped after wake, although the
set term of the release latch fell for each injection pulse.

Cause. The NAND latch drove run itself, about 250 fF of stage headers in
ring_core and the standby switch in idac. Within a 180 ps pulse run rose only
to 0.43 V, and the minimum-size device that was to pull holdb down never
held the latch.

Fix. The latch now drives a light node with a fast holdb path, and a
two-inverter buffer drives run. A block deck of injpulse alone with 250 fF
on run sets the latch on the first pulse after wake.

8 Loop preset several codes from the settled code
-------------------------------------------------

At typical and 100 MHz the loop bench presets fine code 46 from its own
free-running runs, and the loop settled at 40 to 42.

Cause. The free-running runs take 50 steps a ring cycle at ngspice's
default transient tolerance, while the loop deck, which holds XSPICE devices,
runs at the tolerance that ngspice forces to 1 for them (``runs/xspice``).
The two give ring frequencies about 0.4% apart here.

Fix. The loop starts in acquisition from the preset rather than in tracking,
and settles for 24 cycles before the lock window. Running the free-running
runs at the loop deck's tolerance would put the preset within a code, at
about twice their cost; it is not done yet.

9 Arbiters balanced with the ring early
---------------------------------------

In the typical loop run the decisions balanced with the timing error at -17
to -27 ps (ring early), although the shadow and ph0 cross within 0.1 ps
free-running and the arbiters' own offset is under 1 ps (model bench fit).

Cause. Each arbiter request waits for the later of its two tap
transitions (tap0 rising and tap4 falling). The pulse shorts ph0 to ph4, so
after it both nodes leave a common level near the middle of vring, and
ph4's fall through the tap inverter's low trip point comes later than in
the free-running shadow, whose nodes swing from the rails. The injected
request is therefore late by about 17 ps at zero error, and the loop parks
the ring early by that amount divided by beta.

Fix. The comparison moved one stage on: a second shadow stage, a copy of
stage 1 driven by the first shadow, is compared with ph1 and ph5 through
their taps. In an injected run at typical with fixed codes the differential
stage-1 crossings of ring and shadow agreed within 0.1 ps at the neutral
point, where the stage-0 requests had differed by 29 ps
(``runs/detector``, stage1_offsets). The extra stage on vring slowed the
ring by about 9%, and the DAC units were made a fifth wider.

10 Capture timed from the reference
-----------------------------------

With stage-1 detection and samp_clk still made from ref_clk through the
injpulse RC, the typical loop run read every decision as early and walked
the code down by four LSB (``runs/loop2``, a6).

Cause. The stage-1 requests come a stage delay later, and the RC delay and
the path from the pulse to tap1 scale differently over the corners. At
typical samp_clk came before arbiter A resolved for a late ring, so only
early decisions were captured, and at the fast corner and 75 MHz it came
before the tap1 edge itself (model bench runs of those cells).

Fix. The detector makes samp_clk from the first tap1 edge after each
pulse, through a fixed chain of gates. In injected runs with fixed codes
the capture came 300 ps after the tap1 edge at typical and 403 ps at the
slow corner, with 330 and 316 ps left before the next tap1 edge, and the
decisions changed sign within 2 ps of the injection's neutral point
(``runs/detector``, capture_runs).

11 Arbiters moving each other's edges
-------------------------------------

The model bench's sweep of the detector on ideal edges found arbiter
offsets of -16 and +8 ps where about 3 ps was expected, and a tap5 fall
that moved by 9 ps with arbiter B's previous decision.

Cause. Both arbiters took their requests from the same tap gates. A NAND
arbiter that resets swings its output against the request gates' overlap
capacitance, on the edge that the other arbiter compares next, and the
minimum tap inverter could not hold the node.

Fix. Each arbiter reads every tap through inverters of its own, so a reset
kick stays on that arbiter's inputs.

12 Bias kicked at the ring's release
------------------------------------

In the typical loop run with the ring-timed capture clock every decision
read early and the code walked down by three LSB while the timing error
stayed at -50 to -60 ps (``runs/loop2``, a7).

Cause. At release vring rose 22 mV from the level of the standby holding
load, which coupled 0.4 mV into the gate of the DAC sources. Their filter
(80 kohm on the sources' own gates and xcf) took over 200 ns to recover,
so the running ring sped up by about four fine LSB over 300 ns, and the
fit, taken soon after release, put the preset high.

Fix. The filter resistor is about 20 kohm and the holding pfet 16 um. The
step is about 10 mV and the ring still speeds up by about 0.4% over 100 ns
(free-running run at typical, ``runs/loop2``, a8), so the preset still lands
three to four LSB high and the loop bench settles for 40 cycles. A closer
holding load or a cascode on the sources stays open.

Fix, second step. pb is now held on pd through a 16 um nfet whenever en is
high and run is low, and for about 1 us after release. The switch's gate
falls at about 0.35 mV/ns from a copy of the core current, so its opening
moves pb by about 0.01 mV. pb settles within 20 ns at the typical and fast
corners and within 30 to 50 ns at the slow corner, and the ring's offset 20
ns after release fell from -0.32 to -0.15% at typical, -0.28 to -0.25% at
ss and -0.12 to -0.08% at ff (free-running runs of the ring and DAC,
``runs/idac/release_kick.txt``). A slower settling of about 0.08% at 20 to
50 ns after release remains at every corner with pb already settled, so
its cause lies outside the DAC and stays open. The filter resistor is about
5 kohm by the kit's model, not 20 kohm as the cell said, so the filter
corner is near 3 MHz, not the 1 MHz of the plan. The bias's faster early
settling also bent the fit's free-running line before the first pulse by
1.1 ps, so the model bench's first pulse now comes one reference cycle
later.

13 Behavioural ring pulled too late
-----------------------------------

In the first whole settling runs at typical (``runs/loop3/settling_runs.txt``,
r4) the ring model applied each pull when it saw the pulse start. Every edge
is sent ahead of its time by the d_cosim output delay and half its node ramp,
about 200 ps, so an early stage-1 edge more than about 60 ps before the
pulse centre was already sent, and 33 edges went out late over the run.

Cause. The pulse reaches the model through the adc_bridge only when it
starts, which is less time before the edges it must move than the model
needs to send them.

Fix. The model puts the pull in at the ref_clk edge, about 550 ps ahead of
the pulse, from the centre that the last pulse's lead predicts, moves only
the edges from the first stage-0 crossing after the pulse's start, corrects
the pull when the pulse comes elsewhere and takes it back when no pulse
comes. No stage-1 edge was late in the next runs (r5, r6).

14 Seven ring cycles in the release cycle
-----------------------------------------

In the loop bench's transistor run every reference cycle from the release
on was to hold eight ring cycles, and the release cycle held seven at
typical and at ss 75 MHz, with or without the bias nodes initialised
(``runs/loop3/inlock_attempts.txt``).

Cause. The first ring period after the releasing pulse is about 1.75 ns
against 1.25 ns at typical, and the next pulse holds the edge before it, so
one cycle is dropped once. Every later cycle holds eight.

Fix. The run counts from its 16-cycle window on, when it is in lock, and
prints the release cycle's count beside it. The first cycle after a wake is
the ring's restart, which the relock count covers.

15 Acquisition that never ended
-------------------------------

In the CI rehearsal of this landing the model bench's cold start at ss 75 MHz
never asserted lock at one of its eight target scales, so coldstart_us was
not printed (``runs/signoff``). The code sat at 38 of band 15 with the error
steady at 8 ps for 1700 cycles.

Cause. The ring at that code was so close to the target that the injection
alone held it at the balance point, where the detector gives no decision.
Acquisition ended only at the fourth sign change of the decisions, so with
no decisions the controller stayed in acquisition and never looked for lock.

Fix. Acquisition also ends after 16 injected cycles in a row without a
decision, with the integrator at the code in force (``sokil_ftl.sv``, and
``model/ftl.py`` bit-exact). The cold start at the same fit then locked at
all eight scales, worst 5.88 us (build run of the model's cold start on the
rehearsal's ss 75 MHz fit).

16 Reference spur of a run that was not in lock
-----------------------------------------------

In the CI rehearsal of this landing the reference spur at ss 100 MHz read
-31.79 dBc against -32, in the loop bench's transistor run, whose window
started four cycles after a release straight into tracking
(``runs/signoff``). The error in the window averaged -55 ps.

Cause. The fit's code was five LSB above the code at which the released
ring holds the pulse, because the fit's tuning runs see the ring 10 to 30 ns
after its release, while it is still slow (design failures, section 12).
Tracking moves a sixteenth of an LSB a decision, so the code could not come
back within the run, and every pulse pulled the ring by about 25 ps.

Fix. The transistor run is preset without tracking, so the FTL acquires
from the fit's code at one LSB a cycle and hands over to tracking at the
midpoint of its limit cycle. Acquisition overshoots into a limit cycle of
four to ten codes and ends after 18 to 22 cycles, so the window starts 24
cycles after the first pulse (``runs/loop3/inlock_acquisition.txt``).

17 Pulse centres read late in the settling run
----------------------------------------------

The settling run's behavioural ring reads each pulse's centre from inj_p
through an adc_bridge. In the rehearsal's tt 100 MHz deck the rising
crossings of inj_p reached the ring model 12 ps late on average and 38 ps
at worst, and the centres 9.8 ps late with a spread of 7 ps, which went
straight into te, relock and the model errors (``runs/loop4/settle_cost.txt``).

Cause. An adc_bridge reports a crossing at the first accepted time point
after it, and with a largest step of a tenth of a ring cycle that point can
fall tens of ps late.

Fix. Voltage switches on a node of their own, with thresholds at a ladder
of fractions of the supply and a fine one at mid-supply, make ngspice place
a time point on each crossing of inj_p, ref_clk and run, within 0.04 ps.
They load nothing. The run then costs 25% more time points, and KLU takes
back about as much.

18 Settling run balanced later than the transistor loop at ss
------------------------------------------------------------

In the CI rehearsal the settling run's mean error in lock was +9.6 and
+11.0 ps at ss 100 and 75 MHz, while the transistor runs' windows averaged
-6.1 and -3.2 ps, so the settling run missed te at ss (25.49 and 29.67 ps)
where the transistor loop met it (``runs/loop4/settle_lock_point.txt``).

Cause. The behavioural shadow showed the first stage-1 edge after a pulse
moved by exactly the ring's lasting shift g. On transistors the first tap1
edge moves 1.25 to 1.32 times g, and at g = 0 it stands 4 to 6 ps early
against the shadow's at ss and 3.5 to 4 ps late at ff, so the detector
balances at another error. Read at the arbiters' requests, which take the
later of two taps, the figures are 1.18 to 1.32 and -4.4 to +2.1 ps.

Fix. The fit draws a line through the pulses within 40 ps of shift (k and
d, from the requests), and the model and the settling run's shadow both
use it. With the tap1 figures put into the rehearsal's fits the settling
run locked at ss with te 17.7 and 22.5 ps.

19 Transistor window still in acquisition
-----------------------------------------

In the CI rehearsal of commit 2422b5a the transistor run at ss 100 MHz read
te 30.47 ps and the point read unlocked, while the settling run locked
there (``runs/loop4/inlock_settle.txt``).

Cause. Acquisition from the fit's code swung the fine code over ten codes
and ended at its fourth reversal, which came after the fixed 24-cycle
settle, so the first cycles of the 10-cycle window were still acquiring.

Fix. The run now prints tran_track_window, 1 only when the controller
tracks at every window cycle, and locked needs it. The settle is 34 cycles.
One transistor run on the rehearsal's fit then tracked from the 26th cycle
after the first pulse and read te 19.05 ps; no whole sign-off run has the
34-cycle settle yet.

20 Decisions judged against the wrong balance
---------------------------------------------

In the CI rehearsal of commit c95c6c8 the transistor run at ff 100 MHz gave
no decision at e = +11.35 ps, beyond its sign bound of 9.67 ps, so the sign
check failed and the point read unlocked (``runs/loop4/falling_crossing.txt``).

Cause. The bound assumed that the detector balances at the arbiter offset
over beta. At ff the first request after a pulse stands about 2 ps late of
the shadow's at zero correction (section 18), so the loop balances at +5 to
+9 ps, and the window's mean error there was +8.8 ps. A decision 2 to 6 ps
from that balance lies inside the dead zone.

Fix. The bound is taken around the balance that the fitted detection line
sets, (|d - o| + dead zone) / (k beta) + 3 ps, over both arbiters. It is
tighter than before at ss (12.4 against 18.4 ps at 100 MHz) and wider at ff
(11.6 against 9.7 ps).


21 A bias resistor outside the device list
------------------------------------------

The bias core's resistor was an n-diffusion resistor (res_generic_nd), whose
rise of a quarter from -40 to 125 C took out part of the core's PTAT slope.
It is not among the specification's devices.

Cause. The resistor was chosen for its temperature slope, and the device list
was not checked against it.

Fix. The core's resistor is res_high_po, sized for the same 11.3 kohm at
typical. Its corner spread runs against its smaller temperature slope, so at
the three sign-off corners the current moves by under 2% and the range rows
hold, but at the crossings it moves further from what the ring needs
(``runs/osc/poly_resistor.txt``). A reference that follows the ring's need is
on the pending list.

22 Wake latch that did not set when cold
----------------------------------------

At -40 C and 1.71 V, at ss and at tt, run never rose after wake, so the ring
stayed stopped and the part neither started nor relocked.

Cause. The wake latch's keeper was an always-on inverter of 0.42/1 um, which
the minimum pass gate had to overpower. Cold and at low supply the pass gate
held the latch node below the inverter's threshold in a static fight (about
46 uA from the wake source), so the latch never flipped.

Fix. The keeper is a clocked inverter that is cut off while the latch is
transparent, clocked from ref_clk and its own inverter ahead of the latch's
gates, so no ratio is involved. Pulse width and skew moved by at most
0.02 ps, and run sets at all eight points (``runs/crossings/wake_latch.txt``).

23 Ring cycles slipped after a 1% reference step
------------------------------------------------

After a 1% reference step the ring slipped whole cycles from about the
seventh cycle on, in the transistor run and in the model, while lock stayed
asserted.

Cause. Tracking moves a sixteenth of an LSB a decision, about ten LSB are
needed, and the late side of the injection (beta 0.29 to 0.46 at the fits)
holds only 0.6 to 0.9% of drift. Nothing cleared lock on an unbalanced window
or on a slip.

Fix. A tracking gear recovers the code in about 50 cycles instead of 113 to
158, and lock falls on every slip and on every window that is not good. The
gear cannot prevent the first slip: it engages after 48 equal decisions,
which keeps the FTL bandwidth under 2 MHz, and a wider pulse trim moves
strength from the late side to the early side instead of adding to it
(``runs/model/gear.txt``). The injection must become about 1.4 times stronger
on both sides, which is on the pending list.

24 An offset trim of load banks on the request inputs
-----------------------------------------------------

A design study of the detector's offset trim put switched load banks on both
inputs of each shadow request and a balancing copy on the ring's requests
(``runs/detector/trim_study.txt``, schematic, not applied). It met neither
its range nor its capture margin.

Cause. The request nodes move 5 to 7.5 ps per fF, so the smallest switch
alone is worth 6 to 9 ps at the slow corner, and steps of 0.5 ps need pairs
of elements whose difference is the step. The pairs carry a large base load,
which delays every request by 135 to 175 ps at mid-code and leaves samp_clk,
launched from tap1, ahead of the grants at every code. The delay flattens
under load, so the range fell short at tt and ff (-46.5 to +26.4 ps at tt)
and the fine bits lost most of their weight near the balance.

Fix. Not built. The next attempt trims with little base load: fine bits on a
node where load matters less, or a change of the request inverters' drive
rather than their load, with a capture delay that follows the request.

25 A wake aimed at 60 degrees landed at 39
------------------------------------------

The first wake of the full transistor run at tt 100 MHz landed at +38.7
degrees against its +60, although the ring's edges had been predicted to
about 2 ps (``runs/loop6/attempts.txt``).

Cause. The reference receiver is AC-coupled, so the first pulse after a
reference phase step follows only 85 to 88% of it and the rest arrives over
the next four cycles. The -519 ps step moved the first pulse by -442.9 ps.

Fix. The bench measures that fraction on the run's own neutral-point steps
(0.857 at tt, 0.880 at ss) and scales each wake step by it. Both wakes then
landed within 3 degrees of their targets at tt and ss.

26 The model held a 1% step that the ring cannot hold
-----------------------------------------------------

With a stronger shorting pair the model held the +1% step at every corner
fit, while on transistors the late correction stops growing near 71 ps a
pulse, below the step's 100 ps a cycle (``runs/inject/strength.txt``).

Cause. The fit's five pulses reach only about 175 ps late, and the model's
taper puts the late peak at 0.62 beta T/4, about 107 ps on that fit.

Fix. Not built. The late side of the correction must be fitted from pulses
out to about 250 ps before the model can predict a slip, and the stronger
pair stays unapplied.
