# Logic flow

`paltick_logic` and every module below it (the sources of `rtl/logic.f`, without the cosimulation wrapper) are synthesised, placed and routed by the stock OpenROAD-flow-scripts on ASAP7. `make flow` runs `bench/flow/flow.py`, which starts the flow's Makefile with `DESIGN_CONFIG=flow/config.mk` and `WORK_HOME=build/flow`, times the block after clock tree synthesis and after routing, takes its power and prints its figures. The same script is the `flow` bench of signoff. Every run starts from an empty `build/flow`, so the figures always belong to the sources in the tree.

| File | Contents |
|---|---|
| `flow/config.mk` | design, sources, threshold voltages, floorplan, corners and repair settings |
| `flow/constraint.sdc` | clocks, port delays, exceptions and derates (ps and fF) |
| `flow/post_cts.tcl` | timing repair once the clock tree is built |
| `flow/sta.tcl` | setup and hold at both library corners after the tree or after routing, cell usage and cells by threshold voltage |
| `flow/power.tcl` | power at one library, vectorless or from a VCD |
| `bench/flow/plot_layout.py` | draws `doc/plots/logic_layout.png` from the routed GDS |

## Synthesis

Yosys reads the SystemVerilog with its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`) and maps to the slow library (`CORNER = WC`), because the platform's default corner is the fast one. The platform's full-adder mapping is turned off (`ADDER_MAP_FILE` empty) so that ABC maps the arithmetic itself. The TDC code is sampled on the falling reference edge, and the ones count, both multiplies of the PI filter, the clamps, the modulator and the calibration kick must settle before the next rising edge, where the fine lines load. With ripple full adders that path misses the slow corner by about 0.6 ns even in super-low-Vt cells.

## Threshold voltages

The block is built from three libraries: regular-Vt (the platform's primary library, which sets the tap, tie, filler and hold-buffer cells), low-Vt and super-low-Vt (`ASAP7_USE_VT = RVT LVT SLVT`). Synthesis maps to all three, and every timing repair may swap a cell to a lower threshold where setup needs it (the resizer's Vt swap, on by default). The half-cycle path from the falling-edge TDC sample therefore gets fast cells, and the rest of the logic mostly regular-Vt cells, which leak far less.

| Library | Slow (SS) | Typical (TT) | Fast (FF) |
|---|---|---|---|
| Voltage | 0.63 V | 0.70 V | 0.77 V |
| Temperature | 100 °C | 25 °C | 0 °C |

The platform has no library at 125 °C, so the slow leakage is given at the SS library's 100 °C.

## Floorplan and routing

| Setting | Value |
|---|---|
| Core utilisation | 40 % |
| Aspect ratio | 1 |
| Core margin | 2 µm |
| Placement density | 0.60 |
| Routing layers | M2 to M7, clocks from M4 (platform) |
| Power grid | platform default (M1, M2, M5, M6) |

## Clocks and constraints

| Clock | Port | Period | Reason |
|---|---|---|---|
| ref_clk | ref_clk | 4000 ps | 250 MHz reference |
| q1 | q1 | 800 ps | q1 is the DCO clock over four. The fastest DCO of any corner is 4.839 GHz (bands bench, ff_0p735v_m40c), which gives 826 ps. 800 ps is taken so that five q1 periods fill one reference period and the two clocks share a period. |

Clock uncertainty is 50 ps for setup and 20 ps for hold on both clocks, and a derate of 0.95 early and 1.05 late applies to every cell and net. Every input is driven by a BUFx2 and every output carries 2 fF.

Port delays count from the mean clock arrival at the registers (`at_mean_arrival` of signoff's `sdc.tcl`). Before the tree is built that is the clock itself, so the flow reads the SDC again after clock tree synthesis (`SKIP_CTS_REPAIR_TIMING = 1` and `flow/post_cts.tcl`) and only then repairs setup and hold.

| Ports | Clock | Max | Min | Reason |
|---|---|---|---|---|
| t, lead | ref_clk | 1000 ps | 0 | The TDC code is valid well within half a period of the rising edge and is sampled on the falling edge. It may change as soon as the next rising edge starts a measurement. |
| reg_we, reg_addr, reg_wdata | ref_clk | 1600 ps | 50 ps | SoC logic in the reference domain, with 40 % of the period for its own paths and wiring |
| reg_rdata, locked | ref_clk | 1600 ps | 0 | the same SoC logic |
| c, m, f, p, ben, en, oe, qen | ref_clk | 1000 ps | 0 | The network lines, the divider ratio and the enables go to analog blocks and must settle early in the cycle. |
| q0 | q1 | 100 ps | 0 | first stage of the divider's counter, moving with q1 |
| rst_n | ref_clk | 0 | 0 | asynchronous, bounded below |

Two exceptions are declared, each with a bound.

- q1 to ref_clk: `set_max_delay 2000 -ignore_clock_latency` and no hold check. The count and the divider phase are read only after qen has been low for two reference cycles, so they are static when read.
- From rst_n: `set_max_delay 2000 -ignore_clock_latency` and no hold check. rst_n clears the reset synchroniser, the output enable and the q1 counter at once, and is released through the two-stage synchroniser.

## Timing repair

The flow repairs against two library corners at once: `CORNERS = slow fast`, with the platform's SS and FF libraries. Hold is repaired to a margin of 20 ps and setup to 100 ps. The setup margin leaves room for the step from the global router's parasitic estimate to the extraction of the finished routing.

## Stop after the clock tree

The bench first runs the flow up to clock tree synthesis (`make cts`, which includes the repair of `flow/post_cts.tcl`) and times `4_cts.odb` with `flow/sta.tcl`, with the wires estimated from the placement with the platform's layer values (`setRC.tcl`, `estimate_parasitics -placement`). When the worst setup slack of the two corners is negative there, the bench stops. It prints that slack as `setup_slack_ns`, with the line `setup slack from stage cts`, the cells, the area and the run's cost, and exits with status 0 so that the setup row judges the slack. Routing, hold, violations and power are then not printed, so their rows fail as well. A design whose slack after the tree is zero or more is routed as before, and its figures are those of the routed block (`setup slack from stage route`).

## Power

`flow/power.tcl` reads the routed block with the TT libraries and the flow's extraction and runs `report_power` three times, each in its own session.

| Figure | Activity |
|---|---|
| power_vectorless_mw | Data inputs toggle 0.1 times a reference cycle and q1 runs at 1.25 GHz throughout. OpenSTA propagates the activity through the logic, so every TDC line and everything behind it toggles as if the loop never settled. |
| power_vcd_cold_mw | switching of a cold start, from the CTRL write to the rise of locked |
| power_vcd_mw | switching of 1,000 reference cycles in lock, starting 64 cycles after oe rose |

The switching comes from the bench's own simulation. Before the flow starts, the script runs the logic bench's testbench (`tb/logic/logic_tb.sv` with the sources of `rtl/logic.f`, in Icarus) with `+case=power` at tt and N = 12, once for each window, and the testbench dumps `paltick_logic` over that window alone (`+window=cold` or `+window=locked`, `+vcd=FILE`). The window is a checked case of the logic bench: the run must lock within 10 µs, raise oe within 2 µs and hold lock over the 1,000 cycles, or the bench fails.

`read_vcd` annotates pins and not nets, and the flattened netlist keeps the RTL hierarchy only in the names of its registers (`filter.integral[3]$_DFFE_PN0P_`). The script therefore writes a second VCD in the netlist's names, with the ports of the block and the output pin of every flop whose name leads back to a signal in the dump (QN inverted), and time counted from the start of the dump. Registers that synthesis re-encoded (the sequencer's one-hot states) are left to propagation, and their count is printed. Every other net takes the activity that OpenSTA propagates from the annotated pins, without glitches. q1 is read as a plain input in these sessions, because OpenSTA takes a clock's activity from its SDC period and q1 runs only while the counter counts.

The leakage is the Leakage column of the vectorless report at the TT library (25 °C) and at the SS library (100 °C).

## Figures

| Figure | Source |
|---|---|
| setup_slack_ns | least setup slack over every path group at both corners, in ns, after routing or, when negative there, after the tree |
| cts_setup_slack_ns | the same after the tree, for a routed block |
| hold_slack_ns | least hold slack of the routed block, likewise |
| setup_slack_slow_ns and the like | the same at one corner |
| violations | the detailed router's last violation count in `5_2_route.log`, which must agree with `5_route_drc.rpt` where that exists |
| power_vectorless_mw, power_vcd_cold_mw, power_vcd_mw | total power at the TT library (above), in mW |
| window_cold_ns, window_locked_ns | the length of each window |
| vcd_pins_cold, unannotated_pins_cold and the like | pins annotated from the VCD (`read_vcd` and `report_activity_annotation`, which must agree) and pins left to propagation |
| vcd_registers_cold, unmapped_registers_cold and the like | registers of the netlist found in the dump and not found |
| leakage_typical_uw, leakage_slow_uw | leakage at the TT and SS libraries, in µW |
| cells, area_um2 | standard cells without fillers and taps, and their area |
| cells_rvt, cells_lvt, cells_slvt | the same cells by threshold voltage (the suffix of the master's name) |
| flow_wall_min, flow_cpu_min | the run's wall time and the CPU time of all its child processes, in minutes |

The script also prints the registers of each instance below the top, counted from the flop names. Synthesis is flat, so its report gives no cell count by module.

The bench fails when the flow fails, when a report or a section of it is missing, when a line in a timing or threshold section cannot be read, when the cells by threshold do not add up to the cell usage, when a power window fails a check or writes no VCD, and when a VCD annotates no pin.

## Runs

Every run below is `python3 bench/flow/flow.py --cores 2`, in the tree or in a copy of it, on 2026-12-22 on the design machine while six other jobs shared its 8 cores (load 7 to 10). The logic is that of commit b7b79eb. The CPU time is that of all the run's child processes.

| Run | Wall | CPU | Stage | setup_slack_ns | hold_slack_ns | violations | cells (RVT, LVT, SLVT) | area_um2 |
|---|---|---|---|---|---|---|---|---|
| this configuration, 05:25 to 05:45 UTC | 19.9 min | 26.5 min | route | 0.1383 | 0.0203 | 0 | 9211 (6854, 763, 1594) | 1192.0 |
| the planted fault `flow_adder_map` on this configuration, 05:19 to 05:24 UTC | 4.6 min | 5.0 min | cts | −0.6854 | | | 7846 (5915, 469, 1462) | 970.0 |
| every cell super-low-Vt (`ASAP7_USE_VT = SLVT`), before the stop at the tree, 04:40 to 04:52 UTC | 11.2 min | 20.2 min | route | 0.1519 | 0.0176 | 0 | 8971 (0, 0, 8971) | 1158.0 |
| the planted fault with every cell super-low-Vt, 04:57 to 05:00 UTC | 2.8 min | 3.2 min | cts | −0.5850 | | | 8186 (0, 0, 8186) | 995.0 |
| every cell low-Vt (`ASAP7_USE_VT = LVT`), 05:46 to 05:56 UTC | 9.8 min | 11.1 min | cts | −0.0833 | | | 9571 (0, 9571, 0) | 1210.0 |

The routed runs printed:

| Figure | This configuration | Every cell super-low-Vt |
|---|---|---|
| cts_setup_slack_ns | 0.1002 | 0.1001 |
| setup_slack_slow_ns, setup_slack_fast_ns | 0.1383, 0.4957 | 0.1519, 0.5622 |
| hold_slack_slow_ns, hold_slack_fast_ns | 0.0615, 0.0203 | 0.0464, 0.0176 |
| power_vectorless_mw | 6.553 | 6.459 |
| power_vcd_cold_mw (6,828 ns) | 1.560 | 1.807 |
| power_vcd_mw (4,000 ns in lock) | 1.919 | 2.268 |
| leakage_typical_uw | 20.5 | 132.5 |
| leakage_slow_uw | 136.9 | 818.5 |
| vcd_pins, unannotated_pins | 833, 31,920 | 833, 30,652 |
| vcd_registers, unmapped_registers | 694, 17 | 694, 17 |

With every cell low-Vt the repair after the tree left the fine line f[60] 83 ps short at the slow library, so the flow stopped there, after 7.6 minutes in the tree and its repair. The three libraries together meet setup with 138 ps and leak a sixth of the super-low-Vt block.

The super-low-Vt power figures were measured afterwards on that run's routed block with `--measure-only`. In both windows 833 pins were annotated: the 139 port bits and 694 of the 711 registers, whose output pins carry the dump's switching. The 17 registers left to propagation are state bits that synthesis re-encoded, 12 of calibration, 2 of meter and 3 of search (listed in `paltick_unmapped_cold.txt` of the reports).

The registers by instance were calibration 288, sequencer 57, registers 55, search 54, meter 45, detector 40, filter 60, q1_counter 11, modulator 4 and 97 at the top.

The stage times of this configuration's run were 36 s for synthesis, 98 s for the floorplan and placement, 82 s for the tree and its repair, 174 s for global routing and its repair and 696 s for detailed routing. The detailed router takes most of the run, so a design that fails at the tree costs a quarter of a routed run. The wall times above were taken at a load of 7 to 10 and are longer than on a quiet machine: the same flow with every cell super-low-Vt took 8 minutes on four threads in the CI run of ac90679.

The worst setup path of this configuration ends at the fine line register f[1] at the slow library (138 ps), with 222 ps left in the q1 counter and 1000 ps on the bounded crossing into the meter.
