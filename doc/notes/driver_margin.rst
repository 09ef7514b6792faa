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

None yet. The gain row holds at full scale (9.98 V/V at fast_hot in the gain bench), because the
second-stage gain falls only 0.5 to 1.5 dB there. A wider driver or a higher output common mode
would change the interface of stage2 and cmfb1's replica.
