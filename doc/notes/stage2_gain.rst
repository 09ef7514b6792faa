.. ==============================================================================
.. stage2_gain.rst  second-stage gain below the plan
.. ==============================================================================

Second-stage gain below the plan
================================

The second stage gave 22.5 dB at tt and 21.0 dB at fast_hot, against the 29 dB and 26 dB of the
plan. With the first cut of the first stage the open-loop gain was 69.8 dB at fast_hot, under the
70 dB row.

Cause
-----

Each output is loaded by R1 + R2 = 330 kOhm into the input, in parallel with a driver output
resistance of about 0.5 MOhm at 3.3 uA. The driver transconductance is 62 to 84 uS, not the 89 uS
the plan assumed. A longer driver only reaches 0.6 to 0.7 MOhm, and a cascode does not fit under
a 0.15 V output, so the feedback network caps the stage near 22 dB.

Fix
---

The gain is taken in the first stage instead. The cmfb1 sense resistors were raised to 40 MOhm a
side, and together with the wider input pair of the noise fix the dcgain bench reads 73.6 dB at
fast_hot.
