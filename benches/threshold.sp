threshold: servo baseline in normal mode and comparator trip point, both against vbl
xbias iref vbl vri ib_preamp ib_integrator ib_shaper ib_servo ib_comparator ib_hold vdd vss bias
xintegrator vg io io vri ib_integrator vdd vss integrator
xshaper io so so vri vbl ib_shaper vdd vss shaper
xservo so vg quiet fast servo_loop servo_loop vbl ib_servo vdd vss servo
xcomparator compare thr hit ib_comparator vdd vss comparator

* wire loads as in the channel
cw_vg vg vss 30f
cw_io io vss 20f
cw_so so vss 40f
cw_vbl vbl vss 60f
cw_vri vri vss 40f

* bias outputs of the blocks left out
rpreamp ib_preamp vss 10k
rhold ib_hold vss 10k

* supply and reference current
vsupply vdd_pin 0 {vdd}
rvdd vdd_pin vdd 1
rvss vss 0 1
iiref vdd iref 10u
rref vdd iref 10meg
cref vdd iref 1p

* normal mode
vquiet quiet 0 {vdd}
vfast fast 0 0

* threshold at vbl + 12.5 mV
ethreshold thr_ref 0 vbl 0 1
vthreshold thr_src thr_ref 12.5m
rthreshold thr_src thr 10k

* the comparator input is swept apart from the shaper, through 100 ohm for the shaper's output
einput input_ref 0 vbl 0 1
vinput input_src input_ref 0
rinput input_src compare 100
xload hit_load hit vdd vss sg13g2_inv_1

.control
set num_threads=1

* settled baseline from the operating point
op
let baseline_mv = 1000*(v(so) - v(vbl))

* rising and falling trip points
dc vinput 0 25m 20u
meas dc rising when v(hit)=0.5 rise=1
dc vinput 25m 0 -20u
meas dc falling when v(hit)=0.5 fall=1

let trip_mv = 1000*dc1.rising - 12.5
let hysteresis = 1000*(dc1.rising - dc2.falling)
let offset = op1.baseline_mv + trip_mv
echo "servo_baseline_mv = $&op1.baseline_mv"
echo "comparator_trip_mv = $&trip_mv"
echo "threshold_offset_mv = $&offset"
echo "hysteresis_mv = $&hysteresis"
.endc
.end
