.. ==============================================================================
.. settle_net_names.rst  .ic lost on the extracted core
.. ==============================================================================

.ic lost on the extracted core
==============================

The settling bench set the integrator with ``.ic v(xdut.xcore.xrrl.vi)``. On the extracted core
ngspice answered "IC on non-existent node", which voids the run.

Cause
-----

The extracted core is one flat subcircuit, whose nets carry the schematic's names joined by
underscores (xrrl_vi). Hierarchical names exist only in the schematic netlist.

Fix
---

The settling decks (benches/settle.sp and benches/model/settle.sp) use the extracted names,
since every row runs on the extracted core. A --schematic run of those two decks finds no such
nodes and is not used.
