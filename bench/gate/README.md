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

`gate.py` drives the gate from the ring as the IP does: `bias` sets vbn, `wtrn` supplies `btro` at the band and fine code that give 3.0 GHz (N = 12), and `clkbuf` restores the tap to ck. Besides the gate, ck carries 1.1 fF for the divider (the charge that `div` draws at its ck pin over half a 3 GHz period at typical) and a wire load. clk_out is loaded with 20 fF. Every capacitor scales with cfactor. Every logic output that moves in a run (ben, en, oe, and the network lines that the reset returns to band 16) comes from `logic_driver` of `bench/common/driver.sp`, the output stage of the flow's port buffer (BUFx2, 6 fins each way), on a supply of its own, driven by a source with 20 ps edges. The other network lines hold their level through 1 kΩ from the same supply or from ground. Both supplies ramp from zero in 0.5 ns.

The band and fine code are found at the corner by short runs of the same circuit without the gate, at the same fixed step as the main run. Each run starts from the bias block's operating point with vreg at 0.29 V, b1 and n1 of the held ring at 0 V (without them the operating point did not converge at the slow corner at −40 °C), and en rising at once, and takes the ck frequency from 4.5 to 8 ns. A secant on the fine code, stepping a band where the code would leave 0 to 63, picks the code nearest 3.0 GHz, usually in one or two runs. The first guess depends only on the process letter.

The main run starts cold and follows the sequencer's timing on the reference grid (4 ns).

| Case | What is driven |
|---|---|
| Power-up | ben rises at 1 ns with en and oe low. en rises 16 reference cycles later, after vbn has settled. |
| Fault | oe rises five reference cycles after en, once the ring has started, and en falls 6.5 periods later with oe still high, which the sequencer never does. oe falls while the ring is stopped. |
| Restart | en rises one reference cycle after the fault with oe low. |
| Enable and disable | oe rises 39 reference cycles after en and then changes 32 times, 4 + 1/30 ck periods apart, so that 16 rising and 16 falling edges of oe step across the ck period. Each edge finds the gate settled. |
| Reset | oe rises once more, and eight periods later it falls. One reference cycle after it en and ben fall and the network lines return to band 16, fine 32. The run ends 3 ns later. |

The sequencer raises en at the second reference edge of its start state and oe at the 41st, in manual mode, which is its shortest sequence: six more edges of the start state, 32 samples within the lock window in the settle state, and oe's own flop. The bench therefore raises oe 39 reference cycles (156 ns) after en. Only the fault case, which the logic never drives, raises oe sooner. On reset the logic drops oe as soon as rst_n falls, and drops en and ben and returns the lines to band 16, fine 32 at the second reference edge after that. The bench takes the shortest spacing, one reference cycle, which occurs when rst_n falls just before an edge. The oe edges are placed from the tuned period. Their actual phase is measured against the preceding ck edge at the gate, and the widest gap between the 16 phases of each kind is reported, because a ring a little off its tuned frequency stretches or shrinks the sweep.

### Measurement

A pulse is the time between two successive crossings of half the supply at clk_out. A runt is an excursion past 10 % of the supply away from the rail that turns back before half supply. Within a low stretch of clk_out these are the samples above 10 % that are joined to neither crossing, and an edge that turns back by more than 10 % also counts. High stretches are read the same way. A runt counts as a pulse of no width, so any runt sets min_pulse_ps to zero. The fault case is reported apart and is left out of min_pulse_ps, because en falling with oe high is a fault of the logic that the logic bench checks for.

The script exits non-zero, printing no figures, when a file or a cell of the netlist is missing, when ngspice fails, stops on a signal or its time limit, prints an error, an abort or a time step too small, or writes a table that stops short of the stop time or cannot be read. It does the same when clk_out crosses half supply between a rise of en and the next rise of oe, when an oe edge goes missing, when the gate does not open within five ck cycles of an oe rise or still runs five cycles after an oe fall, when a tuning run has not settled, and when no code is found within six tuning runs.

The main run is split where en is about to rise. Until then only the bias moves, so the first part takes 10 ps steps. With 20 ps and the port buffer on ben, the fast corner stopped with a time step too small at ben during the supply ramp. It writes the voltage of every node, and the second part holds every circuit node for its operating point. ngspice ignores an initial condition on a device's own nodes (such as `n.xbias.nn1#di`), so those are left out. An operating point from the circuit alone does not converge at the fast corner, because the cleared flops of the gate leave stack nodes that only leakage defines at −40 °C. The two parts must agree at the join within 1 mV on every recorded node. The second part and the tuning runs cap the step at 4 ps, which binds at nearly every point (59,009 points for the 235 ns at typical). Over the first 30 ns after en, a run at the former 2 ps cap and one at 4 ps gave clk_out low phases of 163.94 and 163.97 ps at typical and 165.36 and 165.30 ps at the fast corner, and the 2 ps cap had matched a 1 ps step to 0.03 ps in ck's high time. A 6 ps cap stopped with a time step too small 21 ns after en at the fast corner, and an 8 ps cap at the rise of en, although an 8 ps cap still held the low phase to 1.1 ps at typical. Every run but the bias start saves only the vectors it reads, because ngspice otherwise keeps every node at every point (about 1,200 vectors at each of the 117,770 points of the main run at a 2 ps cap).

```
python3 bench/gate/gate.py --corner tt_0p70v_25c [--at cwire=0.3e-15] [--runs FOLDER] [--code 12:48]
signoff sim signoff/paltick.toml gate --corner tt_0p70v_25c --out build/signoff-gate
```

`--code` skips the tuning. Under signoff the script takes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` (which must hold btro, wtrn, bias, clkbuf and clkgate) and `$SIGNOFF_DIR`, and runs only at N = 12.

| Figure | Meaning |
|---|---|
| min_pulse_ps | shortest high or low pulse at clk_out over power-up, enable and disable, restart and reset, zero with any runt |
| start_edges, start_peak_pct | crossings of half supply at clk_out from each rise of en to the next rise of oe (the bench fails on any), and the highest clk_out there as a share of the supply |
| min_high_ps, min_low_ps | the same for each level, runts aside |
| runts, runt_peak_pct | runts in the same cases, and the largest as a share of the supply |
| stray_edges | rising edges of clk_out while the gate must be shut: before the first oe rise, after the restart until oe rises, and from five cycles after the reset |
| sweep_min_pulse_ps | shortest pulse from the first oe rise after the restart to the reset case's oe rise |
| powerup_peak_pct, restart_peak_pct, reset_peak_pct | highest clk_out, as a share of the supply, while the gate is shut in each case |
| reset_min_pulse_ps | shortest pulse from the reset case's oe rise to the end |
| fault_min_pulse_ps, fault_runts | the same for the fault case |
| latency_min_cycles, latency_max_cycles | rising edges of ck at the gate after an oe edge, up to the first pulse after a rise or the first missing pulse after a fall |
| enable_phase_gap_pct, disable_phase_gap_pct | widest gap between the phases of the oe rises or falls in the sweep, as a share of the ck period |
| ck_ghz | ck frequency over the sweep |
| band, fine, tuning_runs, tuned_ghz | the code used and how it was found |
| vbn_v, vbn_settle_ns, en_after_settle_ns | vbn before en rises, the time from ben until vbn stays within 10 mV of it, and the margin before en |
| tuning_cpu_s, start_cpu_s, gate_cpu_s, cpu_s | ngspice CPU time of the tuning runs, of the two parts of the main run, and of all |

A latency of 2 means that oe crossed half supply between a ck edge at the gate and the flops' own clock two inverters later, so that edge still sampled it.

## Results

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
