.. -----------------------------------------------------------------------------
.. swap.rst  transistor blocks swapped into the behavioural loop
.. -----------------------------------------------------------------------------

=========================================
Sokil loop with transistor blocks swapped
=========================================

1 Design
========

The behavioural loop of the first loop's ``benches/behavioural`` (retired with the
first loop's controller, whose ports it used; its runs are kept in ``runs/swap``)
was closed again with the cells
put in one at a time, in the order sampler, injpulse, idac and ring_core, at
tt_25C_1v80 with a 100 MHz reference (800 MHz ring). Each run uses the FTL
logic through d_cosim as in the frequency-tracking loop note, section 5. A
swap counts as locked when the fine code settles into a dither of at most one
LSB, held for 64 cycles, and the settled phase error at the pulse centre stays
within 25 ps.

``run_loop.py`` takes the model header from ``--header`` or
``$SIGNOFF_HEADER`` and, optionally, a cells netlist from ``--netlist`` or
``$SIGNOFF_NETLIST``. Without a netlist each chosen cell comes from
``cells/<block>.spice``. ``--transistor`` names the cells (``refrx``,
``injpulse``, ``idac``, ``sampler``). The transistor ring is run by
``benches/loop.py`` and is refused here. The kit buffer for the fine lines is
copied from the PDK into the run folder.

2 Neighbours and stand-in settings
==================================

A cell is placed with the neighbours that it needs, as listed below.

==========  ====================================================================
Cell        Added with it
==========  ====================================================================
sampler     outbuf on ph0 (d is tap0), one lane load on out0 (4.8/9.6 um gate
            pair and 80 fF), 4 fF on tap0 and 10 fF on samp
injpulse    refrx, driven by a 0.8 V peak-to-peak sine through 50 ohm and 1 pF,
            10 fF and 20 fF on ref_clk, 8 fF on each pulse line, 5 fF on
            samp_clk, and the gates of the ring's injection pair (nfet 2 um,
            pfet 3 um)
idac        20 fF on vring, and the ring stand-in loads vring like the ring
==========  ====================================================================

The stand-ins are set from the free-running transistor ring, measured by
``ring_fit.py`` (ring_core, idac and eight outbufs with tap and lane loads,
injection off). Its results at band 5 are given below.

=================================  ==========================
Quantity                           Value
=================================  ==========================
Frequency at band 4, 5, 8, code 32 818.8, 799.3, 743.0 MHz
Gain at band 5                     0.767 MHz (0.0959 %) a LSB
Code for 800 MHz                   32.97
vring at code 32                   1.440 V, 1.007 mA
Incremental supply resistance      409 ohm
Relative frequency per volt        1.585
ph0 high level                     1.472 V
ph0 midswing to tap0 at vdd/2      81.5 ps
=================================  ==========================

With the behavioural DAC the ring stand-in uses k_fine = 0.0959 % and puts
800 MHz at code 32.97. With the idac cell it reads vring as a supply: the
frequency is 799.3 MHz x (1 + 1.585 x (V(vring) - 1.440 V)) and vring draws
1.007 mA + (V(vring) - 1.440 V) / 409 ohm into 1 pF. When the sampler cell
reads ph0 through outbuf, the ring's phases swing to 1.472 V with the
measured slope. The stand-in pulse width is 140 ps, or 186 ps (wtrim 4 at tt)
with the injpulse cell. With the sampler cell and the stand-in injpulse,
samp_clk rises 82 ps after the pulse centre, as the injpulse cell places it.

The decision and pulse-centre checks of the behavioural loop only fail a run
without cells. With cells the run reports the decision threshold, which is
the ring's free-running error at the pulse at which the decisions turn from
late to early (positive when early).

3 Results
=========

All runs start 4 codes below the target (preset 29) with about 60 degrees of
phase error, and run 128 reference cycles at 200 time steps a ring cycle
unless stated. The records are in ``runs/swap``. The results are given below.

======================  ======  ==========  ==========  =========  =========  ======
Swap                    Locked  Lock cycle  Settled     Settled    Decision   CPU s
                                (tracking)  codes       error, ps  threshold
                                                        (mean)     ps
======================  ======  ==========  ==========  =========  =========  ======
None                    yes     37 (19)     33, 34      8.9 (3.1)  +0.9       57
sampler                 no      none (30)   35 to 37    48 (39)    +36.1      157
sampler, samp_clk 55 ps no      none (31)   38 to 40    83 (75)    +71.9      156
+ injpulse, refrx       no      none        0 (rail)    not read   not read   stopped
+ idac (40 cycles)      no      none        0 (rail)    invalid    invalid    169
+ ring_core             not run here, the full loop is run by ``benches/loop.py``
======================  ======  ==========  ==========  =========  =========  ======

The all-behavioural run settles to a mean code of 33.25 against the target
32.97. With the sampler cell the code limit-cycles over 35 to 37 and the ring
parks 39 ps early on average, because the decisions only turn early at a
free-running error of +36 ps. Moving the stand-in's samp_clk 27 ps earlier
(55 ps after the centre) raises that threshold to +72 ps, so the threshold
moves 1.33 ps for each picosecond of samp_clk, and samp_clk would have to sit
about 109 ps after the pulse centre for this stand-in ring.

With the injpulse cell (and refrx) the code ran from 29 to the rail at 0 by
cycle 32, with every decision early. That run was stopped by hand after 49
cycles. The idac run did the same in 40 cycles, but its ring stand-in ended
with its pulse-centre estimate 620 ps (half a ring cycle) from the measured
pulse centres, and refrx gave no pulse on the first sine cycle (first pulse
at 11.65 ns). The phasor estimate of the stand-in breaks down with these
pulses, so the two runs with the injpulse cell do not test the cells, and
their failure is not attributed to them.

4 Transistor injection and sampler timing
=========================================

``lock_point.py`` runs the analog top (all cells, static codes, no logic) at
band 5 and fine code 29 for 10 reference cycles from a 60 degree error, and
fits the injected edge (the ph0 - ph4 crossing) against the pulse centre,
using only the cycles whose edge falls inside the pulse. Its figures are
given below.

=====================================  ==================================
Quantity                               Value
=====================================  ==================================
inj_p pulse width (wtrim 4)            185.6 ps
beta, edges inside the pulse           0.71 (3 cycles)
Lock point c after the inj_p centre    +24 ps
Edge 199 ps late                       moved 87 ps (0.44 of its error)
Edges 300 to 410 ps late               moved 45 ps or less
samp_clk at vdd/2 after inj_p centre   78 to 84 ps
samp_clk 20-80 % edge                  101 to 108 ps
Crossing to tap0, free-running edge    102 ps
Crossing to tap0, edge in the pulse    124 to 130 ps
Sampler decision                       early in every cycle
=====================================  ==================================

Note that the cell's injection only acts on an edge that falls inside the
pulse, while the stand-in removes beta of any error. A 60 degree start (208 ps)
is therefore corrected over several cycles in the cells and in one in the
stand-in, so acquisition from large errors is not represented by the
behavioural ring.

The sampler cell read early even in the two cycles where tap0 crossed vdd/2
30 ps and 48 ps after samp_clk, against the 26.8 ps offset of the block note
(section 3.2). With the 100 ps samp_clk edge the sampler's p-latch closes
only near 1.3 V, about 55 ps after the mid crossing, so its effective decision
instant is later than the injected edge's tap crossing, and the FTL drives
the code down. The size of this offset with the cell's clock was not
measured.

5 Problems met
==============

Each problem below was met in these runs, with its cause and fix.

* The stand-ins had the injection polarity reversed against the cells. In
  ``cells/ring_core`` the injection nfet is gated by inj_p and the pfet by
  inj_n, and ``cells/injpulse`` drives inj_p high in the pulse, while
  ``b_injpulse`` drove inj_n high and ``b_ring_core`` pulled on inj_n. With
  the injpulse cell the stand-in ring would have been pulled outside the
  pulse. Both stand-ins and ``run_loop.py`` now use inj_p as the active-high
  pulse. The all-behavioural run (section 3) was made after this change.
* With the sampler cell on tap0 and a 1 ps samp_clk edge 82 ps after the
  pulse centre, the decision instant lies before the tap crossing of a ring
  edge at the pulse centre, so the loop parks 3.3 codes high (36.25 against
  32.97) with the ring 39 ps early. At 55 ps (run s1b) the code parks higher
  still, so samp_clk must move later, to about 109 ps, for the stand-in
  ring. Note that this holds for a sharp clock only (section 4).
* With the injpulse cell every decision read early and the code ran from 29
  to the rail at 0 by cycle 32. In the idac run the ring stand-in's
  pulse-centre estimate ended half a ring cycle off, so these runs do not
  show the cause. The cells alone (section 4) also read early in every
  cycle, which points to the sampler's late decision instant with the
  cell's slow samp_clk. A fix to try in ``cells/injpulse`` is a larger
  samp_clk output inverter (xnr2/xpr2, now 0.42/0.84 um into four sampler
  clock gates and 5 fF), so that the clock edge matches the one the sampler
  offset was measured with, then xcs4 retrimmed so that the decision falls
  on the tap crossing of an edge at the lock point (about 130 ps after the
  pulse centre). Neither step has been simulated, and the stand-in's centre
  estimate must be made robust (for instance seeded from the measured
  870 ps and started after the first pulse) before the swap can confirm it.
* The first pulse centre that the ring stand-in assumes was set to 400 ps
  after the sine's zero crossing for the cells, and the cells give 870 ps.
  The run with injpulse used the wrong prior, so its early cycles pulled
  toward the wrong instant. The constant is now 870 ps.
* The refrx coupling settles over the first reference cycles, so the pulses
  move by about 100 ps over the first five cycles (9.90 to 9.99 ns apart).
  The stand-in ring averages the centre over all pulses, so the first
  cycles bias its estimate.
