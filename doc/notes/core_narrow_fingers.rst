.. ==============================================================================
.. core_narrow_fingers.rst  narrow fingers and tie stacks in the core script
.. ==============================================================================

Narrow fingers and tie stacks in the core script
================================================

The first run of layout/core.tcl with the differential loop gave 35 Metal1 spacing errors on the
0.15 um wide demodulator switches and loads, and LVS found CMS joined to VSS.

Cause
-----

The kit's generator draws a finger under 0.3 um wide at a contact pitch of l + 0.44 um, not
l + 0.38 um, and puts its gate contact 0.15 um above the strip contacts. The script placed its
taps at the wider fingers' pitch, and its gate stubs reached down onto the strip contacts.

The sense array's terminal lines cross the VSS trunk. The script used to hang the array at a fixed
height under the NMOS rows, chosen for the rows of the time. The new rows moved the VSS stacks, and
one of them landed on a CMS line.

Fix
---

The row procedure takes the narrow fingers' pitch and moves their strip taps and gate stubs apart.
Every stack on the VSS trunk is recorded, and each resistor array moves down until its ring and
its four terminal lines clear all of them.
