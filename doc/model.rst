.. ==============================================================================
.. model.rst  real-number model and its agreement with the transistors
.. ==============================================================================

Real-number model
=================

1. Model
--------

The module pewtersense_model (model/pewtersense_model.sv) is a real-number SystemVerilog model of
the whole amplifier with the ports of the top cell. It contains the test controller itself
(rtl/controller.sv, instance ``controller``), which gives chop_en and step_on. The analog path is
described by the loop gain, the closed-loop gain, a first-order settling of the differential output
and two clamps.

The loop gain is the open-loop gain times the feedback factor, in which each summing node is
loaded by R1 and by the Rt of stepgen.

.. math::

   \beta = \frac{R_1 \parallel R_t}{R_2 + R_1 \parallel R_t}, \qquad
   T_0 = 10^{A_{ol}/20}\,\beta, \qquad
   G = k \frac{T_0}{1 + T_0}, \qquad k = \frac{R_2}{R_1}

The differential output Vo = OUTP - OUTN settles towards its target with the time constant that
the loop crossover fc gives. The test step is read as a negative input, so OUTN - OUTP rises by
(R2/Rt) VREF while step_on is high.

.. math::

   V_o^{*} = \frac{T_0}{1 + T_0}\left(k\,(V_{INP} - V_{INN} + V_{os})
             - \frac{R_2}{R_t} V_{REF}\,\mathrm{step\_on}\right), \qquad
   \tau = \frac{1}{2\pi f_c}

.. math::

   V_o[n+1] = V_o[n] + \left(V_o^{*} - V_o[n]\right)\left(1 - e^{-\Delta t/\tau}\right)

The update runs every Δt (time_step_ns) from a fixed-delay process, so a run is deterministic.
Each output is then clamped between the swing limits.

.. math::

   V_{OUTP,OUTN} = \min\left(V_{high}, \max\left(V_{low},
                   V_{REF} + V_{cm} \pm V_o/2\right)\right)

The choppers freeze in the phase that CLK low selects. That phase carries the unchopped offset
(offset_unchopped_uv), and the CLK high phase carries 2 offset_uv - offset_unchopped_uv, so the mean
over a whole chop period is the chopped residue (offset_uv) and the output carries the chopping
ripple. While chop_en is low the offset is offset_unchopped_uv, which the test mode cancels by
taking the difference of its two readings.

The supply, VSS and IBIAS ports are present for the pin list but are not modelled. The model has no
input common-mode dependence, noise or supply sensitivity, and its open-loop gain does not change
with the output level.

2. Parameters
-------------

Every parameter is a ``parameter real`` with its tt figure as the default, and the model bench
overrides all of them from the block runs of the corner. The table below lists them with the block
run that gives each one.

=====================  ======  ==========================================  =================================
Parameter              Unit    Meaning                                     Block run (benches/model)
=====================  ======  ==========================================  =================================
k_vv                   V/V     R2/R1, as alpha/beta                        fbnet.sp, fbnet and stepgen alone
beta_vv                V/V     feedback factor with the Rt loading         fbnet.sp
step_ratio_vv          V/V     R2/Rt of the test step, with the switch     fbnet.sp, step_on high
aol_db                 dB      opamp gain at 1 Hz, loop opened for AC      loop.sp, choppers static
crossover_khz          kHz     differential loop crossover                 loop.sp
offset_uv              uV      chopped input offset, nominal devices       offset.sp, inputs shorted
offset_unchopped_uv    uV      input offset with chop_en low               static.sp
vocm_offset_mv         mV      output common mode minus VREF               static.sp
vout_low_v             V       low swing limit of each output              static.sp, 0.15 V input
vout_high_v            V       high swing limit of each output             static.sp, 0.15 V input
time_step_ns           ns      integration step, 100 ns                    fixed
=====================  ======  ==========================================  =================================

The loop run injects a series voltage and then a shunt current at the opamp inputs, as the
stability bench does, and also prints the phase margin (pm_deg), which the model does not use. The
offsets are referred to the input through the model's own gain G. The swing limits are the means of
the two outputs, each driven high and then low by 0.15 V on one input.

3. Agreement with the transistors
---------------------------------

The model bench (scripts/model_bench.py, bench ``model``) runs at each corner. It simulates the
blocks through the corner's header and netlist (the core extracted, the other blocks as
schematics), writes the parameters to model_params.txt in its run folder, runs the model in Icarus
for a 10 mV step on INP at 50 us, and runs the same step on the chopped amplifier. Each settled
output is the mean over two whole chop periods from 150 us to 250 us. The figure error_pct is
|Vo,model - Vo,transistor| / |Vo,transistor| in percent, and the specification's limit is 1 %.

The table below gives the figures printed by ``make model-sweep`` (``signoff sim
signoff/pewtersense.toml model --corner C`` at each corner in turn, commit b7d936d). Earlier runs
of the same bench at commits 7480f95 and 52b5213 printed the same figures.

=====================  ===========  ===========  ===========
Figure                 tt           slow_cold    fast_hot
=====================  ===========  ===========  ===========
gain_vv                9.9915       9.9945       9.9827
k_vv                   10.000       10.000       10.000
beta_vv                0.086958     0.086958     0.086958
step_ratio_vv          0.49977      0.49937      0.49981
aol_db                 82.58        86.36        76.44
crossover_khz          179.75       215.64       159.08
pm_deg                 87.03        89.73        83.57
offset_uv              0.278        0.172        0.390
offset_unchopped_uv    0.00002      0.00003      -0.00017
vocm_offset_mv         -3.59        0.88         -3.85
vout_low_v             0.0022       0.0019       0.0030
vout_high_v            0.862        0.844        0.867
vout_model_mv          99.918       99.947       99.831
vout_spice_mv          99.865       99.901       99.766
error_pct              0.053        0.046        0.066
=====================  ===========  ===========  ===========

The row is met at every corner. Most of the remaining difference is the 10 Ohm source resistance
of each input, which takes about 0.03 % of the input across R1 and is not in the model. The offsets
are for nominal devices, so they are the systematic part only. The single-corner runs at commit
7480f95 took 78 s (tt), 82 s (slow_cold) and 101 s (fast_hot) of one core, including the
extraction of the core.

4. Gain-error record
--------------------

``make model-sweep`` runs the model bench at tt, slow_cold and fast_hot, one after another, and
then runs the model with each corner's parameters from 0 to 50 mV in 1 mV steps
(scripts/model_sweep.py). It writes the settled output and the gain error against 10 V/V to
signoff/records/model_gain_error.csv, 51 rows a corner, whose header names the run. The target is
not part of CI.

The table below gives a few points of the record made at commit b7d936d.

=====================  ===========  ===========  ===========
Input                  tt           slow_cold    fast_hot
=====================  ===========  ===========  ===========
1 mV                   -0.057 %     -0.038 %     -0.134 %
25 mV                  -0.084 %     -0.054 %     -0.171 %
50 mV                  -0.085 %     -0.055 %     -0.172 %
=====================  ===========  ===========  ===========

The error at full scale is the finite loop gain alone. At small inputs the chopped offset residue
adds to the output. The curve has no nonlinearity, because the model's open-loop gain is taken at
one output level.

5. Planted fault
----------------

The fault tests/faults/stage2_miller_width.patch types the width of both Miller capacitors of
stage2 as 15.5 um instead of 51.5 um, which leaves about 1.2 pF of the 4.0 pF. It is caught by the
pm_diff row of the stability bench. The table below gives the figures of ``signoff sim`` on a
patched copy.

=====================  ===========  ===========  ===========  ===========
Figure                 tt           slow_cold    fast_hot     Limit
=====================  ===========  ===========  ===========  ===========
pm_diff_deg            45.69        39.61        48.17        at least 55
fu_diff (Hz)           4.87e5       5.64e5       4.28e5
=====================  ===========  ===========  ===========  ===========

The model bench on the same copy at tt printed crossover_khz = 487.35 (179.75 without the fault) and
pm_deg = 45.69 (87.03), while error_pct stayed at 0.053, since the settled output does not depend
on the compensation.
