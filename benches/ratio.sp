ratio: 20 pC range gain over 2 pC range gain at 5 and 75 percent
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 supply_ramp=1u reset_after_ramp=4u tdet=40.27n
.include $ROOT/benches/timeline.inc
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

.param spacing=1.5u
.param t_change={t_ready + spacing + 1u}
.include $ROOT/benches/range_change.inc
.csparam t_stop={t_ready2 + spacing + 1u}

* each range's two events 10 ns apart in phase, the 75% events at 10 ns in the 2 pC range and at
* 0 ns in the 20 pC range
ievent1 det_current 0 exp(0 {0.1p/tdet} {t_ready + 5n} 0.23n {t_ready + 5.5n} 40n)
ievent2 det_current 0 exp(0 {1.5p/tdet} {t_ready + spacing + 15n} 0.23n {t_ready + spacing + 15.5n} 40n)
ievent3 det_current 0 exp(0 {1p/tdet} {t_ready2 + 15n} 0.23n {t_ready2 + 15.5n} 40n)
ievent4 det_current 0 exp(0 {15p/tdet} {t_ready2 + spacing + 5n} 0.23n {t_ready2 + spacing + 5.5n} 40n)

.control
set num_threads=1
save i(vdetector) range rst_n out valid selected xchannel.so
tran 10n $&t_stop 0 $&max_step uic
let idet = i(vdetector)
let shaper = v(xchannel.so)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet range rst_n shaper out valid selected
.endc
.end
