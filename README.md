# cabin-shaper energy channel

The energy channel of a small-animal PET front end on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
0 to 85 C). It takes the anode charge of a microchannel-plate photomultiplier and holds a voltage
proportional to it, 250 mV/pC in the 0 to 2 pC range or 25 mV/pC in the 0 to 20 pC range, selected
by a static pin. A regulated-cascode common-gate input keeps the anode at a low impedance and
conveys its current through a PMOS mirror of ratio 1 or 1/10 into a charge integrator. A CR-RC
shaper with pole-zero cancellation makes a unipolar pulse, a slow servo holds its baseline on vbl,
and a comparator and a clocked sequencer sample the peak onto one of two hold capacitors, which a
buffer drives off the channel while the other waits for the next event.

```
                                             +--- baseline servo <-------------+ quiet, fast
                                             |    (+-1.5 uA into vg)           |
 in --[preamp: RGC, mirror 1 or 1/10]--vg--[integrator 6 pF || 50k]--io--[shaper CR-RC]--so--+
         ^ range                                                                      |       |
 iref --[bias]--> every block, vri, vbl                              [comparator]<--thr       |
                                                                          | hit               |
 clk, rst_n ------------------------------> [sequencer] <-----------------+                   |
                                                 | switch controls, valid, selected            |
                                                 v                                             |
                                      [hold: 2 x 2 pF, vtrk buffer, park, output buffer] <-----+
                                                 |
                                                out (2 pF)
```

## Results

The preamplifier and integrator are simulated from their extracted layouts (capacitance only,
parallel fingers merged), and every other block from its schematic with estimated wire loads.
The figures come from `signoff run signoff/channel.toml` in a clean clone of commit b9c7cca,
which ended SIGNOFF FAIL because of note (1). "None" marks a run that gave no figure. A run writes its
full table to `build/signoff/channel/spec/table.md`.

| row | limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| gain, 2 pC range (mV/pC) | 200 to 300 | 256.5 | 232.5 | 227.3 | 275.6 |
| gain ratio, 20 pC over 2 pC, 8 samples | 0.095 to 0.105 | 0.1002 to 0.1016 | 0.0998 to 0.1080, one sample lost | 0.1017 to 0.1085 | 0.1019 to 0.1037 |
| INL, 2 pC range (% FS) | at most 2.5 | 0.16 | 1.23 | 0.41 | 1.06 |
| INL, 20 pC range (% FS) | at most 2.5 | 0.36 | 1.52 | 43.1, the 10 pC event not held | 0.61 |
| ENC, 2 pC range (fC rms) | at most 3 (stretch 2) | 2.15 | 2.23 | 2.45 | 1.94 |
| Zin up to 10 MHz, 2 pC / 20 pC range (ohm) | at most 300 | 178 / 173 | none (1) | 227 / 223 | 150 / 146 |
| peaking time, 2 pC / 20 pC range (ns) | 220 to 340 | 282.5 / 263.1 | none (2) / 303.9 | none (2) / 315.3 | 237.7 / 222.1 |
| held error of a burst (%) | at most 20 | 1.9 | 10.6 | 10.8 | |
| phase margin, preamplifier with detector, worst of six currents (deg) | at least 45 | -239.9 | | -209.0 | |
| phase margin, preamplifier at rest (deg) | | 48.7 | | 51.7 | |
| phase margin, integrator (deg) | at least 45 | 71.7 | | 76.2 | |
| phase margin, shaper (deg) | at least 45 | 64.7 | | 72.1 | |
| phase margin, hold buffer parked, 2 pF (deg) | at least 45 | 58.6 | | 57.1 | |
| phase margin, servo loop (deg) | at least 45 | 90.5 | | 94.9 | |
| phase margin, vtrk buffer (deg) | at least 45 | 97.0 | | 101.0 | |
| droop over 10 us at 85 C (mV) | stretch, at most 5 | 1.28 | 0.53 | 0.53 | 5.71 |
| supply power, analog channel (mW) | at most 2 for the whole channel | 1.23 | | | |

The stability bench's fast_cold figures and the burst at fast_cold were not copied before the stop. The threshold path, run on
the same netlists with `signoff sim` (schematic), gave a threshold offset of 0.07 mV at typical
with 3 sigma of 30 samples within -2.34 and 2.20 mV, and 3.62 mV of hysteresis.

(1) The zin bench found no operating point at slow_cold in the 20 pC range, and the stability bench none at slow_cold either, so those rows have no slow_cold figure. The static benches
shunt every node with 1.5 Gohm so that the servo's DC loop converges, and with the present servo
that value no longer converges at every corner. 5 Gohm converges at rest at the four corners,
but not at every signal-current point of the stability bench.
(2) The 2 pC range's shaper output is still rising where the hold opens (307 ns after the event at
slow_cold and 327 ns at slow_hot), so the bench sees no peak. The channel core alone, without
the hold, peaks at 321 to 338 ns there.

A 20 pC event at fast_cold with a 20 ps step rings at the input at about 130 MHz, 196 mV peak to
peak, for about 80 ns, with gear and with trapezoidal integration (a preamplifier deck with the
detector, the bonds and the integrator as load, schematic). The preamplifier's loop is unstable
at full current in the 20 pC range, and the attempts to fix it are in doc/failures.rst.

Every row still unmet, and every part of the specification not built yet, is listed with its
reason in `signoff/pending`, which CI prints.

## Layout

The preamplifier and integrator are drawn by Magic Tcl scripts from the kit's device generators
(`make layout`, GDS under build/layout). Both pass the kit's DRC and an LVS match in their own
sign-off configurations (signoff/preamp.toml, signoff/integrator.toml), and every channel bench
simulates their extracted netlists with parallel fingers merged (57 MOS, 37 rppd and 13 MIM
devices in the preamplifier, 21 MOS, 8 rppd and 11 MIM devices in the integrator). The pictures
are made by `make pictures`.

![preamplifier](doc/preamp_layout.png)

![integrator](doc/integrator_layout.png)

## Use

The project needs the tools of this machine kind: ngspice 45 with its Icarus co-simulation
(d_cosim), Icarus Verilog 13, Yosys with read_slang, Python 3 and the IHP SG13G2 PDK under
`$PDK_ROOT`. It also needs `signoff`, the project's sign-off command (`signoff help`). Only
`SIGNOFF PASS`, the last line of `signoff run`, is signed off; `SIGNOFF OPEN` means that every
failure is on the pending list.

Two commands do all the set-up on a fresh machine:

```
make channel    # the channel at typical, then its held levels
make test       # the project's own tests
```

`make crossed` runs each block's shortest bench at the crossed corners and prints the saturation
margins of the preamplifier and integrator schematics at every corner (doc/crossed.rst).

`bash .ci/run` runs everything CI runs: the build, `signoff run` on every configuration in
`signoff/`, the pending list and the tests.

## Pins

| pin | direction | use |
|---|---|---|
| in | analog in | detector anode, current drawn out of the pin |
| range | static digital | 0 for the 2 pC range, 1 for the 20 pC range; reset after a change |
| iref | current in | 10 uA reference |
| thr | analog in | comparator threshold, vbl + 12.5 mV |
| clk | digital in | 50 MHz |
| rst_n | digital in | low until at least 1 us after the supply is up, and for 1.5 us after a range change |
| out | analog out | held level, 2 pF load |
| vbl | analog out | baseline reference for the threshold, no load |
| hit, valid, selected | digital out | comparator output, a toggle per new held level, the capacitor read (0 = A) |
| vdd, vss | supply | 1.08 to 1.32 V |

The tracking capacitor's vtrk-side switch opens 9 clocks after the synchronised hit, which is
after the shaper's peak in both ranges at every corner, and its input-side switch one clock later.
Held amplitudes are taken against the level that the same capacitor held for its empty hold
after reset. After reset the sequencer keeps the servo in its fast mode until 140 clocks (2.8 us)
have passed without a hit seen on three clocks, then makes one empty hold on each capacitor. The
count covers the fast mode's worst settling from either rail of the servo's capacitor, after a
range change and after power-up, at the locked and crossed corners (sweeps/settling.sp). After a
supply ramp of 1 us the preamplifier's input comes up 0.7 to 1.4 us later, and on the way the
shaper output crosses the threshold for about 1.4 us. A hit while rst_n is low does nothing, and
one after it restarts the count, so the channel is ready 8 to 9 us after the supply starts to
rise whichever way rst_n is timed. The whole-channel benches with a 1 us ramp release rst_n 4 us
after it.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a block, and channel.spice, which joins them |
| rtl/sequencer.sv | the hold sequencer |
| tb/sequencer_tb.sv | the sequencer's self-checking testbench and reset test |
| benches/ | ngspice decks of every bench and the scripts that read their results |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | Magic scripts of the drawn preamplifier and integrator |
| sweeps/ | runs too long for CI: crossed corners, settling, margins, power with the logic as cells |
| scripts/ | the logic bench, the cell netlist converter, the crossed-corner run and the layout pictures |
| doc/ | design review, design failures, crossed corners and layout pictures |
| tests/ | tests of the project's own measurement scripts, with their cases |
