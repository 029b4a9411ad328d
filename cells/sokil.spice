*-------------------------------------------------------------------------------
* sokil.spice  analog top of the clock multiplier with wire loads
*-------------------------------------------------------------------------------
* The reference receiver's enable is tied high here, never driven by logic
* clocked from ref_clk: the logic only starts once ref_clk toggles.

.subckt sokil ref_in out0 out1 out2 out3 out4 out5 out6 out7
+ band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5
+ wtrim0 wtrim1 wtrim2 en_bias run en_div inj_en ref_clk samp div_clk vdd vss

*---- reference path
xrefrx   ref_in vdd ref_clk vdd vss refrx
xinj     ref_clk inj_en wtrim0 wtrim1 wtrim2 inj_p inj_n samp_clk vdd vss injpulse

*---- oscillator
xring    ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 inj_p inj_n band0 band1 band2 band3 band4
+        run vring vdd vss ring_core
xidac    fine0 fine1 fine2 fine3 fine4 fine5 en_bias vring vdd vss idac

*---- phase buffers
xbuf0    ph0 out0 tap0 vdd vss outbuf
xbuf1    ph1 out1 tap1 vdd vss outbuf
xbuf2    ph2 out2 tap2 vdd vss outbuf
xbuf3    ph3 out3 tap3 vdd vss outbuf
xbuf4    ph4 out4 tap4 vdd vss outbuf
xbuf5    ph5 out5 tap5 vdd vss outbuf
xbuf6    ph6 out6 tap6 vdd vss outbuf
xbuf7    ph7 out7 tap7 vdd vss outbuf

*---- sampler and divider on their taps
xsamp    samp_clk tap0 samp vdd vss sampler
xdiv     tap2 en_div div_clk vdd vss div8

*---- tap dummies
* Each unused tap carries the sampler's d-input gates, so all eight taps load
* their buffers alike. Drains and sources sit on the rails.
xdp1     vdd tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdn1     vss tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp3     vdd tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdn3     vss tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp4     vdd tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdn4     vss tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp5     vdd tap5 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdn5     vss tap5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp6     vdd tap6 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdn6     vss tap6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp7     vdd tap7 vdd vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58
xdn7     vss tap7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

*---- estimated wire loads
* Ring nodes to buffers are short and equal; the pulse lines cross the ring.
cw_ph0   ph0      vss 3f
cw_ph1   ph1      vss 3f
cw_ph2   ph2      vss 3f
cw_ph3   ph3      vss 3f
cw_ph4   ph4      vss 3f
cw_ph5   ph5      vss 3f
cw_ph6   ph6      vss 3f
cw_ph7   ph7      vss 3f
cw_injp  inj_p    vss 8f
cw_injn  inj_n    vss 8f
cw_sclk  samp_clk vss 5f
cw_tap0  tap0     vss 4f
cw_tap2  tap2     vss 4f
cw_ref   ref_clk  vss 10f
cw_vring vring    vss 20f
.ends sokil
