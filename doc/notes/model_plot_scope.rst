.. ==============================================================================
.. model_plot_scope.rst  feedback figures lost between operating points
.. ==============================================================================

Feedback figures lost between operating points
==============================================

The first run of the model bench's feedback deck (benches/model/fbnet.sp) printed no alpha_vv or
beta_vv, and ngspice wrote only "vector alpha_vv is not available or has zero length". The bench
stopped with "alpha_vv printed 0 times, expected once", as it must, since an unread figure is
never taken as zero.

Cause
-----

Each ``op`` in a control block opens a new plot, and ``let`` creates its vector in the plot that
is current. The deck computed alpha_vv and beta_vv after the second and third operating points and
printed all three figures after the fourth, where the first two were no longer in scope. The
reference point of the first ``op`` is read by its plot name (op1.sum_ref) for the same reason.

Fix
---

Each figure is printed right after the operating point that gives it. The deck then printed
alpha_vv = 0.869578, beta_vv = 0.0869576 and gamma_vv = -0.0434583 at tt.

A deck of the model bench run by hand, outside signoff, also stops with "Unable to find definition
of model ... res_rppd", because the kit's OSDI models are loaded by the .spiceinit in the folder
that signoff names in SPICE_USERINIT_DIR. The bench is therefore run through ``signoff sim``.
