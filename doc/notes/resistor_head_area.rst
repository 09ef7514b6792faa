.. ==============================================================================
.. resistor_head_area.rst  resistor heads under the Metal2 minimum area
.. ==============================================================================

Resistor heads under the Metal2 minimum area
============================================

The first drawn core failed the kit's DRC with 520 M2.d errors (Metal2 area under 0.144 um2), one
at each head of every rhigh and rppd segment.

Cause
-----

The kit's Magic resistor generator puts a Metal2 pad of 0.36 by 0.37 um (0.133 um2) over the
Via1 of each head. A head that is joined on Metal1 or Metal3 keeps that pad alone on Metal2.

Fix
---

layout/core.tcl paints a 0.38 by 0.40 um Metal2 pad over every head after the generator has
drawn the array.
