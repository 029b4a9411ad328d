refrx block bench: 0.8 Vpp sine from 50 ohm through the pad
*-------------------------------------------------------------------------------
* refrx.sp  Reference receiver edge, duty and current bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/refrx.spice
.include ../../cells/injpulse.spice

.param fref   = 75e6
.param vpp    = 0.8
.param enable = 1

* supplies
vvdd  vdd  0 {vdd}
vrx   vrx  0 {vdd}

* crystal oscillator output and pad
vsig  sig  0 sin(0 {vpp/2} {fref} 0 0 0)
rsig  sig  pad 50
cpad  pad  0 1p   $ pad, ESD and bond capacitance

* device under test
ven   en   0 {vdd*enable}
xdut  pad en ref_clk vrx 0 refrx

* loads, injpulse and the logic clock input
xinj  ref_clk vdd 0 0 vdd 0 inj_p inj_n run vdd 0 injpulse
cref  ref_clk 0 20f   $ estimated logic clock input and wire
cinp  inj_p   0 15f   $ estimated injection gate and wire
cinn  inj_n   0 25f   $ estimated injection gate and wire

.csparam vsup = {vdd}
.control
set num_threads=1
option method=trap
set vs = $&vsup
let v20 = 0.2*vsup
let v80 = 0.8*vsup
let vh  = 0.5*vsup
set v20 = $&v20
set v80 = $&v80
set vh  = $&vh
set nfail = 0

foreach f 75e6 100e6
  alterparam fref = $f
  alterparam enable = 1
  reset
  let tp = 1/$f
  let tstop = 12*tp
  let tmax = tp/400
  tran $&tmax $&tstop 0 $&tmax
  let t0 = 8*tp
  let t1 = 11*tp
  let er = -1
  let ef = -1
  let hi = -1
  let iavg = 1
  let ta = -1
  let tb = -1
  let tc = -1
  meas tran ta when v(ref_clk)=$vh rise=1 td=$&t0
  meas tran tb when v(ref_clk)=$vh fall=1 td=$&ta
  meas tran tc when v(ref_clk)=$vh rise=2 td=$&t0
  meas tran er trig v(ref_clk) val=$v20 rise=1 td=$&t0 targ v(ref_clk) val=$v80 rise=1 td=$&t0
  meas tran ef trig v(ref_clk) val=$v80 fall=1 td=$&t0 targ v(ref_clk) val=$v20 fall=1 td=$&t0
  meas tran iavg avg i(vrx) from=$&t0 to=$&t1
  let bad = (er le 0) or (ef le 0) or (ta le 0) or (tb le ta) or (tc le tb) or (iavg ge 0)
  if bad
    set nfail = 1
  end
  let duty = 100*(tb - ta)/(tc - ta)
  let erps = er*1e12
  let efps = ef*1e12
  let iua = -iavg*1e6
  let mhz = $f/1e6
  set mhz = $&mhz
  echo "rise_{$mhz}mhz_ps = $&erps"
  echo "fall_{$mhz}mhz_ps = $&efps"
  echo "duty_{$mhz}mhz_pct = $&duty"
  echo "current_{$mhz}mhz_ua = $&iua"
end

* disabled, ref_clk low and no static current
alterparam fref = 75e6
alterparam enable = 0
reset
tran 100p 100n 0 100p
meas tran vmax max v(ref_clk) from=50n to=100n
meas tran ioff avg i(vrx) from=50n to=100n
let ioffna = -ioff*1e9
echo "off_ref_clk_max_v = $&vmax"
echo "off_current_na = $&ioffna"
let bad = (vmax gt 0.1*vsup)
if bad
  set nfail = 1
end

if $nfail > 0
  echo "refrx bench: measure failed"
  quit 1
end
.endc
.end
