* every loop brought out as a loop_out and loop_in pair, so the stability bench can open it, and the
* virtual ground vg, where the bench returns a steady signal current
.subckt channel_core in range iref thr out vbl hit ta_v ta_i ra tb_v tb_i rb park quiet fast
+ pre_lo pre_li io int_li so sha_li srv_lo srv_li buf_li trk_lo trk_li vg vdd vss
xbias iref vbl vri ib_preamp ib_integrator ib_shaper ib_servo ib_comparator ib_hold vdd vss bias
xpreamp in vg range pre_lo pre_li ib_preamp vdd vss preamp
xintegrator vg io int_li vri ib_integrator vdd vss integrator
xshaper io so sha_li vri vbl ib_shaper vdd vss shaper
xservo so vg quiet fast srv_lo srv_li vbl ib_servo vdd vss servo
xcomparator so thr hit ib_comparator vdd vss comparator
xhold so out buf_li vbl trk_lo trk_li ta_v ta_i ra tb_v tb_i rb park ib_hold vdd vss hold

* block to block wiring
cw_vg vg vss 30f
cw_io io vss 20f
cw_so so vss 40f
cw_vbl vbl vss 60f
cw_vri vri vss 40f
.ends

.subckt channel in range iref thr clk rst_n out vbl hit valid selected vdd vss
xcore in range iref thr out vbl hit ta_v ta_i ra tb_v tb_i rb park quiet fast
+ pre_loop pre_loop io io so so srv_loop srv_loop out trk_loop trk_loop vg vdd vss channel_core
xsequencer clk rst_n hit range replica_done ta_v ta_i ra tb_v tb_i rb park quiet fast valid selected
+ replica_run vdd vss sequencer
xreplica replica_run replica_done vdd vss replica
.ends
