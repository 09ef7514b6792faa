.. ==============================================================================
.. offset_draws.rst  offset figure moves with the order of the devices
.. ==============================================================================

Offset figure moves with the order of the devices
=================================================

When the core leaves were redrawn with wires, the offset bench at tt (30 samples, 3 sigma) moved
from 50.5 uV to 59.3 uV, and offset_high from 30.4 uV to 35.0 uV, although the netlists hold the
same devices on the same nets. The same circuit with the devices in the old order, and the
estimated wire loads removed as well, still read 50.5 uV.

Cause
-----

The mismatch draws are handed to the instances in the order in which the netlist lists them. The
redrawn sheets list their devices in another order, so each sample draws a different set of
device offsets. A 3-sigma figure from 30 samples has a spread of roughly 13 % (one sigma), and the
move is about that size. The wire loads play no part.

Fix
---

None is needed, because both figures stay well inside the 100 uV row. The figure of a 30-sample
run is to be read with that spread in mind, also when the extracted core renumbers its devices.
