.. ==============================================================================
.. loop_injection.rst  voltage injection misread the differential loop
.. ==============================================================================

Voltage injection misread the differential loop
===============================================

A series voltage injection at the summing nodes showed a false rise of loop gain above 400 kHz.

Cause
-----

The gate capacitance of the 128 um2 input pair loads the summing node, so the impedance on the
load side of the break is not large against the 27 kOhm of the summing node.

Fix
---

The stability bench injects a series voltage and a shunt current at each break in two runs and
combines them, which gives the loop gain whatever the impedances on the two sides.
