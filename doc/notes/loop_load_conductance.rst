.. ==============================================================================
.. loop_load_conductance.rst  NMOS loads hold the loop's DC gain down
.. ==============================================================================

NMOS loads hold the loop's DC gain down
=======================================

With plain 1 um by 16 um NMOS loads the fully differential loop left 0.19 mV of ripple for a
3-sigma correction at tt (residue bench on the schematic, no preset, 500 us).

Cause
-----

An sg13_lv NMOS has an Early voltage near 4 V whatever its length: 1 um by 32 um at 40 nA reads
10 nS at tt, 1 um by 64 um at 5 nA still 0.87 nS. The loads dominated the OTA's output conductance.
At ff and 85 C the PMOS pair added its own, since with 0.21 V across it the weak-inversion term
exp(-vds/UT) still gave 0.17 nS at 5 nA, whatever its length.

Fix
---

Each load is a self-cascode, 4 um by 4 um over 0.15 um by 64 um on one gate (0.09 nS at 5 nA and
0.34 V at fast_hot, against 0.51 nS for 1 um by 4 um over 0.15 um by 32 um). VR, the
common-mode level, is raised by longer diodes (two 1 um by 56 um), and the sense devices are
0.5 um by 64 um, so their reset level lifts the Gm3 tail and the pair keeps 0.25 V at fast_hot.
The residue at fast_hot fell from 0.105 to 0.085 mV.
