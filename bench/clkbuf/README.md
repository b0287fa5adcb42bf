# Clock restorer

`clkbuf` turns the ring's tap into the full-swing clock ck and holds the duty cycle of ck near 50 % whatever the duty cycle of the tap. The tap passes a low-pass (R1, C1) and a coupling capacitor (Cc) into node x. x drives an array of 32 unit inverters (y1), a second inverter (y2) and an output NOR (ck). A resistor Rf from ck back to x closes an averaging loop. Cc blocks DC, so in steady state the mean of x equals the mean of ck. The chain switches where x crosses the trip point of the array, and x only swings about 60 mV, so x stays close to that trip point. The loop therefore drives the mean of ck to the trip point, and the duty cycle of ck to the trip point over vdd.

The trip point of the array lies within 3 mV of vdd/2 at every corner (DC sweep of the array: +1.3 mV at tt, +3.1 mV at ss, −2.5 mV at ff). Each unit is a one-fin pmos_lvt against an nmos_rvt, both 40 nm long. Of the 32 units, 24 have two nmos fins and 8 have three. The 64 transistors are separate devices, so the offset of the trip point is the average of 64 threshold shifts. A DC sweep of the array alone gave 2.2 mV sigma over 30 seeds of 20 mV a transistor at the typical corner. Note that the mismatch testbenches give every transistor instance the same threshold spread whatever its width, so one wide inverter would be simulated with the offset of a single fin. Written as units, the array is simulated with the averaging that its area gives in silicon.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| en | input | high to run, low clamps x, holds ck low and stops the loop current; ck stays low after en until the tap has risen once |
| tap | input | ring output, 1.4 to 4.8 GHz |
| ck | output | full-swing clock to the divider and `clkgate` |

| Element | Value | Reason |
|---|---|---|
| R1, C1 | 10 kΩ, 4 fF | with Cc a pole near 2 GHz, so x is never flat for long |
| Cc | 6 fF | about 60 mV peak to peak at x at 3 GHz (tt) |
| Rf | 100 kΩ | loop from ck to x, settling in three to six periods |
| first stage | 32 units, pmos_lvt 1 fin, nmos_rvt 2 or 3 fins, 40 nm | centred trip point, offset averaged over 64 devices |
| second stage | lvt 2/2 fins | restores y1 to full swing |
| output NOR | pmos 8 + 8 fins stacked, nmos 5 fins | drives the divider, the gate and Rf |
| Ncl | nmos 2 fins | holds x low while en is low |

The swing at x is kept small on purpose. A shift of 1 mV in the mean of x then moves the duty cycle by about 1 %, so the loop has a large gain. With the ring's tap waveform replayed with its duty cycle moved by ±2 %, ck moved by ±0.13 % for a 3 GHz typical tap and by ±0.25 % for a 2 GHz slow-corner tap (typical models). A larger swing would pass more of the ring's own duty error. Under threshold mismatch of the ring, the network and the bias alone, the tap's duty cycle at its mean level spreads by 1.84 % sigma (8 seeds, typical, 3 GHz), and ck by 0.18 %. The earlier single-inverter restorer let 1.38 % through on the same seeds.

The low-pass is needed because on low bands the tap is nearly square. With a flat x, Rf walks x back through the trip point within one half-period and ck toggles twice. This was seen at the slow corner at 2 GHz in a version without R1 and C1, where ck alternated between 45.6 % and 58.6 % duty.

The output stage is a NOR of y2 and a stop line. While en is low, x is clamped to vss and ck is held low, and because both ends of Rf are low, the loop draws no current. After en rises, stop stays high and x is tied to y1 through two series slvt devices, so x waits within about 10 mV of the array's trip point, until the tap has risen once. A tap detector, an inverter with two 40 nm rvt pull-ups in series against a 4-fin slvt pull-down that trips at 0.15 to 0.21 V, then flips a small latch that releases stop and the tie. ck therefore makes no edge before the ring's first (`bench/startup`, at ff −40 °C and ss 125 °C), where the earlier output stage toggled by itself on a flat tap at 9.4 to 9.8 GHz. The duty-cycle settling figures were measured before the hold was added: the duty cycle was within 0.5 % of its final value 3.4 to 5.2 ns after en rises at the corners and 2.1 to 8.3 ns at the crossings, far inside the start-up step of the sequencer, which enables the ring only after vbn has settled.

The array sits at its trip point through most of every period, so it draws 70 to 105 µA continuously (DC, at the trip point). This is most of the restorer's 41 to 69 µW at the corners. At the crossings it ranges from 12 µW (slow and cold) to 79 µW (fast and hot). The cell has 73 transistors, three capacitors and two resistors. It loads the tap with 1.6 to 4.6 fF (2.2 fF at 3 GHz and 3.7 fF at 2 GHz at the typical corner), against about 0.5 fF for the earlier single-inverter restorer.

Because x moves slowly (about 0.6 mV/ps at 3 GHz), a step on vdd shifts the trip point against the signal and moves the ck edges by roughly 1 ps a millivolt until the loop recovers. This figure is an estimate from the slope at x. Supply noise is not simulated by any bench here.

## Testbench

`clkbuf.py` runs the restorer on the ring. The deck holds the bias block, the oscillator (`bdco`) at fixed codes, `clkbuf` on its own supply, `clkgate` with oe high, 1.05 fF for the divider's input on ck (its charge over swing at typical) and 20 fF on clk_out. The supplies ramp from zero in 0.2 ns with the bias nodes at their operating point. en rises at 2 ns through 100 Ω, as the logic drives it, and falls at 20 ns. The run ends at 22 ns with a 2 ps maximum step. The codes are those that the duty bench's search found near 2.0 and 3.0 GHz at each corner. The script fails when ngspice fails or stops short, when en does not rise and fall once, or when ck has fewer than 20 rising edges while enabled.

```
python3 bench/clkbuf/clkbuf.py [--corner tt_0p70v_25c] [--runs runs/local/clkbuf] [--at cwire=0.3e-15]
python3 bench/clkbuf/clkbuf.py --corner CORNER --at ... --codes-from 'BANDS_RUN/spec/bands/*/command.log'
```

`--codes-from` takes the codes from the output of a bands run at the same conditions, band_2ghz at fine code 32 and band_3ghz at the fine code nearest fine_word_3ghz. The path may be a glob, which must match exactly one file.

Every figure carries a suffix for the frequency (duty_pct_3ghz).

| Figure | Meaning |
|---|---|
| freq_ghz | ck frequency over the last 10 periods before en falls |
| duty_pct | duty cycle of ck at vdd/2 over those periods |
| settle_ns | from en crossing vdd/2 to the start of the first period after which every period's duty cycle stays within 0.5 % of duty_pct |
| power_uw | restorer supply power over those periods |
| tap_load_ff, tap_load_us | capacitance and conductance seen at the tap, from the fundamental of the tap current |
| tap_low_v, tap_high_v | extremes of the tap |
| off_max_v | highest ck after the supply ramp and before en rises |
| rest_max_v | highest ck from 0.3 ns after en falls |
| cpu_min | ngspice CPU time of the whole run |

## Results

Schematic, `python3 bench/clkbuf/clkbuf.py --runs runs/duty/cb_final`, 2026-12-20, 13.6 CPU minutes for the six runs at a load of 5.7 to 9.0.

| Corner | GHz | duty_pct | settle_ns | power_uw | tap_load_ff | tap_load_us | rest_max_v |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 2.00 | 50.46 | 5.04 | 44.7 | 3.71 | 56.0 | 0.0009 |
| tt_0p70v_25c | 3.00 | 50.56 | 3.96 | 48.2 | 2.23 | 72.9 | 0.0010 |
| ss_0p665v_125c | 2.00 | 50.79 | 5.19 | 41.0 | 2.81 | 57.4 | 0.0014 |
| ss_0p665v_125c | 3.00 | 51.01 | 3.74 | 43.1 | 1.55 | 68.3 | 0.0026 |
| ff_0p735v_m40c | 2.00 | 50.06 | 3.43 | 66.1 | 4.57 | 47.2 | 0.0003 |
| ff_0p735v_m40c | 3.00 | 50.06 | 3.42 | 69.4 | 3.17 | 70.5 | 0.0002 |

ck stayed below 0.7 mV before en rose in every run (off_max_v). The tap swung −0.10 to 0.33 V at 2 GHz and −0.11 to 0.40 V at 3 GHz at the typical corner.

### Crossings

The crossings of the corners were run through `python3 bench/margins/sweep.py crossings --only clkbuf-CROSSING` (`clkbuf.py --corner CORNER --at ... --workers 1 --codes-from ...`) on 2026-12-21 between 04:08 and 04:36 UTC, with the codes from the bands run of the same crossing and the machine's load at 13 to 17. Each took 4.6 to 7.1 CPU minutes for its two runs.

| Crossing | Band, fine | GHz | duty_pct | settle_ns | power_uw | tap_load_ff | tap_load_us | rest_max_v |
|---|---|---|---|---|---|---|---|---|
| slow_cold (ss_0p665v_125c, temp=-40) | 6, 32 | 2.032 | 51.66 | 8.27 | 12.1 | 2.79 | 56.9 | 0.0007 |
| slow_cold | 18, 26 | 3.001 | 51.92 | 6.06 | 15.2 | 1.56 | 68.1 | 0.0015 |
| fast_hot (ff_0p735v_m40c, temp=125, vdd=0.665) | 0, 32 | 1.923 | 49.87 | 2.87 | 79.3 | 4.64 | 45.9 | 0.0012 |
| fast_hot | 9, 42 | 3.001 | 49.94 | 2.14 | 78.1 | 3.13 | 69.5 | 0.0005 |
| slow_passives_low (ss_0p665v_125c, rfactor=cfactor=0.8) | 2, 32 | 2.064 | 50.77 | 3.39 | 39.7 | 4.23 | 46.8 | 0.0021 |
| slow_passives_low | 12, 47 | 3.000 | 50.90 | 2.33 | 39.3 | 3.09 | 65.7 | 0.0036 |
| fast_passives_high (ff_0p735v_m40c, rfactor=cfactor=1.2) | 5, 32 | 2.047 | 49.98 | 6.81 | 68.0 | 2.73 | 61.2 | 0.0003 |
| fast_passives_high | 15, 28 | 3.000 | 49.99 | 5.13 | 74.6 | 1.48 | 71.1 | 0.0003 |

The restorer starts and holds ck between 49.9 and 51.9 % at every crossing, and ck stayed below 0.6 mV before en rose. Band 0 at the fast and hot crossing runs at 1.92 GHz at its middle code, so that crossing's low case is slightly under 2.0 GHz. Slow transistors at −40 °C settle slowest, draw the least power and leave ck at 51.9 % at 3 GHz. This slow start also shows in the gate testbench at that crossing, whose first oe rise comes about 5 ns after en.
