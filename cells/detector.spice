*-------------------------------------------------------------------------------
* detector.spice  shadow buffers, two arbiters, capture clock, five samplers
*-------------------------------------------------------------------------------

.subckt detector sh1 sh5 tap1 tap5 inj_p samp_clk early_a late_a early_b late_b level
+ vdd vss

*---- shadow buffers
* Copies of the outbuf ring-node and tap inverters. A gate pair of the lane
* driver's first stage sits on each mid node, so the shadow nodes and mids
* carry the loads of ph1, ph5 and their buffers.
xbn1  shmid1  sh1      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as outbuf
xbp1  shmid1  sh1      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf
xtn1  shtap1  shmid1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as outbuf tap
xtp1  shtap1  shmid1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf tap
xln1  vss     shmid1   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ lane driver gate
xlp1  vdd     shmid1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ lane driver gate

xbn5  shmid5  sh5      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as outbuf
xbp5  shmid5  sh5      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf
xtn5  shtap5  shmid5   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as outbuf tap
xtp5  shtap5  shmid5   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf tap
xln5  vss     shmid5   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ lane driver gate
xlp5  vdd     shmid5   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ lane driver gate

*---- input loads
* tap1 carries the capture clock, so tap5 and the shadow taps carry its
* first gate.
xkd5  vss      tap5     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter gate
xkq5  vdd      tap5     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter gate
xek1  vss      shtap1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter gate
xfk1  vdd      shtap1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter gate
xek5  vss      shtap5   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter gate
xfk5  vdd      shtap5   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter gate

* The shadow taps are short inside the cell. These stand for the estimated
* tap1 and tap5 routes of the analog top, which the layout must match.
cws1  shtap1  vss      4f
cws5  shtap5  vss      4f

*---- arbiter inputs
* Each arbiter reads every tap through inverters of its own. A NAND
* arbiter kicks its request gates as it resets, on the very edge that the
* other arbiter compares next, which moved that edge by 9 ps with the
* previous decision when both shared the taps. Each tap drives one
* long inverter and one wider one, so all four load their buffers alike.
* The long inverters set the request that comes last, and at minimum size
* their nfets alone moved the balance by up to 12 ps under mismatch.
xra1n ra1n     tap1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ threshold spread 15 mV, 55 at minimum size
xra1p ra1n     tap1     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nfet, spread 9 mV
xra2n ra1      ra1n     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xra2p ra1      ra1n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xra5n ra5n     tap5     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xra5p ra5n     tap5     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xrb5n rb5n     tap5     vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xra1n
xrb5p rb5n     tap5     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as xra1p
xrb6n rb5      rb5n     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xrb6p rb5      rb5n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xrb1n rb1n     tap1     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xrb1p rb1n     tap1     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xsa1n sa1n     shtap1   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xra1n
xsa1p sa1n     shtap1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as xra1p
xsa2n sa1      sa1n     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xsa2p sa1      sa1n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xsa5n sa5n     shtap5   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xsa5p sa5n     shtap5   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xsb5n sb5n     shtap5   vss   vss  sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as xra1n
xsb5p sb5n     shtap5   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ same as xra1p
xsb6n sb5      sb5n     vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xsb6p sb5      sb5n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xsb1n sb1n     shtap1   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives one request pair
xsb1p sb1n     shtap1   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet

*---- arbiter A, shadow against ring on the ph1 rising crossing
* A NAND mutual-exclusion latch. Each request is ra1 high and tap5 low
* (shtap1 and shtap5 for the shadow), so it rises with the later of the two
* transitions.
*
* Both NAND outputs sit high while neither request is up, which happens
* every ring cycle, so the arbiter clears itself. The filter pfets pass a
* grant only once the two NAND outputs differ by a threshold, so a
* metastable latch reads as no grant. Note that the grant passes to the
* other request when the winner's request falls first, which ends the
* capture window half a ring period after the earlier edge.
xas1  as      sa1      kas1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ request, on top
xas2  kas1    sa5n     kas2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ request
xas3  kas2    at       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ cross-coupled, 2 um resolves in about 120 ps at tt
xas4  as      sa1      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ reset, clears a grant left by the falling edges
xas5  as      sa5n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ reset
xas6  as      at       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ cross-coupled, restores the loser and feeds its grant
xat1  at      ra1      kat1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as xas1
xat2  kat1    ra5n     kat2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as xas2
xat3  kat2    as       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as xas3
xat4  at      ra1      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as xas4
xat5  at      ra5n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as xas5
xat6  at      as       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as xas6
xaf1  gae     as       at    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ filter, drives a sampler input
xaf2  gae     as       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the grant low
xaf3  gal     at       as    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as xaf1
xaf4  gal     at       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as xaf2

*---- arbiter B, shadow against ring on the ph5 rising crossing
xbs1  bs      sb5      kbs1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbs2  kbs1    sb1n     kbs2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbs3  kbs2    bt       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbs4  bs      sb5      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbs5  bs      sb1n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbs6  bs      bt       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbt1  bt      rb5      kbt1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbt2  kbt1    rb1n     kbt2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbt3  kbt2    bs       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbt4  bt      rb5      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbt5  bt      rb1n     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbt6  bt      bs       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbf1  gbe     bs       bt    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as arbiter A
xbf2  gbe     bs       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as arbiter A
xbf3  gbl     bt       bs    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as arbiter A
xbf4  gbl     bt       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as arbiter A

*---- capture clock
* samp_clk rises a fixed chain of gates after the first tap1 edge that
* follows an injection pulse, so the arbiters get a time to resolve that
* scales with the corner, and the grants are still held, as the requests
* fall only half a ring period later. tap1 rises after a rising crossing of
* ph0 and falls after a falling one, so either edge serves. The latch is
* armed by the pulse delayed by eight inverters, past the previous tap1 edge.
xc1n  k1       tap1     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light tap load
xc1p  k1       tap1     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xc2n  k2       k1       vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ drives the XOR and k3
xc2p  k2       k1       vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ twice the nfet
xc3n  k3       k2       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc3p  k3       k2       vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xc4n  k4       k3       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc4p  k4       k3       vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xc5n  k5       k4       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc5p  k5       k4       vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xc6n  k6       k5       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc6p  k6       k5       vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xc7n  k7       k6       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xc7p  k7       k6       vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
* The level sampler reads k4, tap1 two gates after k2, so it holds for
* the whole chain after the edge that fired samp_clk.
* y is high while k2 and k6, tap1 and its copy four gates later, differ.
* The complement of k2 is taken from k1, so both edges give pulses of five
* gate delays.
xx1   y        k1       m1    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stacked, k2 high and k6 low
xx2   m1       k6       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ same as its pair
xx3   y        k2       m2    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stacked, k2 low and k6 high
xx4   m2       k7       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ same as its pair
xx5   y        k2       m3    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ stacked, both high
xx6   m3       k6       vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ same as its pair
xx7   y        k1       m4    vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ stacked, both low
xx8   m4       k7       vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58 $ same as its pair
* delayed pulse
xd1n  pd1      inj_p    vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on inj_p
xd1p  pd1      inj_p    vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd2n  pd2      pd1      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd2p  pd2      pd1      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd3n  pd3      pd2      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd3p  pd3      pd2      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd4n  pd4      pd3      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd4p  pd4      pd3      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd5n  pd5      pd4      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd5p  pd5      pd4      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd6n  pd6      pd5      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd6p  pd6      pd5      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd7n  pd7      pd6      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd7p  pd7      pd6      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd8n  pd8      pd7      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd8p  pd8      pd7      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
xd9n  pd9      pd8      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xd9p  pd9      pd8      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the nfet
* NOR latch, set by the delayed pulse and cleared by samp_clk
xl1   arm      samp_clk vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ clears arm
xl2   arm      armb     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xl3   l1       samp_clk vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stacked
xl4   arm      armb     l1    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stacked
xl5   armb     pd8      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets arm
xl6   armb     arm      vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xl7   l2       pd8      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stacked
xl8   armb     arm      l2    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ stacked
* fireb falls while armed, past the delayed pulse, and y is high
xf1   fireb    y        f1    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ three stacked
xf2   f1       pd9      f2    vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ three stacked
xf3   f2       arm      vss   vss  sky130_fd_pr__nfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58 $ three stacked
xf4   fireb    y        vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ one of three in parallel
xf5   fireb    pd9      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ one of three in parallel
xf6   fireb    arm      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ one of three in parallel
xg1n  samp_clk fireb    vss   vss  sky130_fd_pr__nfet_01v8 w=2.5  l=0.15 ad=0.725  as=0.725  pd=5.58 ps=5.58 $ five sampler clocks, about 40 fF
xg1p  samp_clk fireb    vdd   vdd  sky130_fd_pr__pfet_01v8 w=5    l=0.15 ad=1.45   as=1.45   pd=10.58 ps=10.58 $ twice the nfet

*---- capture
xsea  samp_clk gae     early_a  vdd vss sampler
xsla  samp_clk gal     late_a   vdd vss sampler
xseb  samp_clk gbe     early_b  vdd vss sampler
xslb  samp_clk gbl     late_b   vdd vss sampler
xslv  samp_clk k4      level    vdd vss sampler

.ends detector
