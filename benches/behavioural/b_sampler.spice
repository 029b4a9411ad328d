* -----------------------------------------------------------------------------
* b_sampler.spice  behavioural early/late sampler
* -----------------------------------------------------------------------------

* samp is high when d was already high at the rising edge of samp_clk, that is
* when the ring edge came early. Thresholds sit at half of vhigh.

.subckt b_sampler samp_clk d samp vdd vss
+ vhigh=1.8 t_clk_q=100p t_edge=30p

.model b_sampler_in adc_bridge in_low={vhigh / 2} in_high={vhigh / 2}
+ rise_delay=1p fall_delay=1p
.model b_sampler_ff d_dff clk_delay={t_clk_q} set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p
.model b_sampler_out dac_bridge out_low=0 out_high={vhigh} out_undef={vhigh / 2}
+ t_rise={t_edge} t_fall={t_edge}

ain [samp_clk d] [clock data] b_sampler_in
aff data clock NULL NULL q NULL b_sampler_ff
aout [q] [samp] b_sampler_out

.ends b_sampler
