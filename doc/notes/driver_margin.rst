.. ==============================================================================
.. driver_margin.rst  stage2 driver margin at full scale
.. ==============================================================================

Stage2 driver margin at full scale
==================================

At 0.5 V differential output the low output sits at 0.15 V, and the stage2 driver on that side
keeps only 5 to 45 mV above its saturation voltage (24 mV at tt, 5 mV at fast_hot), against the
100 mV of the plan.

Cause
-----

The driver carries 4.0 to 4.4 uA at that point and needs 0.12 to 0.15 V, while the output range is
set by VREF and the full-scale swing.

Fix
---

The drivers and their replica were shortened to 0.35 um, which lowers the driver's saturation
voltage at full scale and lifts G2 at ff and 85 C. The margin is now 25.8 mV at fast_hot and
28.5 mV at fast_hot_low, as given in the note Saturation margins at ff and 85 C.
