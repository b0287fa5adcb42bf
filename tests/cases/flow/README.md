# Flow bench cases

Inputs of `tests/test_flow.py`, written for the flow bench's parsers.

| File | Origin |
|---|---|
| `timing_cts.rpt`, `timing_route.rpt` | printed by `flow/sta.tcl` in flow bench runs of 2026-12-22 (`python3 bench/flow/flow.py --cores 2`), after the tree and after routing |
| `timing_normal.rpt`, `timing_negative.rpt`, `timing_other_order.rpt`, `timing_missing.rpt`, `timing_garbled.rpt` | copies in the same form, edited for each case (a negative slack, another order of sections, a section left out, an unreadable line) |
| `power_normal.rpt`, `power_garbled.rpt`, `power_vcd.rpt` | reports in the form that `flow/power.tcl` prints, vectorless and from a VCD, with one garbled copy |
| `route_clean.log`, `route_left.log`, `route_left.rpt` | detailed router logs and report in the form the flow writes, with and without violations left |
| `netlist_registers.v` | a few flops in the form of the flow's synthesised netlist, for the mapping of register names |
| `bench_dump.vcd` | a short dump in the form Icarus writes, for the rewrite into netlist pin names |
