.. ==============================================================================
.. margin_diodes.rst  diodes in the margin row
.. ==============================================================================

Diodes in the margin row
========================

The margin row's least figure, 20.03 mV at fast_hot and fast_hot_low, was the bias diode MREF,
and the next at fast_hot_low was the cmfb2 diode M4 at 23.9 mV.

Cause
-----

A diode's vds equals its own gate voltage, so its figure is the diode's level and says nothing of
headroom. The bench already left out the chop_out diode MDR for that reason, but still read the
others.

Fix
---

The margins bench prints every diode apart as diode_BLOCK_DEVICE_mv, judged by no row: bias MREF,
MPD, MPC6 and MNC9 (the tops of the PCAS and NCAS stacks), chop_out MDR, cmfb1 MLA, MLB and MRN,
and cmfb2 M4, M5 and M7. The least margin of the landed design became 22.3 mV at fast_hot (stage2
M1), from ``signoff sim signoff/margins.toml margins --corner fast_hot``. The section that reads
the ripple-reduction loop was left as it was, so its diode MRD1 is still read there.
