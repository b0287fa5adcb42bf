# Logic flow

`paltick_logic` and every module below it (the sources of `rtl/logic.f`, without the cosimulation wrapper) are synthesised, placed and routed by the stock OpenROAD-flow-scripts on ASAP7. `make flow` runs `bench/flow/flow.py`, which starts the flow's Makefile with `DESIGN_CONFIG=flow/config.mk` and `WORK_HOME=build/flow`, times the routed block and prints its figures. The same script is the `flow` bench of signoff. Every run starts from an empty `build/flow`, so the figures always belong to the sources in the tree.

| File | Contents |
|---|---|
| `flow/config.mk` | design, sources, floorplan, corners and repair settings |
| `flow/constraint.sdc` | clocks, port delays, exceptions and derates (ps and fF) |
| `flow/post_cts.tcl` | timing repair once the clock tree is built |
| `flow/sta.tcl` | setup and hold of the routed block at both library corners |
| `flow/power.tcl` | power at the typical library |
| `bench/flow/plot_layout.py` | draws `doc/plots/logic_layout.png` from the routed GDS |

## Synthesis

Yosys reads the SystemVerilog with its built-in slang frontend (`SYNTH_HDL_FRONTEND = slang`) and maps to the slow library (`CORNER = WC`), because the platform's default corner is the fast one. The cells are the super-low-Vt library (`ASAP7_USE_VT = SLVT`), and the platform's full-adder mapping is turned off (`ADDER_MAP_FILE` empty) so that ABC maps the arithmetic itself. Both are needed for the filter's half-cycle path. The TDC code is sampled on the falling reference edge, and the ones count, both multiplies of the PI filter, the clamps, the modulator and the calibration kick must settle before the next rising edge, where the fine lines load. With regular-Vt cells that path took 6.3 ns at the slow library against 1.95 ns available, and with super-low-Vt cells and ripple full adders it still missed by 0.68 ns (synthesis netlists with ideal clocks).

## Floorplan and routing

| Setting | Value |
|---|---|
| Core utilisation | 40 % |
| Aspect ratio | 1 |
| Core margin | 2 µm |
| Die | 60.3 µm square |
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

The flow repairs against two library corners at once: `CORNERS = slow fast`, with the platform's SS libraries (0.63 V, 100 °C) for slow and FF (0.77 V, 25 °C) for fast. Hold is repaired to a margin of 20 ps and setup to 100 ps. The setup margin leaves room for the step from the global router's parasitic estimate to the extraction of the finished routing.

## Figures

The bench times `6_final.odb` in one OpenSTA session of its own (`flow/sta.tcl`) with the SS and FF libraries as the platform lists them, the flow's extraction `6_final.spef` at both corners, and `flow/constraint.sdc` read after the tree. The corners are taken from the platform and not from `flow/config.mk`, so that a slip in the flow's corner set-up shows in the figures.

| Figure | Source |
|---|---|
| setup_slack_ns | least setup slack over every path group at both corners, in ns |
| hold_slack_ns | least hold slack, likewise |
| setup_slack_slow_ns and the like | the same at one corner |
| violations | the detailed router's last violation count in `5_2_route.log`, which must agree with `5_route_drc.rpt` where that exists |
| power_mw | `report_power` with the TT libraries (0.70 V) and the flow's extraction. Data inputs toggle 0.1 times a reference cycle and q1 runs at 1.25 GHz throughout, although the counter only counts during a measurement window. |
| cells, area_um2 | standard cells without fillers and taps, and their area |

The bench fails when the flow fails, when a report or a section of it is missing, and when a line in a timing section cannot be read.

## Runs

| Run | Cores | Wall | CPU | Load | setup_slack_ns | hold_slack_ns | violations | power_mw | cells | area_um2 |
|---|---|---|---|---|---|---|---|---|---|---|
| `python3 bench/flow/flow.py --cores 4` in a clean clone with these flow files, 2026-12-21, 10:33 to 11:10 UTC | 4 | 37.4 min | 107.5 min | 2 to 6 | 0.1455 | 0.0185 | 0 | 8.035 | 10104 | 1312.0 |
| `FLOW_CORES=1 signoff sim signoff/paltick.toml flow --out build/signoff-flow`, 2026-12-21, 09:55 to 11:27 UTC | 1 | 92.0 min | 90.7 min | 3.8 to 11.8 | 0.1455 | 0.0185 | 0 | 8.035 | 10104 | 1312.0 |
| the planted fault `flow_adder_map` on a clean clone, `FLOW_CORES=1 python3 bench/flow/flow.py`, 2026-12-21, 09:55 to 11:18 UTC | 1 | 83.4 min | 81.9 min | 3.8 to 11 | −0.5308 | 0.0174 | 0 | 8.567 | 8931 | 1113.0 |

At the slow corner the setup slack is 0.1455 ns and the hold slack 0.0477 ns, and at the fast corner 0.5554 and 0.0185 ns. The detailed router took 19.5 min of wall time and 72 CPU minutes of it, and left no violation and no antenna violation. On one thread the detailed router took 73 of the 92 minutes, 24 of them in its first pass, so the bench runs the flow on four threads unless FLOW_CORES says otherwise. The three runs of the same sources gave the same figures. The worst setup path runs from the falling-edge TDC sample through the filter to fine line f[10] at the slow library, and the worst hold path ends at meter.phase_before[1] at the fast library, at the 20 ps repair margin.

The power is a vectorless estimate from the activities above, which OpenSTA propagates through the logic. It has not been compared with the switching of a simulated lock, so it is an estimate of the logic's power and not a measurement.
