# Output gate

`clkgate` passes the restored ring clock ck to clk_out while oe is high and holds clk_out low otherwise. The enable oe comes from the logic in the reference domain and has no fixed phase to ck. It passes two flops clocked by ck and then a latch that is open while ck is low. The latch output g drives a NAND with ck, followed by the output driver. Because g can only move while ck is low, every output pulse is a whole ck high phase.

While en is low the flops and the latch are cleared and clk_out is held low, so a ring that stops never leaves the gate open and the next start begins with the gate shut. A gate that is open when its en falls passes the ck pulse in flight, which `clkbuf` cuts short when the same enable stops it. In the IP the gate, the ring, its network and bias and `clkbuf` therefore take their enables from `coast`, whose en_held and ben_held fall 5 to 11 ns after the logic's en and ben. A reset drops oe, en and ben at the same instant, and the gate closes through oe on its synchroniser while ck still runs. The logic parks the network lines at band 0, code 0 on a reset, so the ring can only slow down while the gate closes.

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

`gate.py` drives the gate from the ring as the IP does: `coast` holds the enables, `bias` sets vbn, `wtrn` supplies `btro` at the band and fine code that give 3.0 GHz (N = 12), and `clkbuf` restores the tap to ck. Besides the gate, ck carries 1.1 fF for the divider (the charge that `div` draws at its ck pin over half a 3 GHz period at typical) and a wire load. clk_out is loaded with 20 fF. Every capacitor scales with cfactor. Every logic output that moves in a run (ben, en, oe, and the network lines that a reset or the final stop changes) comes from `logic_driver` of `bench/common/driver.sp`, the output stage of the flow's port buffer (BUFx2, 6 fins each way), on a supply of its own, driven by a source with 20 ps edges. The other network lines hold their level through 1 kΩ from the same supply or from ground. Both supplies ramp from zero in 0.5 ns.

The band and fine code are found at the corner by short runs of the same circuit without the gate, at the same fixed step as the main run. Each run starts from the bias block's operating point with vreg at 0.29 V, b1 and n1 of the held ring at 0 V (without them the operating point did not converge at the slow corner at −40 °C), and en rising at once, and takes the ck frequency from 4.5 to 8 ns. A secant on the fine code, stepping a band where the code would leave 0 to 63, picks the code nearest 3.0 GHz, usually in one or two runs. The first guess depends only on the process letter.

The main run starts cold and follows the sequencer's timing on the reference grid (4 ns). Four reset runs branch off it while the gate is open.

| Case | What is driven |
|---|---|
| Power-up | ben rises at 1 ns with en and oe low. en rises 16 reference cycles later, after vbn has settled. |
| First enable | oe rises five reference cycles after en, once the ring has started. The branch point lies eight ck periods later, less 0.3 ns. |
| Reset (four runs) | Each run starts from the state at the branch point. oe, en and ben fall and the network lines go to band 0, fine 0 at the same instant, 0.3 ns plus 0, 1/4, 1/2 or 3/4 of the tuned period after the branch point. The run ends 5 ns after its reset. |
| Stop | The main run goes on from the branch point. oe falls at the next reference edge, and en falls two reference cycles later. ben stays high and the lines keep their code. |
| Restart | en rises four reference cycles after it fell, with oe low. |
| Enable and disable | oe rises 39 reference cycles after en and then changes 32 times, 4 + 1/30 ck periods apart, so that 16 rising and 16 falling edges of oe step across the ck period. Each edge finds the gate settled. |
| Final stop | oe rises once more, and eight periods later it falls. Two reference cycles after it en and ben fall and the network lines return to band 16, fine 32. The run ends 5 ns later. |

The sequencer raises en at the second reference edge of its start state and oe at the 41st, in manual mode, which is its shortest sequence: six more edges of the start state, 32 samples within the lock window in the settle state, and oe's own flop. The bench therefore raises oe 39 reference cycles (156 ns) after the restart's en. A reset can come at any time, so the reset runs follow the earliest enable, five reference cycles after en. On reset the logic drops oe, en and ben as soon as rst_n falls and returns the network lines to their reset code at the same instant, with no reference edge, because the reference may be absent while rst_n is low. The reset runs drive exactly that, through the same port buffers and 20 ps edges as every other logic line. The reset code is `RESET_CODE` in `gate.py`, band 0, fine 0, and the final stop's code is `STOP_CODE`, band 16, fine 32. On a stop the sequencer drops oe at a reference edge and en and ben two edges later, and keeps the lines until en falls. The stop in the middle of the run keeps ben high so that the restart needs no bias wait. The logic keeps en low for at least 17 reference cycles after a stop. The bench takes four (16 ns), so that a ring whose enables are held for a few nanoseconds after en falls has stopped before the restart.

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
| en_held_delay_ps | from the first rise of en to the rise of en_held, both at half supply |
| en_hold_ns | from the fall of en in the stop of the main run to the fall of en_held, both at half supply |
| latency_min_cycles, latency_max_cycles | rising edges of ck at the gate after an oe edge of the main run, up to the first pulse after a rise or the first missing pulse after a fall |
| enable_phase_gap_pct, disable_phase_gap_pct | widest gap between the phases of the oe rises or falls in the sweep, as a share of the ck period |
| ck_ghz | ck frequency over the sweep |
| band, fine, tuning_runs, tuned_ghz | the code used and how it was found |
| vbn_v, vbn_settle_ns, en_after_settle_ns | vbn before en rises, the time from ben until vbn stays within 10 mV of it, and the margin before en |
| tuning_cpu_s, start_cpu_s, gate_cpu_s, reset_cpu_s, cpu_s | ngspice CPU time of the tuning runs, of the first part, of the second and third parts, of the four reset runs, and of all |
| NAME_iterations, NAME_timepoints | Newton iterations and time points of each run as ngspice reports them (tuning for all tuning runs, then start, branch, reset0 to reset3 and gate), and iterations and timepoints for all runs |

A latency of 2 means that oe crossed half supply between a ck edge at the gate and the flops' own clock two inverters later, so that edge still sampled it.

## Results

From the sign-off run of `.ci/run` on a clean clone of commit 40bc557 (schematic, N = 12, 2026-12-22, the three corners side by side with the other benches from 17:57 to 18:16 UTC).

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| min_pulse_ps | 163.755 | 163.027 | 165.206 |
| sweep_min_pulse_ps | 163.755 | 163.621 | 165.206 |
| stop_min_pulse_ps | 163.837 | 163.585 | 165.281 |
| reset0 to reset3_min_pulse_ps | 163.928, 163.778, 163.886, 163.928 | 163.515, 163.717, 163.702, 163.027 | 165.49 each |
| reset phases (% of the period) | 48.3, 73.4, 98.4, 23.2 | 59.5, 84.5, 9.3, 34.3 | 19.0, 44.0, 69.1, 94.1 |
| reset_phase_gap_pct | 25.10 | 25.19 | 25.09 |
| runts, stray_edges, start_edges | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| reset_peak_pct, start_peak_pct, powerup_peak_pct | 0.032, 0.033, 0.681 | 0.027, 0.028, 0.699 | 0.054, 0.055, 0.760 |
| latency_min_cycles, latency_max_cycles | 2, 3 | 2, 3 | 2, 3 |
| en_held_delay_ps, en_hold_ns | 92.0, 7.80 | 148.1, 11.17 | 56.0, 5.11 |
| band, fine, ck_ghz | 12, 51, 2.9990 | 20, 29, 2.9967 | 8, 41, 2.9987 |
| vbn_settle_ns, en_after_settle_ns | 26.96, 37.04 | 25.65, 38.35 | 26.52, 37.48 |
| CPU (s) | 633.6 | 565.5 | 621.1 |
| Newton iterations | 291,262 | 275,902 | 305,245 |

Every reset left whole pulses. The gate closed through oe on the second or third rising ck edge, the ring slowed towards band 0 meanwhile, and clk_out stayed below 0.06 % of the supply from the fifth ck edge after the reset to the end of each run.

### Cost

The plan allows 3 CPU minutes a corner. In the CI run above the bench took 275,902 to 305,245 Newton iterations, 9.4 to 10.6 CPU minutes at 2.0 to 2.2 ms an iteration: two tuning runs (12,174 to 14,293 iterations), the bias start at a 5 ps cap (26,145 to 26,171), the part up to the branch point (5,662 time points, 18,207 to 20,953 iterations), four reset runs of 1,339 to 1,402 time points each, and the main continuation (60,314 time points, 201,661 to 225,044 iterations), of which the 156 ns wait before the sweep is about two thirds. The 4 ps cap binds at nearly every point of the ring's runs. Solver settings gave little on 30 ns after en at typical: KLU took 5 % less CPU for the same iterations, reltol=2e-3 took 2.7 % fewer iterations, and vntol=1e-5 with abstol=1e-10 5 % fewer, and none of them was adopted. The decks hold no XSPICE device, so ngspice keeps its default trtol of 7 and `option xtrtol` changes nothing here.

### Crossings

The crossings of the corners were run with `signoff sim signoff/paltick.toml gate --corner CORNER --at ...` on 2026-12-22 from 17:33 UTC, four at once with the machine's load at 6 to 8. The conditions of each crossing are those of `CROSSINGS` in `bench/margins/sweep.py`.

| Crossing | min_pulse_ps | sweep_min_pulse_ps | reset_min_pulse_ps | stop_min_pulse_ps | runts | en_hold_ns | en_held_delay_ps | band, fine | CPU (min) | Newton iterations |
|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold (ss_0p665v_125c, temp=-40) | 159.05 | 159.34 | 159.05 | 159.36 | 0 | 11.11 | 130.4 | 18, 29 | 10.6 | 315,362 |
| fast_hot (ff_0p735v_m40c, temp=125, vdd=0.665) | 165.75 | 165.75 | 165.87 | 165.79 | 0 | 5.14 | 71.0 | 9, 44 | 10.3 | 296,663 |
| slow_passives_low (ss_0p665v_125c, rfactor=cfactor=0.8) | 163.03 | 163.04 | 163.03 | 163.17 | 0 | 5.09 | 110.8 | 12, 48 | 10.7 | 300,942 |
| fast_passives_high (ff_0p735v_m40c, rfactor=cfactor=1.2) | 165.13 | 165.40 | 165.13 | 165.45 | 0 | 11.23 | 74.0 | 15, 37 | 11.6 | 332,327 |

Every crossing meets the 150 ps limit, with whole pulses after every reset. The shortest hold of en_held, 5.09 ns with the slow transistors and the passives at −20 %, still outlasts the gate's closing, which ends on the second or third rising ck edge after the reset.

Not run: threshold mismatch (the duty bench covers the gate under mismatch), and a metastability analysis of the synchroniser.
