stability: loop gain at each break with the detector attached, the buffer parked and reading
.include $ROOT/spice/channel.spice
.include $ROOT/benches/pins.inc
.include $ROOT/benches/static.inc
.param range_select=0 signal=0

* steady signal current
* The integrator cannot hold the mirrored dc current of a steady signal, so the bench returns it at
* the virtual ground, as the detector source draws it at the input. The return is 10 kohm from a source
* set for that current at vri, because an ideal current source there leaves Newton no path to the
* operating point at the 20 pC range's currents. It is open at rest, where every loop is taken.
isignal det_current 0 dc {signal}
rreturn vg vreturn {signal > 0 ? 10k : 1t}
vreturn vreturn 0 {vri_fraction*vdd - signal*(1-0.9*range_select)*10k}
.param vri_fraction=0.575

* held charge of capacitor b
* The bench has no held charge, so 10 Mohm in series with a source across capacitor b sets its plates
* for the reading case. Their corner, 8 kHz with 2 pF, is far below the buffer's crossing. A gigaohm
* would not do, because the gate of the closed fb-side read switch leaks about 0.5 nA into the plates
* at fast_cold.
rheld xcore.xhold.bv held_plate 10meg
vheld xcore.xhold.bi held_plate 0
.csparam supply={vdd}
* vbl sits at 0.265 of vdd, so the top of the range, vbl + 0.55 V, stays under vdd - 0.15 V at every
* corner, and the middle level puts the output at mid supply, where both devices of the output-side
* read switch are weakest
.csparam held_top=0.55
.csparam held_mid={0.235*vdd}

* the default solver lost the operating point at two signal points of the locked and crossed corners,
* where KLU kept every one
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* every loop at rest in the 2 pc range
foreach loop preamp integrator shaper buffer servo track
  alter vp_$loop acmag = 1
  ac dec 50 0.1 10g
  wrdata loop_voltage_$loop v(lo_$loop) v(li_$loop)
  alter vp_$loop acmag = 0
  alter ip_$loop acmag = 1
  ac dec 50 0.1 10g
  wrdata loop_current_$loop i(vp_$loop)
  alter ip_$loop acmag = 0
end

* buffer reading capacitor b at mid supply and at the top of the held range, then parked again.
* KLU lost the operating point at the top of the range at slow_cold, where the default solver
* found it, so the reading case takes the default solver.
set levels = ( mid top )
set held = ( $&held_mid $&held_top )
option sparse
alter vpark = 0
alter vrb = $&supply
foreach index 1 2
  alter vheld = $held[$index]
  op
  let read_level = v(out)
  echo "buffer reading b at $levels[$index], output at $&read_level V"
  alter vp_buffer acmag = 1
  ac dec 50 0.1 10g
  wrdata loop_voltage_buffer_read_$levels[$index] v(lo_buffer) v(li_buffer)
  alter vp_buffer acmag = 0
  alter ip_buffer acmag = 1
  ac dec 50 0.1 10g
  wrdata loop_current_buffer_read_$levels[$index] i(vp_buffer)
  alter ip_buffer acmag = 0
end
alter vrb = 0
alter vpark = $&supply
option klu

* preamplifier at an eighth, a quarter, half and all of the peak current, 50 ua and 500 ua at full
* scale. The margin is least between an eighth and a quarter, where the input pole has come up to the
* regulator's own pole.
set points = ( eighth_2pc quarter_2pc half_2pc full_2pc rest_20pc eighth_20pc quarter_20pc half_20pc full_20pc )
set signals = ( 6.25u 12.5u 25u 50u 0 62.5u 125u 250u 500u )
set ranges = ( 0 0 0 0 1 1 1 1 1 )
foreach index 1 2 3 4 5 6 7 8 9
  alterparam range_select = $ranges[$index]
  alterparam signal = $signals[$index]
  reset
  alter vp_preamp acmag = 1
  ac dec 50 1k 10g
  wrdata loop_voltage_preamp_$points[$index] v(lo_preamp) v(li_preamp)
  alter vp_preamp acmag = 0
  alter ip_preamp acmag = 1
  ac dec 50 1k 10g
  wrdata loop_current_preamp_$points[$index] i(vp_preamp)
  alter ip_preamp acmag = 0
end
.endc
.end
