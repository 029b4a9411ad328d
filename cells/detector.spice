*-------------------------------------------------------------------------------
* detector.spice  shadow buffers, two arbiters and five samplers
*-------------------------------------------------------------------------------

.subckt detector sh0 sh4 tap0 tap4 samp_clk early_a late_a early_b late_b level vdd vss

*---- shadow buffers
* Copies of the outbuf ring-node and tap inverters. A gate pair of the lane
* driver's first stage sits on each mid node, so the shadow nodes and mids
* carry the loads of ph0, ph4 and their buffers.
xbn0  shmid0  sh0      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as outbuf
xbp0  shmid0  sh0      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf
xtn0  shtap0  shmid0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as outbuf tap
xtp0  shtap0  shmid0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf tap
xln0  vss     shmid0   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ lane driver gate
xlp0  vdd     shmid0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ lane driver gate

xbn4  shmid4  sh4      vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as outbuf
xbp4  shmid4  sh4      vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf
xtn4  shtap4  shmid4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as outbuf tap
xtp4  shtap4  shmid4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as outbuf tap
xln4  vss     shmid4   vss   vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ lane driver gate
xlp4  vdd     shmid4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ lane driver gate

*---- input loads
* tap0 carries the level sampler. The other three inputs get its d gates as
* dummies, so all four see one arbiter input, one inverter and one sampler
* input.
xdp4  vdd     tap4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler d gate
xdn4  vss     tap4     vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler d gate
xep0  vdd     shtap0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler d gate
xen0  vss     shtap0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler d gate
xep4  vdd     shtap4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler d gate
xen4  vss     shtap4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler d gate

* The shadow taps are short inside the cell. These stand for the estimated
* tap0 and tap4 routes of the analog top, which the layout must match.
cws0  shtap0  vss      4f
cws4  shtap4  vss      4f

*---- inverted taps
xit0n nt0     tap0     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one arbiter input
xit0p nt0     tap0     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet
xit4n nt4     tap4     vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one arbiter input
xit4p nt4     tap4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet
xis0n ns0     shtap0   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one arbiter input
xis0p ns0     shtap0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet
xis4n ns4     shtap4   vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, one arbiter input
xis4p ns4     shtap4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the nfet

*---- arbiter A, shadow against ring on the ph0 rising crossing
* A NAND mutual-exclusion latch. Each request is tap0 high and tap4 low
* (shtap0 and shtap4 for the shadow), so it rises with the later of the two
* transitions. The pulse pulls both ring nodes to one level for its width,
* which can lift tap0 early while the crossing itself ends up late. Waiting
* for both transitions times the ring after the pulse.
*
* Both NAND outputs sit high while neither request is up, which happens
* every ring cycle, so the arbiter clears itself. The filter pfets pass a
* grant only once the two NAND outputs differ by a threshold, so a
* metastable latch reads as no grant. Note that the grant passes to the
* other request when the winner's request falls first, which ends the
* capture window half a ring period after the earlier edge.
xas1  as      shtap0   kas1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ request, on top
xas2  kas1    ns4      kas2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ request
xas3  kas2    at       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ cross-coupled, 2 um resolves in about 120 ps at tt
xas4  as      shtap0   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ reset, clears a grant left by the falling edges
xas5  as      ns4      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ reset
xas6  as      at       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ cross-coupled, restores the loser and feeds its grant
xat1  at      tap0     kat1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as xas1
xat2  kat1    nt4      kat2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as xas2
xat3  kat2    as       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as xas3
xat4  at      tap0     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as xas4
xat5  at      nt4      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as xas5
xat6  at      as       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as xas6
xaf1  gae     as       at    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ filter, drives a sampler input
xaf2  gae     as       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the grant low
xaf3  gal     at       as    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as xaf1
xaf4  gal     at       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as xaf2

*---- arbiter B, shadow against ring on the ph4 rising crossing
xbs1  bs      shtap4   kbs1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbs2  kbs1    ns0      kbs2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbs3  kbs2    bt       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbs4  bs      shtap4   vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbs5  bs      ns0      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbs6  bs      bt       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbt1  bt      tap4     kbt1  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbt2  kbt1    nt0      kbt2  vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbt3  kbt2    bs       vss   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ same as arbiter A
xbt4  bt      tap4     vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbt5  bt      nt0      vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbt6  bt      bs       vdd   vdd  sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ same as arbiter A
xbf1  gbe     bs       bt    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as arbiter A
xbf2  gbe     bs       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as arbiter A
xbf3  gbl     bt       bs    vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ same as arbiter A
xbf4  gbl     bt       vss   vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same as arbiter A

*---- capture
xsea  samp_clk gae     early_a  vdd vss sampler
xsla  samp_clk gal     late_a   vdd vss sampler
xseb  samp_clk gbe     early_b  vdd vss sampler
xslb  samp_clk gbl     late_b   vdd vss sampler
xslv  samp_clk tap0    level    vdd vss sampler

.ends detector
