.. ==============================================================================
.. loop_sense_reference.rst  the sense references the end of phase B
.. ==============================================================================

The sense references the end of phase B
=======================================

With the loop's integrator at 50 um a side (3.8 pF), a transient at tt with 3 mV of offset put
in series with one Gm3 gate left 0.85 mV of ripple after settling, and the ripple fell as CI
grew.

Cause
-----

The sense capacitors are reset in phase B and float in phase A, so the loop sees each phase A
against the output at the end of phase B. The OTA's own offset current integrates into a
triangle on VI, rising in one phase and falling in the other. Through Gm4 the triangle reaches
the output, and the end of phase B is its peak, so the loop settles half a triangle away from
equal half-period means. The triangle scales with the OTA's offset and with T/CI.

Fix
---

CI is 58 um a side (about 5 pF) and the sense capacitors 36 um, which keeps the loop's time
constant near 50 us and cuts this term to 0.61 mV for 3 mV of OTA offset. The settling bench
reads 150 us or less at the three corners on the extracted core, without overshoot.
