.. ==============================================================================
.. loop_sense_recovery.rst  slow sense reset stretches the kick
.. ==============================================================================

Slow sense reset stretches the kick
===================================

A 50 mV input step 13 us into phase A kicked the period ripple to 6.5 mV at tt and 6.9 mV at
fast_hot (kick bench on the schematic), although the OTA could only integrate its 5 nA tail for
the 12 us left of that phase.

Cause
-----

The step drives the gate of one common-source sense device about 0.15 V below its reset level.
With that device cut off, its 31 nA load recharges the gate and CSP through the reset switch, and
the sense output stayed off balance for about 10 us of phase B. The demodulator then integrated it
with the phase B sign: VI less MD was 1.9 mV at the end of phase A and 5.3 mV after phase B.

Fix
---

The sense loads carry about 93 nA (1 um by 11 um) and CSP and CSN are 26 um, so the gate returns
within a few us. The Gm3 tail (0.5 um by 98 um, about 5 nA) is the largest that keeps the kick
of that step below 5 mV at fast_hot, and slow_cold still slews the settle bench's 1.8 mV start
away in four periods.
