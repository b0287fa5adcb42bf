# Timing of the routed logic with the flow's own extraction (6_final.spef), both library
# corners in one session as in the flow, and the project's sdc read after the tree.

set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set ::clock_tree_built 1
source $::env(PALTICK_SDC)
set sta_recovery_removal_checks_enabled 1

report_units

foreach corner {slow fast} {
    puts "section setup $corner"
    report_checks -path_delay max -scenes $corner -format end -digits 2
    puts "section hold $corner"
    report_checks -path_delay min -scenes $corner -format end -digits 2
}

puts "section design"
report_design_area
report_cell_usage
