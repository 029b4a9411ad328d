==========================================
Oscillator: ring_core and idac
==========================================

1 Design
========

The oscillator is a four-stage pseudo-differential inverter ring on the supply
node vring, which idac feeds with a current, so the frequency follows the
current over the node capacitance. The band code adds MIM capacitance to every
node (lower frequency) and the fine code adds current (higher frequency). A
fifth stage, the shadow, copies stage 0 and is never injected. Both blocks are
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

1.2 Shadow and gate loads
-------------------------

The shadow is a copy of ``ring_stage`` driven from ph3 and ph7 with its
injection gate tied off, and its header, footer and stop devices on run like
stage 0. Its nodes sh0 and sh4 therefore cross where ph0 and ph4 would cross
without the pulse. Every node of the ring drives one main inverter of the
next stage. ph3 and ph7 also drive the shadow's main inverters, so every
other ring node carries a dummy gate pair of one main inverter (drains and
sources on the rails). Each shadow node carries two such pairs, one for the
next stage and one for the shadow's own load. All ten nodes carry one band
bank slice, and the analog top loads the eight ring nodes with an outbuf and
the two shadow nodes with the copies of its ring-node inverter in the
detector.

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
over an n-diffusion resistor (w = 1 um, l = 96 um, about 11 kohm at
typical). The resistor's rise with temperature (a quarter from -40 to 125 C)
takes out part of the PTAT slope. The core runs from power-up. kick pulls pr
down until a sense copy of twelve core currents lifts the sense node against
a sink of about 10 uA, and then turns fully off. The core current times 40
sets the diode pd of 128 units, and the gate pb of every source unit follows
pd through an RC of about 80 kohm (res_high_po) and 2 pF (MIM), a corner near
1 MHz. With en low pb is held at vdd. When en rises, an nfet bypass shorts
the filter resistor while a timer capacitor charges (about 0.3 us), so the
sources start with the core. The DAC current settles within 1 to 2 us of
power-up at the five corners checked.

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
ring_core  sh0, sh4   shadow of ph0 and ph4, loaded by the detector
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

=====================  ==============  ===========================================
Device                 W / L (um)      Reason
=====================  ==============  ===========================================
main nfet              3.5 / 0.15      falling edge, sets the speed at ss
main pfet              12 / 0.15       rising edge, gate load on two nodes
latch nfet, pfet       1.4, 4.8 / 0.15 0.4 of the main inverter
header pfet            120 / 0.15      one a stage, about 8% of speed at ss
footer nfet            40 / 0.15       one a stage
injection nfet, pfet   2, 3 / 0.15     shorts the stage during the pulse
stop nfet, pfet        3, 2 / 0.15     flip the latch with the stage cut
dummy gate pair        3.5 + 12        one main inverter's gates
band capacitor C       2 x 2 MIM       band step at ss, 9.2 fF at typical
band switches          4, 2, 1, 2, 4   junction share binary, Ron C about 26 ps
source unit            4 / 0.5         2 um2 of gate, low overdrive
base source            560 units       fine LSB within 0.12% of f at ff
bias diode pd          128 units       keeps the top current of 600 units
start-up sense copy    48 units        sense reaches vdd at -40 C
standby load           28 + 16 / 0.15  follows the ring's V-I
vring decoupling       22 x 22 MIM     about 1 pF
=====================  ==============  ===========================================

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

The ring bench (``benches/ring.py``) runs the schematic with injection off
and idac enabled. injpulse drives inj_p and inj_n with inj_en low and
releases the ring through its run output when wake rises, the detector loads
sh0, sh4, tap0 and tap4, div8 loads tap2 (held disabled), and the other taps
carry the gates of an arbiter input and a sampler input. Every lane output
carries four 10 fF MIM loads and 80 fF of estimated wire. The codes come
from DC sources through 1 kohm. Every point starts from the operating point
with the ring stopped, which gives vring in standby. The bench sweeps every
band at fine 63 and 0 and then fine 0, 1, 15, 16, 31, 32, 47, 48 and 63 at
band 16 with one shared time step. A further deck holds vring at its running
value at band 16, fine 32 and reads the DAC current of all 64 codes, and the
bench fails when a fine step in frequency or current is not positive.

The bench's own figures were not produced in this round. Its runs at
tt_25C_1v80, ss_125C_1v71 and ff_n40C_1v89 (schematic, ``build/osc/ring_*``)
stopped on a failed step-estimate measure, which left most sweep points with
two or three whole cycles after the skip. The table below gives the figures
read from those point records with the same skip. They are preliminary, good
to about 0.3%, and the fast-corner run ended at band 21.

==================================  ==============  =========  =========  =========
Figure                              Target          tt         ss         ff
==================================  ==============  =========  =========  =========
lowest frequency, fine 0 (MHz)      at most 600     421.4      379.0      568.7 (b21)
highest frequency, fine 63 (MHz)    at least 800    887.9      832.3      967.5
least counted band overlap (%)      at least 3      3.14       2.30       3.99
fine range, band 16 (%)                             6.5        5.8        6.9
vring running, band 16 (V)                          1.33-1.39  1.39-1.44  1.29-1.34
vring stopped, fine 63 (V)                          1.365      1.441      1.327
==================================  ==============  =========  =========  =========

The quick runs with an ideal current into vring (``build/osc/quick.py``,
band 0 and 31 at 0.9 to 1.8 mA) give the ring's own figures. At typical,
1.5 mA gives 1055 MHz at band 0 and 594 MHz at band 31 with vring at 1.45 V,
and the ring's current at a fixed vring differs by under 2% between band 0
and band 31.

4 Limits and open points
========================

- The least counted overlap at ss_125C_1v71 is about 2.3%, below 3%. The
  fine range there is 5.5 to 5.8% against 6.2 to 6.9% at typical and fast,
  because the frequency follows a lower power of the current (about 0.55)
  at the slow corner.
- The crossings ss_n40C_1v71 and ff_125C_1v71 were not run on the bench.
  The DAC's base current into 1.4 V is 1.14, 1.27, 0.83, 1.08 and 1.46 mA at
  tt, ss 125 C, ss -40 C, ff -40 C and ff 125 C. From the quick runs the
  bands need about 1.05 to 1.8 mA at ss -40 C and 0.86 to 1.17 mA at
  ff 125 C, so neither crossing is covered. The n-diffusion resistor takes
  the temperature slope of the bias from 1.8 (poly) to 1.5 at ss, which is
  not enough, and every resistor-referenced bias falls at ss and rises at ff
  with the resistor corner while the ring needs the opposite.
- The stage 0 header node discharges in standby and takes about 0.1 pC from
  vring when run rises. Its effect on the first cycles after a release was
  not measured.
- The shadow's gate-load dummies have their drains on the rails, so they
  lack the Miller part of a real inverter's input. The free-running sh0
  and ph0 edges agreed within 2 ps in every quick run.
- One run of the bench takes about 20 minutes of CPU a corner with the real
  detector, injpulse and div8 loads, which cost 2.4 times the ring alone.

5 Design attempts
=================

The attempts made while designing the two blocks are listed below with what
was seen and what followed.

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
