.. ==============================================================================
.. core_bench_static_loop.rst  the differential loop in a static-chopper bench
.. ==============================================================================

The differential loop in a static-chopper bench
===============================================

With the differential loop in, the core_gain row of signoff/core.toml read 35.9 to 46.1 dB against
its 52 dB, on the extracted core and on the schematic alike, while the same bench gave 63.0 dB at
slow_cold on the landed loop.

Cause
-----

The core bench held CLK high and chop_en high, which leaves the loop's sense in its reset and its
integrator joined to the OTA. The sense amplifier in reset is a diode of about 0.5 MOhm behind the
1 pF sense capacitor, and the OTA with its self-cascoded loads has a DC gain in the thousands, so
the path from the outputs through the sense, the OTA, the integrator and Gm4 back into the folding
nodes has a loop gain above one at 1 Hz. Holding VI and MD with sources, or lifting Gm4 off the
folding nodes, brought the gain back to 63 dB. While chopping, the sense is reset once a period
and the demodulator averages this path out.

Fix
---

The core bench freezes the choppers as the test mode does, with chop_en low, in which the loop
holds. core_gain reads 60.7 dB at slow_cold and 56.5 dB at fast_hot. The amplifier's static
benches (dcgain, stability, noise) drive CLK and chop_en low in the same way, so the loop's
integrator holds in them too: dc_gain reads 71.9 to 89.3 dB over the corners (CI run of f684756),
above its 70 dB.
