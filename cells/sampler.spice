*-------------------------------------------------------------------------------
* sampler.spice  TSPC sampler with static output latch
*-------------------------------------------------------------------------------

.subckt sampler samp_clk d samp vdd vss

* input p-latch, transparent while samp_clk is low
xp1 s1  d        vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ d load equals one 0.5/1 inverter
xp2 x   samp_clk s1  vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ same as xp1, stacked
xn1 x   d        vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58   $ half a pfet, x falls quickly

* precharge stage
xp3 y   samp_clk vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ precharge, 1 um
xn2 y   x        s2  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ stacked pair, 1 um
xn3 s2  samp_clk vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ same as its pair

* Hold y high with a weak pfet while qb is low. Without it, y floats for the
* whole high half of samp_clk and leaks down at the hot corners.
xp6 y   qb       vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak, loses to the n stack

* evaluate stage
xp4 qb  y        vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58   $ 1.5 um, qb rises against the keeper
xn4 qb  samp_clk s3  vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ stacked pair, 1 um
xn5 s3  y        vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ same as its pair

* static output latch
xn6 samp qb      vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58   $ 10 fF logic load
xp7 samp qb      vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58   $ twice the nfet
xn7 qb  samp     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper
xp8 qb  samp     vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1    ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ weak keeper

.ends sampler
