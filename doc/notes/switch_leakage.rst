.. ==============================================================================
.. switch_leakage.rst  long switches leak more in this kit
.. ==============================================================================

Long switches leak more in this kit
===================================

The plan chose long switches for their lower threshold. At fast_hot a 4 um wide NMOS of 0.5 um
length leaks 30.7 nA with 0.4 V across it, against 3.9 nA at 0.13 um. In stepgen each nA into a
summing node is 30 uV of input offset.

Cause
-----

The lower threshold of the long device in this kit raises its off current as well.

Fix
---

The stepgen switches are 0.13 um long and made wide instead. The VREF path reads 872 Ohm at
slow_cold, inside the 1.5 kOhm budget, and the T-switch clamp holds the middle node within a few
uV of VSS.
