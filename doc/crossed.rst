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

`make crossed` was run on commit f93c49e (the servo with its follower and folded fast
transconductor, the shaper at 250 uA with a 5.1 pF reference filter), with the preamplifier and
integrator as schematics. The figures below are its output (build/crossed/benches.txt).

.. list-table::
   :header-rows: 1

   * - figure
     - fast_low_hot
     - slow_high_cold
     - typical_wcs
     - typical_bcs
   * - zin, 2 pC / 20 pC range (ohm)
     - 228.8 / 225.9
     - 145.2 / 140.1
     - 171.6 / 167.6
     - no operating point
   * - ENC (fC)
     - 2.43
     - 1.95
     - 2.30
     - not run
   * - threshold offset (mV)
     - -0.45
     - 0.11
     - 0.14
     - not run
   * - hysteresis (mV)
     - 4.00
     - 3.27
     - 3.98
     - not run
   * - pm_integrator / pm_shaper (deg)
     - 76.8 / 68.9
     - 70.2 / 62.6
     - 72.9 / 64.0
     - not run
   * - pm_buffer / pm_servo / pm_track (deg)
     - 59.0 / 92.5 / 98.5
     - 55.8 / 90.3 / 95.8
     - 62.5 / 90.7 / 97.5
     - not run
   * - pm_preamp, rest / worst of six points (deg)
     - 53.6 / -222.9
     - 45.4 / -248.8
     - 47.3 / -238.9
     - not run

At typical_bcs the zin bench found no operating point in the 20 pC range, and the script stopped
there, so the stability, noise and threshold benches were not run at that corner. The cause was the
fast transconductor's branches floating in normal mode. They are now parked, and with that the
static operating point converges at typical_bcs in both ranges and at every locked corner, but
at slow_high_cold in the 2 pC range it still fails, as single operating points show. The crossed
benches were not run again after that change.

The hysteresis reaches 4.00 mV at fast_low_hot, on the specification's upper limit, and the
preamplifier's loop has no margin at signal current at any crossed corner, as at the locked
corners. Everything else meets the specification's limits at the three corners that ran. The
threshold offset at the crossed corners on this servo, from the servo's own decks, was -0.45 to
0.66 mV, and the fast mode settles within 120 clocks of the last hit at every locked and crossed
corner after a 1 us or 10 us supply ramp (sweeps/settling.sp and start-up decks kept outside the
project); the settling count is 140 clocks.
