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
