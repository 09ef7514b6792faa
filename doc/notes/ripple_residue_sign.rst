.. ==============================================================================
.. ripple_residue_sign.rst  one-sided ripple residue at fast_hot
.. ==============================================================================

One-sided ripple residue at fast_hot
====================================

With the ripple printed signed (phase A mean less phase B mean), the offset bench gave the figures
below over its 30 samples (``signoff sim signoff/pewtersense.toml offset --corner CORNER``, 52 %
duty, reading 300 to 400 us). The ripple row holds -1 to 1 mV at 3 sigma about the mean.

.. list-table::
   :header-rows: 1

   * - Corner
     - ripple_mv, mean
     - ripple_mv, sigma
     - mean less and plus 3 sigma
     - vos_uv, 3 sigma
   * - tt
     - -0.174 mV
     - 0.174 mV
     - -0.695 to 0.346 mV
     - -72.1 to 71.8 uV
   * - fast_hot
     - -0.479 mV
     - 0.221 mV
     - -1.141 to 0.183 mV
     - -76.8 to 79.4 uV

The row passes at tt and misses at fast_hot, where all 30 samples are negative.

Cause
-----

The loop has no gain ahead of its demodulator and a single-ended integrator, so the OTA's standing
current at zero input and its finite output conductance settle the loop with a residue of one sign,
which is largest at ff and 85 C. The magnitude that the bench printed before hid the sign and read
about 2.6 sigma of the spread.

Fix
---

A sense stage with gain ahead of the demodulator, or a fully differential OTA and integrator
(pewtersense architecture, section 9), so that the residue is 0.1 mV or less at the output at every
corner. The row ripple_fast_hot stands on the pending list until the redesigned loop is in the
drawn core.
