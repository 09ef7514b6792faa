.. ==============================================================================
.. driver_long_channel.rst  long stage2 drivers at ff and 85 C
.. ==============================================================================

Long stage2 drivers at ff and 85 C
==================================

The stage2 drivers were 7 fingers of 0.45/0.35 um (1.1 um2). Their mismatch of 5.25 mV at
1 sigma for the pair moves the input offset by 12.6 to 26.6 uV at 3 sigma, after the output
chopper, where chopping does not remove it. Drivers of 20 um2 with the replica MRN scaled to one
of their fingers missed the margin row at fast_hot and fast_hot_low.

Cause
-----

At full scale and 0 V input common mode the driver on the high output carries about 1.2 uA and
the one on the low output about 3.2 uA at fast_hot. The gate of the starved driver sets the level
of the chop_out sink that hangs on it, which needs about 155 mV (vdss of 128 to 135 mV in weak
inversion whatever its size, plus the 20 mV row). The other driver must saturate below the low
output, about 170 mV. The 0.35 um channel meets both because of its higher threshold. A long channel of 20 um2
loses 30 to 60 mV of threshold at ff and 85 C, so a driver dense enough to hold the sinks runs in
moderate inversion at 3.2 uA and its vdss rises to 160 to 170 mV. More stage2 current through a
wider driver does not help. The cmfb2 pair then runs off balance the other way and the output
common mode falls by about 35 mV, which the low driver loses.

Fix
---

The drivers are 7 fingers of 0.86/3.4 um (20.5 um2) and the replica MRN is one such finger. The
stage2 loads are 21 PMOS units instead of 15, so the cmfb2 pair balances at a higher load current
than the drivers draw. The pair sits off balance and holds the output common mode about 22 mV
higher (440 mV at tt), which gives the low driver its room back. The output common mode is not a
row, but the model takes it from its block run (vocm_offset_mv).

Figures
-------

The following table gives the least margin of each corner from ``signoff sim
signoff/margins.toml margins --corner CORNER`` with the diodes left out, for the short drivers,
for the long drivers with 15 load units, and for the fix. The long drivers with 15 load units were
7 fingers of 1.03/2.8 um, the best of the lengths 2.6 to 3.2 um tried.

.. list-table::
   :header-rows: 1
   :widths: 20 26 27 27

   * - Corner
     - 0.45/0.35 um, 15 units
     - 1.03/2.8 um, 15 units
     - 0.86/3.4 um, 21 units
   * - tt
     - 40.3 mV, fc_stage MCP
     - 32.5 mV, stage2 M1
     - 39.7 mV, fc_stage MCP
   * - slow_cold
     - 41.4 mV, fc_stage MQN
     - 42.3 mV, bias MNP
     - 42.3 mV, bias MNP
   * - fast_hot
     - 22.3 mV, stage2 M1
     - 11.6 mV, stage2 M1
     - 24.7 mV, stage2 M1
   * - fast_hot_low
     - 24.3 mV, stage2 M1
     - 13.7 mV, chop_out MDP
     - 28.2 mV, stage2 M1
