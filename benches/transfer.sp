transfer: held amplitude from 5 to 100 percent of each range
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 supply_ramp=1u reset_after_ramp=4u tdet=40.27n
.include $ROOT/benches/timeline.inc
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

* 2 pC range first, then a reset into the 20 pC range
.param spacing=2u
.param t_change={t_ready + 6 * spacing - 1u}
.param t_ready2={t_change + range_reset + t_startup}
.csparam t_stop={t_ready2 + 5 * spacing + 1.2u}
vrange range 0 pwl(0 0 {t_change + 0.2u} 0 {t_change + 0.201u} {vdd})
vreset rst_n 0 pwl(0 0 {t_release} 0 {t_release + 0.5n} {vdd} {t_change} {vdd} {t_change + 0.5n} 0
+ {t_change + range_reset} 0 {t_change + range_reset + 0.5n} {vdd})

ievent1 det_current 0 exp(0 {0.1p/tdet} {t_ready} 0.23n {t_ready + 0.5n} 40n)
ievent2 det_current 0 exp(0 {0.2p/tdet} {t_ready + spacing} 0.23n {t_ready + spacing + 0.5n} 40n)
ievent3 det_current 0 exp(0 {0.5p/tdet} {t_ready + 2 * spacing} 0.23n {t_ready + 2 * spacing + 0.5n} 40n)
ievent4 det_current 0 exp(0 {1.0p/tdet} {t_ready + 3 * spacing} 0.23n {t_ready + 3 * spacing + 0.5n} 40n)
ievent5 det_current 0 exp(0 {1.5p/tdet} {t_ready + 4 * spacing} 0.23n {t_ready + 4 * spacing + 0.5n} 40n)
ievent6 det_current 0 exp(0 {2.0p/tdet} {t_ready + 5 * spacing} 0.23n {t_ready + 5 * spacing + 0.5n} 40n)
ievent7 det_current 0 exp(0 {1p/tdet} {t_ready2} 0.23n {t_ready2 + 0.5n} 40n)
ievent8 det_current 0 exp(0 {2p/tdet} {t_ready2 + spacing} 0.23n {t_ready2 + spacing + 0.5n} 40n)
ievent9 det_current 0 exp(0 {5p/tdet} {t_ready2 + 2 * spacing} 0.23n {t_ready2 + 2 * spacing + 0.5n} 40n)
ievent10 det_current 0 exp(0 {10p/tdet} {t_ready2 + 3 * spacing} 0.23n {t_ready2 + 3 * spacing + 0.5n} 40n)
ievent11 det_current 0 exp(0 {15p/tdet} {t_ready2 + 4 * spacing} 0.23n {t_ready2 + 4 * spacing + 0.5n} 40n)
ievent12 det_current 0 exp(0 {20p/tdet} {t_ready2 + 5 * spacing} 0.23n {t_ready2 + 5 * spacing + 0.5n} 40n)

.control
set num_threads=1
save i(vdetector) range rst_n out valid selected xchannel.so
tran 10n $&t_stop uic
let idet = i(vdetector)
let shaper = v(xchannel.so)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet range rst_n shaper out valid selected
.endc
.end
