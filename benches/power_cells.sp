power_cells: supply power with the sequencer as the kit transistor cells, clock running, one full-scale event
.include $ROOT/spice/channel.spice
.include $ROOT/build/rtl/sequencer_cells.spice
.include $ROOT/benches/pins.inc
.param supply_start=0 supply_ramp=1u reset_after_ramp=4u tdet=40.27n
.include $ROOT/benches/timeline.inc
.include $ROOT/benches/one_range.inc
xchannel in range iref thr clk rst_n out vbl hit valid selected vdd vss channel

* the event keeps the phase of t_ready, 15 ns after a rising clock edge, which does not move the power
ievent1 det_current 0 exp(0 {2p/tdet} {t_ready} 0.23n {t_ready + 0.5n} 40n)
.csparam t_stop={t_ready + 4.2u}

.control
set num_threads=1
save i(vdetector) rst_n vdd_pin i(vsupply)
tran 10n $&t_stop 0 $&max_step uic
let idet = i(vdetector)
let supply_v = v(vdd_pin)
let supply_i = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata waves.txt idet rst_n supply_v supply_i
.endc
.end
