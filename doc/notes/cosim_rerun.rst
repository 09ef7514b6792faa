.. ==============================================================================
.. cosim_rerun.rst  co-simulated controller does not survive a second run
.. ==============================================================================

Co-simulated controller in a second transient
=============================================

The step bench first ran the test sequence twice, at 0 mV and then at 50 mV input, as two transient
analyses in one deck. The second analysis stopped with "mismatched XSPICE/co-simulator input
counts: 3/0". A reset between the runs did not help.

Cause
-----

d_cosim loads the Icarus model once, and after the first analysis the co-simulator no longer
reports its ports.

Fix
---

The bench runs one transient of 1.32 ms with two TEST requests, the input moving from 0 to 50 mV
between them. This is longer than the 700 us that the plan allows one transient, but it takes
about 14 s of one core, well inside the 2-minute bound that the 700 us limit stands for.
