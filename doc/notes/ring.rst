==========================================
Oscillator: ring_core and idac
==========================================

1 Design
========

The oscillator is a four-stage pseudo-differential inverter ring whose supply
node vring is fed with a current by idac, so its frequency follows I/(C V).
The band code adds MIM capacitance to all eight nodes (lower frequency) and the
fine code adds current (higher frequency). Both blocks are transistor-level
subcircuits on the SKY130 PDK in ``cells/ring_core.spice`` and
``cells/idac.spice``, with the port orders of the Sokil architecture,
section 3.

1.1 ring_core
-------------

Stage k drives ph k and ph k+4, and every node ph j is driven by an inverter
from ph (j+3) mod 8. The eight inverters form one loop with a single crossing,
and the cross-coupled latch of each stage keeps ph k and ph k+4 complementary,
so the phases rise in the order ph0 to ph7, 45 degrees apart. The nfets use
twice the minimum length for flicker noise. The pfets use the minimum length
because at L = 0.3 um they carry only a third of the current of a 0.15 um
device at the ring's supply, and the rising edge sets the speed. The pfets sit
in an n-well on vring, and a 1 pF MIM decouples vring.

Every stage carries the same injection transmission gate between its two nodes,
and every node carries one stop nfet and one stop pfet, so all eight nodes see
the same load. Only stage 0 is driven. inj_p and inj_n drive its transmission
gate, and with run low an nfet pulls ph0 to vss and a pfet pulls ph4 towards
vdd. The stop pfet works from vdd because from vring it loses against the main
nfet that drives ph4 low in the stopped loop.

Each node carries a 5-bit bank. One unit is three 2 x 2 um MIMs in series
(about 3.1 fF at typical), and bit b places 2^b MIMs in parallel at each of
the three positions, so the binary weights hold at every cap corner. An
nfet_01v8 switches each bit to vss (band bit high switches its capacitor in),
and its width follows the bit weight. The floating plates between the MIMs each
have an off minimum nfet to vss as their DC path. From the ratio of band 0 to
band 31 at typical (1.79) and a unit of about 3.0 fF with its plates'
parasitics, a node carries about 115 fF at band 0 and 165 fF at band 16, the
switches' off capacitance included. These are estimates, not extracted values.

The device sizes are listed in the table below.

=====================  ============  =====================================
Device                 W / L (um)    Reason
=====================  ============  =====================================
main nfet              4 / 0.3       falling edge, twice minimum length
main pfet              16 / 0.15     rising edge, keeps vring low at ss
latch nfet, pfet       1.3, 5.3      a third of the main inverter, same L
injection nfet, pfet   2, 3 / 0.15   shorts the stage during the pulse
stop nfet, pfet        6, 4 / 0.15   hold ph0 low and ph4 high at ss
band switches          0.42 to 4     Ron C of bit 4 under 10 ps
vring decoupling       22 x 22 MIM   about 1 pF
=====================  ============  =====================================

1.2 idac
--------

A beta-multiplier core (K = 8) runs in weak inversion at about 6.5 uA, so its
current is PTAT over a res_high_po resistor (w = 1 um, l = 33 um). The current
rises with temperature and partly offsets the slow, hot ring. A start-up
branch pulls the core's pfet gate down until a copy of the core current
overcomes a long sink. The core current times 40 is mirrored into a pfet diode
of 136 units, which sets the gate pb of every source unit (4 / 0.5 um, about
1.9 uA at typical). The 260 uA diode keeps pb stiff against the gate load of
about 700 units.

The base source is 510 units (0.99 mA at typical, 1.12 mA at ss and 0.96 mA at
ff into 1.4 V), so one fine LSB is 1/510 of the base current.
Fine bit k has 2^k units whose current is steered either to vring or to a dump
node that two wide diode-connected nfets hold at 1.5 to 1.6 V when most bits
are dumped. The dumped units stay on, and their drains move by less than 0.3 V
when they are steered to vring. With en low, pb and the core's pfet gate are
pulled to vdd and the core's nfet gate to vss, and the start-up branch is
disabled.

1.3 Ports
---------

The ports are listed in the table below (buses LSB first).

=========  =========  ===============================================
Block      Port       Function
=========  =========  ===============================================
ring_core  ph0..ph7   ring nodes, each loaded by one outbuf
ring_core  inj_p      injection pulse, active high (stage 0)
ring_core  inj_n      complement of inj_p
ring_core  band0..4   band code, up adds capacitance
ring_core  run        low stops the ring with ph0 low and ph4 high
ring_core  vring      ring supply, fed by idac
idac       fine0..5   fine code, up adds current
idac       en         low turns the reference and all sources off
idac       vring      current output
both       vdd, vss   supply
=========  =========  ===============================================

2 Operation
===========

The ring settles at the vring where its own current equals the DAC current.
At typical, band 16 and fine 32 that is 1.41 V at 621 MHz, and ring_core and
idac take 2.5 mW from vdd, the bias branches included. At a fixed current the
node capacitance sets the frequency, so a band step is a ratio of
capacitances. The largest step is at band 0 (2.4% at typical), and the steps
fall to 1.4% at band 31. A fine step adds 1/510 of the base current. The
frequency follows roughly the 0.65th power of the current, so the fine range
is 6 to 8% and the largest fine step is at code 0. A code step from 31 to 32
at typical settles to its final frequency within two ring cycles (3 ns).

With run low the ring stops with ph0 at 0.07 to 0.25 V and ph4 at 0.9 to 1.0
of vring over the three corners. The stop devices then carry the whole DAC
current, and a further current flows from vdd through the stop pfet into the
main nfet of ph4, so ring_core and idac draw about 1.9 mA when stopped,
against 1.4 mA running at typical. vring stays about 0.1 V below its running
value. When run rises, the first cycle is 10 to 25% long, the second is within
2% and the fifth within 0.1% of the settled frequency.

3 Results
=========

The ring bench (``benches/ring.py``) runs the schematic with injection off, run
high, idac enabled and the codes applied from DC sources through 1 kohm. Every
node drives an outbuf whose lane output carries four 10 fF MIM loads and 80 fF
of estimated wire, and every tap carries one nfet gate of about 4 fF as a
stand-in for the sampler's d input and the divider's clock. The bench sweeps
every band at fine 0 and 63, and fine 0, 1, 31 and 32 at band 16, 68 points in
one ngspice process. Each point of the sweep runs 13 periods of the previous
point with a largest step of 1/50 of that period, skips 3 cycles and reads 8
or more whole cycles of ph0's buffered output. The four points at band 16 share
one step and skip 6 cycles and read 16, so that a step of one LSB is resolved.
Between 49 and 91 time points a cycle were seen.

The table below gives the figures of run v10 at tt_25C_1v80, ss_125C_1v71 and
ff_n40C_1v89 (schematic, with the outbuf of ``cells/outbuf.spice``). The run is
kept under ``build/ring/``, outside git.

==================================  ==============  =========  =========  =========
Figure                              Target          tt         ss         ff
==================================  ==============  =========  =========  =========
lowest frequency, fine 0 (MHz)      at most 600     470.2      413.9      558.7
highest frequency, fine 63 (MHz)    at least 800    905.9      837.2      1014.4
least counted band overlap (%)      at least 3      4.65       3.21       5.61
band 16, fine 32 (MHz)                              621.7      556.6      723.0
largest fine step, band 16 (%)      at most 0.12    0.120      0.110      0.130
ring_core and idac power (mW)       about 3         2.54       2.67       2.61
CPU time of the run (s)                             572        581        801
==================================  ==============  =========  =========  =========

The spread of f_mid (band 16, fine 32) over the corners is 1.30:1, within
the 1.6:1 that the architecture allows. All overlap pairs at typical and fast
exceed 4.6%. The tuning curves of the three corners are plotted in
``doc/tuning_curves.png``.

4 Limits and open points
========================

- The fine LSB at the fast corner is 0.130%, above the 0.12% target. The
  fine range is set by the worst overlap at the slow corner, where the DAC
  sources have the least headroom and the range is smallest, and a smaller
  LSB at every corner would drop that overlap below 3%. A fine current that
  rises faster with temperature than the base current would close this.
- The margins at the worst corners are 4.6% above 800 MHz for fmax at
  ss, 6.9% below 600 MHz for fmin at ff, and 3.21% of overlap at ss.
  The extracted ring is expected at 0.45 to 0.8 of this schematic, which the
  bands do not cover, so the bank and the current must be revised when the
  layout lands.
- One bench run takes 572 to 801 CPU-seconds a corner on this machine with other
  simulations beside it, against about 180 s in the architecture's budget.
  The cost per step comes from about 300 MOSFETs (80 of them plate bleeders)
  and each point restarts from the stopped ring.
- The ngspice operating point at the fast corner needs dynamic gmin
  stepping. It converges at every point of the run.

5 Design failures
=================

The failures met while designing the two blocks are listed below with their
cause and fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Failure
     - Cause
     - Fix
   * - Bit weights of the bank were ignored (every bit one unit).
     - ngspice does not pass an instance multiplier through a subcircuit that
       wraps the PDK's MIM.
     - The multiplier is placed on each MIM instance.
   * - Operating point singular at the floating MIM plates.
     - The plates of a series string have no DC path.
     - An off minimum nfet on each plate. A PDK diode there stopped the
       transient with "timestep too small" at the ring's release.
   * - Ring too slow. With an ideal 1 mA feed vring rose above vdd.
     - pfets at L = 0.3 um give a third of the current of 0.15 um at 1.4 V.
     - pfets at minimum length, main pfet 12 um, later 16 um.
   * - DAC not monotonic, code 32 below code 31 by 0.4%.
     - Minimum steering switches and high-overdrive sources in triode at
       vring = 1.3 V.
     - Switches scale with the bit weight, sources at low overdrive.
   * - Start-up branch stayed on in operation (kick at 0.7 V), adding current.
     - Its sink was stronger than the sense copy of the core current.
     - 16 sense units and a sink of two 8 um long nfets. A single 20 um long
       nfet failed the model's parameter check at ss (Pclm not positive).
   * - Stopped state undefined (ph0 and ph4 both near 0.7 V), tuning curve
       erratic by up to 2.4% between codes.
     - Stop devices too weak against the main inverters.
     - Stop nfet 6 um, stop pfet 4 um from vdd, and copies of both on every
       node.
   * - Frequency drifted by 0.1% per 10 ns after every start and code step.
     - The core alone drove pb against over 3 pF of gate load, and units
       dumped to vss swung their drains by several hundred mV.
     - pb set by its own diode at 260 uA, and a dump node near vring. A first
       dump node of two 1 um diodes sat at vdd and turned the dumped units off.
   * - Band overlap 0.6% at typical and -1.5% at ss at the binary carries.
     - Bits 2 to 4 were single MIMs, while the strings lose capacitance to
       their plates, so the weights were no longer binary.
     - Every bit is built of parallel strings.
   * - Worst overlap 1.6% at ss.
     - Fine range 4.9% at ss against 6.2 to 6.6% at typical and fast,
       because the sources lose headroom at 1.71 V and 125 C.
     - Sources 4 um wide, main pfet 16 um (lower vring), base of 510 units
       instead of 600. The fine LSB at ff then exceeds 0.12% (section 4).
   * - The first bench point read only 7 whole cycles at ss.
     - Its run length came from a 1.3 GHz guess.
     - The first point steps for 1.4 GHz and runs long enough for 600 MHz.
