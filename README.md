<!-- ==========================================================================
     README.md  pewtersense chopper-stabilised difference amplifier
     ========================================================================== -->

# pewtersense

pewtersense is a chopper-stabilised, fully differential difference amplifier IP on IHP SG13G2,
built from sg13_lv devices and the kit's rppd, rhigh and cmim. It reads the laser bias current of
an optical-link transmitter across a low-side shunt, with a gain of 10 V/V, an untrimmed input
offset below 100 uV at 3 sigma and a supply current under 20 uA, from 1.08 to 1.32 V and -40 to
85 C.

The amplifier is an inverting difference stage. Matched rppd resistors R1 and R2 on each side close
the loop around a two-stage opamp whose first stage is chopped at 20 kHz (see Chapter 6,
Differential Amplifiers, section 6.1.14, on offset cancellation by chopping). An input chopper
modulates the signal ahead of a PMOS-input folded cascode, whose common mode is held by a
continuous-time resistive-sense CMFB, and an output chopper demodulates it at the folded-cascode
output. A Miller-compensated common-source second stage with its own output CMFB follows. A
production test mode stops chopping and injects a 20 mV input-referred step through an rppd
ratio, sequenced by a small SystemVerilog controller. A ripple-reduction loop inside the chopped
first stage senses the chop-frequency square wave at the outputs through cmim capacitors into an
auto-zeroed gain stage, demodulates it with a fully differential OTA into a differential
integrator, and cancels the first stage's offset at the folding nodes, where it is still a DC
current. Its integrator holds while chopping is stopped for the test, with the OTA's outputs joined.

```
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
```

## 1. Results

The datasheet, doc/datasheet.rst, gives the characteristics over the corners, the typical curves,
the test mode, the controller, the drawn core and the model. The table below gives each row of the
sign-off with its limit, its figure at tt (1.2 V, 27 C) and its worst figure over the three corners
(slow_cold at ss, 1.08 V, -40 C with wcs passives, and fast_hot at ff, 1.32 V, 85 C with bcs
passives). Every figure was printed by `signoff run` in the CI run of commit f684756 (`bash
.ci/run` on a clean clone beside shared/, with HOME unset, 22.2 minutes on 8 cores), in which
signoff/core.toml, signoff/margins.toml and signoff/crossings.toml ended in SIGNOFF PASS and
signoff/pewtersense.toml in SIGNOFF OPEN, its one failing row, rrl_residue, being on the pending
list (section 5).

The chopped first stage (chop_in, fc_stage, chop_out, cmfb1, chop_driver and the ripple-reduction
loop rrl) is drawn in Magic and simulated from its extracted netlist (capacitance only). The bias
block, stage2, cmfb2, fbnet and stepgen are simulated from their schematic netlists, with the kit's
junction areas and the estimated wire loads drawn in the schematics, and the controller from the
routed netlist of the OpenROAD flow at transistor level.

| Row | Limit | At tt | Worst over corners | Source |
|---|---|---|---|---|
| offset, 0 V common mode, 3 sigma, 30 samples | -100 to 100 uV | -51.7 to 63.1 uV | (runs at tt) | extracted core |
| offset_high, 0.2 V common mode, 3 sigma, 30 samples | -100 to 100 uV | -17.1 to 26.3 uV | (runs at tt) | extracted core |
| offset_fast_hot, 3 sigma, 30 samples | -100 to 100 uV | | -54.0 to 62.5 uV, fast_hot | extracted core |
| ripple, signed, 3 sigma, 30 samples | -1 to 1 mV | -0.26 to 0.46 mV | (runs at tt) | extracted core |
| ripple_fast_hot, signed, 3 sigma, 30 samples | -1 to 1 mV | | -0.23 to 0.64 mV, fast_hot | extracted core |
| gain, 0 to 0.5 V output | 9.9 to 10.1 V/V | 9.983 V/V | 9.971 V/V, fast_hot | extracted core |
| dc_gain, 0 and 0.5 V output | at least 70 dB | 80.4 dB | 71.9 dB, fast_hot | extracted core |
| supply, INN at 0 V | at most 20 uA | 18.38 uA | (tt only) | extracted core |
| pm_diff | at least 55 deg | 79.5 deg | 75.3 deg, fast_hot | extracted core |
| pm_cmfb1 | at least 45 deg | 99.6 deg | 95.8 deg, fast_hot | extracted core |
| pm_cmfb2 | at least 45 deg | 90.2 deg | 88.2 deg, slow_cold | extracted core |
| noise at 100 kHz, .noise estimate | at most 60 nV/rtHz | 47.7 nV/rtHz | 52.7 nV/rtHz, fast_hot | extracted core |
| noise_hot_low, slow_cold at 85 C | at most 60 nV/rtHz | | 56.5 nV/rtHz | extracted core |
| noise_chop, at 20 kHz, choppers held | at most 60 nV/rtHz | 49.4 nV/rtHz | 54.4 nV/rtHz, fast_hot | extracted core |
| noise_chop_hot_low, slow_cold at 85 C | at most 60 nV/rtHz | | 58.2 nV/rtHz | extracted core |
| step, 0 and 50 mV input | 196 to 204 mV | 199.73 mV | 199.54 mV, fast_hot | extracted core |
| cmrr (stretch), 30 samples | at least 66 dB | 78.2 dB worst sample | (runs at tt) | extracted core |
| main_typical | 247.5 to 252.5 mV | 249.55 mV | (tt only) | extracted core |
| main | 247.5 to 252.5 mV | 249.55 mV | 249.21 mV, fast_hot | extracted core |
| startup | at most 200 us | 50 us | 50 us | extracted core |
| ripple_signal, 50 mV input, 52 % duty, RMS | at most 1 mV | 0.22 mV | 0.34 mV, fast_hot | extracted core |
| rrl_settle, integrator 1.8 mV off balance | at most 200 us | 150 us | 200 us, slow_cold | extracted core |
| rrl_residue, 3-sigma correction of each sign (pending) | -0.1 to 0.1 mV | -0.05 and 0.20 mV | 0.02 and 0.34 mV, fast_hot | extracted core |
| ripple_kick, 50 mV input step 13 us into phase A | at most 5 mV | 3.13 mV | 4.46 mV, fast_hot | extracted core |
| rrl_hold_drift, OTA 3-sigma current of each sign | -10 to 10 uV | 5.9 uV | 7.1 uV, fast_hot | extracted core |
| ripple_resume, two periods after a test sequence, inputs shorted | -1 to 1 mV | 0.58 mV | 0.61 mV, slow_cold | extracted core |
| model, 10 mV step, settled output | at most 1 % | 0.020 % | 0.062 %, slow_cold | model against extracted core |
| logic_bench, failed checks | 0 | 0 of 1540 | (no corner) | model and controller in Icarus |
| logic_reset, unknown outputs | 0 | 0 | (no corner) | controller in Icarus, RTL and cells |
| flow_routing, route violations | 0 | 0 | (no corner) | routed controller |
| flow_setup, worst of slow and fast | at least 0 ns | 4.224 ns | (no corner) | routed controller |
| flow_hold, worst of slow and fast | at least 0 ns | 0.075 ns | (no corner) | routed controller |

The rows after the locked ones (noise_hot_low, noise_chop, noise_chop_hot_low, offset_high,
offset_fast_hot, the ripple rows, rrl_settle, rrl_residue, ripple_kick, rrl_hold_drift and
ripple_resume) are the project's own. The noise figures are estimates from .noise with the
choppers held in one phase, because ngspice has no periodic noise analysis and its devices are
silent in transient. The ripple is printed signed, phase A mean less phase B mean. The loop
settles from an integrator 1.8 mV off balance at the input by slewing for two to three periods and
then correcting about 90 % a period, without overshoot.

The three other configurations passed in the same run. The table below gives their rows.

| Configuration | Row | Limit | Figure |
|---|---|---|---|
| signoff/core.toml, the drawn core alone | core_gain, first-stage DC gain | at least 52 dB | 62.0 dB at tt, 56.5 dB at fast_hot; DRC clean, LVS match (135 devices) |
| signoff/margins.toml, every leaf as its schematic, tt, slow_cold, fast_hot, fast_hot_low | margin, least saturation margin, diodes apart | at least 20 mV | 23.6 mV at fast_hot (chop_out MDP), 41.4 mV best |
| signoff/crossings.toml, main bench at ss 1.08 V -40 C bcs and ff 1.08 V 85 C wcs | startup_crossing | at most 200 us | 50 us at both |
| signoff/crossings.toml | main_crossing | 247.5 to 252.5 mV | 249.65 mV and 249.38 mV |

The project's own measurement of the kit's rules on the drawn core gives a largest N+ to substrate
tie distance of 7.5 um (LU.b allows 20 um) and no neighbour within 5 um of a wide line on Metal1
to Metal4. The smallest space beside a wide Metal5 line is 1.8 um (the capacitor plates, 37.2 um
wide over a 37.2 um run, against 0.6 um).

The planted faults are given in the following table. Each is a patch that the sign-off applies to
a copy of the project, and each must make its row fail.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/fbnet_unit_label.patch | one R2 unit of fbnet labelled OUTP, so that side has 9 units | gain row |
| tests/faults/stage2_miller_width.patch | both Miller capacitors of stage2 typed 15.5 um wide instead of 51.5 um (1.2 pF of 4.0 pF) | pm_diff row |
| tests/faults/controller_sync_bypass.patch | the second flop of the TEST synchroniser bypassed | logic_bench row |
| tests/faults/rrl_demod_swap.patch | the ripple-reduction loop's demodulator on swapped phases, in its schematic and in the drawn core alike, so LVS still matches and the loop's feedback turns positive | rrl_settle row |
| tests/faults/core_phase_swap.patch | two switches of the drawn input chopper on each other's phase lines | LVS (signoff/core.toml) |

In the same run the fbnet fault gave a gain of 9.495 to 9.515 V/V at the three corners, the Miller
capacitor fault a pm_diff of 20.8 to 33.6 deg, the synchroniser fault 436 failed checks in the
logic bench, and the demodulator fault a settling time of 400 us (the end of the run) at the three
corners, so each missed its row. The layout fault failed LVS in signoff/core.toml.

The drawn core measures 136,720 um2 (153,262 um2 before the loop's repair), with every capacitor
over the cmfb1 sense array. It is described in doc/core_layout.rst, and the runs at the corner
crossings in doc/crossings.rst.

![Drawn core](doc/core_layout.png)

The output common mode settles more slowly than the differential output
(doc/notes/output_cm_settling.rst). `signoff run --release` was not run on this commit.

## 2. Ports

The top cell pewtersense has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Single supply |
| INP, INN | input | 0 to 0.2 V common mode, 0 to 50 mV differential | Shunt sense |
| OUTP, OUTN | output | VREF common mode, 0 to 0.5 V differential | OUTP minus OUTN equals 10 (INP minus INN) |
| VREF | input | 0.40 V | Output common-mode reference and test-step source |
| IBIAS | input | 1.0 uA pushed in from VDD, pin near 0.6 V | Bias reference, counted in the supply current |
| CLK | input | 20 kHz CMOS clock, duty 50 % within 2 % | Chop clock and controller clock |
| RST_N | input | CMOS, active low | Controller reset, normal mode after reset |
| TEST | input | CMOS | Production test request |
| READ_OFF, READ_ON | output | CMOS | Step-off and step-on readings are valid |

A duty error d of CLK turns 2 d of whatever square wave the output carries at the chop frequency
into DC at the output. The ripple-reduction loop leaves less than 1 mV of it, so the tolerance is
2 %, and the offset bench runs at 52 % duty.

In test mode the outputs are read in the READ_OFF and READ_ON windows. The step reads as a negative
input, so OUTN minus OUTP rises by 200 mV from the first reading to the second, and the difference
cancels the unchopped offset.

## 3. Building and sign-off

The project needs these tools on PATH, and the kit ihp-sg13g2 under `$PDK_ROOT`:

| Tool | Use |
|---|---|
| signoff | The project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off. |
| ngspice 45 | Every bench, with the kit's OSDI models |
| xschem | Netlists of the leaf cells, in batch |
| Magic | The drawn core, from the kit's device generators (layout/core.tcl) |
| OpenROAD and OpenROAD-flow-scripts | The controller through the stock flow (`$FLOW_HOME`, platform ihp-sg13g2), with the Yosys and KLayout that the flow calls |
| Icarus Verilog 13 | The real-number model, the controller's testbench and reset test |
| Yosys | The controller's gate-level netlist in the logic bench |
| KLayout Python module | Resistor layers of the core's GDS, its picture and the layout rules (`$PYTHON_EXE`) |
| GNU make, Python 3 | Build |
| matplotlib | `make plots` only, installed from PyPI into build/plotenv by the target |

The kit must be installed first, with `PDK_ROOT` naming the folder that holds ihp-sg13g2
(`export PDK_ROOT=/path/to/pdks`), and `FLOW_HOME` naming the flow folder of
OpenROAD-flow-scripts. Two commands then build and check the design:

```
make        # builds everything and runs the main bench at the typical corner
make test   # everything that CI runs: the build, the own tests, the layout rules and signoff run
```

`make test` runs `signoff run` on signoff/pewtersense.toml, which holds the mismatch samples, and
beside it the three configurations with few runs (core, margins and crossings) one after another
on two cores. Each configuration's output goes to build/NAME.signoff.log, and the verdict of each
is checked as its last line and its exit code. The logs of the three small configurations are
printed after the main one, and signoff/pending last.
`bash .ci/run` installs the Debian packages that the build uses and calls `make test`. It fails when
a configuration ends in SIGNOFF FAIL or cannot be read. SIGNOFF OPEN means that everything that
failed is on the pending list, which is not a sign-off.

All benches run with the simulator options `method=gear reltol=1e-4 rshunt=1e12`, set in
signoff/pewtersense.toml. The benches that run the chop clock describe it as a PWL source with a
breakpoint every 1 ns over each edge, because a long rejected step across a chop_driver transition
can drive the kit's transistor models to NaN (doc/notes/chopper_sim_step.rst).

`make layout-rules` measures two of the kit's rules on the drawn core with the project's own
script, scripts/layout_rules.py: the largest distance from any part of an N+ area outside a well
to a substrate tie (LU.b, 20 um allowed), and the smallest space beside each wide line with its
width and run (0.22 um on Metal1 wider than 0.3 um and 0.24 um on Metal2 to Metal5 wider than
0.39 um over a run above 1 um, 0.6 um where width and run pass 10 um, 5 um on TopMetal2 wider than
5 um over a run above 50 um). `make unit` runs the own tests of the project's scripts. `make test`
runs both ahead of the sign-off. `make crossings` runs the benches at the two recorded corner
crossings, outside CI (doc/crossings.rst), and `make picture` redraws doc/core_layout.png.

`make build` runs the controller through the stock OpenROAD flow (flow/run.sh, about a minute on
two cores) and converts the routed netlist into the subcircuit of the whole-circuit benches. The
flow bench runs the same script in its own folder. `make model-sweep` runs the model bench at the
three corners and then the model over the full input range, 0 to 50 mV in 1 mV steps, into
signoff/records/model_gain_error.csv. `make plots` makes the datasheet's curves in doc/plots/ from
reruns of the benches, and lists each run in doc/plots/runs.txt. Neither target is part of CI.

The whole of `bash .ci/run` on a clean clone of commit f684756 took 22.2 minutes on 8 cores and
143.9 core-minutes of CPU (user 8584 s plus sys 50 s, from `time`), against bounds of 25 minutes and
150 core-minutes. A clean-clone run of commit 74ad393, whose benches are the same, took 24.3
minutes and 160.3 core-minutes (user 9581 s plus sys 34 s), past the 150 core-minute bound: each
run took 2 to 15 % longer on that machine (the step bench at fast_hot 481 s against 418 s), so the
CPU bound is missed on a slower machine. The time of each bench in the run of f684756 is
given in the following table, from the time stamps of each run's deck and log. signoff ran eight
simulations at a time, so each run is a little longer than on an idle machine.

| Bench | Runs in CI | Core-minutes | Longest run |
|---|---|---|---|
| offset (450 us), 30 samples at tt and 30 at fast_hot | 60 | 67.2 | 87 s |
| step | 3 corners | 19.9 | 418 s |
| hold | 3 corners | 9.1 | 188 s |
| main (400 us) | 3 corners | 8.8 | 179 s |
| residue | 3 corners | 4.6 | 95 s |
| kick | 3 corners | 4.1 | 83 s |
| gain | 3 corners, and 3 under the fbnet fault | 8.1 | 88 s |
| settle | 3 corners, and 3 under the demodulator fault | 5.9 | 68 s |
| ripple | 3 corners | 2.2 | 47 s |
| stability | 3 corners, and 3 under the Miller capacitor fault | 2.3 | 32 s |
| dcgain and noise | 3 and 4 | 1.0 | 15 s |
| signoff/pewtersense.toml, simulations of the table | | 133.3 | |

The model, logic and flow benches, the build, the own tests, the layout rules and the three small
configurations, which run beside the main one on two cores, make up the rest. The offset bench
presets the loop's integrator at balance and reads 250 to 450 us, and the long transients run with
a truncation tolerance of 20 and a 500 ns step bound, which cut the offset samples from about 84 s
to about 62 s at tt with their figures within 0.2 uV and 0.06 mV (sample 18 at tt). The step bench
is the longest single run, 7.0 minutes of one core at fast_hot, past the 5 minutes that the plan
allows one run. Its breakpoints every 0.1 ns through each CLK edge
(doc/notes/controller_supply_edges.rst) keep the routed controller's transitions from stopping
the run.

## 4. Tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics |
| spice/ | The levels above: core, amp and pewtersense |
| rtl/ | The controller in SystemVerilog |
| model/ | The real-number SystemVerilog model of the amplifier |
| verif/ | The controller's self-checking testbench and its reset test |
| flow/ | The controller's OpenROAD flow script, its configuration, SDC and report scripts |
| layout/ | The Magic script of the drawn core, its resistor-layer step and its picture script |
| scripts/ | The command benches of the model and the logic, the model sweep, the controller's netlist converter, the layout rule measurement and the plot script |
| benches/ | ngspice decks, one for each row, the margins deck and the model bench's block decks |
| signoff/ | The configurations, the locked limits, the pending list and the records |
| doc/ | The datasheet and its curves, the drawn core, the corner crossings, the design review and the notes on design failures |
| tests/ | Planted faults (each a patch applied to a copy) and the scripts' own tests |

## 5. Open items

signoff/pending holds one row, rrl_residue. The ripple-reduction loop, redrawn in the core with its
sense gain stage and differential integrator, leaves 0.04 to 0.08 mV of ripple for a 3-sigma
correction of either sign on the schematic, but up to 0.34 mV on the extracted core (fast_hot),
against the row's 0.1 mV. About half is a standing ripple of a balanced loop (0.05 to 0.18 mV over
the corners), the rest follows the correction through the 10 fF that the wiring leaves on the
demodulator's nodes DP3 and DN3. Five drawings of the loop are recorded in
doc/notes/core_loop_wiring.rst. The ripple rows, which hold the same effect over 30 mismatch
samples to 1 mV, are met at tt and fast_hot.

The known weak spots below are recorded outside the pending list, because no row binds them.

- After a supply ramp the amplifier's own start-up can leave up to 66 mV across the loop's
  integrator (3 of 30 mismatch samples at tt), which the loop slews out in about 450 us, while the
  mean output settles within the start-up row's 200 us. The offset bench presets the integrator
  at balance (doc/notes/loop_startup_kick.rst).
- An output step of 0.5 V placed 13 us into phase A kicks the loop's ripple by up to 4.46 mV
  (fast_hot, kick bench). A step late in phase B kicks it past the row's 5 mV. A test sequence
  started within the following periods freezes the kick until the test ends.
- The amplifier's static benches (dcgain, stability, noise) drive CLK and chop_en low, which
  freezes the choppers as the test mode does and holds the loop's integrator; the dc_gain row is
  met so. With CLK and chop_en held high instead, the loop closes through its sense capacitors at
  low frequency and lowers the open-loop gain, which no row reads
  (doc/notes/core_bench_static_loop.rst).
- The least saturation margin is 23.5 mV, on the chop_out level-shift sink MDP at fast_hot, against
  the 20 mV of the margin row. Diodes are printed apart and not held to the row
  (benches/margins.sp).
- The stage2 drivers' repair (R5.1) lifted the output common mode by 22 mV, to about 440 mV at tt
  with VREF at 0.40 V, and costs 0.5 to 1.2 dB of open-loop gain.
- The output common mode keeps a tail with the 84 us time constant of the cmfb1 sense resistors and
  their bypass capacitors after start-up. Halving it needs smaller bypass capacitors in the drawn
  core (doc/notes/output_cm_settling.rst).
- The supply current stands 1.66 uA under its 20 uA row at tt, and reaches 20.02 uA at fast_hot
  with the controller of the EXIT state (main bench, `--corner fast_hot`), where the specification
  does not bound it.
- The worst hold slack of the controller is 0.075 ns, between the two synchroniser flops at the
  fast corner, timed with the flow's one nominal parasitic extraction.
- chop_en and step_on move 0.24 ns or more after CLK falls at the controller's pin. That this
  covers chop_driver's own delay is shown by the whole-circuit benches, not by timing.
- A TEST pulse that spans one rising edge of CLK stops chopping for three clocks (one of HOLD and
  two of EXIT, 150 us) with no flag raised, so the output carries the unchopped offset for that
  time.
- The model's open-loop gain does not change with the output level, so its gain-error curve holds
  no nonlinearity. The transistor gain row covers 0 to 0.5 V at each corner.
- Only five corners are used, so sf, fs and ss with bcs passives away from the main bench are not
  run (doc/crossings.rst).
- The blocks outside the core (bias, stage2, cmfb2, fbnet and stepgen) are not drawn yet. fbnet's
  ratio mismatch is the largest term of the offset, about 60 uV at 3 sigma of the 72 uV at tt,
  and the terms after it are not yet placed block by block.
