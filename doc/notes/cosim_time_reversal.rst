.. ==============================================================================
.. cosim_time_reversal.rst  co-simulated controller against rejected steps
.. ==============================================================================

Co-simulated controller against rejected steps
==============================================

The whole-circuit benches (main and step) first ran the controller in Icarus through ngspice's
d_cosim. At ff, 1.08 V, 85 C and at ss, 1.08 V, 85 C the log of the step bench held "Error: time
reversal ... in Icarus Shim VPI", and any ngspice error voids a run.

Cause
-----

The digital side advances with each time point that ngspice tries. When ngspice rejects a step and
retries a shorter one, Icarus has already passed that time and cannot go back. The transient goes
on, but the controller's state no longer belongs to the accepted waveform.

Fix
---

The whole-circuit benches simulate the controller at transistor level on the kit's standard cells.
`make build` synthesises rtl/controller.sv with Yosys onto sg13g2_stdcell (typical 1.2 V Liberty)
and scripts/verilog_to_spice.py turns the gate netlist into the subcircuit `controller` in
build/controller/controller.spice, which instantiates the kit's cell subcircuits. The top cell
instantiates that subcircuit, so the logic's current is part of the supply figure. The converter
also reads the flow's routed netlist. It keeps every cell that the kit's SPICE holds, drops the
cells without devices (fill) and the physical-only cells that the kit's SPICE lacks (tap), and
fails on any other unknown cell or unconnected pin.

The d_cosim wrapper (spice/controller_cosim.spice, rtl/controller_cosim.sv) stays for benches of
the logic alone. No whole-circuit deck uses it.

The benches feed CLK, RST_N and TEST through 1 kOhm with 10 ns edges as before. RST_N is held low
from the start of the run, so every flop starts in its reset state.
