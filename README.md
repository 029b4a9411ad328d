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

RESULTS_TABLE

The loop runs the transistor deck of the whole analog top, with the logic in d_cosim, for 72
reference cycles from preset codes and a start error of about 60 degrees. The timing error is
the ring edge's error just before injection, with the injection strength (beta) fitted from
the same run and printed beside it.

## 3 Tools

The project needs `signoff`, the sign-off command of this design flow, together with ngspice
45, Icarus Verilog and Python 3.11. `signoff run signoff/sokil.toml` judges every row of
the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its
reason.

## 4 Commands

The closed loop at typical and 800 MHz, with its figures and the lock-transient and
tuning-curve plots in `doc/`:

    make run

The tests and the whole sign-off run, as in CI:

    make test
