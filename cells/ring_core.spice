*-------------------------------------------------------------------------------
* ring_core.spice  four-stage ring, shadow stages and band bank
*-------------------------------------------------------------------------------

*===============================================================================
* ring_stage  two main inverters, latch, injection pair and stop devices
*===============================================================================
* The main inverters run from the stage's own header and footer. With hdr_b
* high and ftr low both main inverters are cut, so the latch alone holds the
* stage and nothing fights the current source in standby.

.subckt ring_stage a b in_a in_b inj_p inj_n stop_a stop_b hdr_b ftr vring vdd vss

* header and footer
xhp   vh    hdr_b vring vring sky130_fd_pr__pfet_01v8 w=120  l=0.15 ad=34.8   as=34.8   pd=240.6 ps=240.6  $ ten main pfets, an ideal switch is about 8% faster at ss
xfn   vl    ftr   vss   vss   sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=11.6   as=11.6   pd=80.58 ps=80.58  $ eleven main nfets

* main inverters
* At ss the falling edge sets the speed, so the nfets are the stronger
* devices. Minimum length keeps their gate load small, and the injection
* removes their flicker noise inside the lock range.
xmpa  a     in_a  vh    vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ rising edge, gate load on two nodes
xmna  a     in_a  vl    vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ falling edge
xmpb  b     in_b  vh    vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ same as xmpa
xmnb  b     in_b  vl    vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ same as xmna

* latch
* At a third of the main inverter the ring could settle with ph k = ph k+4
* after a release, so the latch is 0.4.
xlpa  a     b     vring vring sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 ad=1.392  as=1.392  pd=10.38 ps=10.38  $ 0.4 of the main inverter
xlna  a     b     vss   vss   sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38   $ 0.4 of the main inverter
xlpb  b     a     vring vring sky130_fd_pr__pfet_01v8 w=4.8  l=0.15 ad=1.392  as=1.392  pd=10.38 ps=10.38  $ same as xlpa
xlnb  b     a     vss   vss   sky130_fd_pr__nfet_01v8 w=1.4  l=0.15 ad=0.406  as=0.406  pd=3.38  ps=3.38   $ same as xlna

* injection pair
xinn  a     inj_p b     vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ shorts the stage during the pulse
xinp  a     inj_n b     vdd   sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ passes the upper half of the swing

* stop devices and their copies
* Only the latch opposes them once the main inverters are cut.
xsna  a     stop_a vss  vss   sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ flips the latch against xlpa at ss
xspb  b     stop_b vring vring sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ from vring, so it never lifts b above it
xsnb  b     vss   vss   vss   sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58   $ same load on both nodes
xspa  a     vdd   vring vring sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ same load on both nodes

.ends ring_stage

*===============================================================================
* ring_bank  band capacitors of one node
*===============================================================================
* Every capacitor is a 2 x 2 um MIM (C, about 9 fF), so the binary
* weights hold at every cap corner. Bits 0 and 1 switch the lower plate of
* one C between vss and a further 3 C or 1 C to vss, which steps C/4 and
* C/2 without a floating plate. The switches' junctions keep their share of
* each step binary when the widths run 4, 2, 1, 2, 4 times that of bit 2.

.subckt ring_bank node band0 band1 band2 band3 band4 vss

xc0   node  p0    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc0g  p0    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=3                                $ 3 C, so bit 0 steps C/4
xc1   node  p1    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc1g  p1    vss   sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                    $ 1 C, so bit 1 steps C/2
xc2   node  p2    sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xc3   node  p3    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc4   node  p4    sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4

xs0   p0    band0 vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ four times xs2, see above
xs1   p1    band1 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ twice xs2, see above
xs2   p2    band2 vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ Ron C about 26 ps at ss on bits 2 to 4
xs3   p3    band3 vss   vss   sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ follows the weight
xs4   p4    band4 vss   vss   sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58   $ follows the weight

.ends ring_bank

*===============================================================================
* ring_core
*===============================================================================

.subckt ring_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sh0 sh4 sh1 sh5 inj_p inj_n
+ band0 band1 band2 band3 band4 run vring vdd vss

* Node j is driven from node j+3 (mod 8), so the loop closes with one
* crossing. Stage 0 and the shadow of stage 0 take run on their header,
* footer and stop devices. The other stages have them tied on and off.

*---- run inverter
xrn   run_b run   vss   vss   sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58   $ drives two headers and two stop nfets
xrp   run_b run   vdd   vdd   sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58   $ twice the nfet

*---- stages
xst0  ph0 ph4 ph3 ph7 inj_p inj_n run_b run run_b run vring vdd vss ring_stage
xst1  ph1 ph5 ph4 ph0 vss   vdd   vss   vdd vss   vdd vring vdd vss ring_stage
xst2  ph2 ph6 ph5 ph1 vss   vdd   vss   vdd vss   vdd vring vdd vss ring_stage
xst3  ph3 ph7 ph6 ph2 vss   vdd   vss   vdd vss   vdd vring vdd vss ring_stage

*---- shadow stages
* Never injected, so sh0 and sh4 cross where ph0 and ph4 would without the
* pulse, and sh1 and sh5 where ph1 and ph5 would. The detector compares
* stage 1, whose nodes swing rail to rail again after the pulse.
xsh   sh0 sh4 ph3 ph7 vss   vdd   run_b run run_b run vring vdd vss ring_stage
xsh1  sh1 sh5 sh4 sh0 vss   vdd   vss   vdd vss   vdd vring vdd vss ring_stage

*---- gate loads
* Each ring node drives one main inverter of the next stage. ph3 and ph7
* drive the shadow's inverters as well, so every other node carries a dummy
* gate pair of the same size. sh0 and sh4 drive the second shadow stage
* and carry one dummy pair. sh1 and sh5 carry a dummy for the next stage and
* one for the shadow's load, two pairs in one device each.
xgn0  vss   ph0   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58   $ main nfet gate
xgp0  vring ph0   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58  $ main pfet gate
xgn1  vss   ph1   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xgp1  vring ph1   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xgn2  vss   ph2   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xgp2  vring ph2   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xgn4  vss   ph4   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xgp4  vring ph4   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xgn5  vss   ph5   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xgp5  vring ph5   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xgn6  vss   ph6   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xgp6  vring ph6   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xgn8  vss   sh0   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xgp8  vring sh0   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xgn9  vss   sh4   vss   vss   sky130_fd_pr__nfet_01v8 w=3.5  l=0.15 ad=1.015  as=1.015  pd=7.58  ps=7.58
xgp9  vring sh4   vring vring sky130_fd_pr__pfet_01v8 w=12   l=0.15 ad=3.48   as=3.48   pd=24.58 ps=24.58
xgn10 vss   sh1   vss   vss   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
xgp10 vring sh1   vring vring sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58
xgn11 vss   sh5   vss   vss   sky130_fd_pr__nfet_01v8 w=7    l=0.15 ad=2.03   as=2.03   pd=14.58 ps=14.58
xgp11 vring sh5   vring vring sky130_fd_pr__pfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58 ps=48.58

*---- band bank
xbk0  ph0 band0 band1 band2 band3 band4 vss ring_bank
xbk1  ph1 band0 band1 band2 band3 band4 vss ring_bank
xbk2  ph2 band0 band1 band2 band3 band4 vss ring_bank
xbk3  ph3 band0 band1 band2 band3 band4 vss ring_bank
xbk4  ph4 band0 band1 band2 band3 band4 vss ring_bank
xbk5  ph5 band0 band1 band2 band3 band4 vss ring_bank
xbk6  ph6 band0 band1 band2 band3 band4 vss ring_bank
xbk7  ph7 band0 band1 band2 band3 band4 vss ring_bank
xbk8  sh0 band0 band1 band2 band3 band4 vss ring_bank
xbk9  sh4 band0 band1 band2 band3 band4 vss ring_bank
xbk10 sh1 band0 band1 band2 band3 band4 vss ring_bank
xbk11 sh5 band0 band1 band2 band3 band4 vss ring_bank

*---- ring supply decoupling
xcdec vring vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                  $ about 1 pF

.ends ring_core
