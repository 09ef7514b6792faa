.. ==============================================================================
.. controller_supply_edges.rst  flow supply transient at a clock edge
.. ==============================================================================

Flow supply transient stopped at a clock edge
=============================================

After the EXIT state was added to the controller, the flow bench
(``signoff sim signoff/pewtersense.toml flow``) routed the new controller with no violation and
positive slack, but failed because flow/supply.py stopped. Its transient of the routed netlist at
tt ended with "Timestep too small; time = 0.000125003 ... trouble with node step_on", on the
rising CLK edge at 125 us, in RUN with TEST held low. A copy with backward Euler (maxord=1) stopped
in the same way at 175 us, at node rst_n.

Cause
-----

The stop is numerical, as in the other notes on time-step failures. The routed netlist of the new
controller has 68 cells where the old one had 52, so the cells switch in a different order inside
each CLK edge. supply.py drove CLK from a plain pulse source with 10 ns edges and RST_N from a
two-point PWL. Neither carries breakpoints over the edge, so a long step spanned a cell's
transition, was rejected, and the retry diverged. The whole-circuit benches had avoided this since
R3.1 with resolved edges.

Fix
---

supply.py now takes CLK from benches/chop_clock.spice and RST_N from benches/logic_edge.spice, with
a breakpoint every 1 ns over each edge and the 30 ns after it, as the whole-circuit benches do. The
deck is otherwise unchanged. On the new controller the transient runs to its end and reads
0.0189 uA at 20 kHz in RUN, and the flow bench gives 0 route violations, a worst setup slack of
4.2237 ns and a worst hold slack of 0.0751 ns (fast corner, between the synchroniser flops).
