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

RESULTS_TABLE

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
| Icarus Verilog | The controller, co-simulated through ngspice's d_cosim |
| GNU make, Python 3 | Build |

Set-up takes two commands:

```
export PDK_ROOT=/opt/pdk      # the folder that holds ihp-sg13g2
make build                    # netlists from xschem and the controller for d_cosim
```

`make` builds and runs the main bench at the typical corner. `make test` builds everything, runs
`signoff run` on every configuration in signoff/ and prints signoff/pending last. `bash .ci/run`
installs the Debian packages that the build uses and calls `make test`. It fails when a
configuration ends in SIGNOFF FAIL or cannot be read. SIGNOFF OPEN means that everything that failed
is on the pending list, which is not a sign-off.

All benches run with the simulator options `method=gear reltol=1e-4 rshunt=1e12`, set in
signoff/pewtersense.toml. The 1 TOhm shunt on every node keeps the mismatch runs of the offset
bench from stopping at clock edges, and adds at most 1 pA to a node.

The longest single run is the step bench, one 1.32 ms transient of the whole circuit with the
co-simulated controller. It took 14.7 s of one core at tt when timed on this machine with
`/usr/bin/time`. The offset bench runs 30 mismatch samples of 9.4 s each.

## 4. Tree

| Folder | Contents |
|---|---|
| xschem/ | Leaf cells as xschem schematics |
| spice/ | The levels above: core, amp, pewtersense and the controller's co-simulation wrapper |
| rtl/ | The controller in SystemVerilog, and its vector wrapper for d_cosim |
| benches/ | ngspice decks, one for each row |
| signoff/ | The configuration, the locked limits and the pending list |
| doc/ | The design review and the notes on design failures |
| tests/faults/ | Planted faults, each a patch applied to a copy |

## 5. Open items

signoff/pending lists what is not met or not built yet. At this commit every row that runs is met
on the schematic. The real-number model, the controller's bench and flow, the drawn core and the
datasheet are not built yet, and the offset and phase-margin rows, which the specification judges
on the extracted core, run on the schematic core until it is drawn.
