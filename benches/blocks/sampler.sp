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

* ring-node stand-ins for ph0 and the clock replica
* Both paths are the same kit inverter, node load and outbuf, so d and
* samp_clk arrive with the slew that tap0 and the replica give.
vck   ck  0 pulse({vdd} 0 0.2n 40p 40p 0.96n 2n)
rck   ck  ckr 50
xcn   ckn ckr 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xcp   ckn ckr vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
ccn   ckn 0 100f   $ estimated ring-node load
xcb   ckn ckout samp_clk vdd 0 outbuf
cco   ckout 0 120f   $ estimated lane load

vdt   dt  0 pulse({dlo} {dhi} {tclk+dly} 40p 40p 10n 20n)
rdt   dt  dtr 50
xdn   dn  dtr 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xdp   dn  dtr vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
cdn   dn  0 100f   $ estimated ring-node load
xdb   dn  dout d vdd 0 outbuf
cdo   dout 0 120f   $ estimated lane load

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

echo "t_os_rise_ps = $tos_1"
echo "t_os_fall_ps = $tos_0"
if $nfail > 0
  echo "sampler bench: bisection or measure failed"
  quit 1
end
.endc

.end
