# Supply bench

The oscillator's network is mostly resistor, so vreg is a divider of vdd and the oscillator's frequency follows the supply. The bands bench measured this pushing at 3.0 GHz as 3.762, 3.732 and 3.725 MHz a mV at the typical, slow and fast corners, about 0.125 % of the frequency a mV. The logic has no supply sensor. A supply change reaches it only as a phase error, which the loop must absorb through its integral path, and a drift beyond the fine range is followed by the band steps in lock (within 6 codes of a rail for 16 cycles, with the integral shifted by the network's ratio of 42 fine codes, or by the step that calibration measured when the step crosses the coarse boundary nearest the home band).

This testbench runs the behavioural loop of `model/README.md` (stand-ins and `paltick_logic` through d_cosim) at N = 12 from a cold start to lock and then moves the supply, in one run a step and in another a slow ramp. The oscillator's frequency follows the supply through a pushing term in the Verilog-A model, and every other stand-in keeps its figures of the corner.

## Pushing in the model

| Parameter of `dco.va` | Default | Meaning |
|---|---|---|
| `push` | 0 | share of the frequency a volt of supply above `vnom`, 1/V |
| `vnom` | 0 | supply at which the band table holds, V. When it is set, the lines and en are read as fractions of `vnom`. At 0 they are read against the supply pin, and `push` has no effect |

The frequency of the table is multiplied by 1 + push·(V(vdd) − vnom). The bench sets `vnom` to the corner's vdd and `push` to the bands bench's figure divided by 3.0 GHz (1.254, 1.244 and 1.242 per volt). With both at their defaults the model is the one that the `model` and `loop` benches run.

The pushing is relative to the frequency because the network is a divider. A supply change scales vreg by the same share at every code, so the frequency moves by a share that changes slowly from band to band, while an absolute figure would hold only at the band where it was measured. At 3.0 GHz the two forms agree exactly, and one band away they differ by the band's step (about 3 %). The figure is taken as linear over the whole supply range, although it was measured between vdd − 5 mV and vdd + 5 mV.

The lines are read against `vnom` because the logic's lines do not follow the oscillator's supply in the behavioural deck. They leave d_cosim through dac_bridge at the corner's fixed vdd. Read against the supply pin, a 10 mV step would scale every line's level by 0.986 and move band 12 at code 49 down by 0.17 of a band and 0.7 of a code, on top of the pushing.

The model leaves out:

- the supply dependence of the pushing itself across bands and codes, since one figure at 3.0 GHz is applied as a share everywhere,
- the clock restorer's and the divider's delay against supply, which stay at the corner's figures,
- the TDC's step positions (its LSB) against supply,
- vreg's own settling after a supply edge (`tau` stays 0), about 0.3 to 0.8 ns in the network, shorter than the 1 ns edge,
- the supply of the logic and of the reference path.

## Sequence

The deck is the `model` bench's behavioural loop with the supply source `vip` turned into a PWL source and the oscillator stand-in taken from a copy of `model/blocks/bdco.sp` that passes `push` and `vnom`. Reset, the RATIO write and the CTRL write (enable and relock) are the cold start's. The register port then reads WORD_NOW every other cycle, and BAND_STEP, BAND_NOW, STATUS, GAIN_NOW and COARSE_STEP in turn in the cycles between. The time step is capped at 4 ps, as in the cold start.

| Run | Supply after the settling time |
|---|---|
| step | +10 mV in 1 ns, held 10 µs, −10 mV in 1 ns, held 10 µs |
| ramp | from the corner's vdd to 0.735 V, to 0.665 V and back to vdd at 5 mV a µs (140 mV in 28 µs at every corner), then 1 µs at vdd |

The supply starts to move 1 µs after the lock of the cold start that came with the blocks (the block record's, or the bench's own), and the run fails unless its own cold start has locked 16 cycles before that. The deck is deterministic, so both cold starts lock at the same edge. With the loop's calibrated gains a ramp of 5 mV a µs holds the time error at 30 to 45 ps (about 5 LSB at typical), within the TDC's range of 16 LSB at every corner, and it takes a band step about every 12 mV at the slow corner, 21 mV at typical and 33 mV at the fast corner, because a mV is 3.5, 2.0 and 1.3 fine codes there.

## Figures

Time errors are fb minus ref at the stand-ins' logic-level edges, one a reference cycle (a lagging fb is positive). The TDC code is the count of the t lines that the logic samples at the falling reference edge.

| Figure | Definition |
|---|---|
| band, fine_word, gain | BAND_NOW, WORD_NOW and GAIN_NOW of the cold start that came with the blocks |
| band_step_down_codes, band_step_up_codes | BAND_STEP of the same cold start, the steps in use (42 codes each way) |
| *_coarse_upper_band, *_coarse_step_codes, *_coarse_measured | COARSE_STEP read before the supply moves: the upper band of the measured coarse boundary, its step, and 1 when the step was measured rather than left at 42 codes |
| locked_error_ps | largest time error over the 100 cycles before the step |
| step_up_locked, step_down_locked | 1 when the loop is locked at the supply edge; the figures of an edge that finds it unlocked are left out |
| step_up_error_ps, step_down_error_ps | largest time error from the edge to the end of its hold, or to the loss of lock |
| *_lost | 1 when `locked` fell after the edge |
| *_saturated_cycles | longest run of TDC code 16 before the loss |
| *_recovered, *_recover_cycles | cycles from the edge to the last code above 2, when at least 16 cycles of codes up to 2 follow within the hold |
| *_relock_us | time from the edge to the next rise of `locked` after a loss (relock runs the band search and calibrations again) |
| *_correction_mhz | change of the stand-in's frequency at the band on the lines and the word read back, from the 100 ns before the edge to the 100 ns before the end of its hold, where the loop is locked there |
| ramp_error_ps, ramp_lost, ramp_losses, ramp_saturated_cycles | as above over the ramp, with the number of losses |
| ramp_band_low, ramp_band_high | the lowest and highest band on the lines during the ramp |
| step_band_steps, ramp_band_steps | band changes while locked on both sides of the change |
| *_band_stepK_shift_codes | change of WORD_NOW across band change K, read the cycle before and the cycle after |
| *_band_stepK_coarse | 1 when the change crosses the boundary that COARSE_STEP names |
| *_band_stepK_kcal_codes | the step in use, from the COARSE_STEP read before the change when it crosses that boundary and from the BAND_STEP read before the change for that direction otherwise |
| *_band_stepK_needed_codes | the step that the stand-in's table needs at the supply of that moment |
| *_band_stepK_error_ps, *_band_stepK_largest_code | largest time error and TDC code over the 100 cycles after the change |
| cpu_min | CPU minutes of the bench's ngspice runs |

`supply.json` in the run folder keeps the time error, TDC code and band of every cycle of both runs.

## Running

```
python3 bench/supply/supply.py --corner tt_0p70v_25c --blocks RUN/model.json
python3 bench/supply/supply.py --corner ss_0p665v_125c --test ramp --blocks RUN/model.json --osdi DIR/dco.osdi
python3 bench/supply/supply.py --corner ff_0p735v_m40c --test step --step 5 --hold 3
```

`--blocks` takes the `model.json` or `loop.json` of `bench/model/pll.py` at the same corner and N, and the bench takes the oscillator points, the TDC's step positions, the divider's delay and the cold start from it. Without it the bench measures the blocks and runs the cold start itself, which took 8.4 CPU minutes at typical at a load of 16 (`runs/supply/tt_fresh`, the same band, word, gain and step figures as with the record). The oscillator model is `build/model/dco.osdi` and must have `push` and `vnom`, and `--osdi` takes another build of it. The run folder defaults to `runs/local/supply/CORNER_nN`, and the step and ramp run side by side there (`--workers 1` for one at a time).

The bench exits non-zero when ngspice fails or stops short, an event file or signal is missing, the oscillator model lacks the pushing parameters, the block record belongs to another corner or N, the loop is not locked when the supply starts to move, or a figure is not finite.

## Results

Behavioural loop at N = 12 with the oscillator model of `runs/supply/dco.va` (the patched model, through `--osdi`), blocks and cold start from the `model` bench's CI run of 2026-12-20 (`build/signoff/paltick/spec/model/CORNER_ratio_12/model.json`), on 2026-12-21 (UTC) from 03:04 to 04:24. Those records are of the six-fin TDC window, before the window was trimmed, so the TDC steps of these runs are the earlier ones (first step up to 1.22 LSB at ss against 1.06 now). The runs were not repeated with the trimmed TDC. The runs are deterministic, and a second fast-corner ramp gave the same figures.

### Supply step of 10 mV

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| band, fine_word, gain | 12, 49.25, 243 | 20, 26.76, 684 | 8, 40.00, 117 |
| locked_error_ps | 3.0 | 2.9 | 4.0 |
| step_up_error_ps | 401 | 361 | 432 |
| step_up_lost | 1 | 1 | 1 |
| step_up_saturated_cycles | 9 | 9 | 9 |
| step_up_relock_us | 6.72 | 7.58 | 7.59 |
| step_up_correction_mhz | −37.11 | −36.87 | −36.84 |
| step_down_error_ps | 411 | 377 | 402 |
| step_down_lost | 1 | 1 | 1 |
| step_down_relock_us | 7.42 | 7.47 | 7.50 |
| step_down_correction_mhz | 37.11 | 36.87 | 36.84 |

A 10 mV step with a 1 ns edge loses lock at every corner, in both directions. The frequency moves by about 37 MHz (1.25 %), so the divider edge walks by up to 50 ps a reference cycle. The TDC reaches code 16 in the third cycle. At saturation the error still grows by about 32 ps a cycle at typical, so the proportional path takes up about 7 of the 20 fine codes needed, and the integral path adds only about 0.1 code a cycle. After 8 saturated cycles `locked` falls, and since relock is set the band search and both calibrations run again, which takes 6.7 to 7.6 µs. The loop then locks at the new supply. The table frequency it settles at moves by −37.1 MHz at typical, which is 3.0 GHz / (1 + 1.254 × 0.01) − 3.0 GHz, so the loop ends on target with the pushing taken up in full. At the fast corner the step goes to 0.745 V, 10 mV past the top of the supply range. This is a limitation of the loop as built. The ramp below shows the loop following a change of the same size when it comes at 5 mV a µs.

Smaller steps, with a hold of 3 µs, bracket the step that holds:

| Corner | Step | Largest error (ps, up and down) | Lost | Recover cycles | Run (UTC) |
|---|---|---|---|---|---|
| tt_0p70v_25c | 5 mV | 189 before the loss | yes | | 03:50 to 03:54 |
| tt_0p70v_25c | 3.75 mV | 125 before the loss | yes | | 04:09 to 04:14 |
| tt_0p70v_25c | 2.5 mV | 85.0, 83.8 | no | 74, 74 | 03:57 to 04:02 |
| ss_0p665v_125c | 7.5 mV | 257 before the loss | yes | | 04:14 to 04:18 |
| ss_0p665v_125c | 5 mV | 149.1, 147.7 | no | 82, 81 | 04:03 to 04:07 |
| ff_0p735v_m40c | 2.5 mV | 84.0, 86.0 | no | 89, 85 | 04:03 to 04:07 |

Calibration sets the same loop dynamics at every corner, so a step gives nearly the same peak error in time (85 ps for 2.5 mV at typical and at the fast corner), and the TDC's range of 16 LSB sets the limit. That range is 120 ps at typical, 163 ps at the slow corner and 92 ps at the fast corner. The largest step that holds therefore lies between 2.5 and 3.75 mV at typical, between 5 and 7.5 mV at the slow corner, and just above 2.5 mV at the fast corner, where 2.5 mV already reached 15 LSB. At 3.75 mV at typical the error rose to 125 ps, just past the TDC's range, and stayed there for 8 cycles while the integral caught up, so the loss rule (8 saturated cycles) ended a lock from which the loop was already recovering.

### Supply ramp of 5 mV a µs

The ramp was run again with the logic that measures the step at the coarse boundary nearest the home band and shifts the integral by the chosen step while the filter keeps tracking (commit 48c54b9, with the bench of commit 1983dae), each corner in its own folder with its own block runs and cold start (`python3 bench/supply/supply.py --corner CORNER --test ramp --workers 1`), on 2026-12-21, ff from 23:40 to 23:46 UTC and tt and ss side by side from 23:46 to 23:53 UTC.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| path (V) | 0.700, 0.735, 0.665, 0.700 | 0.665, 0.735, 0.665 | 0.735, 0.665, 0.735 |
| band, fine_word, gain | 12, 49.25, 244 | 20, 26.75, 718 | 8, 40.00, 120 |
| ramp_lock_us | 7.644 | 7.648 | 7.552 |
| COARSE_STEP (boundary, codes, measured) | 15\|16, 42.44, 1 | 23\|24, 41.12, 1 | 7\|8, 39.75, 1 |
| ramp_error_ps | 49.0 | 33.1 | 61.0 |
| ramp_lost | 0 | 0 | 0 |
| ramp_saturated_cycles | 0 | 0 | 0 |
| bands while locked | 11 to 14 | 15 to 20 | 8 to 11 |
| ramp_band_steps | 5 | 10 | 6 |

The loop holds lock through the whole ramp at every corner with no saturated sample. No band step of these ramps crosses the boundary that COARSE_STEP names, so every step took 42 codes, and the measured step is not exercised here. At typical the ramp stays in bands 11 to 14, at the slow corner it crosses 15\|16 but the measured boundary is 23\|24, and at the fast corner it stays above band 8. WORD_NOW read the cycle before and the cycle after a step moves by 41.69 to 41.94 codes because the integral keeps tracking the ramp over that cycle. The step that the stand-in's table needs lies within 0.8 code of 42 everywhere except at the slow corner's crossings of band 16, the one band whose table points come from another run (40.75 and 44.17):

| Corner | # | Time (µs) | Supply (mV) | Band | Shift | Step in use | Needed | Error (ps) | Largest code |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 13.54 | 724.4 | 12 to 11 | 41.88 | 42.00 | 41.43 | 45.0 | 6 |
| tt | 1 | 19.39 | 716.4 | 11 to 12 | 41.81 | 42.00 | 41.29 | 49.0 | 6 |
| tt | 2 | 23.72 | 694.7 | 12 to 13 | 41.94 | 42.00 | 41.61 | 47.0 | 6 |
| tt | 3 | 27.58 | 675.4 | 13 to 14 | 41.88 | 42.00 | 42.04 | 47.0 | 6 |
| tt | 4 | 33.09 | 682.1 | 14 to 13 | 41.94 | 42.00 | 42.04 | 45.0 | 6 |
| ss | 0 | 10.13 | 672.3 | 20 to 19 | 41.69 | 42.00 | 41.82 | 33.1 | 3 |
| ss | 1 | 12.70 | 685.1 | 19 to 18 | 41.81 | 42.00 | 41.83 | 33.1 | 3 |
| ss | 2 | 15.47 | 699.0 | 18 to 17 | 41.88 | 42.00 | 41.95 | 33.1 | 3 |
| ss | 3 | 18.37 | 713.5 | 17 to 16 | 41.88 | 42.00 | 41.69 | 33.1 | 3 |
| ss | 4 | 21.76 | 730.5 | 16 to 15 | 41.88 | 42.00 | 40.75 | 33.1 | 3 |
| ss | 5 | 25.01 | 723.3 | 15 to 16 | 41.94 | 42.00 | 41.42 | 22.9 | 2 |
| ss | 6 | 28.04 | 708.2 | 16 to 17 | 41.88 | 42.00 | 44.17 | 26.9 | 2 |
| ss | 7 | 31.01 | 693.3 | 17 to 18 | 41.88 | 42.00 | 41.96 | 30.9 | 3 |
| ss | 8 | 33.75 | 679.6 | 18 to 19 | 41.88 | 42.00 | 41.96 | 30.9 | 3 |
| ss | 9 | 36.26 | 667.1 | 19 to 20 | 41.75 | 42.00 | 42.25 | 30.9 | 3 |
| ff | 0 | 11.41 | 720.8 | 8 to 9 | 41.94 | 42.00 | 41.23 | 61.0 | 10 |
| ff | 1 | 16.79 | 693.9 | 9 to 10 | 41.88 | 42.00 | 42.01 | 50.2 | 9 |
| ff | 2 | 21.67 | 669.5 | 10 to 11 | 41.94 | 42.00 | 42.02 | 54.2 | 9 |
| ff | 3 | 25.01 | 677.2 | 11 to 10 | 41.88 | 42.00 | 42.02 | 51.8 | 9 |
| ff | 4 | 30.00 | 702.1 | 10 to 9 | 41.88 | 42.00 | 42.02 | 47.8 | 8 |
| ff | 5 | 35.61 | 730.2 | 9 to 8 | 41.94 | 42.00 | 42.13 | 39.8 | 7 |

The cold start now takes the four counts at the coarse boundary, so every band step comes 2.17 to 2.24 µs later on the run's time axis than in the earlier ramp runs. The figures are otherwise within 2 ps of the runs with the band step taken as 42 codes everywhere (commit 759aa70, 23:12 to 23:30 UTC: 51.0, 33.1 and 62.2 ps with the same band steps and no loss).

The error of a step row is the largest over the 100 cycles after the change, so at the slow corner it is mostly the ramp's own error. With the earlier logic, which counted each band step against the home band's slope, the fast corner lost lock at its second band step, where the counted step was 36.00 codes against 42.01 needed. The same logic but with the integral reloaded at a band step (track low for one cycle, the logic of commit 7f49540) gave 65.0 ps at the fast corner and 55.0 ps at typical, with the same band steps and no loss (runs at 22:56 and 23:05 UTC).

The needed step comes from the stand-in's table, which away from the measured points (the lock band and band 16) follows the typical corner's shape, so it describes the model and not the transistor oscillator exactly.

## Simulation cost

CPU minutes are those of the ngspice runs (user and system time), with the machine's one-minute load at the start and end of the run. The machine was shared with a sweep of every signoff bench at every corner, so the load stayed at 9 to 17 on 8 cores.

| Run | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| step of 10 mV, 10 µs holds (28.3 to 28.7 µs) | 10.30, 10.4 min wall, load 12.5 to 11.1 | 11.50, 11.8 min wall, load 9.2 to 13.9 | 10.68, 10.9 min wall, load 12.4 to 14.3 |
| ramp (37.3 to 37.7 µs) | 16.19, 16.5 min wall, load 11.2 to 11 | 17.00, 17.3 min wall, load 9.2 to 13.7 | 14.59, 15.0 min wall, load 12.2 to 16.9 |
| ramp with its own blocks and cold start, 2026-12-21 23:12 to 23:30 UTC | 5.09 (ramp deck 3.11, 9.01 M time points, 0.021 ms each), 5.1 min wall, load 6.7 to 5.5 | 5.06 (ramp deck 3.03, 9.01 M time points, 0.020 ms each), 5.1 min wall, load 7.2 to 5.3 | 5.43 (ramp deck 3.08, 8.96 M time points, 0.021 ms each), 5.5 min wall, load 5.9 to 7.3 |
| ramp with its own blocks and cold start and the coarse boundary measured, 2026-12-21 23:40 to 23:53 UTC | 6.14, 6.2 min wall, load 6.3 to 6.2 (beside ss) | 6.12, 6.2 min wall, load 6.3 to 6.2 (beside tt) | 5.74, 5.8 min wall, load 5.7 to 6.4 (beside the logic bench) |
| step with 3 µs holds (15.3 to 15.7 µs) | 3.68 to 4.30 | 3.80 to 4.12 | 3.68 |

A µs of loop time cost about 0.43 CPU minutes with the 4 ps cap at this load, so each run's cold start to lock (7.3 to 7.7 µs) took about 3 CPU minutes of it.
