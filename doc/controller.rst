.. ==============================================================================
.. controller.rst  test controller, sequence and routed implementation
.. ==============================================================================

Test controller
===============

1. Function
-----------

The controller sequences the production test. It runs on CLK, the 20 kHz chop clock, and is the
only logic of the IP. TEST passes through a two-flop synchroniser. The state and the READ_OFF and
READ_ON flags change on the rising edge of CLK, while chop_en and step_on are launched on the
falling edge, so that they change only while CLK is low and the chopper phases they gate never
glitch. RST_N, active low, clears every register asynchronously and leaves the controller in RUN.

The sequence starts when the synchronised TEST is seen high. Each state and its outputs are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 16 44

   * - State
     - chop_en
     - step_on
     - Flag
     - Length
   * - RUN
     - 1
     - 0
     - none
     - until TEST is seen high
   * - HOLD
     - 0
     - 0
     - none
     - 2 clocks
   * - READ_OFF
     - 0
     - 0
     - READ_OFF
     - 2 clocks
   * - STEP
     - 0
     - 1
     - none
     - 2 clocks
   * - READ_ON
     - 0
     - 1
     - READ_ON
     - until TEST falls

A fall of TEST in any test state returns the controller to RUN on the next clock after the
synchroniser. chop_en and step_on follow the state half a clock later. The tester reads the
outputs while READ_OFF and then READ_ON is high, and the difference of the two readings cancels
the unchopped offset.

2. Ports
--------

The controller's ports are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 20 kHz chop clock, duty 50 % within 0.5 %
   * - RST_N
     - input
     - Asynchronous reset, active low
   * - TEST
     - input
     - Test request, asynchronous to CLK
   * - CHOP_EN
     - output
     - Chopping enabled, to chop_driver
   * - STEP_ON
     - output
     - Test step applied, to stepgen
   * - READ_OFF, READ_ON
     - output
     - Step-off and step-on readings are valid, to the tester
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V

3. Implementation
-----------------

The controller is synthesised, placed, routed and filled by the kit's stock OpenROAD flow through
flow/run.sh, which runs the flow in an output folder of its own. ``make build`` runs it in
build/flow and converts the routed netlist, fill cells and the clock tree's dummy load included,
into the subcircuit controller that the whole-circuit benches simulate. The fill cells hold no
device and are left out of the subcircuit. The flow bench runs the same script in its run folder.

The flow settings that differ from the platform's are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Setting
     - Value
   * - CORNERS
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), repaired together
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 35 %, 0.60
   * - PDN_TCL
     - the platform's ring and Metal1 rails, without the TopMetal stripes that a 45 um core cannot
       hold
   * - MAKE_TRACKS
     - 0.48 um across and 0.42 um up on Metal1 to Metal5
   * - FASTROUTE_TCL
     - layer adjustment 0.3 on Metal2 to Metal5
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8 sinks, 100 um
   * - SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL
     - 1, with timing repair and detailed placement after the tree, the SDC read again on the
       built tree
   * - FILL_CELLS
     - sg13g2_fill_1 and sg13g2_fill_2, no decap cells
   * - NUM_CORES
     - 2

The SDC (flow/constraint.sdc) sets a 50 us clock with 0.2 ns setup and 0.05 ns hold
uncertainty, and derates every cell and net delay by 0.95 early and 1.05 late. Inputs are driven
by sg13g2_buf_4. chop_en and step_on carry 20 fF, and READ_OFF and READ_ON 2 pF. TEST and RST_N
are asynchronous to CLK, so each path from them to its first register is held to 5 ns by
set_max_delay and has no hold check. For RST_N this is safe at any release time, because at
release every register's D input equals its reset value except count, which RUN never reads.
chop_en and step_on are checked against the falling edge of CLK at the pin, so that they can never
move before CLK has fallen.

4. Results
----------

The routed controller is timed by OpenSTA on the flow's final database and extracted parasitics,
under the committed SDC, in one session for each Liberty corner. The figures below were printed by
``signoff sim signoff/pewtersense.toml flow --corner tt`` on 2026-12-25 at commit 595f43c.

The worst slacks at each corner are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Slack
     - slow (1.08 V, 125 C)
     - fast (1.32 V, -40 C)
   * - Setup
     - 4.241 ns
     - 4.689 ns
   * - Hold
     - 0.247 ns
     - 0.076 ns

The worst setup slack is that of the 5 ns bound on RST_N, at a register's recovery check. Every
path between clock edges has more than 23 us of setup slack. The worst hold path runs from the
first to the second synchroniser flop at the fast corner. chop_en and step_on change 0.24 ns or
more after the falling edge of CLK at the pin at the fast corner, after uncertainty and derate.

The routed block's other figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Figure
     - Value
   * - Detailed-route violations
     - 0
   * - Antenna violations
     - 0
   * - Slew, capacitance and fanout violations
     - 0
   * - Cells, fill excluded
     - 52
   * - Fill cells
     - 293
   * - Cell area
     - 829.2 um2
   * - Block size
     - 79.97 by 79.97 um (6,394 um2)
   * - Supply current at 20 kHz in RUN (tt, 1.2 V, 27 C)
     - 0.016 uA

The 52 cells hold the 9 registers, 30 logic gates and inverters, 7 port and repair buffers, and
the clock tree of 3 buffers and 3 inverters. The supply ring takes 17.5 um on each side of the
45 um core. The supply current is the mean over four chop periods of an ngspice transient of the
routed netlist at the typical corner, with the whole-circuit benches' clock edges and the SDC's
loads. In RUN only the clock tree, the registers and count toggle, so the controller adds less
than 0.1 % to the IP's supply current.

``make controller`` took 63 s on this machine with NUM_CORES = 2, of which the flow took 60 s and
the two timing sessions and the conversion about 3 s. This is the time the flow adds to
``make build``.
