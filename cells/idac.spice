*-------------------------------------------------------------------------------
* idac.spice  bias, segmented 6-bit current DAC and standby load
*-------------------------------------------------------------------------------

.subckt idac fine0 fine1 fine2 fine3 fine4 fine5 en run vring vdd vss

*---- enable
xenn  en_b  en    vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, static
xenp  en_b  en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet
xoffb pb    en    vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ en low turns the sources off

*---- reference
* Weak-inversion beta multiplier, so the core current is kT/q ln(K) over
* the resistor. The poly resistor rises by 8.5% from -40 to 125 C, so the
* current keeps most of its PTAT slope. Its resistor corner moves the other
* way at the slow and fast corners, where the current lands within 2% of
* that of the n-diffusion resistor it replaces, but not at the crossings.
xm1   nb    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58 ps=80.58  $ weak inversion at the core current
xm2   pr    nb    ns    vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58 ps=80.58 m=8  $ K = 8
xr    ns    vss   vss   sky130_fd_pr__res_high_po w=0.69 l=22.9                        $ 11.3 kohm at typical, sets the core current
xm3   pr    pr    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   $ same unit as the source diode
xm4   nb    pr    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=4   $ same as xm3

*---- start-up
* kick holds pr down from power-up until the sense copy, twelve core
* currents, lifts sense against the 10 uA sink. A copy of four core currents
* left kick partly on at -40 C, which raised the current by 70% at ff.
xss   sense pr    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=48  $ sense copy, twelve core currents, so sense reaches vdd at -40 C
xsk1  sense vdd   sk    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ about 10 uA, so kick holds until the core conducts
xsk2  sk    vdd   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ same
xkn   kick  sense vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xkp   kick  sense vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xst   pr    kick  sten  vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ pulls pr down while kick is high
xste  sten  vdd   vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ start-up runs from power-up

*---- source bias
* The core current times 40 sets pd through a diode of 128 units. Each
* source unit is a fifth wider than a diode unit, for the two shadow stages
* on vring, and keeps the diode's overdrive. pb, the gate of every source,
* follows pd through an RC that removes the core's noise. The sources' own
* gates, about 8 pF, add to xcf. The resistor is about 5 kohm by the
* kit's model (325 ohm a square), so the corner is near 3 MHz.
* The ring's release steps vring by up to 10 mV, which couples about 0.2 mV
* into pb through the sources' drain-gate capacitance, and the RC alone
* takes about 200 ns to remove it. xbyp therefore holds pb on pd whenever
* en is high and run is low, and for about 1 us after run rises. tmr then
* falls at about 0.35 mV/ns from a copy of the core current, so the switch
* opens slowly and its gate charge moves pb by about 0.01 mV.
xmb   pd    nb    vss   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58 ps=80.58 m=40  $ 40 core currents, about 260 uA
xmd   pd    pd    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58  ps=8.58  m=128 $ low overdrive, so the units keep headroom
xrf   pd    pb    vss   sky130_fd_pr__res_high_po w=0.69 l=10                          $ about 5 kohm, 10 pF on pb
xcf   pb    vdd   sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                  $ about 2 pF beside the source gates
xbyp  pd    tmr   pb    vss   sky130_fd_pr__nfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58  $ pb follows pd within about 8 ns at ss, wider injects more
xtre  tc    en_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum, tmr rises in about 20 ns
xtrr  tmr   run   tc    vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ holds tmr high while run is low
xtr   tmr   en_b  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ bypass open while en is low
xtd   tmr   nb    vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58   $ about 160 nA, never switched, so nb sees no step
xtcap tmr   vss   sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                  $ about 0.4 pF, sets the slope with xtd

*---- base source
* One fine LSB is one unit, 1/560 of the base current.
xbase vring pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18 m=560 $ low overdrive for headroom at ss

*---- segment decode
* fine5 and fine4 become three equal segments: t1 = fine4 or fine5,
* t2 = fine5, t3 = fine4 and fine5. The segment switches take each t
* and its complement.
xo1n1 t1_b  fine4 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR
xo1n2 t1_b  fine5 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NOR
xo1p1 o1    fine4 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ NOR, stacked
xo1p2 t1_b  fine5 o1    vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ NOR, stacked
xa3n1 a3    fine4 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NAND, stacked
xa3n2 t3_b  fine5 a3    vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NAND, stacked
xa3p1 t3_b  fine4 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NAND
xa3p2 t3_b  fine5 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ NAND
xi1n  t1    t1_b  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xi1p  t1    t1_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet
xi2n  t2_b  fine5 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xi2p  t2_b  fine5 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet
xi3n  t3    t3_b  vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xi3p  t3    t3_b  vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet

*---- fine sources
* Each bit or segment steers its units to vring or to the dump node, which
* two diodes hold near the ring supply, so a unit drain moves by under
* 0.3 V on a step. The switches scale with their units.
xdp1  dump  dump  dmid  vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58 ps=80.58  $ wide, near threshold at 120 uA
xdp2  dmid  dmid  vss   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58 ps=80.58  $ same

xb0n  fb0   fine0 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xb0p  fb0   fine0 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet
xb1n  fb1   fine1 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xb1p  fb1   fine1 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet
xb2n  fb2   fine2 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xb2p  fb2   fine2 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet
xb3n  fb3   fine3 vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xb3p  fb3   fine3 vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet

xu0   fd0   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18        $ unit, a fifth wider than the diode's, 2.4 um2 of gate
xv0   vring fb0   fd0   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42         $ steering pair, one unit
xw0   dump  fine0 fd0   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xu1   fd1   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18 m=2
xv1   vring fb1   fd1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2
xw1   dump  fine1 fd1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=2
xu2   fd2   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18 m=4
xv2   vring fb2   fd2   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4
xw2   dump  fine2 fd2   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=4
xu3   fd3   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18 m=8
xv3   vring fb3   fd3   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8
xw3   dump  fine3 fd3   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=8
xus1  fs1   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18 m=16  $ segment of 16 units
xvs1  vring t1_b  fs1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16
xws1  dump  t1    fs1   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16
xus2  fs2   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18 m=16  $ segment of 16 units
xvs2  vring t2_b  fs2   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16
xws2  dump  fine5 fs2   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16
xus3  fs3   pb    vdd   vdd   sky130_fd_pr__pfet_01v8 w=4.8  l=0.5  ad=1.392  as=1.392  pd=10.18 ps=10.18 m=16  $ segment of 16 units
xvs3  vring t3_b  fs3   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16
xws3  dump  t3    fs3   vdd   sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  m=16

*---- standby load
* With run low the whole current flows into a pfet that is fully on, in
* series with an nfet diode. This copies the running ring's current
* against vring to within about 30 mV over the corners, so vring stays put
* and the stopped ring, whose main inverters are cut, draws nothing.
xrun  run_b run   vss   vss   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42   $ minimum
xrup  run_b run   vdd   vdd   sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26   $ twice the nfet
xhp   hm    vss   vring vring sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58 m=2  $ narrowed from 17 um, where vring rose 22 mV at release
xhn   hm    hm    hs    vss   sky130_fd_pr__nfet_01v8 w=4.8  l=0.15 ad=1.392  as=1.392  pd=10.18 ps=10.18 m=4  $ the ring's nfet as a diode
xhs   hs    run_b vss   vss   sky130_fd_pr__nfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58  $ switch, 20 mV at 1.6 mA

.ends idac
