* sokil behavioural loop with the FTL logic through d_cosim
* -----------------------------------------------------------------------------
* loop_tb.spice  behavioural loop testbench template
* -----------------------------------------------------------------------------

* run_loop.py fills the marked fields and writes header.spice, cells.spice
* and cosim.spice beside the deck in its run folder.

.include header.spice
.include cells.spice

.param fref=@FREF@
.param f0=@F0@
.param f_carrier={8 * fref}
.param psi0=@PSI0@
.param inj_phase=@INJPHASE@
.param beta=@BETA@
.param k_fine=@KFINE@

* -----------------------------------------------------------------------------
* Supplies, reference and reset
* -----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* 50 ohm source with the input load of the logic and injpulse (estimated)
vref ref_src vss PULSE(0 {vdd} 1n 20p 20p {0.5 / fref - 20p} {1 / fref})
rref ref_src ref_clk 50
cref ref_clk vss 100f

* Bench time marks around each ref_clk crossing (14.7 ps after the source edge
* starts). Their corners put time points there, so the bridges at ref_clk do
* not report a crossing up to a whole time step late. Nothing is driven.
vmark mark vss PULSE(0 {vdd} {1n + 13.5p} 1p 1p 1p {1 / fref})
rmark mark vss 1k

* The logic only sees a reset that falls after time zero.
vreset rst_n vss PWL(0 {vdd} 0.2n {vdd} 0.3n 0 0.5n 0 0.6n {vdd})

* -----------------------------------------------------------------------------
* Static controls
* -----------------------------------------------------------------------------

vband0 band0 vss 0
vband1 band1 vss 0
vband2 band2 vss 0
vband3 band3 vss 0
vband4 band4 vss 0
vrun run vss {vdd}
ven en vss {vdd}
vinj_en inj_en vss {vdd}
vwtrim0 wtrim0 vss 0
vwtrim1 wtrim1 vss 0
vwtrim2 wtrim2 vss {vdd}

* -----------------------------------------------------------------------------
* Loop
* -----------------------------------------------------------------------------

xinjpulse ref_clk inj_en wtrim0 wtrim1 wtrim2 inj_p inj_n samp_clk vdd vss b_injpulse
+ vhigh={vdd}
xring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 inj_p inj_n band0 band1 band2 band3 band4
+ run vring vdd vss b_ring_core f0={f0} f_carrier={f_carrier} beta={beta} t_inj=140p
+ inj_phase={inj_phase} psi0={psi0}
xidac fine0 fine1 fine2 fine3 fine4 fine5 en vring vdd vss b_idac k_fine={k_fine}
xsampler samp_clk ph0 samp vdd vss b_sampler vhigh={vdd}

.include cosim.spice

.control
set num_threads=1
option method=trap
save v(xring.psi) v(inj_n) v(vring) v(xring.centre)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(xring.psi) v(inj_n) v(vring) v(xring.centre)
rusage all
quit
.endc

.end
