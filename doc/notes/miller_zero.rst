.. ==============================================================================
.. miller_zero.rst  nulling resistor too small
.. ==============================================================================

Nulling resistor too small
==========================

With Rz of 25 kOhm the differential phase margin with the real first stage was 58.0 degrees at
fast_hot, against the 55 degree row, measured on a scratch loop bench with the choppers replaced by wires, which is not kept.

Cause
-----

The zero of Cc and Rz sat too close to the stage2 output pole, near 4 MHz.

Fix
---

Rz was raised to 75 kOhm, which gave 63.0 degrees on that bench. The stability bench of the
project reads 82.9 degrees at fast_hot with the real choppers held static.
