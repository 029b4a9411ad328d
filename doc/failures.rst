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
