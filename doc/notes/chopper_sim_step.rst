.. ==============================================================================
.. chopper_sim_step.rst  time-step failures at clock edges
.. ==============================================================================

Time-step failures at clock edges
=================================

One or two of the 30 mismatch samples of the offset bench stopped with "Timestep too small" at a
falling clock edge (375 us and 425 us), reported at the node ibias.

Cause
-----

The bias input is fed by the bench's ideal 1 uA source, so the node has no conductance of its own
apart from the NMOS diode and its series rppd. Switching edges coupled through the chopper sinks
onto NBIAS and the solver could not find a step at that node. Gear integration with a relative
tolerance of 1e-4 was not enough, and neither was a tighter abstol and vntol, which only moved the
failure to another sample.

Fix
---

Every bench runs with rshunt = 1e12, a 1 TOhm conductance from each node to ground, set once in
the simulator options of signoff/pewtersense.toml. It adds at most 1 pA to a node, which is
0.03 uV of input offset at a summing node. All 30 samples then complete. The bias input also
carries 1 pF, as a bench current source would.
