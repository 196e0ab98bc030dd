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
The figures come from `bash .ci/run` in a clean clone of commit 797503f, where
`signoff run signoff/channel.toml` ended SIGNOFF OPEN: every failure is on the pending list.
A run writes its full table to `build/signoff/channel/spec/table.md`.

| row | limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| gain, 2 pC range (mV/pC) | 200 to 300 | 254.3 | 234.7 | 229.2 | 267.7 |
| gain ratio, 20 pC over 2 pC, 8 samples | 0.095 to 0.105 | 0.0995 to 0.1017 | 0.1011 to 0.1026 | 0.1018 to 0.1023 | 0.1021 to 0.1032 |
| INL, 2 pC range (% FS) | at most 2.5 | 0.29 | 0.95 | 0.39 | 1.38 |
| INL, 20 pC range (% FS) | at most 2.5 | 0.58 | 1.02 | 0.27 | 0.73 |
| ENC, 2 pC range (fC rms) | at most 3 (stretch 2) | 2.12 | 2.20 | 2.42 | 1.91 |
| Zin up to 10 MHz, 2 pC / 20 pC range (ohm) | at most 300 | 178 / 174 | 163 / 157 | 228 / 224 | 150 / 147 |
| peaking time, 2 pC / 20 pC range (ns) | 220 to 340 | 282.5 / 263.1 | 322.0 / 304.0 | 336.3 / 317.1 | 237.7 / 222.1 |
| held error of a burst (%) | at most 20 | 2.8 | 9.4 | 9.7 | 3.3 |
| phase margin, preamplifier with detector, worst of six currents (deg) | at least 45 | -221.2 | -210.4 | -42.1 | -239.4 |
| phase margin, preamplifier at rest, 2 pC / 20 pC range (deg) | | 48.8 / 48.6 | 46.1 / 45.6 | 51.8 / 51.3 | 47.5 / 47.6 |
| phase margin, preamplifier at full current, 2 pC range (deg) | | 30.9 | 33.0 | 37.5 | 25.9 |
| phase margin, integrator (deg) | at least 45 | 71.6 | 72.9 | 76.0 | 68.4 |
| phase margin, shaper (deg) | at least 45 | 64.5 | 67.4 | 72.9 | 58.3 |
| phase margin, hold buffer parked, 2 pF (deg) | at least 45 | 58.7 | 62.0 | 57.1 | 57.2 |
| phase margin, servo loop (deg) | at least 45 | 87.5 | 87.6 | 89.0 | 86.8 |
| phase margin, vtrk buffer (deg) | at least 45 | 96.9 | 100.2 | 100.4 | 94.6 |
| threshold offset, nominal (mV) | -2.5 to 2.5 | 0.07 | 0.66 | 0.25 | -0.07 |
| hysteresis (mV) | 3 to 4 | 3.62 | 3.38 | 3.44 | 3.67 |
| droop over 10 us at 85 C (mV) | stretch, at most 5 | 1.28 | 0.53 | 0.53 | 5.71 |
| supply power, analog channel (mW) | at most 2 for the whole channel | 1.23 | | | |

At typical the threshold bench takes 30 fixed-seed mismatch samples: the threshold offset's
mean plus and minus 3 sigma lies within -2.32 and 2.03 mV, and the hysteresis ranges from 3.28 to
3.82 mV. The whole .ci/run took 21.6 minutes on 8 cores (157 minutes of CPU), and the table
below gives each bench's wall time per run with eight runs sharing the cores (from the run
folders' file times).

| bench | runs | time per run (s) |
|---|---|---|
| transfer | 4 | 361 to 395 |
| ratio | 32 | 144 to 188 |
| droop | 4 | 157 to 175 |
| channel | 4 | 132 to 146 |
| power | 1 | 103 |
| stability | 4 | 70 to 83 |
| noise | 4 | 32 to 46 |
| threshold | 34 | 12 to 29 |
| zin | 4 | 5 to 13 |

A second clean-clone run, of commit 31b1efe, whose decks differ only in shared lines moved into
include files, gave the same figures and took 28.0 minutes (206 minutes of CPU) on the same machine. Every bench ran about 30% slower there, the
unchanged noise and stability benches too, and a transfer run took 428 to 469 s.

The transfer bench's events are 2 us apart, except that the 5% and 10% events are followed 1.5 us
later, to keep the run under 8 minutes. Each event sits on the tail of the one before it, by up to
2.1 mV before the 25% event and 2.7 mV before the full-scale event (slow_hot, same run), and the
INL figures include it.

The comparator's input pair couples the rising pulse into thr. With the benches' 10 kohm
threshold source, thr rises by 1 to 2 mV where a 5% event crosses it and by about 10 mV during a
1.5 pC pulse (the ratio decks of commit b9c7cca rerun at slow_cold and slow_hot, extracted
preamplifier and integrator), so thr should be driven from a stiffer or decoupled source.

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
| clk | digital in | 50 MHz, needed only while rst_n is high |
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
after it. Every whole-channel bench starts its clock 95 ns before rst_n rises and stops it
during the reset after a range change.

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
