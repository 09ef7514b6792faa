.. ==============================================================================
.. well_tie_edge.rst  n-well tie outside its well
.. ==============================================================================

N-well tie outside its well
===========================

DRC of the first drawn core found NW.d, NW.e and LU.b at the right end of one PMOS row.

Cause
-----

The n-well was drawn to a fixed width, and the tie strip under the widest PMOS row ran 0.5 um past
it. Outside the well that N+ strip became a substrate diffusion with no p-tap near it.

Fix
---

The n-well is drawn around the tie rings of the PMOS region, which are placed from the widest row.
