.. ==============================================================================
.. design_review.rst  faults found in the plan, and what covers them
.. ==============================================================================

Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each fault
below was shown by a hand calculation on a concrete case. A second reading of the plan added the cases R2.1 and
R2.2. The table gives the failing case, its severity, the fix taken, and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At an input common mode of 0 V the outputs drive 2 (VREF - Vicm)/(R1 + R2), about 2.4 uA, back through
       the feedback network into the input pins. The first budget left it out and came to 20.0 uA.
     - breaks the supply row
     - The term is budgeted, and the amplifier, replica, stage2 and branch currents were cut to reach 17.1 uA.
     - supply row (main bench, INN at 0 V); idd_zero_ua and idd_fs_ua printed by the gain bench at 0 and 50 mV
   * - DR2
     - A floating Rt far end at fast_hot lets 1 to 40 nA of switch leakage into one summing node, about 30 uV
       of input offset for each nA.
     - breaks the offset and main rows
     - Both far ends are held at VSS outside STEP and READ_ON, and each VREF path is a T-switch whose middle is
       held at VSS when open.
     - offset row with stepgen in the amplifier; main row at fast_hot
   * - DR3
     - The rhigh sense line of cmfb1 carries about 0.3 pF, and its midpoint lags 50 degrees at 100 kHz. Bypass
       capacitors on the first-stage outputs would cost gain, because capacitance ahead of chop_out is reversed
       every half period.
     - breaks the pm_cmfb1 row
     - The cmfb1 sense is taken at the stage2 gates, after chop_out, with a cmim across each sense resistor. The
       cmfb2 sense is bypassed the same way.
     - pm_cmfb1 and pm_cmfb2 rows at every corner; dc_gain row
   * - DR4
     - At fast_hot rhigh falls to 0.65 of nominal and gm to 0.8, which left 72 to 74 dB of open-loop gain.
     - risk to the dc_gain row
     - Rcm1 of 15 MOhm or more and Rcm2 of 5 MOhm or more.
     - dc_gain row at every corner, at 0 and 0.5 V output
   * - DR5
     - At fast_hot with 0 V input common mode the input pair's gates sit at 0.036 V and its source-gate voltage
       near 0.25 V, so the folding node has no room above the sinks.
     - risk to the dc_gain and offset rows
     - The input pair's n-well is tied to VDD, and the sinks run with a small saturation voltage.
     - dc_gain row at 0 V input common mode at every corner; the first-stage saturation margins
       are read by the margins bench of signoff/margins.toml (R4.12)
   * - DR6
     - At fast_hot a PMOS-pair error amplifier cannot lift the stage2 load gates to the 0.8 to 0.95 V they need.
     - breaks function
     - cmfb2 sets the load gates through an NMOS mirror into a PMOS diode.
     - main and startup rows at fast_hot; pm_cmfb2 row
   * - DR7
     - A step that reads as a positive input drives the step-on output to 0.7 V with 50 mV at the input, and
       the step reads several percent short.
     - breaks the step row with a non-zero input
     - The step reads as a negative input, so the step-on output is 10 Vin - 0.2 V.
     - step row, run at 0 and 50 mV input
   * - DR8
     - The test sequence with 4-clock HOLD and STEP runs past the 700 us bound of one transient.
     - risk to the 30-minute CI
     - HOLD and STEP take 2 clocks, and both input common modes share one offset transient.
     - CPU time of the longest run, given in the README
   * - DR9
     - At fast_hot the stage2 term and the chopper residue bring the offset to 91 to 95 uV at 3 sigma.
     - risk to the offset row off the typical corner
     - stage2 drivers of 20 um2 or more and the higher first-stage gain of DR4. The recorded runs later
       showed fbnet's ratio mismatch as the largest term (R4.1), but not the only one. With the drivers
       at 1.1 um2 (R4.5) the offset grew with the corner, 66.0, 71.9 and 79.8 uV at slow_cold, tt and
       fast_hot, until the drivers went back to 20.5 um2 (R5.1).
     - recorded mismatch runs of 30 samples at slow_cold and fast_hot on the extracted core (table below)
   * - R2.1
     - The chopped offset appears at the output as a square wave of about 24 mV at 3 sigma. A clock duty error
       of d turns 2 d of it into DC, 96 uV at the input for a 52/48 clock, while the offset bench used an exact
       50 % clock.
     - breaks the offset row in use
     - CLK duty is specified as 50 % within 0.5 %, the offset budget carries the 24 uV that this allows, and the
       offset bench runs at 50.5 %. An exact 50 % clock later gave nearly the same offset sigma (19.7 uV
       against about 20 uV), so the duty term is small and fbnet's ratio mismatch is the largest term
       (R4.1).
     - offset row (offset bench at 50.5 % duty)
   * - R2.2
     - The step reads as a negative input, so step on minus step off of OUTP - OUTN is -200 mV, which the row's
       +196 to +204 mV would reject. Moving the step to the other side passes at zero input but clips at 50 mV.
     - breaks the step row, or hides a clipping step
     - The step stays negative, and step_mv is the signed change of OUTN - OUTP, step on minus step off.
     - step row at 0 and 50 mV input

Review of the first cut
-----------------------

The first cut was read as netlists and waveforms and run beyond its locked corners, at the crossings
of process, supply, temperature and passives and with 30 mismatch samples at slow_cold and
fast_hot. The cases below came out of those runs, with the fix taken and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - Offset bench at slow_cold with 30 samples: samples 2, 4, 13 and 27 stopped with "Timestep too
       small" at node ibias at falling clock edges.
     - blocks DR9 and every extracted offset run
     - The rppd is not the cause. The named node is only the first whose update fails, and a copy with
       the rppd kept on dummy nodes and an ideal resistor in its place still stopped. A step rejected
       across a chop_driver transition restarts the kit's transistor models from the rejected solution,
       and Newton diverges to NaN. The chop clock is a PWL source with a breakpoint every 1 ns over each
       edge and the 30 ns after it, and the step bench, whose controller cells switch faster, runs on
       backward Euler. The circuit is unchanged.
     - offset rows in CI (30 of 30 samples at tt, extracted core); recorded 30-sample runs at slow_cold
       and fast_hot on the extracted core, 30 of 30 each
   * - R3.2
     - Step bench at ff and at ss, 1.08 V, 85 C: the co-simulated controller printed "time reversal"
       after ngspice rejected a step, which voids the run.
     - test mode unproven at two crossings
     - The whole-circuit benches simulate the controller at transistor level on the kit's standard
       cells, converted by scripts/verilog_to_spice.py (from the routed netlist since R3.10). The
       d_cosim wrapper was removed once the logic bench ran the controller in Icarus directly.
     - step and main rows at the three corners in CI; step and main at the crossings X1 and X2 in the
       crossings record, with no error in any log
   * - R3.3
     - Noise bench at ss, 1.08 V, 85 C with wcs passives read 60.5 nV/rtHz against 60.
     - row missed at a crossing
     - The fc_stage tail goes from 5 to 6 uA (MT 24 units) and the sinks grow with it (MSP, MSN
       12 units), because the cmfb1 share devices cannot take the extra current. The input pair's
       gm rises by about 20 %. The supply at tt rises by about 1 uA.
     - row noise_hot_low (slow_cold at 85 C) in CI, 57.9 nV/rtHz with the extracted core
   * - R3.4
     - The offset bench held only the 0 V common mode to the row, and printed the 0.2 V figure
       unjudged.
     - row half unjudged
     - A row of the project's own, offset_high, holds vos_high_uv to the same limits with the same
       30 samples and the 3-sigma statistic.
     - rows offset and offset_high
   * - R3.5
     - Every leaf schematic of the core was a grid of devices joined by labels.
     - readability, layout floorplan
     - chop_in, fc_stage, chop_out, cmfb1 and chop_driver are redrawn as wired circuits (tail over
       the pair, cascodes on their sinks, each switch quad as a cross, the driver in signal order).
       The netlists hold the same devices and nets.
     - the schematics, and LVS of the drawn core against them
   * - R3.6
     - Output common mode still 2.3 mV off its final value 300 us after the supply ramp at tt.
     - settling, model
     - The tail is the cmfb1 sense, about 40 MOhm of rhigh and its 1.95 pF bypass a side, whose charge
       decays open loop with 84 us. It stays, because no row binds the output common mode and the
       differential output settles in 50 us. A 26 um bypass halves the time constant and is noted for
       a later revision of the drawn core.
     - vocm_drift_mv printed by the main bench; the output common-mode note
   * - R3.7
     - The README set-up named an export and ``make build``.
     - set-up
     - The README names ``make`` and ``make test``, with the kit under PDK_ROOT as the prerequisite.
     - README, section 3
   * - R3.8
     - The dcgain bench read device parameters by name, which is an ngspice error once the core is
       extracted and voids the run.
     - voids the dc_gain row
     - The CI deck keeps node and AC figures only. The saturation margins moved to a margins deck
       that runs on the schematic from the records configuration.
     - dc_gain row on the extracted core; margins at the three corners in the crossings record
   * - R3.9
     - The cmfb1 loop closed wholly inside the core, so no source could break it once extracted.
     - pm_cmfb1 unmeasurable on the extracted core
     - The core brings out CMC and CMC_FB as two pins, labelled on Metal4, joined by name in amp. The
       stability testbench and the core testbench open the loop between them.
     - pm_cmfb1 row on the extracted core; core_gain row of the core configuration
   * - R3.10
     - A netlist made only inside the flow bench could not reach the whole-circuit benches, which share
       no results, and a synthesis netlist is not the routed and timed one.
     - timed logic differs from simulated logic
     - ``make build`` runs flow/run.sh in build/flow and converts the flow's routed netlist, with its
       port, clock-tree and repair buffers, into the controller subcircuit of the whole-circuit
       benches (the fill cells hold no device and are left out). The Yosys-only synthesis is gone. The flow bench runs the same script in
       its own folder.
     - rows flow_routing, flow_setup and flow_hold (0 violations, 4.241 ns and 0.076 ns), and the
       main, startup and step rows at the three corners on the routed netlist, in the CI run at
       commit 7411a1a
   * - R3.11
     - The layout could start while repairs still moved core sizes and pins, and the core's resistor
       bodies alone take about 42,000 um2.
     - rework, area
     - The core's sizes and pins were frozen after R3.3 and R3.9, and the drawn core has the
       frozen netlists. Its cell is 386.5 by 237.4 um. The 30-sample records were made on the
       extracted core.
     - LVS of signoff/core.toml; 30-sample offset records at slow_cold and fast_hot on the extracted core

The 30-sample offset records on the extracted core, made with ``signoff sim signoff/pewtersense.toml
offset --corner CORNER --samples 30`` on 2026-12-25 at commit 6f65b33, close DR9 and show R3.1 fixed there. Every
sample completed. The figures are given in the table below, beside the tt figures of the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples completed
     - vos_uv, 3 sigma
     - vos_high_uv, 3 sigma
     - cmrr_db, worst sample
   * - tt (CI run)
     - 30 of 30
     - 63.5 uV
     - 28.9 uV
     - 77.8 dB
   * - slow_cold
     - 30 of 30
     - 63.8 uV
     - 28.7 uV
     - 77.8 dB
   * - fast_hot
     - 30 of 30
     - 63.6 uV
     - 29.5 uV
     - 77.7 dB

Review of the landed design
---------------------------

The landed design was read again as netlists and waveforms, with its rows and the runs behind them.
The cases below came out of that reading, with the fix taken and the row or run that covers each.
Every figure named CI is from the CI run of commit 178c51a named in section 1 of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - fbnet's ratio mismatch is the largest term of the offset, while DR9 and R2.1 blamed the chopper
       residue and the duty error.
     - wrong attribution, missing user rule
     - DR9 and R2.1 corrected. The datasheet's application notes give the input-path rule: a
       mismatch dR between the two input paths adds (VREF minus Vicm)/11 times dR/R1 of offset,
       36 uV for 30 Ohm at 0 V common mode.
     - DR9 and R2.1 above. Datasheet, section 10.1
   * - R4.2
     - The output carried a 20 kHz square wave of the unchopped offset, 17.8 mV at 3 sigma on the
       landed core at 52 % duty.
     - 4 % of full scale at the output
     - Ripple-reduction loop rrl inside the drawn core (datasheet, section 2). The offset bench
       prints ripple_mv, the difference of the half-period means over the last two periods of each
       common-mode window.
     - ripple row, 0.65 mV at 3 sigma (30 samples, tt, extracted core, CI). The landed core
       without the loop, 17.8 mV in a recorded run (below)
   * - R4.3
     - The noise row missed the chopped amplifier's low-frequency noise, 55.9 to 65.6 nV/rtHz at
       20 kHz with the choppers held.
     - unbounded in-band noise
     - Input pair 384/2 um in 16 units, sinks and CMFB shares as stacks of two long units
       (common-centroid rows). benches/noise.sp prints vn_chop_nv.
     - noise_chop row (53.9 nV/rtHz worst, CI) and noise_chop_hot_low (57.7 nV/rtHz, CI)
   * - R4.4
     - MNPC at -96 mV of margin at slow_cold and the input pair at -9.6 mV at ff, 1.08 V, 85 C,
       because NCAS and PCAS were IR drops across rppd.
     - tail current and input range
     - NCAS and PCAS are diodes of stacked units that follow the devices (PCAS six PMOS units,
       NCAS its NMOS copy), the PBIAS reference a copy of the sink stack.
     - margin row of signoff/margins.toml at four corners
   * - R4.5
     - The stage2 driver had -0.25 mV of margin at fast_hot with 0.5 V output.
     - gain at full scale
     - Drivers of 7 fingers of 0.45/0.35 um, whose higher threshold lifts the stage2 gates. The
       output chopper's level-shift sinks mirror a local diode so they saturate at that level.
     - margin row (stage2 M1 25.8 mV at fast_hot)
   * - R4.6
     - The step bench took 14.6 minutes of one core at each corner, and CI 23 minutes.
     - CI time
     - Both test sequences run in one 1 ms transient, the second starting one clock after the
       first. RST_N and TEST come from edges with 1 ns breakpoints, as the clock does, and the
       truncation tolerance is raised, since the readings are means of settled outputs. The
       figures match the former bench within 0.001 mV.
     - step row at 0 and 50 mV at every corner. 216, 191 and 210 s of one core at tt, slow_cold
       and fast_hot, and 17.3 minutes for the whole CI run on 8 cores (CI)
   * - R4.7
     - DR5 and the input-noise note said the dcgain bench prints the saturation margins, which it
       has not done since R3.8.
     - wrong record
     - Both now name the margins bench of signoff/margins.toml.
     - DR5 above. Doc/notes/input_noise.rst
   * - R4.8
     - The sinks and CMFB shares were mirrored, not common-centroid, and the trunks were ordered by
       first use, so the two sides had different neighbours.
     - layout matching
     - Six sink rows in the order P N N P P N N P P N, swapped in alternate rows, with the CMFB
       stacks at the middle of each row. A fixed trunk list with each pair between quiet lines.
     - DRC and LVS of signoff/core.toml. Doc/core_layout.rst
   * - R4.9
     - A loop could settle its half-period means while leaving a sawtooth inside each half.
     - ripple with signal
     - benches/ripple.sp at 50 mV and 52 % duty prints the RMS of OUTP minus OUTN about its
       whole-period mean, the 2 us after each CLK edge left out.
     - ripple_signal row (0.32 mV RMS worst, CI)
   * - R4.10
     - An AC-coupled sense gives the integrator no DC path at t = 0, and the offset bench read its
       figures at 50.5 % duty.
     - offset rows unproven with the loop
     - The offset bench starts from a 20 us supply ramp, reads after the loop has settled, and runs
       at 52 % duty, the tolerance the README and the datasheet give.
     - offset row -71.7 to 71.9 uV and offset_high row -35.8 to 38.2 uV at 3 sigma (CI)
   * - R4.11
     - The loop's settling was unproven, since nominal devices have no offset to settle from.
     - start-up and test mode
     - benches/settle.sp starts the integrator 46 mV off balance by .ic (1.8 mV at the input) and
       prints the settling time, the overshoot and the time constant. The model bench takes the
       time constant from the same stimulus.
     - rrl_settle row (150 us worst, CI. No overshoot at the three corners)
   * - R4.12
     - The margins were read on the landed design only at tt and by hand.
     - headroom unproven at corners
     - signoff/margins.toml (kind models, every leaf as its schematic, tt, slow_cold, fast_hot and
       fast_hot_low) runs benches/margins.sp at 0 and 0.5 V output and both common modes. The
       chop_out reference diode MDR is not read, because in weak inversion at ff and 85 C its vds
       equals its vgs of about 0.10 V, below the model's vdss but above 3 kT/q.
     - margin row, 20.03 mV least (CI)
   * - R4.13
     - A planted fault in a drawn block typed only in its schematic changes nothing the rows
       simulate.
     - blind fault
     - tests/faults/rrl_demod_swap.patch swaps the loop demodulator's phases in xschem/rrl.sch and in
       layout/core.tcl alike, and its build step rebuilds the GDS.
     - rrl_settle row fails under the fault (CI)
   * - R4.14
     - The main bench at ss devices with bcs passives, 1.08 V and -40 C stopped with "Timestep
       too small" at node ibias 7.9 us into the supply ramp.
     - start-up unproven at a crossing
     - The stop is numerical and the circuit starts there (doc/notes/supply_ramp_step.rst): the
       controller's nodes all resolve at once near 0.42 V of supply, and a rejected step restarted
       from a state that sends the transistor models to NaN. The main bench puts a breakpoint every
       50 ns through the supply ramp and drives RST_N from an edge with 1 ns breakpoints.
       signoff/crossings.toml runs it at that corner (slow_cold_bcs) and at X2 (fast_hot_low).
     - startup_crossing and main_crossing rows of signoff/crossings.toml (100 us and 249.64 mV at slow_cold_bcs, 50 us and 249.44 mV at fast_hot_low, CI)

The 30-sample offset and ripple records on the extracted core with the loop were made with
``signoff sim signoff/pewtersense.toml offset --corner CORNER --samples 30`` on 2026-12-25 at
commit 0924ed1, which has the circuit and layout of the CI run. Every sample completed. The ripple
without the loop comes from the same command at tt on the landed core (commit 32ff971, extracted,
no loop), with the offset bench at 52 % duty and its ripple read over 250 to 350 us. The figures
are given in the table below, beside those of the CI run.

.. list-table::
   :header-rows: 1

   * - Corner
     - vos_uv, 3 sigma
     - vos_high_uv, 3 sigma
     - ripple_mv, 3 sigma
     - cmrr_db, worst sample
   * - tt, landed core without the loop
     - -74.0 to 73.5 uV
     - -48.4 to 46.7 uV
     - 17.8 mV (largest sample 14.3 mV)
     -
   * - tt (CI run)
     - -71.7 to 71.9 uV
     - -35.8 to 38.2 uV
     - 0.65 mV
     - 75.9 dB
   * - slow_cold
     - -66.0 to 64.9 uV
     - -30.7 to 31.8 uV
     - 0.47 mV
     - 76.2 dB
   * - fast_hot
     - -76.7 to 79.8 uV
     - -42.4 to 47.6 uV
     - 1.14 mV (one sample over 1 mV)
     - 75.8 dB

The ripple row holds its 30 samples at tt. At fast_hot the record exceeds the 1 mV aim, because
the integrator node leaks at 85 C and the loop settles with a systematic 0.4 mV of ripple there
(rrl_settle residue). The README lists it among the known weak spots.

Review of the landed ripple-reduction loop
------------------------------------------

The landed loop was read as netlists, benches and layout and run beyond its rows. The cases below
came out of that reading, with the fix taken and the row or run that covers each. Each new bench
was first run on the landed loop, where its row fails, and the landed figures are given beside the
new ones. Figures marked schematic come from ``signoff sim ... --schematic`` runs, the others from
the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5.1
     - A headroom repair had made the stage2 drivers 1.1 um2, so their mismatch, an unchopped term
       after chop_out, moved the input by 17.6, 12.6 and 26.6 uV at 3 sigma at tt, slow_cold and
       fast_hot, and the offset grew with the corner.
     - main figure at fast_hot
     - Drivers of 7 fingers of 0.86/3.4 um (20.5 um2) with the cmfb1 replica MRN as one such
       finger. The gate level that the short channel gave is won back at the low output by 21 load
       units in place of 15, which lift the output common mode. The term falls to 4.2, 2.9 and
       6.1 uV (benches/stage2_term.sp, schematic). The repair costs 22 mV of output common mode
       (417 to 440 mV at tt), 0.5 to 1.2 dB of dc_gain (74.1 to 72.9 dB at fast_hot, schematic)
       and 25 degrees of pm_cmfb2 (122 to 97 degrees), with Rz at 124 kOhm to keep pm_diff.
     - rows offset (63.1 uV at 3 sigma at tt, from 71.9) and offset_fast_hot (62.5 uV, from
       79.8), 30 samples each, CI of f684756; margin row; the stage2_term bench of
       signoff/margins.toml
   * - R5.2
     - The loop had no gain ahead of its demodulator and a single-ended integrator, whose OTA
       delivered a standing 69 pA at fast_hot, found to be gate current of the mirror on MD
       (doc/notes/loop_gate_current.rst). The ripple settled one-sided, -1.14 mV at 3 sigma at
       fast_hot.
     - ripple row at hot corners
     - An auto-zeroed common-source sense stage a side with a gain of about 9 (CSP and CFP), a
       fully differential OTA with self-cascoded loads under common-mode feedback, and an
       integrator across VI and MD whose every gate and switch has a twin on the other side. Gm4
       doubles to 0.5 uA for range, which costs noise: 57.7 to 58.2 nV/rtHz at 20 kHz at slow_cold
       and 85 C, 52.2 to 52.7 nV/rtHz at 100 kHz at fast_hot (CI runs of 178c51a and f684756), and
       0.34 uA of supply at tt, offset by R5.1's 0.31 uA.
     - row rrl_residue: 2.0 to 2.9 mV on the landed loop, 0.04 to 0.08 mV on the schematic, and
       up to 0.34 mV on the extracted core, so the row stays pending
       (doc/notes/core_loop_wiring.rst); rows ripple (-0.26 to 0.46 mV at tt) and ripple_fast_hot
       (-0.23 to 0.64 mV), 30 samples each, CI of f684756
   * - R5.3
     - The offset bench printed the ripple's magnitude, so the 3-sigma statistic read about 2.6
       sigma of a zero-mean spread and hid the sign of a one-sided residue.
     - ripple rows read low
     - ripple_mv and ripple_high_mv are printed signed, phase A mean less phase B mean, and the
       ripple rows hold them within -1 to 1 mV.
     - rows ripple (tt) and ripple_fast_hot, 30 samples each
   * - R5.4
     - The margin row's least figure was a diode (bias MREF), and the loop's OTA was read at its
       open-loop static point.
     - margin row measures a diode
     - Every diode-connected device is printed apart (diode_*_mv) and left out of the least margin.
       The loop's devices are read with VI at MD and at MD plus and minus the 26 mV of a 3-sigma
       correction.
     - margin row of signoff/margins.toml at four corners
   * - R5.5
     - In the test-mode hold the OTA ran open loop and its output went to a rail, so the off hold
       switch leaked into VI.
     - test step and ripple after each test
     - MH and its twin MHM open when chopping stops, and MHT joins VO to VOM, so the OTA's output
       stays at the integrator's level.
     - rows rrl_hold_drift and ripple_resume (hold bench) and the step row
   * - R5.6
     - A 50 mV input step while chopping kicked the ripple to 21.97, 16.54 and 25.78 mV at tt,
       slow_cold and fast_hot (kick bench on the landed core).
     - ripple after every change of the laser bias
     - The Gm3 tail is about 7 nA, while the sense gain keeps the loop's speed. The tail buys
       settling with kick: at 0.5/98 um it gave 250 us of settling at slow_cold and a kick of
       3.07 mV at fast_hot on the drawn core, at 0.5/75 um 200 us and 4.46 mV, for a step 13 us
       into phase A. A step late in phase B kicks past 5 mV.
     - row ripple_kick: 3.13 mV at tt and 4.46 mV at fast_hot (CI of f684756)
   * - R5.7
     - The step bench's reading of VI - MD was named as the unchopped offset, which it is not.
     - records
     - The step bench names it rrl_off_uv and rrl_on_uv, the loop's correction held in each
       reading window, and rrl_hold_uv their difference.
     - step bench
   * - R5.8
     - On TEST low the controller dropped step_on and raised chop_en on the same falling edge, so
       the 200 mV step left the output in the first phase A after the hold, as the sense came out
       of reset.
     - ripple after every test
     - State EXIT: on TEST low, step_on falls first and chop_en stays low for two more clocks, then
       RUN, from every test state. The logic bench checks every release, a reset in EXIT and a TEST
       raised again in EXIT, on the RTL and on the standard cells.
     - logic_bench and logic_reset rows (770 checks on each controller, 0 failed); step row;
       hold bench
   * - R5.9
     - With nominal devices the OTA sits near balance in the hold, so no nominal bench could show
       the hold's effect on the loop.
     - hold unproven
     - benches/hold.sp injects the OTA's 3-sigma output offset current into VO while the phases are
       frozen, once of each sign, and drives chop_en and step_on with the controller's timing. On
       the landed loop the ripple after resume reads -1.16 to -1.63 mV at the three corners
       (doc/notes/loop_hold_resume.rst).
     - rows rrl_hold_drift and ripple_resume at every corner
   * - R5.10
     - The settle bench preset VI off balance on nominal devices, so both signs read a balanced
       die's residue.
     - residue unproven
     - benches/residue.sp puts plus and minus 1.8 mV times gm1 (141 to 197 nA over the corners)
       between FOLDP and FOLDN, which are labelled in the drawn core, so the loop holds a real
       correction of each sign. The .ic preset stays for the settling row.
     - row rrl_residue at every corner
   * - R5.11
     - With 30 offset samples added at fast_hot, the configurations run one after another would
       pass the 25-minute bound.
     - CI time
     - The three configurations with few runs go one after another on two cores beside
       signoff/pewtersense.toml. The offset bench reads two whole periods at each common mode
       and stops at 550 us instead of 700 us, and the main bench stops at 400 us. CPU per bench
       is given in the README.
     - CI time of the next run
   * - R5.12
     - The core measured 153,262 um2 with the loop, with its capacitors beside the resistor arrays.
     - area
     - Every capacitor lies over the cmfb1 sense array, and the level shift sits under it instead
       of under the rows. The core measures 136,720 um2 with the new loop, against an aim of
       120,000 um2. The loop's long devices (64 to 98 um) widen the NMOS rows.
     - core.area_um2 of signoff/core.toml

Two further faults came up while the repaired loop was drawn and run, with no review number. After
a supply ramp the amplifier's own start-up can leave up to 66 mV across the differential
integrator, and the loop's bounded slew then takes about 450 us to remove the ripple: the offset
bench, started from a ramp, read 170.8 uV and 22.9 mV at 3 sigma at tt in a CI run of commit
aca3c28 (3 of 30 samples off). The offset bench now presets the integrator at balance, as the plan
allows, and the behaviour is a weak spot of the README (doc/notes/loop_startup_kick.rst). With the
choppers held by CLK and chop_en high, the loop closes through its sense capacitors at low
frequency and cost 27 dB of the core bench's first-stage gain, so the core bench freezes the
choppers with chop_en low as the test mode does (doc/notes/core_bench_static_loop.rst).
