outbuf block bench: delays, edges and power at 800 MHz
*-------------------------------------------------------------------------------
* outbuf.sp  Output buffer delay, edge and power bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/outbuf.spice
.include ../../cells/sampler.spice

.param vring = 1.4
.param fring = 800e6
.param tper  = {1/fring}

* supplies
vvdd  vdd  0 {vdd}
vbuf  vbuf 0 {vdd}
vrng  vrng 0 {vring}

* ring-node stand-in
* A kit inverter on the ring supply gives the node its real swing and slew.
vclk  clk 0 pulse(0 {vdd} 0 40p 40p {tper/2-40p} {tper})
rclk  clk clkr 50
xdn   node clkr 0    0    sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xdp   node clkr vrng vrng sky130_fd_pr__pfet_01v8 w=9.0 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
cnode node 0 100f   $ estimated ring-node wire and device load

* device under test
xdut  node out tap vbuf 0 outbuf

* loads
clane out 0 120f    $ estimated lane load, four 10 fF inputs and 80 fF wire
xtap  0 tap samp vdd 0 sampler   $ tap dummy, a sampler with its clock held low

.csparam vsup = {vdd}
.csparam vring = {vring}
.control
set num_threads=1
option method=trap
let tstep = 1.25e-9/200
tran $&tstep 20n 0 $&tstep
set nfail = 0

* last ten cycles; delays from the node at vring/2
let t0  = 7.5e-9
let t1  = 20e-9
let vm  = vring/2
let vh  = vsup/2
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let r20 = 0.2*vring
let r80 = 0.8*vring
let dr = -1
let df = -1
let tr = -1
let tf = -1
let er = -1
let ef = -1
let nr = -1
let ibuf = 1
meas tran dr trig v(node) val=$&vm rise=10 targ v(out) val=$&vh rise=10
meas tran df trig v(node) val=$&vm fall=10 targ v(out) val=$&vh fall=10
meas tran tr trig v(node) val=$&vm rise=10 targ v(tap) val=$&vh rise=10
meas tran tf trig v(node) val=$&vm fall=10 targ v(tap) val=$&vh fall=10
meas tran er trig v(out) val=$&v20 rise=10 targ v(out) val=$&v80 rise=10
meas tran ef trig v(out) val=$&v80 fall=10 targ v(out) val=$&v20 fall=10
meas tran nr trig v(node) val=$&r20 rise=10 targ v(node) val=$&r80 rise=10
meas tran ibuf avg i(vbuf) from=$&t0 to=$&t1
let bad = (dr le 0) or (df le 0) or (tr le 0) or (tf le 0) or (er le 0) or (ef le 0) or (nr le 0) or (ibuf ge 0)
if bad
  set nfail = 1
end

let x = dr*1e12
echo "in_out_rise_ps = $&x"
let x = df*1e12
echo "in_out_fall_ps = $&x"
let x = tr*1e12
echo "in_tap_rise_ps = $&x"
let x = tf*1e12
echo "in_tap_fall_ps = $&x"
let x = er*1e12
echo "out_rise_20_80_ps = $&x"
let x = ef*1e12
echo "out_fall_80_20_ps = $&x"
let x = nr*1e12
echo "node_rise_20_80_ps = $&x"
let x = -ibuf*vsup*1e6
echo "power_800mhz_uw = $&x"

if $nfail > 0
  echo "outbuf bench: measure failed"
  quit 1
end
.endc
.end
