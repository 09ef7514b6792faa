.. ==============================================================================
.. loop_integrator_gain.rst  ripple loop held back by its OTA's output conductance
.. ==============================================================================

Ripple loop held back by its OTA's output conductance
=====================================================

The first cut of the ripple-reduction loop used a Gm3 mirror of 2 um by 8 um and integrated
the OTA current on CI between VI and the mirror diode MD. With its 30 samples at tt on the
schematic the ripple row read 1.18 mV at 3 sigma, over its 1 mV limit, and two samples left
1.14 and 1.20 mV after the loop had settled.

Cause
-----

A DC current into VI needs VI to move away from MD. With an unchopped offset of 1.8 mV the
integrator holds VI about 46 mV above MD, and the NMOS mirror, at 15 nA and deep in weak
inversion, has an output conductance of 10.6 nS (an operating point of the OTA alone). The OTA's
DC gain was only 42, so the loop's DC gain came to about 11. A transient at tt with 1.8 mV put
in series with the input pair left 3.2 mV of ripple at +1.8 mV and 4.1 mV at -1.8 mV.

Fix
---

A cascoded mirror gave a DC gain of 455 but had no headroom at ff and 85 C (see the note on the
loop mirror's headroom). The mirror is instead two units of 0.5 um by 32 um in series on each
side, and the sense capacitors grew from 24 to 36 um a side, so more of the loop's gain sits
ahead of the demodulator. The same transient now leaves 0.72 and 1.0 mV, and the 30-sample
ripple on the schematic reads 0.50 mV at 3 sigma.
