.. ==============================================================================
.. test_mode.rst  production test mode of the controller
.. ==============================================================================

Test mode
=========

1. Sequence
-----------

In normal operation the first stage is chopped at the CLK rate (20 kHz, one clock is 50 us). A
production test is requested by holding TEST high. The controller then stops chopping, reads the
outputs once without and once with the on-chip step, and returns to normal operation when TEST is
released. The step adds 200 mV to OUTN minus OUTP (it reads as a negative input of 20 mV), so the
difference between the two readings is the step alone, free of the unchopped offset that both
readings share.

The states of the sequence are given in the table below. chop_en and step_on are internal; READ_OFF
and READ_ON are output pins.

========  =======  =======  ========  =======================  ================
State     chop_en  step_on  Flag      Length                   At 20 kHz
========  =======  =======  ========  =======================  ================
RUN       1        0        none      until TEST is seen high
HOLD      0        0        none      2 clocks                 100 us
READ_OFF  0        0        READ_OFF  2 clocks                 100 us
STEP      0        1        none      2 clocks                 100 us
READ_ON   0        1        READ_ON   until TEST is seen low
========  =======  =======  ========  =======================  ================

The state advances on rising edges of CLK, and READ_OFF and READ_ON change on those edges. chop_en
and step_on are launched on the following falling edge, half a clock later, so that they change
only while CLK is low and the chopper phases they gate never glitch. A release of TEST returns every
state to RUN, and READ_OFF is never high together with READ_ON.

2. Timing
---------

TEST is asynchronous and passes a synchroniser of two flops on CLK. It is seen by the sequence two
rising edges after the first rising edge that samples it. The times in the table below are counted
from that first sampling edge (E) for the start of a test, and from the first rising edge that
samples TEST low (F) for its end. TEST itself may arrive up to one clock before E or F.

==========================  ===============  ==================
Event                       Clocks           Time at 20 kHz
==========================  ===============  ==================
chop_en falls (HOLD)        E + 2.5          E + 125 us
READ_OFF rises              E + 4            E + 200 us
READ_OFF falls              E + 6            E + 300 us
step_on rises (STEP)        E + 6.5          E + 325 us
READ_ON rises               E + 8            E + 400 us
READ_ON falls               F + 2            F + 100 us
chop_en rises, step_on off  F + 2.5          F + 125 us
==========================  ===============  ==================

READ_ON therefore lasts F minus E minus 6 clocks. It appears only if TEST is still sampled high at
E + 6, and for READ_ON to last N clocks the tester releases TEST so that F falls at E + 6 + N.

3. Readings
-----------

The tester averages OUTN minus OUTP over the READ_OFF window and over the READ_ON window, and takes
the difference. The READ_OFF window opens 1.5 clocks (75 us) after chopping stops, and the READ_ON
window 1.5 clocks after the step is applied. The differential loop settles in about 1 us, so both
windows open settled. Neither window is chopped, so neither carries the chop ripple. The difference is 200 mV within 2 %, with the inputs shorted and with 50 mV
across them.

4. Release and reset
--------------------

A release of TEST in any state returns the controller to RUN two rising edges after F. The flag
then falls at once, and chop_en rises (with step_on falling) on the next falling edge. Because the
release passes the same synchroniser, the sequence goes on for those two edges and can still enter
its next state. A release sampled in the first clock of STEP, for example, is followed by one clock
of READ_ON. A flag is raised only in its own state, so a reading taken under it is valid, but the
tester should take its readings while it holds TEST high. A release sampled while the state is
still RUN lets the sequence enter HOLD for as many clocks as TEST was sampled high (one or two), and
it then returns to RUN without a flag.

RST_N is active low and asynchronous. While it is low the controller is in RUN with chop_en high,
step_on low and both flags low, whatever the state of CLK, and the synchroniser is cleared. After
the release, normal operation resumes at once. A TEST held high through the release starts a whole
sequence, with E at the first rising edge after the release. Every output is at 0 or 1 at every
clock from the assertion of reset onward, also when TEST is unknown until the release.

5. Short TEST pulses
--------------------

A TEST pulse shorter than a clock is handled as follows:

- A pulse that lies between two rising edges of CLK is never sampled and is ignored. chop_en,
  step_on and both flags stay as they are in RUN.
- A pulse across one rising edge is a TEST of one clock. The sequence enters HOLD for exactly one
  clock (chop_en low from E + 2.5 to E + 3.5 clocks, 50 us) and returns to RUN, with step_on low and
  no flag raised.

In neither case does a flag rise or the step turn on, so a short pulse cannot produce a reading.
The one clock of HOLD leaves the first stage unchopped for 50 us, during which the output carries
the unchopped offset.

6. Verification
---------------

The sequence above is checked by a self-checking testbench (verif/logic_tb.sv) around the
real-number model of the amplifier, and the outputs after reset by a reset test
(verif/reset_tb.sv). Each runs twice, on the RTL controller and on the controller synthesised to
the PDK's standard cells by Yosys, all in Icarus Verilog 13 as the logic bench of the sign-off
configuration.
The testbench compares the outputs with a reference of the state table a quarter clock before every
rising edge, checks that chop_en and step_on move only while CLK is low and that the flags never
overlap, and times every edge of each sequence against the table in section 2.

The results of `signoff sim signoff/pewtersense.toml logic --corner tt` at commit f4ed07f, with the
model's default parameters (its tt figures), are given in the table below. The testbench gave the
same counts on the RTL and on the standard cells, so each row holds for both. The counts include the
checks of the output monitors that ran during each part.

===================================================  ======  ========
Part of the testbench                                Checks  Failed
===================================================  ======  ========
Whole sequences at 0 and 50 mV input                 85      0
TEST released in each state, first and second clock  251     0
Reset in each state, then a whole sequence           253     0
Short TEST pulses                                    25      0
Total, each controller                               614     0
===================================================  ======  ========

The reset test ran four times, as given in the next table.

===============  ====================================  ======  ===============
Controller       TEST                                  Clocks  Unknown outputs
===============  ====================================  ======  ===============
RTL              driven low from the reset             24      0
RTL              unknown until after the release       24      0
Standard cells   driven low from the reset             24      0
Standard cells   unknown until after the release       24      0
===============  ====================================  ======  ===============

The step difference from the model was 199.73 mV in every sequence (0, 25 and 50 mV input), within
2 % of 200 mV. The reset test counts an output once for each clock at which it is neither 0 nor 1,
from the first clock after RST_N falls, over 24 clocks that include a whole test sequence. Its four
counts add up to logic.unknown_outputs (0), and the failed checks of the two testbench runs to
logic.failures (0).
