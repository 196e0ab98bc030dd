channel: burst of three events on alternating capacitors from a slow supply ramp
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 supply_ramp=10u reset_after_ramp=1u tdet=40.27n
.include $ROOT/benches/timeline.inc
.include $ROOT/benches/one_range.inc
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

* each event arrives while the one before it is read, at 0, 5 and 10 ns after a rising clock edge
.param spacing=2u
.csparam t_baseline={t_ready - 0.1u}
.csparam t_stop={t_ready + 2 * spacing + 1.2u}
ievent1 det_current 0 exp(0 {1.0p/tdet} {t_ready + 5n} 0.23n {t_ready + 5.5n} 40n)
ievent2 det_current 0 exp(0 {0.5p/tdet} {t_ready + spacing + 10n} 0.23n {t_ready + spacing + 10.5n} 40n)
ievent3 det_current 0 exp(0 {1.5p/tdet} {t_ready + 2 * spacing + 15n} 0.23n {t_ready + 2 * spacing + 15.5n} 40n)

.control
set num_threads=1
save i(vdetector) range rst_n out valid selected vbl xchannel.so xchannel.io xchannel.xcore.vri xchannel.park xchannel.ra xchannel.rb
tran 10n $&t_stop 0 $&max_step uic
let shaper_error = 1000*(v(xchannel.so)-v(vbl))
let integrator_error = 1000*(v(xchannel.io)-v(xchannel.xcore.vri))
meas tran shaper_baseline_mv find shaper_error at=$&t_baseline
meas tran integrator_offset_mv find integrator_error at=$&t_baseline
let idet = i(vdetector)
let shaper = v(xchannel.so)
set wr_singlescale
set wr_vecnames
let park = v(xchannel.park)
let ra = v(xchannel.ra)
let rb = v(xchannel.rb)
wrdata waves.txt idet range rst_n shaper out valid selected park ra rb
.endc
.end
