ratio: 20 pC range gain over 2 pC range gain at 5 and 75 percent
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 tdet=40.27n
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

vrange range 0 pwl(0 0 14.4u 0 14.401u {vdd})
vreset rst_n 0 pwl(0 0 5u 0 5.0005u {vdd} 14.2u {vdd} 14.2005u 0 16.2u 0 16.2005u {vdd})

ievent1 det_current 0 exp(0 {0.1p/tdet} 11.5u 0.23n 11.5005u 40n)
ievent2 det_current 0 exp(0 {1.5p/tdet} 13u 0.23n 13.0005u 40n)
ievent3 det_current 0 exp(0 {1p/tdet} 24u 0.23n 24.0005u 40n)
ievent4 det_current 0 exp(0 {15p/tdet} 25.5u 0.23n 25.5005u 40n)

.control
set num_threads=1
save i(vdetector) range rst_n out valid selected xchannel.so
tran 10n 26.7u uic
let idet = i(vdetector)
let shaper = v(xchannel.so)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet range rst_n shaper out valid selected
.endc
.end
