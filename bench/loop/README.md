# Loop bench

The loop bench closes the Paltick loop at N = 12 (3.0 GHz) with every analog block as transistors and the logic (`paltick_logic`, `build/cosim/paltick_logic.so`) co-simulated through d_cosim. It is the `loop` mode of `bench/model/pll.py`, the script of the `model` bench: it makes the same block runs and the same behavioural cold start in every run, and goes on from the calibration that the cold start ends with (band, whole fine word, loop-gain scale) to the transistor deck. The deck starts from that state through the logic's manual mode, with the divider edge 100 to 120 ps behind the reference at the first tracking edge, and tracks for 56 reference cycles, 11 past the rise of the logic's `locked` at typical. The behavioural loop then takes the same start and the same phase step, and the two time-error sequences are compared.

## Running

| Where | Command |
|---|---|
| signoff, one corner | `signoff sim signoff/paltick.toml loop --corner tt_0p70v_25c --out build/signoff-NAME` |
| outside signoff | `python3 bench/model/pll.py loop --corner tt_0p70v_25c [--folder DIR]` |
| lock plot | `python3 bench/loop/plot_lock.py DIR --out doc/plots/lock_tt.png` |

Outside signoff the header comes from `bench/common/corner.py` and the blocks from `spice/`, and the run folder defaults to `runs/local/loop/CORNER_n12`. Under signoff the bench reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`, and drops the `.include` lines of `spice/bdco.sp` and `spice/paltick.sp`. Its entry in `signoff/paltick.toml` lists all eight leaves in `cell`, because the netlist holds only the listed cells. `make` must have built the logic (`cosim`) and the Verilog-A oscillator (`model`). At most two ngspice runs go at once, the tdc and divider runs beside the oscillator runs. `--workers 1` gives one at a time, and so does `PALTICK_WORKERS=1` in the environment, which also reaches the script under signoff. The bench reads no result of another bench and keeps nothing between runs, so `cpu_min` is its whole cost.

## Sequence

| Step | Runs | What is done |
|---|---|---|
| Blocks | as the `model` bench (`model/README.md`) | bias operating point, oscillator curve, TDC step positions, divider delay |
| Cold start | behavioural loop, 4 ps cap | RATIO and CTRL written, run to lock; BAND_NOW, WORD_NOW and GAIN_NOW read back |
| Placement | transistor deck to 2.6 periods past the last fast edge | the first tracking edge is put 110 ps before a divider edge that finds the PFD idle |
| Tracking | transistor deck, 56 cycles | time errors, power, tones, the cycle at which `locked` rises |
| Model step | behavioural deck, 1 ps cap, placement and tracking | the same start error, the model's time errors |

Both tracking decks run the logic's manual start. Two reference edges with rst_n low reset the logic, and from the fifth edge the port writes CTRL (enable, relock and manual), BAND, WORD and GAIN. ben rises three edges after the CTRL write, en nineteen after it with BAND and WORD on the lines, and the filter tracks from the twenty-seventh edge on the comparison of the twenty-sixth, which is the first tracking edge. Until then the logic only counts and the filter holds its preset, so the reference edges before the first tracking edge come 0.2 ns apart, and the cycle into that edge is stretched so that it holds one divider edge. The ring therefore runs for about 5 ns before tracking, which settles vreg (0.3 to 0.8 ns).

A divider edge that falls within the PFD's reset pulse just before a reference edge makes that reference edge lost, and the PFD then leaves a divider edge pending into the first tracking cycle. The placement run therefore finds the first divider edges after en, and when one lies within 0.3 ns before the last fast edge, the six edges after en are drawn closer so that the last one comes 0.1 ns before it. The edges up to en are the same in every run, and the ring, which starts from its stopped state when en rises, reaches the tracking edge alike in the placement and the tracking run. The tracking edge is then put 110 ps before the first divider edge that a tri-state model of the PFD finds idle, less the reference buffer's delay (8 ps at typical).

The bench holds ben high from the start with the bias nodes at their operating point, and ORs its hold with the logic's ben. With ben from the logic alone, vbn fell from 0.46 to 0.26 V in the 2 ns before ben rose, was still 60 mV low 12 ns later, and the oscillator ran 30 MHz slow. The supplies rise from zero with a 30 ps time constant, because the dynamic PFD has no operating point of its own. A 0.2 ns linear ramp sagged vbn by 6 mV, and a linear ramp of any length stopped the fast corner at its end; the exponential rise sags vbn by 2 mV, which recovers to 0.8 mV by 10 ns.

The time step of every transistor run is capped at 3 ps, and at 2.5 ps at the fast corner, the oscillator runs included, because the oscillator's simulated frequency depends on the cap (0.39 of a fine code between 2 and 4 ps) and the preset is found on the same cap. At the fast corner the loop deck stopped on "timestep too small" at 4 ps at the start and at 3 ps in the first tracking cycles, with no node named. With the present blocks a 3 ps cap stops 0.12 ns into the placement run, also with `gmin=1e-15`, and 10.5 ns in with gear integration. A 3 ps cap costs about 5 % more Newton iterations a nanosecond than 4 ps (3.4 against 4.3 an accepted point), and 2 ps about 50 % more. At the fast corner the tracking run takes 68,397 points at 2.5 ps against 85,137 at 2 ps. Over whole runs a 4 ps cap took about a fifth fewer Newton iterations at the typical and slow corners, but moved their spur by up to 0.41 of its margin, and it stopped the fast corner 0.63 ns into the placement run, so the cap stays at 3 ps (section Simulation cost).

The reference is a PWL source with 20 ps edges behind 100 Ω and two kit inverters on a supply of their own. Every line from the logic into the IP (c0 to c2, m0 to m6, f0 to f62, p0 to p2, ben, en, oe and qen) is driven by its own `logic_driver` of `bench/common/driver.sp`, the output stage of the flow's port buffer, which inverts. A dac_bridge with 20 ps edges gives each driver the complement of its line, and the 80 drivers sit on a supply source of their own (`vdrive`), so `power_mw` is the IP's alone. Lines that hold still for the whole run are driven the same way. The logic's inputs enter through adc_bridge at half the supply, one bridge a line, and the output gate drives 20 fF.

The drivers add 160 devices to the 871 of the deck. The en line is driven like the others, so its edge follows from the load on the en pin, and the bench reports it rather than assuming it: the log gives the 10 to 90 % rise of en in the placement run, and `loop.json` keeps it as `en_rise`. With btro's enable device on the pin, as in the run below, en rose in 1.24 ns at typical and crossed half the supply 0.29 ns after the reference edge that raised it.

## Figures

| Figure | Definition |
|---|---|
| start_error_ps | fb crossing minus ref crossing of half the supply at the PFD inputs, at the first tracking edge (a lagging fb is positive) |
| settled_error_ps | largest absolute time error over the last ten of the 56 cycles |
| drift_ps | size of the slope of a least-squares line through the time errors of the last ten cycles, ps a cycle |
| power_mw | mean power from the IP supply over the last ten cycles, reference buffer excluded |
| step_error_pct | rms difference of the behavioural and the transistor time errors over the first 12 cycles, as a share of the transistor's start error, which the behavioural run is placed to match |
| spur_dbc | sideband at the reference offset of the phase of ck over the last 16 cycles |
| tone_dbc, tone_mhz | the largest other sideband over the same cycles and its offset |
| locked_rose | 1 when the logic's `locked` rose in the tracking run, else 0 |
| locked_cycle | the reference cycle whose edge raised `locked`, counted from the first tracking edge as 0, printed only when it rose |
| band, fine_word, gain | the calibration that the cold start ended with, with which the deck starts |

The phase of ck is the time of each rising edge less a least-squares line through them, so a steady frequency error is not a tone. A window of 16 cycles puts the reference offset and every tone of the modulator (multiples of f_ref/16, 15.6 MHz) on bins. The limit cycle near f_ref/6 falls between bins and can read up to about 4 dB low, and a loop still settling in the window shows as a tone at the first bin. Over 24 cycles at typical the first bin read −32 dBc, from the last of the settling, against −48 dBc over 16.

The bench exits non-zero when ngspice fails or stops short, when a waveform or event file is missing or garbled, when an edge it needs is missing, when the oscillator runs do not settle or do not bracket the target, when the cold start does not lock, when `locked` rises before the first tracking edge, or when it falls again after rising. It then prints no figure. `loop.json` in the run folder keeps the per-cycle errors of both loops, the fine codes, the block figures and the CPU seconds, time points, Newton iterations and load of every run.

## Results

Schematic, on 2026-12-21 (UTC), `PALTICK_WORKERS=1 signoff sim signoff/paltick.toml loop --corner tt_0p70v_25c`, 56 tracking cycles, with the bench's own block runs and cold start (22:46 to 23:06):

| Figure | tt_0p70v_25c |
|---|---|
| band, fine_word, gain | 12, 49.25, 243 |
| k_fine_mhz, t_lsb_ps | 1.867, 7.455 |
| start_error_ps | 110.1 |
| settled_error_ps | 9.9 |
| drift_ps | 0.36 |
| power_mw | 5.29 |
| step_error_pct | 1.4 |
| spur_dbc | −79.2 |
| tone_dbc (tone_mhz) | −44.3 (46.9) |
| locked_cycle | 44 (43 in the behavioural loop) |

The error crosses zero at cycle 16 and stays between −10.8 and −13.9 ps from cycle 22 to 45, with the fine code dithering between 49 and 50. It then eases to −6 to −10 ps over the last ten cycles, and the behavioural loop does the same (−6 to −10 ps), which is where `drift_ps` comes from. `locked` rose on the edge of cycle 44, so the run ends eleven cycles after it. The slow and fast corners have not been run with 56 cycles. The runs below tracked for 40 cycles.

Schematic, final circuits and logic, on 2026-12-20 (UTC): at typical `python3 bench/model/pll.py loop --corner tt_0p70v_25c --workers 1` with its run folder outside the repository, at the slow and fast corners `signoff sim signoff/paltick.toml loop --corner CORNER`.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| band, fine_word, gain | 12, 49.25, 243 | 20, 26.76, 684 | 8, 40.00, 117 |
| start_error_ps | 110.0 | 110.0 | 110.0 |
| settled_error_ps | 14.9 | 15.9 | 16.1 |
| drift_ps | 0.03 | 0.35 | 0.14 |
| power_mw | 5.26 | 4.81 | 5.93 |
| step_error_pct | 1.5 | 1.5 | 4.2 |
| spur_dbc | −70.5 | −70.4 | −70.4 |
| tone_dbc (tone_mhz) | −45.5 (78.1) | −39.0 (31.3) | −39.7 (31.3) |
| run | 19:14 to 19:59, `final_loop_tt` | 20:41 to 21:28, `signoff sim` | 22:30 to 23:33, the `signoff run` of `.ci/run` |

The error holds near −14 ps at typical over the last cycles with the fine code dithering between 49 and 50. The behavioural loop, started the same way with the same step, holds at −12 to −13 ps and follows the transistors within 2.5 ps over the first 12 cycles. The z-domain model with the typical corner's measured steps, fine step and calibrated gain holds at −13.0 ps over the last 16 of 40 cycles (`python3 model/zdomain.py --hold`), against −13.6 ps on transistors.

## Simulation cost

### Saved vectors, tolerances and the step cap

Every transistor run saves only the vectors that it writes out, which for the tracking deck are v(ref), v(fb), i(vip) and v(xpll.ck). A run that stops on lock also saves v(locked). Without a save line ngspice keeps every node voltage and branch current of the deck, about 22 kB an accepted point, or about 1.8 GB for a tracking deck of 80,000 points. ngspice drops a vector from the save line without a message when the deck does not hold it, but wrdata then reports it as missing and the run fails. The behavioural decks that write no vector keep them all, because an empty save aborts the run.

The whole bench was run with `PALTICK_WORKERS=1 signoff sim signoff/paltick.toml loop --corner CORNER` on 2026-12-22 (UTC), three corners at once on the shared machine, with the cap of the section Sequence (3 ps, 2.5 ps at the fast corner) unless the row says otherwise. The first row is the CI run of ac90679, which had no save line. Costs are those of the tracking deck, with ngspice's peak program size and the one-minute load at its start.

| Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| CI run of ac90679 | 281,721 iterations, 3.59 ms, 2,214 MB (8.6) | 275,000 iterations, 3.54 ms, 2,290 MB (7.1) | 344,746 iterations, 3.59 ms, 2,627 MB (7.3) |
| save line (05:16 to 05:59) | 281,721 iterations, 2.95 ms, 449 MB (11.3) | 275,000 iterations, 2.96 ms, 449 MB (11.3) | 344,746 iterations, 3.07 ms, 514 MB (9.0) |
| save line, `option xtrtol=7` (04:46 to 05:09) | 281,462 iterations, 3.04 ms, 385 MB (7.0) | 274,591 iterations, 3.04 ms, 321 MB (7.0) | 343,398 iterations, 3.04 ms, 514 MB (7.2) |
| save line, xtrtol=7, 4 ps cap (05:11 to 05:30) | 230,989 iterations, 2.95 ms, 512 MB (8.7) | 216,125 iterations, 2.99 ms, 512 MB (8.8) | stopped on "timestep too small" 0.63 ns into the placement run |
| whole bench, CPU min, in the row order above | 20.45, 17.02, 17.44, 14.09 | 19.80, 16.80, 17.20, 13.37 | 24.64, 21.06, 21.03, stopped |

The save line moved no figure and no iteration count at any corner, and the save-line runs print the figures of the CI run to the last digit. The tracking deck of the save-line run at typical was run twice more side by side (06:01 to 06:15, load 5.2), once as written and once without its save line. Both wrote the same waveform and event files in 281,721 iterations. The peak resident size of ngspice (VmHWM, sampled every 10 s) was 28 MB with the save line against 1.82 GB without it, and the CPU time 805 against 790 s. The save line therefore saves memory and not time, and the lower cost an iteration of the save-line rows against the CI run is the machine's.

Any XSPICE device makes ngspice cut trtol to 1 for the whole deck, and `option xtrtol=7` puts back the default. It saved 0.1 to 0.4 % of the tracking deck's iterations. At the typical and slow corners it moved no figure by more than 0.015 of its margin, but at the fast corner the fine code of cycle 19 came out 41 instead of 42, the dither ran in another order from there, the error differed by up to 3.6 ps, and drift_ps moved from 0.617 to 0.219 and spur_dbc from −71.2 to −82.7 dBc. The deck therefore keeps trtol at 1.

The 4 ps cap was measured against the row with the same save line and xtrtol. The cap changes the oscillator runs too, so the cold start ended elsewhere (fine_word 51.56 against 51.20 at typical, 32.13 against 31.30 at slow).

| Figure, margin | tt, 3 ps | tt, 4 ps | ss, 3 ps | ss, 4 ps |
|---|---|---|---|---|
| settled_error_ps, 30 at most | 9.306 | 13.134 (0.19 of the margin) | 11.222 | 11.437 (0.01) |
| drift_ps, 1.0 at most | 0.001 | 0.349 (0.35) | 0.291 | 0.296 (0.01) |
| start_error_ps, 100 at least | 110.072 | 110.228 (0.02) | 110.030 | 109.149 (0.09) |
| power_mw, 30 at most | 5.301 | 5.302 (0.00) | 4.860 | 4.862 (0.00) |
| step_error_pct, 20 at most | 3.013 | 2.316 (0.04) | 1.074 | 0.659 (0.02) |
| spur_dbc, −35 at most | −68.738 | −82.422 (0.41) | −64.779 | −72.831 (0.27) |
| locked_cycle | 44 | 44 | 41 | 41 |

### Device evaluations

The tracking deck holds 1,082 BSIM-CMG instances: 918 in the IP (tdc 284, wtrn 224, div 149, clkbuf 91, clkgate 62, btro 49, pfd 46, bias 13), 160 in the line drivers and 4 in the reference buffer. ngspice evaluates every OSDI instance at every Newton iteration, because its device bypass does not reach OSDI models. With `option bypass=1` the placement deck at typical gave the same waveform to the last digit in the same 18,958 iterations (54.6 against 56.5 CPU s at load 11), so the option is not set. Most drivers of the lines that hold still during tracking (c0 to c2, m0 to m6, p0 to p2, ben, en and qen) switch before it, and the en edge they give is a reported figure. At typical seven of those lines (c2, m4 to m6, p0, p1 and qen) never switched in the whole run, but their 14 devices are 1.3 % of the deck, well inside the spread of the cost an iteration between runs of the same deck (2.95 to 3.59 ms), so they stay in the deck. oe rises during tracking, when the loop locks.

### Earlier runs

The 56-cycle run at typical took 18.9 CPU minutes and 18.9 minutes wall, with the machine's one-minute load between 3.5 and 8.1. Two more runs of the same command printed the same figures to the last digit, with the same points and iterations in every ngspice run:

| Run (UTC) | CPU min | wall min | load | tracking deck |
|---|---|---|---|---|
| 22:46 to 23:06 | 18.85 | 18.9 | 3.5 to 8.1 | 946.6 s, 3.15 ms an iteration |
| 23:10 to 23:29 | 19.00 | 19.0 | 5.3 to 7.5 | 945.5 s, 3.15 ms an iteration |
| 23:31 to 23:50 | 19.16 | 19.2 | 4.5 to 7.0 | 961.1 s, 3.20 ms an iteration |

`doc/plots/lock_tt.png` comes from the last of these runs (`python3 bench/loop/plot_lock.py`), with the rise of `locked` marked.

| Run | CPU s | points | Newton iterations | ms an iteration | load at start |
|---|---|---|---|---|---|
| bias operating point | 0.01 | | | | 3.5 |
| oscillator runs, 4 | 48.5 | 3,675 each | 12,285 to 12,699 | 0.95 to 1.00 | 3.5 to 4.5 |
| tdc run | 46.7 | 12,556 | 53,244 | 0.88 | 5.5 |
| divider run | 6.1 | 3,901 | 11,049 | 0.55 | 6.0 |
| behavioural cold start | 21.8 | 1,901,484 | 4,195,350 | 0.005 | 6.0 |
| transistor placement | 59.3 | 6,008 | 20,308 | 2.92 | 6.5 |
| transistor tracking | 946.6 | 79,123 | 300,134 | 3.15 | 6.1 |
| behavioural placement and step | 2.2 | 253,039 | 527,530 | 0.004 | 5.9 |

The tracking deck takes 44 % more Newton iterations for 56 cycles than for 40 (208,508 in the CI run below). Its cost an iteration was 3.15 ms here against 11 ms in that CI run at a similar load, so the cost of a run must be judged by its iterations and its ms an iteration together.

CPU seconds are the ngspice child's user and system time, with the machine's one-minute load at the start of the run. The machine was shared. At typical the tracking deck ran at 9.9 ms an iteration, against about 5.1 ms in the CI run of the first loop (24.3 minutes for 288,413 iterations).

| Run | tt (load) | ss (load) | ff, CI run (load) |
|---|---|---|---|
| oscillator runs | 167 s, 4 runs (9.4 to 10.1) | 276 s, 5 runs (1.5 to 11.1) | 247 s, 4 runs (6.8 to 10.0) |
| tdc run | 147 s, 11,582 points (9.6) | 198 s, 10,787 points (1.5) | 170 s, 12,980 points (9.8) |
| divider run | 16 s (8.2) | 27 s (11.2) | 20 s (8.9) |
| behavioural cold start | 92 s, 1.90 M points (7.9) | 143 s, 1.99 M points (10.5) | 100 s, 1.99 M points (6.8) |
| transistor placement | 168 s, 6,028 points, 20,109 iterations (7.3) | 217 s, 6,021 points (9.2) | 255 s, 8,769 points (5.4) |
| transistor tracking | 2,064 s, 57,710 points, 208,575 iterations (6.1) | 2,009 s, 58,051 points (8.6 to 2.0) | 3,087 s, 85,137 points (3.4 to 1.0) |
| behavioural placement and step | 10 s (5.8) | 9 s (2.0) | 9 s (1.0) |
| whole bench | 44.4 CPU min, 45.2 min wall | 48.0 CPU min, 46.7 min wall | 64.8 CPU min, 62.3 min wall |

In the `signoff run` of `.ci/run` on a clean clone of 2754bdd (2026-12-21, loop runs from 17:54 to 18:51 UTC) every loop run took its block measurements and cold start from the `model` run at N = 12 of its corner, and the fast corner ran at the 2.5 ps cap.

| Figure or run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| band, fine_word, gain | 12, 49.25, 243 | 20, 26.76, 667 | 8, 40.00, 122 |
| start_error_ps, settled_error_ps, drift_ps | 110.0, 13.7, 0.07 | 110.0, 13.6, 0.19 | 110.3, 14.2, 0.27 |
| power_mw, step_error_pct, spur_dbc | 5.25, 1.0, −70.5 | 4.81, 1.1, −85.9 | 5.93, 3.2, −73.7 |
| transistor placement | 207 s, 6,028 points (8.1) | 223 s, 6,021 points (8.1) | 285 s, 7,129 points (8.1) |
| transistor tracking | 2,303 s, 57,700 points, 208,508 iterations (8.1) | 2,281 s, 58,045 points, 201,834 iterations (8.0) | 2,827 s, 68,397 points, 254,392 iterations (7.3) |
| whole bench | 42.0 CPU min, 42.2 min wall | 41.9 CPU min, 42.1 min wall | 52.0 CPU min, 52.3 min wall |

The transistor deck needs 229,000 Newton iterations at typical for placement and tracking, against 288,413 for the first loop's tracking deck alone at a 2 ps cap, because the edges before tracking come every 0.2 ns while the logic only counts, and the cap is 3 ps. At the CI run's cost an iteration, the whole bench would take about 23 CPU minutes at typical; on this machine at its load of the day it took 44. A two-run form (a settling run with behavioural oscillator and divider, and ten transistor cycles started in lock) was estimated from its device counts and run lengths at about 34 CPU minutes on the same machine and was not built, because it would not reach 25 minutes either and shows less than the whole loop.

At the fast corner (`signoff sim signoff/paltick.toml loop --corner ff_0p735v_m40c`, 2026-12-22, 00:33 to 00:54 UTC) `locked` had not risen by the end of the 56 cycles. After the 110 ps start the error parks at −14 to −17 ps from cycle 25 to 45 and eases to −9 ps by the end, while the lock detector waits for 32 cycles with |t| ≤ 2 in which the lead flag has taken both signs, and the fast corner's LSB is 5.72 ps, so −14 ps is a code of −3. The park is the slow tail of the integral path after the large start step, which a cold start does not have. The bench printed `locked_rose = 0` there. With the present filter and kcal, locked rose at cycles 44, 41 and 45 at tt, ss and ff in the CI run of 2637649 (settled errors 12.1, 10.4 and 13.1 ps).
