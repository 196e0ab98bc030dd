transfer: held amplitude from 5 to 100 percent of each range
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 supply_ramp=1u reset_after_ramp=4u tdet=40.27n
.include $ROOT/benches/timeline.inc
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

* event times in each range. The two smallest events are followed 1.5 us later, where their tails
* are 1 to 2 mV, and the larger ones 2 us later.
.param at2=1.5u at3=3u at4=5u at5=7u at6=9u
.param t_change={t_ready + at6 + 1u}
.include $ROOT/benches/range_change.inc
.csparam t_stop={t_ready2 + at6 + 1u}

* phases after a rising clock edge, each range over all four and its two largest events 10 ns apart:
* 2 pC range 0, 5, 10, 15, 10 and 0 ns, 20 pC range 10, 15, 0, 5, 0 and 10 ns
ievent1 det_current 0 exp(0 {0.1p/tdet} {t_ready + 5n} 0.23n {t_ready + 5.5n} 40n)
ievent2 det_current 0 exp(0 {0.2p/tdet} {t_ready + at2 + 10n} 0.23n {t_ready + at2 + 10.5n} 40n)
ievent3 det_current 0 exp(0 {0.5p/tdet} {t_ready + at3 + 15n} 0.23n {t_ready + at3 + 15.5n} 40n)
ievent4 det_current 0 exp(0 {1.0p/tdet} {t_ready + at4} 0.23n {t_ready + at4 + 0.5n} 40n)
ievent5 det_current 0 exp(0 {1.5p/tdet} {t_ready + at5 + 15n} 0.23n {t_ready + at5 + 15.5n} 40n)
ievent6 det_current 0 exp(0 {2.0p/tdet} {t_ready + at6 + 5n} 0.23n {t_ready + at6 + 5.5n} 40n)
ievent7 det_current 0 exp(0 {1p/tdet} {t_ready2 + 15n} 0.23n {t_ready2 + 15.5n} 40n)
ievent8 det_current 0 exp(0 {2p/tdet} {t_ready2 + at2} 0.23n {t_ready2 + at2 + 0.5n} 40n)
ievent9 det_current 0 exp(0 {5p/tdet} {t_ready2 + at3 + 5n} 0.23n {t_ready2 + at3 + 5.5n} 40n)
ievent10 det_current 0 exp(0 {10p/tdet} {t_ready2 + at4 + 10n} 0.23n {t_ready2 + at4 + 10.5n} 40n)
ievent11 det_current 0 exp(0 {15p/tdet} {t_ready2 + at5 + 5n} 0.23n {t_ready2 + at5 + 5.5n} 40n)
ievent12 det_current 0 exp(0 {20p/tdet} {t_ready2 + at6 + 15n} 0.23n {t_ready2 + at6 + 15.5n} 40n)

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
