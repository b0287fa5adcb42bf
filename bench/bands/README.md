# Bands

The bands testbench measures the oscillator as the loop runs it. `bdco` (the ring `btro` supplied through the network `wtrn`) takes vbn from the bias block, its tap is loaded by `clkbuf`, and ck is loaded by the inputs that follow it in the loop. Every band is run at fine codes 0 and 63, which gives the range, the overlap of adjacent bands, the fine step of each band and the band step at the rail. The band and fine word for 3.0 GHz are then found, and the supply pushing is measured there. Last, an operating point of the network alone, with vreg held at its 3.0 GHz level, gives the band step from the element currents, nominal and under threshold mismatch.

## Testbench

`bands.sp` is the deck of one point. Its parts are listed below.

| Part | Circuit |
|---|---|
| supply | one source at {vdd + dv}, with dv = 0 except for the pushing |
| bias | `bias`, ben high through 100 Ω |
| oscillator | `bdco`, en high through 100 Ω, every c, m and f line from the supply or ground through 100 Ω |
| restorer | `clkbuf` on tap, enabled |
| ck load | one inverter of 12 p and 12 n fins for the gate fins on ck in `div`, one of 6 p and 9 n fins for those in `clkgate` (nmos_lvt and pmos_lvt, 20 nm) |
| wire loads | cwire·cfactor on vbn, tap, ck, en, ben and both load outputs |

The ck load is made of kit transistors in place of the divider and the gate themselves, because those two blocks are not cells of this bench and the divider's ports are about to change. Its gate fins are those of the devices on ck in `spice/div.sp` and `spice/clkgate.sp`.

The bias nodes start at their operating point, which an `op` run of `bias` and `clkbuf` gives at each supply. The first point of a corner starts the ring mid-cycle from a typical table of vreg and the ring ground. Every later point starts from the final state of the nearest point already run, with vreg and the ring ground set from a quadratic fit in the square root of the network weight through the four nearest points of the same coarse group. vbn is carried over from that point as well, because it settles through the large footer gate with a time constant of tens of nanoseconds. The points run in order of network weight, two at a time, and each pair starts only from the pairs before it, so the figures depend neither on which run ends first nor on the number of workers. With one worker the second point of a pair once started from the first, which changed the band steps by up to 0.019 code at typical and 0.034 at the slow corner, and at the fast corner stopped band 10 at fine 63 in its operating point (gmin stepping failed). The fast corner with one worker now gives the figures and iterations of two workers exactly.

A run lasts 1.0 ns of settling and a window of at least 1.5 ns and 4.2 expected periods. The frequency is the mean over the rising crossings of tap's mid level inside the window, each placed on the cubic through the two samples either side. The point has settled when twice the relative change of vreg's mean from the first half of the window to the second is under 2e-5 (the frequency moves with vreg at a log slope under 2) and the mean period changes by less than 1e-4 between the halves. Otherwise it is continued from its own final state for another window, at most five runs in all. The period is not used for the fine test, because with a fixed step it beats with the time grid: one period differs from the next by up to 2e-5 at typical and 7e-5 at the slow corner (band 7, fine 63, 2.29 GHz), in a pattern that repeats every 6 to 12 periods. The time step is capped at 2 ps with trap integration. A 4 ps cap moved the frequency of a point by −2.6e-4 at typical and −2.4e-4 at the slow corner and took 53 to 58 % of its iterations, but a 3 or 4 ps cap stopped with a time step too small 0.2 to 0.4 ns into band 31 at fine 63 at the fast corner (4.8 GHz), so the cap stays at 2 ps. Half the settling (0.5 ns) sent 36 of the first 40 points at typical into a second run, against 27 of all 68 with 1.0 ns, so it costs more than it saves. A run saves only the vectors of its table and the nodes of its final state, because ngspice otherwise keeps every node at every point.

The head node of the network (vsw) and the base element's inner node (xb) get a `.nodeset` from the nearest run. Without it the operating point under `.ic` once settled on a false solution with vsw near ground and xb thousands of volts below it (fast corner, band 18, fine 16). A `.nodeset` on every element node made one continuation fail to converge, so only these two are set.

## Band step at the rail

When the loop drifts to a rail of the fine range, the logic moves one band and shifts the integrator by the network's ratio, 42 fine codes. The band step S(b) between bands b and b + 1 is the fine-code shift that keeps the frequency across that move. Band b at fine 63 matches band b + 1 at fine 63 − S(b), and band b + 1 at fine 0 matches band b at fine S(b). It is taken from the four points that the bench runs as

    S(b) = (f(b+1, 0) − f(b, 0) + f(b+1, 63) − f(b, 63)) / (s(b) + s(b+1)),    s(b) = (f(b, 63) − f(b, 0)) / 63

which is the same as 63 less the overlap f(b, 63) − f(b+1, 0) over the mean fine slope of the two bands. The overlap lies in the middle of the weights that the two bands span, so the mean slope is that of the overlap wherever the frequency is a quadratic of the network's weight, and the estimate is then exact. On the tables of all three corners it lies within 0.11 code of the shift found on a quartic through fine 0, 16, 32, 48 and 63 of each band, which `tests/test_bands.py` checks. The logic's shift is off by S(b) − 42 at boundary b, and the largest difference between adjacent steps, |S(b+1) − S(b)|, must be at most 2 codes.

## Band step under mismatch

The deck of the network's operating point holds vreg with a source at its 3.0 GHz level, the vreg of the two points that bracket fine_word_3ghz taken on the line between them. Every line and en are high, so every element conducts, and the current of each element is read from its resistor. The head switch then carries the whole network, and its node sits lower than in any band. At typical with vreg at 0.27 V it sat at 0.681 V against 0.689 V with band 15 at fine 63, and the nominal ratio moved by under 1e-5 code (2026-12-21). Every transistor of the network takes a threshold shift (delvtrand) drawn from its device name and the seed, the same draw as in the duty bench, with the corner's vt_sigma (SIGNOFF_VT_SIGMA, 20 mV) for seeds 1 to mc_seeds (SIGNOFF_MC_SEEDS, 30). Note that a device takes the same sigma whatever its fins, so the 672-fin switch of a coarse element moves as much as a single fin.

The element that switches on at boundary b is medium element b mod 8, or at a coarse boundary (b mod 8 = 7) coarse element b div 8 less the seven medium elements that switch off. The step is its current over the mean current of the fine elements that it replaces, which are f21 to f62 at the top rail and f0 to f41 at the bottom rail. Both rails are taken at every boundary. The deviation is the step of a seed less the nominal network's step at the same boundary and rail. If it exceeds 1 code, the logic must measure the step in place of taking the ratio.

Each seed has a deck of its own, with its shifted copy of the network renamed (for example `wtrn_s07`). One deck of every seed took 4 CPU minutes at typical, nearly all of it in the ordering of the matrix by ngspice's default solver. The inner nodes get a `.nodeset` (gates low, the head 15 mV below the supply, each element's inner node where its resistor takes 90 % of the drop), because without it one seed ran through gmin and source stepping into a failed operating point. Every deck then converges in 6 iterations, and the 31 decks take about 3 CPU seconds.

## Failures

A point fails when ngspice exits with an error or prints one, when its waves stop short of the stop time or are missing or garbled, when tap swings less than 0.1 V, when fewer than four tap periods fall in the window, when ck does not reach 80 % and 20 % of the supply, when a ring period holds other than one ck rising edge, or when the drift persists over five runs. A mismatch point fails when ngspice fails to find the operating point or prints an error, or when the current of an element is missing, unreadable or not positive. The bench then exits with 1.

## Running

| Where | Command |
|---|---|
| signoff | `signoff sim signoff/paltick.toml bands --corner tt_0p70v_25c --out build/signoff-NAME` |
| outside signoff | `python3 bench/bands/bands.py --corner tt_0p70v_25c [--at cwire=0.3e-15]` |
| tables for the logic bench | `python3 bench/bands/bands.py --table tt_0p70v_25c` |
| band step under mismatch alone | `python3 bench/bands/bands.py --corner tt_0p70v_25c --mismatch 0.281` (vreg in V) |
| tuning plots | `python3 bench/bands/plot.py` |

Outside signoff the header comes from `bench/common/corner.py`, the leaves from `spice/`, and the run folders go under `runs/bands/` (`--folder`). At most two ngspice runs go at once (`--workers 1` or `BANDS_WORKERS=1` for one, the latter also under signoff). Under signoff the bench reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and the start-up file of `$SPICE_USERINIT_DIR`, works in `$SIGNOFF_DIR`, and refuses `--corner`, `--table` and `--at`.

`--table CORNER` runs every band at fine codes 0, 16, 32, 48 and 63 and writes `tests/cases/tables/dco_CORNER.csv`. Its first line names the command, and its rows are `band,fine,frequency_hz`. `plot.py` draws `doc/plots/tuning_CORNER.png` from each table.

## Figures

| Figure | Definition |
|---|---|
| fmin_ghz | band 0 at fine 0 |
| fmax_ghz | band 31 at fine 63 |
| overlap_pct | least (f_high(b) − f_low(b+1)) / (f_high(b) − f_low(b)) over adjacent bands that touch 2.0 to 3.0 GHz, f_low and f_high at fine 0 and 63 |
| overlap_band | the band b of that pair |
| fine_step_mhz_bNN | (f_high − f_low) / 63 of band NN |
| band_2ghz, band_3ghz | band that holds the frequency with its fine word nearest 31.5, from fine 0 and 63 |
| fine_word_3ghz | fine word with its fraction that puts band_3ghz at 3.0 GHz, between two adjacent codes that bracket it |
| fine_step_3ghz_mhz | step between those two codes |
| pushing_code_3ghz | the fine code nearest fine_word_3ghz |
| pushing_mhz_per_mv | frequency change from vdd − 5 mV to vdd + 5 mV at band_3ghz and pushing_code_3ghz, over 10 mV |
| band_step_codes_bNN | S(NN), the band step at the rail from band NN to band NN + 1, in fine codes |
| band_step_min_codes, band_step_max_codes | least and largest S(b) |
| band_step_difference_codes | largest \|S(b+1) − S(b)\| |
| band_step_difference_band | the band b + 1 that those two steps share |
| mc_vreg_v, mc_sigma_mv, mc_seeds | held vreg, threshold sigma and seed count of the mismatch points |
| mc_step_nominal_min_codes, mc_step_nominal_max_codes | least and largest step of the nominal network over boundaries and rails |
| mc_step_min_codes, mc_step_max_codes | least and largest step over seeds, boundaries and rails |
| mc_step_deviation_codes | largest \|deviation\| over seeds, boundaries and rails |
| mc_step_deviation_signed_codes, mc_step_deviation_seed, mc_step_deviation_band | that deviation with its sign, its seed and its boundary b |
| mc_step_deviation_medium_codes, mc_step_deviation_coarse_codes | largest \|deviation\| at medium and at coarse boundaries |
| mc_step_sigma_medium_codes, mc_step_sigma_coarse_codes | rms deviation at medium and at coarse boundaries |
| mc_step_difference_codes | largest \|S(b+1) − S(b)\| of one seed at one rail, over seeds |
| mc_step_difference_seed, mc_step_difference_band | its seed and the band b + 1 that the two steps share |
| runs, cpu_minutes, wall_minutes | points run, and the ngspice CPU time and elapsed time of the whole bench |
| iterations, ms_per_iteration | Newton iterations of every ngspice run, and CPU time over them |

A pair of bands touches 2.0 to 3.0 GHz when band b reaches 2.0 GHz at fine 63 and band b + 1 starts below 3.0 GHz at fine 0.

## Results

Schematic.

### Band step

The bench at each corner, run as `signoff sim signoff/paltick.toml bands --corner CORNER` with `BANDS_WORKERS=1` on 2026-12-21 between 22:45 and 23:08 UTC, while other runs kept the machine's load at 5 to 8. The mismatch figures are those of 30 seeds of 20 mV with vreg held at its 3.0 GHz level.

| Corner | band_step_min_codes | band_step_max_codes | band_step_difference_codes (band) | mc_vreg_v | mc_step_nominal (codes) | mc_step_min to max (codes) |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 41.989 | 42.091 | 0.072 (23) | 0.2796 | 41.994 to 42.057 | 39.24 to 44.32 |
| ss_0p665v_125c | 41.893 | 42.085 | 0.134 (11) | 0.3080 | 41.994 to 42.055 | 37.82 to 45.55 |
| ff_0p735v_m40c | 41.973 | 42.081 | 0.102 (30) | 0.2700 | 41.994 to 42.057 | 40.30 to 43.46 |

| Corner | deviation, medium (codes) | rms, medium (codes) | deviation, coarse (codes) | rms, coarse (codes) | worst seed (band) | mc_step_difference_codes (seed) |
|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.30 | 0.11 | 2.82 | 1.02 | 3 (15) | 2.88 (22) |
| ss_0p665v_125c | 0.45 | 0.17 | 4.24 | 1.56 | 3 (15) | 4.40 (22) |
| ff_0p735v_m40c | 0.19 | 0.07 | 1.76 | 0.64 | 3 (15) | 1.77 (22) |

| Corner | runs | cpu_minutes | iterations | ms_per_iteration |
|---|---|---|---|---|
| tt_0p70v_25c | 68 | 6.15 | 371,935 | 0.99 |
| ss_0p665v_125c | 68 | 6.92 | 416,957 | 1.00 |
| ff_0p735v_m40c | 69 | 5.49 | 310,941 | 1.06 |

The band step at the rail is 41.89 to 42.09 fine codes at every corner, and adjacent steps differ by at most 0.13 code. The nominal network gives 41.99 to 42.06, so the ratio of 42 holds to 0.1 code without mismatch. The lowest step, 41.89 at ss between bands 10 and 11, lies 0.12 code below its neighbours. There 0.12 code is 0.39 MHz, or 1.6e-4 of the frequency, shared among four points that each settle to 1e-4 in period, so the dip is within the bench's accuracy.

Mismatch moves the step at a medium boundary by at most 0.45 code, but at a coarse boundary (b = 7, 15 and 23) by up to 4.2 codes at ss, 2.8 at tt and 1.8 at ff. A coarse boundary switches a coarse element on and seven medium elements off, so its step is the difference of 336 and 294 fine elements, and 1 % of the coarse element's current is 3.4 codes (seed 3 takes 1.0 % from coarse element 1 at tt). The step therefore moves by more than 1 code at every corner, and the logic must measure the step at the coarse boundaries in place of taking the ratio. Note that every switch takes the sigma of one fin whatever its size, and that the resistors carry no mismatch.

The 31 mismatch decks of each corner converge in 6 Newton iterations each (186 in all) and take under 1 s of ngspice analysis time.

### Cost

Run as `BANDS_WORKERS=1 signoff sim -j 1 signoff/paltick.toml bands --corner CORNER` on 2026-12-22 between 05:57 and 06:18 UTC, one run at a time with the machine's load at 3 to 9, the bench printed the figures of the CI run of ac90679 (two workers) exactly, with the same Newton iterations.

| Corner | runs | Newton iterations | CPU (min) | ms an iteration | CI run of ac90679: CPU (min), ms an iteration |
|---|---|---|---|---|---|
| tt_0p70v_25c | 68 | 425,230 | 6.96 | 0.98 | 10.37, 1.46 |
| ss_0p665v_125c | 69 | 471,801 | 7.73 | 0.98 | 11.42, 1.45 |
| ff_0p735v_m40c | 68 | 334,981 | 5.39 | 0.96 | 8.25, 1.48 |

The plan allows 5 CPU minutes a corner, which is about 300,000 iterations at 1 ms. The first run of every point, 1.0 ns of settling and 1.5 ns or more of window at the 2 ps cap, takes about 4,200 transient iterations, and the first runs are 62 to 87 % of the bench's iterations. The remainder are the second and third runs of the points that had not settled (2 runs at the fast corner, 27 at typical and 40 at the slow corner) and the operating points under `.ic` that start every run (34,000 to 55,000 iterations in all). A larger cap, the lever that halved the gate bench's cost, stops the fast corner's top band, and a shorter settling costs more in second runs than it saves, so the bench stays above its plan at every corner, by 8 % at the fast corner and 55 % at the slow corner.

### Crossings

The same bench at the crossings of the corners, run through `python3 bench/margins/sweep.py crossings --only bands-CROSSING` (`signoff sim signoff/paltick.toml bands --corner CORNER --at ...`) on 2026-12-21 between 03:00 and 04:02 UTC, one crossing at a time with two ngspice runs each, while the doubled-wire sweep kept the machine's load at 10 to 13. The conditions of each crossing are those of `CROSSINGS` in `bench/margins/sweep.py`.

| Crossing | Corner and changes | fmin_ghz | fmax_ghz | overlap_pct (band) | band_2ghz | band_3ghz | fine_word_3ghz | pushing_mhz_per_mv | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|
| slow_cold | ss_0p665v_125c, temp=-40 | 1.136 | 3.719 | 32.39 (7) | 6 | 18 | 26.02 | 4.49 | 28.3 |
| fast_hot | ff_0p735v_m40c, temp=125, vdd=0.665 | 1.785 | 4.180 | 31.36 (0) | 0 | 9 | 41.65 | 3.39 | 19.9 |
| slow_passives_low | ss_0p665v_125c, rfactor=0.8, cfactor=0.8 | 1.637 | 3.825 | 31.55 (1) | 2 | 12 | 47.04 | 3.89 | 22.4 |
| fast_passives_high | ff_0p735v_m40c, rfactor=1.2, cfactor=1.2 | 1.211 | 4.029 | 32.38 (4) | 5 | 15 | 28.34 | 3.57 | 26.7 |

The bands cover 2.0 to 3.0 GHz with at least 31 % overlap at every crossing. The fast transistors at 125 °C and 0.665 V leave the least room below 2.0 GHz, where band 0 starts at 1.785 GHz.
