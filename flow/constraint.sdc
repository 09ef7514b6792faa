# ==============================================================================
# constraint.sdc  controller clock, ports and derates
# ==============================================================================
# Units are the Liberty's: ns and pF.

current_design controller

# ------------------------------------------------------------------------------
# Chop clock
# ------------------------------------------------------------------------------
set clk_period 50000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------
# The benches drive CLK with 10 ns edges, which lie beyond the Liberty's slew
# tables. The pins are timed from a buffer, and the whole-circuit benches
# simulate the slow edges on the routed netlist.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# chop_en and step_on drive a few switch gates in the amplifier. READ_OFF and
# READ_ON leave the IP for the tester.
set_load 0.02 [get_ports {chop_en step_on}]
set_load 2.0  [get_ports {read_off read_on}]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------
# TEST is asynchronous to CLK and enters the two-flop synchroniser, so it has
# no setup or hold relation to the clock. Its path to the first flop keeps a
# bound of 5 ns, far below the one-period resolution time, and no hold check.
set_input_delay 0 -clock clk [get_ports test]
set_max_delay 5 -ignore_clock_latency -from [get_ports test]
set_false_path -hold -from [get_ports test]

# RST_N clears every register at once and is released at any time. At release
# each register's D equals its reset value except count, which RUN never reads,
# and the first synchroniser flop, whose D is the asynchronous TEST anyway. So
# recovery needs only a bound and removal no check.
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay 5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# chop_en and step_on leave on the falling edge and must settle before CLK
# rises again. The -min check against the falling edge keeps them from moving
# before CLK has fallen at the pin.
set_output_delay -max 1000 -clock clk [get_ports {chop_en step_on}]
set_output_delay -min 0 -clock clk -clock_fall -add_delay [get_ports {chop_en step_on}]

# READ_OFF and READ_ON are sampled by the tester well inside each window.
set_output_delay -max 1000 -clock clk [get_ports {read_off read_on}]
set_output_delay -min 0    -clock clk [get_ports {read_off read_on}]
