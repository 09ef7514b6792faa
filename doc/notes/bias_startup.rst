.. ==============================================================================
.. bias_startup.rst  bias block slow to start at slow_cold
.. ==============================================================================

Bias block slow to start at slow_cold
=====================================

With the core drawn and extracted, the main bench at slow_cold held the output near -23 mV for the
first 200 us after the supply ramp, and startup_us read 300 us against at most 200. The schematic
core had shown the same hold for about 100 us (150 us in the first cut).

Cause
-----

The PBIAS diode drew its current through the cascode MNPC, whose gate is NCAS, and NCAS was made by
a PMOS unit on PBIAS into a diode and a 1 MOhm rppd. The two lines formed a loop with a stable
off state: with PBIAS near the supply no current reached NCAS, and with NCAS low MNPC held the PBIAS
branch off. At slow_cold the loop crept out of that state on subthreshold current only, and the
gate capacitance of the drawn core on these lines made the creep slower. Node values read every
25 us of the slow_cold run showed NBIAS correct from the start, NCAS rising from 0.07 V to 0.24 V
over 200 us, and PBIAS and PCAS both near 0.72 V until the branch switched on.

Fix
---

NCAS is taken from the reference current itself. The bench's 1 uA flows through a 240 kOhm rppd
(RNC) into the NBIAS diode, and NCAS is the top of that resistor, reached through the former 10 kOhm
pin resistor, which carries no DC current. The NBIAS diode runs at the current density of the
former NCAS diode and RNC times 1 uA equals the former 1 MOhm times 0.25 uA, so NCAS sits at the
same level at every corner. NCAS then exists as soon as IBIAS flows, and PBIAS follows. The PMOS
unit and the NCAS diode are gone, which saves 0.25 uA. In a copy of the extracted main bench the
change gave startup_us of 50 us at tt and at slow_cold, and 19.33 uA at tt (19.56 uA before).
Removing MNPC instead also started the block, but put the PBIAS reference drain off the sink level,
which brought back the first-stage common-mode error of the cmfb1 note (25 uA at tt).
