.. ==============================================================================
.. margin_reads.rst  device reads by name in the dcgain bench
.. ==============================================================================

Device reads by name in the dcgain bench
========================================

The dcgain bench printed the saturation margins of the fc_stage devices beside the open-loop gain,
read as @n.xdut.xcore.xfc.DEVICE.nsg13_lv_pmos[vds] and [vdss]. Once the core is extracted its
devices are renumbered, the read is an ngspice error, and an ngspice error voids the run, so the
dc_gain row would fail at every corner.

Cause
-----

A bench that must run on the extracted core can only probe nets, never devices by their schematic
names.

Fix
---

The dcgain deck keeps only node and AC figures (vout_dc_mv and aol_db). The margins moved to their
own deck, benches/margins.sp, which is listed only in the records configuration
signoff/records/crossings.toml and runs with ``--schematic`` at the three locked corners. Its
figures are recorded in the corner crossings document, section 3.
