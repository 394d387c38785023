# ==================================================================================================
# report.tcl: routed controller, slack by corner, power and area
# ==================================================================================================
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]
set reports $::env(REPORTS_DIR)

# ---- slack --------------------------------------------------------------------------------------
# setup at the slow Liberty, hold at the fast one, then the other two
report_checks -path_delay max -scenes slow -format slack_only -digits 4 > $reports/7_setup_slow.rpt
report_checks -path_delay min -scenes fast -format slack_only -digits 4 > $reports/7_hold_fast.rpt
report_checks -path_delay max -scenes fast -format slack_only -digits 4 > $reports/7_setup_fast.rpt
report_checks -path_delay min -scenes slow -format slack_only -digits 4 > $reports/7_hold_slow.rpt
report_checks -path_delay max -scenes slow -format full_clock_expanded > $reports/7_setup_slow_path.rpt
report_checks -path_delay min -scenes fast -format full_clock_expanded > $reports/7_hold_fast_path.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/7_electrical.rpt

# ---- power and area -----------------------------------------------------------------------------
report_power -scene fast > $reports/7_power_fast.rpt
report_power -scene slow > $reports/7_power_slow.rpt

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set die   [$block getDieArea]
set cells 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller]} {
        set cells [expr {$cells + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
set out [open $reports/7_area.rpt w]
puts $out [format "die_width_um  %.3f" [expr {double([$die dx]) / $dbu}]]
puts $out [format "die_height_um %.3f" [expr {double([$die dy]) / $dbu}]]
puts $out [format "cell_area_um2 %.2f" $cells]
close $out
puts "report.tcl: done"
