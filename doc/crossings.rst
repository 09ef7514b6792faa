.. ==============================================================================
.. crossings.rst  figures at the corner crossings and saturation margins
.. ==============================================================================

Corner crossings
================

1. Crossings
------------

The sign-off runs every row at three locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Slow and cold is therefore
already a locked corner. Two more crossings of the specification's ranges are run once, outside CI,
and recorded here, so that the project uses five corners in all.

The table below defines the two recorded crossings.

====  =======  ======  =====  ====================  ===============================================
Name  Process  Supply  Temp   Passives              Reached as
====  =======  ======  =====  ====================  ===============================================
X1    ss       1.08 V  85 C   wcs res, cap, hbt     ``--corner slow_cold --at temp=85``
X2    ff       1.08 V  85 C   wcs res and cap       ``--corner fast_hot_low``
====  =======  ======  =====  ====================  ===============================================

X1 is slow and hot at low supply. X2 is fast and hot at low supply with the passives on the side
opposite to the transistors. The corner fast_hot_low exists only in the records configuration
signoff/records/crossings.toml, which includes the sign-off configuration and adds that corner and
the margins bench. CI runs only the configurations directly under signoff/, so it never sees it.

`make crossings` runs the benches dcgain, stability, noise, gain, offset, main and step at X1 and
X2, one bench after another, and writes every printed figure to build/crossings.txt. The offset
bench runs one nominal sample there (``--samples 0``), since the mismatch row runs its 30 samples
at tt only. The target exits non-zero when any run fails or is void, after writing the file.

2. Results
----------

The table below gives the worst figure of each row at each crossing, from `make crossings` run on
2026-12-25 at 06:29 UTC at commit 472534f (schematic leaves, no estimated wire loads in the core).
A bench that prints two values (two input levels) is given by the one nearer its limit.

==================  ===========================  ===========  ===========  ==================
Bench               Row and figure               X1           X2           Limit
==================  ===========================  ===========  ===========  ==================
dcgain              dc_gain, aol_db              77.87 dB     72.70 dB     at least 70 dB
stability           pm_diff, pm_diff_deg         84.6 deg     88.2 deg     at least 55 deg
stability           pm_cmfb1, pm_cmfb1_deg       91.0 deg     92.0 deg     at least 45 deg
stability           pm_cmfb2, pm_cmfb2_deg       128.2 deg    127.2 deg    at least 45 deg
noise               noise, vn_nv                 57.75        57.59        at most 60 nV/rtHz
gain                gain, gain_vv                9.9859       9.9758       9.9 to 10.1 V/V
gain                idd_zero_ua (no row)         17.88 uA     19.83 uA     none off tt
offset, nominal     vos_uv, vos_high_uv          below 1 nV   below 1 nV   none (see below)
main                main, vout_mv                249.57 mV    249.33 mV    247.5 to 252.5 mV
main                startup, startup_us          50 us        50 us        at most 200 us
main                idd_ua (row at tt only)      18.02 uA     19.89 uA     20 uA at tt
step                step, step_mv                void         void         196 to 204 mV
==================  ===========================  ===========  ===========  ==================

Every row that gave a value holds at both crossings. The least margin is the open-loop gain at X2,
2.7 dB above its row, and the noise at X1, 2.3 nV/rtHz below its row. The noise case at X1 is
kept in CI as the row noise_hot_low. The nominal offset figures carry no mismatch, so they only
show that the circuit has no systematic offset at the crossings.

The step bench is void at both crossings. Its log carries "Error: time reversal ... in Icarus Shim
VPI" from the co-simulated controller (at 450 us at X1, at 800 us at X2), and any ngspice error
voids a run, so the step row is not measured there. The main bench completes at both crossings
with no error.

3. Saturation margins
---------------------

The saturation margin of a device is the magnitude of its drain-source voltage less that of its
saturation voltage. The margins deck (benches/margins.sp) reads the fc_stage devices by name, so it
runs on the schematic only, from the records configuration:
`signoff sim signoff/records/crossings.toml margins --corner CORNER --schematic`. The CI deck of
the dcgain row keeps only node and AC figures, so that it also runs on an extracted core.

The table below gives the least margin in mV over the 0 V and 0.5 V output points, with the input
common mode at 0 V, from runs on 2026-12-25 at commit 472534f.

======  ======  =========  ========
Device  tt      slow_cold  fast_hot
======  ======  =========  ========
MT      560.6   406.3      724.9
M1      128.1   201.1      60.1
M2      128.1   201.1      60.1
MBP     99.1    136.3      60.5
MBN     99.2    136.5      60.5
MQP     252.9   65.4       454.6
MQN     273.2   84.1       477.3
MKP     146.8   249.0      51.5
MKN     128.1   230.6      32.4
MSP     93.8    132.4      52.1
MSN     93.3    132.0      51.4
MCP     94.3    135.0      51.3
MCN     93.9    134.7      50.7
======  ======  =========  ========

Every device stays in saturation at the three corners. The least margin is 32 mV on the NMOS
cascode MKN at fast_hot with 0.5 V at the output, where the folding node sits lowest.

4. Not run
----------

The following crossings and runs were not made.

- sf and fs process corners, ss with bcs passives, and ff at 1.32 V with wcs passives, to keep the
  project to five corners.
- The 30-sample offset mismatch runs at X1 and X2. The offset figure at the crossings is one
  nominal sample.
- The saturation margins at X1 and X2. The margins deck runs at the three locked corners.
- The step row at X1 and X2 has no figure, because both runs are void (section 2).
