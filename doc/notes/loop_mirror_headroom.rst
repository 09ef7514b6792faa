.. ==============================================================================
.. loop_mirror_headroom.rst  no room for a cascoded NMOS mirror at ff and 85 C
.. ==============================================================================

No room for a cascoded NMOS mirror at ff and 85 C
=================================================

The second cut of the loop cascoded the OTA mirror, with the cascode gate VCN from a diode
stacked on the VR diode. The margins configuration then found the mirror at -111 mV and the
VCN diode at -94 mV at fast_hot, and the cascodes below 20 mV at tt and slow_cold.

Cause
-----

At ff and 85 C an sg13_lv NMOS at 15 nA is close to depletion: a diode of 8 um by 0.5 um
conducts it at 7 mV, and one of 1 um by 32 um at 129 mV, while the model's saturation voltage
stays near 130 mV (four thermal voltages). A mirror diode below 0.2 V cannot hold a cascode and
a mirror device in saturation at once.

Fix
---

The mirror is uncascoded and long, at a density that gives its diode 199 mV against a
saturation voltage of 172 mV at fast_hot. VR, the sense reset level and the OTA's input common
mode, comes from a replica of that diode at twice its width, so the OTA pair keeps its
source-drain headroom at every corner. Every loop device now has 20 mV or more of margin at the
four corners of the margins configuration.
