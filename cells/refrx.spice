*-------------------------------------------------------------------------------
* refrx.spice  AC-coupled self-biased reference receiver
*-------------------------------------------------------------------------------

.subckt refrx ref_in en ref_clk vdd vss

* coupling capacitor and bias feedback
xcc   ref_in   x        sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                                     $ 0.5 pF, x keeps 0.78 of a 0.8 V swing at tt
xrf   x        y        vss  sky130_fd_pr__res_high_po w=0.35 l=52                                                               $ about 50 kohm, high-pass corner near 6 MHz

* self-biased gain stage with enable
xph   vp       enb      vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58           $ header, off when disabled
xnf   vn       en       vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ footer
xn0   y        x        vn    vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.3       ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ long channel for gain and low bias current
xp0   y        x        vp    vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.3       ad=0.58   as=0.58   pd=4.58  ps=4.58           $ 2.4 times the nfet, trip near vdd/2
xny   y        enb      vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ parks y low so the next stage draws nothing

* squarer
xn1   y2       y        vss   vss  sky130_fd_pr__nfet_01v8     w=0.84 l=0.3       ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ same ratio as the gain stage, so it sits at its threshold
xp1   y2       y        vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.3       ad=0.58   as=0.58   pd=4.58  ps=4.58           $ same as xp0
xna   z        y2       k1    vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ stacked, twice minimum
xnb   k1       en       vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ same as xna
xpa   z        y2       vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ same as the nfets
xpb   z        en       vdd   vdd  sky130_fd_pr__pfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ same as xpa
xno   ref_clk  z        vss   vss  sky130_fd_pr__nfet_01v8     w=2    l=0.15      ad=0.58   as=0.58   pd=4.58  ps=4.58           $ drives injpulse and the logic clock
xpo   ref_clk  z        vdd   vdd  sky130_fd_pr__pfet_01v8     w=4    l=0.15      ad=1.16   as=1.16   pd=8.58  ps=8.58           $ twice the nfet
xne   enb      en       vss   vss  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15      ad=0.1218 as=0.1218 pd=1.42  ps=1.42           $ minimum, static
xpe   enb      en       vdd   vdd  sky130_fd_pr__pfet_01v8     w=0.84 l=0.15      ad=0.2436 as=0.2436 pd=2.26  ps=2.26           $ minimum, static

.ends refrx
