# ------------------------------------------------------------------------------
# final_timing.tcl   routed SAR logic at one Liberty corner
# ------------------------------------------------------------------------------

foreach name {TIMING_CORNER TIMING_LIBERTY TIMING_RESULTS TIMING_SDC TIMING_REPORTS} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "final_timing.tcl: $name is not set"
    }
}
set corner  $::env(TIMING_CORNER)
set results $::env(TIMING_RESULTS)
set reports $::env(TIMING_REPORTS)

# ==============================================================================
# Design
# ==============================================================================

foreach liberty $::env(TIMING_LIBERTY) {
    read_liberty $liberty
}
read_db   $results/6_final.odb
read_sdc  $::env(TIMING_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# 5% derate, late and early
set_timing_derate -late  1.05
set_timing_derate -early 0.95

puts "timing corner $corner"
report_parasitic_annotation -report_unannotated
puts "check_setup [check_setup -verbose]"

# ==============================================================================
# Slack
# ==============================================================================

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/timing_${corner}_setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 > $reports/timing_${corner}_hold.rpt

# ==============================================================================
# Antennas and size
# ==============================================================================

check_antennas -report_file $reports/antennas_${corner}.rpt

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {![[$inst getMaster] isFiller]} {
        incr cells
    }
}
set core [$block getCoreArea]
set microns [$block getDbUnitsPerMicron]
puts "cells $cells"
puts [format "core_area_um2 %.2f" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
