.. -----------------------------------------------------------------------------
.. ftl.rst  frequency-tracking loop design note
.. -----------------------------------------------------------------------------

=============================
Sokil frequency-tracking loop
=============================

1 Design
========

The frequency-tracking loop (FTL, ``rtl/sokil_ftl.sv``) sets the 6-bit fine code
of the ring's current DAC from the sampler's early/late decision, once per
reference cycle, so that each injection only has a small timing error to
remove (the Sokil architecture, section 2). ``samp`` high means the ring edge
came early (ring too fast), so the code goes down. Fine code up means more
current and a higher frequency. The decision of the injection at reference
edge n is launched by ``samp_clk`` about 1 ns after that edge and is taken on
edge n + 1, which sets the code for the cycle that ends at edge n + 2.

The FTL has two states.

* **Acquisition.** The code starts from ``preset_fine`` and moves one LSB a
  cycle, down if early and up if late. A sign-only loop with this two-cycle
  delay settles into a limit cycle of three to four codes peak to peak around
  the target, with a period of 6 to 10 cycles. Acquisition ends
  at the ``REVERSALS``-th sign change of the decision after the preset load.
  The first decision after the load is not counted.
* **Tracking.** A fractional integrator ``acc`` of 6 + ``FRAC_BITS`` bits
  moves by one fractional LSB a decision (a gain of 2^-FRAC_BITS fine LSB).
  Its fraction drives a first-order sigma-delta at the reference rate, so the
  code is the integer part plus the modulator's carry. At the hand-over the
  integrator is loaded with the midpoint of the last two turning codes of the
  acquisition limit cycle and the modulator error with half scale.

The code saturates at 0 and 63. The integrator stops at exactly 63 with a zero
fraction, so the carry never exceeds the top rail. ``rail`` is registered each
enabled cycle and is high when the code sits at a rail and the decision
pushes it further out, in either state. The band logic uses it to step the
band during acquisition, and the lock detector to see a code held at a rail.

In steady tracking the modulated code never moves by more than one step a
cycle, because the integer part can only rise as the fraction wraps to zero
(which clears the carry) and only fall as the fraction wraps to its top value
(when the previous carry was zero). The output is still clamped to one step a
cycle, which acts only in the few cycles after the hand-over, where the
midpoint can lie two codes from the current one.

The exact update, for the model's bit-exact copy, is listed below in order of
priority. All right-hand sides use the values before the edge.

1. ``rst_n`` low: ``fine = RESET_FINE`` and every other register is cleared.
2. ``load`` high: ``fine = preset_fine`` and every other register is cleared.
3. ``enable`` low: every register holds.
4. Always when enabled: ``last_early = samp``, ``primed = 1``,
   ``rail = (samp and fine == 0) or (not samp and fine == 63)``.
5. Acquisition: ``fine`` steps by one toward the decision (held at a rail).
   On a sign change (``primed`` and ``samp != last_early``) ``reversals``
   counts up and ``turn_fine = fine``. If that change is the ``REVERSALS``-th,
   then instead ``tracking = 1``, ``fine`` holds,
   ``acc = (fine + turn_fine) << (FRAC_BITS - 1)`` and
   ``sd_error = 2^(FRAC_BITS - 1)``.
6. Tracking: ``acc`` moves by one toward the decision, limited to
   0 .. 63 << FRAC_BITS. With ``sum = sd_error + frac(acc)`` (taken from the
   new ``acc``), ``sd_error = sum mod 2^FRAC_BITS`` and the target is
   ``int(acc) + (sum >> FRAC_BITS)``. ``fine`` moves one step toward the
   target, or holds when it equals it.

2 Parameters and ports
======================

The FTL parameters are listed below with their defaults.

=============  =======  ========================================================
Parameter      Default  Meaning
=============  =======  ========================================================
FINE_BITS      6        width of the fine code
FRAC_BITS      4        fraction bits of the integrator, at least 2
REVERSALS      4        decision sign changes that end acquisition
RESET_FINE     32       code held in reset
=============  =======  ========================================================

The ports are listed below. Every input is synchronous to ``ref_clk`` except
``rst_n``.

============  =====  ===========================================================
Port          Dir    Function
============  =====  ===========================================================
ref_clk       in     reference clock, every register on its rising edge
rst_n         in     asynchronous reset, active low
enable        in     steps the loop, holds every register when low
samp          in     sampler decision, high when the ring edge came early
preset_fine   in     code loaded by ``load``
load          in     loads the preset and restarts acquisition
fine[5:0]     out    fine code to the DAC
tracking      out    high in tracking
rail          out    high while the code is held at 0 or 63 by the decision
============  =====  ===========================================================

``rtl/sokil_loop_ctrl.sv`` is the logic for the transistor loop run. It
holds ``load`` for ``HOLD_CYCLES`` (2) reference edges after reset, which
loads ``PRESET_FINE`` and discards the decisions taken before the first
injection, and then enables the FTL. The FTL's reset code is also
``PRESET_FINE``, so the code never passes through 32. Its ports are
``ref_clk``, ``rst_n``, ``samp``, ``fine[5:0]``, ``tracking`` and ``rail``.
Band, enables and run come straight from the bench.

Both files lint clean with ``verilator --lint-only -Wall`` and synthesise in
Yosys with ``read_slang`` to 31 flip-flops and no latches (``check -assert``
passes). The OpenROAD flow has not been run on them. In Icarus the FTL
matched a Python transcription of the update above cycle for cycle over 1925
cycles of random decisions with preset loads (rails included) and enable
gaps. That transcription is a scratch script and is not kept.

3 Bandwidth
===========

In tracking the integrator slews at most S = f_ref x 2^-FRAC_BITS LSB per
second. Of every waveform whose slope stays within S, the triangle wave has
the largest fundamental, 2 S / (pi^2 f) at frequency f. With a sinusoidal
reference frequency modulation of A LSB peak, the code's fundamental falls
to A / sqrt(2) no later than

    f_3dB = 2 sqrt(2) S / (pi^2 A) = 0.287 f_ref 2^-FRAC_BITS / A.

This bound is independent of beta and of the sampler. It gives the following
values at A = 1 LSB (the definition of model.ftl_bw_mhz).

==========  ==========  ===========  ==========
FRAC_BITS   f_ref (MHz) Bound (MHz)  Cycle model
==========  ==========  ===========  ==========
3           100         3.58         3.69
4           100         1.79         1.64
4           75          1.34         1.40
5           100         0.90         0.86
==========  ==========  ===========  ==========

The cycle model column comes from that transcription in closed loop with
the sampled loop of the Sokil architecture, section 4 (beta 0.8, 0.11% a
LSB, samp high for an early edge). It gives the first frequency of a coarse
sweep (22 points from 0.2 to 6 MHz) where the response is below -3 dB, so it
can sit one step above the bound. FRAC_BITS = 3 reproduces the 3.6 MHz of design
review R8. The default FRAC_BITS = 4 keeps the bound below the specification's
2 MHz at both reference ends, with 10% margin at 100 MHz. FRAC_BITS = 5 halves
it if the model's figure comes out closer.

4 Cosimulation hookup
=====================

``benches/cosim.py`` serves any loop deck.

* ``compile_rtl(run_dir, preset_fine, frac_bits, hold_cycles)`` writes a bench
  wrapper ``sokil_loop_cosim.sv`` into the run folder and compiles it with both
  RTL files (``iverilog -g2012 -s sokil_loop_cosim``) into
  ``run_dir/sokil_loop.vvp``, which it returns. Any output from iverilog,
  warnings included, raises ``CosimError``.
* ``netlist(vvp, vdd, ...)`` returns the netlist text. ``ref_clk``, ``rst_n``
  and ``samp`` enter through one adc_bridge (both thresholds at vdd/2, 10 ps
  delays), the d_cosim instance runs with ``simulation="ivlng"`` and a 10 ps
  output delay, and a dac_bridge (0 and vdd, 50 ps edges) drives one
  ``sky130_fd_sc_hd__buf_2`` per bit onto the analog nodes ``fine0`` to
  ``fine5``. The caller includes the kit's sc_hd SPICE library
  (``cosim.SC_HD_SPICE``) and a model header.
* ``read_trace(run_dir)`` returns the code trajectory as arrays.

The wrapper's ports are in the order ``ref_clk rst_n samp`` in and
``fine[5:0] tracking rail`` out. d_cosim maps a vector highest bit first, so
its digital output list is ``ftl_fine5_d`` down to ``ftl_fine0_d``. The
netlist names every digital node by bit and the buffers by bit, so ``fine0``
is the LSB. This was checked in a short deck in which a fixed decision ramps
the code, and the code decoded from the analog nodes equalled the logged code
at three instants.

The wrapper writes ``ftl_trace.txt`` into the run folder (the absolute path
is compiled in). It has one line per reference cycle, written at the falling
edge of ``ref_clk``, with the cycle number counted from the first rising edge
after reset, the time in ns, ``samp`` (the decision of the injection at the
start of that cycle), ``fine`` (the code in force during that cycle),
``tracking`` and ``rail``. ``read_trace`` raises on a missing file or header,
an unparsed line (an unknown ``x`` included), a gap in the cycle count or a
code out of range.

The logic only sees a reset that falls after time zero. A reset held low from
time zero is never delivered as an edge, and every output then stays unknown.
Decks must therefore drive ``rst_n`` high, low and high again within the first
nanosecond.

5 Behavioural loop
==================

The loop is closed first on behavioural blocks in ``benches/behavioural``, so
that transistor blocks can replace them one at a time. Each stand-in has the
port list of its block and the subcircuit name with a ``b_`` prefix.

``b_ring_core``
   Integrates the excess phase psi over a carrier at 8 x f_ref, so ph0 rises
   at whole cycles of f_carrier x t + psi and ph k a k/8 cycle later. The
   frequency is f0 x V(vring) / (1 + 0.04 x band). During a pulse the error
   theta against the pulse centre is pulled at -ln(1 - beta) / t_inj, so a
   140 ps pulse removes beta of it. The pulse centre's carrier phase is the
   angle of a running integral of the pull weighted by the carrier phasor.
``b_idac``
   Decodes fine0 to fine5 at vdd/2 and puts the relative frequency
   1 + 0.0011 x (code - 32) on vring through a 1 ns settling.
``b_injpulse``
   XSPICE gates: the pulse starts 150 ps after ref_clk rises and lasts
   60 ps + 20 ps x wtrim, with 20 ps edges. inj_p is active high and inj_n its
   complement. samp_clk rises 81 ps after the pulse starts, at its centre,
   with 1 ps edges.
``b_sampler``
   A d_dff on ph0 clocked by samp_clk, with 100 ps clock to output.

``loop_tb.spice`` is the deck template. The reference is a pulse source with
20 ps edges through 50 ohm into 100 fF (an estimated load), the controls are
static (band 0, wtrim 4, every enable high), and the logic is connected
through ``cosim.py``. ``run_loop.py`` sets f0 so that the ring runs at
8 x f_ref at a chosen target code, sets psi0 for the requested initial phase
error, runs ngspice with at most 3 us and 200 time steps a ring cycle, and
reads the trace and the saved psi.

The run prints these results:

* the phase error met at the first pulse, from psi;
* the cycle where tracking starts, and the lock cycle, which is the first
  cycle from which the code spans at most one LSB until the end, with at
  least 64 cycles left;
* the largest phase error at the pulse centre over the last 32 cycles, from
  psi (the free-running error before the injection, not the TE figure of the
  loop bench);
* decisions that disagree with the sign of that error where it exceeds 2 ps;
* the largest offset between the pulse centres and the ring's own estimate;
* the CPU seconds of ngspice.

It fails on any missing lock, a dither over more than one LSB, a settled
error above 25 ps, a wrong decision, a centre offset above 2 ps, or any
ngspice or parser error.

6 Results
=========

The two runs below were made with these commands from the project root.

::

   python3 benches/behavioural/run_loop.py build/ftl/run100 --fref-mhz 100 \
       --target 35.4 --preset 31 --phase-deg 60 --cycles 300
   python3 benches/behavioural/run_loop.py build/ftl/run75 --fref-mhz 75 \
       --target 28.6 --preset 33 --phase-deg -60 --cycles 225

Both runs use beta 0.8, 0.11% a LSB, wtrim 4 (140 ps pulses), band 0 and
200 time steps a ring cycle, at the tt_25C_1v80 header (which only the
standard-cell buffers use). Their results are listed below. Cycles are
counted from the first reference edge after reset, and the FTL takes its
first step on cycle 3.

==========================  ===========================  ===========================
Result                      100 MHz                      75 MHz
==========================  ===========================  ===========================
Target code (ring at 8 f)   35.4                         28.6
Preset code                 31                           33
Phase error at pulse 1      +63.8 deg (early)            -56.0 deg (late)
Simulated                   3.0 us, 300 cycles           3.0 us, 225 cycles
Tracking from cycle         20                           18
Lock cycle                  21                           19
Codes after lock            35 and 36 (mean 35.50)       28 and 29 (mean 28.50)
Phase error after lock      8.8 ps peak, 5.0 ps rms      12.5 ps peak, 6.9 ps rms
Wrong decisions             0                            0
Pulse centre against ring   0.42 ps                      0.41 ps
Time points                 501338                       375874
ngspice CPU                 342 s                        252 s
==========================  ===========================  ===========================

The code trajectories start as follows. Acquisition climbs (or falls) one
code a cycle, overshoots into a limit cycle of about four codes, and after
the fourth reversal the tracking loop takes the midpoint and settles into a
dither of one LSB, mostly a period of four cycles (35 35 36 36).

* 100 MHz: 31 31 32 33 34 35 36 37 36 35 34 33 34 35 36 37 36 35 34 34 35
  35 36 36, then 35 and 36 to the end.
* 75 MHz: 33 33 32 31 30 29 28 27 28 29 30 29 28 27 28 29 30 30 29 29 28
  28 29 28, then 28 and 29 to the end.

The phase error is taken from the ring's excess phase just before each pulse,
projected to the pulse centre, so it is the error that the injection sees,
about 1 / beta times the loop's TE. More than half of the CPU goes to the six
kit buffers on the fine lines. The run folders (``build/ftl/run100`` and
``build/ftl/run75``) hold the deck, ``ftl_trace.txt``, ``trajectory.txt``,
``phase_error.txt`` and the ngspice log. The shorter runs made while the
deck was brought up are not listed.

7 Problems met
==============

Each problem below was met while this loop was brought up, with its cause and
fix.

* Acquisition never ended with the first balance rule (four sign changes
  with no run of three equal decisions between them). The two-cycle loop
  delay gives runs of three to five equal decisions around the target. The
  rule now counts sign changes since the preset load, and tracking starts
  from the midpoint of the last two turns instead of the turning code, which
  lies up to two codes from the target.
* The logic outputs stayed unknown in the first cosimulation. A reset held
  low from time zero reaches Icarus without an edge. The decks now pulse
  ``rst_n`` after time zero.
* The first ring stand-in (an Adler pull on the absolute phase) froze the
  ring during the pulse instead of correcting it, because the pull toward
  phase zero was balanced against the ring's own rotation. The pull now acts
  on the error against the pulse centre.
* Holding that error with a tracked sample-and-hold of the ring phasor (3 ps
  time constant) made the run stiff: 87 ns in 10 CPU-minutes. The pulse
  centre is now found by the running phasor integral, which needs no fast
  state.
* The sampler read early whenever the samp_clk and ph0 crossings fell in
  the same time step, because both bridges report at the step's end and the
  data event then came first. The loop parked about 1 LSB low, with 17 ps of
  settled error at 100 MHz. samp_clk now has 1 ps edges, which put a time
  point on its crossing. With this and the two fixes below, no decision in
  the final runs disagrees with the phase error.
* In some cycles the pulses came up to one time step (7.5 ps at 75 MHz)
  after their nominal instant, because the adc_bridge at ref_clk reports a
  crossing at the end of the time step that holds it. With a fixed pulse
  centre in the ring this moved the parked code, and later it made the code
  step outside its one-LSB dither. The ring now finds the centre from the
  pulses themselves, and the deck carries time marks, a source whose corners
  bracket each ref_clk crossing and drive nothing, which hold the pulse
  centres within 0.2 ps.
* The ring's own centre estimate then sat 5 ps early, and seven decisions in
  40 cycles disagreed with the phase error. A dac_bridge with its output
  levels swapped (used for inj_p) switches at once instead of ramping, so the
  pull was not symmetric about the pulse centre. inj_p now comes from an
  inverter and an ordinary bridge.
* The first-pulse error came out 48 degrees for 60 requested, because the
  ring runs at code 0 until the logic leaves reset and vring settles.
  ``run_loop.py`` now allows for that drift to first order, and the run
  prints the error met.
* One 100 MHz run stopped at 2.11 us with "timestep too small" at the supply
  branch, in a version of the deck without the time marks and with the
  swapped-level bridge. Its cause was not found, and the final run did not
  repeat it.
