Design failures
===============

Each failure met while the first cut was designed, with its cause and the fix. Block failures
were met on each block's own bench, channel failures in the whole-channel benches.

Preamplifier and integrator
---------------------------

- A wide single-finger PMOS did not scale its gate voltage with width. The models stop scaling
  on one wide finger, so every device now uses fingers of 5 um or less.
- A PMOS at L = 0.65 um had a threshold of 0.65 V at slow_cold against 0.42 V at 2 um. The
  mirror units use L = 1 um.
- Zin was 416 ohm at 10 MHz. The common-gate device's overlap capacitance was multiplied at the
  regulator output and the regulator gm was low. The common-gate device went from 160 to 80 um,
  the regulator current from 28 to 50 uA, and the lead-zero resistor grew.
- The integrator had 48 to 51 degrees of margin at 260 MHz, because the shaper's series
  resistor hides its input capacitance at high frequency. A 1 pF MIM on the OTA output fixed it.
- The integrator's DC gain was 36 dB with the folding PMOS and the wide-swing mirror at the
  edge of triode. Wider devices and re-centred cascode bias restored it.
- The 20 pC range gain was 6% high. The nine switched diode gates lagged the diode node through
  a narrow transmission gate, so the gate was widened to about 60 ohm.
- Input noise was 4.4 pA/rtHz from the regulator load's reference and weak-inversion mirror
  units. The load gate got an RC filter, the mirror units got degeneration and more area, and
  the input bias went from 15 to 13 uA.
- Removing the mirror degeneration for headroom raised the noise from 3.5 to 4.2 pA/rtHz. The
  degeneration was kept and the headroom won back with wider units.
- With 65 uA in one mirror unit the common-gate drain sat only 0.03 V above the input at
  slow_cold. A smaller degeneration resistor on a wider unit gives 0.118 V.
- The input sat at 0.237 V at fast_cold with too little regulator gate drive. The regulator NMOS
  was resized, giving 0.261 to 0.340 V over the corners.

Shaper and servo
----------------

- The peaking time was 296 ns with tau = 240 ns, because the 40 ns input decay moves the peak
  by about 55 ns. Rin became three units (tau1 = 225 ns) and R2 C2 was trimmed to 180 ns.
- Shaper output noise was 0.267 mV from the output stage and nulling resistor integrating to
  1 GHz. A 2 pF output shunt, a larger Miller capacitor and an RC filter on the output sink's
  gate bring it to 0.21 mV.
- The servo's baseline offset was -7.4 mV with an OTA gain near 50, because NMOS devices at a
  few nA keep a high drain sensitivity even at L = 8 um. Self-cascoded mirrors fixed it.
- The correction current was noisy (0.99 pA/rtHz) from the flicker noise of a small reference
  mirror. Large bias devices, a 2.4 Mohm and 4 pF gate filter and more sink degeneration bring it
  to 0.5 pA/rtHz.
- The baseline drifted tens of mV after start-up while the gate filter charged from 1.15 uA.
  The filter capacitor went to 4 pF and is bypassed in fast mode.
- A stronger fast-mode tail dropped the fast-mode margin to about 50 degrees. The tail is 9 uA
  with no degeneration.
- In the whole channel, the baseline had not reached vbl 7 us after reset at typical and the
  channel never took its baselines. The servo capacitor starts at 0 V, the source's reference
  took 6 us to settle, and the shaper's own reference filter settles faster than the servo loop
  can follow. The fix switches in a 9x reference leg in fast mode, precharges the servo capacitor
  for about 2 us after a fast supply ramp, and feeds a copy of the shaper reference filter's
  charging current into the virtual ground in fast mode. At slow_cold and slow_hot the baseline
  still swings by 10 to 14 mV around 6 us on the servo's own bench.

Hold and comparator
-------------------

- The vtrk buffer ran to the rail because vbl drove the output side of its mirror, giving
  positive feedback. The inputs were exchanged.
- The vtrk buffer had 24 dB of gain from a short NMOS mirror, now L = 2 um (28 dB).
- The held amplitude was 9 mV low because 10 pF of vtrk decoupling still carried the tracking
  current at the peak. The decoupling is 2 pF and the vtrk input pair and tail are larger.
- The buffer output drifted 118 mV in one open-loop clock from read-switch injection on the bare
  inverting input. A 200 fF MIM and long switches with a wider PMOS were placed on that node.
- Reading a 0.5 V level pulls the floating plate below ground, where short off switches leaked
  from vtrk. Every switch on Av, Bv and the buffer input is L = 0.5 um.
- The comparator's first delay was 64 ns with 4 um loads and a full-current gain stage. Shorter
  loads, a half-current gain stage and a 30 uA tail give 22 to 28 ns.

Channel benches
---------------

- The whole-channel transient ran at 21 s of CPU per simulated us, because a 1 ns print step also
  capped the time step. A 10 ns print step halves it. The rest is the 50 MHz clock and the
  co-simulated sequencer, which force time points at every clock edge.
- The operating point of the channel without its sequencer failed in every stepping method,
  because the servo's DC loop has a very high gain. The static benches set `rshunt=1e12`.
- The integrator and shaper loop gains are below one at low frequency, because the servo takes
  the gain away there. Phase margin is judged at every falling unity crossing.
- After the hold the released capacitor starts tracking and disturbs the shaper output, which
  the peak search picked as the peak. The search now ends at the hold.
- The power bench with the sequencer as the kit's transistor cells runs at about 256 s of CPU
  per simulated us for 186 cells, so it does not fit in CI. It is a make target, and the power
  bench in CI measures the analog channel with the co-simulated sequencer. Its one run so far
  (make power-cells) stopped with 'timestep too small' at the supply bond node 5.07 us into the
  run, just after reset, having used 45 minutes of CPU. No fix has been tried yet.
- A capacitor that starts tracking after a hold dumps its old charge onto the shaper output,
  which kicked the output 40 mV over the threshold for about 10 ns after a range change. The
  one-clock hit restarted the baselines, and every later event fell into the settling. The
  sequencer now restarts settling and baselines only on a hit seen on three clocks in a row.
- The bench reads of a held level were sampled after the next reset when it came less than
  300 ns after a read. A read is now sampled before any following reset.
- Events 1.5 us apart were taken as one, because each event's charge was integrated over 1.5 us.
  The window is 1 us, more than twenty decay times of the detector current.
- At slow_hot the servo start-up overshoots the threshold until about 7 us, so the channel takes
  its baselines after 12 us and the benches' first events, at 11.5 to 12 us, are lost. This is
  still open.
