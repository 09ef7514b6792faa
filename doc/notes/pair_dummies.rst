.. ==============================================================================
.. pair_dummies.rst  input pair dummies counted by LVS
.. ==============================================================================

Input pair dummies counted by LVS
=================================

LVS of the drawn core counted 37 PMOS devices against 36 in the schematic, with an extra gate and
body on VDD.

Cause
-----

The dummy unit at each end of the input pair shares its source and drain strips with TAIL but had
its gates on VDD. The sign-off LVS kept such a dummy as a device, so the two dummy units
stayed in as one more device.

Fix
---

The dummy gates are tied to TAIL as well, so each dummy has gate, source and drain on one net and
is dropped, and LVS then matched. The same holds for the VSS dummies at the ends of the sink array.
