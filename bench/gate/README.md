# Output gate

`clkgate` passes the restored ring clock ck to clk_out while oe is high and holds clk_out low otherwise. The enable oe comes from the logic in the reference domain and has no fixed phase to ck. It passes two flops clocked by ck and then a latch that is open while ck is low. The latch output g drives a NAND with ck, followed by the output driver. Because g can only move while ck is low, every output pulse is a whole ck high phase.

While en is low the flops and the latch are cleared and clk_out is held low, so a ring that stops never leaves the gate open and the next start begins with the gate shut. A gate that is open when the ring stops still passes the last ck pulse, which `clkbuf` cuts short when it clamps its input. The reset sequence must therefore drop oe before en.

The flops are static master-slave flops with transmission gates and clocked feedback. They are clocked from c and cd, which are ck delayed by two and three inverters, while the latch is clocked from ck and cb, so the latch is shut before the second flop's output can move. The NAND has ck on the transistor next to its output and g on the one next to vss. The NAND and the driver are sized together so that the gate moves the duty cycle by no more than −0.2 to +0.3 % at any corner, at 2 and 3 GHz. The first sizing (driver 10/9 fins, NAND 3/5) shortened the high phase by 1.2 % at the slow corner and 3 GHz, because the driver's rise was about 3.5 ps slower than its fall there. Both figures come from the gate alone, driven from two kit inverters with an ideal 50 % clock, in runs outside the testbench.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| en | input | high to run, low clears the gate |
| ck | input | clock from `clkbuf` |
| oe | input | output enable, any phase to ck |
| clk_out | output | gated clock, 20 fF load |

The cell has 62 transistors. The output starts or stops at the third rising edge of ck after oe changes, or at the fourth when oe changes within a few picoseconds of the flops' sampling edge.

## Testbench

`gate.py` drives the gate from the ring as the IP does: `bias` sets vbn, `wtrn` supplies `btro` at the band and fine code that give 3.0 GHz (N = 12), and `clkbuf` restores the tap to ck. Besides the gate, ck carries 1.1 fF for the divider (the charge that `div` draws at its ck pin over half a 3 GHz period at typical) and a wire load. clk_out is loaded with 20 fF. Every capacitor scales with cfactor. Every logic output that moves in a run (ben, en, oe, and the network lines that a reset or the final stop changes) comes from `logic_driver` of `bench/common/driver.sp`, the output stage of the flow's port buffer (BUFx2, 6 fins each way), on a supply of its own, driven by a source with 20 ps edges. The other network lines hold their level through 1 kΩ from the same supply or from ground. Both supplies ramp from zero in 0.5 ns.

The band and fine code are found at the corner by short runs of the same circuit without the gate, at the same fixed step as the main run. Each run starts from the bias block's operating point with vreg at 0.29 V, b1 and n1 of the held ring at 0 V (without them the operating point did not converge at the slow corner at −40 °C), and en rising at once, and takes the ck frequency from 4.5 to 8 ns. A secant on the fine code, stepping a band where the code would leave 0 to 63, picks the code nearest 3.0 GHz, usually in one or two runs. The first guess depends only on the process letter.

The main run starts cold and follows the sequencer's timing on the reference grid (4 ns). Four reset runs branch off it while the gate is open.

| Case | What is driven |
|---|---|
| Power-up | ben rises at 1 ns with en and oe low. en rises 16 reference cycles later, after vbn has settled. |
| First enable | oe rises five reference cycles after en, once the ring has started. The branch point lies eight ck periods later, less 0.3 ns. |
| Reset (four runs) | Each run starts from the state at the branch point. oe, en and ben fall and the network lines go to band 16, fine 32 at the same instant, 0.3 ns plus 0, 1/4, 1/2 or 3/4 of the tuned period after the branch point. The run ends 5 ns after its reset. |
| Stop | The main run goes on from the branch point. oe falls at the next reference edge, and en falls two reference cycles later. ben stays high and the lines keep their code. |
| Restart | en rises four reference cycles after it fell, with oe low. |
| Enable and disable | oe rises 39 reference cycles after en and then changes 32 times, 4 + 1/30 ck periods apart, so that 16 rising and 16 falling edges of oe step across the ck period. Each edge finds the gate settled. |
| Final stop | oe rises once more, and eight periods later it falls. Two reference cycles after it en and ben fall and the network lines return to band 16, fine 32. The run ends 5 ns later. |

The sequencer raises en at the second reference edge of its start state and oe at the 41st, in manual mode, which is its shortest sequence: six more edges of the start state, 32 samples within the lock window in the settle state, and oe's own flop. The bench therefore raises oe 39 reference cycles (156 ns) after the restart's en. A reset can come at any time, so the reset runs follow the earliest enable, five reference cycles after en. On reset the logic drops oe, en and ben as soon as rst_n falls and returns the network lines to their reset code at the same instant, with no reference edge, because the reference may be absent while rst_n is low. The reset runs drive exactly that, through the same port buffers and 20 ps edges as every other logic line. The reset code is `RESET_CODE` in `gate.py` and the final stop's code is `STOP_CODE`, both band 16, fine 32 for the present logic. On a stop the sequencer drops oe at a reference edge and en and ben two edges later, and keeps the lines until en falls. The stop in the middle of the run keeps ben high so that the restart needs no bias wait. The logic keeps en low for at least 17 reference cycles after a stop. The bench takes four (16 ns), so that a ring whose enables are held for a few nanoseconds after en falls has stopped before the restart.

The oe edges are placed from the tuned period. Their actual phase is measured against the preceding ck edge at the gate, and the widest gap between the 16 phases of each kind is reported, because a ring a little off its tuned frequency stretches or shrinks the sweep. The four reset instants are measured the same way, where oe crosses half supply at the gate.

### Measurement

A pulse is the time between two successive crossings of half the supply at clk_out. A runt is an excursion past 10 % of the supply away from the rail that turns back before half supply. Within a low stretch of clk_out these are the samples above 10 % that are joined to neither crossing, and an edge that turns back by more than 10 % also counts. High stretches are read the same way. A runt counts as a pulse of no width, so any runt sets min_pulse_ps to zero. min_pulse_ps takes every pulse of the main run and of the four reset runs.

The gate must be shut before the first oe rise, from each rise of en until oe rises, from the fifth ck rise after each stop's oe fall until en rises again or the run ends, and in each reset run from the fifth ck rise after the reset to its end. Edges of ck are counted rather than a time, because after a reset the ring may slow towards its slowest band. A ring that stops sooner cannot run the gate, so the window then starts at the last ck edge after the reset, or at the reset if ck does not move again. A rising edge of clk_out in these windows is a stray edge. A pulse that is high when a window starts, or a fall still under way there, began before the window, so the highest clk_out is taken from where clk_out stops falling.

The script exits non-zero, printing no figures, when a file or a cell of the netlist is missing, when ngspice fails, stops on a signal or its time limit, prints an error, an abort or a time step too small, or writes a table that stops short of the stop time or cannot be read. It does the same when two parts of a run disagree at their join, when clk_out crosses half supply between a rise of en and the next rise of oe, when an oe edge goes missing in the main run or in a reset run, when ck does not run before a reset, when the gate does not open within five ck cycles of an oe rise or still runs five cycles after an oe fall, when clk_out stays high to the end of a run, when a tuning run has not settled, and when no code is found within six tuning runs. The reset runs' oe falls are left out of the latencies, because en falls with them.

The main run is split where en is about to rise and again at the branch point. Until en rises only the bias moves, so the first part takes 10 ps steps. With 20 ps and the port buffer on ben, the fast corner stopped with a time step too small at ben during the supply ramp. The second part runs from there to the branch point (about 23 ns). Both write the voltage of every node, and each later part holds every circuit node at those voltages for its operating point. ngspice ignores an initial condition on a device's own nodes (such as `n.xbias.nn1#di`), so those are left out. An operating point from the circuit alone does not converge at the fast corner, because the cleared flops of the gate leave stack nodes that only leakage defines at −40 °C. The third part and the four reset runs start from the state at the branch point, and each carries the second part's table ahead of its own, so a pulse that spans the branch point is measured whole. In a reset run pulses count from that one on and runts from the branch point. Every join must agree within 1 mV on every recorded node. Every part after the first and the tuning runs cap the step at 4 ps, which binds at nearly every point. Over the first 30 ns after en, a run at the former 2 ps cap and one at 4 ps gave clk_out low phases of 163.94 and 163.97 ps at typical and 165.36 and 165.30 ps at the fast corner, and the 2 ps cap had matched a 1 ps step to 0.03 ps in ck's high time. A 6 ps cap stopped with a time step too small 21 ns after en at the fast corner, and an 8 ps cap at the rise of en, although an 8 ps cap still held the low phase to 1.1 ps at typical. The runs after the branch point save only the vectors they read, because ngspice otherwise keeps about 1,200 vectors at every point.

The branch point is taken while ck runs. `ngspice -b` on a copy of the typical corner's `branch.sp` (band 12, fine 51) with its stop moved 1.5 ns later, on 2026-12-22 at 16:52 UTC, crossed half supply at ck and clk_out within 0.06 ps of the third part over the first nine crossings after the branch point.

```
python3 bench/gate/gate.py --corner tt_0p70v_25c [--at cwire=0.3e-15] [--runs FOLDER] [--code 12:48]
signoff sim signoff/paltick.toml gate --corner tt_0p70v_25c --out build/signoff-gate
```

`--code` skips the tuning. Under signoff the script takes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` (which must hold btro, wtrn, bias, clkbuf and clkgate) and `$SIGNOFF_DIR`, and runs only at N = 12.

| Figure | Meaning |
|---|---|
| min_pulse_ps | shortest high or low pulse at clk_out over power-up, the reset runs, the stop, the restart, the sweep and the final stop, zero with any runt |
| start_edges, start_peak_pct | crossings of half supply at clk_out from each rise of en to the next rise of oe (the bench fails on any), and the highest clk_out there as a share of the supply |
| min_high_ps, min_low_ps | the same as min_pulse_ps for each level, runts aside |
| runts, runt_peak_pct | runts in the same cases, and the largest as a share of the supply |
| stray_edges | rising edges of clk_out while the gate must be shut, in the main run and the reset runs |
| sweep_min_pulse_ps | shortest pulse from the first oe rise of the sweep to the final stop's oe rise |
| stop_min_pulse_ps | shortest pulse from each stop's oe rise until en rises again or the run ends |
| reset_min_pulse_ps | shortest pulse over the four reset runs |
| reset0_min_pulse_ps to reset3_min_pulse_ps | the same for each reset run |
| reset_phase0_pct to reset_phase3_pct | the reset instant at the gate against the preceding ck rise, as a share of the ck period |
| reset_phase_gap_pct | widest gap between the four reset phases |
| powerup_peak_pct, restart_peak_pct, stop_peak_pct, reset_peak_pct | highest clk_out, as a share of the supply, while the gate is shut before the first oe rise, after the restart, after the stops and after the resets |
| latency_min_cycles, latency_max_cycles | rising edges of ck at the gate after an oe edge of the main run, up to the first pulse after a rise or the first missing pulse after a fall |
| enable_phase_gap_pct, disable_phase_gap_pct | widest gap between the phases of the oe rises or falls in the sweep, as a share of the ck period |
| ck_ghz | ck frequency over the sweep |
| band, fine, tuning_runs, tuned_ghz | the code used and how it was found |
| vbn_v, vbn_settle_ns, en_after_settle_ns | vbn before en rises, the time from ben until vbn stays within 10 mV of it, and the margin before en |
| tuning_cpu_s, start_cpu_s, gate_cpu_s, reset_cpu_s, cpu_s | ngspice CPU time of the tuning runs, of the first part, of the second and third parts, of the four reset runs, and of all |
| NAME_iterations, NAME_timepoints | Newton iterations and time points of each run as ngspice reports them (tuning for all tuning runs, then start, branch, reset0 to reset3 and gate), and iterations and timepoints for all runs |

A latency of 2 means that oe crossed half supply between a ck edge at the gate and the flops' own clock two inverters later, so that edge still sampled it.

## Results

The runs below are of today's circuit, in which a reset cuts the pulse in flight, so the row gate_pulse (150 ps) is missed at every corner. `PDK_ROOT=/opt/pdk python3 bench/gate/gate.py --corner CORNER --runs /tmp/gate-runs/CORNER` was run at the three corners at once, one ngspice thread each, on 2026-12-22 between 16:54 and 17:04 UTC (schematic, N = 12), while another worker's ngspice runs kept the machine's load at 3 to 5. The table holds every printed figure.

On reset, en clears the gate and stops `clkbuf` at the instant oe falls, so a ck high phase in flight reaches clk_out cut short. The shortest pulse came from the reset at 99.9 % of the ck period at typical (10.9 ps, oe crossed 0.3 ps before a ck rise that the gate still passed), at 3.0 % at the slow corner (22.9 ps) and at 9.8 % at the fast corner (53.4 ps). Resets while ck was low left whole pulses. Every enable, disable and stop gave whole pulses of 163.46 ps or longer, with no runt and no stray edge. ck did not rise after any reset apart from that rise 0.3 ps after it at typical, and it stayed below 1 % of the supply from 0.3 ns after every reset.

The bench took 268,260, 252,102 and 282,676 Newton iterations at typical, slow and fast, 13 to 14 % more than the runs at the 4 ps cap in the next table, because the main run covers 28 ns more (a stop and restart 22 ns longer than the former fault case, and a final stop 6 ns longer) and the reset runs add 22 ns. The typical run's last tuning deck, run again alone (17:05 UTC, load 2.5), took 2.09 ms an iteration for the same 6,769 iterations, so the machine ran slower than for the next table, and the CPU minutes of the two tables do not compare.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| run (UTC) | 16:54 to 17:03 | 16:54 to 17:02 | 16:54 to 17:03 |
| start_edges | 0 | 0 | 0 |
| start_peak_pct | 0.0330356 | 0.0284321 | 0.0553067 |
| min_pulse_ps | 10.8789 | 22.9256 | 53.4035 |
| min_high_ps | 10.8789 | 22.9256 | 53.4035 |
| min_low_ps | 163.838 | 163.461 | 165.26 |
| runts | 0 | 0 | 0 |
| runt_peak_pct | 0 | 0 | 0 |
| stray_edges | 0 | 0 | 0 |
| sweep_min_pulse_ps | 163.838 | 163.461 | 165.26 |
| stop_min_pulse_ps | 163.85 | 163.585 | 165.298 |
| reset_min_pulse_ps | 10.8789 | 22.9256 | 53.4035 |
| reset0_min_pulse_ps | 163.913 | 22.9256 | 136.902 |
| reset1_min_pulse_ps | 10.8789 | 125.795 | 165.429 |
| reset2_min_pulse_ps | 108.807 | 163.697 | 165.429 |
| reset3_min_pulse_ps | 163.913 | 163.697 | 53.4035 |
| reset_phase0_pct | 74.9266 | 3.03211 | 34.768 |
| reset_phase1_pct | 99.9148 | 27.7869 | 59.8574 |
| reset_phase2_pct | 24.7939 | 52.7629 | 84.8469 |
| reset_phase3_pct | 49.7819 | 77.9113 | 9.77765 |
| reset_phase_gap_pct | 25.1447 | 25.1484 | 25.0893 |
| powerup_peak_pct | 0.6842 | 0.69631 | 0.771592 |
| restart_peak_pct | 0.0328702 | 0.0284321 | 0.0547898 |
| stop_peak_pct | 0.0327975 | 0.0276816 | 0.0547672 |
| reset_peak_pct | 0.0166861 | 0.00803099 | 0.0190873 |
| latency_min_cycles | 2 | 2 | 2 |
| latency_max_cycles | 3 | 3 | 3 |
| enable_phase_gap_pct | 6.38081 | 11.6969 | 6.49641 |
| disable_phase_gap_pct | 6.38536 | 11.6616 | 6.43232 |
| ck_ghz | 2.99896 | 2.99666 | 2.99869 |
| band | 12 | 20 | 8 |
| fine | 51 | 29 | 41 |
| tuning_runs | 2 | 2 | 2 |
| vbn_v | 0.458821 | 0.454819 | 0.446344 |
| vbn_settle_ns | 26.885 | 25.515 | 26.485 |
| en_after_settle_ns | 37.115 | 38.485 | 37.515 |
| tuning_cpu_s | 25.4091 | 22.9993 | 25.8407 |
| start_cpu_s | 27.6973 | 26.9611 | 27.7597 |
| gate_cpu_s | 496.953 | 430.114 | 488.858 |
| reset_cpu_s | 27.8424 | 25.3997 | 27.0072 |
| cpu_s | 577.901 | 505.474 | 569.465 |
| tuned_ghz | 3.0004 | 2.99957 | 2.99993 |
| tuning_iterations | 13530 | 12201 | 14394 |
| tuning_timepoints | 4031 | 4028 | 4040 |
| start_iterations | 13189 | 13095 | 13183 |
| start_timepoints | 6497 | 6497 | 6497 |
| branch_iterations | 19658 | 18242 | 20977 |
| branch_timepoints | 5662 | 5662 | 5662 |
| reset0_iterations | 3009 | 2997 | 3138 |
| reset0_timepoints | 1339 | 1339 | 1339 |
| reset1_iterations | 3088 | 3068 | 3347 |
| reset1_timepoints | 1360 | 1360 | 1363 |
| reset2_iterations | 3268 | 3141 | 3317 |
| reset2_timepoints | 1381 | 1381 | 1381 |
| reset3_iterations | 3271 | 3212 | 3454 |
| reset3_timepoints | 1402 | 1402 | 1402 |
| gate_iterations | 209247 | 196146 | 220866 |
| gate_timepoints | 60314 | 60313 | 60314 |
| iterations | 268260 | 252102 | 282676 |
| timepoints | 81986 | 81982 | 81998 |
| CPU (min) | 9.6 | 8.4 | 9.5 |
| ms an iteration | 2.15 | 2.01 | 2.01 |

With the step capped at 4 ps and only the vectors read saved, `signoff sim -j 1 signoff/paltick.toml gate --corner CORNER` gave the figures below (schematic, N = 12, 2026-12-22, 04:55 to 05:11 UTC, one run at a time with the machine's load at 6 to 9). Against the runs at a 2 ps cap in the next table, min_pulse_ps moved by −0.11, −0.17 and −0.03 ps, and the Newton iterations of the bench fell by 42 to 44 %. The iterations and ms an iteration are those of all its runs.

| Corner | min_pulse_ps | sweep_min_pulse_ps | reset_min_pulse_ps | fault_min_pulse_ps | start_peak_pct | band, fine | ck_ghz | CPU (min) | Newton iterations | of the main run | ms an iteration |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 163.82 | 163.82 | 163.88 | 109.11 | 0.033 | 12, 51 | 2.9990 | 5.0 | 236,529 | 209,810 | 1.27 |
| ss_0p665v_125c | 163.45 | 163.45 | 163.63 | 163.63 | 0.028 | 20, 29 | 2.9967 | 4.3 | 221,218 | 195,922 | 1.17 |
| ff_0p735v_m40c | 165.30 | 165.30 | 165.34 | 165.30 | 0.055 | 8, 41 | 2.9987 | 4.9 | 249,520 | 221,943 | 1.18 |

Every main run took 59,009 time points. The typical corner, run again at 06:24 UTC on the final script (the bias operating point through the common ngspice runner), gave the same figures and iterations in 4.8 CPU minutes (1.21 ms an iteration). With the planted fault `clkgate_latch_phase` applied to a copy (the enable latch clocked on the wrong phase), the same command at typical gave min_pulse_ps = 59.80 ps, so the row gate_pulse is missed as it must be (sweep_min_pulse_ps 59.80, reset_min_pulse_ps 60.00, no runt, 4.7 CPU minutes). The tuning settled on fine 51 at typical and 29 at the slow corner, one code above the runs at a 2 ps cap, because the ring runs about 0.03 % slower at the larger step.

The table below is of the same schedule at a fixed 2 ps step.

With `btro` started from its hold, `clkbuf` holding ck until the tap's first rise, the port buffer on the logic lines and oe raised 39 reference cycles after en, `signoff sim signoff/paltick.toml gate --corner CORNER` gave the figures below (schematic, N = 12, 2026-12-21, 23:26 to 23:54 UTC, two runs at a time with the machine's load at 4 to 7). clk_out stayed below 0.06 % of the supply from every rise of en to the next rise of oe.

| Corner | min_pulse_ps | sweep_min_pulse_ps | reset_min_pulse_ps | fault_min_pulse_ps | start_peak_pct | band, fine | ck_ghz | CPU (min) | Newton iterations of the main run | ms an iteration |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 163.93 | 163.93 | 163.94 | 100.94 | 0.033 | 12, 50 | 2.9978 | 9.3 | 368,842 | 1.40 |
| ss_0p665v_125c | 163.62 | 163.62 | 163.63 | 163.62 | 0.028 | 20, 28 | 2.9971 | 8.9 | 356,554 | 1.37 |
| ff_0p735v_m40c | 165.33 | 165.33 | 165.34 | 165.36 | 0.057 | 8, 41 | 2.9994 | 8.9 | 375,335 | 1.30 |
| ss_0p665v_125c at temp=-40 | 159.38 | 159.38 | 159.39 | 159.37 | 0.022 | 18, 29 | 2.9953 | 9.1 | 364,180 | 1.29 |

Every main run took 117,770 time points for its 235 ns. The slow and cold crossing now meets the 150 ps limit, because the first oe rise comes 156 ns after en, long after ck has settled. Its phase sweep covers the period less evenly (widest gap 17.2 %), because the ring runs 0.15 % slower after 156 ns than in the tuning run. In the fault case en falls while the gate is open, so the cut depends on the phase of en alone.

The runs described below are of the former schedule, with oe one reference cycle after en and en through 100 Ω.

In the sign-off run of commit a00bdcb (CI, 2026-12-21), with the logic holding the network lines until en falls, the bench gave the figures below. The tables further down are the runs of 2026-12-20 before that change of the logic, which the text after them explains.

| Corner | min_pulse_ps | sweep_min_pulse_ps | reset_min_pulse_ps | fault_min_pulse_ps | runts | CPU (min) |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 163.73 | 163.73 | 163.84 | 163.86 | 0 | 8.4 |
| ss_0p665v_125c | 163.30 | 163.30 | 163.65 | 146.30 | 0 | 9.3 |
| ff_0p735v_m40c | 165.27 | 165.27 | 165.28 | 141.77 | 0 | 9.5 |

Schematic, N = 12, from `signoff sim signoff/paltick.toml gate --corner CORNER --out build/signoff-gate`, with the final `clkbuf` (73 transistors) and the gate as sized above, 19:32 to 20:00 UTC on 2026-12-20.

| Corner | min_pulse_ps | sweep_min_pulse_ps | reset_min_pulse_ps | fault_min_pulse_ps | runts | band, fine | ck_ghz | CPU (min) | Load |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 158.94 | 163.72 | 158.94 | 163.86 | 0 | 12, 49 | 3.0000 | 8.8 | 6 |
| ss_0p665v_125c | 163.30 | 163.30 | 163.65 | 146.30 | 0 | 20, 25 | 2.9992 | 8.5 | 5 to 6 |
| ff_0p735v_m40c | 133.73 | 165.27 | 133.73 | 141.77 | 0 | 8, 40 | 3.0004 | 10.3 | 5 to 6 |

The specification's limit is 150 ps, and the fast corner misses it. Every enable and disable through oe gives whole ck pulses, 163.3 ps or longer at every corner. The short pulses come from the reset. The gate passes ck for about 1 ns after oe falls, while vreg already moves towards band 16 with a time constant of 0.3 to 0.7 ns. Band 16 at fine 32 runs at 3.27 GHz at typical and 3.79 GHz at the fast corner, so the last pulses through the gate shrink towards 152 ps and 131 ps. At the slow corner band 16 is slower than 3.0 GHz. With the lines held until en falls and nothing else changed, the fast corner gave 166.23 ps (first `clkbuf` and gate sizes), so the fix belongs in the logic (`doc/attempts/gate_pulse-1.rst`).

In the fault case en falls while the gate is open, and the gate cuts the pulse in flight. The cut depends only on the phase of en. It left 146.3 ps at the slow corner and 141.8 ps at the fast corner, and at typical en fell while ck was low. With the first `clkbuf` the slow corner showed a runt that reached 32 % of the supply.

The same runs with the first `clkbuf` and gate sizes gave 156.25, 161.16 and 134.53 ps at typical, slow and fast, and doubling the wire loads (`--at cwire=0.3e-15`) moved them by +0.23, +0.09 and −0.11 ps.

### Cost

The plan allows 3 CPU minutes a corner. At the 4 ps cap the bench takes 4.3 to 5.0 CPU minutes (221,218 to 249,520 Newton iterations at 1.17 to 1.27 ms): two tuning runs of 0.23 to 0.26 minute in all, the bias start at a 10 ps cap in 0.26 minute, and 235 ns of a circuit of about 430 transistors in 3.8 to 4.5 minutes, of which the 156 ns wait before oe is two thirds. At a fixed 2 ps step, in the CI run of ac90679, it took 9.5 to 10.3 CPU minutes (392,538 to 413,455 iterations at 1.41 to 1.53 ms). The wait sets the remaining cost, and the fast corner does not run at a larger cap. Solver settings gave little on 30 ns after en at typical: KLU took 5 % less CPU for the same iterations, reltol=2e-3 took 2.7 % fewer iterations, and vntol=1e-5 with abstol=1e-10 5 % fewer, and none of them was adopted. The decks hold no XSPICE device, so ngspice keeps its default trtol of 7 and `option xtrtol` changes nothing here. The former schedule took 8.5 to 10.3 with the machine loaded to 5 or 6 runs on 8 cores. There one or two tuning runs took 0.6 to 1.5 minutes and the bias start 0.4 to 0.5, and 71 ns of a circuit of 404 transistors took 6.5 to 8.8 minutes.

### Crossings

The crossings of the corners were run through `python3 bench/margins/sweep.py crossings --only gate-CROSSING` (`signoff sim signoff/paltick.toml gate --corner CORNER --at ...`) on 2026-12-21 between 04:02 and 04:57 UTC, one at a time with the machine's load at 10 to 19. The conditions of each crossing are those of `CROSSINGS` in `bench/margins/sweep.py`.

| Crossing | min_pulse_ps | sweep_min_pulse_ps | reset_min_pulse_ps | fault_min_pulse_ps | runts | band, fine | ck_ghz | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| slow_cold (ss_0p665v_125c, temp=-40) | 142.44 | 142.44 | 159.33 | 130.05 | 0 | 18, 24 | 3.0055 | 10.7 |
| fast_hot (ff_0p735v_m40c, temp=125, vdd=0.665) | 166.03 | 166.03 | 166.05 | 96.89 | 0 | 9, 41 | 2.9988 | 11.5 |
| slow_passives_low (ss_0p665v_125c, rfactor=cfactor=0.8) | 163.24 | 163.24 | 163.27 | 163.29 | 0 | 12, 47 | 3.0001 | 13.4 |
| fast_passives_high (ff_0p735v_m40c, rfactor=cfactor=1.2) | 163.36 | 163.36 | 165.36 | 78.14 | 0 | 15, 27 | 2.9989 | 12.4 |

The slow and cold crossing misses the 150 ps limit. Its three short pulses (142.4, 150.3 and 154.7 ps, all low phases) are the first three after the first oe rise, which the testbench places one reference cycle after en. At that crossing ck is still settling 5 ns after en. Its period grows from 318 to 333 ps and its low phase from 143 to 160 ps between 5.0 and 6.6 ns after en, as the ring's supply and the restorer settle (the restorer alone takes 6.1 ns at 3 GHz there). Every later pulse of the sweep is 159.25 ps or longer, and the gate passes whole ck pulses throughout. A copy of the testbench with the first oe rise two reference cycles later, at the same code (`--code 18:24`, 8.9 CPU minutes), gave 159.33 ps with no runt. The sequencer raises oe only in lock, long after ck has settled, so the short pulses need the testbench's early enable.

The fault case cuts the pulse in flight wherever en happens to fall, down to 78.1 ps at the fast crossing with passives high.

Not run: threshold mismatch (the duty bench covers the gate under mismatch), and a metastability analysis of the synchroniser.
