.. ==============================================================================
.. mim_top_plate.rst  open MIM top plates in the drawn core
.. ==============================================================================

Open MIM top plates in the drawn core
=====================================

LVS of the first drawn core found the top plates of all four cmim capacitors on nets of their
own, so HP, HN, G2P and G2N each lacked one capacitor.

Cause
-----

The TopMetal1 tab of each top plate was to land on its Metal5 pad through a TopVia1 drawn by the
kit's via5 procedure. That procedure measured the box below its 0.62 um minimum, printed
a warning and drew nothing. Once the via was drawn, DRC found TV1.d (TopMetal1 enclosure of
TopVia1 0.42 um) at the end of the tab.

Fix
---

The script paints the TopVia1 itself and extends each tab 0.3 um further past the via. The
Makefile now also fails when Magic's log holds an error, because a script that stops part way
left the previous GDS in place.
