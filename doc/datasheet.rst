.. ==============================================================================
.. datasheet.rst  pewtersense chopper-stabilised difference amplifier
.. ==============================================================================

pewtersense
===========

Chopper-stabilised difference amplifier, gain 10 V/V, IHP SG13G2

1. Description
--------------

pewtersense is a fully differential difference amplifier with a gain of 10 V/V for the IHP SG13G2
process, built from sg13_lv transistors and the kit's rppd, rhigh and cmim devices. It reads the
laser bias current of an optical-link transmitter across a low-side shunt. Its first stage is
chopped at 20 kHz, so the input offset stays below 100 uV at 3 sigma without trim, and the whole
amplifier draws under 20 uA from a 1.08 to 1.32 V supply over -40 to 85 C.

The amplifier is an inverting difference stage. Matched rppd resistors R1 and R2 on each side set
the gain around a two-stage opamp. An input chopper modulates the signal ahead of a PMOS-input
folded cascode with a continuous-time resistive-sense CMFB, and an output chopper demodulates it at
the folded-cascode output. A Miller-compensated common-source second stage with its own output CMFB
drives the outputs. A production test mode stops chopping and injects an input-referred 20 mV step
through an rppd ratio, so that a tester can check the gain path with two readings whose difference
cancels the unchopped offset. A small SystemVerilog controller, placed and routed from the kit's
standard cells, sequences the test.

A ripple-reduction loop inside the chopped first stage removes the square wave that the unchopped
offset would leave at the output. It senses OUTP and OUTN through cmim capacitors into an
auto-zeroed common-source stage a side with a gain of about 9, reset in one chop phase, so it sees
only the difference between the two halves of each period. A fully differential OTA with its
outputs swapped each phase demodulates that difference into an integrator across two nodes, VI
and MD, and a small PMOS transconductor returns the correcting current into the folding nodes, ahead
of the output chopper, where the offset is still a DC current. The integrator holds while chopping
is stopped, with the OTA's outputs joined, so the correction is the same in both readings of the
test mode.

Features:

- Gain 10 V/V set by a ratio of matched rppd units, within 1 % at every corner
- Untrimmed input offset below 100 uV at 3 sigma, 63.1 uV at tt and 62.5 uV at fast_hot (30 mismatch
  samples each, extracted core)
- Supply current 18.4 uA at tt, including the 1 uA bias reference
- Output ripple at the chop frequency 0.46 mV at 3 sigma at tt and 0.64 mV at fast_hot, with the
  ripple-reduction loop
- Input common mode 0 to 0.2 V, differential input 0 to 50 mV, differential output 0 to 0.5 V
- Output common mode set by VREF
- Chopping at the 20 kHz clock, with a test mode that freezes the choppers and applies a 200 mV
  output step
- Input-referred thermal noise below 60 nV/rtHz (.noise estimate)

Every figure in this datasheet names its source: the extracted core (the chopped first stage drawn
and extracted, capacitance only, with the other blocks as schematics), the schematic, the model, or
the controller's flow. The runs that made them are named beside each table.

2. Block diagram
----------------

The amplifier's blocks and signals are arranged as follows.

::

   INP -R1--+-----------------R2-------------------------------+-- OUTN
   INN -R1--|--+--------------R2----------------------------+  |
            |  |                                            |  |
           SN SP  Rt pair from stepgen (VSS, or VREF on SP in STEP)
            |  |                                            |  |
         +--v--v--+   +----------+   +---------+   +--------+--+--+
         | chop_in|-->| fc_stage |-->|chop_out |-->| stage2       |-- OUTP, OUTN
         +--------+   +----------+   +---------+   | Cc, Rz       |
              ^            ^   cmfb1 <--+          | cmfb2 <- VREF|
              |            +----------- +          +--------------+
         chop_driver (CLK, chop_en)
         bias (IBIAS)    controller (CLK, RST_N, TEST) -> chop_en, step_on, READ_OFF, READ_ON
   rrl: OUTP, OUTN -> sense -> demodulator -> integrator -> Gm4 -> folding nodes of fc_stage

The blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Block
     - Function
     - View
   * - bias
     - NMOS diode on IBIAS, mirrors and the cascode bias voltages
     - schematic
   * - chop_in
     - NMOS chopper between the summing nodes and the fc_stage gates
     - drawn core
   * - fc_stage
     - PMOS-input folded cascode, 6 uA tail, pair n-well at VDD
     - drawn core
   * - chop_out
     - output chopper and 0.25 V rppd level shift to the stage2 gates
     - drawn core
   * - cmfb1
     - rhigh sense at the stage2 gates, PMOS-pair error amplifier onto the NMOS sinks
     - drawn core
   * - chop_driver
     - CLK buffer, non-overlapping phases, freeze when chop_en is low
     - drawn core
   * - rrl
     - ripple-reduction loop: 36 um cmim sense pair reset in phase B, chopped OTA at 62 nA,
       10 pF integrator held while chop_en is low, 0.25 uA PMOS pair into the folding nodes
     - drawn core
   * - stage2
     - NMOS common-source drivers of 20.5 um2, PMOS loads, Cc 4.0 pF and Rz 124 kOhm a side
     - schematic
   * - cmfb2
     - rhigh sense of the outputs, PMOS-pair error amplifier against VREF, mirror onto the loads
     - schematic
   * - fbnet
     - R1 of one and R2 of ten rppd units of 30 kOhm a side
     - schematic
   * - stepgen
     - Rt of twenty 30 kOhm rppd units a side, T-switches to VREF
     - schematic
   * - controller
     - test sequencer, placed and routed from the kit's standard cells
     - routed netlist

3. Pin description
------------------

The top cell pewtersense has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 16 12 36 36

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - single supply, VSS is the substrate
   * - INP, INN
     - input
     - 0 to 0.2 V common mode, 0 to 50 mV differential
     - shunt sense
   * - OUTP, OUTN
     - output
     - VREF common mode, 0 to 0.5 V differential
     - OUTP minus OUTN equals 10 (INP minus INN)
   * - VREF
     - input
     - 0.40 V
     - output common-mode reference and test-step source
   * - IBIAS
     - input
     - 1.0 uA pushed in from VDD, pin near 0.6 V
     - bias reference, counted in the supply current
   * - CLK
     - input
     - 20 kHz CMOS clock, duty 50 % within 2 %
     - chop clock and controller clock
   * - RST_N
     - input
     - CMOS, active low
     - controller reset, normal mode after reset
   * - TEST
     - input
     - CMOS
     - production test request
   * - READ_OFF, READ_ON
     - output
     - CMOS
     - step-off and step-on readings are valid

4. Electrical characteristics
-----------------------------

The characteristics below hold with VREF at 0.40 V, IBIAS at 1.0 uA, a 20 kHz clock, 2 pF on each
output, and the bench source impedances of section 10. Typical is the tt corner (1.2 V, 27 C).
Minimum and maximum are taken over tt, slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_hot
(ff, 1.32 V, 85 C, bcs passives), which are the corners of sign-off. Every figure was printed by
``signoff run signoff/pewtersense.toml`` in the CI run at commit f684756. The mismatch rows run
their 30 samples at tt, and the offset and ripple at 0 V common mode also at fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 24 26 9 9 9 9 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
   * - Closed-loop gain
     - 0 to 0.5 V output
     - 9.971
     - 9.983
     - 9.990
     - V/V
     - 9.9 to 10.1
   * - Input offset, 3 sigma
     - 0 V common mode, 30 samples at tt and at fast_hot
     -
     - 63.1
     - 63.1
     - uV
     - 100
   * - Input offset, 3 sigma
     - 0.2 V common mode, 30 samples
     -
     - 26.3
     -
     - uV
     - 100
   * - DC CMRR
     - 30 samples, worst sample
     - 78.2
     -
     -
     - dB
     - 66 (stretch)
   * - Output ripple, 3 sigma, signed
     - 0 V common mode, 30 samples at tt and at fast_hot, 52 % duty
     -
     - 0.46
     - 0.64
     - mV
     - -1 to 1
   * - Output ripple, RMS
     - 50 mV input, 52 % duty
     - 0.16
     - 0.22
     - 0.34
     - mV
     - 1
   * - Ripple left for a 3-sigma correction
     - either sign, residue bench
     -
     - 0.20
     - 0.34
     - mV
     - 0.1 (pending)
   * - Ripple after a 50 mV input step
     - largest period, step 13 us into phase A, kick bench
     - 0.57
     - 3.13
     - 4.46
     - mV
     - 5
   * - Held correction drift, READ_OFF to READ_ON
     - input-referred, hold bench
     - 5.3
     - 5.9
     - 7.1
     - uV
     - 10
   * - Ripple after a test sequence
     - two periods after resume, inputs shorted, hold bench
     - 0.47
     - 0.58
     - 0.61
     - mV
     - 1
   * - Ripple loop settling
     - integrator 1.8 mV off balance
     - 150
     - 150
     - 200
     - us
     - 200
   * - Ripple loop time constant
     - first two periods of the settle bench, slewing
     - 95
     - 115
     - 152
     - us
     -
   * - Open-loop DC gain
     - 0 and 0.5 V output, choppers frozen with chop_en low
     - 71.9
     - 80.4
     - 89.3
     - dB
     - at least 70
   * - Supply current
     - INN at 0 V, chopping
     - 18.22
     - 18.38
     - 19.79
     - uA
     - at most 20 (tt)
   * - Output common mode
     - VREF at 0.40 V, 25 mV input
     - 422.6
     - 438.7
     - 449.9
     - mV
     -
   * - Differential phase margin
     - choppers static
     - 75.3
     - 79.5
     - 82.6
     - deg
     - at least 55
   * - First-stage CMFB phase margin
     - choppers static
     - 95.8
     - 99.6
     - 105.4
     - deg
     - at least 45
   * - Output CMFB phase margin
     - choppers static
     - 88.2
     - 90.2
     - 90.2
     - deg
     - at least 45
   * - Input-referred noise
     - 100 kHz, .noise estimate
     - 41.3
     - 47.7
     - 52.7
     - nV/rtHz
     - at most 60
   * - Input-referred noise
     - 100 kHz, slow_cold at 85 C
     -
     -
     - 56.5
     - nV/rtHz
     - at most 60
   * - Input-referred noise
     - 20 kHz, choppers held
     - 42.9
     - 49.4
     - 54.4
     - nV/rtHz
     - at most 60
   * - Input-referred noise
     - 20 kHz, slow_cold at 85 C
     -
     -
     - 58.2
     - nV/rtHz
     - at most 60
   * - Test step
     - 0 and 50 mV input
     - 199.54
     - 199.73
     - 199.73
     - mV
     - 196 to 204
   * - Differential output
     - 25 mV input, chopping
     - 249.21
     - 249.55
     - 249.74
     - mV
     - 247.5 to 252.5
   * - Start-up
     - supply ramp to settled output
     - 50
     - 50
     - 50
     - us
     - at most 200
   * - Loop crossover
     - model bench
     - 151
     - 179
     - 250
     - kHz
     -
   * - Model against transistors
     - 10 mV step, settled output
     - 0.020
     - 0.020
     - 0.062
     - %
     - at most 1

Every row is simulated on the extracted core, with the other blocks as schematics and the
controller as its routed standard cells. The loop crossover and the ripple loop's time constant are
parameters of the model bench. The noise rows are estimates from .noise with the choppers held in
one phase, because ngspice has no periodic noise analysis and its devices are silent in transient.
The supply row of the specification binds at tt alone. The ripple left for a 3-sigma correction is
the one row not met: on the pending list, its best figures are given in the README's open items.

5. Typical performance curves
-----------------------------

The curves below were made by ``make plots`` (scripts/datasheet_plots.py), which reruns the
project's benches through ``signoff sim`` and reruns the decks it writes with extra output lines
for the waveforms. The run of each curve, with its commit and the figures it printed, is listed in
doc/plots/runs.txt. The source of every curve but the gain error is the extracted core, with the
other blocks as schematics and the controller as its routed standard cells.

The differential loop gain and phase at the three corners come from the stability bench, with the
loop broken at the opamp inputs and the choppers static. The model bench puts the crossover at
151 to 250 kHz.

.. image:: plots/loop_gain.png
   :width: 80%

The closed-loop gain error against output comes from the model (signoff/records/model_gain_error.csv,
``make model-sweep``), with the parameters of each corner's model bench. It is set by the finite
loop gain. At small outputs the chopped offset residue of nominal devices adds to it. The model's
open-loop gain does not change with the output level, so the curve carries no nonlinearity. The
transistor figures over 0 to 0.5 V are those of the gain row in section 4.

.. image:: plots/gain_error.png
   :width: 80%

The chopped output at 25 mV input over three chop periods comes from the main bench at tt, without
mismatch. The spikes at the clock edges are the switching transients of the choppers. They are part
of the mean over whole periods, which is how every bench reads the output.

.. image:: plots/chopped_output.png
   :width: 80%

The input offset of the 30 mismatch samples of the offset bench at tt is shown at both input
common modes, with the limits of the specification.

.. image:: plots/offset_samples.png
   :width: 80%

The input-referred noise spectrum comes from .noise with the choppers held in one phase. Below
about 10 kHz it shows the flicker noise of the first stage, which chopping moves to the chop
frequency and its odd harmonics and which this analysis cannot show. The noise row is read at
100 kHz.

.. image:: plots/noise.png
   :width: 80%

The output over four chop periods at 0 V common mode, with the inputs shorted, is shown for the
mismatch sample of the 30 at tt whose ripple without the loop is the largest, with the loop and with
its integrator held at balance by a source in a rerun of the same deck. The ripple-reduction loop
takes the square wave of that sample from 11.8 mV to 0.52 mV. This curve was made on the loop as
landed before its repair (commit 178c51a) and has not been redrawn. The repaired loop's ripple over
the 30 samples is given in section 4.

.. image:: plots/ripple_loop.png
   :width: 80%

An output step while chopping kicks the loop, because the sense sees the step as a difference
between the two halves of a period. The ripple of each chop period after the input steps from 0 to
50 mV (0.5 V at the output) inside a phase A is shown at the three corners. The kick peaks at
0.83 mV at slow_cold to 4.62 mV at fast_hot, and falls below 1 mV within one period after the
period of the step. The first periods show the loop settling from the start of the run. Before the
loop's repair the kick peaked at 16.8 to 26.0 mV and took four periods.

.. image:: plots/ripple_kick.png
   :width: 80%

The test sequence at tt (step bench) runs twice, first with 0 mV and then with 50 mV at the input
from 560 us. TEST is low across one rising edge between them, so the second sequence follows one
clock of RUN. It shows TEST, the internal chop_en and step_on, the flags and OUTN minus OUTP.

.. image:: plots/test_sequence.png
   :width: 80%

6. Test mode
------------

In normal operation the first stage is chopped at the CLK rate. A production test is requested by
holding TEST high. The controller then stops chopping, flags a reading without the step and one with
it, removes the step when TEST is released, and resumes chopping two clocks later. The step adds 200 mV to OUTN minus OUTP
(it reads as a negative input of 20 mV), so the difference between the two readings is the step
alone, free of the unchopped offset that both share.

The states of the sequence are given in the following table. chop_en and step_on are internal, and
READ_OFF and READ_ON are pins.

========  =======  =======  ========  =======================  ==========
State     chop_en  step_on  Flag      Length                   At 20 kHz
========  =======  =======  ========  =======================  ==========
RUN       1        0        none      until TEST is seen high
HOLD      0        0        none      2 clocks                 100 us
READ_OFF  0        0        READ_OFF  2 clocks                 100 us
STEP      0        1        none      2 clocks                 100 us
READ_ON   0        1        READ_ON   until TEST is seen low
EXIT      0        0        none      2 clocks, then RUN       100 us
========  =======  =======  ========  =======================  ==========

The state and the flags change on rising edges of CLK. chop_en and step_on are launched on the
following falling edge, so that they change only while CLK is low and the chopper phases they gate
never glitch. TEST passes a synchroniser of two flops. The next table gives the timing, counted
from the first rising edge that samples TEST high (E) and from the first one that samples it low
(F). TEST itself may arrive up to one clock before E or F.

==========================  ========  ==============
Event                       Clocks    At 20 kHz
==========================  ========  ==============
chop_en falls (HOLD)        E + 2.5   E + 125 us
READ_OFF rises              E + 4     E + 200 us
READ_OFF falls              E + 6     E + 300 us
step_on rises (STEP)        E + 6.5   E + 325 us
READ_ON rises               E + 8     E + 400 us
READ_ON falls (EXIT)        F + 2     F + 100 us
step_on falls               F + 2.5   F + 125 us
chop_en rises (RUN)         F + 4.5   F + 225 us
==========================  ========  ==============

The tester averages OUTN minus OUTP over the READ_OFF window and over the READ_ON window and takes
the difference. Each window opens 1.5 clocks after the change it follows, and the differential
loop settles in a few microseconds, so both readings are settled and free of chop ripple. The
ripple-reduction loop's integrator holds from chop_en falling to chop_en rising, so its correction
is the same in both readings and cancels in their difference. The step bench reads it in each
window: input-referred, it moves by at most 1.0 uV at tt, 1.4 uV at slow_cold and 4.4 uV at
fast_hot between READ_OFF and READ_ON, in the CI run of section 4. The
correction is frozen as it stood when chopping stopped, so the input should be steady for
200 us (four clocks) before TEST is raised. The
difference is 200 mV within 2 % with the inputs shorted and with 50 mV across them (step row,
section 4).

A release of TEST in any test state moves the controller to EXIT two rising edges after F, and EXIT
returns it to RUN two clocks later. The step is therefore off the output two clocks before the
choppers and the ripple-reduction loop start again, so the loop never takes the step for ripple.
Because the release passes the same synchroniser, the sequence can still enter its next state in
the first two clocks (a release sampled in the first clock of STEP is followed by one clock of
READ_ON). EXIT always runs its two clocks. A TEST seen high again in EXIT starts a new sequence
after one clock of RUN. A flag is
raised only in its own state, so a reading under it is valid, but readings should be taken while
TEST is held high. A TEST pulse between two rising edges is never sampled and is ignored. A pulse
across one rising edge enters HOLD for exactly one clock and EXIT for two, and returns to RUN with
no flag and no step, which leaves the first stage unchopped for 150 us. RST_N is asynchronous and active low. While
it is low the controller is in RUN with chop_en high, step_on low and both flags low, and the
synchroniser is cleared.

The sequence is checked by a self-checking testbench (verif/logic_tb.sv) around the real-number
model of section 9, and the outputs after reset by a reset test (verif/reset_tb.sv), both in
Icarus Verilog 13 through the logic bench, each on the RTL and on the controller synthesised by
Yosys to the kit's standard cells in the bench's own folder. The routed controller of section 7 runs
the same sequence at transistor level in the step bench. The testbench compares the outputs with the state table a quarter clock
before every rising edge, checks that chop_en and step_on move only while CLK is low and that the
flags never overlap, and times every edge against the table above. The following table gives the
figures of ``signoff sim signoff/pewtersense.toml logic`` on the controller with the EXIT state.

===================================================  ======  ======
Part of the testbench (each controller)              Checks  Failed
===================================================  ======  ======
Whole sequences at 0 and 50 mV input                 91      0
TEST released in each state, first and second clock  277     0
TEST raised again in EXIT                            48      0
Reset in each state, then a whole sequence           327     0
Short TEST pulses                                    27      0
Total                                                770     0
===================================================  ======  ======

The reset test starts every input unknown, applies reset and counts each output that is neither 0
nor 1 at every clock over 26 clocks, on the RTL and on the standard cells, with TEST driven low from
reset and with TEST unknown until after the release. All four runs count 0 (logic_reset row). The
step difference from the model is 199.73 mV in every sequence.

7. Controller
-------------

The controller is the only logic of the IP (rtl/controller.sv, 10 registers). It is synthesised,
placed, routed and filled by the kit's stock OpenROAD flow through flow/run.sh. ``make build``
runs the script in build/flow and turns the routed netlist into the subcircuit that the
whole-circuit benches simulate at transistor level from the kit's standard-cell netlists, so that
what is timed is what is simulated. The flow bench runs the same script in its own folder.

The flow settings that differ from the platform's are given in the following table.

==================================  ==========================================================
Setting                             Value
==================================  ==========================================================
CORNERS                             slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
HOLD_SLACK_MARGIN                   0.05 ns
CORE_UTILIZATION, PLACE_DENSITY     35 %, 0.60
PDN_TCL                             the platform's ring and Metal1 rails, no TopMetal stripes
MAKE_TRACKS                         0.48 um across and 0.42 um up on Metal1 to Metal5
FASTROUTE_TCL                       layer adjustment 0.3 on Metal2 to Metal5
CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE  8 sinks, 100 um
SKIP_CTS_REPAIR_TIMING              1, with repair and detailed placement after the tree
FILL_CELLS                          sg13g2_fill_1 and sg13g2_fill_2, no decap cells
==================================  ==========================================================

The SDC (flow/constraint.sdc) sets the 50 us clock with 0.2 ns of setup and 0.05 ns of hold
uncertainty, and derates every cell and net delay by 0.95 early and 1.05 late. TEST and RST_N are
asynchronous to CLK, so each path from them to its first register is bounded to 5 ns and has no
hold check. chop_en and step_on are checked against the falling edge of CLK, so that they can
never move before CLK has fallen. The next table gives the routed controller's figures from
``signoff sim signoff/pewtersense.toml flow`` on the controller with the EXIT state. The slacks are those of OpenSTA on the final database
and parasitics, in one session for each Liberty corner.

==========================================  ==============  ==============
Figure                                      slow            fast
==========================================  ==============  ==============
Worst setup slack                           4.224 ns        4.678 ns
Worst hold slack                            0.246 ns        0.075 ns
==========================================  ==============  ==============

The worst setup slack is that of the 5 ns bound on RST_N at a register's recovery check, and every
path between clock edges has more than 23 us of slack. The worst hold path runs between the two
synchroniser flops at the fast corner. The block's other figures are given in the following table.

==============================================  ======================================
Figure                                          Value
==============================================  ======================================
Detailed-route, antenna and slew violations     0, 0 and 0
Cells, fill excluded                            68 (and 410 fill cells)
Cell area                                       1,017.9 um2
Block size                                      85.56 by 85.56 um (7,320 um2)
Supply current at 20 kHz in RUN, tt             0.019 uA
==============================================  ======================================

The 68 cells hold the 10 registers, the next-state logic, the port and repair buffers and the
clock tree. The supply current is the mean over four chop periods of an
ngspice transient of the routed netlist at tt, with the benches' clock edges and the SDC's loads, so
the controller adds less than 0.1 % to the supply current. The flow adds about a minute to ``make
build`` with two cores.

8. Drawn core
-------------

The chopped first stage (chop_in, fc_stage, chop_out, cmfb1, chop_driver and the ripple-reduction
loop rrl) is one drawn cell, core, made by layout/core.tcl from the kit's Magic device generators.
It measures 136,720 um2 (153,262 um2 before the loop's repair). Much of it is resistor body: the two
40 MOhm rhigh sense resistors of cmfb1 (80 segments of 0.5 by 167.5 um each) and, under them, the
two rppd level-shift resistors of chop_out (80 segments of 0.5 by 100 um each), interleaved with
dummy segments at both ends. Every capacitor lies over the sense resistors on Metal5 and
TopMetal1: four 36 um cmim bypass capacitors at the top, with their lines leaving above the array,
then the loop's 26 um sense and 8.8 um feedback capacitors and the two 58 um halves of its
integrating capacitor, with their lines below. The transistor rows sit to the right of the
trunks. The input pair is drawn as 16 units
in the order ABBA ABBA ABBA ABBA with a dummy unit at each end, and the chopper quads are drawn
symmetric, so that both sides reach their phase lines through identical stubs. The other blocks are
not drawn.

.. image:: core_layout.png
   :width: 100%

The core passes the kit's DRC deck with no violation and matches its schematic in LVS, in
``signoff run signoff/core.toml`` of the CI run named in section 4. The floorplan, the device
groups and the ports are described in doc/core_layout.rst.

9. Model
--------

The real-number model pewtersense_model (model/pewtersense_model.sv) has the pins of the top cell
and contains the controller itself (rtl/controller.sv), which gives chop_en and step_on. It is used
for the logic bench and for records too long for the transistor benches, such as the gain-error
curve of section 5. The loop gain is the opamp's open-loop gain times the feedback factor, in which
each summing node is loaded by R1 and by the Rt of stepgen.

.. math::

   \beta = \frac{R_1 \parallel R_t}{R_2 + R_1 \parallel R_t}, \qquad
   T_0 = 10^{A_{ol}/20}\,\beta, \qquad
   G = k \frac{T_0}{1 + T_0}, \qquad k = \frac{R_2}{R_1}

The differential output Vo = OUTP - OUTN settles towards its target with the time constant that
the loop crossover fc gives, updated every time step Δt. The step reads as a negative input.

.. math::

   V_o^{*} = \frac{T_0}{1 + T_0}\left(k\,(V_{INP} - V_{INN} + V_{os})
             - \frac{R_2}{R_t} V_{REF}\,\mathrm{step\_on}\right), \qquad
   \tau = \frac{1}{2\pi f_c}

.. math::

   V_o[n+1] = V_o[n] + \left(V_o^{*} - V_o[n]\right)\left(1 - e^{-\Delta t/\tau}\right), \qquad
   V_{OUTP,OUTN} = \min\left(V_{high}, \max\left(V_{low}, V_{REF} + V_{cm} \pm V_o/2\right)\right)

The choppers freeze in the phase that CLK low selects. Before the loop acts, that phase carries
the unchopped offset and the CLK high phase carries twice the chopped offset less the unchopped one,
so the mean over a chop period is the chopped offset and the output carries the chop ripple. The
ripple-reduction loop leaves a share r of that ripple, which is 1 at power-up, decays with the
loop's time constant towards its residue ρ while chop_en is high and holds while chop_en is low.
The offset with chop_en low is that of the CLK low phase, which the test mode cancels.

.. math::

   r[n+1] = r[n] + \left(\rho - r[n]\right)\left(1 - e^{-\Delta t/\tau_{rrl}}\right), \qquad
   V_{os} = V_{os,ch} \pm r\,\left(V_{os,u} - V_{os,ch}\right)

VDD, VSS and IBIAS are pins only. The model has no input common-mode dependence, noise or supply
sensitivity, and its open-loop gain does not change with the output level.

The model bench (scripts/model_bench.py, decks in benches/model/) sets every parameter at each
corner from block runs made in the same invocation, through the corner's models and netlists (the
core extracted, the other blocks as schematics). It then runs the model in Icarus for a 10 mV step
on INP at 50 us, runs the same step on the chopped amplifier in ngspice, and compares the outputs
averaged over two whole chop periods (150 to 250 us). The loop's parameters come from settle.sp,
which repeats the settle bench with the integrator started 46 mV off balance (1.8 mV at the input).
rrl_tau_us is read from the first two chop periods' ripple, each less the eighth period's, and
rrl_residue is the eighth period's ripple as a share of the first's. The parameters and the block run that gives each are
listed in the following table.

=====================  ======  =============================================  ==============
Parameter              Unit    Meaning                                        Block run
=====================  ======  =============================================  ==============
k_vv                   V/V     R2/R1                                          fbnet.sp
beta_vv                V/V     feedback factor with the Rt loading            fbnet.sp
step_ratio_vv          V/V     R2/Rt of the test step, with its switch        fbnet.sp
aol_db                 dB      opamp gain, loop opened, choppers static       loop.sp
crossover_khz          kHz     differential loop crossover                    loop.sp
offset_uv              uV      chopped input offset, nominal devices          offset.sp
offset_unchopped_uv    uV      input offset with chop_en low, loop held       static.sp
rrl_tau_us             us      ripple-reduction loop time constant            settle.sp
rrl_residue            1       ripple left by the loop, share of the start    settle.sp
vocm_offset_mv         mV      output common mode minus VREF                  static.sp
vout_low_v             V       low swing limit of each output                 static.sp
vout_high_v            V       high swing limit of each output                static.sp
time_step_ns           ns      integration step, 100 ns                       fixed
=====================  ======  =============================================  ==============

The parameters and the comparison at each corner are given in the next table, from the model
bench in the CI run named in section 4. The offsets are for nominal devices, so they are the systematic part only. The
unchopped offset is read with chop_en low, the loop's integrator held as it stood, so it carries
the loop's held correction of the systematic first-stage offset.
Most of the remaining error is the 10 Ohm source resistance of each input, which the model leaves
out.

=====================  ===========  ===========  ===========
Figure                 tt           slow_cold    fast_hot
=====================  ===========  ===========  ===========
k_vv                   10.000       10.000       10.000
beta_vv                0.086958     0.086958     0.086958
step_ratio_vv          0.49976      0.49937      0.49981
aol_db                 81.52        90.33        72.87
crossover_khz          179.13       249.97       151.23
pm_deg                 79.45        82.63        75.35
offset_uv              4.76         4.50         3.50
offset_unchopped_uv    458.7        717.4        190.6
rrl_tau_us             115.4        151.9        95.1
rrl_residue            0.0022       0.0015       0.0051
vocm_offset_mv         39.01        26.25        49.84
vout_low_v             0.0081       0.0069       0.0106
vout_high_v            0.890        0.867        0.904
gain_vv                9.9904       9.9965       9.9740
vout_model_mv          99.868       99.858       99.746
vout_spice_mv          99.848       99.920       99.705
error_pct              0.020        0.062        0.041
=====================  ===========  ===========  ===========

The loop run also prints the phase margin (pm_deg), which the model does not use. The swing limits
are the means of the two outputs, each driven to its limit by 0.15 V on one input. The
planted fault tests/faults/stage2_miller_width.patch, which types both Miller capacitors of stage2 at 1.2 pF, moved crossover_khz to 487
and pm_deg to 45.7 at tt in a model bench run on the first model's commit, before the stage2
drivers' repair, while error_pct stayed at 0.053, because the settled output does not depend on
the compensation. The model bench was not run under the fault since. The fault is caught by the
pm_diff row, 20.8 to 33.6 deg in the CI run of section 4.

10. Application notes
---------------------

10.1 Shunt connection
~~~~~~~~~~~~~~~~~~~~~

The shunt sits in the laser's low-side return. INP goes to the laser end of the shunt and INN to
its ground end, each by its own Kelvin trace, so that the return current drops no voltage in the
sense lines. The input common mode is then the shunt's ground end, 0 to 0.2 V, and the differential
input is the shunt voltage, 0 to 50 mV. The inputs feed R1 (30 kOhm) directly, so each input pin
draws (VREF minus Vicm)/(R1 + R2) from the outputs, about 1.2 uA at 0 V common mode. A source
resistance in series with an input adds to R1 and lowers the gain by about Rs/R1 (0.33 % for
100 Ohm). A mismatch dR between the two input paths (pin, trace or pad) unbalances the two sides'
ratios R2/R1, which turns the current in the feedback network into offset: it adds (VREF minus
Vicm)/11 times dR/R1 of input offset, 36 uV for 30 Ohm at 0 V common mode. The two input paths must
therefore be matched to a few ohms. The benches drive each input through 10 Ohm.

10.2 VREF
~~~~~~~~~

VREF sets the output common mode and is the source of the test step, and must be 0.40 V. It drives
only the gate of the cmfb2 reference input and, in STEP and READ_ON, one Rt of 600 kOhm into the
summing node, so a source resistance of 1 kOhm shortens the step by about 0.17 %. The step is (R2/Rt) VREF, so an error in VREF
appears in the step in full. The benches drive VREF through 100 Ohm.

10.3 IBIAS
~~~~~~~~~~

IBIAS takes a 1.0 uA current pushed in from VDD, and the pin sits near 0.6 V. Every bias current of
the amplifier is a mirror of it, so the supply current and the loop's crossover follow its error.
It is counted in the supply current of section 4.

10.4 CLK duty tolerance
~~~~~~~~~~~~~~~~~~~~~~~

The differential loop follows the chopped first-stage offset, because it crosses over well above
20 kHz, so without correction the output would carry a square wave of about twenty times the
unchopped offset, in antiphase in the two halves of each clock period. The ripple-reduction loop
cancels that offset at the folding nodes, and what is left of the square wave is below 1 mV at
3 sigma. A duty error d turns 2 d of the square wave into DC at the output, so CLK must have a
50 % duty within 2 %, and the offset figures of section 4 are taken at 52 %. Read the output as a
mean over whole chop periods.

10.5 Start-up and reset
~~~~~~~~~~~~~~~~~~~~~~~

The output settles within 50 us of the supply ramp at every corner (startup row). The controller
starts in RUN, chopping, once RST_N has been low. The benches hold RST_N low for 10 us after the
20 us supply ramp. The output common mode keeps a slow tail with the
84 us time constant of the cmfb1 sense resistors and their bypass capacitors (up to 8.2 mV at
slow_cold between 300 us and 500 us after start-up, doc/notes/output_cm_settling.rst). It does not
affect the differential output.

10.6 Ripple-reduction loop
~~~~~~~~~~~~~~~~~~~~~~~~~~

At power-up the loop's integrator follows its nodes up with the supply, so it starts at balance and
the start-up row holds with the loop in. An integrator started 1.8 mV off balance at the input
slews back within three to four clock periods and settles without overshoot (rrl_settle row: 150 us
at tt and fast_hot, 200 us at slow_cold on the extracted core). An output step of 0.5 V placed
13 us into phase A kicks the ripple of the following periods by at most 4.46 mV (ripple_kick row,
fast_hot). A step late in phase B kicks it past the row's 5 mV. While chop_en is low the integrator
holds, and when chopping resumes it continues from the held state, so a change of the input during
the test mode is corrected only after the test. With 50 mV at the input the ripple after a test
sequence is larger than in section 4, as is the ripple before the test. The loop corrects only the
difference between the two halves of each chop period, so it has a notch at 20 kHz and its odd
harmonics. The shunt signal is slow, so the notch is harmless. With the loop, a CLK duty error
turns only the small residual ripple into offset (section 10.4).
