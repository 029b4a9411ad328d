*-------------------------------------------------------------------------------
* sokil.spice  analog top of the clock multiplier with wire loads
*-------------------------------------------------------------------------------
* The reference receiver's enable is tied high here, never driven by logic
* clocked from ref_clk: the logic only starts once ref_clk toggles.
* Each block has its own supply pin so that a bench can measure its power.
* The tap and shadow dummies stand on the buffers' supply.

.subckt sokil ref_in out0 out1 out2 out3 out4 out5 out6 out7
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ wtrim0 wtrim1 wtrim2 en_bias wake en_div inj_en ref_clk
+ early_a late_a early_b late_b level div_clk
+ vdd_refrx vdd_injpulse vdd_ring vdd_outbuf vdd_detector vdd_div8 vss

*---- reference path
xrefrx   ref_in vdd_refrx ref_clk vdd_refrx vss refrx
xinj     ref_clk inj_en wtrim0 wtrim1 wtrim2 wake inj_p inj_n run vdd_injpulse vss injpulse

*---- oscillator
xring    ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sh0 sh4 sh1 sh5 inj_p inj_n band0 band1 band2 band3 band4
+        run vring vdd_ring vss ring_core
xidac    fine0 fine1 fine2 fine3 fine4 fine5 en_bias run vring vdd_ring vss idac

*---- phase buffers
xbuf0    ph0 out0 tap0 vdd_outbuf vss outbuf
xbuf1    ph1 out1 tap1 vdd_outbuf vss outbuf
xbuf2    ph2 out2 tap2 vdd_outbuf vss outbuf
xbuf3    ph3 out3 tap3 vdd_outbuf vss outbuf
xbuf4    ph4 out4 tap4 vdd_outbuf vss outbuf
xbuf5    ph5 out5 tap5 vdd_outbuf vss outbuf
xbuf6    ph6 out6 tap6 vdd_outbuf vss outbuf
xbuf7    ph7 out7 tap7 vdd_outbuf vss outbuf

*---- detector and divider
xdet     sh1 sh5 tap1 tap5 inj_p samp_clk early_a late_a early_b late_b level vdd_detector vss detector
xdiv     tap2 en_div div_clk vdd_div8 vss div8

*---- tap dummies
* Every tap carries a long and a wide inverter input and a capture
* inverter input. The detector holds those of tap1 and tap5, and the rest
* stand here with drains and sources on the rails. tap2 also drives div8.
xdan0    vss tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long arbiter input inverter
xdap0    vdd_outbuf tap0 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long arbiter input inverter
xdbn0    vss tap0 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ wide arbiter input inverter
xdbp0    vdd_outbuf tap0 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ wide arbiter input inverter
xdcn0    vss tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter
xdcp0    vdd_outbuf tap0 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter
xdan2    vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long arbiter input inverter
xdap2    vdd_outbuf tap2 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long arbiter input inverter
xdbn2    vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ wide arbiter input inverter
xdbp2    vdd_outbuf tap2 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ wide arbiter input inverter
xdcn2    vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter
xdcp2    vdd_outbuf tap2 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter
xdan3    vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long arbiter input inverter
xdap3    vdd_outbuf tap3 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long arbiter input inverter
xdbn3    vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ wide arbiter input inverter
xdbp3    vdd_outbuf tap3 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ wide arbiter input inverter
xdcn3    vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter
xdcp3    vdd_outbuf tap3 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter
xdan4    vss tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long arbiter input inverter
xdap4    vdd_outbuf tap4 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long arbiter input inverter
xdbn4    vss tap4 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ wide arbiter input inverter
xdbp4    vdd_outbuf tap4 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ wide arbiter input inverter
xdcn4    vss tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter
xdcp4    vdd_outbuf tap4 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter
xdan6    vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long arbiter input inverter
xdap6    vdd_outbuf tap6 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long arbiter input inverter
xdbn6    vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ wide arbiter input inverter
xdbp6    vdd_outbuf tap6 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ wide arbiter input inverter
xdcn6    vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter
xdcp6    vdd_outbuf tap6 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter
xdan7    vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ long arbiter input inverter
xdap7    vdd_outbuf tap7 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ long arbiter input inverter
xdbn7    vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58 $ wide arbiter input inverter
xdbp7    vdd_outbuf tap7 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58 $ wide arbiter input inverter
xdcn7    vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ capture inverter
xdcp7    vdd_outbuf tap7 vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ capture inverter

*---- shadow buffer load
* sh0 and sh4 drive no buffer, so each carries the gates of the outbuf
* ring-node inverter that ph0 and ph4 drive.
xshn0    vss sh0  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ outbuf ring-node nfet
xshp0    vdd_outbuf sh0  vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ outbuf ring-node pfet
xshn4    vss sh4  vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ outbuf ring-node nfet
xshp4    vdd_outbuf sh4  vdd_outbuf vdd_outbuf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ outbuf ring-node pfet

*---- estimated wire loads
* Ring and shadow nodes to their buffers are short and equal, and so are
* the eight tap routes. The pulse lines cross the ring.
cw_ph0   ph0      vss 3f
cw_ph1   ph1      vss 3f
cw_ph2   ph2      vss 3f
cw_ph3   ph3      vss 3f
cw_ph4   ph4      vss 3f
cw_ph5   ph5      vss 3f
cw_ph6   ph6      vss 3f
cw_ph7   ph7      vss 3f
cw_sh0   sh0      vss 3f
cw_sh4   sh4      vss 3f
cw_sh1   sh1      vss 3f
cw_sh5   sh5      vss 3f
cw_tap0  tap0     vss 4f
cw_tap1  tap1     vss 4f
cw_tap2  tap2     vss 4f
cw_tap3  tap3     vss 4f
cw_tap4  tap4     vss 4f
cw_tap5  tap5     vss 4f
cw_tap6  tap6     vss 4f
cw_tap7  tap7     vss 4f
cw_injp  inj_p    vss 8f
cw_injn  inj_n    vss 8f
cw_run   run      vss 10f
cw_ref   ref_clk  vss 10f
cw_vring vring    vss 20f
.ends sokil
