==========================================================
Reference, injection, sampler, divider and buffer blocks
==========================================================

1 Design
========

The reference path starts at refrx, which squares the crystal signal into ref_clk.
injpulse turns each rising edge of ref_clk into one injection pulse (inj_p, with
inj_n as its complement) for the transmission gate of ring stage 0, and it also
makes samp_clk for the sampler. Every ring node drives one outbuf, whose lane
output goes to the phase interpolators and whose tap goes to the sampler (tap0),
the divider (tap2) or a dummy load. The sampler gives the early/late decision to
the logic, and div8 gives div_clk for the band search and the watchdog. All five
are transistor-level subcircuits on the SKY130 PDK, one block a file in
``cells/``, with the port orders of the Sokil architecture, section 3.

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
so inj_p stays low and inj_n high.

samp_clk is built from rb through its own buffer, an inverter that carries
copies of the trim loads at a stronger drive (so samp_clk follows the pulse
center as the width is trimmed), a weak inverter with a MIM load that slows
the edge towards that of a ring node, and replicas of the outbuf ring-node and tap inverters with
the lane driver's first gate as load. samp_clk must rise at

    t(samp_clk) = t_center(inj_p) + t_in_tap - t_os

where t_in_tap is the outbuf delay from a rising ring node (at vring/2) to a
rising tap (at vdd/2) and t_os is the sampler offset for a rising d. This
places the decision at the instant the injection acts on ph0, and it assumes
that the loop parks on the rising crossing of ph0.

1.4 sampler
-----------

The sampler is a TSPC flip-flop (input p-latch, precharge stage, evaluate
stage) with a static latch on its output. A weak pfet holds the precharged
node high while the output is low, so the evaluate stage does not float for
the whole high half of samp_clk. samp follows d at the rising edge of samp_clk
and holds. The d input is one 1 um pfet and one 0.5 um nfet gate. The analog
top loads every unused tap with a sampler whose clock is tied low, which gives
exactly this load.

1.5 div8
--------

Three TSPC divide-by-two stages ripple from tap2. Each stage has an enable
pfet in series with its precharge pfet and an nfet that holds the precharged
node low, so with en low every stage output and div_clk are low and no stage
draws static current. After en rises, the first full rising edge of the clock
sets all three stages, so div_clk rises one ripple delay after that edge and
then divides by 8.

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
sampler.sp      d and samp_clk each from a ring-node stand-in and an        samp 10 fF (estimated)
                outbuf tap, d edge moved by bisection (14 steps, 0.04 ps)
injpulse.sp     100 MHz ref_clk from a kit inverter, 200 ohm source         stage 0 gate pair nfet 4 um, pfet 8 um, 8 fF wire each,
                                                                            sampler clock input, 30 fF on ref_clk
refrx.sp        0.8 V peak-to-peak sine at 75 and 100 MHz, 50 ohm source,   injpulse and 20 fF (estimated logic clock input)
                1 pF pad capacitance
div8.sp         ring-node stand-in and outbuf tap2 at 0.8 to 2 GHz,         div_clk 10 fF (estimated), lane 120 fF on the buffer
                en from a 1 kohm source
==============  ==========================================================  ==========================================================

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
corners and the two crossings. No extracted layout exists.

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
noise. A positive value means that d may arrive after the clock edge.

======================  ===============  ================
Run                     t_os, d rising   t_os, d falling
                        ps               ps
======================  ===============  ================
tt_25C_1v80             26.8             -66.7
ss_125C_1v71            34.9             -78.3
ff_n40C_1v89            20.9             -56.3
ss, -40 C, 1.71 V       32.0             -108.9
ff, 125 C, 1.71 V       26.6             -47.7
======================  ===============  ================

3.3 injpulse
------------

Pulse width is measured at inj_p between its vdd/2 crossings. The skews are
inj_n minus inj_p at vdd/2 (a negative value means inj_n switches first).

======================  ====  ====  ====  ====  ====  ====  ====  ====
Width in ps at code     0     1     2     3     4     5     6     7
======================  ====  ====  ====  ====  ====  ====  ====  ====
tt_25C_1v80             128   144   159   173   186   199   211   224
ss_125C_1v71            191   213   233   252   268   286   303   320
ff_n40C_1v89            83    97    108   119   129   138   148   157
ss, -40 C, 1.71 V       185   206   224   243   260   278   296   314
ff, 125 C, 1.71 V       101   119   134   147   159   170   182   192
======================  ====  ====  ====  ====  ====  ====  ====  ====

The skew, alignment and power figures are given next. The alignment target is
t_in_tap minus t_os for a rising d, from sections 3.1 and 3.2.

======================  ==========  ==========  ==========  ==============  ========  ==========  ========
Run                     skew at     skew at     worst       samp_clk minus  target    residual    power at
                        rise, code  fall, code  skew, all   pulse center,   ps        at code 4   100 MHz
                        4, ps       4, ps       codes, ps   codes 0-7, ps             ps          uW
======================  ==========  ==========  ==========  ==============  ========  ==========  ========
tt_25C_1v80             -1.0        -0.5        -9.9        80 to 84        78        +3          108
ss_125C_1v71            3.5         -4.8        -11.0       100 to 112      79        +25         106
ff_n40C_1v89            -7.3        0.0         -10.5       63 to 71        73        -9          113
ss, -40 C, 1.71 V       -4.0        8.5         8.9         179 to 186      123       +57         98
ff, 125 C, 1.71 V       2.5         -4.8        -20.7       44 to 49        55        -10         107
======================  ==========  ==========  ==========  ==============  ========  ==========  ========

With inj_en low, inj_p stays below 0.3 mV and inj_n within 1 mV of vdd at
every run.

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

4 Design failures
=================

Each failure met during the first design pass is kept here with its cause and
its fix.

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

Two bench faults were also met. The refrx deck first paired edges by their
count, and at ff it paired edges of different cycles (a negative rise time),
so its measures now start from a given time. In ngspice control scripts
``<`` and ``>`` are redirections, so comparisons use ``lt`` and ``gt``, and
vectors made before a ``tran`` are out of scope after it, so the bisection
keeps its state in shell variables.

5 Open items
============

- The width range is 128 to 224 ps at tt, against the 60 to 200 ps of the
  Sokil architecture, section 3. The driver chain filters pulses under about
  100 ps, and the corners spread the range from 83 ps (ff, code 0) to 320 ps
  (ss, code 7).
- The samp_clk alignment holds at tt (+3 ps) but is +25 ps at ss and -9 ps at
  ff. The replica's delay scales with the transistor corner, while the ring's
  own node slew is set by the locked frequency. At ss, -40 C the residual is
  +57 ps, partly because the bench's ring-node stand-in slows there too. A
  replica node fed from vring (a port change) or a per-corner trim would
  remove most of it. The loop bench must confirm the figure.
- The alignment assumes that the loop parks on the rising crossing of ph0.
  For the falling crossing the sampler offset changes sign and samp_clk must
  move by about 94 ps.
- outbuf x8 takes 4.05 mW at typical against the 3.5 mW budget.
- The injection load is a gate pair of 4 um and 8 um, because cells/ring_core
  does not exist yet. The decks must be rerun with the ring's real pair.
- The sampler aperture (sigma_ap), the added jitter of refrx and injpulse, and
  div8 with a stopped clock and en high (its dynamic nodes then float) were
  not simulated.
