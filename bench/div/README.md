# Divider

`div` divides ck by N = 8 + p (p2 p1 p0) and counts ck for the logic's frequency counter. The divider is a chain of three cells, each a toggle flop and a swallow flop, with positive-edge TSPC flops throughout. Cell 0 runs at the ck rate, and each later cell is clocked from the cell before it. A last flop clocked by ck retimes the modulus pulse into fb. fb idles high and its rising edge is the timing edge that the PFD compares with the reference.

While en is low, ck rests low and the flops are set to a reset state, so the first fb edge comes on the fifth ck edge after en rises, for every N. The counter is two bits of ck, q0 and q1 (ck / 2 and ck / 4), clocked through a latch that is open while ck is low and gated by qen. It holds its state while qen is low and has no reset.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| en | input | high to run, low holds the reset state |
| ck | input | clock from `clkbuf` |
| p0, p1, p2 | input | ratio, N = 8 + p |
| qen | input | counter enable from the logic |
| fb | output | divided clock to the PFD |
| q0, q1 | output | counter bits to the logic |

The cell has 149 transistors.

## Testbench

`tran.sp` drives ck from a source through a NAND with en and an inverter sized like the output stage of `clkbuf`, so ck rests low while en is low. The program bits, qen and en come from sources behind 1 kΩ. fb carries 1 fF for the PFD input and q0 and q1 0.5 fF each. `check.py` writes the corner header and a run deck for each case, runs ngspice and reads the waves. The run counts for 120 ck periods with qen high from 40 to 77 and from 101 periods on, drops en at 120.75 periods and raises it again at 150.75, and ends at 192 periods.

```
python3 bench/div/check.py CORNER [--ratios 8,9,10,11,12] [--freqs 3,max] [--at temp=-40] [--runs FOLDER]
python3 bench/div/check.py CORNER --ratios 12 --freqs max --top-log BANDS_LOG
```

`max` is the bench's own highest ck frequency for the process (4.0, 5.0 and 6.0 GHz at the slow, typical and fast corners). With `--top-log` it is raised to the `fmax_ghz` of a bands run when that is higher. A case fails when a count between fb edges differs from N, when fb strays more than 15 % of the supply from its rail away from its own edges or is not low for one ck period, when q0 and q1 do not count while qen is high or move while it is low, or when fb does not hold high while en is low and count 5 and then N ck edges after en rises. The script prints a table with one line a case and then these figures.

| Figure | Meaning |
|---|---|
| top_ghz | the frequency that `max` stands for |
| first_count_CASE | ck edges from en rising to the first fb edge |
| count_errors_CASE, count_errors | counts other than N between fb edges, before the stop and after the restart, with a first count other than 5, for each case and in all |
| failures | cases that failed a check |
| cpu_s | ngspice CPU time |

## Results

Schematic. The crossings of the corners were run through `python3 bench/margins/sweep.py crossings --only div-CROSSING` (`check.py CORNER --at ... --ratios 12 --freqs max --top-log ...`) on 2026-12-21 between 04:36 and 04:45 UTC, one at a time with the machine's load at 11 to 20. The conditions of each crossing are those of `CROSSINGS` in `bench/margins/sweep.py`. At every crossing the bench's own maximum was above the fmax_ghz of the bands run, so the divider ran faster than the ring can.

| Crossing | Bands fmax (GHz) | ck (GHz) | first_count | count_errors | Delay (ps) | fb stray (mV) | CPU (min) |
|---|---|---|---|---|---|---|---|
| slow_cold (ss_0p665v_125c, temp=-40) | 3.72 | 4.0 | 5 | 0 | 16.7 | 2 | 1.7 |
| fast_hot (ff_0p735v_m40c, temp=125, vdd=0.665) | 4.18 | 6.0 | 5 | 0 | 12.1 | 3 | 1.5 |
| slow_passives_low (ss_0p665v_125c, rfactor=cfactor=0.8) | 3.83 | 4.0 | 5 | 0 | 17.8 | 2 | 2.2 |
| fast_passives_high (ff_0p735v_m40c, rfactor=cfactor=1.2) | 4.03 | 6.0 | 5 | 0 | 10.3 | 4 | 1.7 |

Every case passes every check. The delay is the mean time from the ck edge that launches fb to the fb edge.
