integrator gain: open-loop dc gain at rest with the shaper as load
.include $ROOT/spice/bias.spice
.include $ROOT/spice/shaper.spice

vsupply vdd 0 {vdd}
iiref vdd iref 10u
rref vdd iref 10meg
xbias iref vbl vri ib_preamp ib_integrator ib_shaper ib_servo ib_comparator ib_hold vdd 0 bias
xintegrator vg io loop vri ib_integrator vdd 0 integrator
xshaper io so so vri vbl ib_shaper vdd 0 shaper
cw_vg vg 0 30f
cw_io io 0 20f

* the feedback network draws no dc current at loop, so the voltage ratio across the break is the loop gain
vbreak loop io dc 0 ac 1

.control
set num_threads=1
option rshunt=1e12
ac dec 5 1 100
let gain = abs(v(io) / v(loop))
meas ac dc_gain find gain at=1
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=1
.endc
.end
