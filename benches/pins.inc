* supply through package resistance and inductance, ramped from supply_start over supply_ramp
vsupply vdd_pin 0 pwl(0 {supply_start*vdd} {supply_ramp} {vdd})
lvdd vdd_pin vdd_bond 100n
rvdd vdd_bond vdd 1
lvss vss_bond 0 100n
rvss vss vss_bond 1

* reference current
iiref vdd iref pwl(0 {supply_start*10u} {supply_ramp} 10u)
rref vdd iref 10meg
cref vdd iref 1p

* threshold at vbl + 12.5 mV
ethreshold thr_ref 0 vbl 0 1
vthreshold thr_src thr_ref 12.5m
rthreshold thr_src thr 10k

* detector, events draw their current through vdetector
cdetector det 0 10p
rdetector det in 20
vdetector det det_current 0

* loads
cout out 0 2p
xload_hit hit_load hit vdd vss sg13g2_inv_1
xload_valid valid_load valid vdd vss sg13g2_inv_1
xload_selected selected_load selected vdd vss sg13g2_inv_1
