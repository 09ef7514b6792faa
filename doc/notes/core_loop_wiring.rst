.. ==============================================================================
.. core_loop_wiring.rst  the drawn loop's wiring and its residue
.. ==============================================================================

The drawn loop's wiring and its residue
=======================================

On the schematic the differential loop leaves 0.04 to 0.08 mV of ripple for a 3-sigma correction
of either sign (residue bench). The first drawing of it in layout/core.tcl, DRC clean and LVS
matched, left -2.8 to -2.2 mV at fast_hot, and the settle bench missed 200 us at every corner.

Cause
-----

Three couplings of the wiring, each read from the extracted core's capacitors:

- The sense resets shared a row with the loads' common-mode diode, so the PHB gate bus ran beside
  the CM3 gate bus for about 210 um (28 fF). Each PHB edge kicked CM3, the gate of both loads, by
  far more than the loads' gate drive, and CM3 passed the kick on to SP3 alone (32 fF).
- A sense line beside the other side's amplifier output adds to that side's feedback capacitor.
  GP had 36 fF to SN3 and GN 40 fF to SP3, against CFP and CFN of 116 fF, so the sense gain fell by
  a quarter, and the loop slowed to 250 us.
- The DP3 trunk ran beside the phase driver's DLY_B trunk (0.8 fF). Every phase edge then put a
  charge on DP3 of the same sign, which the demodulator hands to VO in one phase and to VOM in the
  other, a standing current into the integrator.

Fix
---

The sense resets have a short row of their own, and rows take an explicit bus order, so CM3, the
sense nets and the phase lines keep apart. VSS lines separate the loop's groups of terminal lines.
The bypass capacitors' lines leave above the sense array, so no bypass line runs under a sense
plate, and the two sides' lines run under the integrator at the same places. The Gm3 devices are
single fingers with their drains beside two short trunks of their own, which cuts DP3 and DN3 from
21 and 27 fF to about 10 fF each. CHOP_EN, still while chopping, is the last trunk beside them.
The Gm3 tail is 0.5 um by 75 um (about 7 nA) instead of 98 um, which restores the slew that the
wiring's extra load on the sense took.

Figures
-------

The following table gives the residue bench (rrl_residue_mv, for a 3-sigma correction of each
sign) and the settle bench's residue of a balanced loop after 400 us, from ``signoff sim
signoff/pewtersense.toml residue|settle --corner CORNER`` on the extracted core after each change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Drawing
     - Corner
     - rrl_residue_mv
     - settle residue
   * - First drawing
     - fast_hot
     - -2.82 and -2.23
     - 2.65 mV
   * - Resets in a row of their own, bus order
     - tt
     - -0.15 and 0.39
     - 0.093 mV
   * - VSS lines between the groups, Gm3 tail 75 um
     - slow_cold
     - -0.04 and 0.24
     - 0.104 mV
   * - Bypass lines above the array, Gm3 single fingers
     - tt
     - 0.01 and 0.26
     - 0.137 mV
   * - CHOP_EN beside DP3
     - tt
     - -0.05 and 0.20
     - 0.078 mV
   * - CHOP_EN beside DP3
     - fast_hot
     - 0.02 and 0.34
     - 0.182 mV

The residue row holds the two signs within -0.1 to 0.1 mV. After these five drawings it is still
missed by up to 0.24 mV at fast_hot. About half is a standing ripple of a balanced loop, 0.05 to
0.18 mV over the corners, and the rest follows the correction, about twice the schematic's share,
from the 10 fF that DP3 and DN3 still carry. The row stays on the pending list with these figures.
