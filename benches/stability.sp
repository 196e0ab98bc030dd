stability: loop gain at each break with the detector attached and the buffer parked
.include $ROOT/spice/channel.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/static.inc
.param range_select=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach loop preamp integrator shaper buffer servo track
  alter vp_$loop acmag = 1
  ac dec 20 0.1 10g
  wrdata loop_voltage_$loop v(lo_$loop) v(li_$loop)
  alter vp_$loop acmag = 0
  alter ip_$loop acmag = 1
  ac dec 20 0.1 10g
  wrdata loop_current_$loop i(vp_$loop)
  alter ip_$loop acmag = 0
end
.endc
.end
