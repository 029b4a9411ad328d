==========================================
Oscillator: ring_core and idac
==========================================

1 Design
========

The oscillator is a four-stage pseudo-differential inverter ring on the supply
node vring, which idac feeds with a current, so the frequency follows the
current over the node capacitance. The band code adds MIM capacitance to every
node (lower frequency) and the fine code adds current (higher frequency). Two
more stages, the shadows, copy stages 0 and 1 and are never injected. Both
blocks are
hand-written transistor-level subcircuits on the SKY130 PDK in
``cells/ring_core.spice`` and ``cells/idac.spice``.

1.1 Ring stages
---------------

Node j is driven by a main inverter from node j+3 (mod 8), and each stage k
holds nodes k and k+4 complementary with a cross-coupled latch, so the phases
rise in the order ph0 to ph7, 45 degrees apart. One stage is the subcircuit
``ring_stage``: two main inverters, the latch, the injection transmission
gate, one stop nfet and one stop pfet, and a copy of each stop device on the
other node, so both nodes carry the same load.

The main inverters of a stage run from a shared header pfet (to vring) and
footer nfet (to vss). In stages 1 to 3 both are tied on. In stage 0 and the
shadow they are driven from run, so in standby the main inverters of these
stages are cut and the latch holds the stage. The stop nfet then pulls ph0
low and the stop pfet (from vring) pulls ph4 high against the latch only, and
the ring settles with ph0 to ph3 low and ph4 to ph7 high. No static path is
left from vring, so the stopped ring draws only leakage and none of its
devices fights the current source.

At the slow corner the falling edge sets the speed, so the main nfets are the
stronger devices, at the minimum length, which keeps the gate load on each
node small. The flicker noise of the short nfets lies inside the injection's
lock range. The latch is 0.4 of the main inverter, because at a third the
ring was seen to settle with ph k equal to ph k+4 after a release.

1.2 Shadows and gate loads
--------------------------

The first shadow is a copy of ``ring_stage`` driven from ph3 and ph7 with
its injection gate tied off, and its header, footer and stop devices on run
like stage 0. Its nodes sh0 and sh4 therefore cross where ph0 and ph4 would
cross without the pulse. The second shadow is a copy of stage 1 driven from
sh4 and sh0, so sh1 and sh5 cross where ph1 and ph5 would. Every node of the
ring drives one main inverter of the next stage. ph3 and ph7 also drive the
first shadow's main inverters, so every other ring node carries a dummy gate
pair of one main inverter (drains and sources on the rails). sh0 and sh4
drive the second shadow and carry one dummy pair, and sh1 and sh5 carry two,
one for the next stage and one for the shadow's own load. All twelve nodes
carry one band bank slice. The analog top loads the eight ring nodes with an
outbuf, sh1 and sh5 with the copies of its ring-node inverter in the
detector, and sh0 and sh4 with dummy gates of that inverter.

1.3 Band bank
-------------

One node's bank is the subcircuit ``ring_bank``. Every capacitor is a
2 x 2 um MIM (C, about 9.2 fF at typical, 7.5 and 11.2 fF at the low and high
cap corners), so the weights hold at every cap corner. Bits 2, 3 and 4
switch 1, 2 and 4 C to vss. Bits 0 and 1 switch the lower plate of one C
between vss and a further 3 C or 1 C to vss, which steps C/4 and C/2 without
a bleeder. The switch widths run 4, 2, 1, 2 and 4 um for bits 0 to 4, so the
share of each step that the switch junction takes stays binary. Each node
carries 12 devices of bank (five switches and seven MIMs).

The lower plate of a switch that is off floats, and it keeps the charge it
held when the switch opened. A bit that turns on therefore draws that
charge through the ring, and vring recovers within two to four ring
cycles, longer for the heavier bits. Frequencies that differ by up to
0.05% were read at the same code after different histories.

1.4 idac
--------

A weak-inversion beta multiplier (K = 8) sets a core current of kT/q ln(K)
over a res_high_po resistor (w = 0.69 um, l = 22.9 um, 11.3 kohm at
typical). The resistor rises by 8.5% from -40 to 125 C, so the current keeps
most of its PTAT slope. An n-diffusion resistor, which rises by a quarter and
took out more of the slope, was used before, but it is not among the
specification's devices. At the three sign-off corners the poly resistor's
corner spread moves the other way and the current lands within 2% of the
old one (``runs/osc/poly_resistor.txt``), but at the crossings it moves
further from what the ring needs. The core runs from power-up. kick pulls pr
down until a sense copy of twelve core currents lifts the sense node against
a sink of about 10 uA, and then turns fully off. The core current times 40
sets the diode pd of 128 units, and the gate pb of every source unit follows
pd through an RC of about 5 kohm (res_high_po, 325 ohm a square by the
kit's model) and 10 pF (the MIM and the sources' gates), a corner near 3 MHz.
With en low pb is held at vdd. A 16 um nfet holds pb on pd whenever en is
high and run is low (start-up and standby) and for about 1 us after the
ring's release, while a timer node falls slowly from a copy of the core
current, so the step of vring at release does not reach the sources. After a 100 ns supply ramp the DAC current is
within 0.5% of its final value after 2 us at the five corners checked.

The base source is 560 units (4 / 0.5 um pfets) and one fine LSB is one
unit. fine0 to fine3 steer 1, 2, 4 and 8 units. fine4 and fine5 are decoded
by a NOR, a NAND and three inverters into three equal segments of 16 units
(t1 = fine4 or fine5, t2 = fine5, t3 = fine4 and fine5), so no code step moves
more than 16 units and the carries at 15/16, 31/32 and 47/48 compare 15 units
with 16. Units that are not steered to vring go to a dump node that two nfet
diodes hold near the ring supply.

With run low an nfet switch connects the standby load across vring: a pfet
that is fully on in series with an nfet diode, sized so that its current
against voltage follows that of the running ring within about 30 mV over the
five corners checked. The current therefore flows there while the ring is
stopped, and vring stays near its running value.

Because of the filter, the source current follows a step of vring only in
part at once and settles over about a microsecond. A step of 30 mV, as at a
release from standby, moves the current by about 1.4% at once and leaves a
tail of about 0.9% that decays with the filter.

1.5 Ports
---------

The ports are listed in the table below (buses LSB first).

=========  =========  ===================================================
Block      Port       Function
=========  =========  ===================================================
ring_core  ph0..ph7   ring nodes, each loaded by one outbuf
ring_core  sh0, sh4   shadow of ph0 and ph4, drives the second shadow
ring_core  sh1, sh5   shadow of ph1 and ph5, loaded by the detector
ring_core  inj_p      injection pulse, active high (stage 0)
ring_core  inj_n      complement of inj_p
ring_core  band0..4   band code, up adds capacitance
ring_core  run        low stops the ring with ph0 low and ph4 high
ring_core  vring      ring supply, fed by idac
idac       fine0..5   fine code, up adds current
idac       en         low turns the reference and all sources off
idac       run        low switches the standby load onto vring
idac       vring      current output
both       vdd, vss   supply
=========  =========  ===================================================

1.6 Device sizes
----------------

The main device sizes are listed in the table below. Every device in the
two cells carries its reason beside it.

=====================  ================  ===========================================
Device                 W / L (um)        Reason
=====================  ================  ===========================================
main nfet              3.5 / 0.15        falling edge, sets the speed at ss
main pfet              12 / 0.15         rising edge, gate load on two nodes
latch nfet, pfet       1.4, 4.8 / 0.15   0.4 of the main inverter
header pfet            120 / 0.15        one a stage, about 8% of speed at ss
footer nfet            40 / 0.15         one a stage
injection nfet, pfet   2, 3 / 0.15       shorts the stage during the pulse
stop nfet, pfet        3, 2 / 0.15       flip the latch with the stage cut
dummy gate pair        3.5 + 12          one main inverter's gates
band capacitor C       2 x 2 MIM         band step at ss, 9.2 fF at typical
band switches          4, 2, 1, 2, 4     junction share binary, Ron C about 26 ps
source unit            4 / 0.5           2 um2 of gate, low overdrive
base source            560 units         mean fine LSB 0.113% of f at ff
bias diode pd          128 units         top current as with 600 base units
start-up sense copy    48 units          sense reaches vdd at -40 C
standby load           28 + 16 / 0.15    follows the ring's V-I
vring decoupling       22 x 22 MIM       about 1 pF
=====================  ================  ===========================================

The flattened ring_core holds 148 MOSFETs and 71 MIMs (the first design held
about 300 MOSFETs, 80 of them plate bleeders), and idac holds 74 MOSFETs.

2 Operation
===========

The ring settles at the vring where its own current equals the DAC current.
Its average current against vring hardly depends on the band, so a band step
is a ratio of capacitances at a nearly fixed vring. The frequency follows the
0.55th (ss) to 0.72nd (ff) power of the current, so a fine step is 0.55 to
0.72 of one unit over the total current.

When run falls, stage 0 and the shadow are cut, the stop devices flip their
latches if needed, and the ring settles within a few ring periods with ph0 to
ph3 low and ph4 to ph7 high. The DAC current then flows into the standby
load. The stage 0 header node discharges through the main pfet of ph0 in
standby and draws its charge (about 0.1 pC) from vring when run rises. When
run rises, the main inverters of stage 0 overpower its latch, so ph0 rises
and ph4 falls first.

3 Results
=========

3.1 Ring bench
--------------

The ring bench (``benches/ring.py``) runs the schematic with injection off
and idac enabled. injpulse drives inj_p and inj_n with inj_en low and
releases the ring through its run output when wake rises, the detector loads
sh0, sh4, tap0 and tap4, div8 loads tap2 (held disabled), and the other taps
carry the gates of an arbiter input and a sampler input. Every lane output
carries four 10 fF MIM loads and 80 fF of estimated wire. The codes come
from piecewise-linear sources through 1 kohm.

One transient visits all 73 points and switches the codes between them. A
probe run first times the mid point (band 16, fine 32) from the stopped ring
and fine 32 at bands 0 and 31. The period of every point of the main run is
predicted from these three and from the DAC currents, within 0.3% at
typical, and each point lasts its settling time and measured cycles plus an
eighth of a cycle and 2%. The main run starts at the mid point from the
stopped ring, steps the fine group at band 16, walks all 32 bands at fine 0
and back at fine 63 in Gray order, so that one band bit moves at a time, and
returns to the mid point. The settling time after a band step runs from 1.25
cycles for bits 0 and 1 to 3.25 cycles for bits 3 and 4, and 3.25 to 5.25
cycles after a fine step. The frequency is read from the last whole cycles
before the next switch, between zero crossings of ph k - ph k+4 (one cycle
at a band point, two in the fine group). Of the eight crossing phases, the
one that ends nearest the switch is read. The largest time step is 1/50 of
the fastest predicted cycle.

The bias filter of idac would settle for about a microsecond after every
move of vring, so the bench holds pb to pd through 100 ohm with a unity
buffer. Both nodes are equal at DC, so no steady state changes. Without the
hold, a fresh start at band 16 and fine 63 read 0.35% low after 14 ns and
came within 0.03% of the held value after 300 ns.

A further deck holds vring at its running value at the mid point and reads
the DAC current of all 64 codes. The bench fails when a fine step in
frequency or current is not positive, or when the mid point after the run
differs from its fresh start by more than 0.05%.

3.2 Corners
-----------

The figures of the runs ``signoff sim signoff/sokil.toml ring --corner C``
(schematic, ``build/osc2/final_*``) are listed in the table below. CPU time
is that of the three ngspice runs, taken with load averages of 5 to 10 on
the eight cores.

==================================  ============  =========  =========  =========
Figure                              Target        tt         ss         ff
==================================  ============  =========  =========  =========
lowest frequency, fine 0 (MHz)      at most 600   496.22     446.67     565.36
highest frequency, fine 63 (MHz)    at least 800  931.02     874.20     1009.82
least counted band overlap (%)      at least 3    4.370      3.316      5.643
fine range, band 16 (%)                           6.849      6.010      7.354
mean fine LSB (%)                                 0.1052     0.0927     0.1127
largest fine step (%)                             0.1127     0.1028     0.1240
DNL at 15/16, 31/32, 47/48 (LSB)                  0.01,      0.00,      0.03,
                                                  0.07,      0.11,      0.02,
                                                  -0.05      -0.07      -0.03
vring running, band 16 (V)                        1.367      1.429      1.320
vring stopped, fine 32 (V)                        1.347      1.418      1.314
ring and DAC power (mW)                           2.85       2.96       2.91
switched against fresh start (%)    within 0.05   -0.013     -0.001     -0.013
CPU (s)                                           437        370        494
==================================  ============  =========  =========  =========

At ss the least counted overlap is that of bands 1 and 2. Bands 0 and 1
overlap by 3.28%, but neither reaches 600 to 800 MHz.

3.3 Crossings
-------------

``benches/crossings.py`` runs the same bench at ss -40 C 1.71 V (res and cap
high), ff 125 C 1.71 V (res and cap low), ss 125 C 1.71 V with res and cap
low, and ff -40 C 1.89 V with res and cap high, with model headers written
from the sign-off corners' files. Its figures are listed in the table below.
The ss -40 C figures come from a variant of the bench in which a source
drives run in place of injpulse, because injpulse did not release the ring
at that point (section 4).

==================================  ============  =========  =========  =========  =========
Figure                              Target        ss -40 C   ff 125 C   ss 125 C   ff -40 C
                                                  1.71 V     1.71 V     rc low     rc high
==================================  ============  =========  =========  =========  =========
lowest frequency, fine 0 (MHz)      at most 600   328.52     671.97     614.73     389.59
highest frequency, fine 63 (MHz)    at least 800  687.72     1129.97    1013.67    828.02
least counted band overlap (%)      at least 3    4.751      4.351      3.427      4.678
fine range, band 16 (%)                           7.995      5.794      4.955      7.896
mean fine LSB (%)                                 0.1222     0.0894     0.0768     0.1207
largest fine step (%)                             0.1287     0.0991     0.0892     0.1286
vring running, band 16 (V)                        1.374      1.343      1.512      1.266
switched against fresh start (%)    within 0.05   -0.015     0.023      0.033      -0.015
CPU (s)                                           550        289        262        455
==================================  ============  =========  =========  =========  =========

Both fast points run above 600 MHz at band 31, and ss -40 C stays below
800 MHz at band 0. At ss 125 C with res and cap low, vring runs at 1.51 V on
a 1.71 V supply and the frequency follows only the 0.46th power of the
current, so the fine range drops to 5.0%.

The DAC base current that each point needs follows from its fine range and
its band 0 and band 31 frequencies: it must bring band 0 at fine 63 to
824 MHz and keep band 31 at fine 0 below 582 MHz. These windows are listed
in the table below with the base current that the bias gives.

======================  =================  =================
Point                   window (mA)        bias (mA)
======================  =================  =================
tt 25 C                 0.93 to 1.46       1.137
ss 125 C                1.12 to 1.99       1.255
ff -40 C                0.81 to 1.14       1.089
ss -40 C                1.06 to 1.79       0.823
ff 125 C                0.81 to 1.13       1.465
ss 125 C, rc low        0.95 to 1.33       1.487
ff -40 C, rc high       0.89 to 1.56       0.897
======================  =================  =================

The windows share only 1.12 to 1.13 mA, so a current that is constant would
need a tolerance of 0.5%. The need follows the cap corner and the slow
transistors (the lower edge is about 40% higher at ss with cap high than at
ff with cap low) and hardly the temperature. The built bias rises by 54%
from -40 C to 125 C at ss and falls with the resistor corner, so it is 22%
below the window at ss -40 C and 12 to 30% above it at ss 125 C with rc low
and at ff 125 C.

4 Limits and open points
========================

- The crossings are not covered (section 3.3). A bias that tracks the MIM
  capacitance, for example a switched-capacitor reference on ref_clk, or a
  wider band range, which needs a sixth band bit or a larger fine range, is
  required. Neither fits the ports of this round.
- At ss -40 C 1.71 V injpulse did not set run when wake rose with inj_en
  low, and the wake input drew about 46 uA from the bench's 1 kohm source.
- At ss 125 C with res and cap low, vring runs at 1.51 V on a 1.71 V supply
  and the sources lose headroom. An earlier bench version, which took the
  31/32 carry against the fresh start, read that step as -0.007% there,
  where the final version reads 0.087%.
- At ff -40 C with res and cap high, the largest fine step is 0.129% and
  band 0 reaches 828 MHz, 3.5% above 800 MHz.
- The bench takes 370 to 494 CPU seconds a corner with load averages of 5
  to 10 on the eight cores. The main run holds about 235 ring cycles and
  the probe about 12 cycles of a slow ring.
- A band bit that turns on leaves a vring transient of two to four cycles,
  and the floating lower plates make a code's frequency depend on its
  history by up to 0.05%. Band points are read over one cycle after 1.25 to
  3.25 cycles. The fine range of neighbouring bands differs by at most
  0.12% (0.05% rms), which bounds the error of a band point.
- The bias filter leaves a tail of about 0.9% of current for about a
  microsecond after vring steps by 30 mV, as at a release from standby with
  the standby load's error. Its effect on the first cycles after a wake was
  not measured, nor that of the stage 0 header node's charge (about 0.1 pC).
- The shadow's gate-load dummies have their drains on the rails, so they
  lack the Miller part of a real inverter's input. The free-running sh0
  and ph0 edges agreed within 2 ps in every quick run.

5 Design attempts
=================

The attempts made while designing the two blocks and the bench are listed
below with what was seen and what followed.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Attempt
     - Seen
     - Followed
   * - Stages with shared header and footer, latch a third, main nfet
       4 / 0.3, pfet 16 um, 1.5 mA at typical
     - 773 MHz at band 0, vring 1.55 V. With ideal headers the ring settled
       with ph k = ph k+4.
     - Latch 0.5, later 0.4.
   * - Slow corner at 2 mA
     - 656 MHz at vring 1.70 V, far from 800 MHz at 1.71 V.
     - Split the loss at 1.45 V: bank base 32%, dummy gates 16%, header 11%,
       latch 6%.
   * - Smaller bank switches, header 160 um, main nfet at 0.15 um
     - 756 MHz at 1.5 V at ss. The nfet was the limit. 3.5 / 0.15 nfet
       with a 12 um pfet gave 986 MHz at 1.49 mA.
     - Sizes of section 1.6.
   * - Reference of the first design (PTAT over poly)
     - Base current 0.62 mA at ss -40 C and 1.49 mA at ff 125 C against
       0.99 mA at typical.
     - n-diffusion resistor, 1.5 instead of 1.8 of slope. A threshold
       reference and a triode nfet in the core were tried and dropped.
   * - Standby load, shorted inverter
     - Current near zero at 1.4 V at ss -40 C.
     - Fully-on pfet with an nfet diode, within about 30 mV.
   * - Bench with a fresh start and its own transient for every point
     - Never completed, about 20 CPU minutes a corner.
     - One transient for all points.
   * - One transient, codes from an XSPICE state machine clocked by out0
     - Completed at typical in 698 CPU seconds. The clock bridge doubled the
       time steps (2072 against 1096 in 20 ns).
     - Piecewise-linear codes planned from a probe run.
   * - Frequency from out0 crossings
     - Whole cycles scattered by about 1 ps from the time step, against
       about 0.05 ps for ph0 - ph4.
     - ph k - ph k+4 crossings.
   * - Band points in binary order, one cycle after the switch
     - Up to 0.5% error after steps that turn on several bits.
     - Gray order, settling by the weight of the bit.
   * - Windows on ph0 - ph4 only
     - 271 cycles in the main run.
     - Eight crossing phases, 235 cycles.
   * - idac with a start-up sink of 10 uA and a sense copy of four core
       currents
     - kick stayed at 0.62 V at ff -40 C and 0.66 V at ss -40 C. Base
       current 1.81 mA instead of 1.08 mA at ff -40 C.
     - Sense copy of twelve core currents, correct at five points, settled
       within 1 to 2 us of power-up.
   * - Start-up sink of four 0.42 / 8 nfets in series
     - Correct currents, start-up 2 to 3 us.
     - Not taken.
   * - Start-up sink switched by kick
     - The core did not start within 3 us at tt, ff -40 C and ss -40 C
       after a 100 ns supply ramp.
     - Not taken.
   * - 545 base units, bias 12% up, 2.16 um bank capacitors
     - ss overlap 3.005%, fmax 870 MHz at ss.
     - Smaller capacitors.
   * - 560 base units, diode of 128 units, 2 um bank capacitors
     - Figures of section 3.2.
     - Taken.
   * - Threshold reference (vgs over an n-diffusion resistor, low-Vt pfet
       mirror) mixed with the PTAT core, at the operating point
     - With half each, the base current is flat at ss (1.12 and 1.02 mA at
       125 C and -40 C) but 1.34 mA at ff -40 C. The windows of section
       3.3 then need 1.22 times more spread than they allow, and ss and
       ff -40 C alone no longer fit.
     - Not taken.
