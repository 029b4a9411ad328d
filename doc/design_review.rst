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
     - Not built yet: pending item ``band_search`` and row coldstart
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
     - Not built yet: row relock
   * - R7
     - The injected pair absorbs the TE, so spacing depends on the bench's fine code.
     - Medium
     - ring_phases parks the fine code at the least TE per sample.
     - Not built yet: row spacing
   * - R8
     - The FTL's -3 dB point falls as the FM test amplitude grows.
     - Medium
     - The bandwidth is taken at one fine LSB peak.
     - Not built yet: row ftl_bandwidth
   * - R9
     - An exact divider count across the asynchronous crossing reads W - 1, W or W + 1.
     - High
     - Lock accepts W plus or minus 1; loss of lock needs two bad windows.
     - Not built yet: pending item ``lock_detector``
   * - R10
     - A lost reference leaves lock asserted.
     - High
     - A div_clk watchdog clears lock after four div_clk cycles without ref_clk.
     - Not built yet: pending item ``lock_detector``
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
     - Not built yet: pending item ``drift_restart``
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
     - Not built yet: pending item ``standby``
   * - C6
     - The wake phase depends on an uncontrolled run delay, not the bench's 60 degrees.
     - High
     - The ring's release must be timed from the injection path.
     - Not built yet: pending item ``standby`` and row relock
