ratio: 20 pC range gain over 2 pC range gain at 5 and 75 percent
.include $ROOT/spice/channel.spice
.include $ROOT/benches/sequencer_cosim.inc
.include $ROOT/benches/pins.inc
.param supply_start=0 tdet=40.27n
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

vrange range 0 pwl(0 0 13.9u 0 13.901u {vdd})
vreset rst_n 0 pwl(0 0 5u 0 5.0005u {vdd} 13.7u {vdd} 13.7005u 0 14.2u 0 14.2005u {vdd})

ievent1 det_current 0 exp(0 {0.1p/tdet} 11.5u 0.23n 11.5005u 40n)
ievent2 det_current 0 exp(0 {1.5p/tdet} 13u 0.23n 13.0005u 40n)
ievent3 det_current 0 exp(0 {1p/tdet} 20.5u 0.23n 20.5005u 40n)
ievent4 det_current 0 exp(0 {15p/tdet} 22u 0.23n 22.0005u 40n)

.control
set num_threads=1
save i(vdetector) range rst_n out valid selected xchannel.so
tran 10n 22.7u uic
let idet = i(vdetector)
let shaper = v(xchannel.so)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet range rst_n shaper out valid selected
.endc
.end
