rc_pulse wrdata example for the measurement tests
* ------------------------------------------------------------------------------
* rc_pulse.cir  source deck of rc_pulse.wrdata
* ------------------------------------------------------------------------------

vdd  vdd  0    1.8
vin  in   0    pulse(0 1.8 1n 100p 100p 1n 4n)
r1   in   out  1k
c1   out  0    0.5p
r2   vdd  0    1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 16 digits, because the default 9 round 3 us to 0.01 ps
set numdgt=15
tran 200p 4n
wrdata rc_pulse.wrdata v(out) v(in) i(vdd)
.endc
.end
