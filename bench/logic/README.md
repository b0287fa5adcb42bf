# Logic bench

The logic bench closes `paltick_logic` around a behavioural loop in SystemVerilog and checks its sequences at every corner. The loop runs in real-valued time, and its oscillator, detector and divider take their figures from tables that the block benches measured at each corner. The testbench counts every failed check. The bench script prints `failures = N` over every case but the listed misses, which it counts apart (see below). The bench script also runs the logic's Icarus reset test and prints `unknown_outputs = N` from it.

## Behavioural loop

The loop is `tb/logic/loop_model.sv`, with one module a block. The reference is 250 MHz.

| Model | File | Behaviour | Figures |
|---|---|---|---|
| bias | `bias_model.sv` | vbn counts as settled 52 ns after ben rises and drops at once when ben falls. An en rising before that, or ben falling while en is high, is counted as an order violation. | slowest start of the bias bench over the corners and crossings (51.9 ns) |
| DCO | `dco_model.sv` | Runs while en is high and the bias has settled, and stops with ck low otherwise. The band is 8 times the c lines high plus the m lines high, and the fine code is the number of f lines high. The frequency is the table's value for that band and code, plus an optional drift term, and it follows a code change with a first-order lag. | `dco_<corner>.csv`, linear between the measured fine codes; lag 0.40, 0.66 and 0.27 ns at tt, ss and ff (vreg step response of the DCO bench) |
| divider | `divider_model.sv` | fb idles high, falls one ck period before each rising edge and rises every 8 + p ck cycles, with p read at every reload. en low holds it with fb high, and the first rising edge after en comes on the 5th ck edge, as in the transistor divider. q0 toggles on every rising ck edge while qen is high and q1 on every falling q0 edge. The counter has no reset and starts at q0 = 0, q1 = 1. | ck-to-fb delay from `div_<corner>.csv`, linear in frequency; counter delay 15 ps |
| PFD and TDC | `detector_model.sv` | The first rising edge of ref or fb opens the window and clears t. The code follows the measured step positions of the first edge's side, saturates at 16 and freezes at the later edge, and lead is the first edge's side. An edge during the 90 ps reset is lost, and an edge of a side that is already set is ignored. | `tdc_<corner>.csv` and `detector_<corner>.csv` |
| output gate | `gate_model.sv` | Two flops on ck synchronise oe, a latch transparent while ck is low holds it, and clk_out is ck AND the latch. en low clears it. | |

The detector follows the transistor TDC, whose samplers are written for as long as the window is open, from the first edge to the later edge plus the window chain. Bit k therefore rises at the first edge plus the step position of code k plus the settling time, unless the later edge has closed the window before the line got there. A sample taken before the later edge reads the line as it runs, which is 16 once the line has saturated, and a sample taken just after a first edge reads the cleared samplers with the previous lead.

`tb/logic/models_tb.sv` checks the blocks on their own with known answers: codes and lead for fb late and early on sides with unequal steps, a sample before the later edge, the band decode with unequal coarse and medium counts, the frequency against ck edges over 100 ns, the first fb edge on the 5th ck edge after en, the fb period at N = 12 and 8, the counter holding with qen low and counting 13 edges, en low stopping the ring and holding the divider, and the bias order flags.

## Cases

Every case starts from a reset with all enables low. Each check is an assertion on the logic's ports, its registers or the loop's state, and a failed check prints the case, what was expected, what was seen, the time and the reference cycle. The checks below hold in every case as well: the bias order, no unknown network line while the DCO runs, no unknown output from the third reference edge after reset, oe rising only with locked high, oe low within two reference cycles of locked falling, and p moving only while oe is low and the output gate is shut.

| Case | Runs | Checked |
|---|---|---|
| cold_start | tt, ss and ff at N = 8 and 12 | register reset values; lock within 10 µs of the CTRL write; oe within 2 µs of lock; clk_out edges over 256 reference cycles equal to N · 256 ± 1; the band in use spans the target; the fine word in use within one code of the table's; COUNT_STEP within 3 counts of the table's; BAND_STEP reading 42 codes each way; GAIN_NOW within a factor of 1.6 of the value that makes the loop gain nominal with the mean LSB (at the slow corner the first TDC step is 1.3 LSB wide, and the gain calibration reads the loop gain 1.3 times lower than the mean LSB gives); STATUS shows locked alone; lock held for 500 more cycles |
| band_edge | tt at N = 12 with the target 60 and 90 MHz above a band's code 32, ss at N = 10 and ff at N = 8 with 75 MHz | as cold start, and the lock word lies inside codes 6 to 57 |
| out_of_range | typical table scaled by 0.70 at N = 12 and by 1.45 at N = 8 | no_band within 10 µs; STATUS shows no_band alone and the sequencer state holds for 5 µs; no band line or qen change in those 5 µs; no fine code other than 16, 32 and 48 on the lines, so the loop never tracked; locked and oe never rise and clk_out never toggles |
| cal_window | typical table with the fine slope scaled by 1/16 and by 16 about code 32 | as out_of_range with cal_fail, and COUNT_STEP reads the table's out-of-window count |
| drift | typical table with the step from band 15 to 16 set to 30 and 40 codes (lock in band 16, drift up) and to 50 and 44 codes (lock in band 15, drift down), 1.5 fine codes a µs | lock in the named band; BAND_STEP reading 42 codes; COARSE_STEP measured at the boundary 15\|16; one band step across the boundary; the oscillator's move at the step equal to the move that the step read from COARSE_STEP gives, within 1.5 codes (mean code on the lines over the 8 cycles before the change against the table frequency over the 2 cycles after it, before the loop can answer); no TDC code of 16 within 64 cycles of the step or during the drift; lock held; clk_out edges over the whole drift equal to N per cycle ± 1; the fine word after the step within 1.5 codes of the drifted table's |
| drift_steps | the measured tables, unmodified: ff at N = 8 (1.5, 3 and 6 fine codes a µs) and N = 12 (1.5 and 6), tt and ss at N = 8 and 12 (1.5 and 6) | from the lock band, a drift that steps three bands away from the nearer end of the band range, then back three bands, each leg given at most the time of four band steps; exactly three steps each way and no jump; the lock band again at the end; lock held; no saturated TDC sample; clk_out edges equal to N per cycle ± 1; STATUS shows locked alone. It prints a line with holds (1 or 0), the band steps made, the largest time error and the saturated samples |
| fine_step | ff at N = 8 with the fine slope of every band 10 % steeper about code 32 | as cold start, and the gain scale above its floor of 47; prints the gain scale |
| lost | a jump of every band by 20 % of the target, at tt N = 12 with relock and at ss N = 8 without | locked falls within 2 µs, oe three cycles later, lost set; with relock, a new lock within 10 µs of the loss in another band, output count, lost cleared by a write of 1; without relock, the output stays off, locked stays low and the band lines hold for 10 µs, and a new enable locks |
| ratio_change | tt 8 to 12 to 8, ff 12 to 8 to 12 | oe falls after the RATIO write and before p moves, p moves once, lock within 10 µs of the write, oe after lock, RATIO reads back, the locked checks of cold start at the new ratio |
| reset_during | tt during the band search, ss during the count at fine code 16 | STATUS busy before the reset; oe and locked low 0.5 ns into the reset; en, ben and qen low four cycles in; register reset values; a new enable locks as in cold start |
| ratio_refused | tt, writes of 13 while disabled, and 7, 13, 0 and 15 in lock | ratio_refused set and cleared by a write of 1; RATIO reads 12; p stays 4; locked and oe never fall; output count after the writes |
| start_and_reset_order | tt at N = 12 | ben after the enable write, en at least 52 ns after ben, lock after en, oe not before lock; on reset oe, en and ben low within 0.2 ns, and two reference cycles later the gate shut and the lines at band 0 and code 0; on a CTRL disable oe falls at least a cycle before en and ben not before en |

Every locked run also prints COARSE_STEP (the step that calibration measured at the coarse boundary nearest the home band) beside the step that the table gives there, the rise of the two bands' mean over codes 16 and 48 against their mean slope. The print is a figure and not a check.

## Listed misses

One case is kept in the bench as a listed miss. It runs and prints its checks and figures like every other case, and its failed checks are counted in `misses` and not in `failures`. The script prints `misses = N` and, for each listed case that failed, a line with its failed checks and its drift figures.

| Case | Reason |
|---|---|
| drift_steps_ff_n8_6p0 | The loop's integral path, with its zero at about a sixth of the crossover, cannot follow a frequency ramp of 6 fine codes a µs (26 MHz a µs) at the fast corner with N = 8. The ramp alone holds the time error at 80 to 90 ps against the TDC's range of 92 ps there. The same case holds up to 5.0 codes a µs. A supply ramp of 5 mV a µs is 2.9 codes a µs at that corner, and it holds. |

No other case may be listed, and the case, its table, its rate and its limits are those of the other drift_steps cases.

## Tables

The tables live in `tests/cases/tables/`, one file of each kind a corner. Each begins with a comment line naming the command that generated it and the run, then a header.

| File | Header | Source |
|---|---|---|
| `dco_<corner>.csv` | band,fine,frequency_hz | `bench/bands/bands.py`, every band at fine codes 0, 16, 32, 48 and 63 at least |
| `tdc_<corner>.csv` | side,code,threshold_ps | `bench/logic/tables.py` from `bench/tdc/transfer.py` |
| `detector_<corner>.csv` | side,valid_ps | the same run |
| `div_<corner>.csv` | ratio,frequency_ghz,ck_to_fb_ps | `bench/logic/tables.py` from `bench/div/check.py` |

In the TDC table, side `late` is fb after ref (lead high) and `early` is fb before ref. A step position is the midpoint of the two swept time errors between which the code steps. The sweep runs in 2 ps steps within ±40 ps, 4 ps steps to ±120 ps and 6 ps steps to ±204 ps, so the positions are good to ±1, ±2 and ±3 ps. valid_ps is the latest time after the later edge at which any output still moved, over the side's points.

```
python3 bench/logic/tables.py                          # every corner, TDC then divider
python3 bench/logic/tables.py --corner ss_0p665v_125c --only tdc
```

## Use

```
python3 bench/logic/logic.py                           # both runs, prints failures and unknown_outputs
python3 bench/logic/logic.py --run /tmp/logic          # another run folder
```

The script reads and checks every corner's tables and writes them as `tables.txt` into the run folder (`$SIGNOFF_DIR` under signoff). It runs `models_tb` first and stops if a behavioural block fails its own checks. It then builds `tb/logic/*.sv` with the sources listed in `rtl/logic.f` in Icarus (`iverilog -g2012`), runs it, then builds and runs `tb/reset_tb.sv` the same way. It fails with a non-zero exit when a tool or table is missing or garbled, a build fails, a run exits with an error or runs out of its time, or a line that it expects is missing or unreadable. Every case must print its line, and the totals must agree with the case lines. The testbench takes `+case=GROUP` (for example `+case=drift`) and `+trace` when it is run by hand. `+case=power` with `+window=cold` or `+window=locked` and `+vcd=FILE` runs a cold start at tt, N = 12, and dumps the logic from the CTRL write to lock or over 1,000 cycles in lock. Only the flow bench runs it, for its power from switching, and it is not one of this bench's cases.

Icarus is used because it is fast enough: 100 µs of a 3 GHz oscillator with its divider and counter take 2.7 s on one core.

## Size

`make size` runs `bench/logic/size.py`, which reads the sources of `rtl/logic.f` into Yosys with `read_slang --keep-hierarchy`, maps them to Yosys's generic gates with `synth -top paltick_logic` (hierarchy kept) and prints a table of cells and flops for every module instance, each on its own and with the modules below it, then `logic_cells`, `logic_flops` and the Yosys warnings. A flop is one bit of any generic flip-flop or latch. The generic count is not the ASAP7 cell count of the flow, which maps to the platform's library.

## Results

Run of `signoff sim signoff/paltick.toml logic` on 2026-12-22 from 05:03:36 to 05:04:28 UTC, with the tables in `tests/cases/tables/` and the kcal that steps one shared adder and comparator between its counts (commit 3a8972d). It printed `failures = 0`, `misses = 1` and `unknown_outputs = 0` over 40 runs and 1054 checks, and took 52 CPU seconds on one core with a machine load near 9. The logic_reset and logic_bench rows were met.

| Run | Checks | Failed | Lock (µs from the write) |
|---|---|---|---|
| cold_start tt, N = 8 and 12 | 27, 27 | 0, 0 | 7.73, 7.89 |
| cold_start ss, N = 8 and 12 | 27, 27 | 0, 0 | 7.83, 7.82 |
| cold_start ff, N = 8 and 12 | 27, 27 | 0, 0 | 6.96, 6.97 |
| band_edge, four runs | 20 each | 0 | |
| out_of_range, two runs | 14 each | 0 | |
| cal_window, two runs | 16 each | 0 | |
| drift, 30 and 50 code steps | 31 each | 0, 0 | band step after 12.67 and 12.28 µs of drift |
| drift, 40 and 44 code steps | 31 each | 0, 0 | band step after 12.54 and 12.28 µs of drift |
| drift_steps, 13 runs | 25 each | 6 in ff at N = 8 and 6 codes a µs (the listed miss), 0 in the others | |
| fine_step ff, N = 8 | 22 | 0 | 7.37 |
| lost, with and without relock | 33, 37 | 0, 0 | relock 8.15 after the loss |
| ratio_change tt (8 to 12, 12 to 8) and ff (12 to 8, 8 to 12) | 47 each | 0 | 7.61, 8.21 and 7.66, 8.04 |
| reset_during search and calibration | 29 each | 0 | |
| ratio_refused | 36 | 0 | |
| start_and_reset_order | 23 | 0 | |

The four counts of 128 cycles at the coarse boundary lengthen every cold start by about 2 µs, and kcal's sequential arithmetic by about 0.17 µs, so lock comes 7.0 to 8.2 µs after the write, against the limit of 10 µs.

The same bench on commit b7b79eb, whose kcal computed in parallel and reached done 22 to 25 cycles and gain_done 19 cycles sooner with the same results for the same counts, printed the same failures, misses and checks. Its lock times lay within 6.8 to 8.2 µs, and single runs differ from those above by −1.23 to +1.07 µs. COARSE_STEP differs by −1.88 to +2.37 codes and GAIN_NOW by −6 to +4 % between the two runs. Because kcal gives the same results for the same counts and TDC codes, these differences come from the counts and codes that the loop delivers at other times.

The drift runs read these coarse steps, and the integral's move at the band step matched each within 1.5 codes:

| Run | Table step at 15\|16 (codes) | COARSE_STEP (codes) |
|---|---|---|
| drift_up_step30 | 30.01 | 30.69 |
| drift_down_step50 | 50.01 | 49.19 |
| drift_up_step40 | 40.01 | 40.94 |
| drift_down_step44 | 44.01 | 44.50 |

In the cold starts on the measured tables, COARSE_STEP read 42.38 and 42.62 codes at tt (boundaries 7\|8 and 15\|16 against 42.05 and 42.06 from the table), 41.25 and 42.62 at ss (7\|8 and 23\|24 against 42.05) and 42.50 and 41.75 at ff (7\|8 against 42.05). Over all 41 prints of the run, the largest difference from the table was 1.12 codes (band_edge at tt, N = 12, 90 MHz), and GAIN_NOW lay within 0.929 to 1.022 of the value from the table.

The drift_steps runs printed:

| Run | Holds | Band steps down, up | Largest time error (ps) | Saturated samples |
|---|---|---|---|---|
| ff, N = 8, 1.5 codes a µs | 1 | 3, 3 | 28.7 | 0 |
| ff, N = 8, 3 codes a µs | 1 | 3, 3 | 54.5 | 0 |
| ff, N = 8, 6 codes a µs (listed miss) | 0 | 1, 2 and 4 jumps | 3905.7, after the loss | 547 |
| ff, N = 12, 1.5 codes a µs | 1 | 3, 3 | 10.4 | 0 |
| ff, N = 12, 6 codes a µs | 1 | 3, 3 | 36.2 | 0 |
| tt, N = 8, 1.5 codes a µs | 1 | 3, 3 | 21.2 | 0 |
| tt, N = 8, 6 codes a µs | 1 | 3, 3 | 61.8 | 0 |
| tt, N = 12, 1.5 codes a µs | 1 | 3, 3 | 10.2 | 0 |
| tt, N = 12, 6 codes a µs | 1 | 3, 3 | 24.6 | 0 |
| ss, N = 8, 1.5 codes a µs | 1 | 3, 3 | 15.2 | 0 |
| ss, N = 8, 6 codes a µs | 1 | 3, 3 | 46.0 | 0 |
| ss, N = 12, 1.5 codes a µs | 1 | 3, 3 | 3.4 | 0 |
| ss, N = 12, 6 codes a µs | 1 | 3, 3 | 12.1 | 0 |

The missed run locks in band 1 and steps up at 1.52 µs of drift. It loses lock in its first leg, and the band changes on the lines from 4.54 µs on, 0.29 µs apart, are the relock's band search, which the bench counts as further steps and jumps. Its failed checks are the band steps, the band at the end, lock held, the saturated samples, the output edge count and STATUS (lost instead of locked).

The fine_step run locked with a gain scale of 49 (50 from the table), above the floor of 47.

A copy of the testbench under `/tmp` ran the missed case's table and corner at lower rates with this logic (`+case=drift_steps`, 2026-12-22 near 05:10 UTC, 5 CPU seconds for the group). It held at 4.0, 4.5 and 5.0 codes a µs with no saturated sample (largest errors 70.4, 79.8 and 87.2 ps), and at 5.5 it lost lock with 671 saturated samples. At that corner a fine code moves the phase about five times as far as at the nominal loop gain, so the calibration cuts the gains to about a fifth, and a type-2 loop on a frequency ramp holds a time error that grows with the ramp over the integral gain.

Before the filter took the band step's shift while tracking, a band step in lock reloaded the integral with track low for one cycle. The same bench on the logic of that time gave largest errors 0 to 4.5 ps higher in the drift_steps runs at 3 and 6 codes a µs and within 1.3 ps at 1.5 codes a µs. With the band step taken as 42 codes at every boundary, drift_up_step30 lost lock at its band step, because a table step of 30 codes left the shift 12 codes off.

With the patch `tests/faults/seq_oe_in_hold.patch` applied to a copy of this logic under `/tmp` (`python3 bench/logic/logic.py`, 2026-12-22 from 05:04:57 to 05:05:48 UTC, 51 CPU seconds), the bench printed `failures = 3` and `misses = 1`. The three failures are in lost_no_relock (oe high three cycles after locked fell, output edges after the loss, oe high over two cycles after locked fell). The patch applies at its own line numbers.
