*-------------------------------------------------------------------------------
* idac.spice  bias reference and 6-bit current DAC into vring
*-------------------------------------------------------------------------------

.subckt idac fine0 fine1 fine2 fine3 fine4 fine5 en vring vdd vss

*---- enable
xenn     en_b   en     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xenp     en_b   en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xoffr    pr     en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ en low, everything off
xoffb    pb     en     vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xoffn    nb     en_b   vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

*---- reference
* The core runs in weak inversion, so its current is PTAT over the poly
* resistor. The rise with temperature offsets the slow, hot ring.

xm1      nb     nb     vss    vss    sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58   $ weak inversion at the core current
xm2      pr     nb     ns     vss    sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58  m=8  $ K = 8
xr       ns     vss    vss    sky130_fd_pr__res_high_po w=1 l=33  $ sets the PTAT current
xm3      pr     pr     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4
xm4      nb     pr     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4

*---- start-up
* kick stays high, pulling pr down, until the sense copy of the core
* current overcomes the long sink.

xss      sense  pr     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16
xsk1     sense  en     sk     vss    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42    $ weak sink, a few uA
xsk2     sk     en     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=8    ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xkn      kick   sense  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xkp      kick   sense  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xst      pr     kick   sten   vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xste     sten   en     vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

*---- source bias
* The core current times 40 sets pb through a diode of 136 units. The
* large current keeps pb stiff against the gate load of all the units.

xmb      pb     nb     vss    vss    sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58  m=40
xmd      pb     pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=136

*---- base source
* 510 units, so one fine LSB is 1/510 of the base current.

xbase    vring  pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=510  $ low overdrive for headroom at ss

*---- fine bits
* Each bit steers its units to vring or to the dump node, which two diodes
* hold near the ring supply, so the unit drains barely move on a step.

xdp1     dump   dump   dmid   vss    sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58   $ wide, so near threshold at 95 uA
xdp2     dmid   dmid   vss    vss    sky130_fd_pr__nfet_01v8 w=40   l=0.5  ad=11.6   as=11.6   pd=80.58  ps=80.58

xi0n     fb0    fine0  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi0p     fb0    fine0  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu0      fd0    pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58
xo0      vring  fb0    fd0    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xd0      dump   fine0  fd0    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42

xi1n     fb1    fine1  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi1p     fb1    fine1  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu1      fd1    pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=2
xo1      vring  fb1    fd1    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2
xd1      dump   fine1  fd1    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=2

xi2n     fb2    fine2  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi2p     fb2    fine2  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu2      fd2    pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=4
xo2      vring  fb2    fd2    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4
xd2      dump   fine2  fd2    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=4

xi3n     fb3    fine3  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi3p     fb3    fine3  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu3      fd3    pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=8
xo3      vring  fb3    fd3    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8
xd3      dump   fine3  fd3    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=8

xi4n     fb4    fine4  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi4p     fb4    fine4  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu4      fd4    pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=16
xo4      vring  fb4    fd4    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16
xd4      dump   fine4  fd4    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=16

xi5n     fb5    fine5  vss    vss    sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42
xi5p     fb5    fine5  vdd    vdd    sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26   ps=2.26
xu5      fd5    pb     vdd    vdd    sky130_fd_pr__pfet_01v8 w=4    l=0.5  ad=1.16   as=1.16   pd=8.58   ps=8.58   m=32
xo5      vring  fb5    fd5    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=32
xd5      dump   fine5  fd5    vdd    sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42   ps=1.42   m=32

.ends idac
