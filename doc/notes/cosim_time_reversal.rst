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

The main and step benches were run with `signoff sim signoff/pewtersense.toml BENCH` at the three
corners and at the two crossings (`--corner fast_hot --at vdd=1.08` for ff, 1.08 V, 85 C and
`--corner slow_cold --at temp=85` for ss, 1.08 V, 85 C), on the schematic. Every log was free of
ngspice errors, and both test sequences of the step bench ran RUN, HOLD, READ_OFF, STEP and READ_ON.
The table below gives the figures. step_mv is given for the sequence at 0 mV and at 50 mV input.

.. list-table::
   :header-rows: 1

   * - Condition
     - step_mv
     - vout_mv
     - idd_ua
     - startup_us
     - CPU time, step bench
   * - tt
     - 199.68, 199.68
     - 249.67
     - 18.45
     - 50
     - 110 s
   * - slow_cold
     - 199.59, 199.60
     - 249.77
     - 18.61
     - 150
     - 114 s
   * - fast_hot
     - 199.48, 199.46
     - 249.39
     - 19.96
     - 50
     - 117 s
   * - ff, 1.08 V, 85 C
     - 199.36, 199.33
     - 249.30
     - 19.50
     - 50
     - 105 s
   * - ss, 1.08 V, 85 C
     - 199.51, 199.51
     - 249.55
     - 17.23
     - 50
     - 107 s

The step bench is the longest run, at 117 s of one core at fast_hot (`/usr/bin/time`). The main
bench took 57 to 62 s. At tt the controller draws 18 nA of the 18.45 uA, measured with a 0 V
source in its supply in a copy of the main deck.
