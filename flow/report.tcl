read_db $::env(RESULTS_DIR)/6_final.odb

# Routing check first, because after extract_parasitics the same check reports hundreds of false shorts
set drc_report $::env(REPORTS_DIR)/final_drc.rpt
drt::check_drc -output_file $drc_report
set markers [llength [regexp -all -inline -line {^\s*violation type} [read [open $drc_report]]]]

define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $::env(ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]
extract_parasitics -ext_model_file $::env(RCX_RULES)

# SLACK
set setup {}
set hold {}
foreach corner {slow fast} {
    foreach kind {max min} {
        set path [lindex [find_timing_paths -path_delay $kind -corner $corner -group_path_count 1 -sort_by_slack] 0]
        set slack [get_property $path slack]
        puts "$corner $kind slack $slack ns"
        if {$kind eq "max"} { lappend setup $slack } else { lappend hold $slack }
    }
}

# VIOLATIONS
set antennas [check_antennas]
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
puts "routing markers $markers, antenna nets $antennas, slew and load $electrical"

puts "setup_slack_ns = [format %.3f [tcl::mathfunc::min {*}$setup]]"
puts "hold_slack_ns = [format %.3f [tcl::mathfunc::min {*}$hold]]"
puts "violations = [expr {$markers + $antennas + $electrical}]"
