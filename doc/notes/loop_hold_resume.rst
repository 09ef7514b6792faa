.. ==============================================================================
.. loop_hold_resume.rst  ripple after a test-mode hold, landed loop
.. ==============================================================================

Ripple after a test-mode hold on the landed loop
================================================

The hold bench (benches/hold.sp) runs the controller's test sequence on the drawn core with nominal
devices and injects the OTA's 3-sigma output offset current, 1.75 nA, into VO while the phases are
frozen, once into the node and once out of it. On the landed loop it gives the figures below
(``signoff sim signoff/pewtersense.toml hold --corner CORNER``). The ripple before HOLD is that of
the last period before chop_en falls, and the ripple after resume is the larger of the two periods
after chopping starts again.

.. list-table::
   :header-rows: 1

   * - Corner
     - Current
     - Correction in READ_OFF, VI - MD
     - Drift to READ_ON, input
     - Ripple before HOLD
     - Ripple after resume
   * - tt
     - into VO
     - 0.829 mV
     - 0.085 uV
     - -0.154 mV
     - -1.164 mV
   * - tt
     - out of VO
     - 0.400 mV
     - 0.087 uV
     - -0.154 mV
     - 0.525 mV
   * - slow_cold
     - into VO
     - 0.779 mV
     - -0.830 uV
     - -0.029 mV
     - -1.175 mV
   * - slow_cold
     - out of VO
     - 0.106 mV
     - -0.702 uV
     - -0.029 mV
     - 0.854 mV
   * - fast_hot
     - into VO
     - 1.301 mV
     - 3.384 uV
     - -0.469 mV
     - -1.627 mV
   * - fast_hot
     - out of VO
     - 0.958 mV
     - 2.401 uV
     - -0.469 mV
     - -0.369 mV

The ripple after resume misses the 1 mV bound at every corner, while the drift between the two
readings stays inside its 10 uV bound and the step reads 199.5 to 199.6 mV.

Cause
-----

In the hold the hold switch MH is off, the sense inputs are reset and the OTA runs open loop, so VO
is free. The injected current moves VO until the OTA's output conductance carries it, within the
first clocks of HOLD. The held correction follows that move: it differs between the two signs by
0.43 mV at tt, 0.67 mV at slow_cold and 0.34 mV at fast_hot before READ_OFF opens, and hardly moves
after it. The step cancels the correction, but the loop resumes from the moved value and shows it
as ripple until it has settled again.

Fix
---

VO is held at MD through a switch on ENB while chopping is stopped, so that it does not move and the
off switch MH sees almost no voltage across it (pewtersense architecture, section 9). The
row ripple_resume stands on the pending list until the redesigned loop is in the drawn core. The
bench drives chop_en, step_on and the injection from its own sources and reads VI, MD and the
outputs only, so it runs unchanged on the new loop.
