*-------------------------------------------------------------------------------
* ring_core.spice  four-stage pseudo-differential ring with band bank
*-------------------------------------------------------------------------------

.subckt ring_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 inj_p inj_n
+ band0 band1 band2 band3 band4 run vring vdd vss

* Stage k drives ph k and ph k+4, and every node is driven from ph k+3, so
* the ring closes with one crossing. The pfets sit in their own well on
* vring, which is current-fed by idac.

*---- stage 0
xmn0     ph0    ph3    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58    $ twice minimum length for flicker
xmp0     ph0    ph3    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58   $ minimum length, the rising edge limits speed
xmn4     ph4    ph7    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp4     ph4    ph7    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xln0     ph0    ph4    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18    $ latch, a third of the main inverter
xlp0     ph0    ph4    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xln4     ph4    ph0    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18
xlp4     ph4    ph0    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xin0     ph0    inj_p  ph4    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ injection pair, shorts the stage in the pulse
xip0     ph0    inj_n  ph4    vdd    sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xsn0     ph0    run_b  vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58   $ stop, holds ph0 low
xsp0     ph4    run    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58    $ stop, from vdd to beat the main nfet
xtn0     ph4    vss    vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58   $ stop copies, same load on both nodes
xtp0     ph0    vdd    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

*---- stage 1
xmn1     ph1    ph4    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp1     ph1    ph4    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn5     ph5    ph0    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp5     ph5    ph0    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xln1     ph1    ph5    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18
xlp1     ph1    ph5    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xln5     ph5    ph1    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18
xlp5     ph5    ph1    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xin1     ph1    vss    ph5    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ tied off, load only
xip1     ph1    vdd    ph5    vdd    sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xsn1     ph1    vss    vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58   $ tied off, load only
xsp1     ph5    vdd    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xtn1     ph5    vss    vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58
xtp1     ph1    vdd    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

*---- stage 2
xmn2     ph2    ph5    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp2     ph2    ph5    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn6     ph6    ph1    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp6     ph6    ph1    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xln2     ph2    ph6    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18
xlp2     ph2    ph6    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xln6     ph6    ph2    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18
xlp6     ph6    ph2    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xin2     ph2    vss    ph6    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ tied off, load only
xip2     ph2    vdd    ph6    vdd    sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xsn2     ph2    vss    vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58   $ tied off, load only
xsp2     ph6    vdd    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xtn2     ph6    vss    vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58
xtp2     ph2    vdd    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

*---- stage 3
xmn3     ph3    ph6    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp3     ph3    ph6    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xmn7     ph7    ph2    vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.3  ad=1.16   as=1.16   pd=8.58   ps=8.58
xmp7     ph7    ph2    vring  vring  sky130_fd_pr__pfet_01v8 w=16   l=0.15 ad=4.64   as=4.64   pd=32.58  ps=32.58
xln3     ph3    ph7    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18
xlp3     ph3    ph7    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xln7     ph7    ph3    vss    vss    sky130_fd_pr__nfet_01v8 w=1.3  l=0.3  ad=0.377  as=0.377  pd=3.18   ps=3.18
xlp7     ph7    ph3    vring  vring  sky130_fd_pr__pfet_01v8 w=5.3  l=0.15 ad=1.537  as=1.537  pd=11.18  ps=11.18
xin3     ph3    vss    ph7    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58    $ tied off, load only
xip3     ph3    vdd    ph7    vdd    sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xsn3     ph3    vss    vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58   $ tied off, load only
xsp3     ph7    vdd    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58
xtn3     ph7    vss    vss    vss    sky130_fd_pr__nfet_01v8 w=6    l=0.15 ad=1.74   as=1.74   pd=12.58  ps=12.58
xtp3     ph3    vdd    vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

*---- run inverter
xrn      run_b  run    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xrp      run_b  run    vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26

*---- ring supply decoupling
xcdec    vring  vss    sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF, code steps settle in about 1 ns

*---- band bank
* One unit is three 2 x 2 um MIMs in series (about 3.1 fF), and bit b puts
* 2^b of them in parallel at each position, so the weights hold exactly at
* every cap corner and with the plates' parasitics. Each floating plate
* gets an off minimum nfet as its DC path. Kit diodes there stalled the
* transient at the ring's release.

* ph0
xc00a    ph0    c00a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc00b    c00a   c00b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc00c    c00b   c00s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb00a    c00a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb00b    c00b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw00    c00s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc01a    ph0    c01a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc01b    c01a   c01b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc01c    c01b   c01s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb01a    c01a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb01b    c01b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw01    c01s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc02a    ph0    c02a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc02b    c02a   c02b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc02c    c02b   c02s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb02a    c02a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb02b    c02b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw02    c02s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc03a    ph0    c03a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc03b    c03a   c03b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc03c    c03b   c03s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb03a    c03a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb03b    c03b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw03    c03s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc04a    ph0    c04a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc04b    c04a   c04b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc04c    c04b   c04s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb04a    c04a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb04b    c04b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw04    c04s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58    $ Ron C under 10 ps

* ph1
xc10a    ph1    c10a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc10b    c10a   c10b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc10c    c10b   c10s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb10a    c10a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb10b    c10b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw10    c10s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc11a    ph1    c11a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc11b    c11a   c11b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc11c    c11b   c11s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb11a    c11a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb11b    c11b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw11    c11s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc12a    ph1    c12a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc12b    c12a   c12b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc12c    c12b   c12s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb12a    c12a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb12b    c12b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw12    c12s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc13a    ph1    c13a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc13b    c13a   c13b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc13c    c13b   c13s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb13a    c13a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb13b    c13b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw13    c13s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc14a    ph1    c14a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc14b    c14a   c14b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc14c    c14b   c14s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb14a    c14a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb14b    c14b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw14    c14s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ph2
xc20a    ph2    c20a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc20b    c20a   c20b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc20c    c20b   c20s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb20a    c20a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb20b    c20b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw20    c20s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc21a    ph2    c21a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc21b    c21a   c21b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc21c    c21b   c21s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb21a    c21a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb21b    c21b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw21    c21s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc22a    ph2    c22a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc22b    c22a   c22b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc22c    c22b   c22s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb22a    c22a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb22b    c22b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw22    c22s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc23a    ph2    c23a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc23b    c23a   c23b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc23c    c23b   c23s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb23a    c23a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb23b    c23b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw23    c23s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc24a    ph2    c24a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc24b    c24a   c24b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc24c    c24b   c24s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb24a    c24a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb24b    c24b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw24    c24s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ph3
xc30a    ph3    c30a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc30b    c30a   c30b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc30c    c30b   c30s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb30a    c30a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb30b    c30b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw30    c30s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc31a    ph3    c31a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc31b    c31a   c31b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc31c    c31b   c31s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb31a    c31a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb31b    c31b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw31    c31s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc32a    ph3    c32a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc32b    c32a   c32b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc32c    c32b   c32s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb32a    c32a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb32b    c32b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw32    c32s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc33a    ph3    c33a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc33b    c33a   c33b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc33c    c33b   c33s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb33a    c33a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb33b    c33b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw33    c33s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc34a    ph3    c34a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc34b    c34a   c34b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc34c    c34b   c34s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb34a    c34a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb34b    c34b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw34    c34s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ph4
xc40a    ph4    c40a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc40b    c40a   c40b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc40c    c40b   c40s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb40a    c40a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb40b    c40b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw40    c40s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc41a    ph4    c41a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc41b    c41a   c41b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc41c    c41b   c41s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb41a    c41a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb41b    c41b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw41    c41s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc42a    ph4    c42a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc42b    c42a   c42b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc42c    c42b   c42s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb42a    c42a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb42b    c42b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw42    c42s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc43a    ph4    c43a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc43b    c43a   c43b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc43c    c43b   c43s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb43a    c43a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb43b    c43b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw43    c43s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc44a    ph4    c44a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc44b    c44a   c44b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc44c    c44b   c44s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb44a    c44a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb44b    c44b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw44    c44s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ph5
xc50a    ph5    c50a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc50b    c50a   c50b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc50c    c50b   c50s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb50a    c50a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb50b    c50b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw50    c50s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc51a    ph5    c51a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc51b    c51a   c51b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc51c    c51b   c51s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb51a    c51a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb51b    c51b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw51    c51s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc52a    ph5    c52a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc52b    c52a   c52b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc52c    c52b   c52s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb52a    c52a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb52b    c52b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw52    c52s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc53a    ph5    c53a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc53b    c53a   c53b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc53c    c53b   c53s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb53a    c53a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb53b    c53b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw53    c53s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc54a    ph5    c54a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc54b    c54a   c54b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc54c    c54b   c54s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb54a    c54a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb54b    c54b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw54    c54s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ph6
xc60a    ph6    c60a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc60b    c60a   c60b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc60c    c60b   c60s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb60a    c60a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb60b    c60b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw60    c60s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc61a    ph6    c61a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc61b    c61a   c61b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc61c    c61b   c61s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb61a    c61a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb61b    c61b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw61    c61s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc62a    ph6    c62a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc62b    c62a   c62b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc62c    c62b   c62s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb62a    c62a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb62b    c62b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw62    c62s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc63a    ph6    c63a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc63b    c63a   c63b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc63c    c63b   c63s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb63a    c63a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb63b    c63b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw63    c63s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc64a    ph6    c64a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc64b    c64a   c64b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc64c    c64b   c64s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb64a    c64a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb64b    c64b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw64    c64s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

* ph7
xc70a    ph7    c70a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc70b    c70a   c70b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xc70c    c70b   c70s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1
xb70a    c70a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xb70b    c70b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xsw70    c70s   band0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xc71a    ph7    c71a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc71b    c71a   c71b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xc71c    c71b   c71s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2
xb71a    c71a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xb71b    c71b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xsw71    c71s   band1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58   ps=1.58
xc72a    ph7    c72a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc72b    c72a   c72b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xc72c    c72b   c72s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4
xb72a    c72a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xb72b    c72b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xsw72    c72s   band2  vss    vss    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xc73a    ph7    c73a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc73b    c73a   c73b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xc73c    c73b   c73s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8
xb73a    c73a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xb73b    c73b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xsw73    c73s   band3  vss    vss    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xc74a    ph7    c74a   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc74b    c74a   c74b   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xc74c    c74b   c74s   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16
xb74a    c74a   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xb74b    c74b   vss    vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xsw74    c74s   band4  vss    vss    sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16   as=1.16   pd=8.58   ps=8.58

.ends ring_core
