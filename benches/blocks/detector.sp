detector block bench: arbiter offset, dead zone and resolution time
*-------------------------------------------------------------------------------
* detector.sp  Timing-error detector offset, dead zone and resolution bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/injpulse.spice
.include ../../cells/outbuf.spice
.include ../../cells/sampler.spice
.include ../../cells/detector.spice

.param vring = 1.4
.param fring = 800e6
.param tper  = {1/fring}
.param t0    = 0.9n
.param skew  = 0
.param pol   = 1
.param vhi   = {vdd*pol}
.param vlo   = {vdd*(1-pol)}

* supplies
vvdd  vdd  0 {vdd}
vdet  vdet 0 {vdd}
vrng  vrng 0 {vring}

*---- sampler clock
* injpulse at code 4 makes samp_clk from a kit-inverter ref_clk edge, so the
* capture instant is that of the cell at the corner.
vsrc  src 0 pulse({vdd} 0 0.5n 50p 50p 4.95n 10n)
rsrc  src srcr 200
xrn   ref_clk srcr 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp   ref_clk srcr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref  ref_clk 0 30f   $ estimated logic clock input and wire
xinj  ref_clk vdd 0 0 vdd vdd inj_p inj_n samp_clk run vdd 0 injpulse
xtn   ij0 inj_p ij4 0    sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp   ij0 inj_n ij4 vrng sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
cij0  ij0 0 100f   $ estimated ring-node load
cij4  ij4 0 100f   $ estimated ring-node load
cwp   inj_p 0 8f   $ estimated wire across the ring
cwn   inj_n 0 8f   $ estimated wire across the ring
cws   samp_clk 0 10f   $ estimated wire
crun  run 0 20f        $ estimated run load

*---- ring-node stand-ins
* Four kit inverters on vring with the estimated node load. With pol = 1
* ph0 rises at the target edge and ph4 falls, with pol = 0 the reverse. The
* shadow pair follows the ring pair by skew.
vp0   p0s  0 pulse({vhi} {vlo} {t0}      40p 40p {tper/2-40p} {tper})
vp4   p4s  0 pulse({vlo} {vhi} {t0}      40p 40p {tper/2-40p} {tper})
vs0   s0s  0 pulse({vhi} {vlo} {t0+skew} 40p 40p {tper/2-40p} {tper})
vs4   s4s  0 pulse({vlo} {vhi} {t0+skew} 40p 40p {tper/2-40p} {tper})
rp0   p0s  p0r 50
rp4   p4s  p4r 50
rs0   s0s  s0r 50
rs4   s4s  s4r 50
xnp0  ph0  p0r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xpp0  ph0  p0r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xnp4  ph4  p4r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xpp4  ph4  p4r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xns0  sh0  s0r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xps0  sh0  s0r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xns4  sh4  s4r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xps4  sh4  s4r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
cph0  ph0 0 100f   $ estimated ring-node load
cph4  ph4 0 100f   $ estimated ring-node load
csh0  sh0 0 100f   $ estimated ring-node load
csh4  sh4 0 100f   $ estimated ring-node load

*---- ring buffers
xb0   ph0 out0 tap0 vdd 0 outbuf
xb4   ph4 out4 tap4 vdd 0 outbuf
clo0  out0 0 120f   $ estimated lane load
clo4  out4 0 120f   $ estimated lane load
cwt0  tap0 0 4f     $ estimated tap wire
cwt4  tap4 0 4f     $ estimated tap wire

*---- device under test
xdut  sh0 sh4 tap0 tap4 samp_clk early_a late_a early_b late_b level vdet 0 detector
cea   early_a 0 10f   $ estimated logic input and wire
cla   late_a  0 10f
ceb   early_b 0 10f
clb   late_b  0 10f
clv   level   0 10f

.csparam vsup  = {vdd}
.csparam vrm   = {vring/2}
.control
set num_threads=1
option method=trap
let vh = vsup/2
set vh = $&vh
set vm = $&vrm
set nfail = 0

*---- placement
* The target node edge is placed on the pulse center, as the injection
* holds it. The first run measures the center and the stand-in delay.
tran 1p 2.4n 0
let tpr = -1
let tpf = -1
let tnd = -1
meas tran tpr when v(inj_p)=$vh rise=1
meas tran tpf when v(inj_p)=$vh fall=1
meas tran tnd when v(ph0)=$vm rise=1
let bad = (tpr lt 0) or (tpf lt 0) or (tnd lt 0)
if bad
  echo "detector bench: placement run failed"
  quit 1
end
let tc = (tpr + tpf)/2
let t0 = 0.9e-9 + tc - tnd
set tc = $&tc
set t0 = $&t0
let tstop = tc + 1.1e-9
set tstop = $&tstop
alterparam t0 = $t0

foreach pol 1 0
  alterparam pol = $pol
  if $pol = 1
    set arb = a
  else
    set arb = b
  end

  *---- sweep
  * Outcome letters: E shadow first (early), L ring first (late), N no
  * grant, X both grants or a wrong level. The idle list flags a grant left
  * in the other arbiter, which the logic does not read at this level.
  * Vectors made before a tran are out of scope after it, so the skew is
  * tested through its shell variable.
  set outcomes = ""
  set idles = ""
  foreach s -300 -200 -100 -50 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 50 100 200 300
    let sk = $s*1e-12
    alterparam skew = $&sk
    reset
    tran 2p $tstop 0 2p
    let n = length(time) - 1
    let ea = v(early_a)[n] gt $vh
    let la = v(late_a)[n] gt $vh
    let eb = v(early_b)[n] gt $vh
    let lb = v(late_b)[n] gt $vh
    let lv = v(level)[n] gt $vh
    if $pol = 1
      let e = ea
      let l = la
      let idle = eb or lb
      let wrong = lv eq 0
    else
      let e = eb
      let l = lb
      let idle = ea or la
      let wrong = lv
    end
    if wrong or (e and l)
      set o = X
    else
      if e
        set o = E
      else
        if l
          set o = L
        else
          set o = N
        end
      end
    end
    set outcomes = "$outcomes $o"
    if idle
      set idles = "$idles 1"
    else
      set idles = "$idles 0"
    end
    let bad = (($s le -20) and (e eq 0)) or (($s ge 20) and (l eq 0)) or wrong
    if bad
      set nfail = 1
    end
    if $s = 0
      let tn = -1
      let ts = -1
      if $pol = 1
        meas tran tn when v(ph0)=$vm rise=1 td=$t0
        meas tran ts when v(sh0)=$vm rise=1 td=$t0
      else
        meas tran tn when v(ph4)=$vm rise=1 td=$t0
        meas tran ts when v(sh4)=$vm rise=1 td=$t0
      end
      let nskew = ts - tn
      set nskew = $&nskew
      let tsc = -1
      meas tran tsc when v(samp_clk)=$vh rise=1
      let sd = (tsc - $tc)*1e12
      echo "samp_after_center_ps = $&sd"
    end
  end
  echo "sweep_{$arb}_m300_m200_m100_m50_m20_to_20_50_100_200_300 = $outcomes"
  echo "idle_grant_{$arb}_same_skews = $idles"

  *---- bisection
  * Two searches on the source skew: the lowest skew that captures late
  * (goal 1) and the highest that captures early (goal 0). Their gap is the
  * dead zone.
  foreach goal 1 0
    set lo = -20e-12
    set hi = 20e-12
    repeat 20
      let mid = ($lo + $hi)/2
      set mid = $&mid
      alterparam skew = $mid
      reset
      tran 2p $tstop 0 2p
      let n = length(time) - 1
      if $pol = 1
        let e = v(early_a)[n] gt $vh
        let l = v(late_a)[n] gt $vh
      else
        let e = v(early_b)[n] gt $vh
        let l = v(late_b)[n] gt $vh
      end
      if $goal = 1
        let up = l
      else
        let up = e eq 0
      end
      if up
        set hi = $mid
      else
        set lo = $mid
      end
    end
    if $goal = 1
      set late_edge = $hi
    else
      set early_edge = $lo
    end
  end
  let off = (($late_edge + $early_edge)/2 + $nskew)*1e12
  let dz = ($late_edge - $early_edge)*1e12
  let step = 40/1048576
  echo "offset_{$arb}_ps = $&off"
  echo "dead_zone_{$arb}_ps = $&dz"
  echo "bisection_step_ps = $&step"
  if dz lt -2*step
    set nfail = 1
  end

  *---- resolution time
  * From the first arbiter input at vdd/2 to the winning grant at vdd/2, at
  * skews beyond the edges of the dead zone.
  foreach d 20 5 1 0.1 -0.1 -1 -5 -20
    if $d gt 0
      let sk = $late_edge + $d*1e-12
    else
      let sk = $early_edge + $d*1e-12
    end
    alterparam skew = $&sk
    reset
    tran 2p $tstop 0 2p
    let tt = -1
    let tg = -1
    let tr = -1
    if $pol = 1
      meas tran tt when v(tap0)=$vh rise=1 td=$t0
      meas tran tr when v(xdut.shtap0)=$vh rise=1 td=$t0
      if $d gt 0
        meas tran tg when v(xdut.gal)=$vh rise=1 td=$t0
      else
        meas tran tg when v(xdut.gae)=$vh rise=1 td=$t0
      end
    else
      meas tran tt when v(tap4)=$vh rise=1 td=$t0
      meas tran tr when v(xdut.shtap4)=$vh rise=1 td=$t0
      if $d gt 0
        meas tran tg when v(xdut.gbl)=$vh rise=1 td=$t0
      else
        meas tran tg when v(xdut.gbe)=$vh rise=1 td=$t0
      end
    end
    let first = tt
    if tr lt tt
      let first = tr
    end
    let res = (tg - first)*1e12
    let bad = (tg lt 0) or (tt lt 0) or (tr lt 0)
    if bad
      set nfail = 1
    end
    echo "resolution_{$arb}_beyond_edge_{$d}_ps = $&res"
  end
end

if $nfail > 0
  echo "detector bench: measure or check failed"
  quit 1
end
.endc
.end
