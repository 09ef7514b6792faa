.. ==============================================================================
.. loop_gm4_compression.rst  Gm4 compresses at a 3-sigma correction
.. ==============================================================================

Gm4 compresses at a 3-sigma correction
======================================

A sense gain that brought the residue for a 3-sigma correction to 0.065 mV at fast_hot made the
balanced loop ring in the settle bench: the period ripple went 0.25, -0.10, 0.036 mV after the
slew at fast_hot, and 0.70, -0.35 mV at slow_cold.

Cause
-----

With a 0.25 uA tail a 3-sigma correction takes 197 nA of Gm4 at slow_cold and 161 nA at tt, where
its incremental gain is 0.38 and 0.59 of that at balance. The loop gain that the residue needs at
the correction is then 1.7 to 2.6 times the gain that still corrects less than the whole error per
period at balance.

Fix
---

Gm4 runs on two PBIAS units (0.5 uA, a range of 4.6 to 6.4 mV at the input over the corners), and its devices are
16 um by 2 um to stay in weak inversion. A 3-sigma correction needs 25 to 26 mV between VI and MD
at the three corners and keeps 0.84 or more of Gm4's gain. The sense gain is set for one
correction just below the whole error at balance (CFP 8.8 um). Each sink pair doubles its width.
