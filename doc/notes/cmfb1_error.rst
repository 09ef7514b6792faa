.. ==============================================================================
.. cmfb1_error.rst  first-stage common-mode error
.. ==============================================================================

First-stage common-mode error
=============================

The first cmfb1 left the stage2 gate common mode 13 to 25 mV above the replica, which ran the
stage2 drivers about 30 % over their 3 uA.

Cause
-----

The PMOS and NMOS unit mirrors have an output resistance of only about 8 MOhm near the knee, and
their drains sat at different levels.

Fix
---

The PBIAS branch of the bias block got a cascode (MNPC, gate at NCAS), so its reference drain sits
at the sink level, and the level shift got its own source. The error is now 0 to 2 mV at every
corner.
