.. ==============================================================================
.. loop_gate_current.rst  ripple loop residue from gate current at MD
.. ==============================================================================

Ripple loop residue from gate current at MD
===========================================

The single-ended loop settled with a one-sided ripple of 0.44 mV at fast_hot (settle bench on the
drawn core). An operating point of the schematic at fast_hot with VI held at MD by a source showed
69 pA through that source in either phase, with the sense reset.

Cause
-----

The current is gate tunnelling, not junction leakage. The four 0.5 um by 32 um mirror devices
draw 143 pA from MD (16.7 pA for each upper and 54.6 pA for each lower device), and the diode side
of the OTA supplies it, so the output side delivers the same current into VI. A source that holds
VI at MD returns half of it to MD, which is why the operating point reads 69 pA. The on
demodulator switches leak 358 pA each through their gates, but one sits on each side and the
two cancel. In weak inversion the gate current follows the channel charge, about I L squared, so a
0.5 um by 32 um NMOS at 62 nA draws 30.5 pA and a shorter mirror at the same density would trade
it for mismatch.

A mirror at the few nA that the ripple_kick row allows has no headroom at ff and 85 C either: a
0.5 um by 32 um NMOS diode sits at 49 mV at 1.3 nA against a vdss of 129 mV.

Fix
---

The OTA and the integrator are fully differential. Every gate and switch on VI has its twin on MD,
so their currents are common mode, and the loads are current sinks under common-mode feedback,
which holds them at VR instead of at a diode voltage.
