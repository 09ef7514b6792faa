.. ==============================================================================
.. core_bench_balance.rst  core gain bench railed by the held loop
.. ==============================================================================

Core gain bench railed by the held loop
=======================================

Once the loop was drawn, the core configuration read core_gain at 48.2 dB at fast_hot, below
its 52 dB, on the drawn core and on the schematic alike.

Cause
-----

The core bench is open-loop with both inputs at 36 mV. With chop_en low the integrator node VI
has no DC path, and with chopping held in phase B the OTA output defines it, but gate and
junction leakage into VI leave it 7 to 11 mV above MD. Through Gm4 that is 0.3 to 0.45 mV at
the input, which rails stage2 and pulls the first stage off its operating point.

Fix
---

The bench holds the choppers in phase B with chop_en high and closes a DC servo from G2P-G2N
back to the inputs, with its corner far below the 1 Hz reading. It prints the input trim the
servo applies. In the CI run of commit 178c51a that is 358 uV at tt, 101 uV at slow_cold and
907 uV at fast_hot, and core_gain reads 60.2, 63.2 and 56.7 dB. In normal operation the loop itself
removes this offset.
