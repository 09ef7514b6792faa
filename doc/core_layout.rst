.. ==============================================================================
.. core_layout.rst  drawn chopped first stage
.. ==============================================================================

Drawn core
==========

1. Floorplan
------------

The chopped first stage (chop_in, fc_stage, chop_out, cmfb1, chop_driver and the ripple-reduction
loop rrl) is drawn as one cell, core, by layout/core.tcl from the kit's Magic device generators. The
transistors sit in finger arrays, one row of arrays above the next, in the order of the schematic.
The PMOS rows share one n-well at the top: the tail over the input pair, then the branch sources,
cascodes, level-shift stacks and the sink reference stack, the cmfb1 pair with the output chopper's
PMOS quad, the phase driver, the loop's tails (MT3, MTC), its VR stack, Gm4 tail and sense loads,
and last the Gm3 pair with its common-mode pair and Gm4. The NMOS rows follow, first the loop's
demodulator quad, hold switches and self-cascoded loads, just under the Gm3 pair, then the NMOS
cascodes on their sinks, the chopper sinks with their reference diode and the cmfb1 loads, the two
NMOS chopper quads, the Gm4 sinks with the VR diodes, the sense amplifiers, the sense resets in a
short row of their own, and the phase driver. The rhigh sense array of cmfb1 is on the left, level
with the top of the rows, and the rppd level-shift array of chop_out lies under it. Every capacitor
lies over the sense array on Metal5 and TopMetal1: the four bypass capacitors at the top, whose
lines leave above the array, then the loop's sense and feedback pairs and the two halves of its
integrator, whose lines run below the level-shift array.

Each finger's gate and diffusion strip is tapped by a straight stub onto a bus of its net, gates
on Metal2 above the row and strips on Metal3 below it. The buses run left onto one vertical Metal4
trunk per net, between the sense array and the rows, and the resistor and capacitor terminals reach
the same trunks on Metal3 lines of their own. The loop's differential trunks (OUTP and OUTN, GP and
GN, SP3 and SN3, VO and VOM, VI and MD) are placed pairwise between quiet lines (VR, T3, TC, CM3
and T4), and the phase lines run on the far side of VDD, with CHOP_EN, still while chopping, last.
DP3 and DN3, which the demodulator switches every half period, get short trunks of their own in the
gap left of the rows, between the Gm3 pair and the demodulator, because their capacitance adds to
the loop's residue. Where a bus sits beside a sensitive one, the row takes an explicit bus order,
so that the phase lines keep away from the loads' gate CM3 and from the sense nets. The loop's
capacitor lines run from one left end in a fixed order, with VSS lines between the sense groups.
The cell measures 136,720 um2 (core.area_um2 of the sign-off report), from 153,262 um2 before the
loop's repair. The loop's long devices (the 98 and 75 um tails, the 64 um sense amplifiers and
lower loads, the 56 um VR diodes) set the width of the NMOS rows.

.. image:: core_layout.png
   :width: 100%

The picture is made from build/layout/core.gds by ``make picture``.

2. Device groups
----------------

The arrangement of each matched group is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Group
     - Arrangement
   * - Input pair M1, M2
     - 16 units of two 8 um fingers in the order ABBA ABBA ABBA ABBA on shared TAIL strips, with a
       dummy unit at each end (gate, source and drain on TAIL)
   * - Tail MT
     - 24 fingers of 1 um on alternating VDD and TAIL strips, in the row above the pair
   * - Sinks and CMFB shares MSP, MCP, MSN, MCN
     - 30 fingers of 1 um on shared VSS strips, the sides alternating in pairs of fingers, the three
       CMC_FB fingers of each side placed in mirror, and a dummy at each end
   * - NMOS cascodes MKP, MKN
     - six single 2 um fingers, sides alternating, in the row above the sinks
   * - Branch sources MBP, MBN
     - six fingers on shared VDD strips in the order P N N P P N
   * - PMOS cascodes MQP, MQN
     - six single fingers, sides alternating
   * - Level-shift stacks MUP1 to MUP4, MUN1 to MUN4
     - one diffusion, the two stacks mirrored about a shared VDD strip
   * - Level-shift sinks MDP, MDN and their reference MDR
     - two 4 by 16 um fingers on a shared VSS strip, with MDR as a single finger beside them and
       its source stack MR1 to MR4 in the row of the level-shift stacks
   * - cmfb1 pair MA, MB
     - four 4 um fingers in the order ABBA on shared CTAIL strips
   * - Chopper quads of chop_in and chop_out
     - one diffusion each with strips in the order XP VIP XN VIM XP (and the same order for HP FP HN
       FN HP and G2P SKP G2N SKN G2P), the phase lines alternating, so both sides reach their phase
       bus by identical stubs
   * - Sense resistors RSP, RSN
     - 80 rhigh segments each (0.5 by 167.5 um), interleaved ABBA, with a dummy segment on VSS at
       each end
   * - Level-shift resistors RLP, RLN
     - 80 rppd segments each (0.5 by 100 um), in the same pattern
   * - Capacitors CSP, CSN, CLP, CLN (cmfb1 and chop_out)
     - 36 by 36 um cmim each, in one row at the top of the sense array, tabs and lines upward
   * - Loop tails MT3 (75 um) and MTC (98 um), VR stack MR1 to MR4, Gm4 tail MT4
     - single fingers and one diffusion a stack, in the rows above the Gm3 pair
   * - Sense loads MLAP, MLAN
     - one diffusion mirrored about VDD
   * - Gm3 pair M3P, M3N
     - two single 1 by 8 um fingers with their drains side by side, next to the DP3 and DN3
       trunks. Their mismatch is chopped by the demodulator.
   * - Common-mode pair MCA, MCR1, MCR2, MCB
     - one diffusion with strips VSS TC CM3 TC VSS and gates VO VR VR VOM
   * - Gm4 pair M4I, M4R
     - eight 4 by 2 um fingers in the order ABBA ABBA on T4 strips, between two VDD dummies
   * - Demodulator MDA1, MDB2, MDA2, MDB1
     - one quad of 0.15 by 0.13 um fingers with strips in the order DP3 VOM DN3 VO DP3
   * - Loads MLP, MLN, MCD over MLP2, MLN2, MCD2
     - 4 by 4 um fingers beside the demodulator, and the 0.15 by 64 um lower halves mirrored about
       VSS, joined by buses local to the row
   * - Hold switches MH, MHT, MHM
     - one diffusion with strips VI VO VOM MD
   * - Sense amplifiers MAP, MAN
     - two 0.5 by 64 um fingers mirrored about VSS
   * - Sense resets MSPB, MSPH, MSNB, MSNH
     - two diffusions GP SN3 GP and GN SP3 GN on PHB and ENB, in a row of their own
   * - VR reference MRD1, MRD2 and Gm4 sinks MKP1, MKP2, MKN1, MKN2
     - two 1 by 56 um fingers in series, and each sink level as two 1 um fingers
   * - Loop capacitors CSP, CSN (26 um), CFP, CFN (8.8 um) and CIA, CIB (58 um)
     - the sense and feedback pairs in one row and the integrator halves in the row below, placed
       so that each side's lines run under the integrator at the same places

The sizes of the loop devices are listed once in the table rrl of layout/core.tcl, one line a
device or matched group, and every row item and capacitor of the loop reads its size from there.
On fingers narrower than 0.5 um (the hold switches at 0.3 um, the demodulator and lower loads at
0.15 um) the generator's strip Metal1 is too small to hold a via, so each strip is tapped on a
Metal1 pad of its own just below the diffusion. Under 0.3 um the generator also widens the contact
pitch to l + 0.44 um, which the script follows (doc/notes/core_narrow_fingers.rst).

Each transistor row lies in a ring of ties on its rail (p-taps on VSS, n-well taps on VDD): a tie
strip under every row and a bar at both ends of the rows. Each resistor array has its own p-tap
ring. Lines on Metal1 to Metal4 are at most 0.3 um wide, with via and resistor head pads of 0.38 um.
The wider Metal5 shapes (capacitor plates, their tabs and the TopVia1 pads) stand at least 1.8 um
from any other Metal5.

3. Ports
--------

Every port is labelled on its Metal4 trunk, at the trunk's top end, in the top cell. The ports are
listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Port
     - Function
   * - VIP, VIM
     - input chopper inputs, from the summing nodes SN and SP
   * - G2P, G2N
     - level-shifted outputs, to the stage2 gates
   * - OUTP, OUTN
     - amplifier outputs, sensed by the ripple-reduction loop through CSP and CSN
   * - CMC
     - cmfb1 output
   * - CMC_FB
     - gate line of the CMFB share devices MCP and MCN; joined with CMC in amp, and opened between
       the two pins by the stability testbench
   * - CLK, CHOP_EN
     - chop clock and chopper enable, into chop_driver
   * - NBIAS, PBIAS, NCAS, PCAS
     - bias lines from the bias block
   * - VDD, VSS
     - supply; VSS is also the substrate

4. Build
--------

``make layout`` (part of ``make build``) runs Magic on layout/core.tcl and then
layout/resistor_layers.py, which adds EXTBlock (111/0) over each rppd and rhigh and nSD (7/0) over
each rhigh, on the area of the pSD that Magic writes, because Magic leaves both layers out. The
result is build/layout/core.gds. The LVS schematic build/netlist/core_lvs.spice is the six leaf
netlists followed by spice/core.spice.

The kit's generator check limits a cmim to 30 um a side, so every cmim is drawn by the generator's
draw procedure directly, in one cell for each size. The kit's rules allow up to 5625 um2, which
covers the 58 um integrator halves.

``make layout-rules`` measures LU.b and the wide-metal spaces on the GDS with
scripts/layout_rules.py. On the present core the largest N+ to substrate tie distance is 7.5 um
(20 um allowed), and the smallest space beside a wide line is 1.8 um on Metal5 (0.6 um required).

5. Results
----------

The following table gives the checks of signoff/core.toml, each from
``signoff run signoff/core.toml --only CHECK``.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck (density and antenna rules not run)
   * - lvs
     - match
   * - pex
     - passed, capacitance only
   * - faults
     - the planted fault tests/faults/core_phase_swap.patch fails LVS

LVS matches 135 devices and 16 ports in each netlist.

The core bench freezes the choppers with chop_en low, as the test mode does, so the ripple loop
holds, and a slow DC servo holds the stage at balance (doc/notes/core_bench_balance.rst,
doc/notes/core_bench_static_loop.rst). The next table gives the figures printed on the extracted
core by the benches core (in signoff/core.toml) and stability (in signoff/pewtersense.toml), in the
CI run at commit f684756.

.. list-table::
   :header-rows: 1
   :widths: 30 20 17 17 16

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - core_gain (dB)
     - at least 52
     - 62.00
     - 60.73
     - 56.49
   * - trim_uv, the servo's input trim (uV)
     -
     - 1071
     - 861
     - 576
   * - pm_diff (deg)
     - at least 55
     - 79.5
     - 82.6
     - 75.3
   * - pm_cmfb1 (deg)
     - at least 45
     - 99.6
     - 105.4
     - 95.8
   * - pm_cmfb2 (deg)
     - at least 45
     - 90.2
     - 88.2
     - 89.7

The core_gain limit follows from the open-loop gain row of 70 dB, because the amplifier's open-loop
gain in the first cut stood 18 to 21 dB above the first stage's.
On the schematic core the cmfb1 loop crosses unity at 68 kHz with 90.1 deg at tt, and on the
extracted core at 84 kHz with 98.2 deg (runs before the bias change of the start-up note). The likely cause is the kit's rhigh model, which puts half
of a device's body area, and with it its capacitance, at each end (a1 and a2). The schematic's
single 13.4 mm device therefore loads G2P, G2N and CMS with the whole body capacitance, while the 80
drawn segments spread it along the line. No run separated the two effects.
In the CI run of commit f684756 the main bench prints vout_mv = 249.55 mV and idd_ua =
18.38 uA at tt on the extracted core, and the model bench's offset deck reads a chopped offset of
4.8 uV without mismatch. The 30-sample offset and ripple runs on the extracted core at tt and
fast_hot are rows of the same CI run (README, section 1).
