.. ==============================================================================
.. flow_power_grid.rst  stock power grid too wide for the controller
.. ==============================================================================

Stock power grid on a small block
=================================

The first flow run of the controller stopped in the floorplan with "[ERROR PDN-0185] Insufficient
width (44.64 um) to add straps on layer TopMetal1".

Cause
-----

The platform's grid lays TopMetal1 and TopMetal2 stripes 75.6 um apart from a 13.6 um offset. The
controller holds about 50 cells, and at 35 % utilisation its core is about 45 um wide, so no
stripe fits.

Fix
---

The flow takes its own grid script (PDN_TCL), which is the platform's without the TopMetal stripes.
The Metal1 rails run into the TopMetal1 and TopMetal2 ring, which carries the supply pins. The
block is small enough that the rails alone carry its current, and the flow's IR-drop analysis of
the final design reports a drop of 0.00 %.
