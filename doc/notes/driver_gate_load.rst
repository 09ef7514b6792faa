.. ==============================================================================
.. driver_gate_load.rst  phase margin with the 20 um2 drivers
.. ==============================================================================

Phase margin with the 20 um2 drivers
====================================

With the 20.5 um2 drivers and 21 load units, pm_diff fell from 70.2 to 70.7 deg to 61.8 to
63.0 deg over the three corners, and pm_cmfb2 from 119 to 124 deg to 96 to 98 deg.

Cause
-----

The gate of each driver loads the stage2 input with 112 fF at fast_hot instead of 3 fF (cgg at the
operating point), which lowers the second pole of the Miller loop. The nulling zero of Rz
(75 kOhm) stayed near 0.7 MHz, too high to meet it. pm_cmfb2 falls with the larger loads on PLG
and stays far above its 45 deg.

Fix
---

Rz is 124 kOhm (rppd, 1 by 480 um), which puts the zero near 0.38 MHz. pm_diff is 68.4 to
70.8 deg. The Miller-width fault still fails its row, with pm_diff of 8.6 to 20.8 deg.

The following table gives pm_diff from ``signoff sim signoff/pewtersense.toml stability --corner
CORNER --schematic``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Design
     - tt
     - slow_cold
     - fast_hot
   * - 0.45/0.35 um drivers, Rz 75 kOhm
     - 70.7 deg
     - 70.5 deg
     - 70.2 deg
   * - 0.86/3.4 um drivers, Rz 75 kOhm
     - 62.6 deg
     - 63.0 deg
     - 61.8 deg
   * - 0.86/3.4 um drivers, Rz 124 kOhm
     - 70.8 deg
     - 68.4 deg
     - 68.7 deg
