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
ratio, sequenced by a small SystemVerilog controller.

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

The table below gives each row of the specification with its limit and its figure at the typical
corner (tt, 1.2 V, 27 C). Every figure comes from the schematic netlists of the leaf cells, with
the kit's junction areas and the estimated wire loads drawn in the schematics, and was printed by
`signoff run signoff/pewtersense.toml` in the CI run of this commit (`bash .ci/run` on a clean
clone). No figure comes from an extracted layout or from the model yet.

The next table gives each row with its limit, its figure at tt, and its worst figure over the three
corners (tt, slow_cold at ss, 1.08 V, -40 C, and fast_hot at ff, 1.32 V, 85 C).

| Row | Limit | At tt | Worst over corners | Source |
|---|---|---|---|---|
| offset, 3 sigma, 30 samples | -100 to 100 uV | -50.8 to 50.7 uV | (runs at tt only) | schematic core |
| gain, 0 to 0.5 V output | 9.9 to 10.1 V/V | 9.990 V/V | 9.978 V/V, fast_hot | schematic |
| dc_gain, 0 and 0.5 V output | at least 70 dB | 81.1 dB | 73.6 dB, fast_hot | schematic |
| supply, INN at 0 V | at most 20 uA | 18.4 uA | (tt only) | schematic |
| pm_diff | at least 55 deg | 85.4 deg | 82.9 deg, fast_hot | schematic core |
| pm_cmfb1 | at least 45 deg | 89.9 deg | 86.9 deg, fast_hot | schematic core |
| pm_cmfb2 | at least 45 deg | 125.9 deg | 122.8 deg, fast_hot | schematic core |
| noise at 100 kHz, .noise estimate | at most 60 nV/rtHz | 51.0 nV/rtHz | 56.4 nV/rtHz, fast_hot | schematic |
| step, 0 and 50 mV input | 196 to 204 mV | 199.7 mV | 199.5 mV, fast_hot | schematic |
| cmrr (stretch), 30 samples | at least 66 dB | 77.9 dB worst sample | (runs at tt only) | schematic |
| main_typical | 247.5 to 252.5 mV | 249.7 mV | (tt only) | schematic |
| main | 247.5 to 252.5 mV | 249.7 mV | 249.4 mV, fast_hot | schematic |
| startup | at most 200 us | 50 us | 150 us, slow_cold | schematic |
| model | at most 1 % | not built | | model |
| logic_bench, logic_reset | 0 | not built | | |
| flow_routing, flow_setup, flow_hold | 0 violations, 0 ns | not built | | |

The gain bench also prints the supply at 0 V input common mode with the inputs at zero and at full
scale (idd_zero_ua and idd_fs_ua), 18.36 uA and 18.22 uA at tt in the same run. The noise figure is an estimate from .noise with the choppers
held in one phase, because ngspice has no periodic noise analysis and its devices are silent in
transient.

The worst figures over the three corners of that run are in the same report
(build/signoff/pewtersense/report.json after `make test`).

## 2. Ports

The top cell pewtersense has the following ports.

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | Single supply |
| INP, INN | input | 0 to 0.2 V common mode, 0 to 50 mV differential | Shunt sense |
| OUTP, OUTN | output | VREF common mode, 0 to 0.5 V differential | OUTP minus OUTN equals 10 (INP minus INN) |
| VREF | input | 0.40 V | Output common-mode reference and test-step source |
| IBIAS | input | 1.0 uA pushed in from VDD | Bias reference, counted in the supply current |
| CLK | input | 20 kHz CMOS clock, duty 50 % within 0.5 % | Chop clock and controller clock |
| RST_N | input | CMOS, active low | Controller reset, normal mode after reset |
| TEST | input | CMOS | Production test request |
| READ_OFF, READ_ON | output | CMOS | Step-off and step-on readings are valid |

The CLK duty tolerance matters because the loop follows the chopped first-stage offset, and a duty
error d turns 2 d of that square wave into DC at the output. The offset bench runs at 50.5 % duty.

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
| Yosys | The controller on the kit's standard cells, for the whole-circuit benches |
| Icarus Verilog | The controller's co-simulation wrapper, kept for benches of the logic alone |
| KLayout Python module | Resistor layers of the core's GDS, its picture and the layout rules (`$PYTHON_EXE`) |
| GNU make, Python 3 | Build |

The kit must be installed first, with `PDK_ROOT` naming the folder that holds ihp-sg13g2
(`export PDK_ROOT=/path/to/pdks`). Two commands then build and check the design:

```
make        # builds everything and runs the main bench at the typical corner
make test   # everything that CI runs: the build, the own tests, the layout rules and signoff run
```

`make test` runs `signoff run` on every configuration in signoff/ and prints signoff/pending last.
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

CPU_TIME_PARAGRAPH

## 4. Tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics |
| spice/ | The levels above: core, amp, pewtersense and the controller's co-simulation wrapper |
| rtl/ | The controller in SystemVerilog, and its vector wrapper for d_cosim |
| layout/ | The Magic script of the drawn core, its resistor-layer step and its picture script |
| scripts/ | The controller's netlist converter and the layout rule measurement |
| benches/ | ngspice decks, one for each row, and the margins deck |
| signoff/ | The configurations, the locked limits, the pending list and the records configuration |
| doc/ | The drawn core, the corner crossings, the design review and the notes on design failures |
| tests/ | Planted faults (each a patch applied to a copy) and the scripts' own tests |

## 5. Open items

signoff/pending lists what is not met or not built yet. At this commit every row that runs is met
at the three corners. The real-number model, the controller's bench and flow, the planted faults
of the model and the logic, and the datasheet are not built yet. The whole-circuit benches
simulate the controller from its Yosys synthesis until the routed netlist of the flow exists.
