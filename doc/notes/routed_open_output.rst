.. ==============================================================================
.. routed_open_output.rst  clock tree dummy load stops the netlist converter
.. ==============================================================================

Open output in the routed netlist
=================================

The first conversion of the routed controller to SPICE stopped with "instance clkload0 of
sg13g2_inv_1: pin Y is not connected".

Cause
-----

The clock tree builder balances its leaves with dummy loads, inverters whose input sits on a clock
net and whose output is left open. The converter treated every open pin as a fault, because the
kit's SPICE does not say which pins are outputs.

Fix
---

The converter reads the pin directions from the kit's Liberty. An open output gets a node of its
own, named after the instance and pin and listed in the subcircuit's header, while an open input
still stops the conversion.
