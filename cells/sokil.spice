*-------------------------------------------------------------------------------
* sokil.spice  analog top of the clock multiplier with wire loads
*-------------------------------------------------------------------------------
* The reference receiver's enable is tied high here, never driven by logic
* clocked from ref_clk: the logic only starts once ref_clk toggles.

.subckt sokil ref_in out0 out1 out2 out3 out4 out5 out6 out7
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ wtrim0 wtrim1 wtrim2 en_bias wake en_div inj_en ref_clk
+ early_a late_a early_b late_b level div_clk vdd vss

*---- reference path
xrefrx   ref_in vdd ref_clk vdd vss refrx
xinj     ref_clk inj_en wtrim0 wtrim1 wtrim2 wake inj_p inj_n samp_clk run vdd vss injpulse

*---- oscillator
xring    ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 sh0 sh4 inj_p inj_n band0 band1 band2 band3 band4
+        run vring vdd vss ring_core
xidac    fine0 fine1 fine2 fine3 fine4 fine5 en_bias run vring vdd vss idac

*---- phase buffers
xbuf0    ph0 out0 tap0 vdd vss outbuf
xbuf1    ph1 out1 tap1 vdd vss outbuf
xbuf2    ph2 out2 tap2 vdd vss outbuf
xbuf3    ph3 out3 tap3 vdd vss outbuf
xbuf4    ph4 out4 tap4 vdd vss outbuf
xbuf5    ph5 out5 tap5 vdd vss outbuf
xbuf6    ph6 out6 tap6 vdd vss outbuf
xbuf7    ph7 out7 tap7 vdd vss outbuf

*---- detector and divider
xdet     sh0 sh4 tap0 tap4 samp_clk early_a late_a early_b late_b level vdd vss detector
xdiv     tap2 en_div div_clk vdd vss div8

*---- tap dummies
* tap0 and tap4 each drive one arbiter input, one inverter and one sampler
* input inside the detector. The other six taps carry the same gates, with
* drains and sources on the rails. tap2 also drives div8.
xda1     vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ arbiter input
xdb1     vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ arbiter input
xdp1     vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler input
xdn1     vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler input
xdi1     vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ detector inverter input
xdj1     vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ detector inverter input
xda2     vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ arbiter input
xdb2     vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ arbiter input
xdp2     vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler input
xdn2     vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler input
xdi2     vss tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ detector inverter input
xdj2     vdd tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ detector inverter input
xda3     vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ arbiter input
xdb3     vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ arbiter input
xdp3     vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler input
xdn3     vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler input
xdi3     vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ detector inverter input
xdj3     vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ detector inverter input
xda5     vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ arbiter input
xdb5     vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ arbiter input
xdp5     vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler input
xdn5     vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler input
xdi5     vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ detector inverter input
xdj5     vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ detector inverter input
xda6     vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ arbiter input
xdb6     vdd tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ arbiter input
xdp6     vdd tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler input
xdn6     vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler input
xdi6     vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ detector inverter input
xdj6     vdd tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ detector inverter input
xda7     vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ arbiter input
xdb7     vdd tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ arbiter input
xdp7     vdd tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ sampler input
xdn7     vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.5  l=0.15 ad=0.145  as=0.145  pd=1.58 ps=1.58  $ sampler input
xdi7     vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ detector inverter input
xdj7     vdd tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ detector inverter input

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
cw_sclk  samp_clk vss 10f
cw_run   run      vss 10f
cw_ref   ref_clk  vss 10f
cw_vring vring    vss 20f
.ends sokil
