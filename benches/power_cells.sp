power_cells: supply power with the sequencer as the kit transistor cells, clock running, one full-scale event
.include $ROOT/spice/channel.spice
.include $ROOT/build/rtl/sequencer_cells.spice
.include $ROOT/benches/pins.inc
.param supply_start=0 tdet=40.27n
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

vrange range 0 0
vreset rst_n 0 pwl(0 0 5u 0 5.0005u {vdd})
ievent1 det_current 0 exp(0 {2p/tdet} 12u 0.23n 12.0005u 40n)

.control
set num_threads=1
save i(vdetector) rst_n vdd_pin i(vsupply)
tran 10n 16.5u uic
let idet = i(vdetector)
let supply_v = v(vdd_pin)
let supply_i = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet rst_n supply_v supply_i
.endc
.end
