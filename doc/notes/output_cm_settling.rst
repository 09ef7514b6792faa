.. ==============================================================================
.. output_cm_settling.rst  slow tail of the output common mode
.. ==============================================================================

Slow tail of the output common mode
===================================

In the main bench at tt the differential output settles within 50 us of the supply ramp, while
the output common mode is still a few mV from its final value 300 us later.

Cause
-----

The tail comes from the cmfb1 sense, the rhigh of about 40 MOhm from each stage2 gate to the sense
node, bypassed by a 36 um cmim (about 1.95 pF). The cmfb1 loop holds the sense node at the replica
level, but it cannot see the voltage across the two R and C pairs. Charge left on the bypass
capacitors at start-up therefore decays open loop, with the time constant of one resistor and its
capacitor. Until it has gone, the stage2 gate common mode sits above the sense node, the stage2
drivers carry more current, and cmfb2 corrects the outputs only by its finite loop gain.

The amplifier was run from the supply ramp of the main bench for 1.5 ms at tt (amplifier alone,
choppers running, chop_en held high, means over whole chop periods). The table below gives the
distance from the final value of the stage2 gate common mode (G2P, G2N) and of the output common
mode.

.. list-table::
   :header-rows: 1

   * - Period
     - Stage2 gate common mode
     - Output common mode
   * - 100 to 150 us
     - +23.1 mV
     - -36.3 mV
   * - 250 to 300 us
     - +3.9 mV
     - -4.9 mV
   * - 400 to 450 us
     - +0.65 mV
     - -0.80 mV
   * - 550 to 600 us
     - +0.11 mV
     - -0.13 mV

Both decay with a time constant of 84 us. The sense node itself moves less than 0.5 mV, and the
bias nodes do not move at all. With both bypass capacitors cut to 26 um (about 1.0 pF) in a copy of
the netlist, the time constant fell to 43 us, which identifies the pair. The cmfb2 sense (5.9 MOhm
and 0.5 pF a side) and the bias resistors have time constants of a few us.

Why it stays
------------

No row of the specification binds the output common mode or its settling, and the differential
output, which every row reads, settles in 50 us. Shortening the tail needs a smaller R or C in
cmfb1, which is part of the drawn core. A smaller R costs first-stage gain and with it the dc_gain
row at fast_hot. A smaller C is possible: with 26 um bypass capacitors the stability bench gives a
pm_cmfb1 of 88.0, 84.7 and 91.1 degrees at tt, fast_hot and slow_cold (89.9, 86.9 and 92.8 degrees
with 36 um), against 45. That change was not made, because the core had already been drawn and frozen and no row needs the
shorter tail.

The main bench records the tail as vocm_drift_mv, the output common mode over 300 to 350 us minus
that over the last chop period (450 to 500 us), with the final level as vocm_mv. At tt
(`signoff sim signoff/pewtersense.toml main --corner tt`, schematic) they read -2.20 mV and
397.6 mV. With 26 um bypass capacitors the same difference is -0.18 mV in the amplifier run above.
