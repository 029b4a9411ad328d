* -----------------------------------------------------------------------------
* b_idac.spice  behavioural fine-code DAC for loop closure
* -----------------------------------------------------------------------------

* vring carries the relative ring frequency (1 V at code 32) instead of a
* supply current, and settles with a 1 ns time constant.

.subckt b_idac fine0 fine1 fine2 fine3 fine4 fine5 en vring vdd vss
+ k_fine=1.1e-3 settle=1n

.func bit(v, s) {0.5 * (1 + tanh((v - s / 2) / 0.05))}

* code from the driven bits
bcode code vss V = bit(V(fine0,vss), V(vdd,vss)) + 2 * bit(V(fine1,vss), V(vdd,vss))
+ + 4 * bit(V(fine2,vss), V(vdd,vss)) + 8 * bit(V(fine3,vss), V(vdd,vss))
+ + 16 * bit(V(fine4,vss), V(vdd,vss)) + 32 * bit(V(fine5,vss), V(vdd,vss))

* settled output
btarget target vss V = bit(V(en,vss), V(vdd,vss)) * (1 + {k_fine} * (V(code,vss) - 32))
rsettle target vring 1k
csettle vring vss {settle / 1k}

.ends b_idac
