======================================================================
Reference, injection, detector, sampler, divider and buffer blocks
======================================================================

1 Design
========

The reference path starts at refrx, which squares the crystal signal into ref_clk.
injpulse turns each rising edge of ref_clk into one injection pulse (inj_p, with
inj_n as its complement) for the transmission gate of ring stage 0, and it makes
run, which releases the ring. Every ring node drives one outbuf, whose lane
output goes to the phase interpolators and whose tap goes to the detector (tap1
and tap5), the divider (tap2) or a dummy load. ring_core also holds two shadow
stages that are never injected. The detector compares stage 1 of the injected
ring with the second shadow stage (sh1 and sh5), makes its own capture clock
samp_clk from tap1, and gives the early and late decisions and the held crossing
to the logic. div8 gives div_clk for the band search and the watchdog. All
blocks are transistor-level subcircuits on the SKY130 PDK, one block a file in
``cells/``, and cells/sokil.spice connects them into the analog top.

1.1 outbuf
----------

The ring node drives a small inverter (nfet 2 um, pfet 0.84 um). Its input
swings only to vring, which is 0.2 to 0.7 V below vdd, so the nfet is the
stronger device and the trip point sits in the lower half of the swing. From
its output a three-stage taper (1/2, 3/6, 8/14 um) drives the 120 fF lane load,
and a minimum inverter drives the tap. Both outputs are non-inverted copies of
the input. The ring node sees about 5 fF of gate (estimated from the device
areas).

1.2 refrx
---------

A 0.5 pF MIM capacitor couples the pad to a self-biased inverter with a 50 kohm
res_high_po feedback resistor. A second inverter of the same ratio sits at its
threshold and adds gain, and a NAND with en and an output inverter square the
edge. With en low a pfet header and an nfet footer cut the bias current, an
nfet parks the first output low and the NAND holds ref_clk low.

1.3 injpulse
------------

ref_clk is buffered to rb and a. The width line starts from rb, one stage ahead
of a, with an inverter (d1) whose rising edge carries a fixed MIM load and three
switched MIM loads of 1, 2 and 4 units (wtrim0 to wtrim2). A NOR of d1 and the
inverted inj_en gives b. The NAND of a and b is low from the rising edge of a
until b falls. Three inverters make inj_p from it, and an always-on pass gate
and two inverters make inj_n, so both see three stages. inj_en low holds b low,
so inj_p stays low and inj_n high. inj_p drives the injection nfet of stage 0
and the first inverter of the detector's pulse delay (0.42/0.84 um). injpulse
makes no sampler clock.

The ring release latch makes run for ring_core and idac. wake passes a
transmission-gate latch that is transparent while ref_clk is low, so the
latched wake can only change between pulses. The latch is not ratioed: its
keeper is a clocked inverter that is cut off while ref_clk is low, and the pass
gate never has to overpower it. The keeper is clocked from ref_clk and from a
minimum inverter of its own. Both switch ahead of rb and a, which drive the
pass gate, so the keeper lets go before the pass gate opens and takes over
before it closes. These gates add 1.68 um of gate width to ref_clk and no load
to rb and a. run is set when the latched wake is high and either the pulse
NAND output is low or inj_en is low, and it is cleared while the latched wake
is low. The latch sets within one pulse only on a light node, so two inverters
(6/12 um at the output) buffer it onto run. run drives the footers and stop
pfets of stage 0 and of the first shadow stage and the run inverters of
ring_core and the idac (about 80 fF estimated). The logic changes wake just
after a ref_clk rising edge, which would race the pulse of that same edge
without the latch. The table below gives the resulting behaviour.

==================================  ==================================================
Case                                run
==================================  ==================================================
wake rises, inj_en high             rises inside the first pulse after the next
                                    ref_clk fall (section 3.3)
wake rises, inj_en low              rises at the next ref_clk fall
wake falls                          falls at the next ref_clk fall
inj_en changes while wake is high   no effect once run is high
==================================  ==================================================

The logic must raise inj_en at least one reference cycle before wake, so that
after standby the ring is released by an injection pulse. At a cold start, wake
with inj_en low releases the ring at once.

1.4 sampler
-----------

The sampler is a TSPC flip-flop (input p-latch, precharge stage, evaluate
stage) with a static latch on its output. A weak pfet holds the precharged
node high while the output is low, so the evaluate stage does not float for
the whole high half of samp_clk. samp follows d at the rising edge of samp_clk
and holds. The d input is one 1 um pfet and one 0.5 um nfet gate. The detector
uses five of them, with d on its grant outputs and on its capture chain, so no
tap carries a sampler input.

1.5 div8
--------

Three TSPC divide-by-two stages ripple from tap2. Each stage has an enable
pfet in series with its precharge pfet and an nfet that holds the precharged
node low, so with en low every stage output and div_clk are low and no stage
draws static current. After en rises, the first full rising edge of the clock
sets all three stages, so div_clk rises one ripple delay after that edge and
then divides by 8.

1.6 detector
------------

The detector compares stage 1 of the injected ring with a copy that is never
injected. ring_core holds two shadow stages on vring: a copy of stage 0 driven
by ph3 and ph7 (nodes sh0 and sh4), and a copy of stage 1 driven by sh4 and sh0
(nodes sh1 and sh5). sh1 and sh5 therefore cross where ph1 and ph5 would cross
without the pulse. The comparison is made one stage after the injected one
because the pulse holds ph0 and ph4 near the middle of the swing for its width,
so a threshold on those nodes is crossed at a time set by the pulse shape.
Stage 1 sees the pulse only through its inputs and swings rail to rail again
(Sokil second loop, section 1). The detector holds the shadow buffers, the
arbiter input inverters, two arbiters, the capture clock and five samplers.

The shadow buffers are copies of the outbuf ring-node inverter (2/0.84 um) and
tap inverter (0.42/0.84 um), with outputs shtap1 and shtap5. A gate pair of the
lane driver's first stage (1/2 um) sits on each shadow mid node, so sh1, sh5
and the mid nodes see the loads of ph1, ph5 and their buffers. sh0 and sh4
drive no buffer, and the analog top places a gate pair of the outbuf ring-node
inverter on each of them instead.

Each arbiter reads every tap through inverters of its own. On each of tap1,
tap5, shtap1 and shtap5, a long inverter (0.84/1.68 um at 0.25 um length)
followed by a 1/2 um inverter gives the non-inverted request input of one
arbiter, and a 1/2 um inverter gives the inverted input of the other. A NAND
arbiter kicks its request gates as it resets, on the edge that the other
arbiter compares next, and with shared tap gates this moved that edge by about
9 ps with the previous decision (section 4). The long inverter sets the request
that arrives last. At minimum size its nfet has a threshold spread of about
55 mV by the kit's size factors, against 15 mV at the present size, and alone
moved an arbiter's balance by up to 12 ps under mismatch (section 3.6). Its
drive (W/L 3.4) is that of the minimum inverter.

Each arbiter is a NAND mutual-exclusion latch (three series nfets of 2 um and
three parallel pfets of 1.5 um in each NAND) with a metastability filter on
each output. A filter pfet passes a grant only when the two NAND outputs differ
by more than a threshold, so a latch that has not resolved reads as no grant.
The ring request of arbiter A is tap1 high and tap5 low, and its shadow request
is shtap1 high and shtap5 low. Arbiter B uses the same pairs the other way
round. A request therefore rises with the later of the two transitions of its
stage. Both NAND outputs are high while neither request is up, so each arbiter
clears itself every ring cycle. When the winner's request falls first, the
grant passes to the other request, which ends the capture window half a ring
period after the earlier edge.

samp_clk is made from the ring's own tap1 edge. The injection pulse, delayed by
eight minimum inverters, sets a NOR latch. tap1 runs through a chain of seven
inverters, and an XOR of tap1 two and six gates into the chain gives a pulse
of about five gate delays on either edge of tap1. A three-input NAND of that
pulse, the latch and the ninth inverter of the pulse delay (which holds it off
until the delayed pulse has ended) drives samp_clk through a 2.5/5 um inverter
that carries the five sampler clocks (about 40 fF). samp_clk clears the latch,
so only the first tap1 edge after each pulse fires it. tap1 rises after a
rising crossing of ph0 and falls after a falling one, so either held crossing
serves. Because samp_clk follows a fixed chain of gates after the ring edge,
the time left to the arbiters scales with the corner like their own delay, and
the capture comes well before the requests fall half a ring period later. In
injected runs of the analog top samp_clk rose about 300 ps after the tap1 edge
at typical and 403 ps at the slow corner (section 3.6). The level sampler reads
tap1 four inverters into the chain, so its input holds for the whole chain
delay after the edge that fired samp_clk.

tap1 drives the first inverter of the capture chain (0.42/0.84 um), so tap5,
shtap1 and shtap5 each carry a dummy gate pair of that inverter. Each of the
four taps of the detector therefore carries a long inverter, a wide inverter
and a capture inverter input. shtap1 and shtap5 are short inside the cell and
carry a 4 fF wire estimate equal to that of the tap routes in the analog top.
The layout must match the shadow tap routes to those of tap1 and tap5.

The five samplers, all clocked by samp_clk, capture the outputs listed in the
following table.

========  ==========================================================================
Output    Meaning at the rising edge of samp_clk
========  ==========================================================================
early_a   the shadow request of arbiter A came first, so the free-running ring
          was early and the fine code must go down
late_a    the ring request of arbiter A came first, so the ring was late and the
          fine code must go up
early_b   as early_a for arbiter B
late_b    as late_a for arbiter B
level     tap1 is high (read four gates into the capture chain), so the
          rising crossing of ph0 is held
========  ==========================================================================

The logic takes (early_a, late_a) when level is high and (early_b, late_b) when
it is low. Both grants low means that the arbiter has not resolved, and the
logic holds the code for that cycle.

1.7 Analog top
--------------

cells/sokil.spice connects the blocks. Its ports are listed below.

=================================  =========  ==================================================
Port                               Direction  Function
=================================  =========  ==================================================
ref_in                             in         crystal reference at the pad
out0 to out7                       out        eight output phases
band0 to band4                     in         band code of ring_core
fine0 to fine5                     in         fine code of idac
wtrim0 to wtrim2                   in         pulse width code of injpulse
en_bias                            in         idac enable
wake                               in         ring release request (section 1.3)
en_div                             in         div8 enable
inj_en                             in         injection enable
ref_clk                            out        reference clock for the logic
early_a, late_a, early_b, late_b   out        detector grants (section 1.6)
level                              out        held crossing (section 1.6)
div_clk                            out        ring clock divided by 8
vdd, vss                           supply     1.8 V supply and ground
=================================  =========  ==================================================

injpulse makes run for ring_core and idac, and idac takes en_bias as its
enable. ring_core brings out the eight ring nodes and the four shadow nodes.
sh1 and sh5 go to the detector, and sh0 and sh4 each carry the gate pair of
the outbuf ring-node inverter (nfet 2 um, pfet 0.84 um) in place of a buffer.
tap1 and tap5 drive the detector. The six other taps each carry the detector's
tap gates (long inverter nfet 0.84 um and pfet 1.68 um at 0.25 um length, wide
inverter nfet 1 um and pfet 2 um, capture inverter nfet 0.42 um and pfet 0.84 um) with drains
and sources on the rails, so the eight taps and the two shadow taps load their
buffers alike except tap2, which also drives div8. samp_clk stays inside the
detector. The estimated wire loads are 3 fF on each ring and shadow node, 4 fF
on each tap, 8 fF on each pulse line, 10 fF on run and ref_clk and 20 fF on
vring.

idac feeds vring for the four ring stages and the two shadow stages. Its
source units are 4.8 um wide, a fifth wider than the units of its diode, so
that they carry the shadow stages' current at the same gate bias. The gates of
the sources add about 8 pF to the 2 pF MIM on their bias node, and the filter
resistor is about 5 kohm (a corner near 3 MHz). In standby the current flows
into a holding load of two 16 um pfets in series with an nfet diode, and a
bypass holds the bias node on the diode through standby and for about 1 us
after the release.

2 Testbenches
=============

Each block has one plain ngspice deck in ``benches/blocks/``. The title line
comes first, then a header and the cells are included with paths relative to
the deck, so a deck runs from any directory. The decks use the trap method,
one thread and a time step of 1/200 of the fastest period or finer. Every deck
checks its measures and exits with status 1 when one is missing or a
functional check fails. Figures print as ``name = value`` lines.

The decks, their stimulus and their loads are listed below.

==============  ==========================================================  ==========================================================
Deck            Stimulus                                                    Loads
==============  ==========================================================  ==========================================================
outbuf.sp       800 MHz ring-node stand-in (kit inverter on a 1.4 V         lane 120 fF (estimated), tap dummy sampler with clock low
                vring, 100 fF estimated node load), node 20-80% 150 ps
sampler.sp      d from a ring-node stand-in and an outbuf tap that also     samp 10 fF (estimated), four more sampler clocks and 10 fF
                carries an arbiter input and an inverter, samp_clk from     wire on samp_clk
                the last two inverters of the injpulse clock chain, d edge
                moved by bisection (14 steps, 0.04 ps)
injpulse.sp     refrx from a 0.8 V peak-to-peak sine at 100 and 75 MHz, 50  stage 0 injection pair of ring_core (nfet 2 um, pfet 3
                ohm source and 1 pF pad, with wake and inj_en through 1     um), 100 fF on each node, 8 fF wire on each pulse line,
                kohm. The run latch run uses 5 ps steps.                    five sampler clocks and 10 fF, 80 fF on run
refrx.sp        0.8 V peak-to-peak sine at 75 and 100 MHz, 50 ohm source,   injpulse and 20 fF (estimated logic clock input)
                1 pF pad capacitance
div8.sp         ring-node stand-in and outbuf tap2 at 0.8 to 2 GHz,         div_clk 10 fF (estimated), lane 120 fF on the buffer
                en from a 1 kohm source
detector.sp     four 800 MHz ring-node stand-ins (ph0, ph4 and the shadow   outbuf with 120 fF lane load on ph0 and ph4, 4 fF on each
                pair), shadow skew swept and bisected (20 steps, 38 fs),    tap, 10 fF on each output
                samp_clk from injpulse at code 4 driven by a kit inverter
==============  ==========================================================  ==========================================================

The decks were written for the previous cells, in which injpulse made
samp_clk and the detector compared stage 0 (tap0 and tap4 against sh0 and
sh4). The injpulse, refrx and detector decks still instantiate those ports and
do not run on the current cells. The sampler deck drives samp_clk with the
last two inverters of the former injpulse chain, whose output inverter
(2.5/5 um) is the same as the detector's samp_clk driver, and loads d with the
former tap gates. The outbuf deck loads the tap with a sampler d input, not
with the three inverter inputs that every tap now carries.

A deck runs at tt_25C_1v80 as written::

    ngspice -b benches/blocks/div8.sp

For another corner, the header line is substituted and the cell paths are
made absolute, for example::

    sed -e "s#\.\./\.\./build/headers/tt_25C_1v80#$PWD/build/headers/ss_125C_1v71#" \
        -e "s#\.\./\.\./cells/#$PWD/cells/#" benches/blocks/div8.sp > build/blocks/div8_ss.sp
    ngspice -b build/blocks/div8_ss.sp

The two crossings (ss at -40 C and ff at 125 C, both at 1.71 V) use a copy of
the corner header with its ``.temp`` and ``.param vdd`` lines changed.

3 Results
=========

All figures are from the schematic (kit devices with junction areas and the
estimated loads named above), run with the decks of section 2 at the three
corners and the two crossings. No extracted layout exists. Sections 3.3, 3.6
and 3.7 name where the cells have changed since their runs.

3.1 outbuf
----------

Delays run from the ring node at vring/2 to the output at vdd/2, with vring at
1.4 V. Edges are 20-80% at the lane output and power is the buffer supply at
800 MHz.

======================  ========  ========  ========  ========  =========  =========  =======
Run                     in-out    in-out    in-tap    in-tap    out rise   out fall   power
                        rise ps   fall ps   rise ps   fall ps   ps         ps         uW
======================  ========  ========  ========  ========  =========  =========  =======
tt_25C_1v80             235       242       105       120       72         46         506
ss_125C_1v71            273       313       114       163       84         59         463
ff_n40C_1v89            201       188       94        90        61         34         553
ss, -40 C, 1.71 V       319       318       155       175       94         50         449
ff, 125 C, 1.71 V       212       230       81        107       70         51         473
======================  ========  ========  ========  ========  =========  =========  =======

Eight buffers take 4.05 mW at typical, against 3.5 mW in the budget of the
Sokil architecture, section 5. The C V^2 f of the eight lane loads alone is
2.5 mW.

3.2 sampler
-----------

The offset t_os is the time of the d edge at vdd/2 minus that of the samp_clk
rising edge at vdd/2 at which the decision flips, found by bisection without
noise. A positive value means that d may arrive after the clock edge. The
clock-to-output delay is taken with d settled 200 ps ahead. The figures below
come from sampler.sp with the samp_clk driver of section 2, run at the three
corners only.

======================  ===============  ================  ===============
Run                     t_os, d rising   t_os, d falling   clock to samp
                        ps               ps                rising, ps
======================  ===============  ================  ===============
tt_25C_1v80             20.8             -83.3             162
ss_125C_1v71            24.0             -87.7             205
ff_n40C_1v89            18.9             -67.7             139
======================  ===============  ================  ===============

3.3 injpulse
------------

Pulse width is measured at inj_p between its vdd/2 crossings, and the delay
runs from the ref_clk rise to the inj_p rise at vdd/2. The figures come from
injpulse.sp (schematic) on the current cell at the three corners and at five
crossings of the operating range, whose headers are written as for the ring
bench (Oscillator: ring_core and idac, section 3.3). They are recorded with
their runs in ``runs/crossings``. The width at every code is given below.

=================================  ====  ====  ====  ====  ====  ====  ====  ====
Width in ps at code                0     1     2     3     4     5     6     7
=================================  ====  ====  ====  ====  ====  ====  ====  ====
tt_25C_1v80                        113   131   146   159   171   184   197   209
ss_125C_1v71                       168   189   208   226   241   258   274   291
ff_n40C_1v89                       69    88    101   111   121   131   140   149
ss, -40 C, 1.71 V                  173   193   211   230   246   264   282   300
tt, -40 C, 1.71 V                  128   145   160   175   188   202   215   229
ff, 125 C, 1.71 V                  74    102   119   132   145   156   167   177
ss, 125 C, 1.71 V, rc low          132   157   176   191   207   220   234   247
ff, -40 C, 1.89 V, rc high         93    108   121   133   144   156   168   180
=================================  ====  ====  ====  ====  ====  ====  ====  ====

The skews are inj_n minus inj_p at vdd/2 (a negative value means inj_n
switches first). Power is the injpulse supply over the third reference cycle,
with run high. The delay, skew and power at code 4 and the worst skew over the
codes are listed below.

=================================  ========  ========  ========  ==========  ========
Run                                delay,    skew at   skew at   worst       power at
                                   code 4,   rise,     fall,     skew, all   100 MHz
                                   ps        code 4    code 4    codes, ps   uW
=================================  ========  ========  ========  ==========  ========
tt_25C_1v80                        316.0     -3.3      -2.5      -17.1       80.1
ss_125C_1v71                       430.5     0.8       -7.0      -19.8       77.7
ff_n40C_1v89                       240.2     -9.2      -2.5      -16.4       83.3
ss, -40 C, 1.71 V                  408.5     -6.2      8.3       9.2         72.2
tt, -40 C, 1.71 V                  336.3     -6.0      4.8       -7.9        69.6
ff, 125 C, 1.71 V                  299.8     -0.2      -9.8      -24.1       79.5
ss, 125 C, 1.71 V, rc low          430.5     0.6       -10.3     -38.3       72.8
ff, -40 C, 1.89 V, rc high         240.2     -9.1      0.8       -9.9        89.7
=================================  ========  ========  ========  ==========  ========

At ff, 125 C, 1.71 V the 74 ps pulse of code 0 does not bring inj_n below
vdd/2, so that code gives no skew and the deck fails. The worst skew of that
row is taken over codes 1 to 7.

With inj_en low, inj_p stays below 0.2 mV and inj_n within 0.1 mV of vdd at
every point. The run latch figures are given next, with 80 fF on run, at code
4. run stays below 0.3 mV through the pulse that the late wake edge races, at
every point. The pulse end is half the code 4 width after the center.

=================================  ==========  ==========  ============  ============
Run                                pulse end   run rise    run fall      run rise
                                   after       after       after         after ref_clk
                                   center, ps  center, ps  ref_clk       fall, inj_en
                                                           fall, ps      low, ps
=================================  ==========  ==========  ============  ============
tt_25C_1v80                        86          71          700           545
ss_125C_1v71                       121         77          918           694
ff_n40C_1v89                       61          71          535           438
ss, -40 C, 1.71 V                  123         79          980           739
tt, -40 C, 1.71 V                  94          78          784           610
ff, 125 C, 1.71 V                  72          82          615           507
ss, 125 C, 1.71 V, rc low          103         94          919           694
ff, -40 C, 1.89 V, rc high         72          60          535           438
=================================  ==========  ==========  ============  ============

At ff_n40C_1v89 and at ff, 125 C, 1.71 V, both with the low MIM corner, run
rises about 10 ps after the pulse has ended, and the deck fails its release
check there.

3.4 refrx
---------

Edges are 20-80% at ref_clk. The current is the receiver supply alone.

======================  =======  =======  =======  =======  =======  =======  =======  =======
Run                     rise ps  fall ps  duty %   current  rise ps  fall ps  duty %   current
                        75 MHz   75 MHz   75 MHz   uA, 75   100 MHz  100 MHz  100 MHz  uA, 100
======================  =======  =======  =======  =======  =======  =======  =======  =======
tt_25C_1v80             63       48       52.5     15.6     57       44       52.7     17.8
ss_125C_1v71            70       62       51.7     14.7     67       58       51.8     16.8
ff_n40C_1v89            53       42       52.9     17.4     51       38       53.0     19.7
ss, -40 C, 1.71 V       72       52       52.0     12.0     70       48       52.2     14.0
ff, 125 C, 1.71 V       59       52       51.9     18.2     55       48       51.9     20.4
======================  =======  =======  =======  =======  =======  =======  =======  =======

With en low, ref_clk stays below 0.2 mV and the supply current is below
10 nA in magnitude, except at ff, 125 C, where leakage gives 0.45 uA. The
node x keeps 0.78 V of the 0.8 V peak-to-peak input at tt.

3.5 div8
--------

The division ratio is checked from 0.8 GHz to 2 GHz, the top of the sweep.
The first edge is the time from the first full rising edge of tap2 after en
rises to the rising edge of div_clk.

======================  =================  ===============  ===========
Run                     highest clock      current at       first edge
                        dividing by 8 MHz  800 MHz, uA      ps
======================  =================  ===============  ===========
tt_25C_1v80             2000 or more       32.7             257
ss_125C_1v71            2000 or more       32.4             343
ff_n40C_1v89            2000 or more       33.1             201
ss, -40 C, 1.71 V       1500               30.1             328
ff, 125 C, 1.71 V       2000 or more       32.6             253
======================  =================  ===============  ===========

With en low, div_clk stays below 10 uV during the four clock cycles before en
rises.

3.6 detector
------------

The current detector has not been run on a deck. Its figures come from
injected runs of the analog top (schematic, 100 MHz, width code 6, fixed band
and fine codes) at typical and at the slow corner, with the level sampler
reading tap1 directly (it now reads the capture chain). The capture time runs
from the tap1 edge that fired samp_clk to samp_clk, and the margin from
samp_clk to the next tap1 edge.

======================  ===============  ===============
Run                     capture after    margin to next
                        tap1 edge, ps    tap1 edge, ps
======================  ===============  ===============
tt_25C_1v80             300              330
ss_125C_1v71            403              316
======================  ===============  ===============

In these runs the decisions changed sign within 2 ps of the injection's
neutral point, the error at which the pulse does not move the ring. In an
earlier injected run at typical, the differential stage-1 crossings of ring
and shadow agreed within 0.1 ps at that point, where the stage-0 requests had
differed by 29 ps. The offset, dead zone and resolution time of the current
arbiters and the fast corner were not measured.

The figures below were taken on the previous detector, which compared stage 0
(tap0 and tap4 against sh0 and sh4) with both arbiters on shared tap gates and
was clocked by the samp_clk of injpulse. They are kept as its record and do
not describe the current cell. The skew is the rising crossing of the shadow node at vring/2 minus that of
the ring node, so a positive skew means a late ring. The offset is the center
of the skew range in which neither grant is captured and the dead zone its
width, both found by bisection on the two grant edges. The resolution time runs
from the first arbiter input at vdd/2 to the winning grant at vdd/2, at the
given distance beyond the edge of the dead zone. The figures come from
detector.sp with the samp_clk of injpulse at code 4, at the three corners.

======================  ===========  =========  =========  =========  =========  ============  ============
Run                     samp_clk     offset A   dead zone  offset B   dead zone  resolution,   resolution,
                        after        ps         A, ps      ps         B, ps      20 ps beyond  0.1 ps
                        center, ps                                               edge, ps      beyond, ps
======================  ===========  =========  =========  =========  =========  ============  ============
tt_25C_1v80             448          +2.35      1.65       +1.80      1.60       174           304
ss_125C_1v71            677          +3.84      0.72       +3.26      0.70       318           511
ff_n40C_1v89            304          +1.13      3.92       +0.69      3.82       117           188
======================  ===========  =========  =========  =========  =========  ============  ============

The sweep from -300 to +300 ps gives the correct grant outside the dead zone
and the correct level for both arbiters at every corner. For skews of 100 ps
and more, the arbiter that the level does not select may still hold a grant
from the falling edges at samp_clk. The logic does not read it.

The offset o of the detection path under device mismatch comes from the
detoffset bench at typical, 30 samples (``runs/detector/offset_mismatch.txt``,
schematic). The ring and the shadow run free with injection off, one cycle of
ph1, ph5, sh1 and sh5 is replayed into the same detector and buffers with
known shadow lags, and o is the lag that balances an arbiter, with its sign
turned. The row takes the worse of the two arbiters of each sample. Its limit
is 2.0 ps for the mean and three sigma, because the loop balances at
TE = o / (k beta) and the te row leaves about 5 ps at ss and 100 MHz (k 1.18,
late beta 0.35). The figures are listed below, in ps.

==============================================  ==============  ==============
Part                                            minimum input   long input
                                                inverters       inverters
==============================================  ==============  ==============
o, worse arbiter, mean                          -1.19           -0.80
o, worse arbiter, sigma                         14.73           9.14
o, worse arbiter, mean and 3 sigma              45.4            28.2
shadow stages, sigma (A, B)                     3.56, 3.24      3.56, 3.24
ring-node inverters, sigma (A, B)               3.63, 3.47      3.63, 3.47
taps, request inverters, latch, sigma (A, B)    11.60, 13.28    6.44, 7.63
o without mismatch (A, B)                       -2.49, -2.07    -1.71, -1.64
==============================================  ==============  ==============

The row is missed by a factor of 14. The shadow stages, which stay copies
of the ring stages, give three sigma of about 11 ps on their own, and the
outbuf ring-node and tap inverters with their shadow copies add as much
again, so no sizing inside the detector reaches the limit.

3.7 Detection on the transistor ring
------------------------------------

This is a design check, not a deck of section 2, run with the previous
detector of section 3.6. It joins ring_core (with one shadow stage) and idac
as they stood at the time of each run (both were being revised), injpulse at
code 4 with its samp_clk, eight outbufs and the detector, with ref_clk from
a kit inverter, the fine code held at 32 and the ring started from preset
node voltages. The error e is the free-running ring's rising crossing of ph0 minus the pulse
center, set by the reference phase, so a positive e means a late ring. The
shift is the ring's crossing two cycles after the pulse minus that of the
free run. The decisions (E early, L late, N none) against e are listed below.
The ff runs stopped with a time step too small at an idac node and gave no
figures.

======================  ===========  ======  ==========  ========
Run                     ring, MHz    e, ps   shift, ps   decision
======================  ===========  ======  ==========  ========
tt_25C_1v80             864          -200    +76         E
tt_25C_1v80             864          -175    +87         E
tt_25C_1v80             818          -150    +91         E
tt_25C_1v80             818          0       +20         E
tt_25C_1v80             818          10      +12         E
tt_25C_1v80             818          20      +5          E
tt_25C_1v80             818          30      -2          L
tt_25C_1v80             818          60      -22         L
tt_25C_1v80             864          150     -54         L
tt_25C_1v80             864          250     -4          N
ss_125C_1v71            839          -192    +68         E
ss_125C_1v71            839          -150    +76         E
ss_125C_1v71            839          -50     +43         E
ss_125C_1v71            839          0       +14         E
ss_125C_1v71            839          20      +2          L
ss_125C_1v71            839          40      -8          L
ss_125C_1v71            839          150     -44         L
ss_125C_1v71            839          199     -39         L
======================  ===========  ======  ==========  ========

The decision follows the sign of the shift from -200 to +200 ps at both
corners, and it flips within a few ps of the error at which the pulse stops
moving the ring (between 20 and 30 ps at tt, near 20 ps at ss). One
injection at 60 degrees removes 0.23 of a late error and 0.41 of an early one
at tt (864 MHz). Runs at 818 MHz (tt) and 803 MHz (ss) over codes 0, 4 and 7
gave 0.16 to 0.23 and 0.32 to 0.41.

4 Design failures
=================

Each failure met during the design passes is kept here with its cause and
its fix. The samp_clk of injpulse (first a replica of the pulse path, then an
RC section) was later replaced by the capture clock of the detector
(section 1.6), and the stage-0 detector by the stage-1 detector.

- outbuf, lane edges. A two-stage first cut (ring-node inverter into a
  6/12 um lane driver) gave an 86 ps rise at tt, too slow for the slow
  corner. The slow ring edge reached the lane driver's gate. A three-stage taper after the ring-node
  inverter fixed it (84 ps at ss).
- outbuf, fast-corner abort. An nfet of w=7 nf=2 stops ngspice at
  ff_n40C_1v89 with a fatal BSIM4 parameter check (Pclm negative in the
  nshort bin). w=6 nf=2 and w=6 nf=3 fail the same way, while w=7 nf=1,
  w=8 nf=2, w=3 nf=2 and w=10 nf=2 run. The lane nfet is now w=8 nf=2.
- outbuf, trip point. With a 1/1.5 um input inverter and vring at 1.2 V at
  the fast corner, the tap rose 238 ps after the node, because the trip
  point sat near the top of the ring swing. A 2/0.84 um inverter brings it
  to 185 ps (105 ps at tt with vring at 1.4 V).
- injpulse, narrow pulses lost. The first cut (three-input NAND with three
  stacked 1.5 um nfets and a three-stage width line) produced no pulse at
  code 0 and squeezed code 1. The NAND pulled its output down in about 50 ps
  and the driver chain filtered anything under about 100 ps. The enable moved
  into a NOR in the width line, the NAND became two-input with 3 um devices,
  and the line now starts one stage ahead of a.
- injpulse, trim loads without effect. nfet switches on the falling output
  of the width inverter hardly slowed it, because each capacitor charged only
  to vdd minus a threshold and so took charge late in the fall. The loads now sit
  on the rising node d1, which the switches pass in full up to the NOR
  threshold.
- injpulse, code 0 at the hot fast crossing. With a base width of 103 ps at
  tt, code 0 gave a partial 33 ps pulse at ff, 125 C, 1.71 V. The fixed MIM
  load on d1 was raised so that code 0 is 128 ps at tt and 101 ps at that
  crossing.
- injpulse, replica tracking. With the trim copies on the first replica
  inverter fed from a, samp_clk moved 27 ps more than the pulse center over
  the codes, and the extra load on a narrowed the pulses. The replica now has
  its own buffer from rb and a stronger first inverter, and the spread over
  the codes is 4 ps at tt.

- injpulse, samp_clk over the corners. Two MIM-loaded minimum inverters set
  samp_clk 305 ps after the pulse center at tt but 522 ps at ss and 185 ps at
  ff. A res_high_po and MIM section in place of most of the gate delay gives
  346, 525 and 233 ps. The resistor (+17 % at ss, -14 % at ff) and the MIM
  still follow the gates.
- injpulse, late release. With a 1/2 and 4/8 um buffer behind the latch and
  80 fF on run, run rose 19 ps after the pulse ended at tt (12 ps at ss), so
  the stop devices, not the pulse, would have set the restart. The set and
  latch NAND devices and the buffer were widened (2/4 and 6/12 um), which
  brings run up well inside the pulse (section 3.3).
- detector, slow grants. The first arbiter (NAND nfets 1 um, pfets 0.84 um)
  gave its grant 135 ps after the first tap edge at 20 ps skew and none at
  1 ps by the capture instant. When both inputs rise within the overlap, the
  losing NAND output dips to about 1.3 V and recovers through its pfet, which
  also charges the grant. Buffers on the inputs or on the grants added two
  gate delays and made it slower (185 and 200 ps). 2 um nfets and 1.5 um
  cross-coupled pfets give 117 ps.
- detector, grant left in the idle arbiter. With 0.42 um input pfets, the
  arbiter whose inputs fall at the pulse kept the grant that the order of the
  falling edges gave it until after samp_clk (tt, 20 ps skew), because the
  NAND output recovered slowly. 1.5 um input pfets clear it in time.
- detector, dead zone against samp_clk. With samp_clk 308 ps after the pulse
  center the dead zone was 4.2 ps at tt (0.35 ps at ss). samp_clk at 345 ps
  brought it to 1.25 ps (0.09 ps at ss, 5.5 ps at ff).
- detector, single-ended requests. With tap0 against shtap0 alone, a design
  check on the transistor ring (section 3.7) flipped the decision at tt between
  e = 10 and 20 ps, where the pulse still delayed the ring by 12 to 5 ps, and
  at ss between e = -75 and -50 ps, where it delayed it by 57 to 43 ps. The
  pulse holds both nodes of stage 0 above the tap inverter's trip point, so
  tap0 rose early although the crossing ended up late. Requests that need
  tap0 high and tap4 low move the flip to between 20 and 30 ps at tt and
  between 0 and 20 ps at ss, where the delay given by the pulse changes
  sign. The later request needs samp_clk about 100 ps later (445 ps at tt).
- detector, stage-0 requests late. In the typical loop run the decisions
  balanced with the ring 17 to 27 ps early. After the pulse ph0 and ph4 leave
  a common level near the middle of vring, so the fall of ph4 through the tap
  inverter's trip point came about 17 ps later than that of the shadow at
  zero error. The comparison moved to stage 1, with a second shadow stage
  driven by the first (Sokil design failures, section 9).
- detector, capture timed from the reference. With stage-1 requests and
  samp_clk still made from ref_clk through the injpulse RC section, the
  typical loop read every decision as early. samp_clk came before arbiter A
  resolved for a late ring, and at the fast corner and 75 MHz before the tap1
  edge itself, because the RC delay and the path from the pulse to tap1 scale
  differently over the corners. samp_clk is now made from the first tap1 edge
  after each pulse (Sokil design failures, section 10).
- detector, arbiters moving each other's edges. With both arbiters on the
  same tap gates, a sweep on ideal edges gave offsets of -16 and +8 ps and a
  tap5 fall that moved by 9 ps with arbiter B's previous decision. A
  resetting NAND swings its output against the overlap capacitance of the
  request gates, and the minimum tap inverter could not hold the node. Each
  arbiter now has inverters of its own on every tap (Sokil design failures,
  section 11).
- idac, bias step at release. With an 80 kohm filter resistor, the 20 mV
  step of vring at the ring's release coupled 0.4 mV into the source bias,
  which took over 200 ns to settle and moved the ring by four fine LSB. The
  resistor was shortened, and it is about 5 kohm by the kit's model, with
  about 10 pF on the node; a bypass now holds the node through standby and
  the first microsecond after the release (Sokil design failures, section 12).

Three bench faults were also met. The refrx deck first paired edges by their
count, and at ff it paired edges of different cycles (a negative rise time),
so its measures now start from a given time. In ngspice control scripts
``<`` and ``>`` are redirections, so comparisons use ``lt`` and ``gt``, and
vectors made before a ``tran`` are out of scope after it, so the bisection
keeps its state in shell variables. The detector deck first named its two
bisection goals L and E, which an ``if`` reads as the vectors l and e, so
both searches found the same edge. The goals are now numbers.

5 Open items
============

- The injpulse, refrx and detector decks still instantiate the previous
  ports, so injpulse has not been run since its samp_clk chain was removed
  and the current detector has not been run on a deck. Its offset, dead zone
  and resolution time, and samp_clk at the fast corner, are not known.
- The width range is 120 to 215 ps at tt, against the 60 to 200 ps of the
  Sokil architecture, section 3. The driver chain filters pulses under about
  100 ps, and the corners spread the range from 76 ps (ff, code 0) to 303 ps
  (ss, code 7). These widths were taken with the samp_clk chain on rb.
- The previous detector's shadow path was 1.8 to 3.8 ps faster than the ring
  path (section 3.6). A likely cause, which the current shadow buffers share,
  is the lane driver dummy on the shadow mid nodes, a gate pair without the
  Miller load of the real first lane stage. A real inverter with the next
  taper stage's gates as its load was not tried.
- The behaviour for errors beyond the range of section 3.6, where a ring edge
  can fall outside the capture window and leave a stale grant, was not run
  with the current detector.
- No width code gives a beta of 0.45 at 60 degrees (section 3.7). The late
  side is the weaker one (0.16 to 0.23), and the code moves it by less than
  0.05. Small errors see more (0.6 at -150 ps at tt).
- The ff runs of the design check of section 3.7 stopped with a time step
  too small at an idac node (xidac.en_b) and gave no figures.
- Every tap now carries a minimum inverter, a wide inverter and a capture
  inverter input and 4 fF, so the tap delays of section 3.1 (taken with a
  sampler dummy) are low.
- outbuf x8 takes 4.05 mW at typical against the 3.5 mW budget.
- The offset of the shadow stages, their buffers and the arbiters under
  device mismatch, the sampler aperture (sigma_ap), the added jitter of refrx
  and injpulse, and div8 with a stopped clock and en high (its dynamic nodes
  then float) were not simulated. injpulse, sampler and the previous detector
  were run at the three corners only, not at the two crossings.
