# Duty cycle under mismatch

`duty.py` measures the duty cycle at clk_out of the chain that the output sees in the IP, with a threshold shift on every transistor of the chain. The deck holds the bias block on vbn, the oscillator (`bdco`, that is `wtrn` supplying `btro`) at fixed band and fine codes, `clkbuf` on the tap, and `clkgate` with en and oe high into its 20 fF load. ck also carries 1.05 fF for the divider's input, which is the divider's charge over swing at the typical corner. The code lines, en, ben and oe are driven from the supply through 1 kΩ, and every top-level net carries its wire load.

| Block | Instance | Role in the deck |
|---|---|---|
| bias | xbias | vbn for the ring's footer |
| wtrn, btro | xdco (`bdco`) | the ring at the codes found for the target |
| clkbuf | xbuf | restores the tap to ck |
| clkgate | xgate | gates ck to clk_out, oe high |
| capacitors | Cdiv, Cload | 1.05 fF on ck, 20 fF on clk_out, both scaled by cfactor |

## Operating point

The target is 250 MHz times N, so 2.0 GHz at N = 8 and 3.0 GHz at N = 12. The bench takes the bias block's operating point from its own `op` run, then searches the band and fine code with short runs of nominal devices. Each run starts the ring mid-cycle with vreg, the ring ground and vbn at their expected levels, lets it settle for 3 ns and takes the frequency over 10 periods of ck. The band search runs fine code 32, scales a typical table of frequency against network weight by what the corner measured, and stops when the nearest band repeats. A secant on the fine code then picks the code nearest the target. If the run at the chosen codes still drifts by more than 2e-4 between the halves of its window, it is continued from its own final state. The final state of that run, every node of the five blocks, is the nominal operating point. Its clk_out duty cycle over the last 8 periods is printed as duty_nominal_pct.

## Seeds

Every seed is a run of 8 periods from the nominal operating point, with a 3 ps maximum step, using a copy of the netlist in which every transistor of `btro`, `wtrn`, `bias`, `clkbuf` and `clkgate` (404 in all) carries `delvtrand`, the BSIM-CMG instance parameter for a threshold shift. The shift of each transistor is drawn from a normal distribution of sigma vt_sigma (20 mV), seeded by the seed number together with a hash of the block and device names, so that a change in one block leaves the shifts of all other blocks as they were. Seeds 1 to mc_seeds (30) are run. A 3 ps step moved the duty cycle by less than 0.001 % against a 2 ps step and cut the run's CPU time by 38 % (one seed, typical, 3 GHz, with a candidate restorer of the same kind).

The duty cycle is taken at clk_out at vdd/2, rising edge to rising edge, over the whole periods that start after 3.75 periods, which are the last four. Every period must hold exactly one falling edge, every period must lie within 5 % of the median period, and the mean period within 15 % of the nominal one, because mismatch moves the ring by a few percent. The seeds start with the restorer's loop at its nominal state and the loop then settles in three to six periods, so a seed whose restorer offset is large is read slightly before it has fully settled. The error this leaves is toward the uncorrected value, which makes the figure pessimistic.

## Running

Under signoff the bench reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`, `$SIGNOFF_DIR`, `$SIGNOFF_RATIO`, `$SIGNOFF_VDD`, `$SIGNOFF_VT_SIGMA` and `$SIGNOFF_MC_SEEDS`, and runs one ngspice at a time, because signoff runs the two ratios of a corner side by side. Outside signoff it builds its own header and runs two at a time.

```
signoff sim signoff/paltick.toml duty --corner tt_0p70v_25c --out build/signoff-duty
python3 bench/duty/duty.py --corner ss_0p665v_125c --ratio 12 [--seeds 8] [--blocks clkbuf,clkgate] [--runs runs/local/duty]
```

`--blocks` limits the mismatch to some blocks. The bench exits non-zero when ngspice fails, when a run stops short of its stop time, when a waveform is missing or garbled, when the search does not settle, or when any seed fails.

| Figure | Meaning |
|---|---|
| duty_pct | clk_out duty cycle of one seed, printed once for each seed |
| duty_nominal_pct | the same without mismatch |
| duty_mean_pct, duty_sigma_pct | mean and sample standard deviation over the seeds |
| duty_low_pct, duty_high_pct | lowest and highest seed |
| band, fine, dco_ghz | codes and frequency of the nominal operating point |
| cpu_min, wall_min | ngspice CPU time and elapsed time of the whole bench |
| iterations, ms_per_iteration | Newton iterations of every ngspice run, and CPU time over them |

## Results

Schematic, `signoff sim signoff/paltick.toml duty --corner CORNER`, 2026-12-20, 30 seeds each. The load is the machine's one-minute load average at the start and end of the corner's run.

| Corner | N | Band, fine | GHz | Nominal (%) | Mean (%) | Sigma (%) | Lowest (%) | Highest (%) | CPU min | Load |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 8 | 3, 23 | 2.0005 | 50.63 | 50.52 | 0.57 | 49.41 | 52.11 | 11.4 | 5.2 to 5.5 |
| tt_0p70v_25c | 12 | 12, 49 | 2.9997 | 50.82 | 50.66 | 0.49 | 49.56 | 51.70 | 9.3 | 5.2 to 5.5 |
| ss_0p665v_125c | 8 | 4, 46 | 2.0000 | 50.73 | 50.60 | 0.55 | 49.38 | 51.68 | 12.3 | 5.7 to 7.0 |
| ss_0p665v_125c | 12 | 20, 26 | 2.9999 | 50.90 | 50.70 | 0.72 | 49.11 | 51.83 | 8.8 | 5.7 to 7.0 |
| ff_0p735v_m40c | 8 | 1, 49 | 1.9994 | 50.27 | 50.13 | 0.72 | 48.59 | 51.81 | 12.3 | 7.0 to 7.4 |
| ff_0p735v_m40c | 12 | 8, 40 | 3.0002 | 50.37 | 50.25 | 0.49 | 49.32 | 51.53 | 9.1 | 7.0 to 7.4 |

All 180 seeds lie within 48.59 and 52.11 %. Each corner took 11.5 to 12.5 minutes of elapsed time, with the two ratios running side by side. The CPU time of a ratio is 8.8 to 12.3 minutes against a budget of 10 (Paltick architecture, Budgets). The ratio 8 runs take longer because their periods are longer.

The decks save only the probes and, in the runs that hand on their state, the nodes of that state. Run as `signoff sim -j 1 signoff/paltick.toml duty --corner CORNER` on 2026-12-22, one run at a time with the machine's load at 3 to 10, the bench printed the same figures, seed for seed, as the CI run of ac90679 at every corner and ratio, at the cost below.

| Corner | N | Newton iterations | CPU (min) | ms an iteration | CPU in the CI run of ac90679 (min) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 8 | 177,809 | 3.31 | 1.12 | 4.08 |
| tt_0p70v_25c | 12 | 141,808 | 2.65 | 1.12 | 3.35 |
| ss_0p665v_125c | 8 | 190,461 | 3.54 | 1.12 | 4.41 |
| ss_0p665v_125c | 12 | 135,950 | 2.59 | 1.15 | 3.09 |
| ff_0p735v_m40c | 8 | 198,213 | 3.64 | 1.10 | 4.65 |
| ff_0p735v_m40c | 12 | 149,013 | 2.80 | 1.13 | 3.47 |

A corner, both ratios, takes 6.0 to 6.4 CPU minutes (319,617 to 347,226 iterations) against the plan's 10. The CI run kept about eight jobs on eight cores, so its CPU minutes include that load, and it printed no iterations.

The same seeds split into the duty cycle of ck and what the gate adds to it (ck read over the same periods at vdd/2):

| Corner | N | ck mean (%) | ck sigma (%) | gate adds, mean (%) | gate adds, sigma (%) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 8 | 50.38 | 0.53 | +0.14 | 0.30 |
| tt_0p70v_25c | 12 | 50.45 | 0.37 | +0.21 | 0.45 |
| ss_0p665v_125c | 8 | 50.73 | 0.40 | −0.13 | 0.51 |
| ss_0p665v_125c | 12 | 50.92 | 0.38 | −0.21 | 0.77 |
| ff_0p735v_m40c | 8 | 49.93 | 0.69 | +0.20 | 0.18 |
| ff_0p735v_m40c | 12 | 49.96 | 0.45 | +0.29 | 0.26 |

With the mismatch on some blocks only (`--blocks`), typical corner, N = 12, 8 seeds each, clk_out:

| Mismatch on | Sigma (%) | Lowest to highest (%) |
|---|---|---|
| btro, wtrn, bias | 0.18 | 50.52 to 50.97 |
| clkbuf | 0.34 | 50.18 to 51.06 |
| clkgate | 0.43 | 50.10 to 51.31 |

On the same ring seeds the tap's own duty cycle at its mean level spreads by 1.84 % sigma. The earlier restorer (one self-biased inverter behind 2 fF) passed 1.38 % of it to ck on the same seeds, and its own mismatch added 0.72 % at clk_out (an earlier version of this bench, 10 periods a seed read from the third, with the earlier gate).
