# Power of the routed logic with the flow's extraction at one library. Without a VCD the data
# inputs toggle 0.1 times a reference cycle and q1 runs at its constrained 1.25 GHz throughout.

set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
foreach lib $::env(POWER_LIB_FILES) { read_liberty $lib }
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(PALTICK_SDC)

if {$::env(POWER_VCD) eq ""} {
    set_power_activity -input -activity 0.1 -clock [get_clocks ref_clk]
} else {
    # q1 runs only while the counter counts. read_vcd takes a clock's activity from its sdc
    # period and not from the dump, so q1 is read as a plain input.
    delete_clock [get_clocks q1]
    puts "section annotation"
    read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
    report_activity_annotation
}

report_units
puts "section power"
report_power -digits 6
