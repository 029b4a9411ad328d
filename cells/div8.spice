*-------------------------------------------------------------------------------
* div8.spice  Three TSPC divide-by-two stages with enable
*-------------------------------------------------------------------------------

.subckt div8 clk en div_clk vdd vss

* enable
xne   enb      en       vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, static
xpe   enb      en       vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ minimum, static

* stage 1, toggles on the rising edge of clk
* With en low, y is held low and its precharge is cut, so qb stays high,
* q stays low and the first edge after en rises is a full clock edge.
xp11  a1       qb1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um runs 2 GHz at ss
xp21  x1       clk      a1    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xn11  x1       qb1      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as the pfets
xpe1  b1       enb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ precharge cut while disabled
xp31  y1       clk      b1    vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ same as the enable pfet
xn21  y1       x1       s1    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um
xn31  s1       clk      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xnr1  y1       enb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ reset, fights nothing because the precharge is cut
xp41  qb1      y1       vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as the nfet stack
xn41  qb1      clk      t1    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um
xn51  t1       y1       vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xnq1  q1       qb1      vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ drives the next stage clock, four gates
xpq1  q1       qb1      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94           $ twice the nfet

* stage 2, toggles on the rising edge of q1
xp12  a2       qb2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um runs 2 GHz at ss
xp22  x2       q1       a2    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xn12  x2       qb2      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as the pfets
xpe2  b2       enb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ in series with the precharge pfet
xp32  y2       q1       b2    vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ same as the enable pfet
xn22  y2       x2       s2    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um
xn32  s2       q1       vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xnr2  y2       enb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, fights nothing
xp42  qb2      y2       vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as the nfet stack
xn42  qb2      q1       t2    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um
xn52  t2       y2       vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xnq2  q2       qb2      vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ drives the next stage clock, four gates
xpq2  q2       qb2      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94           $ twice the nfet

* stage 3, toggles on the rising edge of q2
xp13  a3       qb3      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um runs 2 GHz at ss
xp23  x3       q2       a3    vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xn13  x3       qb3      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as the pfets
xpe3  b3       enb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ in series with the precharge pfet
xp33  y3       q2       b3    vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ same as the enable pfet
xn23  y3       x3       s3    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um
xn33  s3       q2       vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xnr3  y3       enb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, fights nothing
xp43  qb3      y3       vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as the nfet stack
xn43  qb3      q2       t3    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ stacked pair, 1 um
xn53  t3       y3       vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ same as its pair
xnq3  div_clk  qb3      vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ about 10 fF of logic input
xpq3  div_clk  qb3      vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ twice the nfet

.ends div8
