.. ==============================================================================
.. loop_startup_kick.rst  the loop's integrator after a supply ramp
.. ==============================================================================

The loop's integrator after a supply ramp
=========================================

With the differential loop in the drawn core, the offset bench, which started every sample from a
20 us supply ramp, read -136 to 171 uV and a ripple of -22.9 to 19.8 mV at 3 sigma over its 30
samples at tt. Three samples missed: sample 18 read 244 uV and -38.4 mV, sample 8 113 uV and
-8.1 mV, sample 15 56 uV and -1.9 mV. The other 27 read under 46 uV and 0.34 mV, and the 30
samples at fast_hot all passed (62.6 uV and 0.64 mV at 3 sigma).

Cause
-----

The integrator's two nodes, VI and MD, float on the OTA's outputs, and during the ramp the
amplifier's own start-up drives the outputs apart by some tens of millivolts in the first period.
The sense reads that as ripple and the OTA integrates it. In sample 18 VI stood 66 mV above MD
25 us after the ramp, with a correction of about 3 mV needed. The OTA's tail of about 7 nA bounds
this slew, to about 6.5 mV a period, so the ripple took about 450 us to settle, past the bench's
readings at 300 to 400 us.

Fix
---

The offset bench presets the integrator at balance by .ic and starts from the operating point, as
the plan allows, so each sample settles only its own correction. Sample 18 then reads 27.8 uV and
0.13 mV. The slow settling after a supply ramp is a property of the circuit and stays in the
README's weak spots: after power-up the ripple of some dies can take about 450 us to fall below
1 mV, while the mean output settles within the start-up row's 200 us.
