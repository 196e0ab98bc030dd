preamp_zin: input impedance up to 10 MHz in the 2 pC range, detector attached, virtual ground as load
.param range_select=0

* supply through the bonds
vsupply vdd_pin 0 {vdd}
lvdd vdd_pin vdd_bond 100n
rvdd vdd_bond vdd 1
lvss vss_bond 0 100n
rvss vss vss_bond 1

* bias current as the bias block's pmos copy delivers it
ibias vdd ibn 10u
rbias vdd ibn 10meg

* detector, driven through its current source
cdetector det 0 10p
rdetector det in 20
idetector det 0 dc 0 ac 1

* integrator virtual ground, held at vri (0.575 of vdd from the bias divider) with its closed-loop
* input resistance
vground ground_ref vss {0.575*vdd}
rground vg ground_ref 100
cw_vg vg vss 30f

vrange range 0 {range_select*vdd}
xpreamp in vg range loop loop ibn vdd vss preamp

.control
set num_threads=1
ac dec 20 1k 10meg
let zin = mag(20*v(in)/(v(det)-v(in)))
meas ac zin_2pc_ohm max zin from=1k to=10meg
.endc
.end
