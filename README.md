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
Unless marked otherwise, the figures come from `signoff run signoff/channel.toml` in a clean
clone of commit a2c0e33. "Lost" marks a run in which the channel held no event for that figure.
A run writes its full table to `build/signoff/channel/spec/table.md`.

| row | limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| gain, 2 pC range (mV/pC) | 200 to 300 | 249.0 | lost | lost | 276.2 |
| gain ratio, 20 pC over 2 pC, 8 samples | 0.095 to 0.105 | 0.1011 to 0.1026 | 0.0961 to 0.1063 | 0.1046 to 0.1092, one sample lost | 0.1014 to 0.1033 on 4 samples |
| INL, 2 pC range (% FS) | at most 2.5 | 0.44 | lost | lost | 0.53 |
| INL, 20 pC range (% FS) | at most 2.5 | 0.41 | 1.29 | 1.00 | 0.20 |
| ENC, 2 pC range (fC rms) | at most 3 (stretch 2) | 2.23 | 2.31 (1) | 2.55 | 2.00 |
| Zin up to 10 MHz, 2 pC / 20 pC range (ohm) | at most 300 | 176 / 173 | 162 / 157 (1) | 226 / 222 | 149 / 146 |
| peaking time, 2 pC / 20 pC range (ns) | 220 to 340 | 316 / 297 | lost / 327 | lost / 347 | 265 / 248 |
| held error of a burst (%) | at most 20 | 2.0 (3) | 16.2 (1) | lost | 9.4 |
| threshold offset, servo and comparator (mV) | -2.5 to 2.5 | 0.10, 3 sigma of 30 samples 1.99 | 0.15 | -0.81 | -0.09 |
| comparator hysteresis (mV) | 3 to 4 | 3.62 | 3.38 | 3.44 | 3.67 |
| phase margin, preamplifier with detector, worst of six currents (deg) | at least 45 | -241.7 | (2) | -214.5 | -256.9 |
| phase margin, preamplifier at rest (deg) | | 48.9 | (2) | 51.8 | 47.7 |
| phase margin, integrator (deg) | at least 45 | 71.7 | (2) | 76.2 | 68.6 |
| phase margin, shaper (deg) | at least 45 | 75.4 (4) | (2) | 80.8 | 71.0 (4) |
| phase margin, hold buffer parked, 2 pF (deg) | at least 45 | 58.7 | (2) | 57.1 | 57.1 |
| phase margin, servo loop (deg) | at least 45 | 91.1 | (2) | 95.8 | 88.5 |
| phase margin, vtrk buffer (deg) | at least 45 | 100.6 | (2) | 103.6 | 98.7 |
| droop over 10 us at 85 C (mV) | stretch, at most 5 | 1.01 | 0.17 | 0.17 | 5.55 |
| supply power, analog channel (mW) | at most 2 for the whole channel | 1.01 | | | |

(1) From the clean-clone CI run of the following commit, whose static benches shunt every node with
1.5 Gohm.
(2) The static benches found no operating point at slow_cold in that run. The node shunt is now
1.5 Gohm, with which the zin bench's operating points at slow_cold converge in both ranges.
(3) From the channel bench with its events 2 us apart. With 1.5 us the second event arrived
before hit had fallen from the first and was lost.
(4) The margin script printed 435.4 and 431.0 degrees, a full turn of phase lead that the shaper's
loop gains below its crossing through the closed servo loop. The script now takes such a margin
modulo 360, and the figures shown are from the same data.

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
