# Timing of the logic at both library corners in one session, as in the flow, with the project's
# sdc read after the tree. After clock tree synthesis the wires are estimated from the placement
# with the platform's layer values, and after routing the flow's own extraction is read.

set results $::env(FLOW_RESULTS)
set stage $::env(FLOW_STAGE)

if {$stage eq "cts"} {
    read_db $results/4_cts.odb
} else {
    read_db $results/6_final.odb
}

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) { read_liberty -corner slow $lib }
foreach lib $::env(FAST_LIB_FILES) { read_liberty -corner fast $lib }

set ::clock_tree_built 1
source $::env(PALTICK_SDC)
set sta_recovery_removal_checks_enabled 1

if {$stage eq "cts"} {
    source $::env(PLATFORM_RC)
    estimate_parasitics -placement
} else {
    read_spef -corner slow $results/6_final.spef
    read_spef -corner fast $results/6_final.spef
}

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

# cells by threshold voltage, from the suffix of the master's name
puts "section threshold"
set counts [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
        continue
    }
    if {![regexp {_ASAP7_75t_([A-Z]+)$} [$master getName] -> vt]} {
        set vt [$master getName]
    }
    dict incr counts $vt
}
dict for {vt count} $counts {
    puts "cells $vt $count"
}
