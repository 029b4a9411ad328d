injpulse block bench: width per trim code, output skew, sampler clock alignment
*-------------------------------------------------------------------------------
* injpulse.sp  Injection pulse width and alignment bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/injpulse.spice
.include ../../cells/sampler.spice

.param vring = 1.4
.param tref  = 10n
.param code  = 4
.param enable = 1
.param b0 = {vdd*(code-2*floor(code/2))}
.param b1 = {vdd*(floor(code/2)-2*floor(code/4))}
.param b2 = {vdd*floor(code/4)}

* supplies
vvdd  vdd  0 {vdd}
vinj  vinj 0 {vdd}
vrng  vrng 0 {vring}

* ref_clk from a kit inverter, as refrx drives it
vsrc  src 0 pulse({vdd} 0 0.5n 50p 50p {tref/2-50p} {tref})
rsrc  src srcr 200
xrn   ref_clk srcr 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp   ref_clk srcr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref  ref_clk 0 30f   $ estimated logic clock input and wire

* control
ven   inj_en 0 {vdd*enable}
vw0   wtrim0 0 {b0}
vw1   wtrim1 0 {b1}
vw2   wtrim2 0 {b2}

* device under test
xdut  ref_clk inj_en wtrim0 wtrim1 wtrim2 inj_p inj_n samp_clk vinj 0 injpulse

* stage 0 injection pair as the load
xtn   ph0 inj_p ph4 0    sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp   ph0 inj_n ph4 vrng sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
rph0  ph0 vrng 5k
rph4  ph4 0 5k
cph0  ph0 0 100f   $ estimated ring-node load
cph4  ph4 0 100f   $ estimated ring-node load
cwp   inj_p 0 8f   $ estimated wire across the ring
cwn   inj_n 0 8f   $ estimated wire across the ring

* sampler clock load
xsmp  samp_clk ph0 samp vdd 0 sampler
cws   samp_clk 0 5f   $ estimated wire

.csparam vsup = {vdd}
.control
set num_threads=1
option method=trap
let vh = vsup/2
set vh = $&vh
set nfail = 0

foreach c 0 1 2 3 4 5 6 7
  alterparam code = $c
  reset
  tran 1p 2.4n 0
  let tpr = -1
  let tpf = -1
  let tnf = -1
  let tnr = -1
  let tsc = -1
  meas tran tpr when v(inj_p)=$vh rise=1
  meas tran tpf when v(inj_p)=$vh fall=1
  meas tran tnf when v(inj_n)=$vh fall=1
  meas tran tnr when v(inj_n)=$vh rise=1
  meas tran tsc when v(samp_clk)=$vh rise=1
  let bad = (tpr lt 0) or (tpf lt 0) or (tnf lt 0) or (tnr lt 0) or (tsc lt 0)
  if bad
    set nfail = 1
  end
  let width  = (tpf - tpr)*1e12
  let skewr  = (tnf - tpr)*1e12
  let skewf  = (tnr - tpf)*1e12
  let center = (tpr + tpf)/2
  let align  = (tsc - center)*1e12
  let cdelay = (center - 0.5e-9)*1e12
  echo "width_code{$c}_ps = $&width"
  echo "skew_rise_code{$c}_ps = $&skewr"
  echo "skew_fall_code{$c}_ps = $&skewf"
  echo "samp_to_center_code{$c}_ps = $&align"
  echo "center_delay_code{$c}_ps = $&cdelay"
end

* supply power over one reference cycle at 100 MHz and mid-scale
alterparam code = 4
reset
tran 2p 10.6n 0
let iinj = 1
meas tran iinj avg i(vinj) from=0.5n to=10.5n
let power = -iinj*vsup*1e6
echo "power_uw = $&power"
if iinj ge 0
  set nfail = 1
end

* disabled, inj_p must stay low and inj_n high
alterparam enable = 0
alterparam code = 4
reset
tran 1p 2.4n 0
meas tran pmax max v(inj_p) from=0.4n to=2.4n
meas tran nmin min v(inj_n) from=0.4n to=2.4n
echo "off_inj_p_max_v = $&pmax"
echo "off_inj_n_min_v = $&nmin"
let bad = (pmax gt 0.1*vsup) or (nmin lt 0.9*vsup)
if bad
  set nfail = 1
end

if $nfail > 0
  echo "injpulse bench: measure failed"
  quit 1
end
.endc
.end
