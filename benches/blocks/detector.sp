detector block bench: decisions at known shadow lags, capture clock, offset and dead zone
*-------------------------------------------------------------------------------
* detector.sp  Timing-error detector decision and capture clock bench
*-------------------------------------------------------------------------------
.include ../../build/headers/tt_25C_1v80.spice
.include ../../cells/injpulse.spice
.include ../../cells/outbuf.spice
.include ../../cells/sampler.spice
.include ../../cells/detector.spice

.param vring = 1.4
.param fring = 800e6
.param tper  = {1/fring}
.param tref  = 2n
.param t0    = 2.6n
.param skew  = 0
.param pol   = 1
.param vhi   = {vdd*pol}
.param vlo   = {vdd*(1-pol)}

* supplies
vvdd  vdd  0 {vdd}
vdet  vdet 0 {vdd}
vrng  vrng 0 {vring}

*---- injection pulse
* injpulse at the loop's width code 6 drives inj_p from a kit-inverter
* ref_clk edge, with stage 0's injection pair and the wires as its load.
vsrc  src 0 pulse({vdd} 0 {tref} 50p 50p 4.95n 10n)
rsrc  src srcr 200
xrn   ref_clk srcr 0   0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp   ref_clk srcr vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cref  ref_clk 0 30f   $ estimated logic clock input and wire
xinj  ref_clk vdd 0 vdd vdd vdd inj_p inj_n run vdd 0 injpulse
xtn   ij0 inj_p ij4 0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp   ij0 inj_n ij4 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
rij0  ij0 vrng 5k
rij4  ij4 0    5k
cij0  ij0 0 100f   $ estimated ring-node load
cij4  ij4 0 100f   $ estimated ring-node load
cwp   inj_p 0 8f   $ estimated wire across the ring
cwn   inj_n 0 8f   $ estimated wire across the ring
crun  run   0 150f $ estimated footers, stop gates and run inverters

*---- ring-node stand-ins
* Four kit inverters on vring with the estimated node load, running one
* ring period ahead of the compared edge at t0. With pol = 1 ph1 rises at
* t0 and ph5 falls, with pol = 0 the reverse. The shadow pair follows the
* ring pair by skew, so a positive skew is a late shadow edge.
vp1   p1s  0 pulse({vhi} {vlo} {t0-tper}      40p 40p {tper/2-40p} {tper})
vp5   p5s  0 pulse({vlo} {vhi} {t0-tper}      40p 40p {tper/2-40p} {tper})
vs1   s1s  0 pulse({vhi} {vlo} {t0-tper+skew} 40p 40p {tper/2-40p} {tper})
vs5   s5s  0 pulse({vlo} {vhi} {t0-tper+skew} 40p 40p {tper/2-40p} {tper})
rp1   p1s  p1r 50
rp5   p5s  p5r 50
rs1   s1s  s1r 50
rs5   s5s  s5r 50
xnp1  ph1  p1r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xpp1  ph1  p1r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xnp5  ph5  p5r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xpp5  ph5  p5r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xns1  sh1  s1r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xps1  sh1  s1r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
xns5  sh5  s5r 0    0    sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
xps5  sh5  s5r vrng vrng sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58
cph1  ph1 0 100f   $ estimated ring-node load
cph5  ph5 0 100f   $ estimated ring-node load
csh1  sh1 0 100f   $ estimated ring-node load
csh5  sh5 0 100f   $ estimated ring-node load
cwh1  sh1 0 3f     $ estimated wire to the detector
cwh5  sh5 0 3f     $ estimated wire to the detector
cwr1  ph1 0 3f     $ estimated wire to the buffer
cwr5  ph5 0 3f     $ estimated wire to the buffer

*---- ring buffers
xb1   ph1 out1 tap1 vdd 0 outbuf
xb5   ph5 out5 tap5 vdd 0 outbuf
clo1  out1 0 120f   $ estimated lane load
clo5  out5 0 120f   $ estimated lane load
cwt1  tap1 0 4f     $ estimated tap wire
cwt5  tap5 0 4f     $ estimated tap wire

*---- device under test
xdut  sh1 sh5 tap1 tap5 inj_p samp_clk early_a late_a early_b late_b level vdet 0 detector
cea   early_a 0 10f   $ estimated logic input and wire
cla   late_a  0 10f
ceb   early_b 0 10f
clb   late_b  0 10f
clv   level   0 10f

.csparam vsup  = {vdd}
.csparam vrm   = {vring/2}
.csparam tp    = {tper}
.control
set num_threads=1
option method=trap
let vh = vsup/2
set vh = $&vh
set vm = $&vrm
set tp = $&tp
set nfail = 0
set nskew = 0

*---- placement
* The compared crossing of ph1 is placed one stage (an eighth of a ring
* period) after the pulse center, where the injected ph0 crossing sits.
* The first run measures the center and the stand-in delay.
tran 2p 4n 0
let tpr = -1
let tpf = -1
let tnd = -1
meas tran tpr when v(inj_p)=$vh rise=1
meas tran tpf when v(inj_p)=$vh fall=1
meas tran tnd when v(ph1)=$vm rise=1 td=2.4n
let bad = (tpr lt 0) or (tpf lt 0) or (tnd lt 0)
if bad
  echo "detector bench: placement run failed"
  quit 1
end
let tc = (tpr + tpf)/2
let t0 = tc + $tp/8 - (tnd - 2.6e-9)
let tdw = tc - 50e-12
let tstop = tc + 1.4e-9
set tc = $&tc
set t0 = $&t0
set tdw = $&tdw
set tstop = $&tstop
alterparam t0 = $t0

foreach pol 1 0
  alterparam pol = $pol
  if $pol = 1
    set edge = rise
  else
    set edge = fall
  end

  *---- decisions at known lags
  * samp_clk fires on the first tap1 edge after the pulse, and level tells
  * its direction, so level high selects arbiter A and low arbiter B. That
  * arbiter must grant late for a late shadow and early for an early one,
  * and the other must hold no grant. The firing edge is the last tap1
  * crossing before samp_clk, found within half a ring period, because
  * the grants hold no longer than that.
  foreach s -50 -10 0 10 50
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
    let tsc = -1
    meas tran tsc when v(samp_clk)=$vh rise=1 td=$tdw
    if tsc lt 0
      set nfail = 1
      echo "detector bench: no samp_clk at $edge, skew $s ps"
      continue
    end
    let tsw = tsc - $tp/2
    let tx = -1
    let tr = -1
    meas tran tx when v(tap1)=$vh cross=1 td=$&tsw
    meas tran tr when v(tap1)=$vh rise=1 td=$&tsw
    let up = tr le tx
    let sampd = (tsc - tx)*1e12
    let sampc = (tsc - $tc)*1e12
    let as = abs($s)
    set name = $&as
    if $s lt 0
      set name = m{$name}
    end
    if $s gt 0
      set name = p{$name}
    end
    set name = {$edge}_shadow_{$name}
    echo "{$name}_ea_la_eb_lb_lv = $&ea $&la $&eb $&lb $&lv"
    echo "{$name}_samp_after_tap1_ps = $&sampd"
    echo "{$name}_samp_after_center_ps = $&sampc"
    if lv
      let e = ea
      let l = la
      let idle = eb or lb
    else
      let e = eb
      let l = lb
      let idle = ea or la
    end
    let bad = (tx lt 0) or (tr lt 0) or (tx ge tsc) or (lv ne up) or (e and l) or idle
    if $s lt 0
      let bad = bad or (e eq 0)
    end
    if $s gt 0
      let bad = bad or (l eq 0)
    end
    if bad
      set nfail = 1
    end
    if ($s ne 0) and (bad eq 0)
      if lv
        if $s lt 0
          set grant = gae
        else
          set grant = gal
        end
      else
        if $s lt 0
          set grant = gbe
        else
          set grant = gbl
        end
      end
      let tg = -1
      meas tran tg when v(xdut.$grant)=$vh rise=1 td=$&tsw
      let margin = (tsc - tg)*1e12
      echo "{$name}_grant_before_samp_ps = $&margin"
      if (tg lt 0) or (tg ge tsc)
        set nfail = 1
      end
    end
    if $s = 0
      let tn = -1
      let ts = -1
      let tdn = $t0 - $tp/4
      meas tran tn when v(ph1)=$vm cross=1 td=$&tdn
      meas tran ts when v(sh1)=$vm cross=1 td=$&tdn
      let nskew = ts - tn
      set nskew = $&nskew
    end
  end

  *---- offset and dead zone
  * Two searches on the source skew, each arbiter read as level selects it:
  * the lowest skew that captures late (goal 1) and the highest that
  * captures early (goal 0). Their gap is the dead zone, and their middle
  * plus the node skew at zero source skew is the offset.
  foreach goal 1 0
    set lo = -20e-12
    set hi = 20e-12
    repeat 10
      let mid = ($lo + $hi)/2
      set mid = $&mid
      alterparam skew = $mid
      reset
      tran 2p $tstop 0 2p
      let n = length(time) - 1
      if v(level)[n] gt $vh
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
  let nsk = $nskew*1e12
  echo "{$edge}_node_skew_at_zero_ps = $&nsk"
  echo "{$edge}_offset_ps = $&off"
  echo "{$edge}_dead_zone_ps = $&dz"
  if dz lt -0.1
    set nfail = 1
  end
end
let step = 40/1024
echo "bisection_step_ps = $&step"

if $nfail > 0
  echo "detector bench: measure or check failed"
  quit 1
end
.endc
.end
