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

`gate.py` drives the gate from the ring as the IP does: `bias` sets vbn, `wtrn` supplies `btro` at the band and fine code that give 3.0 GHz (N = 12), and `clkbuf` restores the tap to ck. Besides the gate, ck carries 1.1 fF for the divider (the charge that `div` draws at its ck pin over half a 3 GHz period at typical) and a wire load. clk_out is loaded with 20 fF. Every capacitor scales with cfactor. The logic's outputs (ben, en, oe and the 73 network lines) are sources with 20 ps edges behind 100 Ω, as in the loop bench. The supply ramps from zero in 0.5 ns.

The band and fine code are found at the corner by short runs of the same circuit without the gate. Each run starts from the bias block's operating point with vreg at 0.29 V and en rising at once, and takes the ck frequency from 4.5 to 8 ns. A secant on the fine code, stepping a band where the code would leave 0 to 63, picks the code nearest 3.0 GHz, usually in one or two runs. The first guess depends only on the process letter.

The main run starts cold and follows the sequencer's timing on the reference grid (4 ns).

| Case | What is driven |
|---|---|
| Power-up | ben rises at 1 ns with en and oe low. en rises 16 reference cycles later, after vbn has settled. |
| Enable and disable | oe rises one reference cycle after en and then changes 32 times, 4 + 1/30 ck periods apart, so that 16 rising and 16 falling edges of oe step across the ck period. Each edge finds the gate settled. |
| Fault | oe rises once more, and en falls 6.5 periods later with oe still high, which the sequencer never does. oe falls while the ring is stopped. |
| Restart | en rises one reference cycle after the fault with oe low, and oe rises one reference cycle later. |
| Reset | Eight periods later oe falls and the network lines return to band 16, fine 32 at the same time. en and ben fall two reference cycles after oe. The run ends 3 ns later. |

On reset the logic drops oe as soon as rst_n falls and returns the lines to band 16, fine 32 at the next reference edge, which can follow at once, so the bench moves both together. The first enable comes one reference cycle after en, while `clkbuf` is still settling, which is earlier than the sequencer allows and gives the shortest pulses of the sweep. The oe edges are placed from the tuned period. Their actual phase is measured against the preceding ck edge at the gate, and the widest gap between the 16 phases of each kind is reported, because a ring a little off its tuned frequency stretches or shrinks the sweep.

### Measurement

A pulse is the time between two successive crossings of half the supply at clk_out. A runt is an excursion past 10 % of the supply away from the rail that turns back before half supply. Within a low stretch of clk_out these are the samples above 10 % that are joined to neither crossing, and an edge that turns back by more than 10 % also counts. High stretches are read the same way. A runt counts as a pulse of no width, so any runt sets min_pulse_ps to zero. The fault case is reported apart and is left out of min_pulse_ps, because en falling with oe high is a fault of the logic that the logic bench checks for.

The script exits non-zero, printing no figures, when a file or a cell of the netlist is missing, when ngspice fails, stops on a signal or its time limit, prints an error, an abort or a time step too small, or writes a table that stops short of the stop time or cannot be read. It does the same when an oe edge goes missing, when the gate does not open within five ck cycles of an oe rise or still runs five cycles after an oe fall, when a tuning run has not settled, and when no code is found within six tuning runs.

The runs use trap integration with a truncation tolerance of 0.3 and a 10 ps cap. While the ring runs, the tolerance sets steps of 2 to 3 ps, and the 64 ns wait for the bias runs at the cap. Against a fixed 2 ps step at typical, min_pulse_ps moved by 0.15 ps. A 50 ps cap stopped at the ring start with a time step too small.

```
python3 bench/gate/gate.py --corner tt_0p70v_25c [--at cwire=0.3e-15] [--runs FOLDER] [--code 12:48]
signoff sim signoff/paltick.toml gate --corner tt_0p70v_25c --out build/signoff-gate
```

`--code` skips the tuning. Under signoff the script takes `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` (which must hold btro, wtrn, bias, clkbuf and clkgate) and `$SIGNOFF_DIR`, and runs only at N = 12.

| Figure | Meaning |
|---|---|
| min_pulse_ps | shortest high or low pulse at clk_out over power-up, enable and disable, restart and reset, zero with any runt |
| min_high_ps, min_low_ps | the same for each level, runts aside |
| runts, runt_peak_pct | runts in the same cases, and the largest as a share of the supply |
| stray_edges | rising edges of clk_out while the gate must be shut: before the first oe rise, after the restart until oe rises, and from five cycles after the reset |
| sweep_min_pulse_ps | shortest pulse from the first oe rise to the fault case |
| powerup_peak_pct, restart_peak_pct, reset_peak_pct | highest clk_out, as a share of the supply, while the gate is shut in each case |
| reset_min_pulse_ps | shortest pulse from the restart's oe rise to the end |
| fault_min_pulse_ps, fault_runts | the same for the fault case |
| latency_min_cycles, latency_max_cycles | rising edges of ck at the gate after an oe edge, up to the first pulse after a rise or the first missing pulse after a fall |
| enable_phase_gap_pct, disable_phase_gap_pct | widest gap between the phases of the oe rises or falls in the sweep, as a share of the ck period |
| ck_ghz | ck frequency over the sweep |
| band, fine, tuning_runs, tuned_ghz | the code used and how it was found |
| vbn_v, vbn_settle_ns, en_after_settle_ns | vbn before en rises, the time from ben until vbn stays within 10 mV of it, and the margin before en |
| tuning_cpu_s, gate_cpu_s, cpu_s | ngspice CPU time of the tuning runs, the main run and both |

A latency of 2 means that oe crossed half supply between a ck edge at the gate and the flops' own clock two inverters later, so that edge still sampled it.

## Results

Schematic, N = 12, from `signoff sim signoff/paltick.toml gate --corner CORNER --out build/signoff-gate`.

| Corner | min_pulse_ps | sweep_min_pulse_ps | reset_min_pulse_ps | fault_min_pulse_ps | runts | band, fine | ck_ghz | CPU (min) | Load |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 156.25 | 164.73 | 156.25 | 115.18 | 0 | 12, 48 | 2.9996 | 9.7 | 7 to 10 |
| ss_0p665v_125c | 161.16 | 161.16 | 161.56 | 0 (one runt) | 0 | 20, 25 | 2.9992 | 6.9 | 6 |
| ff_0p735v_m40c | 134.53 | 166.23 | 134.53 | 166.38 | 0 | 8, 39 | 2.9997 | 11.3 | 6 to 9 |

The specification's limit is 150 ps, and the fast corner misses it. Every enable and disable through oe gives whole ck pulses, 161.2 ps or longer at every corner. The short pulses come from the reset. The gate passes ck for about 1 ns after oe falls, while vreg already moves towards band 16 with a time constant of 0.3 to 0.7 ns. Band 16 at fine 32 runs at 3.27 GHz at typical and 3.79 GHz at the fast corner, where the last output pulses were 141.5 ps high and 134.5 ps low. At the slow corner band 16 is slower than 3.0 GHz. With the lines held until en falls and nothing else changed, the fast corner gave 166.23 ps, so the fix belongs in the logic (`doc/attempts/gate_pulse-1.rst`).

In the fault case en falls while the gate is open, and the gate cuts the pulse in flight. At typical that left 115.2 ps, at the slow corner a runt that reached 32 % of the supply, and at the fast corner en fell while ck was low and the pulse was whole. The cut depends only on the phase of en.

### Cost

The plan allows 3 CPU minutes a corner, and the bench takes 6.9 to 11.3, with the machine loaded to 6 to 10 runs on 8 cores. One or two tuning runs take 0.4 to 1.8 minutes. The main run simulates 135.9 ns of a circuit of 338 transistors in 6.5 to 9.4 minutes. About 65 ns of that has the ring running at 2 to 3 ps a step, of which the sweep is 43 ns, and the 64 ns wait for the bias costs about 1.2 minutes at the 10 ps cap.

Not run: the crossings and doubled wire loads, threshold mismatch (the duty bench covers the gate under mismatch), and a metastability analysis of the synchroniser.
