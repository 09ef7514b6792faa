.. ==============================================================================
.. cmfb1_break.rst  cmfb1 loop out of reach in the extracted core
.. ==============================================================================

cmfb1 loop out of reach in the extracted core
=============================================

The stability testbench opened the first-stage common-mode loop between the cmfb1 output and the
fc_stage pin CMC, both inside the core. Once the core is extracted those nets are flat and
renamed, so no source could be put between them, and pm_cmfb1 could only stay on the schematic.

Cause
-----

The cmfb1 loop closed wholly inside the core subcircuit.

Fix
---

The core has two more pins, CMC (the cmfb1 output) and CMC_FB (the gate line of the CMFB share
devices), which amp joins by name. The stability testbench now instantiates the core as one block
and breaks the loop between these two pins, and the core testbench joins them. The circuit in use
is unchanged. pm_diff and pm_cmfb2 are opened, as before, at the core's input pins and outside the
core. At tt, slow_cold and fast_hot the schematic gave pm_diff 84.6, 86.9 and 82.1 deg, pm_cmfb1
90.1, 93.0 and 87.2 deg, and pm_cmfb2 126.0, 129.3 and 122.9 deg (``signoff sim
signoff/pewtersense.toml stability --corner C`` before the core was drawn).
