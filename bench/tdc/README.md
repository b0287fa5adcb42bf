# PFD and TDC

The phase detector of Paltick is a dynamic PFD followed by a 16-stage delay-line TDC. Both are transistor schematics in `spice/pfd.sp` and `spice/tdc.sp`, and the testbench in this folder measures them together.

## PFD

Each side of the PFD has an armed node (`au`, `ad`) that is precharged while its clock is low, and a dynamic output node (`bu`, `bd`) that discharges on the rising clock edge while the side is armed. The output inverters drive `up` and `dn`. When both outputs are high, a NOR of `bu` and `bd`, delayed by seven long-channel rvt inverters, discharges both armed nodes and ends both pulses. The delay holds `up` and `dn` high for about 100 ps at zero phase error at typical, so both reach full swing and there is no dead zone. It also outlasts the TDC sampling window, by at least 35 ps at every crossing and at every corner with doubled wire loads (crossings and wires table below), which the TDC relies on.

Weak keepers (rvt, 40 nm, one fin) hold every dynamic node. The output nodes `bu` and `bd` each have a weak inverter back from `up` and `dn`. The armed nodes are held high by a PMOS gated by the output node and held low by an NMOS stack gated by the output node and the side's own clock, so the low keeper is off while the node is precharged. The keepers matter when the divider stops: fb then stays high for as long as en is low, and without them `ad` leaked up after its last reset until `dn` reached 0.18 V in 40 ns (fast process, 125 °C), enough for the next reference edge to reset the detector with no fb edge. With them the detector holds its ref-first state through the stop, and the first fb edge after the restart ends that comparison.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| ref | in | reference from the input buffer |
| fb | in | divider output |
| up | out | rises on the ref edge |
| dn | out | rises on the fb edge |

## TDC

A NOR of `up` and `dn` starts the line on the first edge through a five-inverter start delay (three long-channel rvt inverters, a short lvt inverter and the line driver). The second and third inverters of the start delay and the second to fourth of the window chain are four fins wide, and their device on the timed edge is four one-fin devices in parallel, so that the threshold shifts of the four average (section Mismatch). The first inverter of the start delay has two fins, which keeps the two chains' delays alike. Each of the 16 stages has two inverters, so every tap rises and the LSB is one stage delay. A NAND of `up` and `dn` marks the later edge and starts a five-inverter window chain. The sampling window `p` opens on the first edge and closes at the end of the window chain. Each tap has a latch that is written through a clocked footer by the tap and by its complement, which is the internal node of the next stage. The window opens on the first edge so that every latch is cleared before the line runs. Without this, the latches that flip from the last code load the line differently and the transfer shows hysteresis of about half an LSB. A mutual-exclusion latch on `up` and `dn` decides `lead`, and its outputs are sampled by a latch of the same kind. The start delay and the window chain use the same rvt long-channel inverters, so they track over corners.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 0.7 V |
| up, dn | in | PFD outputs |
| t0 to t15 | out | thermometer code, t_i high when the line has passed stage i + 1 |
| lead | out | high when up rose first (ref early, the DCO must speed up) |

The code and `lead` change only after the next first edge and are valid within 160 ps of the later edge at every corner and crossing, and were valid within 208 ps at the slow corner with doubled wire loads on the 6-fin TDC. The logic reads code t as (t + 1/2) LSB, so the first step is placed near one LSB.

| Block | Devices |
|---|---|
| pfd | 46 |
| tdc | 284 (line 66, samplers 16 × 9 and 10 for lead, start, stop and window 56, mutual exclusion 8) |

## Testbench

`tran.sp` drives `ref` from a PULSE source and `fb` from a PWL source, both with 18 ps edges and each through two kit inverters, and loads every TDC output with a 0.5 fF stand-in for the logic's bridge. The PFD and TDC have a supply of their own, whose current gives the power. `transfer.py` writes the corner header and the stimulus into a run folder, runs ngspice and reads the raw file. Each reference cycle (250 MHz) carries one time error, dt = t(fb) − t(ref) at half the supply at the PFD inputs, and the sweep order is shuffled with a fixed seed so that a sampler that remembers the last code shows as a non-monotonic transfer. The code and `lead` are read at the falling `ref` edge, 2 ns after the rising edge.

```
python3 bench/tdc/transfer.py tt_0p70v_25c                  # full sweep, -150 to 150 ps, 2 ps steps within 40 ps
python3 bench/tdc/transfer.py ss_0p665v_125c --short        # -250 to 250 ps, 4 ps steps on the positive side
python3 bench/tdc/transfer.py tt_0p70v_25c --short --at cwire=0.3e-15
python3 -m pytest tests/test_tdc_transfer.py
```

The script prints the transfer, the step positions and LSB of each sign, the PFD pulses at zero error, the time after the later edge at which every output is within a tenth of the supply of its final level, and the power. The sampling window is read from the TDC's internal node `p`, whose falling edge closes it. The script exits with 1 when a check fails (non-monotonic code, bubbles, wrong `lead` sign beyond 2 ps, a first step outside 0.5 to 1.5 LSB, an output that moves within 1 ns of the sampling edge, `up` or `dn` under 95 % of the supply, `up` or `dn` falling before the window closes, power over 0.5 mW) and with 2 when ngspice fails, the run stops short or an edge is missing. It ends with these figures.

| Figure | Meaning |
|---|---|
| lsb_ps | mean LSB over the finely swept signs |
| code1_ps, first_step_lsb | the later of the two signs' code 1 positions, and that position in LSB |
| code16_ps | the later of the two signs' code 16 positions |
| pulse_ps | the shorter of `up` and `dn` at the point nearest zero error |
| window_ps | from the later of the `up` and `dn` rising edges to the window closing, at the same point |
| window_margin_ps | least time from the window closing to the earlier end of `up` and `dn`, over the sweep |
| valid_ps | latest time after the later edge at which an output settles, over the sweep |
| power_uw | supply power near zero error |
| failures | checks failed |

With `--short` the negative side is swept coarsely above 30 ps, so its code 16 position carries ±25 ps and code16_ps can be that side's midpoint.

The run starts from zero with `uic` and ramps the supplies, because the operating point either fails or leaves the TDC latches at their metastable point, and the PFD nodes `bu` and `bd` float while `ref` and `fb` are low. A larger deck that includes these blocks needs the same start or initial conditions on those nodes. The time step is capped at 20 ps with `chgtol=1e-16` and `trtol=1`. With the default tolerances the run stops with a time step too small on a floating stack node, and the measured edges move by up to 1 ps against a run capped at 1 ps.

## Results

Schematic, ngspice with one thread, all from the commands above, run on 2026-12-20 between 16:10 and 17:02 UTC with the machine's load near 8. The step positions are those of both signs of dt, which agreed within the sweep's resolution.

| Corner | Sweep | LSB (ps) | Code 1 from (ps) | First step (LSB) | Code 16 from (ps) | Valid after (ps) | Pulse at dt = 0 (ps) | Power (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | full | 7.70 | 7.0 ± 1.0 | 0.91 | 122.5 | 112 | 103 | 7.9 | 662 |
| ss_0p665v_125c | short | 10.40 | 10.1 ± 2.1 | 0.97 | 166 | 153 | 156 | 7.4 | 670 |
| ff_0p735v_m40c | short | 5.60 | 6.0 ± 2.0 | 1.07 | 90 | 67 | 71 | 9.0 | 715 |
| tt_0p70v_25c, cwire doubled | short | 9.07 | 10.0 ± 2.0 | 1.10 | 146 | 138 | 142 | 9.5 | 717 |

Every run passes every check. The short sweeps place the first step to ±2 ps only, so it was also swept in 1 ps steps on both signs with `--points`:

| Corner | Code 1 from, fb late (ps) | Code 1 from, fb early (ps) | First step (LSB) |
|---|---|---|---|
| tt_0p70v_25c | 7.5 | 7.5 | 0.97 |
| ss_0p665v_125c | 11.5 | 11.5 | 1.11 |
| ff_0p735v_m40c | 5.5 | 4.5 | 0.80 to 0.98 |
| tt_0p70v_25c, cwire doubled | 11.5 | 10.5 | 1.16 to 1.27 |

Each position is the midpoint of the last point with code 0 and the first with code 1, ±0.5 ps. The first step was at 1.20, 1.36 and 1.02 LSB at the three corners and at 1.60 LSB with the wire loads doubled, over the 1.5 LSB limit. The sampler's aperture grew by about 3 ps with the wire loads, and the start delay by 2 ps more than the window chain, because its fourth inverter (lvt, 40 nm, one fin) drove the line driver's long-channel gates and its own wire. That inverter is now 20 nm long, which takes 2.5 to 4.6 ps off the first step, and the window's closing NMOS has six fins in place of four, which closes the window earlier and puts the first step back near one LSB. With both changes the first step grows by 3 to 4 ps at typical when the wire loads are doubled, against 5 ps before, and by 6 to 7 ps at the slow corner (6-fin TDC, below). The power is the mean over the cycles within 5 ps of zero error, against a budget of 0.5 mW. Mismatch and device noise were not run on this bench.

The figures above are of the six-fin window. With the wire loads doubled the model bench's detector run then put the first step at 1.63 LSB on the fb-early side at the slow corner, and the first step spread from 0.63 to 1.63 LSB over the corners and both loads. The first step is the start delay, one stage and the samplers' setup, less the window chain. The setup grows like the line at slow corners, and more than the line with the wire load, because the latch nodes are driven by one fin. The window chain ended in the fall of `p`, a strong driver on 54 fins of fixed gate load, which slows least of all stages, so the window chain less the start delay stayed near 7 ps from ff to ss with doubled loads. The window's first inverter is now rvt (20 nm), which adds delay mostly at slow corners and with the wire load, q5's PMOS is rvt with three fins, and the closing NMOS has ten fins. The fb-early side stays a little larger, because fb reaches the PFD with a slower edge than the reference buffer gives (8.2 against 3.4 ps at ss with doubled loads), so dn lags up by about 1.8 ps there. With the ten-fin window, on 2026-12-21 between 04:00 and 04:40 UTC at a load of 12 to 16:

| Corner | Sweep | LSB (ps) | Code 1 from (ps) | First step (LSB) | Code 16 from (ps) | Valid after (ps) | Pulse at dt = 0 (ps) | Power (µW) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_0p665v_125c | short | 10.40 | 10.1 ± 2.1 | 0.97 | 166 | 152 | 156 | 7.5 | 532 |
| ff_0p735v_m40c | short | 5.60 | 6.0 ± 2.0 | 1.07 | 90 | 67 | 71 | 9.1 | 646 |
| tt_0p70v_25c, cwire doubled | short | 8.80 | 10.0 ± 2.0 | 1.14 | 142 | 151 | 142 | 9.6 | 748 |
| ss_0p665v_125c, cwire doubled | short | 12.53 | 14.1 ± 2.0 | 1.12 | 202 | 229 | 228 | 9.5 | 633 |

The model bench's detector run, which drives the PFD from the loop's reference buffer and an fb driver sized as the divider's, puts the first step at 0.72 to 1.31 LSB on both sides at tt, ss and ff with nominal and doubled wire loads (`doc/margins.rst` gives each corner). At the slow corner with doubled loads the valid time is 194 to 229 ps on the fb-late side, because the latch whose tap meets the window's close resolves slowly there. That is far inside the 2 ns before the logic reads the code. The lead flip at typical is −0.34 ps (`leadflip.py`, 1238 CPU s), against −0.36 ps with the six-fin window. The full sweep at typical and the 1 ps sweeps of the first step were not repeated with the ten-fin window.

### Crossings and doubled wire loads

The short sweep at the crossings of the corners, through `python3 bench/margins/sweep.py crossings --only tdc-CROSSING` (`transfer.py CORNER --short --at ... --run FOLDER`). The conditions of each crossing are those of `CROSSINGS` in `bench/margins/sweep.py`. Code 16 is the position on the finely swept side (fb late). The rows marked 6 fins ran on the TDC before its window chain changed (q1 and the pull-up of q5 in lvt, closing NMOS of six fins), between 03:03 and 04:37 UTC on 2026-12-21 at a load of 11 to 16. The rows marked 10 fins ran on the present `spice/tdc.sp` between 05:02 and 05:25 UTC at a load near 7.

| Case | TDC | LSB (ps) | Code 1 from (ps) | First step (LSB) | Code 16 from (ps) | Pulse at dt = 0 (ps) | Window (ps) | Window margin (ps) | Valid after (ps) | Power (µW) | CPU (min) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold (ss_0p665v_125c, temp=-40) | 10 fins | 8.80 | 10.0 ± 2.0 | 1.14 | 142 | 131 | 71 | 57 | 128 | 6.5 | 9.7 |
| fast_hot (ff_0p735v_m40c, temp=125, vdd=0.665) | 10 fins | 7.20 | 6.0 ± 2.0 | 0.83 | 114 | 96 | 52 | 41 | 90 | 8.8 | 9.9 |
| slow_passives_low (ss_0p665v_125c, rfactor=cfactor=0.8) | 10 fins | 9.33 | 10.0 ± 2.0 | 1.08 | 150 | 132 | 72 | 57 | 134 | 6.8 | 8.5 |
| fast_passives_high (ff_0p735v_m40c, rfactor=cfactor=1.2) | 10 fins | 6.13 | 6.0 ± 2.0 | 0.98 | 98 | 82 | 43 | 36 | 83 | 10.0 | 11.1 |
| slow_cold | 6 fins | 9.07 | 10.0 ± 2.0 | 1.11 | 146 | 131 | 69 | 59 | 134 | 6.4 | 10.9 |
| fast_hot | 6 fins | 7.20 | 6.0 ± 2.0 | 0.83 | 114 | 96 | 52 | 41 | 90 | 8.8 | 10.1 |
| slow_passives_low | 6 fins | 9.60 | 10.0 ± 2.0 | 1.05 | 154 | 132 | 71 | 58 | 133 | 6.7 | 8.9 |
| fast_passives_high | 6 fins | 6.13 | 6.0 ± 2.0 | 0.98 | 98 | 82 | 43 | 36 | 84 | 9.9 | 13.6 |
| tt_0p70v_25c, cwire=0.3e-15 | 6 fins | 9.07 | 10.0 ± 2.0 | 1.11 | 146 | 142 | 74 | 65 | 138 | 9.5 | 11.6 |
| ss_0p665v_125c, cwire=0.3e-15 | 6 fins | 12.53 | 18.0 ± 2.0 | 1.44 | 206 | 228 | 116 | 107 | 208 | 9.5 | 10.1 |
| ff_0p735v_m40c, cwire=0.3e-15 | 6 fins | 6.67 | 6.0 ± 2.0 | 0.90 | 106 | 92 | 48 | 41 | 84 | 10.8 | 13.4 |

The doubled-wire rows come from `python3 bench/margins/sweep.py wires --only tdc-CORNER`. Every run passes every check, and every one reaches code 16 well inside the sweep. The PFD pulse outlasts the window by 36 ps or more, and every output settles more than 1 ns before the sampling edge. The slow corner with doubled wire loads came closest to the first-step limit, so its first step was also swept in 1 ps steps with `--points` on the 6-fin TDC (3.0 CPU minutes). Code 1 started at 18.5 ps with fb late and at 17.5 ps with fb early (±0.5 ps), which is 1.48 and 1.40 LSB of that run's 12.53 ± 0.27 ps LSB, and up to 1.51 LSB within the LSB's own uncertainty. The same sweep at the fast corner with doubled wire loads (2.5 CPU minutes) put code 1 at 6.5 ps with fb late and 5.5 ps with fb early, 0.97 and 0.82 LSB. With the ten-fin window the same doubled-load sweeps (2026-12-21, 05:25 to 06:39 UTC, load 9 to 18) give a first step of 1.14, 1.12 and 0.90 LSB at tt, ss and ff, with the PFD pulse outlasting the window by 64, 104 and 41 ps, and every check passes. `doc/margins.rst` lists their figures.

## Mismatch

`bench/model/mismatch.py` runs the PFD and the TDC's front of 30 fixed seeds side by side in one transient, each copy behind its own reference buffer and fb driver as in the model bench's detector run, with a threshold shift (delvtrand) of 20 mV sigma on every transistor of both. The front (`tdc_front` in `spice/tdc.sp`) holds the start and window chains, the direction latch and its sampler, the first stage of the line with its sampler, the first inverter of the second stage and the footers of all 17 samplers, so the window carries its whole load. It has 104 of the TDC's 284 transistors, and `tdc` is the front and the rest of the line (`tdc_tail`). The shift of each device is drawn from the seed and the block and device names, as in the duty bench, so a front device takes the shift it had when the whole TDC was run. Copy 0 carries no shift. fb comes 40 ps late and then 40 ps early, with no cycle before them, and every copy's first tap time, window close and up and dn delays are read. A seed's step positions are the nominal positions of the detector run moved by what its first tap time less its window close moved against copy 0, and its lead flip moves with the skew of its up and dn delays. The stages after the first carry no mismatch in this run, so every later position moves with the first. The samplers' own offsets are taken as nominal. The code that each copy's front read (0 or 1) and its lead are checked against those its positions predict, and a code further than 1.5 ps from a step that disagrees is listed as a miss.

In the model bench at tt, ss and ff (`signoff sim signoff/paltick.toml model --corner CORNER`, 2026-12-22, 05:19 to 06:18 UTC), the mean, least and largest first step of the 30 seeds moved by at most 0.005 LSB against the whole TDC timed after a cycle at zero (the CI run of ac90679), and the same two seeds stayed the extremes. The run took 61 to 67 CPU seconds (3,317 to 3,942 Newton iterations at 17 to 19 ms, load 6.7 to 11), against 7.5 to 9 CPU minutes for the whole TDC. The code check now sees only the first sampler and the lead, so the codes listed as misses before (one at ff and two at ss, 1.6 to 2.7 ps from the nearest step) are no longer seen.

```
python3 bench/model/mismatch.py tt_0p70v_25c --run runs/local/mismatch/tt_0p70v_25c
```

It prints every seed's first steps and lead flip, the mean, sigma, least and largest value of every step position of both signs, and the first step of each seed in its own LSB (the mean of both signs, which is what the calibrated loop gain follows, since the PFD's skew moves the two signs' first steps in opposite directions). The model bench makes the same run in each of its runs and gives bandwidth and peaking at the seeds with the smallest and the largest first step (`bench/model/pll.py`). Each of the two seeds gets its own behavioural cold start with its step positions in the TDC stand-in, so kcal's loop-gain calibration reads that seed's quantiser and sets the gain scale, and the z-domain model then takes that scale, the fine step where that cold start locked and the seed's mean LSB. The figures are these.

| Figure | Meaning |
|---|---|
| tdc_first_mean_lsb, tdc_first_sigma_lsb, tdc_first_min_lsb, tdc_first_max_lsb | first step of the seeds (mean of both signs, in each seed's own LSB) |
| tdc_first_low_seed, tdc_first_high_seed | the seeds with the smallest and the largest first step |
| bw_seed_low_mhz, peaking_seed_low_db, bw_seed_high_mhz, peaking_seed_high_db | bandwidth and peaking after calibration at those two seeds |
| bw_mismatch_min_mhz, bw_mismatch_max_mhz, peaking_mismatch_db | the lower and higher of the two bandwidths and the larger peaking, for the bandwidth and peaking limits |
| tdc_code_misses, tdc_miss_ps | codes that the seeds' positions do not explain, and the largest distance of such a code from its nearest step |


With single-fin start and window chains the first step spread from 0.03 to 1.54 LSB at typical (sigma 0.33 LSB) and from 0 to 1.80 LSB at the slow corner (sigma 0.40 LSB), and seed 12 read code 1 from zero error on the fb-late side at both corners. A linear fit of the typical corner's first steps to the seeds' device shifts gave each long inverter of both chains 0.45 to 0.9 ps a sigma on its timed edge, and each other stage of the chains 0.3 to 0.7 ps, so the second and third inverters of the start delay and the second to fourth of the window chain are now four fins wide, with four one-fin devices on the timed edge. Note that the run gives every device 20 mV whatever its fin count, so a wider device averages only where its fins are separate devices. With the present `spice/tdc.sp`, on 2026-12-21 between 23:05 and 23:29 UTC at a load of 6 to 7:

| Corner | LSB (ps) | Nominal first step (LSB) | Mean (LSB) | Sigma (LSB) | Least (LSB, seed) | Largest (LSB, seed) | Sigma of each position (ps) | Lead flip sigma (ps) | Misses | CPU (s) | Newton iterations |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 7.45 | 0.75 | 0.71 | 0.20 | 0.25 (12) | 1.14 (29) | 1.85 to 2.17 | 1.34 | 0 | 52 + 404 | 8,214 |
| ss_0p665v_125c | 10.18 | 0.92 | 0.89 | 0.22 | 0.40 (12) | 1.36 (29) | 2.59 to 3.03 | 1.72 | 2 | 46 + 383 | 7,626 |
| ff_0p735v_m40c | 5.72 | 0.66 | 0.62 | 0.17 | 0.19 (12) | 0.98 (29) | 1.37 to 1.63 | 1.13 | 1 | 57 + 482 | 9,888 |

The CPU time is the nominal detector run and the 31-copy transient, about 49 ms a Newton iteration at that load. The misses were 2.0 and 2.7 ps from the nearest step at the slow corner and 1.6 ps at the fast corner, so the samplers' offsets reach that much and are not in the seeds' positions. The sigma of every position is close to that of the first, so the spread is an offset of the whole line against the window, and the line's own stages add little. The transfer and lead-flip tables above ran on the single-fin chains and were not repeated.

The model bench (`python3 bench/model/pll.py model --corner CORNER --ratio N --workers 1 --no-jitter`, 2026-12-21 and 22 between 23:29 and 00:19 UTC at a load of 2 to 7) gives these figures. A smaller first step makes calibration read a larger loop gain, so it sets a lower bandwidth.

| Corner | N | bw_mhz | peaking_db | Seed 12: bandwidth (MHz), peaking (dB) | Seed 29: bandwidth (MHz), peaking (dB) | Whole run (CPU min) | Added by the mismatch figures (CPU s) |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 12 | 6.69 | 1.12 | 5.35, 1.30 | 9.34, 0.91 | 9.5 | 442 |
| tt_0p70v_25c | 8 | 7.03 | 1.08 | 6.17, 1.18 | 8.25, 0.98 | 9.7 | 449 |
| ss_0p665v_125c | 12 | 8.20 | 0.98 | 3.97, 1.62 | 8.97, 0.93 | 9.5 | 425 |
| ff_0p735v_m40c | 12 | 6.97 | 1.09 | 6.18, 1.17 | 7.90, 1.00 | 10.8 | 503 |

The added cost is the 31-copy transient (378 to 447 s, 7,626 to 9,888 Newton iterations at 45 to 50 ms each) and two behavioural cold starts (22 to 30 s each). At the slow corner seed 12 is below the 5 MHz limit. There the fine step is 1.06 MHz a code, so calibration's 8-code kick moves the phase by only about 1.1 LSB, and with a first step of 0.40 LSB against the nominal 0.92 LSB calibration reads a gain large enough to bring the bandwidth down to 0.48 of the nominal figure. Larger kicks at the slow corner, or a first step whose spread is smaller again, would be needed.

The slow and fast corners were not run at N = 8. With the planted fault `tests/faults/tdc_start_delay_rvt.patch` applied to a copy of the tree, the same command at typical and N = 12 (23:48 to 23:58 UTC, 9.9 CPU minutes) gives bw_mhz 15.36 with a gain scale of 437, and the seeds' first step moves out by 1.0 LSB (mean 1.71 LSB), so the bandwidth limit still catches that fault.

## Lead flip with the loop's edges

`leadflip.py` finds the time error at which `lead` flips when the PFD sees the edges it sees in the loop. `leadflip.sp` is the deck of `tran.sp` with two changes. `ref` comes from the loop's reference buffer (`reference_lines` of `model/deck.py`, a source with 20 ps edges through 100 Ω and two kit inverters), and `fb` comes straight from the transistor divider (`spice/div.sp`, N = 12) clocked at 3 GHz by a source through a NAND with en and an inverter sized like clkbuf's output stage. The divider is held by en through the supply ramp, so its first fb edge is the fifth ck edge after en rises, and every later one is 12 ck periods on.

The reference edges are moved against the fixed fb edges, one time error a reference cycle after two cycles at zero. The first run sweeps −60 to 60 ps in 10 ps steps, and each of the next two puts eight points evenly between the last time error with lead low and the first with lead high, found over all runs so far. dt is measured at half the supply at the PFD inputs, as in the transfer sweep, and `lead` is read at the falling reference edge. The run fails when `lead` is not a single low-to-high step in dt.

```
python3 bench/tdc/leadflip.py tt_0p70v_25c --run runs/local/leadflip
```

It prints every point, then `lead_offset_ps`, the midpoint of the final bracket (lead is high for dt above it), and `lead_offset_uncertainty_ps`, half the bracket.

| Corner | lead_offset_ps | Points | CPU (s) |
|---|---|---|---|
| tt_0p70v_25c | −0.36 ± 0.04 | 29 | 1001 |
| ss_0p665v_125c | −1.47 ± 0.06 | 29 | 861 |
| ff_0p735v_m40c | +0.69 ± 0.07 | 29 | 1283 |

These runs were made on 2026-12-20 between 18:55 and 19:48 UTC with the command above, one thread each and the machine's load near 7. The PFD and TDC therefore flip their lead flag within 0.4 to 1.5 ps of zero with the loop's own edge shapes. Every point of the three runs reads code 0 within 4 ps of zero on both signs.
