# Power at the platform's typical library, with the flow's extraction. Data inputs toggle
# 0.1 times a reference cycle. q1 runs at its constrained 1.25 GHz throughout, although
# the counter only counts during a measurement window.

set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
foreach lib $::env(TYPICAL_LIB_FILES) { read_liberty $lib }
read_spef $results/6_final.spef

set ::clock_tree_built 1
source $::env(PALTICK_SDC)

set_power_activity -input -activity 0.1 -clock [get_clocks ref_clk]
report_units
puts "section power"
report_power -digits 6
