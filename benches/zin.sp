zin: input impedance up to 10 MHz in both ranges, integrator as load
.include $ROOT/spice/channel.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/static.inc
.param range_select=0
iac det_current 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 1k 10meg
wrdata zin_2pc v(in) v(det)
alterparam range_select=1
reset
ac dec 20 1k 10meg
wrdata zin_20pc v(in) v(det)
.endc
.end
