meas_failed measure of a crossing that never happens
* ------------------------------------------------------------------------------
* meas_failed.cir  ngspice exits 0 and keeps the old value
* ------------------------------------------------------------------------------

vin  in   0    pulse(0 1.8 1n 100p 100p 1n 4n)
r1   in   out  1k
c1   out  0    0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 4n
wrdata meas_failed.wrdata v(out)
let period = 0
meas tran period trig v(out) val=0.9 rise=3 targ v(out) val=0.9 rise=7
echo period = $&period
quit
.endc
.end
