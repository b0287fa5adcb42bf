source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref_clk -period 4000 [get_ports ref_clk]

# q1 is the dco clock over four, and the fastest dco of any corner is 4.839 GHz (826 ps at q1).
# 800 ps is taken because five periods fill one reference period, so the two clocks share a period.
create_clock -name q1 -period 800 [get_ports q1]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drivers and loads
set port_driver [get_name [lindex [get_lib_cells */BUFx2_ASAP7_75t_*] 0]]
set_driving_cell -lib_cell $port_driver -pin Y [all_inputs]
set_load 2 [all_outputs]

# analog inputs: the largest charge a pin draws on one edge, over vdd, at any corner, rounded up
# (bench/pins, the fast corner sets every value)
set_load 3.2 [get_ports en]
set_load 0.2 [get_ports ben]
set_load 0.5 [get_ports oe]
set_load 0.2 [get_ports qen]
set_load 0.2 [get_ports {p[*]}]
set_load 1.0 [get_ports {c[*]}]
set_load 0.3 [get_ports {m[*]}]
set_load 0.2 [get_ports {f[*]}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports against the mean clock arrival at the registers
set ref_outside [at_mean_arrival ref_clk]

# tdc code, valid 1 ns after the rising reference edge and sampled on the falling one
set_input_delay {*}$ref_outside -max 1000 [get_ports {t[*] lead}]
set_input_delay {*}$ref_outside -min 0 [get_ports {t[*] lead}]

# register port, from soc logic in the reference domain
set_input_delay {*}$ref_outside -max 1600 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay {*}$ref_outside -min 50 [get_ports {reg_we reg_addr[*] reg_wdata[*]}]
set_output_delay {*}$ref_outside -max 1600 [get_ports {reg_rdata[*] locked}]
set_output_delay {*}$ref_outside -min 0 [get_ports {reg_rdata[*] locked}]

# network lines, divider ratio and enables go to analog blocks and must settle early in the cycle
set analog_outputs [get_ports {c[*] m[*] f[*] p[*] ben en oe qen}]
set_output_delay {*}$ref_outside -max 1000 $analog_outputs
set_output_delay {*}$ref_outside -min 0 $analog_outputs

# q0 is the divider's first stage, which moves with q1
set_input_delay -clock q1 -max 100 [get_ports q0]
set_input_delay -clock q1 -min 0 [get_ports q0]

# The count and the divider phase are read only after qen has been low for two reference
# cycles, so they are static when read. The crossing keeps a bound of half a reference period.
set_max_delay 2000 -ignore_clock_latency -from [get_clocks q1] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks q1] -to [get_clocks ref_clk]

# rst_n asserts at once and is released through the two-stage synchroniser; the bound keeps
# the asynchronous clears within half a reference period
set_input_delay {*}$ref_outside 0 [get_ports rst_n]
set_max_delay 2000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
