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

No block is drawn yet, so every figure is simulated on the schematic with estimated wire loads
and junction areas. The figures below come from the CI run of `signoff run signoff/channel.toml`
on commit 2b9c1b8, and the blocks and benches have not changed since. A run writes its full
table to `build/signoff/channel/spec/table.md`. Ratio figures give the range of the eight
mismatch samples at each corner, and "not held" marks a run in which the channel held no event
for that figure.

| row | limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| gain, 2 pC range (mV/pC) | 200 to 300 | 252.2 | 223.1 | not held (0) | 280.3 |
| gain ratio, 20 pC over 2 pC, 8 samples | 0.095 to 0.105 | 0.1010 to 0.1024, one sample -1.57 | 0.1023 to 0.1071, one sample -0.007 | 0.1039 to 0.1047, four samples not held | 0.0957 to 0.1012 |
| INL, 2 pC range (% FS) | at most 2.5 | 0.33 | 1.69 | not held (100) | 0.41 |
| INL, 20 pC range (% FS) | at most 2.5 | 0.55 | 2.45 | 1.51 | 0.31 |
| ENC, 2 pC range (fC rms) | at most 3 (stretch 2) | 1.99 | 2.08 | 2.30 | 1.78 |
| preamplifier share of the output noise power (%) | | 70 | 72 | 68 | 70 |
| Zin up to 10 MHz, 2 pC range (ohm) | at most 300 | 189 | 171 | 250 | 157 |
| Zin up to 10 MHz, 20 pC range (ohm) | at most 300 | 181 | 159 | 235 | 153 |
| peaking time, 2 pC range (ns) | 220 to 340 | 299 | 307 | 366 | 248 |
| peaking time, 20 pC range (ns) | 220 to 340 | 295 | 306 | 307 | 245 |
| held error of a burst, function_typical and function (%) | at most 20 | 1.15 | 14.1 | not held (100) | 11.2 |
| shaper baseline against vbl before the first event (mV) | | -0.13 | 1.73 | 1.20 | -1.71 |
| buffer output move in a one-clock open-loop gap (mV) | | 37 | 25 | 15 | 78 |
| phase margin, preamplifier with detector (deg) | at least 45 | 53.0 | 49.7 | 57.2 | 51.6 |
| phase margin, integrator (deg) | at least 45 | 68.9 | 70.5 | 74.6 | 65.1 |
| phase margin, shaper (deg) | at least 45 | 77.2 | 80.0 | 82.1 | 73.0 |
| phase margin, hold buffer parked, 2 pF (deg) | at least 45 | 58.6 | 62.0 | 57.1 | 57.1 |
| phase margin, servo loop (deg) | at least 45 | 89.8 | 89.8 | 90.1 | 89.7 |
| phase margin, vtrk buffer (deg) | at least 45 | 100.3 | 103.3 | 103.6 | 98.2 |
| droop over 10 us at 85 C (mV) | stretch, at most 5 | 1.30 | not held (211) | not held (211) | 5.70 |
| supply power, analog channel (mW) | at most 2 for the whole channel | 1.03 | | | |
| sequencer testbench failures, reset unknowns | 0, 0 | 0, 0 | | | |

The power figure leaves out the sequencer, which the power bench in CI co-simulates from its RTL.
The whole channel with the sequencer as the kit's transistor cells is `make power-cells`, whose
one run stopped on a time step 5.07 us into the run. At slow_hot the servo's start-up overshoots
the threshold, the channel takes its baselines after 12 us, and the benches' first events are
lost, so every whole-channel figure there reads "not held". The peaking time is searched up to
the opening of the held capacitor's first switch, on events of a quarter of range or more.

Rows still unmet, and every part of the specification not built yet, are listed with their
reasons in `signoff/pending`, which CI prints.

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
| rst_n | digital in | low for 5 us at power-up and for 2 us after a range change |
| out | analog out | held level, 2 pF load |
| vbl | analog out | baseline reference for the threshold, no load |
| hit, valid, selected | digital out | comparator output, a toggle per new held level, the capacitor read (0 = A) |
| vdd, vss | supply | 1.08 to 1.32 V |

Held amplitudes are taken against the level that the same capacitor held for its empty hold
after reset. After reset the sequencer keeps the servo in its fast mode until 5 us have passed
without a hit, then makes one empty hold on each capacitor.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a block, and channel.spice, which joins them |
| rtl/sequencer.sv | the hold sequencer |
| tb/sequencer_tb.sv | the sequencer's self-checking testbench and reset test |
| benches/ | ngspice decks of every bench and the scripts that read their results |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| sweeps/ | runs too long for CI |
| doc/ | design review and design failures |
| tests/ | tests of the project's own measurement scripts, with their cases |
