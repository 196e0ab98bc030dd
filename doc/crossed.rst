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

The block benches of `make crossed` (zin, stability, noise and threshold at the four crossed
corners) were not run on the final netlists. Runs on earlier netlists gave, at fast_low_hot, an
input impedance of 228 and 225 ohm in the two ranges and the same loop margins as at the locked
corners, with the preamplifier's 20 pC range unstable (-226 degrees at full current). The
threshold offset at the crossed corners, on the final servo and comparator (benches/threshold.sp
with its own corner headers), was -2.12 to 0.18 mV with 3.25 to 4.00 mV of hysteresis, and the
fast mode's worst settling 3.40 us from rst_n falling (sweeps/settling.sp, every locked and
crossed corner). The settling count of 193 clocks was set when the worst was 4.84 us at
slow_high_cold, before the preamplifier's residue was trimmed.
