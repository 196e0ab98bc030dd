settling: fast-mode settling of the servo from either rail and across range changes
.include $ROOT/spice/channel.spice
.param start_level=0.01
.option reltol=1e-4 rshunt=1e12

xcore in range iref thr out vbl hit ta_v ta_i ra tb_v tb_i rb park quiet fast
+ pre_loop pre_loop io io so so srv_loop srv_loop out trk_loop trk_loop vg vdd vss channel_core
.ic v(xcore.xservo.cint)={start_level*vdd}

* supply and reference
vsupply vdd_pin 0 {vdd}
lvdd vdd_pin vdd_bond 100n
rvdd vdd_bond vdd 1
lvss vss_bond 0 100n
rvss vss vss_bond 1
iiref vdd iref 10u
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
vrange range 0 pwl(0 0 8u 0 8.0005u {vdd} 16u {vdd} 16.0005u 0)
iresidue det 0 pwl(0 0 8u 0 8.01u 0.43u 16u 0.43u 16.01u 0)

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
save v(so) v(vbl)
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
.endc
.end
