Design review
=============

The plan was reviewed twice before circuit design, by reading and calculation only. Each finding
below is a concrete failing case. The fix column says what the design now does, and the last
column names the run or test that covers it. Findings R1 to R10 come from the first review and
C1 to C4 from the second.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The sink that removes the bias current from the mirror output leaves a residue of about
       0.3 uA (1 sigma). A steady current into the virtual ground reaches the shaper output
       through about 160 kohm, so the baseline moves by about 45 mV against a 12.5 mV threshold.
       Hit then sticks high, or 5% events never fire.
     - serious
     - A baseline servo returns up to 1.5 uA either way into the virtual ground. It is held while
       an event is in flight and runs fast while the channel is reset.
     - ratio bench, 5% and 75% events with eight mismatch samples at every corner; row pm_servo;
       channel bench from a supply ramp
   * - R2
     - The integrator rests at vri and the shaper's summing node near vbl, so a DC current flows
       in Rin and Rpz and the shaper baseline sits 60 to 190 mV below vbl.
     - serious
     - The shaper's positive input is taken from a divider of its own unit resistors between vri
       and vbl, in the ratio R2 to (Rin + Rpz).
     - channel bench prints shaper_baseline_mv and integrator_offset_mv
   * - R3
     - A tracking capacitor moves up to 1 pC an event into vbl, the shaper's and buffer's
       reference, which disturbs the next reading and closes a positive loop through the shaper.
     - serious
     - The tracking plates return to vtrk, made from vbl by a buffer of its own.
     - channel bench, every event arriving while the one before it is read; row pm_track
   * - R4
     - After reset the read capacitor has never tracked and the buffer has no feedback, so the
       output starts at a rail and every amplitude taken against it is wrong.
     - serious
     - The park switch closes the buffer in reset. Each capacitor then makes one empty hold and
       read, and every amplitude is taken against that capacitor's own baseline.
     - channel bench from a supply ramp with no operating point; logic bench (two baseline reads)
   * - R5
     - Opening the old read switches before the new ones close leaves the two-stage buffer open
       loop. Its output runs to a rail and drags the floating plate below ground, where the off
       switches leak.
     - serious
     - The park switch closes in every read gap, each break and make falls on its own clock,
       and valid changes two clocks after the make.
     - logic bench: no two switches on one node closed together, never two clocks unparked with
       no capacitor; transfer bench INL at 100% of range
   * - R6
     - At slow_cold with vri at 0.50 V a full-scale step leaves the integrator output at 0.20 V
       and its cascodes in triode.
     - serious
     - vri is 0.575 of the supply (at least 0.62 V) and the step is at most 0.37 V.
     - transfer bench INL at 100% of range at slow_cold and fast_cold
   * - R7
     - With 50 uA of input bias, a single-pole regulator gives either 365 ohm at 10 MHz or
       40 degrees of margin.
     - serious
     - Input bias of 13 uA and a lead zero in the regulator.
     - zin and stability benches at slow_hot and fast_cold
   * - R8
     - A mirror sized for 550 uA runs in weak inversion at a 50 uA bias and alone uses the whole
       white-noise budget.
     - serious
     - Low input bias, a mirror diode switched with the range and degenerated mirror units.
     - noise bench at every corner, printing the preamplifier's share of the output noise
   * - R9
     - The level table contradicted itself at slow_cold (swing above vdd - 0.15 V, integrator
       output under 0.20 V).
     - minor
     - vbl 0.265 of the supply, output swing set by that corner's gain, vri at least 0.62 V.
     - transfer bench at slow_cold
   * - R10
     - The power budget's total disagreed with its own split.
     - minor
     - Split restated with the servo and the vtrk buffer.
     - power bench
   * - C1
     - The park switch opens and the held capacitor's read switches close on one edge. With
       routed skew the park switch shorts the held capacitor for a moment, and A and B lose
       different amounts. RTL outputs switch together, so no analog bench sees it.
     - serious
     - The park switch opens one clock before the read switches close, and the old read switches
       open one clock before the park switch closes. The buffer is open loop for one clock each
       time.
     - logic bench fails on any break and make of switches sharing a node on one edge (planted
       fault read_with_unpark); channel bench prints the buffer's open-loop excursion
   * - C2
     - An event just before reset ends is taken by the fast servo as offset, and the wrong
       correction is frozen into both baselines. An event during a baseline hold has the same
       effect.
     - serious
     - After reset the servo stays fast until 140 clocks (2.8 us) have passed with no hit. A hit
       during either baseline hold starts the settling again and repeats both baselines.
     - logic bench: a hit near the end of reset, during the settling and during a baseline hold
   * - C3
     - A 5% event can peak at 19 mV where the gain is at the bottom of its range, and 12.5 mV of
       threshold plus offsets plus half the hysteresis reaches 21 mV.
     - serious
     - The servo's settled baseline and the comparator's rising trip, taken together against
       vbl, stay within 2.5 mV at 3 sigma, and the 5% events of the ratio bench fire.
     - threshold bench, 30 samples at typical (row threshold_offset) and nominal at every corner;
       ratio bench with 5% events
   * - C4
     - A range change without reset can move the baseline above threshold. Hit stays high, quiet
       stays low, the servo never corrects it and the channel is dead until reset.
     - serious
     - quiet returns high when hit has stayed high for 5 us, so the servo can pull the baseline
       back. A range change restarts the settling and both baselines (F6 below).
     - logic bench with a hit stuck high and with range changes; the analog recovery from a stuck
       hit is not simulated

Review of the first cut
-----------------------

The first whole channel was read again with its netlists, its CI results and short simulations
of its own (operating points at the corners, mismatch operating points, loop gains at signal
current, short transients). Findings D1 to D8 come from that reading, and E1 to E5 from a reading
of the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - At fast_cold in the 20 pC range the common-gate gm rises about 30 times with the signal,
       and the regulation loop crosses near the resonance of the detector and the 100 nH bonds.
       A 20 pC event rings the input at about 140 MHz.
     - serious
     - Fixed with F1 below, after three attempts on the preamplifier alone that are recorded in
       the design failures.
     - stability bench at rest and at 12.5, 25, 50 and 100% of the full-scale peak current in both
       ranges (row pm_preamp); ringing bench (row ringing_20pc)
   * - D2
     - Twelve typical mismatch samples put the servo's settled baseline 5.2 mV below to 6.3 mV
       above vbl, against 3 mV at 3 sigma for servo and comparator together.
     - serious
     - Servo pair 100 um2 and mirrors 400 um2 with self-cascoded outputs, comparator pair
       160 um2, hysteresis from a switched 1 uA into a matched gate resistor.
     - threshold bench, 30 samples at typical (row threshold_offset) and nominal at every corner
       (rows threshold_offset_corners, hysteresis); ratio bench with 5% events
   * - D3
     - The servo's precharge fired only for supply ramps faster than about 6 us, and its replica
       left the baseline 4 to 35 mV off vbl, worst at slow_hot.
     - serious
     - The precharge is gone and rst_n is the only start signal. The fast mode settles from any
       state. The sense transconductor's mirror gates are driven by a follower and its diodes
       preset in fast mode, so the baseline no longer creeps after power-up, and the shaper's
       reference filter (now 0.23 us) settles inside the fast mode, so no feed-forward is needed.
     - channel bench from a 10 us supply ramp at every corner; settling sweep (sweeps/settling.sp,
       power-up part)
   * - D4
     - The gate switch that joined the nine switched diode gates raised the 20 pC range gain to a
       ratio of 0.107 at slow_cold.
     - serious
     - Every diode gate is tied to the diode node, and the extra units are switched in their
       source line.
     - ratio bench, eight samples at every corner (row gain_ratio)
   * - D5
     - The input sink units sat 26 mV inside triode at slow_hot.
     - serious
     - 20/2 sink units with 52 um rppd keep at least 53.8 mV at the eight corners. The output
       units are narrower, because their drains sit higher, so the residue stays under 1.1 uA.
     - sink margins in make crossed (schematic, outside CI)
   * - D6
     - The integrator's NMOS cascode sat 33 to 52 mV inside triode and the folding sources came
       within 13 to 29 mV of it.
     - minor
     - A 0.2 V level shift between the mirror's diode node and its gates, and the folding
       current down to 70 uA. Every OTA device keeps 54.9 mV at rest.
     - device margins in make crossed; transfer bench INL at the slow corners
   * - D7
     - The whole CI took 31 to 35 minutes, and one transfer run 9 minutes, before the drawn blocks.
     - serious
     - The settling count is 140 clocks instead of 250, the decks with a 1 us ramp release reset
       4 us after it (after the preamplifier's wake-up), a range change holds reset 1.5 us, and
       every deck starts its events as soon as both baselines are taken. The bench clock starts
       95 ns before rst_n rises and stops during the reset after a range change, because the
       sequencer needs no clock in reset and the clock's edges are most of a run's CPU time. The
       CI times are in the README.
     - CI times in the README
   * - D8
     - Supply power is unmeasured with the logic.
     - serious
     - Not built yet. The plan takes the analog channel's supply from its whole-channel run and
       the sequencer's from its cells on a supply of their own, together with the logic's flow.
     - power bench (row power, pending)
   * - E1
     - The plan let the fast mode end with rst_n, which could release a 70 mV baseline step after a
       range change.
     - serious
     - The settling count covers the fast mode's worst settling from either rail, after a range
       change and after power-up, at the locked and crossed corners.
     - settling sweep (sweeps/settling.sp, outside CI); logic bench
   * - E2
     - The threshold budget left 1 mV, two sigma of the shaper noise, under a 19 mV pulse.
     - serious
     - Hysteresis 3 to 4 mV, offsets at most 2.5 mV including their mean.
     - threshold bench
   * - E3
     - The decks needed about 223 CPU-minutes before the extracted blocks, the flow and the faults.
     - serious
     - Settling shortened, each deck cut to its events, and no clock while rst_n is low.
     - CPU table in the README
   * - E4
     - Clocking the sequencer's cells through its whole settling count costs about 27 minutes.
     - serious
     - Not built yet. The plan takes the logic's supply over a short reset and the first
       microsecond of counting.
     - power bench (row power, pending)
   * - E5
     - A CI row on the sinks' margins through device probes would void the runs on the extracted
       preamplifier, because extracted devices are renumbered.
     - serious
     - The margins are printed on the schematic outside CI.
     - make crossed

Review of the corners and cores
-------------------------------

The channel with its drawn preamplifier and integrator was read again with its netlists, a
clean-clone CI run, its waveforms and short runs of its own. Findings F1 to F6 come from that
reading.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The chip had no supply decoupling, so the common-gate current returned through the 100 nH
       bonds and the preamplifier loop crossed unity on their resonance. At fast_cold the loop
       kept -239.4 degrees at full current in the 20 pC range, and a 20 pC event rang the input
       131 mV peak to peak. With decoupling alone the loop still kept only 43.6 to 45.0 degrees at
       12.5% of the 20 pC range's peak current, a point the bench did not take.
     - serious
     - 110 pF of PMOS gate behind 20 ohm of rppd between vdd and vss, drawn beside the input
       devices in the preamplifier's layout, and a regulator of twice the current with a shorter
       lead-zero resistor.
     - stability bench at rest and at 12.5, 25, 50 and 100% of the peak current in both ranges
       (row pm_preamp); ringing bench, a 20 pC event at 20 ps steps (row ringing_20pc)
   * - F2
     - Every whole-channel event came 15 ns after a clock edge, so no figure saw the phase. The
       count of 9 clocks held a full-scale event 68 to 88 ns after the peak at fast_cold, where
       10 ns of phase moved a 1 pC level by 2.3%. No fixed count meets 1% at both extreme corners.
     - serious
     - The hold count is set after every reset and range change from a replica of the shaper's
       rppd and MIM timed in clocks (5 clocks at fast_cold, 7 at typical, 9 at the slow corners).
       The benches spread their events over four phases of the clock.
     - phase bench, one full-scale event at two phases 10 ns apart (row hold_phase); transfer
       bench at four phases (rows inl_2pc, inl_20pc); ratio bench at two phases (row gain_ratio)
   * - F3
     - A read near mid supply rang. At slow_cold the output was 8.3 mV off its final level when
       valid toggled, because the output-side read switch, a minimum transmission gate that is
       nearly off at mid supply and 1.08 V, put a pole at the buffer's crossing. The stability
       bench took the buffer only parked.
     - serious
     - The output-side read switches are eight times wider and the Miller resistor is 1.6 kohm.
       The benches read the output at the valid toggle.
     - stability bench reading a capacitor at mid supply and at the top of the held range (row
       pm_buffer takes the worst); channel bench (row read_settling)
   * - F4
     - The diode units' common line, 0.3 um of metal3 over about 655 um, dropped up to 60 mV at
       full scale in the 20 pC range, which the capacitance-only extraction hides.
     - minor
     - The line is 5.4 um wide with four risers from the common-gate drain, about 3.3 mV at full
       scale.
     - layout script; transfer bench INL of the 20 pC range
   * - F5
     - The preamplifier's own input impedance bench held the virtual ground at 0.425 of vdd, where
       the channel holds it at vri, 0.575 of vdd.
     - minor
     - The bench uses vri's level.
     - preamplifier configuration, row zin_2pc
   * - F6
     - A range change without reset left both baselines from the other range and the servo still
       moving, so events were held 6 to 8% high. The sequencer did not see the range pin.
     - serious
     - The sequencer synchronises range with two flip-flops, and any change opens every switch that
       must end open, closes park and A's tracking switches a clock later, and restarts the
       settling and both baselines.
     - logic bench, range changes in each direction during settling, an event and the baseline
       holds; transfer and ratio benches change range with no reset
