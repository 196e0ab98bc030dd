# cabin-shaper energy channel

The energy channel of a small-animal PET front end on IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V,
0 to 85 C). It takes the anode charge of a microchannel-plate photomultiplier and holds a voltage
proportional to it, 250 mV/pC in the 0 to 2 pC range or 25 mV/pC in the 0 to 20 pC range, selected
by a static pin. A regulated-cascode common-gate input keeps the anode at a low impedance and
conveys its current through a PMOS mirror of ratio 1 or 1/10 into a charge integrator. A CR-RC
shaper with pole-zero cancellation makes a unipolar pulse, a slow servo holds its baseline on vbl,
and a comparator and a clocked sequencer sample the peak onto one of two hold capacitors, which a
buffer drives off the channel while the other waits for the next event. The channel carries its
own damped supply decoupling beside the input. After every reset and range change the sequencer
times a replica of the shaper's rppd and MIM in clocks and sets the hold instant from it, so the
hold follows the shaper's peak over the process and temperature corners.

```
                                             +--- baseline servo <-------------+ quiet, fast
                                             |    (+-1.5 uA into vg)           |
 in --[preamp: RGC, mirror 1 or 1/10]--vg--[integrator 6 pF || 50k]--io--[shaper CR-RC]--so--+
         ^ range                                                                      |       |
 iref --[bias]--> every block, vri, vbl      vdd --[decoupling]-- vss  [comparator]<--thr       |
                                                                          | hit               |
 clk, rst_n, range -----------------------> [sequencer] <-----------------+                   |
                           [replica RC] <------> | switch controls, valid, selected            |
                                                 v                                             |
                                      [hold: 2 x 2 pF, vtrk buffer, park, output buffer] <-----+
                                                 |
                                                out (2 pF)
```

## Results

The preamplifier (with the supply decoupling) and the integrator are simulated from their
extracted layouts (capacitance only, parallel fingers merged), and every other block from its
schematic with estimated wire loads. The figures come from `bash .ci/run` in a clean clone of
commit a955fd2, where `signoff run signoff/channel.toml` ended SIGNOFF OPEN: every failure is on
the pending list. A run writes its full table to `build/signoff/channel/spec/table.md`.

| row | limit | typical | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| gain, 2 pC range (mV/pC) | 200 to 300 | 256.3 | 234.0 | 228.5 | 284.0 |
| gain ratio, 20 pC over 2 pC, 8 samples | 0.095 to 0.105 | 0.1012 to 0.1023 | 0.1014 to 0.1027 | 0.1014 to 0.1028 | 0.1016 to 0.1026 |
| INL, 2 pC range (% FS) | at most 2.5 | 0.25 | 0.91 | 0.31 | 0.19 |
| INL, 20 pC range (% FS) | at most 2.5 | 0.28 | 0.77 | 0.34 | 0.34 |
| ENC, 2 pC range (fC rms) | at most 3 (stretch 2) | 2.12 | 2.20 | 2.41 | 1.91 |
| Zin up to 10 MHz, 2 pC / 20 pC range (ohm) | at most 300 | 190 / 188 | 177 / 173 | 249 / 246 | 156 / 154 |
| peaking time, 2 pC / 20 pC range (ns) | 220 to 340 | 283.3 / 263.0 | 322.3 / 304.9 | 336.8 / 316.9 | 237.4 / 221.9 |
| held error of a burst (%) | at most 20 | 2.2 | 9.6 | 9.6 | 13.4 |
| phase margin, preamplifier with detector, worst of ten currents (deg) | at least 45 | 51.3 | 50.9 | 50.7 | 53.8 |
| phase margin, preamplifier at full current, 2 pC range (deg) | | 54.0 | 54.9 | 54.7 | 55.4 |
| phase margin, integrator (deg) | at least 45 | 71.8 | 72.8 | 75.6 | 69.4 |
| phase margin, shaper (deg) | at least 45 | 64.0 | 66.9 | 72.2 | 58.6 |
| phase margin, hold buffer, worst of parked and two reads (deg) | at least 45 | 66.6 | 62.6 | 63.0 | 65.4 |
| phase margin, servo loop (deg) | at least 45 | 87.5 | 87.6 | 89.0 | 86.8 |
| phase margin, vtrk buffer (deg) | at least 45 | 96.9 | 100.2 | 100.4 | 94.6 |
| input extremes 30 to 130 ns after a 20 pC event | at most 4 | 0 | 0 | 0 | 2 |
| held level change between phases 0 and 10 ns (%) | at most 1 | 0.12 | 0.14 | 0.29 | 0.37 |
| output at valid against its final level (mV) | at most 1 | 0.20 | 0.16 | 0.45 | 0.31 |
| threshold offset, nominal (mV) | -2.5 to 2.5 | 0.07 | 0.66 | 0.25 | -0.07 |
| hysteresis (mV) | 3 to 4 | 3.62 | 3.38 | 3.44 | 3.67 |
| droop over 10 us at 85 C (mV) | stretch, at most 5 | 1.29 | 0.52 | 0.52 | 5.72 |
| supply power, analog channel (mW) | at most 2 for the whole channel | 1.31 | | | |

The rows on input extremes, the phase change and the output at valid are the project's own
(signoff/channel.toml). The preamplifier's loop is taken at rest and at an eighth, a quarter, half and all of the full-scale
peak current in each range (6.25 to 50 uA, 62.5 to 500 uA), and its least margin is at an eighth
of the 20 pC range at every corner. The hold buffer is taken parked and reading a capacitor with
the output at mid supply and at vbl + 0.55 V. The burst's held error at fast_cold is mostly gain,
because that corner holds 284 mV/pC against the nominal 250. The phase bench puts the hold 3.6
and -5.5 ns from the shaper's peak at fast_cold, 0.9 and 10.8 ns at typical, 1.5 and 11.4 ns at
slow_cold and 7.7 and -3.3 ns at slow_hot, for its events at phases 0 and 10 ns.

At typical the threshold bench takes 30 fixed-seed mismatch samples: the threshold offset's
mean plus and minus 3 sigma lies within -2.32 and 2.03 mV, and the hysteresis ranges from 3.28 to
3.82 mV. The whole .ci/run took 19.4 minutes on 8 cores (135 minutes of CPU), and the table
below gives each bench's wall time per run with eight runs sharing the cores (from the run
folders' file times). Each run uses one thread, so this is close to its CPU time.

| bench | runs | time per run (s) |
|---|---|---|
| transfer | 4 | 266 to 287 |
| ratio | 32 | 127 to 165 |
| phase | 4 | 107 to 124 |
| droop | 4 | 112 to 121 |
| channel | 4 | 87 to 96 |
| stability | 4 | 72 to 96 |
| power | 1 | 80 |
| noise | 4 | 21 to 32 |
| ringing | 4 | 15 to 21 |
| threshold | 34 | 7 to 19 |
| zin | 4 | 5 to 7 |

The transfer bench's events are 2 us apart, except that the 5% and 10% events are followed 1.5 us
later, and they fall at phases of 0, 5, 10 and 15 ns after a rising clock edge in turn. Each event
sits on the tail of the one before it, by up to 2.1 mV before the 25% event and 2.7 mV before the
full-scale event (slow_hot, clean-clone run of 797503f), and the INL figures include it. The
transfer and ratio benches change range with no reset, and the ratio bench takes the two events
of each range at phases 10 ns apart.

The comparator's input pair couples the rising pulse into thr. With the benches' 10 kohm
threshold source, thr rises by 1 to 2 mV where a 5% event crosses it and by about 10 mV during a
1.5 pC pulse (the ratio decks of commit b9c7cca rerun at slow_cold and slow_hot, extracted
preamplifier and integrator), so thr should be driven from a stiffer or decoupled source.

The ringing bench takes the bias, the extracted preamplifier, the integrator and the shaper with
the detector and the bonds at 20 ps steps. A 20 pC event in the 20 pC range leaves no input
extreme from 30 to 130 ns after it at three corners and one overshoot of 0.3 mV at fast_cold. The
attempts on the way are in doc/failures.rst.

Every row still unmet, and every part of the specification not built yet, is listed with its
reason in `signoff/pending`, which CI prints.

## Layout

The preamplifier and integrator are drawn by Magic Tcl scripts from the kit's device generators
(`make layout`, GDS under build/layout). Both pass the kit's DRC and an LVS match in their own
sign-off configurations (signoff/preamp.toml, signoff/integrator.toml), and every channel bench
simulates their extracted netlists with parallel fingers merged (58 MOS, 38 rppd and 13 MIM
devices in the preamplifier, 21 MOS, 8 rppd and 11 MIM devices in the integrator). The
preamplifier's layout carries the channel's supply decoupling, 110 pF of PMOS gate behind 20 ohm
of rppd in about 99 by 190 um beside the input devices, and its mirror's common diode line is
5.4 um of metal3, which drops about 3.3 mV at full scale in the 20 pC range. The pictures are made
by `make pictures`.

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
| range | digital in | 0 for the 2 pC range, 1 for the 20 pC range; a change needs no reset |
| iref | current in | 10 uA reference |
| thr | analog in | comparator threshold, vbl + 12.5 mV |
| clk | digital in | 50 MHz, needed only while rst_n is high |
| rst_n | digital in | low until at least 1 us after the supply is up |
| out | analog out | held level, 2 pF load |
| vbl | analog out | baseline reference for the threshold, no load |
| hit, valid, selected | digital out | comparator output, a toggle per new held level, the capacitor read (0 = A) |
| vdd, vss | supply | 1.08 to 1.32 V |

The hold instant is counted from the synchronised hit. After every reset and range change the
sequencer lets the replica (spice/replica.spice) discharge its MIM through its rppd to a third of
the supply, counts that time in clocks, and takes (clocks - 12) / 8, limited to 4 to 11, as the
number of clocks to the opening of the tracking capacitor's vtrk-side switch. That gives 5 clocks
at fast_cold, 7 at typical and 9 at slow_cold and slow_hot, where the replica takes 1127 to
1711 ns. The input-side switch opens one clock later, the other capacitor's read switches open and
the park switch closes on the next clock, the park switch opens and the held capacitor's read
switches close on the clock after that, and valid toggles and selected changes two clocks after
that make. The output is to be read when valid toggles, and it is then within 1 mV of its final
level (row read_settling). Held amplitudes are taken against the level that the same capacitor
held for its empty hold after reset or after the last range change.

After reset the sequencer keeps the servo in its fast mode until 140 clocks (2.8 us) have passed
without a hit seen on three clocks, then makes one empty hold on each capacitor. The count covers
the fast mode's worst settling from either rail of the servo's capacitor, after a range change
and after power-up, at the locked and crossed corners (sweeps/settling.sp). The replica is timed
inside that count. After a supply ramp of 1 us the preamplifier's input comes up 0.7 to 1.4 us
later, and on the way the shaper output crosses the threshold for about 1.4 us. A hit while rst_n
is low does nothing, and one after it restarts the count, so the channel is ready at the second
valid toggle after rst_n rises, at least 188 clocks after it. With a 1 us ramp and rst_n released
4 us after it, as in the whole-channel benches, which start their clock 95 ns before rst_n rises,
the 188th clock edge comes 8.75 us after the supply starts to rise. That figure is the
sequencer's count (rtl/sequencer.sv) on the benches' timeline (benches/timeline.inc), not a
measurement of a run.

A range change needs no reset. The sequencer synchronises range by two flip-flops like hit. On a
change it opens every switch that must end open, closes the park switch and capacitor A's
tracking switches one clock later, and then runs the settling count, the replica and both empty
holds again, as after reset. When no hit restarts the count, valid toggles for the second empty
hold on the 192nd clock edge after the change, 3.82 to 3.84 us after it by the same count, and
the channel takes events from then on. The baseline step and the tail of an event shortly before
the change can hold hit high after it, which restarts the count and delays that toggle for as
long as hit stays high. The two-range benches change only from the 2 pC to the 20 pC range and
send their next event 5.3 us after the change; that wait is no bound for the other direction or
for other timings, so an event after a change must wait for the second valid toggle.

## Files

| path | contents |
|---|---|
| spice/ | one subcircuit a block (the supply decoupling and the hold-count replica among them), and channel.spice, which joins them |
| rtl/sequencer.sv | the hold sequencer |
| tb/sequencer_tb.sv | the sequencer's self-checking testbench and reset test |
| benches/ | ngspice decks of every bench and the scripts that read their results |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | Magic scripts of the drawn preamplifier and integrator |
| sweeps/ | runs too long for CI: crossed corners, settling, margins, power with the logic as cells |
| scripts/ | the logic bench, the cell netlist converter, the crossed-corner run and the layout pictures |
| doc/ | design review, design failures, crossed corners and layout pictures |
| tests/ | tests of the project's own measurement scripts, with their cases |
