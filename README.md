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

RESULTS_TABLE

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
| rst_n | digital in | low until 5 us after the supply is up (1 us where it ramps over 10 us), and for 2 us after a range change |
| out | analog out | held level, 2 pF load |
| vbl | analog out | baseline reference for the threshold, no load |
| hit, valid, selected | digital out | comparator output, a toggle per new held level, the capacitor read (0 = A) |
| vdd, vss | supply | 1.08 to 1.32 V |

Held amplitudes are taken against the level that the same capacitor held for its empty hold
after reset. After reset the sequencer keeps the servo in its fast mode until 193 clocks (3.86 us)
have passed without a hit seen on three clocks, then makes one empty hold on each capacitor. The
count covers the fast mode's worst settling from either rail of the servo's capacitor and after a
range change, at the locked and crossed corners (sweeps/settling.sp). The references and the
shaper's vp filter take several microseconds to settle after a fast supply ramp, and a reset
released earlier leaves their drift in the baseline, which is why rst_n stays low 5 us after such
a ramp.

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
