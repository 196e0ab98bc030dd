Crossed corners
===============

The locked corners pair slow devices with low supply and weak passives, and fast devices with
high supply and strong passives. The specification's ranges also allow the crossings below, and
`make crossed` (scripts/crossed.sh) runs each block's shortest bench once at each of them, outside
CI. It also prints the saturation margin (vds - vdsat) of every sink unit of the preamplifier and
every device of the integrator's OTA, on the schematics, at all eight corners.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - supply
     - temperature
     - passives
   * - fast_low_hot
     - ff
     - 1.08 V
     - 85 C
     - wcs
   * - slow_high_cold
     - ss
     - 1.32 V
     - 0 C
     - bcs
   * - typical_wcs
     - tt
     - 1.20 V
     - 27 C
     - wcs
   * - typical_bcs
     - tt
     - 1.20 V
     - 27 C
     - bcs

Saturation margins
------------------

Least margin of each group in mV, from sweeps/preamp_margins.sp and sweeps/integrator_margins.sp
on the schematics (the margin part of `make crossed`, run on the final netlists). The input level
and the common-gate drain are in volts at rest.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
     - fast_low_hot
     - slow_high_cold
     - typical_wcs
     - typical_bcs
   * - input sink units, both ranges
     - 148
     - 205
     - 132
     - 138
     - 54
     - 218
     - 144
     - 152
   * - output sink units, both ranges
     - 539
     - 481
     - 449
     - 617
     - 443
     - 622
     - 535
     - 543
   * - integrator OTA devices at rest
     - 75
     - 61
     - 58
     - 90
     - 55
     - 59
     - 91
     - 60
   * - integrator level-shift sink xmln at rest
     - 144
     - 214
     - 122
     - 132
     - 34
     - 221
     - 143
     - 144
   * - integrator output cascode at the full-scale output
     - 124
     - 101
     - 60
     - 175
     - 23
     - 209
     - 116
     - 131
   * - input level, 2 pC range (V)
     - 0.298
     - 0.346
     - 0.304
     - 0.277
     - 0.230
     - 0.355
     - 0.298
     - 0.299
   * - common-gate drain, 2 pC range (V)
     - 0.816
     - 0.634
     - 0.692
     - 0.966
     - 0.787
     - 0.875
     - 0.813
     - 0.819

Every sink unit keeps the 50 mV that the design asks for. The integrator's level-shift sink xmln,
a bias device, keeps only 34 mV at fast_low_hot, and the output cascode keeps 23 mV there at the
full-scale output. Both stay in saturation, but with less than 50 mV, and are left as they are.
The input sits at 0.230 V at fast_low_hot, below the 0.25 V of the level table.

Block benches
-------------

`make crossed` was run on commit bb39ee9, with the preamplifier and integrator extracted from
their layouts and every other block as a schematic. The figures below are its output
(build/crossed/benches.txt).

.. list-table::
   :header-rows: 1

   * - figure
     - fast_low_hot
     - slow_high_cold
     - typical_wcs
     - typical_bcs
   * - zin, 2 pC / 20 pC range (ohm)
     - 229.6 / 226.6
     - 144.6 / 140.5
     - 171.7 / 168.2
     - 184.3 / 180.2
   * - ENC (fC)
     - 2.41
     - 1.93
     - 2.27
     - 1.98
   * - threshold offset (mV)
     - -0.45
     - 0.11
     - 0.14
     - 0.01
   * - hysteresis (mV)
     - 4.00
     - 3.27
     - 3.98
     - 3.26
   * - pm_integrator / pm_shaper (deg)
     - 76.7 / 69.5
     - 70.1 / 62.0
     - 72.8 / 64.0
     - 70.6 / 63.7
   * - pm_buffer / pm_servo / pm_track (deg)
     - 59.0 / 89.5 / 98.4
     - 55.9 / 87.0 / 95.6
     - 62.6 / 87.7 / 97.4
     - 54.5 / 87.2 / 96.3
   * - pm_preamp, rest / worst of six points (deg)
     - 53.6 / -74.1
     - 45.4 / -232.7
     - 47.3 / -219.4
     - 50.5 / -223.3

On the earlier run (commit f93c49e) the zin bench found no operating point at typical_bcs, so
that corner's other benches did not run. The static benches' operating point is now found at
every locked and crossed corner (see the design failures).

The hysteresis reaches 4.00 mV at fast_low_hot (3.996 mV), on the specification's upper limit,
and the preamplifier's loop has no margin at signal current at any crossed corner, as at the
locked corners. Everything else meets the specification's limits at the four crossed corners.
The fast mode settles within 120 clocks of the last hit at every locked and crossed corner after
a 1 us or 10 us supply ramp (sweeps/settling.sp and start-up decks kept outside the project); the
settling count is 140 clocks.
