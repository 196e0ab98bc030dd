noise: equivalent noise charge in the 2 pC range at the shaper output
.include $ROOT/spice/channel.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/static.inc
.param range_select=0 tdet=40.27n
ievent det_current 0 dc 0 ac 1 exp(0 {0.2p/tdet} 2u 0.23n 2.0005u 40n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(lo_shaper) ievent dec 20 100 1g 1
setplot noise2
wrdata noise_total onoise_total
print all > noise_devices
tran 1n 4u
let idet = i(vdetector)
let shaper = v(lo_shaper)
wrdata noise_pulse idet shaper
.endc
.end
