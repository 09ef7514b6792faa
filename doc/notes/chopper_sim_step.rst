.. ==============================================================================
.. chopper_sim_step.rst  time-step failures at clock edges
.. ==============================================================================

Time-step failures at clock edges
=================================

One or two of the 30 mismatch samples of the offset bench stopped with "Timestep too small" at a
falling clock edge (375 us and 425 us), reported at the node ibias.

Cause
-----

Not isolated. Every failure came at a falling clock edge of one particular mismatch draw, and was
reported at ibias, the pin node between the bench's ideal 1 uA source and the bias block's
10 kOhm pin resistor. Gear integration with a relative tolerance of 1e-4 was not enough. A
tighter abstol and vntol only moved the failure to another sample, and a 100 MOhm output
resistance on the bench's current source did not clear it.

Fix
---

Every bench runs with rshunt = 1e12, a 1 TOhm resistance from each node to ground, set once in
the simulator options of signoff/pewtersense.toml. It adds at most 1 pA to a node, which is
0.03 uV of input offset at a summing node. All 30 samples then complete. The bias input also
carries 1 pF, as a bench current source would.

With the first stage as it is now, the 30 samples also complete without the shunt (offset bench at
tt, run once without it). The shunt stays so that a new mismatch draw does not stop the run.
