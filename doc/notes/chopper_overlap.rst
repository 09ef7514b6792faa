.. ==============================================================================
.. chopper_overlap.rst  overlapping chopper phases
.. ==============================================================================

Overlapping chopper phases
==========================

The first chop_driver let PHA and PHB overlap at each clock edge, which shorts the two inputs of
the folded cascode for a moment.

Cause
-----

The cross-coupled gates had no delay in the loop.

Fix
---

Inverters of l=2u in each branch give 0.6 to 0.9 ns of non-overlap, measured at 0.2 V.
