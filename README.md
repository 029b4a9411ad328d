# Sokil

Sokil is a multiphase receive clock IP for a SKY130 1.8 V four-lane serial transceiver. It
multiplies a 75 to 100 MHz crystal reference by eight in an injection-locked four-stage
pseudo-differential ring, and delivers eight phases at 600 to 800 MHz, 45 degrees apart, to the
phase interpolators of four receive lanes. Every ring stage carries the same injection pair and
the same taps, and only the pair of stage 0 is driven (balanced multiphase injection, after
"Ultra Low-Power Frequency Synthesizers for Duty Cycled IoT Radios", sections 2.6.1 and 4.1). A
frequency-tracking loop in the controller trims the ring's fine current code once per reference
cycle, so that each injection corrects only a small timing error. The node loads are not yet
equal: tap2 also drives div8, and the shadow stages load ph3 and ph7 through real inverters
while the other nodes carry dummies.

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
of CI that was run on a fresh clone of commit 40b7fcd (`runs/signoff` keeps the printout of
every bench), and the table is written from those printouts by `tools/results_table.py`. The
sign-off run of the landing itself prints its own table. Each pair gives the 100 MHz figure first
and the 75 MHz one second.

The loop bench makes its own corner fit and then one run of the whole analog top with the
controller in d_cosim. In CI that is the window run: acquisition from the fit's code, a 34-cycle
settle, a 10-cycle window that gives lock, timing error, spur and power, and two sign-test steps.
Relock from standby and the model's agreement after a 1% reference step need the full run
(`make loop-full`), which also fits the neutral point on its own phase steps, wakes twice at plus
and minus 60 degrees and ends with the 1% step. It costs 36 to 46 CPU-minutes a point, more than
CI's budget allows, so CI does not make it and those rows stay on the pending list. The full run
was made at three points (schematic, `runs/loop6/attempts.txt`), with the figures below. At ff
100 MHz it stopped at a pause with a convergence error of ngspice, whose cause is not found.

| Figure | Limit | tt_25C_1v80, 100 MHz | ss_125C_1v71, 100 MHz | ss_125C_1v71, 75 MHz |
|---|---|---|---|---|
| Timing error (ps), against the run's own neutral point | at most 25 | 7.62 | 18.25 | 1.40 |
| Neutral point (ps) | | 35.18 +- 0.37 | 29.88 +- 0.43 | 20.42 +- 0.35 |
| Beta late / early | | 0.629 / 0.677 | 0.453 / 0.521 | 0.520 / 0.558 |
| Wake errors at the first pulse (degrees) | 60 +- 10 | +59.9 / -59.9 | +62.8 / -58.5 | +59.3 / -60.8 |
| Relock, worse wake (reference cycles) | at most 20 | 12 | 12 | 9 |
| Model against transistors, fine code (%) | at most 20 | 3.86 | 11.72 | 4.11 |
| Model against transistors, timing error (%) | at most 20 | 55.1 | 75.2 | 51.2 |
| Reference spur (dBc) | at most -32 | -46.2 | -37.4 | -42.4 |
| Power, refrx / injpulse / ring and idac / outbuf x8 / detector / div8 (mW) | | 0.036 / 0.085 / 3.174 / 4.308 / 0.629 / 0.058 | 0.032 / 0.083 / 3.383 / 4.103 / 0.587 / 0.055 | 0.028 / 0.062 / 3.384 / 3.081 / 0.444 / 0.041 |
| Power in all / in standby (mW) | at most 10 (tt) | 8.29 / 3.24 | 8.24 / 3.45 | 7.04 / 3.43 |
| Run CPU time (s) | | 2745 | 2137 | 2117 |

The ring slips whole cycles after the +1% step at all three points, so the model's timing-error
trajectory misses. The late side of the injection corrects at most about 71 ps a pulse on
transistors against the step's 100 ps a cycle, and the stronger shorting pair that was tried is
not applied (`runs/inject/strength.txt`).

The figures of the rehearsal are listed below.

| Figure | Limit | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| Lowest band frequency, fine 0 (MHz) | at most 600 | 479.86 | 440.73 | 543.76 | ring |
| Highest band frequency, fine 63 (MHz) | at least 800 | 902.58 | 863.76 | 973.94 | ring |
| Least adjacent band overlap (%) | at least 3 | 4.446 | 3.335 | 5.612 | ring |
| Lock held (1 = held) | 1 | 1 / 1 | 1 / 1 | 1 / 1 | loop, transistor run |
| Timing error (ps) | at most 25 | 8.5 / 17.2 | 5.1 / 1.6 | 8.3 / 9.9 | loop, transistor run |
| Reference spur (dBc) | at most -32 | -46.5 / -49.5 | -37.8 / -42.4 | -51.5 / -53.5 | loop, transistor run |
| Supply power of the analog top (mW) | at most 10 (tt, 100 MHz) | 8.29 / 7.02 | 8.24 / 7.04 | 8.65 / 7.31 | loop, transistor run |
| Cold start, 75 MHz (us) | at most 10 | 3.99 | 4.03 | 3.61 | model |
| FTL bandwidth (MHz) | at most 2 | 1.69 / 1.25 | 1.46 / 1.20 | 1.73 / 1.30 | model |
| Detection gain k, fit |  | 1.29 / 1.28 | 1.18 / 1.19 | 1.29 / 1.33 | model (fit) |
| Detection offset d, fit (ps) |  | 0.2 / 0.1 | -4.5 / -2.5 | 2.0 / 1.6 | model (fit) |
| Model bench fit CPU time (s) |  | 447 / 594 | 425 / 533 | 440 / 567 | model |
| Loop bench fit CPU time (s) |  | 435 / 545 | 466 / 486 | 509 / 554 | loop |
| Transistor run CPU time (s) |  | 1309 / 1572 | 1069 / 1174 | 1587 / 2002 | loop |

Every point locked, and every row that the window run measures is met at all six points. CI took
48 minutes and 287 CPU-minutes on this machine (two niced loop runs of `make loop-full` ran beside
it), against the 30 minutes and 200 CPU-minutes that it is allowed (`runs/signoff/ci_summary.txt`).
The rows not met stay on the pending list with their reasons.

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
| 0x1 | STATUS   | r, w1c | 0x00 | bit 0 lock and 1 lol, as the pins, with the synchronized watchdog alarm; 2 rail (sticky); 3 cal_fail; 7:4 sequencer state |
| 0x2 | BAND     | r      | 16   | band code in force |
| 0x3 | FINE     | r      | 32   | fine code in force |
| 0x4 | WTRIM    | rw     | 4    | pulse width trim |
| 0x5 | WINDOW   | rw     | 64   | lock window in reference cycles; a value below 24 acts as 24, where W plus or minus 1 still separates a seventh or ninth harmonic |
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

It takes about 35 CPU-minutes at typical (the loop bench's own fit and its window run, then
the ring bench at that corner). Both plots are written first, and the target then exits non-zero
if either bench reported a row of that point missed or not measured. Today that is always the
case at the loop bench, whose window run does not measure relock, model_fine or model_phase
(`signoff/pending`), so the last line names the bench and its log.

The full transistor run of the loop at one point (window, neutral-point steps, two wakes and the
1% step, about 45 CPU-minutes and 50 minutes of wall time):

    make loop-full CORNER=tt_25C_1v80 FREF=100

The tests and the whole sign-off run, as in CI:

    make test

Further targets run the block decks at typical (`make blocks`), the logic bench (`make
logic`), the model bench at one corner (`make model`), the FTL bandwidth against the FM
amplitude (`make fm-sweep`) and the ring bench at the crossings of the operating range (`make
crossings`).