.. ==============================================================================
.. chopper_sim_step.rst  time-step failures at clock edges
.. ==============================================================================

Time-step failures at clock edges
=================================

Four of the 30 mismatch samples of the offset bench at slow_cold (samples 2, 4, 13 and 27) stopped
with "Timestep too small ... trouble with node ibias", 3 ns into a falling clock edge (25.25 us,
375.25 us and 625.25 us).

Cause
-----

The node in the message is only the first node of the deck whose Newton update fails the
convergence test. With the IBIAS source moved below the amplifier instance, the same sample named
vref. With ngspice's debug output on, the value at that node is NaN.

The bias block's pin resistor is not involved. With XRREF replaced by an ideal resistor and a copy
of the rppd kept in the netlist on two dummy nodes, all four samples still stopped at the same
time. Deleting the rppd instance also deletes its three mismatch draws, which shifts the draw of
every device after it, so a run without the instance simulates a different sample. The same holds
for mm_ok=0 on any instance.

A floating-point trap around the OSDI model calls found the first invalid operation inside PSP103,
in the chop_driver (the output inverters of PHA and PHB, or the DLY_B inverter), with terminal
voltages between -1e7 and -3e8 V. The sequence at the edge is as follows.

#. A 4 ns step across the driver's transition converges with the driver already switched, and is
   rejected by the truncation-error test.
#. ngspice restarts the OSDI transistors from the rejected solution, not from the last accepted
   point, so the 0.47 ns retry starts about 1 V away on the driver's nodes.
#. PSP103 has no voltage limiting. Newton diverges and the model returns NaN.
#. Every later retry starts from the NaN, so the step falls to 2.5e-19 s and the run stops.

Changes of tolerance, gmin or the 1 TOhm rshunt only move the steps, so they made some samples
pass and others stop. Splitting only the 10 ns edge into 1 ns segments still left two
of 30 samples stopping about 20 ns after a rising edge, where the driver's delayed transitions
happen with the step grown again.

Fix
---

The benches that run the clock (offset, gain, main and step) describe it as a PWL source that
repeats every period, with a breakpoint every 1 ns over each 10 ns edge and the 30 ns after it.
The ramp is the one of the former pulse source. Each breakpoint restarts the step short, so a
rejected step across a driver transition stays well under 1 ns and its restart point stays close
to the accepted solution. The circuit is unchanged.

The offset bench was then run with 30 samples at each corner (`signoff sim
signoff/pewtersense.toml offset --corner C --samples 30 -j 2`, one corner after another, on the
schematic core, with the clock as described above). The table below gives the larger end of the mean plus or minus 3 sigma of the 30
samples, as the offset row takes it, and the CPU time of the 30 runs together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Completed
     - vos_uv, 3 sigma
     - vos_high_uv, 3 sigma
     - CPU time
   * - tt
     - 30 of 30
     - 50.8 uV
     - 31.5 uV
     - 428 s
   * - slow_cold
     - 30 of 30
     - 51.1 uV
     - 31.4 uV
     - 418 s
   * - fast_hot
     - 30 of 30
     - 50.9 uV
     - 31.7 uV
     - 435 s

The period of the PWL source starts 40 ns after a rising edge, at the end of its window. With the
repeat point at the start of the edge, the first trial step after it was 20 ns long, across the
whole edge, in spite of the 1 ns breakpoints. In the step bench at tt that trial switched the
controller's flops, was rejected, and the retry from its solution settled with three flops in a
wrong state before the clock had risen, so the second test sequence went from STEP back to HOLD.

Backward Euler (maxord=1) with the former pulse clock also completed all 30 samples at slow_cold,
with a 3-sigma offset within 0.01 uV of the run above, because its steps are short everywhere. It
took 910 s of CPU time for the 30 samples. The former deck took 346 s, with four runs stopping early.

Note that `signoff sim` runs the samples of a row side by side, as many ngspice processes as its
-j option allows (by default every processor of the machine). The runs above used -j 2.

The step bench runs on backward Euler (maxord=1) as well. With the drawn core, its run at ss,
1.08 V, 85 C stopped in the same way at 349.97 us, at a rising clock edge that switched the
controller's standard cells, whose outputs move in well under 1 ns, so the clock's breakpoints
alone cannot keep the step short across them. On backward Euler the same run completed (199.53 mV)
and took 7.4 minutes of one core instead of about 3.
