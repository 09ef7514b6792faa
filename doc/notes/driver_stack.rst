.. ==============================================================================
.. driver_stack.rst  stacked short-channel stage2 drivers
.. ==============================================================================

Stacked short-channel stage2 drivers
====================================

Drivers built as four stacked devices of 35 fingers of 0.45/0.35 um (22 um2), with a replica of
four stacked devices of 5 fingers, keep the short channel's threshold and the stage2 gate level.
Their stage2 term is 5.9 uV at 3 sigma at fast_hot and their open-loop gain at 0.5 V output is
2.4 dB higher than with the single short drivers. Their top device still missed the margin row,
with -16.5 mV at fast_hot and 7.2 mV at tt.

Cause
-----

In weak inversion the lower devices of a stack of four hold at least kT/q times ln 4 between
them (43 mV at 85 C), and 55 mV at fast_hot and 0.5 V output. The top device is left 117 mV against its own vdss of 134 mV.
The margins bench reads the top device for every stack.

Fix
---

The stack was not taken. The drivers are single long devices, as given in the note Long stage2
drivers at ff and 85 C.

The figures come from ngspice runs of the margins and dcgain decks on copies of the schematic
netlists with the stack in place of M1, M2 and MRN. The stage2 term was read as in the stage2
term bench, with 1 mV on each device of one stack in turn and the four shifts added in quadrature.
