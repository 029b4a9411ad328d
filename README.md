# Sokil

Sokil is a multiphase receive clock IP for a SKY130 1.8 V four-lane serial transceiver. It
multiplies a 75 to 100 MHz crystal reference by eight in an injection-locked four-stage
pseudo-differential ring, and delivers eight phases at 600 to 800 MHz, 45 degrees apart, to
the phase interpolators of four receive lanes. Every ring stage carries the same injection
pair and the same taps, and only the pair of stage 0 is driven, so the eight phases see equal
loads (balanced multiphase injection, after "Ultra Low-Power Frequency Synthesizers for Duty
Cycled IoT Radios", sections 2.6.1 and 4.1). A frequency-tracking loop in the logic trims the
ring's fine current code once per reference cycle, so that each injection corrects only a
small timing error.

## 1 Block diagram

```
 ref_in ─► refrx ──ref_clk──────────────────────────────────────────► logic (rtl/)
             │                                                       ▲    ▲    │
             ▼                                              div_clk  │    │    │ band[4:0]
          injpulse ──inj_p/inj_n──► ring_core ──► outbuf x8 ──► out[7:0]   │    │ fine[5:0]
    wtrim[2:0] │  samp_clk            ▲    ▲         │ tap2 ──► div8 ──┘    │    │ enables
               └──────────► sampler ◄─┼────┼─────────┘ tap0               │    │
                              └── samp┼────┼───────────────────────────────┘    │
                        idac ─vring───┘    └── band[4:0] ◄──────────────────────┘
```

The blocks are hand-written SPICE in `cells/`, one file each, on the PDK's devices. The
analog top `cells/sokil.spice` connects them with estimated wire loads and ties the
reference receiver's enable high. The logic is SystemVerilog in `rtl/` and runs inside the
transistor loop through ngspice's d_cosim with Icarus.

## 2 Results

The table below gives the figures of the first closed loop. Every figure is from the
schematic (no block is drawn yet), names the run that made it, and is judged against the
specification's limit. The runs are kept under `runs/`.

| Figure | Limit | tt_25C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Run |
|---|---|---|---|---|---|
| Lowest band frequency, fine 0 (MHz) | at most 600 | 470.2 | 413.3 | 559.8 | ring, schematic |
| Highest band frequency, fine 63 (MHz) | at least 800 | 905.9 | 836.1 | 1016.4 | ring, schematic |
| Least adjacent band overlap (%) | at least 3 | 4.67 | 3.23 | 5.75 | ring, schematic |
| Band 16, fine 32 (MHz) | spread at most 1.6:1 | 621.7 | 555.8 | 724.4 | ring, schematic (spread 1.30:1) |
| Largest fine step at band 16 (%) | about 0.12 | 0.121 | 0.104 | 0.125 | ring, schematic |
| ring_core and idac power (mW) | about 3 | 2.54 | 2.67 | 2.62 | ring, schematic |
| Lock held, 100 MHz reference | 1 | 1 | 0 | 0 | loop, schematic |
| Timing error at injection (ps) | at most 25 | 14.6 | 62.4 | 44.0 | loop, schematic |
| Reference spur (dBc) | at most -32 | -43.2 | -32.1 | -34.1 | loop, schematic |
| Supply power, 800 MHz, lanes loaded (mW) | at most 10 | 6.32 | | | loop, schematic |
| Ring edge after the pulse center (ps) | | 19.3 | | | loop, schematic |
| Injection strength beta, fitted | at least 0.8 (plan) | 0.71 | 0.46 | 0.74 | loop, schematic |

The ring figures come from the ring bench and the loop figures from the loop bench, both in
the sign-off run of this landing (`runs/signoff` keeps its table and the figures of every
loop run, 75 MHz included). At 75 MHz the loop locked at typical with a timing error of 23.8
ps and missed at the slow and fast corners with 78.8 ps and 63.8 ps. The spur met its limit
in all six runs (-32.1 dBc at worst, slow corner). The table holds the 100 MHz loop runs.
The fast-corner loop runs hit the 40-minute limit of that run and were rerun alone with
`signoff sim` once the limit was raised to 100 minutes. Lock and timing error at the slow
and fast corners are still on the pending list. At typical, one injection removed 40% of a
60 degree early error and 19% of a 60 degree late one (`make inject`, `runs/inject`).

The loop runs the transistor deck of the whole analog top, with the logic in d_cosim, for 72
reference cycles from preset codes and a start error of about 60 degrees. The timing error is
the ring edge's error just before injection, with the injection strength (beta) fitted from
the same run and printed beside it.

## 3 Blocks

The analog blocks are listed below with their files. Each block's sizes, reasons and bench
results are in its note in `doc/notes`.

| Block     | File                   | Function                                               |
|-----------|------------------------|--------------------------------------------------------|
| refrx     | `cells/refrx.spice`    | AC-coupled self-biased inverter and squarer            |
| injpulse  | `cells/injpulse.spice` | NAND pulse generator with 3-bit width trim, samp_clk   |
| ring_core | `cells/ring_core.spice`| four pseudo-differential stages, injection gate on each, 5-bit MIM bank |
| idac      | `cells/idac.spice`     | PTAT bias with start-up and 6-bit current DAC into vring |
| sampler   | `cells/sampler.spice`  | TSPC flip-flop with static output latch                |
| div8      | `cells/div8.spice`     | three TSPC divide-by-two stages with enable            |
| outbuf    | `cells/outbuf.spice`   | ring-node inverter, lane driver and tap inverter       |

`cells/ring_core.spice` and `cells/idac.spice` are generated by `cells/write_ring.py`, which
holds their sizes. The logic that acts in the loop run is `rtl/sokil_ftl.sv` (acquisition,
then a fractional integrator with a first-order sigma-delta on the fine code) under
`rtl/sokil_loop_ctrl.sv`, which loads the preset code after reset.

Compared with the 65 nm transmitter that the design follows, a crystal replaces the acoustic
resonator, so injection is subharmonic (one pulse every eight ring cycles) and needs the
frequency-tracking loop, and the ring has four stages because a SKY130 stage delay of 156 to
208 ps is all that the output period allows.

## 4 Tools

The project needs `signoff`, the sign-off command of this design flow, together with ngspice
45, Icarus Verilog and Python 3.11. `signoff run signoff/sokil.toml` judges every row of
the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its
reason.

## 5 Commands

The closed loop at typical and 800 MHz, with its figures and the lock-transient and
tuning-curve plots in `doc/`:

    make run

The tests and the whole sign-off run, as in CI:

    make test

Further targets run the injection bench (`make inject`), the block benches at typical
(`make blocks`) and the loop on behavioural blocks as it was first closed (`make
behavioural`).
