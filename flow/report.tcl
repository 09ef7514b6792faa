# ==============================================================================
# report.tcl  routed controller timed at each corner
# ==============================================================================
# Times the flow's final database and parasitics under the committed SDC at
# one corner (FLOW_CORNER). Each corner gets its own session, so that no
# latency of one corner reaches the other.
set results $::env(FLOW_RESULTS)
set output  $::env(FLOW_OUTPUT)
set corner  $::env(FLOW_CORNER)

set key [string toupper $corner]_LIB_FILES
foreach lib $::env($key) {
    read_liberty $lib
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(CONTROLLER_SDC)

# Parasitics after the SDC: a load set after them is timed wrongly until they
# are read again.
read_spef $results/6_final.spef

set out [open $output/timing_$corner.txt w]
puts $out "$corner setup_slack_ns [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts $out "$corner hold_slack_ns [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
close $out

puts "---- $corner: setup"
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
puts "---- $corner: hold"
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators

if {$corner eq "slow"} {
    # Every routed cell, fill included, for the whole-circuit benches
    write_verilog $output/controller.v

    set block [ord::get_db_block]
    set die [$block getDieArea]
    set scale [expr {double([$block getDbUnitsPerMicron])}]
    set cells 0
    set fill 0
    set cell_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[string match sg13g2_fill_* [$master getName]]} {
            incr fill
            continue
        }
        incr cells
        set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $scale / $scale}]
    }
    set out [open $output/design.txt w]
    puts $out "design cell_count $cells"
    puts $out "design fill_count $fill"
    puts $out "design cell_area_um2 [format %.2f $cell_area]"
    puts $out "design area_um2 [format %.2f [expr {[$die dx] * [$die dy] / $scale / $scale}]]"
    close $out
}
