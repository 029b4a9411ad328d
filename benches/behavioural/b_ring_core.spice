* -----------------------------------------------------------------------------
* b_ring_core.spice  behavioural injection-locked ring
* -----------------------------------------------------------------------------

* The ring phase is phi = f_carrier * time + psi in cycles, with ph0 rising at
* whole cycles and ph k rising k/8 of a cycle later. Only the excess phase psi
* is integrated, so its node stays small and the solver tolerances keep their
* meaning.
*
* f_carrier must be exactly 8 x f_ref, so that every pulse centre falls at the
* same carrier phase. The ring finds that phase as the angle of the running
* integral of pull x exp(j 2 pi f_carrier t), which starts from one pulse's
* worth at inj_phase, and theta is then its error against the pulse centre
* (positive when early). A sample-and-hold in its place made the run stiff.
* During the pulse psi is pulled at g x pull x theta with
* g = -ln(1 - beta) / t_inj, so a pulse of width t_inj removes beta of the
* error. As in cells/ring_core, inj_p is the active-high pulse (nfet gate)
* and inj_n its complement.
*
* The frequency is f0 x (1 + kv x (V(vring) - v_nom)) / (1 + band_step x band),
* stopped with run low. The defaults read vring as the relative frequency
* that b_idac gives. Against the transistor idac, kv and v_nom come from the
* measured ring, and vring draws i_nom + g_inc x (V(vring) - v_nom) into
* c_vring, as the ring's own supply does.

.subckt b_ring_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 inj_p inj_n
+ band0 band1 band2 band3 band4 run vring vdd vss
+ f0=800e6 f_carrier=800e6 inj_phase=0 band_step=0.04 beta=0.8 t_inj=140p
+ psi0=0 steep=3 vtop=1.8 kv=1 v_nom=1 i_nom=0 g_inc=0 c_vring=1f

.func bit(v, s) {0.5 * (1 + tanh((v - s / 2) / 0.05))}
.param g_inj={-ln(1 - beta) / t_inj}

* controls
bband band vss V = bit(V(band0,vss), V(vdd,vss)) + 2 * bit(V(band1,vss), V(vdd,vss))
+ + 4 * bit(V(band2,vss), V(vdd,vss)) + 8 * bit(V(band3,vss), V(vdd,vss))
+ + 16 * bit(V(band4,vss), V(vdd,vss))
bpull pull vss V = max(0, min(1, (V(inj_p,vss) - V(inj_n,vss) + V(vdd,vss))
+ / (2 * V(vdd,vss))))
brun running vss V = bit(V(run,vss), V(vdd,vss))

* pulse centre on the carrier, integrals in ns
* The 1e15 ohm gives the operating point a DC path.
bpull_sin vss sum_sin I = V(pull,vss) * sin(2 * pi * {f_carrier} * time)
bpull_cos vss sum_cos I = V(pull,vss) * cos(2 * pi * {f_carrier} * time)
csum_sin sum_sin vss 1n
csum_cos sum_cos vss 1n
rsum_sin sum_sin vss 1e15
rsum_cos sum_cos vss 1e15
bprior_sin all_sin vss V = V(sum_sin,vss) + {1e9 * t_inj * sin(6.283185307179586 * inj_phase)}
bprior_cos all_cos vss V = V(sum_cos,vss) + {1e9 * t_inj * cos(6.283185307179586 * inj_phase)}

* half-angle form of atan2, which B sources lack
bcentre centre vss V = atan(V(all_sin,vss) / (sqrt(V(all_sin,vss) ** 2
+ + V(all_cos,vss) ** 2) + V(all_cos,vss) + 1e-12)) / pi
btheta theta vss V = V(psi,vss) + V(centre,vss) - floor(V(psi,vss) + V(centre,vss) + 0.5)

* supply load, zero against b_idac
bload vring vss I = {i_nom} + {g_inc} * (V(vring,vss) - {v_nom})
cload vring vss {c_vring}

* excess phase, rate in GHz
brate rate vss V = 1e-9 * (V(running,vss) * ({f0} * (1 + {kv} * (V(vring,vss) - {v_nom}))
+ / (1 + {band_step} * V(band,vss))
+ - {g_inj} * V(pull,vss) * V(theta,vss)) - {f_carrier})
apsi rate psi b_ring_integrator
.model b_ring_integrator int gain=1e9 out_ic={psi0}
+ out_lower_limit=-1e6 out_upper_limit=1e6 limit_range=1e-6

* phases
bph0 ph0 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss)))))
bph1 ph1 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss) - 0.125))))
bph2 ph2 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss) - 0.250))))
bph3 ph3 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss) - 0.375))))
bph4 ph4 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss) - 0.500))))
bph5 ph5 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss) - 0.625))))
bph6 ph6 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss) - 0.750))))
bph7 ph7 vss V = {vtop} * 0.5 * (1 + tanh({steep} * sin(2 * pi * ({f_carrier} * time + V(psi,vss) - 0.875))))

.ends b_ring_core
