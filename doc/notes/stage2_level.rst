.. ==============================================================================
.. stage2_level.rst  stage2 gate level below the folded-cascode output
.. ==============================================================================

Stage2 gate level below the folded-cascode output
=================================================

The plan puts the first-stage output common mode at the replica gate voltage, 0.35 to 0.5 V. In
this kit the replica (w=1u l=2u at 0.25 uA) sits at 0.252 V at tt, 0.337 V at slow_cold and
0.170 V at fast_hot. At fast_hot that leaves no room for the NMOS cascode and sink under the
folded-cascode output.

Cause
-----

The long-channel NMOS of the kit has a lower threshold than the plan assumed.

Fix
---

chop_out carries a level shift of about 0.25 V after its switches: an rppd of 4.2 MOhm carrying
60 nA, bypassed by a 2 pF cmim. The 60 nA comes from four stacked PMOS units in fc_stage and is
sunk by four stacked NMOS units behind a small chopper of their own, so their mismatch is chopped.
FP and FN then sit at 0.41 to 0.59 V.

A first version placed the resistor ahead of chop_out. Its 0.8 pF to substrate was reversed every
half period and halved the chopped gain. The resistor was moved after the chopper, which brought
the chopped gain to 97 to 98 % of the static gain.
