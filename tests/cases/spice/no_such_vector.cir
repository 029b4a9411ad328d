no_such_vector wrdata of a node that the circuit lacks
* ------------------------------------------------------------------------------
* no_such_vector.cir  ngspice exits 0 and writes no record
* ------------------------------------------------------------------------------

vin  in   0    pulse(0 1.8 1n 100p 100p 1n 4n)
r1   in   out  1k
c1   out  0    0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 4n
wrdata no_such_vector.wrdata v(out) v(absent)
quit
.endc
.end
