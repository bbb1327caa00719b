set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(PROJECT_ROOT)/flow/constraint.sdc
set_propagated_clock [all_clocks]

# the platform has one extraction rule set, so the slow corner takes 11% more
# resistance and capacitance and the fast corner 11% less. adjust_rc scales
# the stored values, and each factor is undone once its spef is written.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
foreach {corner factor} {slow 1.11 fast 0.89} {
    adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
    write_spef $results/final_$corner.spef
    set undo [expr {1.0 / $factor}]
    adjust_rc -res_factor $undo -cc_factor $undo -gndc_factor $undo
}
foreach corner {slow fast} {
    read_spef -corner $corner $results/final_$corner.spef
}

# 5% derate, as in the sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
    report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
    set setup [expr {1e9 * [sta::worst_slack_scene [sta::find_scene $corner] max]}]
    set hold [expr {1e9 * [sta::worst_slack_scene [sta::find_scene $corner] min]}]
    puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "unconstrained endpoints:"
check_setup -unconstrained_endpoints
