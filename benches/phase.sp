phase: a full-scale event held at two phases of the clock 10 ns apart
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 supply_ramp=1u reset_after_ramp=4u tdet=40.27n
.include $ROOT/benches/timeline.inc
.include $ROOT/benches/one_range.inc
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

* a full-scale event, then the same event 0 and 10 ns after a rising clock edge (t_ready lies 15 ns
* after one). The first event only primes the channel: the level that the other capacitor reads
* moves the next held level by up to 1%, and each measured event sits on the same tail.
.param spacing=2u
.csparam t_stop={t_ready + 2 * spacing + 1.2u}
ievent1 det_current 0 exp(0 {2p/tdet} {t_ready} 0.23n {t_ready + 0.5n} 40n)
ievent2 det_current 0 exp(0 {2p/tdet} {t_ready + spacing + 5n} 0.23n {t_ready + spacing + 5.5n} 40n)
ievent3 det_current 0 exp(0 {2p/tdet} {t_ready + 2 * spacing + 15n} 0.23n {t_ready + 2 * spacing + 15.5n} 40n)

.control
set num_threads=1
save i(vdetector) range rst_n out valid selected hit xchannel.so
tran 10n $&t_stop 0 $&max_step uic
let idet = i(vdetector)
let shaper = v(xchannel.so)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet range rst_n shaper out valid selected hit
.endc
.end
