.. ==============================================================================
.. stage2_term_tolerance.rst  stage2 term bench against the solver tolerance
.. ==============================================================================

Stage2 term bench against the solver tolerance
==============================================

The first stage2 term bench read 0.82 and then 0.76 uV per mV at slow_cold for two designs with
the same DC path, which differed only in Rz.

Cause
-----

One millivolt on a driver gate moves the outputs by about 10 uV, while the deck's reltol of 1e-4
lets each output settle anywhere within 40 uV. A reltol of 1e-9 fails gmin and source stepping and
falls back to a transient operating point, which read 10.5 uV per mV.

Fix
---

The bench solves both points to a reltol of 1e-6 and reads the difference between +1 mV and
-1 mV. The two signs and a 5 mV step agree within 0.5 %. A chopping transient of the landed design
(50 % clock, mean over 200 to 300 us, 5 mV on the gate) read within 5 % of the static figure at
the three corners.
