.. ==============================================================================
.. input_noise.rst  input noise over the row at fast_hot
.. ==============================================================================

Input noise over the row at fast_hot
====================================

The first cut read 65.4 nV/rtHz at 100 kHz at fast_hot (noise bench), against the 60 nV/rtHz row.
The typical corner read 58.8 nV/rtHz.

Cause
-----

The resistors give about 35 nV/rtHz, as planned. The opamp gave about 55 nV/rtHz referred to the
amplifier input instead of 35. The largest terms were the input pair (64u/2u at 2 uA a side), the
NMOS sinks and the PMOS branch sources. The sinks cannot be degenerated or run at a larger
saturation voltage, because they have about 50 mV of margin at fast_hot with 0 V at the input.

Fix
---

The input pair moved deeper into weak inversion (128u/1u, the same gate area) and the tail rose
from 4 to 5 uA, with the sinks at 10 units. The noise bench then read 56.4 nV/rtHz at fast_hot and
51.0 nV/rtHz at tt. The supply at tt rose by about 1 uA, to 18.4 uA, and the open-loop gain at
fast_hot rose to 73.6 dB.

Input noise at slow, low supply and hot
=======================================

At ss, 1.08 V and 85 C with wcs passives the noise bench read 60.5 nV/rtHz against the 60 nV/rtHz
row, and 51.0 nV/rtHz at tt. Of the input-referred noise power at that crossing, the input pair
gave about 31 %, the two R1 units 36 %, the fc_stage sinks 12 %, the branch sources 6 % and the
on switches of chop_in 3 %.

Cause
-----

The input pair runs in weak inversion, so its gm follows its current and falls with the slow
process at 85 C. The resistor share is fixed by R1 and the row's gain, so only the opamp terms could
be cut.

Fix
---

The fc_stage tail grew from 20 to 24 units (6 uA) and both sinks from 10 to 12 units with it. The
sinks must grow with the tail, because the cmfb1-controlled sinks cannot take the extra current.
With the tail alone at 24 units the supply at tt rose to 27 uA. The case is kept as the row
noise_hot_low (slow_cold corner at 85 C).

The table below gives the figures printed by `signoff sim` on the schematic after the change,
still with the estimated wire loads in the core leaves. With the wire loads removed the noise at
ss, 1.08 V and 85 C reads 57.7 nV/rtHz as well.

======================================  =========  =========  ==========  ==================
Figure                                  tt         slow_cold  fast_hot    ss, 1.08 V, 85 C
======================================  =========  =========  ==========  ==================
noise.vn_nv (nV/rtHz, at most 60)       48.8       42.5       53.7        57.7
dcgain.aol_db, worst (dB, at least 70)  81.8       85.8       74.5
stability.pm_diff_deg (at least 55)     84.5       86.8       82.0
stability.pm_cmfb1_deg (at least 45)    89.9       92.9       87.0
gain.gain_vv, worst (9.9 to 10.1)       9.991      9.994      9.981
gain.idd_zero_ua (uA)                   19.3       17.2       20.8
main.idd_ua (uA, at most 20 at tt)      19.4
======================================  =========  =========  ==========  ==================

The supply at tt rose by 1.0 uA to 19.4 uA, inside the 20 uA row with 0.6 uA to spare. The least
saturation margin at fast_hot with 0 V at the input was then 32 mV on the NMOS cascode MKN and
51 mV on the sinks, read at that corner by a margins deck on the schematic, which the dcgain bench
no longer holds. The margins are now read by the margins bench of signoff/margins.toml at four
corners.
