* sokil behavioural loop with the FTL logic through d_cosim
* -----------------------------------------------------------------------------
* loop_tb.spice  behavioural loop testbench template
* -----------------------------------------------------------------------------

* run_loop.py fills the marked fields, among them the reference and the loop
* instances of the chosen mix of stand-ins and cells, and writes header.spice,
* cells.spice and cosim.spice beside the deck in its run folder.

.include header.spice
.include cells.spice

.param fref=@FREF@
.param f_carrier={8 * fref}

* -----------------------------------------------------------------------------
* Supplies, reference and reset
* -----------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

@REFERENCE@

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

@LOOP@

.include cosim.spice

.control
set num_threads=1
option method=trap
save v(xring.psi) v(inj_p) v(vring) v(xring.centre)
tran @TSTEP@ @TSTOP@ 0 @TMAX@
set wr_singlescale
set wr_vecnames
wrdata @WAVES@ v(xring.psi) v(inj_p) v(vring) v(xring.centre)
rusage all
quit
.endc

.end
