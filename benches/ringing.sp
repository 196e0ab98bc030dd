ringing: input of the 20 pC range after a full-scale event, 20 ps steps
.param range_select=1 tdet=40.27n t_event=20n

* supply through the bonds
vsupply vdd_pin 0 {vdd}
lvdd vdd_pin vdd_bond 100n
rvdd vdd_bond vdd 1
lvss vss_bond 0 100n
rvss vss vss_bond 1

* reference current
iiref vdd iref 10u
rref vdd iref 10meg
cref vdd iref 1p

* preamplifier into the integrator and shaper, with no servo, comparator or hold
xbias iref vbl vri ib_preamp ib_integrator ib_shaper ib_servo ib_comparator ib_hold vdd vss bias
xpreamp in vg range loop loop ib_preamp vdd vss preamp
xintegrator vg io io vri ib_integrator vdd vss integrator
xshaper io so so vri vbl ib_shaper vdd vss shaper
cw_vg vg vss 30f
cw_io io vss 20f
vrange range 0 {range_select*vdd}

* detector with a full-scale event
cdetector det 0 10p
rdetector det in 20
vdetector det det_current 0
ievent det_current 0 exp(0 {20p/tdet} {t_event} 0.23n {t_event + 0.5n} 40n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* gear at long steps damps a real ring of this loop, so the step is capped at 20 ps
tran 20p 160n 0 20p
let idet = i(vdetector)
let input = v(in)
wrdata ringing idet input
.endc
.end
