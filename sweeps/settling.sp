settling: fast-mode settling of the servo from either rail, across range changes and from power-up
.include $ROOT/spice/channel.spice
.param start_level=0.01 supply_start=1 ramp_time=1u range_time=8u
* 1 gohm shunts, because the operating point from the low rail fails at typical with 1 tohm
.option reltol=1e-4 rshunt=1e9

xcore in range iref thr out vbl hit ta_v ta_i ra tb_v tb_i rb park quiet fast
+ pre_loop pre_loop io io so so srv_loop srv_loop out trk_loop trk_loop vg vdd vss channel_core
.ic v(xcore.xservo.cint)={start_level*vdd}

* supply and reference, flat unless a power-up run sets supply_start to 0
vsupply vdd_pin 0 pwl(0 {supply_start*vdd} {ramp_time} {vdd})
lvdd vdd_pin vdd_bond 100n
rvdd vdd_bond vdd 1
lvss vss_bond 0 100n
rvss vss vss_bond 1
iiref vdd iref pwl(0 {supply_start*10u} {ramp_time} 10u)
rref vdd iref 10meg
cref vdd iref 1p

* reset state, fast mode from 10 ns so that the operating point is taken with the servo holding
vfast fast 0 pwl(0 0 10n 0 10.5n {vdd})
vquiet quiet 0 0
vta_v ta_v 0 {vdd}
vta_i ta_i 0 {vdd}
vra ra 0 0
vtb_v tb_v 0 0
vtb_i tb_i 0 0
vrb rb 0 0
vpark park 0 {vdd}

* range change at 8 us and back at 16 us, each with a 0.43 ua residue step (about 70 mv of baseline)
vrange range 0 pwl(0 0 {range_time} 0 {range_time+0.5n} {vdd} {2*range_time} {vdd} {2*range_time+0.5n} 0)
iresidue det 0 pwl(0 0 {range_time} 0 {range_time+10n} 0.43u {2*range_time} 0.43u {2*range_time+10n} 0)

* threshold, detector and loads
ethreshold thr_ref 0 vbl 0 1
vthreshold thr_src thr_ref 12.5m
rthreshold thr_src thr 10k
cdetector det 0 10p
rdetector det in 20
cout out 0 2p
xload_hit hit_load hit vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(so) v(vbl) v(xcore.xservo.cint)
foreach level 0.01 0.99
  alterparam start_level = $level
  reset
  tran 10n 24u 0 5n
  let shaper = v(so)
  meas tran level_low avg shaper from=7.5u to=8u
  meas tran level_high avg shaper from=15.5u to=16u
  meas tran level_back avg shaper from=23.5u to=24u
  let deviation_start = abs(shaper - level_low)
  let deviation_up = abs(shaper - level_high)
  let deviation_down = abs(shaper - level_back)
  meas tran time_start when deviation_start=1m fall=last from=0 to=8u
  meas tran time_up when deviation_up=1m fall=last from=8u to=16u
  meas tran time_down when deviation_down=1m fall=last from=16u to=24u
  let start_ns = 1e9*time_start
  let up_ns = 1e9*(time_up - 8u)
  let down_ns = 1e9*(time_down - 16u)
  meas tran step_peak max deviation_start from=8u to=16u
  let step_mv = 1000*step_peak
  let start_clocks = ceil((start_ns - 1000)/20)
  echo "settle_from_level_$level"_ns = "$&start_ns"
  echo "settle_from_level_$level"_clocks = "$&start_clocks"
  echo "settle_range_up_$level"_ns = "$&up_ns"
  echo "settle_range_down_$level"_ns = "$&down_ns"
  echo "range_step_$level"_mv = "$&step_mv"
end

* power-up from an empty supply, rst_n released 1 us after the ramp, no range change
* Both the shaper output and the servo capacitor must settle. The capacitor keeps moving while the fast loop
* covers the preamplifier's wake-up after a fast ramp, and whatever it still owes when the fast mode ends
* reaches the baseline almost 1:1.
alterparam start_level = 0
alterparam supply_start = 0
alterparam range_time = 1
set ramps = ( 1u 10u )
set names = ( ramp_1us ramp_10us )
set stops = ( 20u 30u )
set releases = ( 2 11 )
foreach index 1 2
  alterparam ramp_time = $ramps[$index]
  reset
  tran 10n $stops[$index] 0 5n uic
  let shaper = v(so)
  let servo_cap = v(xcore.xservo.cint)
  let late = $stops[$index] - 0.5u
  meas tran level_final avg shaper from=$&late to=$stops[$index]
  meas tran cap_final avg servo_cap from=$&late to=$stops[$index]
  let deviation = abs(shaper - level_final)
  let cap_deviation = abs(servo_cap - cap_final)
  let time_shaper = -1e-3
  let time_cap = -1e-3
  meas tran time_shaper when deviation=1m fall=last
  meas tran time_cap when cap_deviation=1m fall=last
  let release_ns = 1000*$releases[$index]
  let shaper_clocks = ceil((1e9*time_shaper - release_ns)/20)
  let cap_clocks = ceil((1e9*time_cap - release_ns)/20)
  echo "power_up_$names[$index]"_shaper_clocks = "$&shaper_clocks"
  echo "power_up_$names[$index]"_cap_clocks = "$&cap_clocks"
end
.endc
.end
