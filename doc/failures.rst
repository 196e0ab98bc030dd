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
- The mirror's diode units shared one metal3 line of 0.3 um and about 655 um, which the
  capacitance-only extraction hides. At full scale in the 20 pC range (515 uA over ten units) it
  dropped about 60 mV from the common gate to the far unit, computed at 88 mohm a square. The line
  is now 5.4 um wide, which drops 3.3 mV there (2.8 mV at the output unit, 0.5 mV in the 2 pC
  range), and the common gate's drain climbs to it on four risers instead of one.
- The preamplifier's own input impedance bench held the virtual ground at 0.425 of vdd, where the
  channel holds it at vri, 0.575 of vdd. It now uses vri's level. The row moved by less than
  0.1 ohm (251.5 ohm at slow_hot on the drawn preamplifier).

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
- A read near mid supply rang. On the channel bench at slow_cold (`signoff sim` on commit fcbc3ba,
  extracted preamplifier and integrator, every other block schematic) the 1 pC read, a step of
  228 mV to 0.52 V, overshot by 66 mV and rang at about 29 MHz. The output was 7.6 mV off its final
  level at the valid toggle and 12.5 mV off 9 ns later. The output-side read switch was a minimum
  transmission gate, and near mid supply at 1.08 V both of its devices are nearly off. Its
  resistance in series with the hold capacitor, against the 200 fF on fb, put a pole near the
  buffer's crossing. A deck of the bias and hold alone (schematic, ideal supply) gave 62 degrees
  parked and 61 degrees reading at the top of the range, but 28 degrees reading with the output at
  0.53 V. That switch is now eight times wider, which costs nothing in the held charge because its
  charge goes to the driven output, and the Miller resistor is 1.6 kohm instead of 1.0 kohm. The
  stability bench took the buffer only parked and did not see this. It now also takes it reading a
  capacitor at mid supply and at the top of the held range, and the whole-channel benches read
  the output at the valid toggle. On the old hold that bench gives 62.0 degrees parked, 27.4
  reading at mid supply and 60.1 reading at the top at slow_cold.
- On the same hold-alone deck, output-side switches two, four and eight times wider left 39, 48
  and 55 degrees at 0.53 V with the old Miller resistor. A fb-side switch four times wider added
  2 degrees and half the 200 fF on fb added 3. A 2.1 kohm Miller resistor reached 68 degrees but left
  a slow tail, 0.99 mV at the valid toggle after a 0.55 V read, against 0.68 mV with 1.6 kohm.
  A 500 kohm and 1 pF filter between vbl and the buffer's reference gate took that figure to
  0.13 mV, but the channel bench at fast_cold gave 0.46 mV with it against 0.34 mV without it. The
  first stage's output moves with the held level, and its charge through the reference gate then
  shifts the filtered reference, which recovers over 0.5 us. The filter was not kept.
- With the fix (commit 59bdef3) the stability bench (`signoff sim`, schematic hold, extracted
  preamplifier and integrator) gives the margins below, and the channel bench's reads are within 0.19 mV (slow_cold),
  0.22 mV (slow_hot), 0.24 mV (typical) and 0.34 mV (fast_cold) of their final level at the valid
  toggle. On the transfer bench the full-scale reads are within 0.50 mV (fast_cold), and the worst
  read is the first baseline after the range change, 0.70 to 0.83 mV off at the four corners. About
  half of that is a supply glitch at the valid edge, and the rest comes from the released capacitor,
  which dumps a full-scale charge into vtrk when it starts tracking 80 ns before valid.

  ========== ====== ====================== ============================
  corner     parked reading at mid supply reading at the top of range
  ========== ====== ====================== ============================
  typical    65.1   66.3                   66.7
  slow_cold  69.0   62.0                   70.0
  slow_hot   63.2   62.8                   65.1
  fast_cold  63.4   65.5                   65.4
  ========== ====== ====================== ============================

- The wide switch breaks one clock before park closes, and its charge reaches fb through the
  released capacitor while the fb-side switch still conducts. On the channel bench at slow_cold the
  output moved by 78 mV in that open clock after the 0.52 V read was released, and open_loop_mv rose
  from 27 to 87 mV. On the hold-alone deck the release of a 0.55 V read moved it by 117 mV, where it
  had moved by 25 mV. Park brings it back within its clock.
- The first clean-clone run with the reading case (commit 6d5ac25) found no operating point for
  the stability bench's buffer read at the top of the range at slow_cold, where the earlier
  single-block runs had found one. KLU failed there with the output at 0.84 V and converged at
  0.83 and 0.85 V (ngspice on the run folder's deck), and the default solver converged at 0.84 V.
  The reading case now takes the default solver and the preamplifier's points keep KLU. The bench
  then converged at the four locked corners (`signoff sim` of the stability bench, commit 6d5ac25
  with that change).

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
- At slow_hot the servo start-up overshot the threshold until about 7 us, so the channel took
  its baselines after 12 us and the benches' first events, at 11.5 to 12 us, were lost. The
  overshoot comes from the preamplifier waking up after the supply (see the corners section
  below); the benches with a fast ramp now release reset after it is over.
- The stability bench found no operating point at the 20 pC range's signal-current points at
  slow_cold and fast_cold (every stepping method and the transient operating point failed), and
  ngspice then stopped the deck, so none of the six loops had a figure at those corners. A DC
  sweep of the signal current walks to the same point without trouble, and the point converges
  from scratch in 4 s once the return at the virtual ground has a compliance, so the ideal
  current source that returned the mirrored signal current was the cause. The return is now a
  10 kohm resistor from a source set for that current at vri. It leaves 1.2 uA to the integrator
  and moved the typical margins by less than 2 degrees; at rest it is open.

Corners and mismatch
--------------------

- The mirror's nine switched diode gates joined the diode node through a transmission gate of
  about 400 ohm at slow_cold, and its lag raised the 20 pC range gain to a ratio of 0.1027 on the
  preamplifier bench. Every diode gate is now tied to the diode node, and the nine extra units are
  switched in their source line, with an always-on copy of the switch on the two fixed units so
  all eleven see the same series resistance. The ratio is 0.1008 to 0.1014 on eight mismatch
  samples at typical and slow_cold.
- The input sink units sat 17 to 26 mV inside triode where the input falls to 0.23 V (ff, 1.08 V,
  85 C). The 4/10 units with 170 um rppd needed more headroom than the input gives. The units are
  now 20/2 with 52 um rppd and keep at least 53.8 mV at every locked and crossed corner. This
  costs white noise, 3.89 pA/rtHz at the input against 3.27 before, because the shorter
  degeneration lets more of the sinks' channel noise through. Every sizing that met the margin
  (W/L 2.5 to 40, resistors 40 to 130 um) gave 3.85 to 3.90 pA/rtHz.
- The integrator's NMOS cascode xmnc1 sat 32 to 132 mV inside triode, and re-centring the
  cascode bias could not fix it. With the mirror gate taken straight from the diode node, xmns
  has only 0.19 V of gate drive at fast corners and 85 C, which must cover the drain voltages of
  both xmns1 and xmnc1. A 0.2 V level shift (90 kohm with a 0.6 pF bypass, fed by a matched
  current pair) now sits between the diode node and the mirror gates. The folding sources moved
  from 85 to 70 uA for headroom. Every OTA device keeps at least 54.9 mV at rest at the eight
  corners.
- The comparator's hysteresis came from a cross-coupled load and spread from 0 to 4 mV with
  mismatch, and a 10% width change moved it from 1 to 13 mV. A current steered into the load nodes
  scaled with the pair's gm and spread over temperature. The hysteresis is now 1 uA switched into
  a matched rppd gate resistor while hit is high, 3.3 to 3.9 mV over 30 mismatch samples. A first
  version with a matching sink on the input pin put the source-sink mismatch into the threshold
  resistor and stalled transients, and was dropped.
- The servo's offset at typical was 3.9 mV (1 sigma). Its pair went to 100 um2 and its mirrors to
  400 um2 with self-cascoded outputs, and a 2.5% wider sense device cancels the systematic part
  left by the finite gain.
- With the 20/2 sink units the preamplifier's output sank 1.2 to 2.3 uA more than its mirror gave
  in the 2 pC range, because the output sinks' drains sit about 0.45 V above the input sinks'
  and channel-length modulation at L = 2 um adds about 14%. That used up the servo's range, and
  at slow_hot the baseline never came under the threshold after reset, so the 2 pC range held no
  event. The output sink units are now 17 um wide against 20 um for the input units, which
  leaves -0.28 to 0.76 uA at the eight corners in the 2 pC range and -0.03 to 1.11 uA in the 20 pC
  range (schematic, the preamplifier with its output held at vri).
- The larger servo mirrors left the fast-mode loop with 38 degrees and it rang with a period of
  about 4 us. A 15 kohm lead resistor in series with the integrating capacitor in fast mode fixed
  it.
- With the larger mirrors the baseline drifted 10 to 20 mV below vbl for tens of microseconds
  after fast mode, because mirror nodes of several pF charged at the fast-mode tail current and
  relaxed at nanoamps. The fast-mode settling from a rail also grew to 6.9 us at slow_hot and
  7.6 us at ff, 1.08 V, 85 C.
- The stability bench's operating point failed at 250 uA in the 20 pC range once the drawn
  integrator was simulated, and every rppd body of the extracted netlists formed a node that only
  capacitors touched. The layout scripts drop those capacitors (about 3 fF a resistor) and the
  static benches shunt every node with 1 Gohm instead of 1 Tohm.
- The margin script printed 431 to 436 degrees for the shaper. Its loop gain, broken inside the
  closed servo loop, gains a full turn of phase lead through a resonance near 18 kHz, and a sweep
  of 200 points a decade showed the same turn, so it is not a sampling fault. A margin above 180
  degrees is now taken modulo 360. The loops are swept at 50 points a decade.
- The static benches found no operating point at slow_cold with the node shunt at 1 Gohm, and a
  100 Mohm shunt converged with the baseline 160 mV off, because the servo's few nanoamps could no
  longer hold its capacitor. A 2 Gohm shunt converged in the 2 pC range with the baseline 3.7 mV
  above vbl but not in the 20 pC range, and 1.5 Gohm converged in both.
- A clock source without breakpoints (a smooth 0.5 ns edge from a behavioural source, with 5 fF
  on the pin) was tried to cut the whole-channel run cost. It ran about 1.6 times slower than the
  pulse source, so the pulse source stays.

Preamplifier loop at signal current
-----------------------------------

The stability bench takes the regulation loop at rest and at 50% and 100% of the full-scale peak
current in both ranges (25 and 50 uA, 250 and 500 uA). At rest it keeps 50 to 51 degrees, but on
the drawn preamplifier at typical the 2 pC range keeps only 34.6 degrees at half and 25.6 at full
current, and the 20 pC range has no margin at either point (-252 and -259 degrees). A 20 pC event
at fast_cold with a 20 ps step rings at the input at about 130 MHz, 196 mV peak to peak, for about
80 ns, with gear and with trapezoidal integration. The row pm_preamp stays unmet.

At full current the input pole moves to a few hundred MHz and the loop gain becomes the
regulator's own gain. The input impedance at rest needs about 13 from the regulator at 10 MHz,
so the regulator still has gain where the 100 nH supply bonds resonate with the chip (130 MHz and
near 1 GHz). With both bonds shorted the 20 pC points are stable, so the common-gate current
returning through the bonds, which moves the chip against the detector's ground, closes the
unstable path. Each attempt below was made on the preamplifier schematic with the detector and
the bonds, mostly at fast_cold.

1. Shunt and series damping: a capacitor of 0.5 to 2 pF at the regulator output, an input RC
   snubber of 100 ohm and 10 pF, damped supply decoupling, a 2 to 5 kohm gate resistor, a 200 ohm
   common-gate source resistor with the snubber, and a series RC from the regulator output to the
   input. The snubber held the 2 pC range (rest 66.9, full 39.6 degrees), but the 20 pC points
   stayed negative, and the output capacitor raised the input impedance to 606 ohm.
2. A soft clamp, a PMOS from the regulator output to vss with its gate on the input, which
   conducts as the common-gate gate rises with the signal. It fixed the 2 pC range (64.8, 60.3 and
   60.2 degrees at fast_cold on the channel bench), but the 20 pC points stayed near -240 degrees
   and the input impedance at slow_hot rose to 327 to 384 ohm, because the clamp's rest current
   spreads from 0.24 uA at fast_cold to 4.3 uA at slow_hot.
3. A capacitor from the regulator output to the input, as a lead-lag, alone and with the
   regulator current raised to 100 to 125 uA. It removed the bond-path crossings. The best version
   (125 uA load, 64 um regulator, 16 um clamp) reached 61, 46, 40, 61, 27 and 25 degrees at
   fast_cold with 288 ohm at slow_hot, and the cleanest (100 uA, no clamp) 58, 42, 36, 57, 21 and 16
   degrees with 289 ohm. Extraction adds about 20 ohm, so neither leaves room under 300 ohm, and
   neither reaches 45 degrees in the 20 pC range. A variant that kept the lead network still rang
   at 119 mV peak to peak for about 30 ns.

The later attempts below were made on the extracted preamplifier of commit fcbc3ba, with hand
decks built from the stability bench's deck (ngspice on a copy of its run folder, every other block
schematic), which took the loop at rest and at 12.5, 25, 50, 75 and 100% of the peak current in
both ranges, with an ideal resistor and capacitor between the chip's vdd and vss. Device sizes were
changed in the extracted netlist itself.

4. Supply decoupling alone. Without it the points at fast_cold were 47.5, 41.7, 37.8, 32.5, 28.9
   and 25.9 degrees in the 2 pC range and 47.6, 15.4, -4.8, -35.9, -231.4 and -239.4 in the 20 pC
   range. With 200 pF and 10 ohm the worst was 45.0 degrees at 12.5% of the 20 pC range (62.5 uA),
   43.6 at typical and 43.8 at slow_hot, so the decoupling alone misses the row at the
   intermediate currents that the stability bench did not take. The damping resistor moved the
   worst point by little (5 ohm 45.7, 20 ohm 43.6, 30 ohm 42.2 degrees at 200 pF, 400 pF and 10
   ohm 44.7). With both bonds shorted the worst point was 39.8 degrees, so the loop itself has too
   little margin once its input pole, which moves from about 6 MHz at rest to over 100 MHz at full
   current, comes up to the regulator's output pole near 35 MHz.
5. A stronger regulator. Doubling the load current with the lead-zero resistor halved gave 54.0
   degrees at fast_cold and 52.1 at slow_hot, with 251 ohm at slow_hot, but at slow_cold the 75%
   and 100% points of the 20 pC range read -206 and -207 degrees. The doubled current lifted the
   input by 30 mV, so the common-gate drain sat only 0.117 V above the input and the load 0.08 V
   below vdd at full current, the loop's low-frequency gain fell from 27 to 1.75, and it crossed
   again near 1 GHz. The regulator device was then scaled with the load so that the input level
   holds. With it the resistor trades margin for input impedance: a half gave 48.4 degrees and 221
   ohm at slow_hot, 0.4 gave 50.9 and 237 ohm, 0.35 gave 52.6 and 246 ohm. Doubling the lead-zero
   capacitor added no margin and raised the impedance to 258 ohm. The ENC at slow_hot stayed at
   2.41 fC with the 0.35 sizing (noise bench, same netlist).

The preamplifier now has a regulator of twice the current (a 1:38 load mirror of 304 um and a
96 um regulator device), a lead-zero resistor of 46 um instead of 130 um, and its own supply
decoupling of 110 pF of PMOS gate behind 20 ohm of rppd, drawn beside the input devices
(spice/decoupling.spice). The decoupling is one extracted device of 912 fingers and one resistor,
so the preamplifier extracts to 58 MOS, 38 rppd and 13 MIM devices. It takes about 99 by 190 um
(18,700 um2), and the preamplifier's bounding box grew from 144,533 to 164,233 um2. The PMOS gate
leaks under 4 uA at ff and 85 C, where an NMOS gate of the same area leaks about nine times more.
The damping resistor is about half of the 43 ohm that 200 nH of bonds and 110 pF give, so the supply
loop rings with a Q near 2. A lower resistance kept a degree or two more margin but rang longer
(below).

On the drawn preamplifier (`signoff sim` of the stability bench, extracted preamplifier and
integrator) the worst point is 12.5% of the 20 pC range's peak current at every corner:

================================  ===========  ===========  ===========  ===========
point (degrees)                   typical      slow_cold    slow_hot     fast_cold
================================  ===========  ===========  ===========  ===========
rest, 2 pC / 20 pC range          63.7 / 62.9  61.1 / 59.9  63.6 / 62.7  64.4 / 63.7
full current, 2 pC range          54.0         54.8         54.7         55.4
12.5% of the peak, 20 pC range    51.3         50.9         50.7         53.8
full current, 20 pC range         65.5         79.9         62.5         72.9
================================  ===========  ===========  ===========  ===========

The regulator's gain still does not fall with the signal current, so the intermediate currents
stay about 10 degrees below the rest points.

A 20 pC event in the 20 pC range with 20 ps steps was first taken on the channel core without its
sequencer, from the static benches' set-up. It showed a burst of 17 mV at the input 52 to 60 ns after
the event. That is where the shaper output crosses the threshold: the static benches hold hit low
with a source, and the comparator's output stage then drew 0.67 mA through it, which moved the chip
against the detector's ground. The ringing bench therefore takes the preamplifier with the bias,
integrator and shaper only. On that deck with the extracted preamplifier of commit fcbc3ba at
fast_cold, the input showed 19 extremes from 30 to 130 ns after the event without decoupling
(110 mV peak to peak) and 2 with 200 pF and 10 ohm. With the stronger regulator and 150 pF, 5, 10,
20 and 40 ohm gave 5, 4, 0 and 0 extremes. On the drawn preamplifier the bench counts 2 extremes at
fast_cold, a single overshoot of 0.3 mV about 40 ns after the event, and none at the other
corners.

Peaking time at the corners
---------------------------

- The peaking time reached 346.8 ns at slow_hot in the 20 pC range against 340 ns. A deck of the
  channel core alone, compared with an ideal RC shaper driven by the recorded integrator output,
  showed that the shaper amplifier's closed-loop delay added 20 ns at fast_cold and 40 ns at
  slow_hot to the RC spread of the kit's rppd and cmim corners. The amplifier now runs at three
  times the current (250 uA), R2 C2 is 153 ns, and R2 and the divider's lower leg lost one unit
  each to hold the gain. On that deck every event of a quarter of range or more peaks between
  222 and 339 ns at the four corners, so the margin is 1 to 2 ns at each end.
- The transfer bench's peak search ends where the hold opens, and with the first shaper the
  pulse at slow_hot was still rising there, so the bench printed the hold's time (346.8 ns)
  where the true peak was 363 ns. A peak that is still rising where the search ends now leaves
  its figure out, so its row fails, and the peak is refined by a parabola through the largest
  sample and its neighbours, because the run's time points are up to 10 ns apart.
- Two trials were rejected: a Miller capacitor of 1.0 pF left 42.4 degrees at fast_cold, and R2
  of 11 units dropped the gain to 205 mV/pC at slow_hot.

Whole channel at the corners
----------------------------

- With reset released 1 us after a 1 us supply ramp, the baseline swung through the threshold for
  about 2 us at slow_hot while the preamplifier and the references settled, the settling count
  restarted, and the benches' first events fell into it. The benches with a fast ramp now hold
  reset 5 us after it.
- After power-up the baseline at slow_cold and slow_hot crept up by about 8 mV within 12 us of
  the fast mode's end, and once it neared the falling trip point (8.9 mV above vbl) hit stayed
  high after an event and the 2 pC range held nothing more. Removing the servo's 9x reference
  copy was tried first and made slow_cold worse. The cause was the sense transconductor: the
  gate line of its PMOS output mirror (about 1.8 pF) couples up to vdd during the ramp and only
  the few nA of its diode branch pull it down, so at slow_hot it was still 0.14 V above its
  operating point when the fast mode ended. Every coulomb that moved it was missing from the
  mirror's output and landed on the integrating capacitor, which the normal loop, with its time
  constant of hundreds of microseconds, could not take back. Raising the tail current five or ten
  times only brought the creep sooner. A PMOS follower now drives the mirror gates from the diode
  side's drain, and in fast mode the NMOS mirror diodes are held on a replica, so the capacitor
  stays flat after the fast mode.
- The fast mode ended 3.6 to 9.5 mV above vbl, because the fast transconductor's output had to sit
  at the sink's gate level of 0.53 to 0.65 V, which left its cascodes and pair in triode and its
  gain at 20 to 50. Its output is now a folded cascode, its pair's gates are switched so the tail
  collapsing at the end of fast mode no longer pulls vbl down by 8 mV, and the fast mode ends
  within 1.7 mV of vbl at the eight corners. A resistor lifting the diode side with and without
  the cascodes, a longer mirror, a slowly fading tail and a tail boosted in fast mode were tried
  on the way and each left 5 to 57 mV at one corner.
- With the creep gone, the shaper's reference filter (20.4 pF with the divider's 45 kohm, 0.92 us
  at typical and 1.4 us at slow_hot) set the start-up. It was still settling when a 120-clock fast
  mode ended, and its error reaches the shaper output four times over, so the baseline then moved
  by about 22 mV. The filter is now 5.1 pF (0.23 us), which adds about 0.02 fC to the ENC, and the
  servo's feed-forward copy of it was removed, because a scaled copy did no better.
- After a 1 us supply ramp the preamplifier's load-mirror gate filter starts at vdd, so its input
  comes up 0.7 us (typical) to 1.4 us (slow_hot) after the ramp. Until then the integrator sits at
  its rail and the fast loop drives the servo capacitor to about 0 V, and on the way back the
  shaper output rises 100 to 220 mV above vbl for 0.9 to 1.4 us. A hit then restarts the settling
  count, which is the designed behaviour, but it moves the channel's ready time. The whole-channel
  decks with a 1 us ramp therefore hold reset 4 us after it. A 10 us ramp shows no such hit. A
  faster preamplifier gate filter and a clamp on the fast output were tried and each still left a
  hit; a fix needs the preamplifier to wake with the supply, which is a change to the drawn block.
- Events 1.5 us apart in the channel bench lost the second event at typical, because the shaper
  had not fallen under the falling trip point 1.5 us after a 1 pC event. The bench's events are
  2 us apart again.
- The first clean-clone run with the new servo found no operating point for the static benches at
  slow_cold. With the fast transconductor's tail, folding sinks and cascodes all off in normal
  mode, its tail and folding nodes floated, and Newton failed at slow_cold in both ranges while a
  servo without those branches converged. Three normal-mode switches now park them at vss, and
  the operating points of the zin, noise and stability decks converge at the four locked corners
  (tested as single operating points, before the next clean-clone run).
- The same run printed no peaking time for the 2 pC range at slow_cold and slow_hot, because the
  shaper output was still rising where the hold opened, lost one 20 pC range event at slow_hot,
  and gave gain ratios up to 0.1076 on three slow_cold samples. The two notes below give their causes
  and fixes.
- The hold's first switch opened 8 clocks after the synchronised hit, 307 ns (slow_cold) and 327 ns
  (slow_hot) after a full-scale 2 pC range event, while that range's shaper peaks at 321 to 338 ns
  there. The held level was taken on the rising edge and the bench saw no peak. The count is now 9
  clocks, so the hold opens after the peak at every corner. The transfer bench (extracted
  preamplifier and integrator, `signoff sim` on commit bb39ee9 with the count of 9) then gave 322.0
  and 336.3 ns at slow_cold and slow_hot, 282.5 ns at typical and 237.7 ns at fast_cold, where the
  held gain fell from 275.6 to 267.1 mV/pC because the hold now comes about 50 ns after the peak.
- Events were lost or held a clock early at random, most often at the slow corners: a 1.5 pC event
  in one slow_cold ratio sample and a 1 pC event in one slow_hot sample never held, the transfer
  bench's 10 pC event at slow_hot never held (43 % FS of INL), and another slow_cold sample held
  its 1.5 pC event 40 ns early and 15 mV low (ratio 0.1080). The benches' input bridge to the
  sequencer had two switching levels, 0.45 and 0.55 of vdd, and a time point between them reached
  Icarus as x. A clock edge through x counts as two rising edges, so the count jumped a clock
  (5 to 7 times in a run), and a hit edge that fell within a fraction of a nanosecond of a clock
  edge was sampled as x and never left the synchroniser. The bridge now has a single level, as a
  flip-flop resolves one way or the other. Rerun from the same decks, the four cases gave ratios
  of 0.1021, 0.1020 and 0.1039 and an INL of 0.32 % FS, with no double clock and no unknown hit.
- The next clean-clone run (commit b9c7cca) still found no operating point for the zin bench at
  slow_cold in the 20 pC range on the extracted preamplifier, where the schematic had converged.
  The static benches' node shunt of 1.5 Gohm no longer converges at every corner with this servo.
  5 Gohm converged at rest at the four corners, but not at the stability bench's 20 pC points at
  fast_cold nor its 50 uA point at slow_cold, so the shunt was left as it is.
- The cause is the comparator. Its hysteresis switch follows hit, so a Newton step that lifts hit
  pushes 1 uA into the comparator's own input, and the operating point search fails at a few of
  the static points, different ones for every shunt value and solver. With the comparator's
  hysteresis devices removed, every point converged. The static benches now hold hit low with a
  source, which carries only leakage because hit is low at rest. Tested as single operating
  points at the four locked and four crossed corners, at rest and at the four signal currents (48
  points), this converged everywhere with shunts of 30, 100 and 300 Gohm and the KLU solver, and
  at 46 of 48 with the default solver. The shunt is now 100 Gohm, which keeps the shaper baseline
  within 2.3 mV of vbl, where 1 Gohm had left it 9 to 43 mV above vbl with hit high. The stability
  bench uses KLU. The noise analysis cannot run with KLU, and its rest points converge with the
  default solver.


Hold instant and range changes
------------------------------

Figures in this section are from `signoff sim` on decks of the phase bench's kind, a full-scale
2 pC range event held at phases 0 and 10 ns after a rising clock edge, with the extracted
preamplifier and integrator and every other block schematic.

- Every whole-channel deck started its events 15 ns after a clock edge, so no figure saw the
  phase. With the count of 9 the hold came 72 and 82 ns after the shaper peak at fast_cold, and
  the two held levels differed by 1.9% (2.1% in the 20 pC range), against 0.75% at typical and
  0.35% at slow_hot, where the holds came 4 ns before and 6 ns after the peak. The benches now
  spread their events over the four phases and the phase bench holds one event at two of them.
- No single count meets the phase row at both extreme corners. With a count of 7 the phase
  bench gave 1.09% at fast_cold (holds 34 and 44 ns after the peak) and 1.25% at slow_hot
  (34 and 42 ns before it). Counted from the hit, the peak moves by about 73 ns from fast_cold to
  slow_hot, and the tracking capacitor lags the shaper by up to about 25 ns at slow_hot, which
  moves the best hold later still. The count is now set in every settle from a replica of the
  shaper's rppd and mim (spice/replica.spice), whose time runs from 1127 ns at fast_cold to
  1711 ns at slow_hot on a deck of its own. Over the corners the peak after the hit moves by one
  clock for every eight clocks of that time, and the sequencer divides by eight. The count is
  5 at fast_cold, 7 at typical and 9 at the slow corners, and the phase bench gives 0.30, 0.16,
  0.18 and 0.25% at fast_cold, typical, slow_cold and slow_hot, with the holds 4 ns before to
  12 ns after the peak.
- The first phase deck held two events, and the first of them read low for a reason other than
  its phase. In a deck of four events at slow_hot, two at each phase, an event whose other
  capacitor read the baseline was held 4.0 mV (0.9%) lower than the same event while the other
  capacitor read a full-scale level, and the two events of the other phase matched within
  0.1 mV. The phase bench therefore starts with a third full-scale event, so that both measured
  events follow a full-scale read at the same spacing.
- A peak search that ran past the hold found the ringing of the hold's switch edges instead of
  the peak. At slow_hot the vtrk-side switch opening rang the shaper output up to 2 mV above the
  pulse's own top for about 5 ns, and the peaking time read 342 instead of 336 ns. The search
  now ends 1 ns before the released capacitor starts tracking and leaves out 10 ns after each of
  the three switch edges before that.
- With the range pin moved while running, the first cut of the sequencer's restart broke the
  read switches on the clock that found the change and closed park one clock later. In the read
  gap of a swap the buffer was then open for two clocks, which the logic bench flagged. Park now
  closes at once when no capacitor is read.
- The first clean-clone run with the range change and no reset (commit 6d5ac25) lost both 20 pC
  range events of one ratio run, fast_cold sample 3, which printed a ratio of 0. After the change
  the baseline step and the tail of the 1.5 pC event 1 us earlier lifted the shaper output to
  about 368 mV for 0.5 to 1 us, against a threshold near 362.5 mV, so hit restarted the settling
  and the first baseline read came 4.27 us after the change instead of 3.53 us. Every other run
  of the 32 read it within 3.69 us. The decks had kept only 0.5 us in hand, so the 1 pC event
  came before the channel was ready. The two-range decks now keep 1 us more in hand after a range
  change, which costs about 13 s of CPU a run.


CI time
-------

- The whole CI took 32 to 34 minutes on 8 cores and one transfer run 8.0 to 8.9 minutes, against
  30 and 8. About 60% of a whole-channel run's CPU time goes to the clock source's edges, each a
  breakpoint for the whole matrix, and every run clocked its supply ramp and the reset after it
  (5 us, or 11 us in the channel bench) for nothing. The clock reaches only the sequencer, whose
  reset holds every output without it, so the decks now start the clock 95 ns before rst_n rises
  and stop it during the reset after a range change. Icarus applies the asynchronous reset only on
  an edge, so rst_n is driven high for the first 10 ns and then asserted. The channel bench then
  ran in 178 to 189 s instead of 311 to 322 s at the four corners with the same held errors, and a
  typical ratio run takes 18748 time points instead of 26092 with the same ratio to within 0.00001
  (`signoff sim` on both decks, eight runs sharing the cores).
- The first clean-clone run with the clock stopped in reset lost two of the 32 ratio runs (slow_cold
  sample 4 at 4.48 us and fast_cold sample 2 at 12.72 us) to 'timestep too small', each where the
  comparator flipped during a reset. The clock's breakpoints had kept every step short, and
  without them the steps grew to the 10 ns limit. The decks now cap the step at 5 ns, which let
  both runs finish (ngspice on their run folders) for about 3% more time points. A cap of 3 ns
  cost 17% and 2 ns more.
- The transfer bench still took 43054 time points at slow_hot. Its two smallest events in each
  range are now followed 1.5 us later instead of 2 us, where their tails are 1 to 2 mV, which
  brings it to 37750. The pile-up moves the INL at slow_hot (extracted preamplifier and
  integrator) from 0.32 to 0.39% FS in the 2 pC range and from 0.20 to 0.27% FS in the 20 pC
  range. Dropping the 10% events instead gave 33921
  time points and 0.33 and 0.26% FS, and the KLU solver saved nothing (ngspice on the same deck,
  three runs sharing the cores).
- Starting the decks from an operating point with the supply up was tried first. At typical it
  converged, but at slow_cold Newton found none with the sequencer's outputs all low at time zero
  (servo off, every switch open), the transient operating point took over, and the channel had not
  settled 7 us later, so the 2 pC range held nothing. Spacing all of the transfer bench's events
  1.5 us apart was also rejected, because the shaper's tail is still 5% of the peak 1.5 us after
  an event and would pile up on the larger events.
