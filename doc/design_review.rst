Sokil design review
===================

1 Findings on the plan
----------------------

The plan was read for faults before design work started. Each finding below gives
its failing case, its severity, the fix carried into the design (or the reason for
none) and the bench, test or pending item that covers it. The findings R1 to R10
come from the first reading; C1 to C6 come from a second reading, where nothing was
simulated by the readers.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Equal capacitance per band code gives steps x/(1 + b x), so a 2.8:1 span makes
       5.8% steps at band 0 that the fine range cannot overlap.
     - High
     - Fine LSB of at most 0.12% gives a 7.5% fine range, the largest band step is
       held at 4.4%, and the ring is current-fed from a res_high_po reference to hold
       the corner spread at fixed codes.
     - ``ring`` bench at all three corners, printing every adjacent overlap
       (rows range_low, range_high, band_overlap)
   * - R2
     - A 2 x 2 um MIM of 9 fF sets a 210 fF node and over 6 mW of ring power.
     - High
     - Units below the MIM minimum are series strings of minimum MIMs, and power is
       counted at the band that typical uses.
     - ``loop`` at typical (row power), ``ring`` at the slow corner (band_overlap)
   * - R3
     - The band search can stop up to 4.6% from the target, beyond the fine range.
     - High
     - Finer last steps, the nearer of the last two bands, a fine preset from the
       count error, and a band step when the fine code rails during acquisition.
     - ``model`` row coldstart with the target swept over one band step at
       every corner; ``logic`` cases ``band_search_sweep`` and
       ``cold_start_sweep``
   * - R4
     - The sampler data passes two inverters that samp_clk does not, so the FTL parks
       the edge about 100 ps early.
     - High
     - The sampler reads tap0, and samp_clk passes a replica of the ring-node and tap
       inverters.
     - ``loop`` prints ``edge_offset_ps`` beside ``te_ps`` (19 ps and 15 ps at
       typical and 100 MHz). The sampler still sees the injected edge, so its
       alignment error reaches the timing error amplified by 1/(1 - beta)
       (``doc/failures.rst``, section 3)
   * - R5
     - A sign-only FTL toggles the code into a 20 ps square wave at 6 MHz.
     - High
     - Tracking uses a fractional integrator and a first-order sigma-delta, one code
       step a cycle at most.
     - ``rtl/sokil_ftl.sv`` in the ``loop`` run; the jitter row stays pending
   * - R6
     - Relock counted from the first injection drops about four cycles, and a released
       ring does not start at 60 degrees.
     - High
     - Count from the standby pin; the bench steps the reference by T_out/6 at wake.
     - ``loop`` relock from the standby pin with the wake error at plus and
       minus 60 degrees on transistors (row relock, on the pending list until
       a whole sign-off run meets it); ``tests/test_loop_rows.py``
   * - R7
     - The injected pair absorbs the TE, so spacing depends on the bench's fine code.
     - Medium
     - ring_phases parks the fine code at the least TE per sample.
     - Not built: the ``ring_phases`` bench comes with the drawn core (row
       spacing on the pending list)
   * - R8
     - The FTL's -3 dB point falls as the FM test amplitude grows.
     - Medium
     - The bandwidth is taken at one fine LSB peak.
     - ``model`` row ftl_bandwidth at one LSB peak; ``make fm-sweep`` from 0.5
       to 4 LSB (``runs/model/gear.txt``)
   * - R9
     - An exact divider count across the asynchronous crossing reads W - 1, W or W + 1.
     - High
     - Lock accepts W plus or minus 1; loss of lock needs two bad windows.
     - ``logic`` cases ``lock_needs_balance`` and the synchronizer sweep of
       ``tests/logic/sync_cases.py``; ``harmonic_ninth`` and ``harmonic_seventh``
   * - R10
     - A lost reference leaves lock asserted.
     - High
     - A div_clk watchdog clears lock after four div_clk cycles without ref_clk.
     - ``logic`` cases ``reference_loss`` and ``reference_loss_in_search``
   * - C1
     - refrx enable driven from logic clocked by ref_clk never starts.
     - High
     - refrx en is tied high in the analog top, never driven by logic.
     - ``cells/sokil.spice``; ``loop`` prints ``ref_clk_first_ns``, the first
       ref_clk edge with the logic held in reset (11.6 ns, against a reset
       release at 13.5 ns, at typical and 100 MHz)
   * - C2
     - A pair that pulls ph0 to a rail corrects a late ring only.
     - High
     - The injection pair is a transmission gate shorting ph0 to ph4 for the pulse,
       and a separate stop pair on every stage stops the ring. At typical one
       pulse removed 40% of a 60 degree early error and 19% of a 60 degree late
       one (``make inject``, schematic), against about 70% near lock, so both
       signs are corrected but weakly at 60 degrees. A ring more than about 60
       degrees late can settle on the falling crossing (``doc/failures.rst``).
     - ``inject`` bench (``runs/inject``); relock at both signs is pending with
       the row relock
   * - C3
     - Drift over temperature rails the fine code with no path back to acquisition.
     - High
     - The FTL reports a rail; the sequencer must restart acquisition from it.
     - ``logic`` cases ``acquisition_rail_band_step`` and ``railed_code``; the
       drift sweep of the model is the pending item relock_sweep
   * - C4
     - The TE row measured the correction beta e, not the error e.
     - High
     - ``loop.te_ps`` is the ring edge's error just before injection, with beta fitted
       from the same run and printed beside it (0.71 at typical, 0.46 to 0.56
       at the slow corner). The budget's sampler term must be divided by
       1 - beta, not multiplied by beta, because the sampler sees the injected
       edge.
     - ``loop`` (row te), ``tests/test_measure.py``
   * - C5
     - Lock stays high through standby, and lol fires after a long one.
     - Medium
     - Lock clears on entry to standby, and a fresh window starts after wake.
     - ``logic`` cases ``standby_short``, ``standby_long`` and
       ``standby_every_state``
   * - C6
     - The wake phase depends on an uncontrolled run delay, not the bench's 60 degrees.
     - High
     - The ring's release must be timed from the injection path.
     - ``loop`` wakes on transistors, each failing the bench outside 60 plus or
       minus 10 degrees at the first pulse (row relock)

2 Findings on the first loop
----------------------------

The landed first loop was read for faults as a whole (cells, benches, logic,
measurement code, sign-off configuration and recorded runs). The table keeps
each finding with the fix carried into the second loop and what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - L1
     - The sampler read the injected edge through a delay set at typical, so the
       timing error was 44 to 79 ps at the slow and fast corners.
     - High
     - A never-injected shadow of stage 0 and two arbiters give the sign of the
       correction itself (section 3 of this note and ``doc/architecture.rst``).
     - ``loop`` at three corners and both ends (rows lock, te); ``model`` over
       beta 0.3 to 0.8 and offsets
   * - L2
     - Injection can hold the falling crossing of ph0, and the decision was then
       inverted.
     - High
     - Arbiters on both tap0 and tap4, a level sample of tap0 choosing between
       them in the logic; no decision is inverted.
     - ``model`` from every start phase in 10 degree steps; ``logic`` bench
   * - L3
     - The stopped ring fought its current source, and the wake phase drifted.
     - High
     - A holding load takes the ring current in standby, and the first
       injection pulse after wake releases the ring.
     - ``loop`` relock at both signs (row relock)
   * - L4
     - The loop bench accepted a run that stopped early.
     - High
     - One ngspice runner for every bench (``benches/spice.py``) with the full
       set of failure patterns, a tstop check and a trace count;
       SIGNOFF_FREF_MHZ required.
     - ``tests/test_spice.py`` (canned logs and records)
   * - L5
     - beta and the neutral point were fitted through acquisition.
     - Medium
     - Fitted on settled cycles only.
     - ``tests/test_measure.py`` (unequal beta for early and late errors)
   * - L6
     - The spur row left the pending list on runs outside one sign-off run.
     - Medium
     - A row leaves the list only after one whole sign-off run; margins are
       printed with the figures.
     - ``runs/signoff``
   * - L7
     - The DAC parked on its binary carry and lacked headroom at the slow corner.
     - Medium
     - Thermometer-coded top bits, units sized for matching, headroom for the
       extracted ring.
     - ``ring`` bench (carry steps and DNL, monotonic check)
   * - L8
     - The unfiltered bias may set the jitter.
     - Medium
     - RC filter on the source bias with a start-up bypass.
     - Row jitter (pending)
   * - L9
     - Buffer mismatch may break the spacing row.
     - Medium
     - Carried by the layout work (first stage for matching, vring decap, equal
       tap loads).
     - Row spacing (pending)
   * - L10
     - Loop runs of 26 to 43 CPU-minutes put CI at about 51 minutes.
     - High
     - Fewer bank devices, presets from the run's own fit, start near the
       settled code; the two-run fallback where a corner still exceeds 30
       minutes.
     - CPU time printed by every bench (``runs/signoff``)
   * - L11
     - Documented figures did not all trace to a kept run.
     - Medium
     - README figures only from ``runs/signoff``; plots name their run.
     - ``runs/signoff``
   * - L12
     - ring_core and idac were written by a script.
     - Low
     - Hand-written, with the stage and the bank slice as subcircuits.
     - ``cells/ring_core.spice``, ``cells/idac.spice``
   * - L13
     - The ring bench loaded its taps with a stand-in.
     - Medium
     - Real sampler, detector and div8 loads, injpulse driving the injection
       lines with injection disabled.
     - ``ring`` bench
   * - L14
     - The lowest band missed 600 MHz at ff, 125 C, 1.71 V.
     - High
     - Bias temperature slope set over the crossings.
     - ``ring`` bench at the crossings (``runs/crossings``)

3 Findings on the detection plan
--------------------------------

The plan of the second loop (``doc/architecture.rst``) was read for faults
before it was built, by arithmetic and small model scripts, with no circuit
simulation. Each finding below is kept with the change made to the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - D1
     - The shadow nodes lacked the next stage's gate load and the shadow taps
       the sampler load, so the shadow ran fast by more than the 2.6% of a
       stage that a 25 ps error allows at beta 0.3.
     - High
     - Both shadow nodes carry the next-stage and dummy gate loads of a ring
       node, and the shadow taps the same sampler and arbiter loads as tap0
       and tap4. A trimmable shadow capacitor was not added.
     - ``loop`` (row te); detector offset from ``benches/blocks/detector.sp``
   * - D2
     - A 1% reference step at beta 0.3 holds the error at 0.27 T, past a
       quarter period, so the ring slips to the other crossing.
     - High
     - Pulse width trim keeps beta at 0.45 or more at every corner.
     - ``loop`` model comparison after the 1% step (rows model_fine,
       model_phase); ``inject``
   * - D3
     - A fixed samp_clk delay closes the capture window for late edges at the
       fast corner.
     - Medium
     - samp_clk about a quarter of an 800 MHz period after the pulse centre; an
       unresolved or stale capture counts as no decision. Clocking the capture
       from tap2 or tap6 was not taken, because the level sample then cannot
       tell the two crossings apart.
     - ``model`` start phases; ``loop`` relock
   * - D4
     - An arbiter that has not resolved was read as one side.
     - Medium
     - Both grants of both arbiters are captured; neither means hold.
     - ``logic`` bench; detector dead zone from ``benches/blocks/detector.sp``
   * - D5
     - The model could not slip, so cold start judged on it hid D2 and D3.
     - High
     - The model's correction is fitted against the error, saturates and
       wraps, and a late edge outside the window gives the offset's sign.
     - ``tests/test_model.py``
   * - D6
     - Cold start at the fast corner needed windows of 320 cycles.
     - Medium
     - Windows of 8, 8, 16, 32 and 64 cycles for the band bits and one
       256-cycle count for the fine preset.
     - ``model`` (row coldstart, target swept over one band step)
   * - D7
     - The reference step at wake rode on the pulse that releases the ring, so
       the test carried no phase error.
     - Medium
     - The step is applied from the second reference edge after the release,
       and the first error sample is checked against 60 degrees.
     - ``loop`` prints ``relock_initial_deg`` for each sign
   * - D8
     - The loop run's length was not costed.
     - Medium
     - The cost of one reference cycle is measured first, and the two-run
       fallback is built for a corner over 30 minutes.
     - CPU time printed by ``loop``


4 Findings on stage-1 detection
-------------------------------

The change of section 1 of the plan (the comparison moved from stage 0 to a
second shadow stage copying stage 1) was read for faults before it was
built, from the specification and the plan only, by arithmetic with no
circuit simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - E1
     - samp_clk is timed from ref_clk, so after a -1% reference step at the
       slow corner and 100 MHz the ring sits about 220 ps early and tap1 has
       fallen before samp_clk; the FTL then gets no decisions.
     - High
     - samp_clk is made from the ring's tap1 edge after each pulse (see the
       findings of section 5). The model bench then showed the ref_clk-timed samp_clk to fail at
       typical as well.
     - Injected runs at typical and slow with fixed codes
       (``runs/detector``); ``loop`` 1% step (rows model_fine, model_phase,
       not built yet)
   * - E2
     - The 0.0 ps neutral point was measured on differential stage-1
       crossings at typical, not at the arbiter inputs that decide.
     - High
     - The arbiters' balance is measured with the injected ring at every
       corner and both ends.
     - ``model`` (decisions against the injected error, offset_ring);
       ``loop`` (row te)
   * - E3
     - The plan's share of the extra current was wrong: two shadow stages on
       four ring stages are a half more, not a third.
     - Medium
     - Text mended. Against the five-stage design the second shadow adds a
       fifth, and every DAC unit is a fifth wider at the same bias.
     - ``ring`` (rows range_low, range_high, band_overlap); ``loop`` (row
       power)
   * - E4
     - With two shadow stages the mismatch of the shadow path doubles, and no
       offset budget is given (25 ps at beta 0.45 allows a sigma of about
       5 ps).
     - Medium
     - Open. A fixed-seed mismatch run of the injected detector comes with
       the drawn core and its spacing bench.
     - Not run yet (pending with spacing)
   * - E5
     - sh0 and sh4 lost the ring-node buffer load, and shtap1 and shtap5
       had no level-sampler dummy.
     - Medium
     - Dummy outbuf inverter gates on sh0 and sh4, sampler dummies on shtap1,
       shtap5 and tap5.
     - ``model`` tuning runs (shadow skew printed)
   * - E6
     - The plan named three samplers, too few for both grants of both
       arbiters and the level.
     - Medium
     - Text mended: five samplers were already built.
     - ``model`` detector sweep (both grants low when unresolved)
   * - E7
     - A timing error read against the shadow would hide the shadow's own
       offset.
     - Medium
     - The loop bench measures e from the ring alone, extrapolating ph0's
       free-running crossings to the pulse centre.
     - ``tests/test_measure.py``; ``loop`` (row te)
   * - E8
     - At the fast corner and 75 MHz the later samp_clk leaves only 6 to
       32 ps for the arbiter to resolve.
     - Low
     - Removed with E1: the capture follows the ring's own edge through a
       fixed gate chain.
     - ``model`` (samp delay at each corner)


5 Findings on the ring-timed capture
------------------------------------

The capture clock made from tap1 and the separate arbiter inputs were
written into the cells in answer to E1 and to a model bench run that showed
the arbiters' shared tap gates moving each other's edges. The plan with this
change was then read for faults, from the specification and the plan only,
by arithmetic with no circuit simulation; the cells were not committed
before the findings below were taken in.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - F1
     - The latch is armed by the pulse delayed by eight inverters. With the
       ring early by much of a quarter period the stage-1 edge comes before
       the arm, samp_clk fires on the opposite edge half a period later and
       the logic reads the other crossing.
     - High
     - Open. At typical and at the slow corner in lock the arm precedes the
       firing edge by about 190 and 200 ps, so errors up to about 350 ps
       early are captured; larger ones, and a 60 degree step at wake, are
       not checked.
     - Injected runs with fixed codes (``runs/detector``); ``loop`` relock
       (row relock, not built yet)
   * - F2
     - The shadow taps must carry exactly the detector loads of tap1 and
       tap5, or the loads set an offset.
     - High
     - Both shadow taps carry a minimum and a wide inverter and a capture
       inverter gate, as tap1 and tap5 do.
     - ``model`` (offsets A and B); ``loop`` (row te)
   * - F3
     - The level sampler read tap1 about 100 ps before its next edge at the
       slow corner.
     - Medium
     - The level is read from the capture chain, two gates after the
       firing edge, so it holds through the capture.
     - Injected runs at slow (samp_clk 403 ps after the tap1 edge, 316 ps
       before the next)
   * - F4
     - A cycle with no samp_clk (ring stopped, standby, wake) leaves the
       previous decision in the samplers, and the arm latch has no reset.
     - Medium
     - Open. The logic holds the code in standby; the first cycle after a
       wake may reuse a stale decision.
     - ``loop`` relock (not built yet)
   * - F5
     - The reset kick through each arbiter's own input inverter was not
       measured.
     - Low
     - Open.
     - ``model`` sweep with repeated lags
   * - F6
     - The logic's timing text still gave the ref_clk-timed samp_clk.
     - Low
     - Text mended (samp_clk about 2 ns after the ref_clk edge, more than
       6.5 ns of margin).
     - ``logic``, and the flow's constraints when built

6 Findings on the loop bench's two-run fallback
-----------------------------------------------

The plan for the loop bench's two runs (a settling run with a behavioural
ring beside the controller, and a short run of the whole transistor top)
and for the fit shared between the model and loop benches was read for
faults from the specification and the plan only, before it was built. The
findings and what was done with each follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - G1
     - The model comparison after the 1% step is partly circular: the
       settling run's ring uses the tuning and the correction of the same
       fit as the model, so a fault in the ring or the injection that the
       fit picks up moves both alike. The fine code moves about 3 LSB in
       64 cycles, so a dither of one LSB is a large share of it.
     - High
     - Kept as the figure that the specification's fallback allows, named
       for its run. What it still tests is the detector, pulse generator,
       receiver and buffers on transistors and the controller RTL, against
       the model's detector and FTL. The fine trajectory is compared as the
       integrator's code with its fraction, which the sigma-delta dither
       does not move. A comparison on transistors alone over the first
       cycles after a step is not built; this stays open.
     - ``loop`` model_phase_err_pct, model_fine_err_pct (settling run)
   * - G2
     - A reference step made before the ring's release moves the releasing
       pulse and the ring together, so relock starts from the release's
       own offset, not from 60 degrees.
     - High
     - The step is made at the first reference peak after the releasing
       pulse (5.1 cycles after the standby pin falls), and
       relock_initial_deg is read at the next pulse. The ring's release
       delay is measured on transistors by the fit. The release transient
       of the bias is handled in the DAC (section 12 of the design failures).
     - ``loop`` relock0/1_initial_deg, relock_cycles (settling run)
   * - G3
     - A decision near the balance point (e within the offset and dead
       zone over beta) has either sign in a healthy loop, so a sign check
       with a fixed 5 ps bound fails a good circuit.
     - High
     - The transistor run judges a decision only where the error exceeds
       (offset + dead zone) / beta of the corner's fit plus 3 ps, and
       reads the error against the fitted neutral point.
     - ``loop`` tran_sign_ok, tran_sign_judged; unit tests of the judgement
   * - G4
     - Twelve runs at the 15 CPU-minute cap fill the 200 CPU-minute budget,
       the settling run's cost was not measured, and presetting the
       transistor run from the settling run chains the two.
     - High
     - The transistor run is preset from the fit, so the runs are
       independent. Both runs print their CPU and CPU a cycle. Measured
       cost is in the runs record; the budget is not met (section 6 of
       the architecture).
     - ``loop`` settle_cpu_s, tran_cpu_s; CI record in ``runs/signoff``
   * - G5
     - Through the adc_bridge and the d_cosim output delay the behavioural
       ring learns a pulse too late to move an early stage-1 edge.
     - High
     - The pull is put in at the ref_clk edge from the centre that the last
       pulse's lead predicts, applied from the first stage-0 crossing after
       the pulse starts; the pulse then corrects it and a missing pulse
       takes it back. Bridge input delay is 1 ps and is taken off; every
       edge is sent early by the output delay and half its ramp. Stage-1
       edges sent late are counted and printed.
     - Icarus check of the ring model (pulses on time, late, early and
       missing); ``loop`` settle_late_edges
   * - G6
     - Injection alone holds eight cycles a pulse, so the transistor run
       cannot catch an FTL of the wrong sign; counting between reference
       edges reads 9 and 7 after a step.
     - Medium
     - The settling run closes the controller's FTL around the transistor
       detector and would not settle with a wrong sign; the logic bench
       tests the FTL's direction. Edges are counted in windows that start
       half a ring period after each pulse centre.
     - ``loop`` settle_locked; ``logic``; tran_count_ok
   * - G7
     - A shared fit can be missing, stale, half written or from another
       netlist.
     - Medium
     - One fit per key, the key a hash of header and netlist (comment
       lines dropped), the cell and bench sources and the point's
       settings; written under a temporary name and renamed, under a file
       lock; a failed fit is stored and fails every bench that asks.
     - Unit tests of the key, the store, the lock and the failure path
   * - G8
     - The behavioural ring leaves out the DAC's settling after a code
       step (up to 15 units at a segment boundary), and drives its nodes
       from ideal sources, so a kick from the arbiters' request gates
       cannot move them.
     - Medium
     - Open. The ring bench prints the DAC's steps at every code; the
       transistor run sits at one code.
     - Not covered
   * - G9
     - A spur over a few cycles after a release or a step, and power
       without the controller, are not the rows' figures.
     - Medium
     - spur_dbc and power_mw come from a 10-cycle window of the
       transistor run after 34 cycles of acquisition from the fit's code,
       and before the steps. In the first whole run the window came 4
       cycles after a release into tracking, and at ss 100 MHz the fit's
       code five LSB from lock gave -31.8 dBc (design failures, section 16).
       Power is the analog top's; the controller draws nothing in d_cosim,
       which is said beside the figure.
     - ``loop`` tran_spur_dbc, tran_power_mw
   * - G10
     - Settling from a preset with a 20 degree error takes a few cycles,
       so lock could come from transistors directly.
     - Medium
     - Not taken. The figures that the rows read need a 32-cycle window,
       two wakes of about 28 cycles each and 64 cycles after the 1% step,
       about 150 cycles, or 33 to 70 CPU-minutes a point on transistors.
     - ``runs/loop2`` cost record

7 Findings on the detection line and the shorter transistor run
---------------------------------------------------------------

The detection line of the model (k and d of the first tap edge after a
pulse, in the model and in the settling run's shadow) and the shorter
transistor run (10-cycle window, two cycles after each step, a sixtieth of
a ring cycle as the largest step) were read for faults from the
specification and the plan only, before they were built into the benches.
The findings and what was done with each follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - H1
     - The transistor run judges a decision against the sign of e beyond
       (offset + dead zone) / beta + 3 ps, but with d the loop balances
       at (d - o) / (k beta), so near that balance a correct detector
       reads against the sign of e.
     - High
     - The bound is now (|d - o| + dead zone) / (k beta) + 3 ps, over
       both arbiters. In the CI rehearsal at ff 100 MHz the transistor
       window averaged +8.8 ps where d put the balance at +5 to +9 ps, and
       the one decision judged wrong (none at e = +11.35 ps against a bound
       of 9.7 ps) lies inside the new bound of about 14.7 ps.
     - ``tests/test_inlock.py`` (bound in both arbiter orders),
       ``runs/loop4/falling_crossing.txt``
   * - H2
     - A fixed window start can hold acquisition at a corner where the
       hand-over comes late, and its figures are then not those of
       tracking.
     - High
     - The run prints tran_track_window, 1 only when the controller is
       in tracking at every window cycle, and locked needs it. In the CI
       rehearsal of this landing ss 100 MHz handed over at cycle 29 and
       failed it, so the settle is now 34 cycles; one transistor run on
       that fit then tracked from cycle 25. The hand-over is already at
       the midpoint of the limit cycle (design failures, section 16).
     - ``tests/test_loop_rows.py``; ``loop`` tran_track_window,
       tran_track_first_cycle; ``runs/loop4/inlock_settle.txt``
   * - H3
     - k and d are undefined with one pulse near lock, or badly placed
       with two pulses close together or on one side.
     - Medium
     - The fit fails without pulses of both signs within 40 ps of shift,
       with less than 20 ps between the outer two, or with k outside 0.8
       to 2. The five pulses' errors are planned from the probe, and at
       every point of the CI rehearsal two or three of them fell within
       40 ps of shift, of both signs.
     - ``tests/test_detection.py``; ``model`` fit_detect_gain,
       fit_detect_offset_ps
   * - H4
     - The plan's loop-bench section still said that the shadow shows the
       unmoved edge, against the model section's k g - d.
     - Medium
     - Both sections now give the shadow's first stage-1 crossing after a
       pulse as the ring's plus k g - d, with g positive for a ring pulled
       earlier. The model's sign is tested in both directions.
     - ``tests/test_detection.py``
   * - H5
     - Each arbiter compares a two-tap request (tap1 and tap5), and
       arbiter B serves a held falling crossing, while k and d are fitted
       from tap1 alone.
     - Medium
     - The fit takes the first request of the arbiter that the level
       picks after each pulse (the later of its two tap edges, for the ring
       and for the shadow), less that arbiter's free-running difference in
       the cycle before the first pulse. One k and one d still stand for
       both arbiters, and at every point of the rehearsal the five pulses
       held the rising crossing, so arbiter B's line is not measured.
     - ``tests/test_detection.py`` (request of two taps); ``model``
       inject*_detect_ps
   * - H6
     - The largest d explains at most about 10 ps of the 16 ps between
       the settling and transistor runs at ss.
     - Medium
     - With k and d in the settling run's shadow the run's mean error at
       ss 100 and 75 MHz moved toward the transistor run's; the remaining
       difference is printed by the next sign-off run.
     - ``runs/loop4/settle_lock_point.txt``
   * - H7
     - The window falls inside the first microsecond after the release,
       while the bias filter's bypass still holds, so the bypass opening
       is in no loop run.
     - Medium
     - Not done; listed under release_settling on signoff/pending.
     - Not covered
   * - H8
     - At a sixtieth of a ring cycle a whole transistor loop might fit in
       30 minutes a corner, so the fallback's reason should be recomputed.
     - Medium
     - The settling schedule needs about 187 cycles, 9 to 15 CPU-s a
       cycle on transistors at a sixtieth, so 28 to 47 CPU-minutes a point
       and twice that a corner; the fallback stands.
     - ``runs/loop4/inlock_steps.txt``
   * - H9
     - The budget counted six loop runs where there are twelve, and did
       not name the cost of the fits.
     - Medium
     - The plan now counts twelve runs and the fits, and each run prints
       its CPU time.
     - ``loop`` settle_cpu_s, tran_cpu_s, fit_cpu_s
   * - H10
     - The sixtieth was checked only against a 125th, in lock, at two
       points, and trap's frequency error grows at fewer steps.
     - Low
     - The step sets the transistor run only; its figures are the count,
       the sign and the window's spur and power. At ss 100 MHz every
       cycle's error followed the 125-step run within 1.1 ps.
     - ``runs/loop4/inlock_steps.txt``
   * - H11
     - The last count window and decision after the minus step can fall
       at the record's end.
     - Low
     - The run stops one pulse after the last stepped cycle; a decision
       without a trace row within a cycle fails the run, and count
       windows are taken only up to the record's end.
     - ``tests/test_inlock.py``

8 Findings on the repairs of the second loop
--------------------------------------------

The plan of the repairs (``doc/architecture.rst`` section 7: a switched-MIM
bias, the wake latch, a tracking gear, the detector offset and the loop
bench on transistors) was read for faults from the specification and the
plan only, before it was built, by arithmetic and a small cycle model with
no circuit simulation. The findings and what was done with each follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - N1
     - The reservoir on the switched node puts a pole at Cs f_ref / (2 pi
       C_X), 0.6 to 0.8 MHz, so a 2 MHz amplifier loop has 14 to 18 degrees
       of phase margin; a loop with 60 degrees crosses below about 0.34 MHz
       and needs about 240 reference cycles to settle to 0.1%.
     - High
     - The switched-MIM reference is not built into the loop. It is carried
       as a design study with a dominant pole of the amplifier's own and a
       bias wait sized from a large-signal start at the slow corner.
     - Pending item ``bias``; ``runs/bias``
   * - N2
     - With the current proportional to f_ref, a 1% reference step moves
       the ring through the bias on the bias loop's time constant, which the
       model does not carry, so the model's step would miss the transistors.
     - High
     - The model gains the bias path, fitted from a bias bench, before the
       switched-MIM reference goes into the loop.
     - Pending item ``bias``
   * - N3
     - A settle of 12 cycles before the window: the fit's code lands 1 to
       5 LSB from the hold code and tracking removes 0.75 LSB in 12 cycles,
       so the window opens with 7 to 126 ps of error.
     - High
     - Confirmed by the transistor run preset in tracking: at ss 100 MHz
       the fit's code stood three LSB above the balance and the window
       never settled. The landed loop bench keeps the acquisition from the
       fit's code and its 34-cycle settle, and the fit now moves off a
       band whose code lies near a rail.
     - ``runs/loop5/attempts.txt`` (ss 100 MHz, te 35.5 ps, never settled)
   * - N4
     - At one LSB peak FM the runs of equal decisions reach 35 to 40 cycles,
       so a gear after 25 equal decisions puts the bandwidth near 1.96 MHz,
       and a gear after 36 or more does nothing for a 1% step that slips
       within 6 to 11 cycles.
     - Medium
     - The gear engages after 48 equal decisions and gives back 2 LSB at
       the reversal, which leaves ftl_bw at 1.28 to 1.72 MHz. In the model
       the +1% step still slips at every corner fit: the late side of the
       injection holds 0.6 to 0.9%, and a wider pulse trim weakens the late
       side further (beta late 0.351 at trim 4 and 0.293 at trim 7 at ss,
       100 MHz). The injection must be about 1.4 times stronger on both
       sides, which is a ring core change.
     - ``runs/model/gear.txt``; ``logic`` case ``gear_step_ss_fit``; pending
       item ``injection_strength`` and row model_phase
   * - N5
     - A 1% step held without a slip gives a window of one sign only, which
       an unbalanced-window rule reads as lost lock, while a slip may leave
       the window's count within W plus or minus 1.
     - Medium
     - A window is good with the count within W plus or minus 1, an
       imbalance of at most W/4 and no slip; lock also falls at once on a
       slip, seen as a change of the level sample between two captured
       pulses. A held step clears lock for one or two windows without
       raising lol.
     - ``logic`` cases ``slip_clears_lock`` and ``gear_step_ss_fit``
   * - N6
     - With the switched-MIM reference a lost reference removes the ring
       current within about 100 ns, so at 75 MHz the ring may stop before
       the div_clk watchdog fires (four div_clk cycles are 53 ns).
     - Medium
     - Carried with the reference (N1): a bench case with ref_clk stopped
       and a reference-loss flag from the bias if the watchdog cannot see it.
     - Pending item ``bias``
   * - N7
     - The bias filter's bypass holds for about 1 us after every release,
       so the whole transistor run and its window run with the filter
       shorted.
     - Medium
     - Not repaired. The transistor run's window and wakes still fall
       inside the bypass time.
     - Pending item ``release_settling``
   * - N8
     - TE = o / (k beta) leaves out the detection offset d and the FTL's
       limit cycle, and typical understates the slow corner.
     - Medium
     - The row's limit is taken from the te row's margin at ss 100 MHz
       (2.0 ps for the mean and three sigma of o); d and the limit cycle
       are in the measured te, which the margin already carries. The
       mismatch run is at typical only, as sign-off runs samples there.
     - ``detoffset`` bench (row detector_offset, pending)
   * - N9
     - The current windows were taken at nominal MIM and at 1.71 V at two
       points only, so with a reference that scales with the MIM and the
       supply the margin at ff 125 C 1.89 V and at low MIM is about 8% and
       2.5%.
     - Medium
     - Carried with the reference (N1): the ring bench at those points.
     - Pending items ``bias`` and ``crossings``
   * - N10
     - Standby taken during the bias wait, the search or the failed state
       stores codes that are not a lock's, and wake resumes tracking from
       them.
     - Medium
     - Wake resumes tracking only from acquisition or tracking; from the
       bias wait, the ring start or the search it restarts from the bias
       wait, and the failed state holds through standby.
     - ``logic`` case ``standby_every_state``
   * - N11
     - A 24-cycle wake segment that includes the standby leaves two cycles
       to show a relock at the 20-cycle limit stays settled.
     - Low
     - Not landed: the transistor run with two wakes is a recorded
       attempt, whose wake segments were 22 judged cycles after a 5-cycle
       standby.
     - Not covered; ``runs/loop5/transistor_run.txt``
   * - N12
     - Six loop runs of 22 CPU-minutes, twelve fits and three ring runs
       already make 190 CPU-minutes, and CI has no allowance for the rest.
     - High
     - Each bench makes its own fit and the settling run is gone. The
       fit costs 480 to 830 CPU-s a point, not the plan's 180, because the
       probe and the injection run alone take about 185 CPU-s at light
       load (``runs/model/fit_cheap.txt``).
     - Pending item ``ci_budget``; the CPU of every bench in its printout

9 Findings on the second loop
-----------------------------

The landed second loop (shadow stages and arbiters, the whole controller,
the fitted model and the two-run loop bench) was read for faults as a whole,
with one whole CI run on a fresh clone and loop and ring runs at further
corners. The table keeps each finding with its fix and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - M1
     - The model and loop benches shared one corner fit through a store on
       disk, so the model rows came from a fit their bench never made.
     - High
     - The fit moved to ``benches/fit.py``, which the model and loop
       benches each call in their own run; the store and
       ``benches/fitcache.py`` are gone. The fit is cheaper by about a
       third, not to the 3 CPU-minutes aimed at.
     - The fit CPU in each bench's printout (``fit_cpu_s``); no store under ``build/``
   * - M2
     - The model was compared with a settling run whose ring was built from
       the model's own fit.
     - High
     - The settling run is gone. The full transistor run (``make
       loop-full``) compares the model with the transistor top after the 1%
       step, from the run's own state and its own fit: model_fine 3.86%,
       11.72% and 4.11%, model_phase 55.1%, 75.2% and 51.2% at tt and ss
       100 MHz and ss 75 MHz, where the ring slips after the step. It costs 36
       to 46 CPU-minutes a point, so CI does not make it, and both rows stay
       on the pending list.
     - ``loop`` with ``SOKIL_LOOP_RUN=full``; ``runs/loop6/attempts.txt``
   * - M3
     - Relock was counted on the behavioural ring, from wakes at 3 to 87
       degrees.
     - High
     - The full transistor run wakes twice from standby with its stored
       codes. It pauses before each wake and aims a reference phase step on
       its own state, so the first pulses landed at +59.9 and -59.9 degrees
       at tt and +62.8 and -58.5 at ss 100 MHz (relock 12 cycles at both),
       and +59.3 and -60.8 at ss 75 MHz (relock 9). At ff 100 MHz the run
       stopped at a pause with a convergence error of ngspice.
       A wake outside 60 plus or minus 10 degrees fails the bench. relock
       stays on the pending list, because CI does not make the full run.
     - ``tests/test_fullrun.py`` (the worse wake in both orders, a wake of
       40 degrees fails, the aim from a canned state); ``runs/loop6``
   * - M4
     - te could pass on the behavioural run when the transistor figure was
       missing, and figures did not name their run.
     - High
     - Every loop row comes from the transistor run, and a missing figure
       fails the bench.
     - ``tests/test_loop_rows.py`` (a missing transistor figure fails)
   * - M5
     - The bias moves against the ring at the legal crossings, and its core
       used an n-diffusion resistor, which is not among the specification's
       devices.
     - High
     - The core's resistor is res_high_po, sized to give the same current at
       typical; at the three corners the current moves by under 2% and the
       range rows hold (``runs/osc/poly_resistor.txt``), but the crossings
       move further off. A switched-MIM reference that follows the MIM and
       the reference is carried as a design study.
     - ``ring`` at the three corners; pending items ``crossings`` and
       ``bias``
   * - M6
     - The wake latch did not set at -40 C and 1.71 V, at ss and tt.
     - High
     - The latch's keeper is clocked and cut off while the latch is
       transparent, so no ratio is involved.
     - ``tests/test_wake_release.py`` at the corners and crossings;
       ``runs/crossings/wake_latch.txt``
   * - M7
     - The output slipped ring cycles after a 1% reference step.
     - High
     - A tracking gear (whole-LSB steps after 48 equal decisions) recovers
       the code in about 50 cycles, and lock falls on every slip. The slips
       themselves stay until the injection is made stronger (N4).
     - ``runs/model/gear.txt``; ``logic`` case ``gear_step_ss_fit``; pending
       item ``injection_strength``
   * - M8
     - The detector's offset under mismatch was not budgeted.
     - Medium
     - The offset's sigma is 14.7 ps at typical with minimum request
       inverters and 9.1 ps with 0.84/1.68 um inverters at 0.25 um,
       against 0.7 ps allowed for three sigma; the shadow stages alone
       give about 11 ps of three sigma, so a calibration with injection off
       is needed and is not built.
     - ``detoffset`` bench, row detector_offset (pending); ``runs/detector/offset_mismatch.txt``
   * - M9
     - Node and tap loads are not equal on the bare core.
     - Medium
     - Carried with the drawn core.
     - Pending item ``layout`` and row core_spacing
   * - M10
     - CI cost more than a two-core machine can finish.
     - High
     - Each bench makes its own fit, now 410 to 490 CPU-s a point, and the
       loop bench makes its window run in CI; the full run is a make target.
       The budget is not met.
     - Pending item ``ci_budget``; ``runs/model/fit_cost.txt``
   * - M11
     - Documents were stale.
     - Low
     - The review table names what covers each row now; the README follows
       the last sign-off run.
     - Reading
   * - M12
     - Power rose by 1.9 mW and standby saves little.
     - Medium
     - The analog top has a supply pin a block. The full run prints power
       by block and in standby: at tt 100 MHz refrx 0.036, injpulse 0.085,
       ring with idac 3.174, outbuf 4.308, detector 0.629 and div8
       0.058 mW (8.289 mW in all), and 3.242 mW in standby, nearly all of it
       in the ring's holding load. The window run of CI prints the total.
     - ``loop`` with ``SOKIL_LOOP_RUN=full``; ``runs/loop6/attempts.txt``
   * - M13
     - The timing error's neutral point was uncertain by 10 to 15 ps.
     - High
     - Partly. The landed transistor run fits beta and the neutral
       point on its own window's pulses where their spread allows
       (``tran_fit_window`` = 1) and falls back to the corner fit
       otherwise, and the corner fit now injects at the loop's own trim (6,
       where it used 4). The neutral-point fit
       from dedicated phase steps with its uncertainty is in the recorded
       attempt (tt 100 MHz: 34.59 plus or minus 0.35 ps against 21.13 from
       the fit at trim 4). The full run fits the neutral point on its own
       reference phase steps of both signs, aimed 45 ps either side of it
       (35.18 plus or minus 0.37 ps at tt, 29.88 plus or minus 0.43 ps at
       ss 100 MHz), and judges te and the sign against it.
     - ``loop``, transistor run (``tran_neutral_ps`` beside ``te_ps``);
       ``tests/test_fullrun.py`` (the fit on steps with a known answer)
   * - M14
     - Lock stayed asserted while the ring slipped.
     - High
     - An unbalanced window clears lock, and so does a slip at once.
     - ``logic`` case ``slip_clears_lock``
   * - M15
     - Short lock windows let a harmonic hold lock.
     - Medium
     - WINDOW below 24 acts as 24.
     - ``logic`` cases ``harmonic_ninth_short_window`` and
       ``harmonic_seventh_short_window``
   * - M16
     - Reference loss in the search, standby outside tracking, a false
       watchdog alarm after wake and unsynchronized STATUS bits.
     - Medium
     - The watchdog is armed in the search and restarts it, standby is
       taken in every state, the watchdog is cleared while wake is low, and
       STATUS reads synchronized flags.
     - ``logic`` cases ``reference_loss_in_search``, ``standby_every_state``
       and ``short_stops``; ``short_stops`` also passes on the old watchdog,
       so it guards the rule without reproducing the fault

10 Findings on the detector offset calibration plan
---------------------------------------------------

A first plan of the offset calibration (a 7-bit trim on one input of each
shadow request, an arming input from ref_clk, both arbiters trimmed at once
by successive approximation at cold start, and the residual judged with
injection off) was read for faults from the specification and the plan only,
before any of it was built. The findings changed the plan (section 7.6 of
the architecture). Nothing of the calibration is built yet, so every
finding is covered by a planned test and stays on the pending list under
``sokil:spec:detector_offset``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Test or run
   * - C1
     - samp_clk fires on the first tap1 edge after the arm, and only the
       arbiter of that edge's crossing holds a decision, so with the ring
       near a whole multiple of the reference one arbiter can go a whole
       bit without a decision.
     - High
     - The arm latch gets an edge select from the controller, which
       alternates arbiter A and B cycle by cycle, and each bit counts its
       decisions per arbiter with a cycle limit.
     - Planned logic cases with the model ring at exactly N times the
       reference and at a small beat; a transistor capture with each edge
       select
   * - C2
     - A trim on one input of a two-input request makes every request
       follow that input, not the stage-1 crossing that the detection line
       was fitted on, flattens the trim where the other input is the later
       one, and takes the half-scale delay from the arbiters' resolving
       time.
     - High
     - Matched banks on both inputs of each shadow request, driven by one
       code, and fixed half-scale loads on both ring inputs; the capture
       margin is measured again at the slow corner at full-scale code.
     - Planned injection-off step table over every code at every corner
       (monotonic, no step over the limit) and a refit of k and d at
       mid-code
   * - C3
     - A residual judged with injection off is the condition the search
       balanced, so it holds only quantisation and cannot fail, while in
       lock stage 1 sees an injected waveform and the shadow stages' part
       of the offset (about 10.5 ps of three sigma) may change with it; the
       row binds at the slow corner, where 2.0 ps of offset is 4.8 ps of TE.
     - High
     - After the calibration each sample's neutral point is found in an
       injected run with reference phase steps of both signs, and the row
       detector_offset is judged on that at the slow corner.
     - Planned injected per-sample runs as a make target, with the worst
       samples at the slow corner in CI
   * - C4
     - Calibrating once at the search's start code leaves the offset of
       the chosen band, the reference in use and later temperature drift
       (about 1.8 ps from 700 to 600 MHz by scaling with stage delay), and a
       calibration at wake would break the relock row.
     - High
     - The calibration runs after the band search at the chosen codes and
       again after every re-band and watchdog restart. Drift per sample
       from -40 C to 125 C and over supply is measured, and a background
       scheme is planned if it exceeds the budget.
     - Planned detoffset runs calibrated at one temperature and read at the
       other; drift slope into the relock sweep of the model
   * - C5
     - 7 bits give plus and minus 30 ps at the fast corner and 0.5 ps steps
       at the slow one only if their delays differ by under 6%; a 0.5 ps
       step needs about 0.1 fF, under the gate of the smallest switch; a
       range of three sigma fails about 0.3% of arbiters.
     - Medium
     - 8 bits or a redundant sub-binary bank, a range of four sigma or more
       at one corner, the least step from a weaker node, and whole step
       tables measured.
     - Planned step tables at the slow and fast corners through the arbiter
   * - C6
     - A majority of 8 can tie; ngspice runs are noiseless, so the majority
       is never exercised; a bit without decisions is undefined; stale
       captures of a stopped samp_clk drive the trim to a rail unseen;
       an offset within half a step of a range end sets cal_fail on a good
       part.
     - Medium
     - An odd count, a capture toggle flipped by each samp_clk, a per-bit
       cycle limit with the watchdog armed, and cal_fail only when the
       final code and its neighbour fail to bracket the balance.
     - Planned logic cases (a tie, no decisions, no captures, a stuck
       grant, offsets 0.2 step inside and one step outside the range)
   * - C7
     - A transistor search of 56 cycles on 30 samples is about 1680
       reference cycles, far beyond CI's CPU budget.
     - Medium
     - In a noiseless run one decision a code is enough. The bench measures
       each sample's offset and bit weights in a few injection-off cycles,
       the RTL search runs against them in cocotb, and the final code and
       its neighbour are confirmed on transistors.
     - Planned CPU per sample in the printout; the make target's full
       search must match CI's code within one step
   * - C8
     - An arming level re-arms after every clear and fires samp_clk on
       every tap1 edge, and a NOR adds a gate to the arming path in lock.
     - Medium
     - The arm comes from the pulse generator as in lock, and inj_en gates
       only the drive of the injection pair.
     - Planned check of one samp_clk a reference cycle at every corner,
       with the ring phase swept against the arm
   * - C9
     - A calibrate write in lock, standby or the search has no defined
       state for lock, the FTL, the codes or the return, and the trims'
       reset value is not given.
     - Medium
     - The write is taken in idle and lock only; lock clears, the FTL
       freezes, the codes stay, the return is as after a wake with a fresh
       window, and both trims reset to mid-code.
     - Planned logic cases for each state and the reset test
   * - C10
     - The sign of the trim is tested only against the model, which shares
       the RTL's sign convention.
     - Medium
     - The convention is stated once, and a transistor run with a load of
       about 10 ps planted on the ring's request node must move the code by
       about 20 steps in that direction.
     - Planned transistor sign test
   * - C11
     - Stage 1 of the ring and of the shadow are not driven by the same
       nodes (only the stage-0 copies share ph3 and ph7), the cold-start
       time and the offset spread were quoted inconsistently, the systematic
       part d is not removed by the calibration, and the te row reads
       before any trim.
     - Low
     - Section 7.6 states that the calibration nulls the stage-0 and stage-1
       mismatch together, holds one cold-start budget, states the TE left
       for d, and treats the start-up calibration as normal operation, with
       te also printed at mid-code.
     - Section 7.6 of the architecture
