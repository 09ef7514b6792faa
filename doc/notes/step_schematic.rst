.. ==============================================================================
.. step_schematic.rst  step bench on the schematic core
.. ==============================================================================

Step bench on the schematic core
================================

``signoff sim signoff/pewtersense.toml step --corner CORNER --schematic`` gave no step figure.
With the loop nets read by their schematic names, the run at slow_cold with the 20.5 um2 drivers
stopped with "Timestep too small" at 399.966 us, at the clock edge before the first STEP.

Cause
-----

The bench reads the loop's integrator nets by their extracted names (xrrl_vi, xrrl_md), which do
not exist in the schematic core, so the measures fail. The stop at slow_cold is numerical, as in
the supply-ramp note: a copy of the deck with the truncation tolerance at 20 instead of 100 ran
through and read 199.55 and 199.57 mV, and the same bench on the drawn core read 199.60 mV.

Fix
---

None in the bench. Schematic step runs were made on a local copy with the nets read as
xrrl.vi and xrrl.md. They read 199.60 mV at tt and 199.39 mV at fast_hot.
