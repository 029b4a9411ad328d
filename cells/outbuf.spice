*-------------------------------------------------------------------------------
* outbuf.spice  Ring-node inverter, lane driver and tap inverter
*-------------------------------------------------------------------------------

.subckt outbuf in out tap vdd vss

* ring-node inverter
* The input swings only to vring, which can sit 0.7 V below vdd at the fast
* corner. The nfet is made the stronger device to pull the trip point down
* towards the middle of that swing.
xn1 mid in  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ about 5 fF on the ring node
xp1 mid in  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ trip well below vdd/2

* lane driver, tapered by three
xn2 a   mid vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58  $ sharpens the slow ring edge
xp2 a   mid vdd vdd sky130_fd_pr__pfet_01v8 w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58  $ twice the nfet
xn3 b   a   vss vss sky130_fd_pr__nfet_01v8 w=3    l=0.15 nf=2 ad=0.435  as=0.87   pd=3.58  ps=7.16  $ taper of about 3
xp3 b   a   vdd vdd sky130_fd_pr__pfet_01v8 w=6    l=0.15 nf=2 ad=0.87   as=1.74   pd=6.58  ps=13.16 $ twice the nfet
xn4 out b   vss vss sky130_fd_pr__nfet_01v8 w=8    l=0.15 nf=2 ad=1.16   as=2.32   pd=8.58  ps=17.16 $ 120 fF edge under 100 ps at ss
xp4 out b   vdd vdd sky130_fd_pr__pfet_01v8 w=14   l=0.15 nf=4 ad=2.03   as=3.045  pd=15.16 ps=22.74 $ 1.75 times the nfet

* tap inverter
xn5 tap mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ minimum, one gate of load
xp5 tap mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ twice the nfet

.ends outbuf
