* channel without its sequencer, tracking on A with the buffer parked
.param supply_start=1 supply_ramp=1u

* the servo's nanoamp loop needs a shunt on every node for the operating point to converge. At 1e10 the
* shunts pull the shaper's baseline 2 to 7 mV off vbl, and at 1e9 they left it above the threshold.
.option rshunt=1e11
xcore in range iref thr lo_buffer vbl hit ta_v ta_i ra tb_v tb_i rb park quiet fast
+ lo_preamp li_preamp lo_integrator li_integrator lo_shaper li_shaper lo_servo li_servo li_buffer
+ lo_track li_track vg vdd vss channel_core
vout lo_buffer out 0

* loop probes, closed unless a bench gives them an ac value
vp_preamp lo_preamp li_preamp dc 0 ac 0
ip_preamp 0 li_preamp dc 0 ac 0
vp_integrator lo_integrator li_integrator dc 0 ac 0
ip_integrator 0 li_integrator dc 0 ac 0
vp_shaper lo_shaper li_shaper dc 0 ac 0
ip_shaper 0 li_shaper dc 0 ac 0
vp_buffer lo_buffer li_buffer dc 0 ac 0
ip_buffer 0 li_buffer dc 0 ac 0
vp_servo lo_servo li_servo dc 0 ac 0
ip_servo 0 li_servo dc 0 ac 0
vp_track lo_track li_track dc 0 ac 0
ip_track 0 li_track dc 0 ac 0

* static switch settings
vta_v ta_v 0 {vdd}
vta_i ta_i 0 {vdd}
vra ra 0 0
vtb_v tb_v 0 0
vtb_i tb_i 0 0
vrb rb 0 0
vpark park 0 {vdd}
vquiet quiet 0 {vdd}
vfast fast 0 0
vvalid valid 0 0
vselected selected 0 0
vrange range 0 {range_select*vdd}
vreset rst_n 0 0

* the comparator's hysteresis switch follows hit, so a Newton step that lifts hit feeds current back
* into its own input and the operating point is lost at some corners. hit is low at rest, so this
* source carries only leakage.
vhit hit 0 0
