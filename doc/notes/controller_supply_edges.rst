.. ==============================================================================
.. controller_supply_edges.rst  time-step failures at clock edges, EXIT controller
.. ==============================================================================

Time-step failures at clock edges with the EXIT controller
==========================================================

After the EXIT state was added, the routed controller has 68 cells where it had 52, and two decks
that simulate it at transistor level stopped with a time step too small at a CLK edge.

- flow/supply.py, run by the flow bench: "Timestep too small; time = 0.000125003 ... trouble with
  node step_on", on the rising CLK edge at 125 us, in RUN with TEST held low. A copy with backward
  Euler stopped in the same way at 175 us, at node rst_n.
- The step bench at slow_cold: "time = 0.000299966 ... trouble with node ibias", 6 ns into the
  rising CLK edge at 300 us. Without KLU the same deck stopped at tt at 500 us (node clk) and at
  slow_cold at 850 us, and a version whose first READ_ON lasted one clock stopped at tt at 825 us.
  The step bench had passed at tt and fast_hot before any of these changes.

Cause
-----

The stops are numerical, as in the other notes on time-step failures. The cells of the new netlist
switch in a different order inside each CLK edge, and the flops switch in the middle of the edge.
supply.py drove CLK from a plain pulse source and RST_N from a two-point PWL, so a long step spanned
a cell's transition. In the step bench the steps through the edge were 1 ns long, and a 1 ns step
across a flop's transition, once rejected, restarted from the rejected state and diverged. Tolerance
and solver changes only moved the stop to another edge.

Fix
---

supply.py takes CLK from benches/chop_clock.spice and RST_N from benches/logic_edge.spice, with a
breakpoint every 1 ns over each edge, as the whole-circuit benches do. Its transient then runs to
the end and reads 0.0189 uA at 20 kHz in RUN, and the flow bench gives 0 route violations, a worst
setup slack of 4.2237 ns and a worst hold slack of 0.0751 ns.

The step bench adds benches/edge_steps.spice, a 0 V source that drives nothing and whose PWL points
put a breakpoint every 0.1 ns from 2 to 9 ns into each CLK edge. With it the bench ran through at the three
corners and read a step of 199.62 to 199.63 mV at tt, 199.57 mV at slow_cold and 199.49 to
199.51 mV at fast_hot. Each run takes longer, 397, 352 and 425 s of one core, against 275 and
281 s at tt and fast_hot before it.
