.. ==============================================================================
.. crossings.rst  figures at the corner crossings and saturation margins
.. ==============================================================================

Corner crossings
================

1. Crossings
------------

The sign-off runs every row at three locked corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V,
-40 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Slow and cold is therefore
already a locked corner. Two more corners are crossings of the specification's ranges, X2 and X3,
so that the project uses five corners. X1 is not a corner of its own: it is slow_cold with its
temperature raised to 85 C, as the noise_hot_low row runs it.

The table below defines the three crossings.

====  =======  ======  ======  ====================  ==============================================
Name  Process  Supply  Temp    Passives              Reached as
====  =======  ======  ======  ====================  ==============================================
X1    ss       1.08 V  85 C    wcs res, cap, hbt     ``--corner slow_cold --at temp=85``
X2    ff       1.08 V  85 C    wcs res and cap       ``--corner fast_hot_low``
X3    ss       1.08 V  -40 C   bcs res, cap, hbt     ``--corner slow_cold_bcs``
====  =======  ======  ======  ====================  ==============================================

X1 is slow and hot at low supply. X2 is fast and hot at low supply, and X3 slow and cold, each with
the passives on the side opposite to the transistors.

The configuration signoff/crossings.toml is the check at the crossings, and CI runs it with the
others in signoff/. It holds the corners fast_hot_low (X2) and slow_cold_bcs (X3), the same leaf
cells as signoff/pewtersense.toml, the main bench alone and two rows of its own, which take the
limits of the locked start-up and main rows.

=================  ==================  ==================
Row                Figure              Limit
=================  ==================  ==================
startup_crossing   main.startup_us     at most 200 us
main_crossing      main.vout_mv        247.5 to 252.5 mV
=================  ==================  ==================

The records configuration signoff/records/crossings.toml includes the sign-off configuration and
adds the corner fast_hot_low and the margins bench. `make crossings` runs the benches dcgain,
stability, noise, gain, offset, main and step from it at X1 and X2, one bench after another, and
writes every printed figure to build/crossings.txt. The offset bench runs one nominal sample there
(``--samples 0``), since the mismatch row runs its 30 samples at tt only. The target exits non-zero
when any run fails or is void, after writing the file. These runs are records and gate nothing.

2. Records at X1 and X2
-----------------------

The table below gives the worst figure of each row at each crossing, from `make crossings` run on
2026-12-25 at commit 6f65b33, with the core drawn and extracted and the other blocks as schematics.
A bench that prints two values (two input levels) is given by the one nearer its limit.

==================  ===========================  ===========  ===========  ==================
Bench               Row and figure               X1           X2           Limit
==================  ===========================  ===========  ===========  ==================
dcgain              dc_gain, aol_db              77.68 dB     73.37 dB     at least 70 dB
stability           pm_diff, pm_diff_deg         86.4 deg     89.7 deg     at least 55 deg
stability           pm_cmfb1, pm_cmfb1_deg       99.1 deg     99.7 deg     at least 45 deg
stability           pm_cmfb2, pm_cmfb2_deg       121.5 deg    121.2 deg    at least 45 deg
noise               noise, vn_nv                 57.89        57.60        at most 60 nV/rtHz
gain                gain, gain_vv                9.9836       9.9755       9.9 to 10.1 V/V
gain                idd_zero_ua (no row)         17.65 uA     19.73 uA     none off tt
offset, nominal     vos_uv, vos_high_uv          0.24 uV      0.30 uV      none (see below)
main                main, vout_mv                249.52 mV    249.32 mV    247.5 to 252.5 mV
main                startup, startup_us          50 us        50 us        at most 200 us
main                idd_ua (row at tt only)      17.73 uA     20.01 uA     20 uA at tt
main                vocm_drift_mv (no row)       -2.47 mV     -1.66 mV     none
step                step, step_mv                199.52 mV    199.42 mV    196 to 204 mV
==================  ===========================  ===========  ===========  ==================

Every row holds at both crossings, and no log carries an ngspice error. The least margin is the
open-loop gain at X2, 3.4 dB above its row, and the noise at X1, 2.1 nV/rtHz below its row. The
noise case at X1 is kept in CI as the row noise_hot_low. The supply row binds at tt alone. The
records configuration still judges it at the crossings, so the main run at X2 reports 20.01 uA as
a miss and `make crossings` exits non-zero for that reason alone. The nominal offset figures carry
no mismatch, so they only show that the circuit has no systematic offset at the crossings.

An earlier run of the target, before the step bench moved to backward Euler, stopped the step bench
at X1 with "Timestep too small" at 349.97 us, during a clock edge that switched the controller's
cells. That is the failure of the time-step note, which the clock's breakpoints alone do not
prevent for cells that switch in well under 1 ns.

3. Main bench at X2 and X3
--------------------------

The main bench at X3 first stopped with "Timestep too small" 7.9 us into the supply ramp. The stop
was numerical and the circuit starts there. The bench now places a breakpoint every 50 ns through
the ramp (doc/notes/supply_ramp_step.rst).

The table below gives the figures of `signoff sim signoff/crossings.toml main` at each crossing,
with the core drawn and extracted and the other blocks as schematics, and the CPU time of each run.

==================  ===========================  ===========  ===========  ==================
Row                 Figure                       X2           X3           Limit
==================  ===========================  ===========  ===========  ==================
main_crossing       vout_mv                      249.45 mV    249.70 mV    247.5 to 252.5 mV
startup_crossing    startup_us                   50 us        50 us        at most 200 us
(no row)            idd_ua                       18.28 uA     17.41 uA     none
(no row)            vocm_drift_mv                -1.16 mV     -0.65 mV     none
(run)               CPU time of one core         187 s        190 s        under 300 s
==================  ===========================  ===========  ===========  ==================

Both rows hold at both crossings, and neither log carries an ngspice error.

4. Saturation margins
---------------------

The saturation margin of a device is the magnitude of its drain-source voltage less that of its
saturation voltage. The margins deck (benches/margins.sp) reads the fc_stage devices by name, so it
runs on the schematic only. The table below was made from the records configuration
(`signoff sim signoff/records/crossings.toml margins --corner CORNER --schematic`). The check is
now the margin row of signoff/margins.toml, at least 20 mV at tt, slow_cold, fast_hot and X2, with
every leaf as its schematic. The CI deck of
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

5. Not run
----------

The following crossings and runs were not made.

- sf and fs process corners, and ff at 1.32 V with wcs passives, to keep the project to six
  corners.
- Every bench but main at X3.
- The 30-sample offset mismatch runs at X1 and X2. The offset figure at the crossings is one
  nominal sample.
- The saturation margins at X1. The margin row runs at the three locked corners and at X2.
