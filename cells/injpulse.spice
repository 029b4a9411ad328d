*-------------------------------------------------------------------------------
* injpulse.spice  injection pulse, width trim and ring release
*-------------------------------------------------------------------------------

.subckt injpulse ref_clk inj_en wtrim0 wtrim1 wtrim2 wake inj_p inj_n run vdd vss

* input buffer
xni1  rb       ref_clk  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ small load on ref_clk
xpi1  rb       ref_clk  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ twice the nfet
xni2  a        rb       vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ drives the NAND
xpi2  a        rb       vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58           $ twice the nfet
xne1  enb      inj_en   vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, static
xpe1  enb      inj_en   vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ minimum, static

* width delay line
* The line starts from rb, one stage ahead of a. The nfet switches pass
* the rising edge of d1 up to the NOR threshold, so the loads act in full.
xnd1  d1       rb       vss   vss  sky130_fd_pr__nfet_01v8     w=2.2  l=0.15      ad=0.638  as=0.638  pd=4.98  ps=4.98           $ sets the step size
xpd1  d1       rb       vdd   vdd  sky130_fd_pr__pfet_01v8     w=4.4  l=0.15      ad=1.276  as=1.276  pd=9.38  ps=9.38           $ twice the nfet
xt0   d1       wtrim0   c0    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ switch for 1 unit
xt1   d1       wtrim1   c1    vss  sky130_fd_pr__nfet_01v8     w=1.68 l=0.15      ad=0.4872 as=0.4872 pd=3.94  ps=3.94           $ switch for 2 units
xt2   d1       wtrim2   c2    vss  sky130_fd_pr__nfet_01v8     w=3.36 l=0.15      ad=0.9744 as=0.9744 pd=7.3   ps=7.3            $ switch for 4 units
xc0   c0       vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=2                                                                       $ 8 fF unit
xc1   c1       vss      sky130_fd_pr__cap_mim_m3_1 w=2 l=4                                                                       $ two units
xc2   c2       vss      sky130_fd_pr__cap_mim_m3_1 w=4 l=4                                                                       $ four units
xcf   d1       vss      sky130_fd_pr__cap_mim_m3_1 w=3 l=4                                                                       $ base width near 130 ps at tt
* NOR, so inj_en low holds b low and pb high
xnd3  b        d1       vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ fast fall ends the pulse
xne3  b        enb      vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ same as its pair
xpe3  k0       enb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58           $ stacked, twice the nfets
xpd3  b        d1       k0    vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58           $ slow rise is harmless

* pulse NAND
* pb is low while a is high and b has not yet fallen.
xna   pb       a        k1    vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58           $ stacked, pb falls in about 30 ps
xnb   k1       b        vss   vss  sky130_fd_pr__nfet_01v8     w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58           $ same as xna
xpa   pb       a        vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58           $ pb rises fast after b falls
xpb   pb       b        vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58           $ same as xpa

* inj_p driver, three inverters
xnp1  p1       pb       vss   vss  sky130_fd_pr__nfet_01v8     w=0.8  l=0.15      ad=0.232  as=0.232  pd=2.18  ps=2.18           $ light load on pb
xpp1  p1       pb       vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.6  l=0.15      ad=0.464  as=0.464  pd=3.78  ps=3.78           $ twice the nfet
xnp2  p2       p1       vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ taper of about 2.5
xpp2  p2       p1       vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58           $ twice the nfet
xnp3  inj_p    p2       vss   vss  sky130_fd_pr__nfet_01v8     w=3.5  l=0.15      ad=1.015  as=1.015  pd=7.58  ps=7.58           $ drives the injection nfet gate
xpp3  inj_p    p2       vdd   vdd  sky130_fd_pr__pfet_01v8     w=7    l=0.15      ad=2.03   as=2.03   pd=14.58 ps=14.58          $ twice the nfet

* inj_n driver
* An always-on pass gate stands in for the first inverter so that both
* outputs see three stages and stay aligned.
xgn   pb       vdd      n1    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58           $ matches p1 delay
xgp   pb       vss      n1    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ twice the nfet
xnn2  n2       n1       vss   vss  sky130_fd_pr__nfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58           $ taper towards inj_n
xpn2  n2       n1       vdd   vdd  sky130_fd_pr__pfet_01v8     w=3    l=0.15      ad=0.87   as=0.87   pd=6.58  ps=6.58           $ twice the nfet
xnn3  inj_n    n2       vss   vss  sky130_fd_pr__nfet_01v8     w=4.5  l=0.15      ad=1.305  as=1.305  pd=9.58  ps=9.58           $ drives the injection pfet gate
xpn3  inj_n    n2       vdd   vdd  sky130_fd_pr__pfet_01v8     w=12   l=0.15      ad=3.48   as=3.48   pd=24.58 ps=24.58          $ pfet gate load is twice the nfet one

* ring release
* wake passes a latch that is transparent while ref_clk is low, so it can
* only change between pulses. The logic moves wake just after a ref_clk
* rising edge, which would otherwise race the pulse of that edge and could
* release the ring part-way through it.
xwn   wl       rb       wake  vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, static input
xwp   wl       a        wake  vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, static input
xwn1  wlb      wl       vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum
xwp1  wlb      wl       vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ twice the nfet
* The keeper is a clocked inverter that is cut off while ref_clk is low, so
* the pass gate never has to overpower it. It is clocked from ref_clk and its
* own light inverter, which switch ahead of rb and a, so the keeper lets go
* before the pass gate opens and holds before the pass gate closes.
xwn5  ckb      ref_clk  vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, one gate of load
xwp5  ckb      ref_clk  vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ twice the nfet
xwn4  wl       ref_clk  kwn   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, off while transparent
xwn2  kwn      wlb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, only holds wl
xwp4  wl       ckb      kwp   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, off while transparent
xwp2  kwp      wlb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, only holds wl
xwn3  wk       wlb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum
xwp3  wk       wlb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ twice the nfet

* The set term is high during a pulse, or always while inj_en is low, so a
* cold start releases the ring at once.
xxn1  xs       pb       kx    vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58            $ sets run within the pulse at ss
xxn2  kx       inj_en   vss   vss  sky130_fd_pr__nfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58            $ same as xxn1
xxp1  xs       pb       vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58            $ same as the nfets
xxp2  xs       inj_en   vdd   vdd  sky130_fd_pr__pfet_01v8     w=1    l=0.15      ad=0.29   as=0.29   pd=2.58  ps=2.58            $ same as the nfets
xsn1  setb     wk       ks    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58            $ stacked, drives the latch NAND
xsn2  ks       xs       vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58            $ same as its pair
xsp1  setb     wk       vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58            $ three quarters of the nfets
xsp2  setb     xs       vdd   vdd  sky130_fd_pr__pfet_01v8     w=1.5  l=0.15      ad=0.435  as=0.435  pd=3.58  ps=3.58            $ same as xsp1

* NAND latch, cleared while the latched wake is low
xrn1  rl       setb     kr    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ stacked
xrn2  kr       holdb    vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ same as its pair
xrp1  rl       setb     vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ run rises within the pulse
xrp2  rl       holdb    vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ same as xrp1
xhn1  holdb    rl       kh    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ fast, holdb falls within the pulse
xhn2  kh       wk       vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ fast, holdb falls within the pulse
xhp1  holdb    rl       vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum
xhp2  holdb    wk       vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum
* The latch sets within one pulse only on a light node, so run, which
* drives the footers and stop gates of ring_core and the idac, is buffered.
xbn1  rlb      rl       vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58            $ fanout of three to the output stage
xbp1  rlb      rl       vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58            $ twice the nfet
xbn2  run      rlb      vss   vss  sky130_fd_pr__nfet_01v8     w=6    l=0.15      ad=1.74   as=1.74   pd=12.58 ps=12.58           $ drives about 80 fF of footer and stop gates
xbp2  run      rlb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=12   l=0.15      ad=3.48   as=3.48   pd=24.58 ps=24.58          $ twice the nfet

.ends injpulse
