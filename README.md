# Sokil

Sokil is a multiphase receive clock IP for a SKY130 1.8 V four-lane serial transceiver. It
multiplies a 75 to 100 MHz crystal reference by eight in an injection-locked four-stage
pseudo-differential ring, and delivers eight phases at 600 to 800 MHz, 45 degrees apart, to
the phase interpolators of four receive lanes. Every ring stage carries the same injection
pair and the same taps, and only the pair of stage 0 is driven, so the eight phases see equal
loads (balanced multiphase injection, after "Ultra Low-Power Frequency Synthesizers for Duty
Cycled IoT Radios", sections 2.6.1 and 4.1). A frequency-tracking loop in the controller trims
the ring's fine current code once per reference cycle, so that each injection corrects only a
small timing error.

The timing error is detected without a delay tuned at one corner. Two shadow stages on the ring
supply are never injected: a copy of stage 0 driven from ph3 and ph7, and a copy of stage 1
driven from the first. Their nodes sh1 and sh5 cross where ph1 and ph5 would cross without the
pulse. Two arbiters compare the ring's tap1 and tap5 edges with the buffered sh1 and sh5 edges,
one stage after the injected one, where the nodes swing rail to rail again. The detector
captures the grants with a clock made from the first tap1 edge after each pulse, so the arbiters
get a resolution time that follows the corner. Each decision is the sign of the correction that
the pulse made, whatever the corner, the injection strength or the crossing of ph0 that the
injection holds.

## 1 Block diagram

```
 ref_in ─► refrx ──ref_clk─────────────────────────────────────────────► sokil_ctrl (rtl/)
             │                                                           ▲    ▲   │
             ▼                                                  div_clk  │    │   │ band[4:0]
          injpulse ──inj_p/inj_n──► ring_core ──► outbuf x8 ──► out[7:0] │    │   │ fine[5:0]
  wtrim[2:0] │  │ run                ▲  ▲   │ sh1/sh5  │ tap2 ──► div8 ──┘    │   │ wake, inj_en
             │  └──► idac ──vring────┘  │   ▼          │                      │   │ en_bias, en_div
             └── inj_p ─────────────────┼─► detector ◄─┘ tap1, tap5           │   │
                                        │     └ early/late a, b, level ───────┘   │
                                        └── band[4:0] ◄───────────────────────────┘
```

The blocks are hand-written SPICE in `cells/`, one file each, on the PDK's devices. The
analog top `cells/sokil.spice` connects them with estimated wire loads and ties the reference
receiver's enable high. The controller is SystemVerilog in `rtl/` and runs inside the
transistor loop through ngspice's d_cosim with Icarus.

## 2 Results

The figures below are from the schematic (no block is drawn yet). They come from the rehearsal
of CI that was run on a fresh clone of this landing's design (commit dfd3ecb, `runs/signoff`
keeps the printout of every bench). The sign-off run of the landing itself prints its own table.
Each pair gives the 100 MHz figure first and the 75 MHz one second. The core spacing comes from
runs of the core bench made after the rehearsal with its bench current raised to 1.9 mA, the
DAC's mid-range with six stages on vring (at 1.6 mA the rehearsal gave 9.43 ps at tt and 10.04 ps
at ff, and the slow ring ran too few cycles to be measured).

| Figure | Limit | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| Lowest band frequency, fine 0 (MHz) | at most 600 | 479.9 | 436.2 | 537.9 | ring, CI rehearsal |
| Highest band frequency, fine 63 (MHz) | at least 800 | 903.1 | 855.6 | 963.8 | ring, CI rehearsal |
| Least adjacent band overlap (%) | at least 3 | 4.44 | 3.36 | 5.59 | ring, CI rehearsal |
| Mean fine LSB at band 16 (%) | about 0.1 | 0.107 | 0.094 | 0.115 | ring, CI rehearsal |
| Ring core and idac power, band 16 (mW) | about 3 | 3.17 | 3.33 | 3.19 | ring, CI rehearsal |
| Free-running spacing of the core (ps) | at most 8 | 7.69 | 7.85 | 7.99 | core, signoff sim while designing |
| Reference spur, 100 / 75 MHz (dBc) | at most -32 | -45.25 / -44.63 | -35.17 / -42.19 | -48.94 / -46.60 | loop, CI rehearsal |
| Timing error, 100 / 75 MHz (ps) | at most 25 | 24.8 / 20.0 | 44.1 / 15.1 | 14.8 / 16.4 | loop, CI rehearsal |
| Lock held over the window, 100 / 75 MHz | 1 | 1 / 1 | 0 / 1 | 1 / 1 | loop, CI rehearsal |
| Injection strength beta, 100 / 75 MHz | at least 0.45 (plan) | 0.65 / 0.64 | 0.52 / 0.52 | 0.71 / 0.69 | loop, CI rehearsal |
| Supply power, 800 MHz (mW) | at most 10 | 8.20 |  |  | loop, CI rehearsal |
| Loop run CPU time, 100 / 75 MHz (s) | 900 (plan) | 3296 / 3421 | 3256 / 3180 | 3549 / 3831 | loop, CI rehearsal |
| Cold start, 75 MHz (us) | at most 10 | 4.03 | 5.89 | 3.84 | model, CI rehearsal |
| FTL bandwidth, 100 / 75 MHz (MHz) | at most 2 | 1.63 / 1.31 | 1.57 / 1.30 | 1.64 / 1.27 | model, CI rehearsal |
| Model bench CPU time, 100 / 75 MHz (s) |  | 1340 / 1543 | 1083 / 1171 | 1262 / 1712 | model, CI rehearsal |
| Logic bench: tests, failures, unknown after reset, lint | 6, 0, 0, 0 | 22, 0, 0, 0 | | | logic, CI rehearsal |

The loop locks at five of the six points. At typical and 100 MHz the worst timing error of the
judged window was 24.8 ps against 25, because the fit's preset lands about three LSB above the
injected lock code and the error settles only 37 cycles after the start step
(`runs/loop2/attempts.txt`, a8 and a9). At the slow corner and 100 MHz the error settled only 62
cycles after the step, and the window's worst was 44.1 ps. A loop run takes 3200 to 3800 CPU-s
and the whole CI took 76 minutes and 502 CPU-minutes on this machine, against the 30 minutes and
200 CPU-minutes that CI is allowed. Lock and the timing error at every point, relock, the model
comparison and the jitter estimate stay on the pending list with their reasons. The ring bench
at the crossings of the operating range misses the range at three of its four points
(`runs/crossings`, with the first shadow design).

## 3 Blocks

The analog blocks are listed below with their files. Each block's sizes, reasons and bench
results are in its note in `doc/notes`.

| Block     | File                    | Function                                                        |
|-----------|-------------------------|-----------------------------------------------------------------|
| refrx     | `cells/refrx.spice`     | AC-coupled self-biased inverter and squarer                     |
| injpulse  | `cells/injpulse.spice`  | NAND pulse generator with 3-bit width trim, ring release latch  |
| ring_core | `cells/ring_core.spice` | four pseudo-differential stages, injection gate on each, shadows of stages 0 and 1, 5-bit MIM bank |
| idac      | `cells/idac.spice`      | filtered bias, 6-bit current DAC with thermometer top bits, standby load |
| detector  | `cells/detector.spice`  | shadow buffers, two arbiters, capture clock from tap1, five TSPC samplers |
| sampler   | `cells/sampler.spice`   | TSPC flip-flop with static output latch                         |
| div8      | `cells/div8.spice`      | three TSPC divide-by-two stages with enable                     |
| outbuf    | `cells/outbuf.spice`    | ring-node inverter, lane driver and tap inverter                |

The controller `sokil_ctrl` holds the start-up sequencer, the band search, the FTL, lock and
loss-of-lock detection with a div_clk watchdog, standby, and an APB register block. Its
sequence, decision rules and timing are in `doc/notes/ftl.rst`.

### 3.1 Registers

The APB port is clocked by ref_clk and has no wait states. The registers are listed below.

| Address | Name     | Access | Reset | Function |
|---------|----------|--------|-------|----------|
| 0x0 | CTRL     | rw     | 0x01 | bit 0 enable; 1 standby request (ORed with the pin); 2 preset (TBAND and TFINE, no band search); 3 track (with preset, start in tracking); 4 force (codes follow TBAND and TFINE); 7 restart (reads 0) |
| 0x1 | STATUS   | r, w1c | 0x00 | bit 0 lock; 1 lol; 2 rail (sticky); 3 cal_fail; 7:4 sequencer state |
| 0x2 | BAND     | r      | 16   | band code in force |
| 0x3 | FINE     | r      | 32   | fine code in force |
| 0x4 | WTRIM    | rw     | 4    | pulse width trim |
| 0x5 | WINDOW   | rw     | 64   | lock window in reference cycles (at least 8) |
| 0x6 | BIASWAIT | rw     | 16   | ring released BIASWAIT + 1 cycles after en_bias |
| 0x7 | FSCALE   | rw     | 13   | fine LSBs per edge of the 128-cycle long count, in quarter LSBs |
| 0x8 | TBAND    | rw     | 16   | band for preset and force |
| 0x9 | TFINE    | rw     | 32   | fine code for preset and force |
| 0xA | COUNT    | r      | 0    | div_clk count of the last lock window (255 above) |

## 4 Tools

The project needs `signoff`, the sign-off command of this design flow, together with ngspice
45, Icarus Verilog, Verilator, Yosys and Python 3.11 with NumPy, SciPy, matplotlib, pytest and
cocotb (2.x). `signoff run signoff/sokil.toml` judges every row of the specification, and
`signoff run signoff/ring_core.toml` the drawn ring core. The last line of a run is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending` with its reason.

## 5 Commands

The closed loop at one corner and reference, with the tuning curves and the lock-transient
plot in `doc/`:

    make run CORNER=tt_25C_1v80 FREF=100

The tests and the whole sign-off run, as in CI:

    make test

Further targets run the block decks at typical (`make
blocks`), the logic bench (`make logic`), the model bench at one corner (`make model`), the
FTL bandwidth against the FM amplitude (`make fm-sweep`) and the ring bench at the crossings
of the operating range (`make crossings`).
