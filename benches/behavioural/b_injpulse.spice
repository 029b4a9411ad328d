* -----------------------------------------------------------------------------
* b_injpulse.spice  behavioural injection pulse generator
* -----------------------------------------------------------------------------

* The pulse starts t_lead after the rising edge of ref_clk and lasts
* 60 ps + 20 ps x wtrim. inj_p is the active-high pulse for the nfet gate
* of the injection pair and inj_n its complement, as in cells/injpulse.
* samp_clk rises t_samp after the pulse starts and falls with ref_clk.
*
* samp_clk has 1 ps edges on purpose. Its bridge then puts a time point on the
* crossing, so the sampler's decision does not depend on which time step the
* clock and data crossings fall in.

.subckt b_injpulse ref_clk inj_en wtrim0 wtrim1 wtrim2 inj_p inj_n samp_clk vdd vss
+ vhigh=1.8 t_lead=150p t_samp=81p t_edge=20p

.model b_inj_in adc_bridge in_low={vhigh / 2} in_high={vhigh / 2}
+ rise_delay=1p fall_delay=1p
.model b_inj_lead d_buffer rise_delay={t_lead} fall_delay={t_lead}
.model b_inj_base d_buffer rise_delay=58p fall_delay=58p
.model b_inj_step d_buffer rise_delay=20p fall_delay=20p
.model b_inj_sclk d_buffer rise_delay={t_samp} fall_delay={t_samp}
.model b_inj_and d_and rise_delay=1p fall_delay=1p
.model b_inj_or d_or rise_delay=1p fall_delay=1p
.model b_inj_out dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh / 2}
+ t_rise={t_edge} t_fall={t_edge}
.model b_inj_sout dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh / 2}
+ t_rise=1p t_fall=1p
.model b_inj_not d_inverter rise_delay=1p fall_delay=1p
.model b_inj_buf d_buffer rise_delay=1p fall_delay=1p

ain [ref_clk inj_en wtrim0 wtrim1 wtrim2] [ref en w0 w1 w2] b_inj_in
alead ref start b_inj_lead

* width taps and select
abase start tap0 b_inj_base
atap1 tap0 tap1 b_inj_step
atap2 tap1 tap2 b_inj_step
atap3 tap2 tap3 b_inj_step
atap4 tap3 tap4 b_inj_step
atap5 tap4 tap5 b_inj_step
atap6 tap5 tap6 b_inj_step
atap7 tap6 tap7 b_inj_step
asel0 [tap0 ~w2 ~w1 ~w0] sel0 b_inj_and
asel1 [tap1 ~w2 ~w1 w0] sel1 b_inj_and
asel2 [tap2 ~w2 w1 ~w0] sel2 b_inj_and
asel3 [tap3 ~w2 w1 w0] sel3 b_inj_and
asel4 [tap4 w2 ~w1 ~w0] sel4 b_inj_and
asel5 [tap5 w2 ~w1 w0] sel5 b_inj_and
asel6 [tap6 w2 w1 ~w0] sel6 b_inj_and
asel7 [tap7 w2 w1 w0] sel7 b_inj_and
aend [sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7] stop b_inj_or

* pulse and sampling clock
apulse [start ~stop en] pulse b_inj_and
asclk start sclk b_inj_sclk
* A dac_bridge with its levels swapped switches at once, so inj_n is made
* from the inverted pulse to keep both edges aligned.
abuf pulse pulse_p b_inj_buf
anot pulse pulse_n b_inj_not
aoutp [pulse_p] [inj_p] b_inj_out
aoutn [pulse_n] [inj_n] b_inj_out
aouts [sclk] [samp_clk] b_inj_sout

.ends b_injpulse
