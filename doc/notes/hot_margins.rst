.. ==============================================================================
.. hot_margins.rst  saturation margins at ff and 85 C
.. ==============================================================================

Saturation margins at ff and 85 C
=================================

The margins configuration (signoff/margins.toml) missed its 20 mV row at fast_hot and
fast_hot_low. The level-shift sinks of chop_out came to -55.6 mV and the stage2 drivers to 18.9 mV,
both at 0.5 V differential output.

Cause
-----

At ff and 85 C the lv NMOS threshold is near 0.12 V for long channels, and the kit's vdss does not
fall below about 128 mV (four times kT/q) even in deep weak inversion. The stage2 gates (G2P, G2N)
sit at the replica gate voltage, 175 mV, and the low one falls to 142 mV at full scale. The sinks
were stacks of four 1/4 um units on NBIAS, whose top unit needs its own 135 mV over the 64 mV
held by the units below, so the stack saturates only above about 0.20 V. No sink at the density of
NBIAS fits under 142 mV, and a single device of the same size carries 82 to 125 nA over the corners
instead of 60 nA.

Fix
---

Three changes were made together.

- The sinks MDP and MDN are single 4/16 um devices that mirror a diode MDR of the same size in
  chop_out. MDR is fed by a stack of four PBIAS units (MR1 to MR4) like the fc_stage level-shift
  source, so the sinks carry 63 to 70 nA in weak inversion and saturate above 135 mV. chop_out
  takes PBIAS in place of NBIAS.
- The stage2 drivers are 7 fingers of 0.45/0.35 um, and the cmfb1 replica MRN is one such finger.
  The short channel's higher threshold lifts G2 by about 18 mV at fast_hot, and the driver's vdss
  at full scale falls from 153 to 144 mV. G2 rises by about 65 mV at slow_cold.
- The PCAS diode and its NCAS copy in the bias block are 6 stacked units instead of 8, which raises
  PCAS by 47 to 64 mV and gives FP and FN back the room that the higher G2 takes at slow_cold.

MDR is left out of the margins deck. As a diode in weak inversion its vds equals its vgs, about
0.10 V at fast_hot, which is under the kit's vdss but over 3 kT/q, so its current is within 4 % of
the saturated value.

The taller sink row moved the last NMOS tie row onto the cmfb1 sense array's terminal lines, whose
Metal3 crosses the via stack on the VSS trunk, and G2N was shorted to VSS. The sense array is now
placed from the bottom of the NMOS rows.

Figures
-------

The following table gives the least margin of each corner with its device, from ``signoff sim
signoff/margins.toml margins --corner CORNER`` before (commit c00b1c7) and after the fix.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Corner
     - Before
     - After
   * - tt
     - 36.2 mV, fc_stage MCP
     - 40.4 mV, fc_stage MCP
   * - slow_cold
     - 40.2 mV, bias MNP
     - 41.4 mV, fc_stage MQN
   * - fast_hot
     - -55.6 mV, chop_out MDP1
     - 20.0 mV, bias MREF (unchanged), then cmfb2 M4 25.0 mV, chop_out MDP 25.2 mV and stage2
       M1 25.8 mV
   * - fast_hot_low
     - -54.3 mV, chop_out MDP1
     - 20.0 mV, bias MREF (unchanged), then cmfb2 M4 23.8 mV, chop_out MDP 25.8 mV and stage2
       M1 28.5 mV

The rows of the amplifier were run on the schematic with ``signoff sim signoff/pewtersense.toml
BENCH --corner CORNER --schematic`` after the fix, and core_gain with ``signoff run
signoff/core.toml`` on the drawn core. The drawn rrl still has the loop mirror from before commit
c00b1c7, so LVS was run against that rrl schematic. The results are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - aol_db (before the fix)
     - at least 70
     - 81.9
     - 87.1
     - 74.1
   * - aol_db
     - at least 70
     - 78.8
     - 83.3
     - 74.1
   * - core_gain (dB, before the fix)
     - at least 52
     - 63.6
     - 64.5
     - 56.3
   * - core_gain (dB)
     - at least 52
     - 60.3
     - 59.8
     - 56.6
   * - gain_vv
     - 9.9 to 10.1
     - 9.987
     - 9.992
     - 9.978
   * - pm_diff (deg)
     - at least 55
     - 72.9
     - 73.2
     - 72.0
   * - pm_cmfb1 (deg)
     - at least 45
     - 88.5
     - 92.3
     - 85.0
   * - pm_cmfb2 (deg)
     - at least 45
     - 122.4
     - 124.3
     - 119.2
   * - idd_ua
     - at most 20
     - 18.1
     - 17.8
     - 19.7
   * - vout_mv
     - 247.5 to 252.5
     - 249.6
     - 249.7
     - 249.4
   * - startup_us
     - at most 200
     - 50
     - 50
     - 50
   * - vn_nv
     - at most 60
     - 47.1
     - 41.0
     - 51.9
   * - step_mv
     - 196 to 204
     - 199.6
     - 199.6
     - 199.6

The single long sinks have less output resistance than the four-unit stacks, which costs 3 to
5 dB of first-stage gain and about 3 dB of open-loop gain at tt and slow_cold. At fast_hot the higher G2 gives the NMOS cascodes of
fc_stage more room, which makes up the loss.
