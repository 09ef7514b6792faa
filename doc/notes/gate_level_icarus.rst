.. ==============================================================================
.. gate_level_icarus.rst  standard-cell models of the PDK in Icarus
.. ==============================================================================

Standard-cell models of the PDK in Icarus
=========================================

The reset test was first compiled on the synthesised controller with the PDK's
sg13g2_stdcell.v alone. Icarus Verilog 13 printed "sorry: ifnone with an
edge-sensitive path is not supported" for many cells and wrote no simulation
image, so the gate-level reset runs could not start.

Cause
-----

The flip-flops of sg13g2_stdcell.v are built on user-defined primitives (for
example ihp_dff_r) that are kept in a second file, sg13g2_udp.v, and without it
the elaboration fails. The "sorry" lines come from the specify blocks, which
hold only zero delays here, and are warnings.

Fix
---

The logic bench compiles the gate netlist with both files of the PDK's verilog
folder and keeps the warnings in its compile log. The flops' data and clock pins
reach the primitives through the delayed nets of their $setuphold checks, which
Icarus connects to the pins. With both files, the controller with chop_en's reset
removed gave 3 unknown outputs in the reset test (one per clock in reset) on the
RTL and on the gates, and the design as it stands gives 0 on both.
