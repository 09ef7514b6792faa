.. ==============================================================================
.. loop_switched_nodes.rst  charge of the demodulator's nodes drains the integrator
.. ==============================================================================

Charge of the demodulator's nodes drains the integrator
=======================================================

With the OTA's static output conductance measured at 7 pA for the correction's 53 mV at tt, the
loop still had to supply 17 pA on average (currents averaged over a settled period of a residue
run on the schematic).

Cause
-----

The demodulator swaps DP3 and DN3 between VI and MD each half period, so every swap carries the
charge of those nodes from one side of the integrator to the other, a switched-capacitor resistor
across it. Adding 10 fF to each node raised the residue at tt from 0.058 to 0.118 mV, and 5 fF
from DP3 to SP3 raised it by 0.115 mV, because that charge also upsets the Gm3 input. The first
common-mode feedback sensed DP3 and DN3 with two 8 um2 gates per node.

Fix
---

The common-mode feedback senses VO and VOM, after the demodulator, which are not switched. The
demodulator switches are 0.15 um by 0.13 um, and the pair and loads keep small drains. A cap to
ground on VO and VOM changes nothing, as expected.
