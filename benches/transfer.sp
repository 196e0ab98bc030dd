transfer: held amplitude from 5 to 100 percent of each range
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 tdet=40.27n
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

* 2 pC range first, then a reset into the 20 pC range
vrange range 0 pwl(0 0 23.2u 0 23.201u {vdd})
vreset rst_n 0 pwl(0 0 5u 0 5.0005u {vdd} 23u {vdd} 23.0005u 0 25u 0 25.0005u {vdd})

ievent1 det_current 0 exp(0 {0.1p/tdet} 12u 0.23n 12.0005u 40n)
ievent2 det_current 0 exp(0 {0.2p/tdet} 14u 0.23n 14.0005u 40n)
ievent3 det_current 0 exp(0 {0.5p/tdet} 16u 0.23n 16.0005u 40n)
ievent4 det_current 0 exp(0 {1.0p/tdet} 18u 0.23n 18.0005u 40n)
ievent5 det_current 0 exp(0 {1.5p/tdet} 20u 0.23n 20.0005u 40n)
ievent6 det_current 0 exp(0 {2.0p/tdet} 22u 0.23n 22.0005u 40n)
ievent7 det_current 0 exp(0 {1p/tdet} 33u 0.23n 33.0005u 40n)
ievent8 det_current 0 exp(0 {2p/tdet} 35u 0.23n 35.0005u 40n)
ievent9 det_current 0 exp(0 {5p/tdet} 37u 0.23n 37.0005u 40n)
ievent10 det_current 0 exp(0 {10p/tdet} 39u 0.23n 39.0005u 40n)
ievent11 det_current 0 exp(0 {15p/tdet} 41u 0.23n 41.0005u 40n)
ievent12 det_current 0 exp(0 {20p/tdet} 43u 0.23n 43.0005u 40n)

.control
set num_threads=1
save i(vdetector) range rst_n out valid selected xchannel.so
tran 10n 44.5u uic
let idet = i(vdetector)
let shaper = v(xchannel.so)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet range rst_n shaper out valid selected
.endc
.end
