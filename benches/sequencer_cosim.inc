* sequencer rtl in icarus, bridged to the channel's logic levels
.subckt sequencer clk rst_n hit range replica_done ta_v ta_i ra tb_v tb_i rb park quiet fast valid selected
+ replica_run vdd vss
ain [clk rst_n hit range replica_done] [dclk drst_n dhit drange dreplica_done] sequencer_in
aseq [dclk drst_n dhit drange dreplica_done] [dta_v dta_i dra dtb_v dtb_i drb dpark dquiet dfast dvalid dselected
+ dreplica_run] sequencer_rtl
aout [dta_v dta_i dra dtb_v dtb_i drb dpark dquiet dfast dvalid dselected dreplica_run]
+ [ta_v ta_i ra tb_v tb_i rb park quiet fast valid selected replica_run] sequencer_out
* one switching level: a time point between two levels reaches icarus as x, and a clock edge through
* x counts twice while a hit sampled as x never leaves the synchroniser
.model sequencer_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=0.2n t_fall=0.2n)
.ends
