sampler block bench: offset by bisection on the d edge
*-------------------------------------------------------------------------------
* sampler.sp  Sampler offset bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/outbuf.spice
.include ../../cells/sampler.spice

.param vring = 1.4
.param tclk  = 2.2n
.param dly   = 0
.param dpol  = 1
.param dlo   = {vdd*dpol}
.param dhi   = {vdd*(1-dpol)}

* supplies
vvdd  vdd  0 {vdd}
vsmp  vsmp 0 {vdd}
vrng  vrng 0 {vring}

* sampler clock as the detector drives it
* The last two inverters of the detector's capture chain drive its five
* sampler clocks and the estimated wire.
vck   ck  0 pulse(0 {vdd} 0.2n 40p 40p 0.96n 2n)
rck   ck  ckr 200
xcn1  s4  ckr 0   0   sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
xcp1  s4  ckr vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
xcn2  samp_clk s4 0   0   sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
xcp2  samp_clk s4 vdd vdd sky130_fd_pr__pfet_01v8 w=5   l=0.15 ad=1.45  as=1.45  pd=10.58 ps=10.58
xck1  samp_clk 0 q1 vdd 0 sampler
xck2  samp_clk 0 q2 vdd 0 sampler
xck3  samp_clk 0 q3 vdd 0 sampler
xck4  samp_clk 0 q4 vdd 0 sampler
ccw   samp_clk 0 10f   $ estimated wire

* ring-node stand-in and outbuf for the d input, as tap0 drives the level
* sampler

vdt   dt  0 pulse({dlo} {dhi} {tclk+dly} 40p 40p 10n 20n)
rdt   dt  dtr 50
xdn   dn  dtr 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xdp   dn  dtr vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
cdn   dn  0 100f   $ estimated ring-node load
xdb   dn  dout d vdd 0 outbuf
cdo   dout 0 120f   $ estimated lane load
cdw   d   0 4f      $ estimated tap wire
xda   vss d vss vss sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58   $ arbiter input on the tap
xdb2  vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5  l=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58   $ arbiter input on the tap
xdi   vss d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   $ detector inverter on the tap
xdj   vdd d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ detector inverter on the tap

* device under test
xdut  samp_clk d samp vsmp 0 sampler
csmp  samp 0 10f   $ estimated logic input and wire

.csparam vsup = {vdd}
.control
set num_threads=1
option method=trap
let vh = vsup/2
set vs = $&vsup
set vh = $&vh
set nfail = 0

* Bisection state lives in shell variables because every tran opens a new
* plot and vectors from the previous plot go out of scope.
foreach pol 1 0
  alterparam dpol = $pol
  set lo = -300e-12
  set hi = 300e-12
  repeat 14
    let mid = ($lo + $hi)/2
    set mid = $&mid
    alterparam dly = $mid
    reset
    tran 2p 3.6n 0
    let sfinal = v(samp)[length(v(samp))-1]
    let right = abs(sfinal - $pol*$vs) lt $vh
    if right
      set lo = $mid
    else
      set hi = $mid
    end
  end
  let mid = ($lo + $hi)/2
  set mid = $&mid
  alterparam dly = $mid
  reset
  tran 2p 3.6n 0
  let tc = -1
  let td = -1
  meas tran tc when v(samp_clk)=$vh rise=2
  if $pol = 1
    meas tran td when v(d)=$vh rise=1
  else
    meas tran td when v(d)=$vh fall=1
  end
  let bad = (tc lt 0) or (td lt 0) or ($hi - $lo gt 0.1e-12)
  if bad
    set nfail = 1
  end
  let tos = (td - tc)*1e12
  set tos_$pol = $&tos
end

* clock to output with d settled 200 ps ahead of the clock
alterparam dpol = 1
alterparam dly = -200e-12
reset
tran 2p 3.6n 0
let tc = -1
let tq = -1
meas tran tc when v(samp_clk)=$vh rise=2
meas tran tq when v(samp)=$vh rise=1
if (tc lt 0) or (tq lt tc)
  set nfail = 1
end
let tcq = (tq - tc)*1e12
echo "clk_to_q_rise_ps = $&tcq"

echo "t_os_rise_ps = $tos_1"
echo "t_os_fall_ps = $tos_0"
if $nfail > 0
  echo "sampler bench: bisection or measure failed"
  quit 1
end
.endc

.end
