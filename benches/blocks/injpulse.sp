injpulse block bench: width and delay per trim code, output skew, ring release
*-------------------------------------------------------------------------------
* injpulse.sp  Injection pulse and ring release bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/refrx.spice
.include ../../cells/injpulse.spice

.param vring  = 1.4
.param fref   = 100e6
.param code   = 4
.param enable = 1
.param seq    = 0
.param twake  = 10.7n
.param b0     = {vdd*(code-2*floor(code/2))}
.param b1     = {vdd*(floor(code/2)-2*floor(code/4))}
.param b2     = {vdd*floor(code/4)}

* supplies
vvdd  vdd  0 {vdd}
vinj  vinj 0 {vdd}
vrng  vrng 0 {vring}

* ref_clk from refrx, 0.8 V peak-to-peak sine from 50 ohm through the pad
vsig  sig  0 sin(0 0.4 {fref} 0 0 0)
rsig  sig  pad 50
cpad  pad  0 1p       $ pad, ESD and bond capacitance
xrx   pad vdd ref_clk vdd 0 refrx
cref  ref_clk 0 20f   $ estimated logic clock input and wire

* static controls through a logic gate's output resistance
* seq = 1 steps wake and inj_en for the run latch checks.
ven   ens    0 pwl(0 {vdd*enable} 41n {vdd*enable} 41.05n {vdd*enable*(1-seq)})
ren   ens    inj_en 1k
vwk   wakes  0 pwl(0 {vdd*(1-seq)} {twake} {vdd*(1-seq)} {twake+50p} {vdd}
+                  32n {vdd} 32.05n {vdd*(1-seq)} 42n {vdd*(1-seq)} 42.05n {vdd})
rwk   wakes  wake 1k
vw0   wtrim0 0 {b0}
vw1   wtrim1 0 {b1}
vw2   wtrim2 0 {b2}

* device under test
xdut  ref_clk inj_en wtrim0 wtrim1 wtrim2 wake inj_p inj_n run vinj 0 injpulse

*---- pulse loads
* Stage 0's injection pair across ph0 and ph4, with the nodes held apart as
* at a crossing, so the gates see a formed channel.
xinn  ph0 inj_p ph4 0    sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58
xinp  ph0 inj_n ph4 vdd  sky130_fd_pr__pfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58
rph0  ph0 vrng 5k
rph4  ph4 0    5k
cph0  ph0 0    100f   $ estimated ring-node load
cph4  ph4 0    100f   $ estimated ring-node load
xdpn  pd1 inj_p 0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ detector delayed-pulse inverter
xdpp  pd1 inj_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdqn  pd2 pd1   0   0   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdqp  pd2 pd1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cwp   inj_p 0 8f   $ estimated wire across the ring
cwn   inj_n 0 8f   $ estimated wire across the ring

*---- run loads
* ring_core: footers and stop pfets of stage 0 and its shadow, and the run
* inverter with the headers and stop nfets it drives
xftr0 0    run   0    0    sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
xftr8 0    run   0    0    sky130_fd_pr__nfet_01v8 w=40   l=0.15 ad=11.6   as=11.6   pd=80.58  ps=80.58
xstp0 vrng run   vrng vrng sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xstp8 vrng run   vrng vrng sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xrrn  rbr  run   0    0    sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29   as=0.29   pd=2.58   ps=2.58
xrrp  rbr  run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58   ps=4.58
xhdr0 vrng rbr   vrng vrng sky130_fd_pr__pfet_01v8 w=120  l=0.15 ad=34.8   as=34.8   pd=240.6  ps=240.6
xhdr8 vrng rbr   vrng vrng sky130_fd_pr__pfet_01v8 w=120  l=0.15 ad=34.8   as=34.8   pd=240.6  ps=240.6
xstn0 0    rbr   0    0    sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
xstn8 0    rbr   0    0    sky130_fd_pr__nfet_01v8 w=3    l=0.15 ad=0.87   as=0.87   pd=6.58   ps=6.58
* idac: run inverter with its standby switch, and the bypass timer pfet
xirn  rbi  run   0    0    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xirp  rbi  run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xihs  0    rbi   0    0    sky130_fd_pr__nfet_01v8 w=24   l=0.15 ad=6.96   as=6.96   pd=48.58  ps=48.58
xitr  vdd  run   vdd  vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
cwr   run  0 10f   $ estimated wire

.csparam vsup = {vdd}
.control
set num_threads=1
option method=trap
let vh = vsup/2
set vh = $&vh
set nfail = 0

* The receiver settles during the first reference cycle, so every edge is
* taken from the second cycle on (td).

*---- width, delay and skew per code at 100 MHz
* Every code must widen the pulse.
set wlast = 0
foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  tran 1p 12.4n 0
  let trf = -1
  let tpr = -1
  let tpf = -1
  let tnf = -1
  let tnr = -1
  meas tran trf when v(ref_clk)=$vh rise=1 td=9n
  meas tran tpr when v(inj_p)=$vh rise=1 td=9n
  meas tran tpf when v(inj_p)=$vh fall=1 td=9n
  meas tran tnf when v(inj_n)=$vh fall=1 td=9n
  meas tran tnr when v(inj_n)=$vh rise=1 td=9n
  let bad = (trf lt 0) or (tpr lt 0) or (tpf lt 0) or (tnf lt 0) or (tnr lt 0)
  if bad
    set nfail = 1
  end
  let width  = (tpf - tpr)*1e12
  let delay  = (tpr - trf)*1e12
  let center = ((tpr + tpf)/2 - trf)*1e12
  let skewr  = (tnf - tpr)*1e12
  let skewf  = (tnr - tpf)*1e12
  echo "width_code{$c}_ps = $&width"
  echo "delay_code{$c}_ps = $&delay"
  echo "center_after_ref_code{$c}_ps = $&center"
  echo "skew_rise_code{$c}_ps = $&skewr"
  echo "skew_fall_code{$c}_ps = $&skewf"
  if width le $wlast
    set nfail = 1
  end
  set wlast = $&width
end

*---- supply power over the third reference cycle at 100 MHz, code 4
* run is set by the pulse of the second cycle, so the third is the first
* cycle without its edge.
alterparam code = 4
reset
tran 2p 30n 0
let iinj = 1
meas tran iinj avg i(vinj) from=20n to=30n
let power = -iinj*vsup*1e6
echo "power_uw = $&power"
if iinj ge 0
  set nfail = 1
end

*---- disabled, inj_p must stay low and inj_n high
alterparam enable = 0
reset
tran 2p 12.4n 0
let pmax = 1
let nmin = -1
meas tran pmax max v(inj_p) from=9n to=12.4n
meas tran nmin min v(inj_n) from=9n to=12.4n
echo "off_inj_p_max_v = $&pmax"
echo "off_inj_n_min_v = $&nmin"
let bad = (pmax gt 0.1*vsup) or (nmin lt 0.9*vsup)
if bad
  set nfail = 1
end
let trf = -1
meas tran trf when v(ref_clk)=$vh rise=1 td=9n
if trf lt 0
  set nfail = 1
end
let twake = trf + 150e-12
set twake = $&twake

*---- run latch over five reference cycles
* wake rises 150 ps after the ref_clk edge of the second cycle, inside its
* pulse, so run must stay low through that pulse and rise in the next one.
* wake falls in the fourth cycle and run must fall at the next ref_clk
* fall. inj_en falls and wake rises in the fifth cycle, so run must rise at
* the next ref_clk fall without a pulse. Both of these must happen within
* the low half of ref_clk (4 ns allowed).
alterparam enable = 1
alterparam seq = 1
alterparam twake = $twake
reset
tran 2p 48n 0 5p
let t3    = -1
let pr3   = -1
let pf3   = -1
let ff4   = -1
let ff5   = -1
let rr1   = -1
let rf1   = -1
let rr2   = -1
let rmax1 = 1
meas tran t3  when v(ref_clk)=$vh rise=1 td=19n
meas tran pr3 when v(inj_p)=$vh rise=1 td=19n
meas tran pf3 when v(inj_p)=$vh fall=1 td=19n
meas tran ff4 when v(ref_clk)=$vh fall=1 td=32n
meas tran ff5 when v(ref_clk)=$vh fall=1 td=42n
meas tran rr1 when v(run)=$vh rise=1 td=9n
meas tran rf1 when v(run)=$vh fall=1 td=9n
meas tran rr2 when v(run)=$vh rise=1 td=40n
meas tran rmax1 max v(run) from=9n to=$&t3
let run_pulse  = (rr1 - (pr3 + pf3)/2)*1e12
let run_clear  = (rf1 - ff4)*1e12
let run_direct = (rr2 - ff5)*1e12
echo "run_rise_after_center_ps = $&run_pulse"
echo "run_fall_after_ref_fall_ps = $&run_clear"
echo "run_rise_after_ref_fall_no_inj_ps = $&run_direct"
echo "run_max_before_third_edge_v = $&rmax1"
let bad = (t3 lt 0) or (pr3 lt 0) or (pf3 lt 0) or (ff4 lt 0) or (ff5 lt 0)
if bad
  set nfail = 1
end
let bad = (rr1 lt t3) or (rr1 gt pf3) or (rf1 lt ff4) or (rf1 gt ff4 + 4e-9) or (rr2 lt ff5) or (rr2 gt ff5 + 4e-9) or (rmax1 gt 0.1*vsup)
if bad
  set nfail = 1
end

if $nfail > 0
  echo "injpulse bench: measure or check failed"
  quit 1
end
.endc
.end
