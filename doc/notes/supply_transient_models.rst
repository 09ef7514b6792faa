.. ==============================================================================
.. supply_transient_models.rst  controller supply transient without all models
.. ==============================================================================

Supply transient of the routed controller
=========================================

The first transient of the routed controller stopped with "Timestep too small" on an internal
node near a clock edge, after warnings of "Unknown model type pspnqs103va".

Cause
-----

The deck loaded only psp103.osdi, so the models of type pspnqs103va in the kit's low-voltage MOS
library were dropped, and it ran with ngspice's default trapezoidal integration. Both were changed
at once, so which of the two stopped the run was not separated.

Fix
---

The deck loads psp103_nqs.osdi as well and runs with method=gear and reltol=1e-4, as the project's
benches do.
