div8 block bench: division, maximum clock, enable
*-------------------------------------------------------------------------------
* div8.sp  Divide-by-8 frequency, current and enable bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/outbuf.spice
.include ../../cells/div8.spice

.param vring = 1.4
.param fclk  = 800e6
.param tper  = {1/fclk}
.param ten   = {4.3*tper}

* supplies
vvdd  vdd  0 {vdd}
vdiv  vdiv 0 {vdd}
vrng  vrng 0 {vring}

* ring node ph2 and its buffer
vck   ck  0 pulse({vdd} 0 {tper/2} 40p 40p {tper/2-40p} {tper})
rck   ck  ckr 50
xcn   ph2 ckr 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xcp   ph2 ckr vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
cph   ph2 0 100f   $ estimated ring-node load
xbuf  ph2 out2 tap2 vdd 0 outbuf
cout  out2 0 120f  $ estimated lane load

* enable from a logic output
ven   enr 0 pulse(0 {vdd} {ten} 50p 50p 1 2)
ren   enr en 1k

* device under test
xdut  tap2 en div_clk vdiv 0 div8
cdiv  div_clk 0 10f   $ estimated logic input and wire

.csparam vsup = {vdd}
.control
set num_threads=1
option method=trap
let vh = 0.5*vsup
set vh = $&vh
set nfail = 0
set fmax = 0

foreach f 0.8e9 1.0e9 1.2e9 1.5e9 2.0e9
  alterparam fclk = $f
  reset
  let tp = 1/$f
  let tstop = 44*tp
  let tmax = tp/200
  tran $&tmax $&tstop 0 $&tmax
  let ten = 4.3*tp
  let t0 = -1
  let t1 = -1
  let t2 = -1
  let tk = -1
  meas tran offmax max v(div_clk) from=0 to=$&ten
  meas tran tk when v(tap2)=$vh rise=5
  meas tran t0 when v(div_clk)=$vh rise=1
  meas tran t1 when v(div_clk)=$vh rise=2
  meas tran t2 when v(div_clk)=$vh rise=5
  let mhz = $f/1e6
  set mhz = $&mhz
  let ratio = (t2 - t1)/(3*tp)
  let first = (t0 - tk)*1e12
  echo "ratio_{$mhz}mhz = $&ratio"
  echo "first_edge_{$mhz}mhz_ps = $&first"
  echo "off_max_{$mhz}mhz_v = $&offmax"
  let good = (t1 gt 0) and (t2 gt 0) and (abs(ratio - 8) lt 0.01) and (offmax lt 0.1*vsup) and (t0 gt tk)
  if good
    set fmax = $mhz
  end
  if $f = 0.8e9
    let t3 = 12*tp
    meas tran idiv avg i(vdiv) from=$&t3 to=$&tstop
    let iua = -idiv*1e6
    echo "current_800mhz_ua = $&iua"
    if not good
      set nfail = 1
    end
  end
end
echo "fmax_mhz = $fmax"

if $nfail > 0
  echo "div8 bench: 800 MHz check failed"
  quit 1
end
.endc
.end
