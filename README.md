# Paltick

Paltick is a 2.0 to 3.0 GHz all-digital PLL for SoC clocking on the ASAP7 predictive PDK at 0.7 V. A 250 MHz reference and integer division by 8 to 12 give outputs in 250 MHz steps. Its oscillator is a five-stage bootstrapped ring whose supply comes from a weighted thermometer network of PMOS switches, with coarse, medium and fine lines, and a first-order 4-bit delta-sigma modulator dithers the fine LSB. A dynamic PFD, a 16-stage delay-line TDC, a bilinear PI loop filter, a TSPC divider, a bias block and a glitch-free output gate complete it. It is a pre-layout design on predictive models: every analog block is a hand-written SPICE schematic, and the logic is SystemVerilog.

```
         +-----+ up  +-----+ t, lead +----------------+ c, m, f +------+ vreg +------+ tap +--------+ ck
  ref -->| pfd |---->| tdc |-------->| logic          |-------->| wtrn |----->| btro |---->| clkbuf |--+
  fb  -->|     |---->|     |         | (ref clock)    |         +------+      +------+     +--------+  |
         +-----+ dn  +-----+         |                |                        ^ vbn                  |
                                     |                |                     +------+                  |
                                     |                |                     | bias |                  |
                                     +----------------+                     +------+                  |
                                      | p, qen  ^ q0, q1   | oe                                       |
                                      v         |          v                                          |
                                     +----------------+   +---------+                                 |
                              fb <---|      div       |   | clkgate |--> clk_out                      |
                                     +----------------+   +---------+                                 |
                                              ^                ^                                      |
                                              +----------------+--------------------------------------+
```

## Status

The loop finds its own band, calibrates its fine step and loop gain, and locks from a cold start at every corner and ratio on the behavioural loop, which runs the same SystemVerilog as the chip. The transistor loop, started from the state that calibration chose, locks and settles at every corner, with nominal and with doubled wire loads. Every row of the specification is met except the three rows of the logic's flow, which is not built yet. The planted faults and the datasheet are not built either. `signoff/pending` lists every open row and part with its reason, and CI prints it.

## Results

Every figure is from the schematic, from the `signoff run` of `.ci/run` on a clean clone of commit a00bdcb, on 2026-12-21 from 05:10 to 07:08 UTC, unless another run is named. Figures at doubled wire loads and at the crossings are in `doc/margins.rst`.

| Row | Limit | Figure (tt, ss, ff) | Run | Status |
|---|---|---|---|---|
| bands_low | at most 2.0 GHz | 1.429, 1.378, 1.560 GHz | `bands` | met |
| bands_high | at least 3.0 GHz | 4.104, 3.431, 4.839 GHz | `bands` | met |
| bands_overlap | at least 5 % | 32.1, 32.1, 31.9 % | `bands` | met |
| cold_lock | at most 10 µs, N = 8 and 12 | 8.00 / 7.30, 6.78 / 7.67, 6.39 / 7.64 µs | `model` | met |
| bandwidth | 5 to 12 MHz, N = 8 and 12 | 7.19 / 7.04, 7.41 / 8.16, 7.10 / 7.30 MHz | `model` | met |
| peaking | at most 3 dB, N = 8 and 12 | 1.06 / 1.08, 1.04 / 0.98, 1.07 / 1.05 dB | `model` | met |
| jitter | at most 5 ps at the slow corner, 3.0 GHz | 1.19 ps (estimate) | `model`, ss | met |
| jitter_stretch | at most 4 ps (stretch) | 1.19 ps (estimate) | as above | met |
| gate_pulse | at least 150 ps | 163.7, 163.3, 165.3 ps | `gate` | met |
| duty | 47 to 53 %, 30 seeds, N = 8 and 12 | 48.59 to 52.11 % over all 180 | `duty` | met |
| lock_typical | at most 30 ps over the last ten cycles | 13.7 ps | `loop`, tt | met |
| lock_every_corner | at most 30 ps | 13.7, 13.6, 15.1 ps | `loop` | met |
| lock_settled | slope at most 1 ps a cycle | 0.07, 0.19, 0.21 ps | `loop` | met |
| lock_start | at least 100 ps | 110.0, 110.0, 110.0 ps | `loop` | met |
| power | at most 30 mW at typical, 3.0 GHz | 5.25 mW, logic not included | `loop`, tt | met |
| model_agreement | at most 20 % over the first 12 cycles | 1.0, 1.1, 2.9 % | `loop` | met |
| spur_stretch | at most −35 dBc (stretch) | −70.5, −85.9, −68.0 dBc | `loop` | met |
| logic_bench | no failure | 0 failures | `logic` | met |
| logic_reset | no unknown output after reset | 0 | `logic` | met |
| setup_slack, hold_slack, route_violations | | | the logic's flow is not built | open |

The power figure is the mean drawn from the IP's supply over the last ten cycles of the transistor loop at typical: ring, network, bias, PFD, TDC, divider, clkbuf and clkgate into 20 fF. The logic's power is not in it yet, because the logic has not been through the flow.

The DCO's supply pushing at 3.0 GHz is 3.76, 3.73 and 3.72 MHz a mV at tt, ss and ff (`bands`). The network is mostly resistor, so vreg is a divider of vdd, and a 10 mV step on the supply moves the output by about 37 MHz, which the loop must absorb. A regulated ring supply would be a mode beyond this design.

The jitter is an estimate from simulated impulse sensitivities and `.noise` of the devices (the kit's modelcards carry no noise parameters, so BSIM-CMG's defaults apply), shaped by the z-domain loop. The limit cycle and the modulator's tone are counted apart from it. The loop's largest tone besides the reference spur is −45.4 dBc at 15.6 MHz at typical and −40.2 and −41.2 dBc at 31.3 MHz (twice f_ref/16, a modulator tone) at the slow and fast corners.

At typical the transistor loop holds near −14 ps with the fine code dithering between 49 and 50 (the run of 2026-12-20). This is the slow tail of the integral path under the TDC's coarse code, and the z-domain model with the typical corner's measured steps holds at −13.0 ps (`python3 model/zdomain.py --hold`). The PFD and TDC flip their lead flag within 0.4 to 1.5 ps of zero with the loop's own edges (`python3 bench/tdc/leadflip.py CORNER`).

Block figures, with the bench and corner of each, are in `doc/design.rst`. The tuning curves are `doc/plots/tuning_CORNER.png`, the lock transient at typical is `doc/plots/lock_tt.png` (drawn by `bench/loop/plot_lock.py` from the typical loop run of the CI run of a00bdcb), the behavioural cold start at the slow corner is `doc/plots/lock_ss.png`, and the phase noise by source at the slow corner is `doc/plots/phase_noise_ss.png`.

## Margins

`doc/margins.rst` gives every row at nominal wire loads and with the wire load of every local net doubled to 0.30 fF, each with its margin and the move, and each block's shortest bench at the four crossings of the specification's ranges (slow process at −40 °C, fast process at 125 °C and 0.665 V, and the passives at −20 % and +20 % against the slow and fast transistors). It is generated by `make wires` and `make crossings` from their runs. With the wire loads doubled every row holds at every corner. The transistor loop locks and settles at 13.6, 19.8 and 16.2 ps at tt, ss and ff with a slope of at most 0.19 ps a cycle, and agrees with the model within 1.3 to 2.0 %. The largest losses of margin are the slow corner's settled error (13.6 ps nominal, 19.8 ps doubled, against 30 ps) and the fast corner's reference spur (−64.5 dBc). The bands move by under 0.1 %, the bandwidth stays within 6.99 to 8.58 MHz, the jitter at the slow corner rises to 1.32 ps, the gate's shortest pulse moves by under 0.4 ps, and the duty cycle stays within 48.61 to 52.09 %. No binding row keeps less than a tenth of its nominal margin. The TDC's first step, a block figure, reached 1.63 LSB at the slow corner before the TDC's sampling window was made to track the samplers' setup, and it is 0.72 to 1.31 LSB since.

At the crossings the bands still cover 2.0 to 3.0 GHz with an overlap of at least 31.4 % (fmin 1.14 to 1.79 GHz, fmax 3.72 to 4.18 GHz), the TDC's first step stays within 0.83 to 1.14 LSB with the PFD pulse outlasting its window by at least 36 ps, the divider counts right at N = 12 at 4.0 and 6.0 GHz, above the top band of every crossing, and clkbuf holds the duty cycle within 49.9 to 51.9 %. The gate misses at the slow process and −40 °C with a 142.4 ps pulse, against 150 ps. The short pulses are ck's own low phases in the first 6.6 ns after en, which the gate bench reaches by raising oe 4.2 ns after en, far sooner than the logic can. It stands in `signoff/pending`.

The supply bench (`bench/supply`) runs the behavioural loop with the measured pushing. A 10 mV supply step with a 1 ns edge loses lock at every corner and relocks in 6.7 to 7.6 µs, and the largest step that holds is 2.5 to 7.5 mV depending on the corner. A ramp of 5 mV a µs across the ±5 % range holds lock at tt and ss through 5 and 10 drift band steps, and loses it at ff at its second band step, whose counted band step is 6 codes short. Both stand in `signoff/pending` as limitations.

## Sign-off

Sign-off needs the `signoff` command, which is installed on the design machines and is not part of this repository (`signoff help`). Only SIGNOFF PASS is signed off. `signoff run signoff/paltick.toml` ends SIGNOFF OPEN while rows of `signoff/pending` stay open. The locked limits are `signoff/paltick.limits.toml`.

## Set-up and use

The project needs ngspice 45 with XSPICE and its `vlnggen` script, Verilator, Icarus Verilog, OpenVAF, GNU make, Python 3.11 or later with `venv`, the ASAP7 models under `$PDK_ROOT`, and `signoff`. The Makefile makes a Python environment in `build/venv` with the packages of `requirements.txt` and builds the logic's co-simulation library from `rtl/`.

| Command | What it does |
|---|---|
| `make lock` | set-up, then the closed loop at the typical corner under `signoff sim` (the main job) |
| `make test` | set-up, then the tests (`pytest tests`) |
| `make sim BENCH=loop CORNER=ss_0p665v_125c` | one bench at one corner |
| `make signoff` | `signoff run signoff/paltick.toml`, every row at every corner |
| `make wires` | every signoff bench at every corner with the wire loads doubled, then `doc/margins.rst` (outside CI, 452 CPU minutes in the last sweep) |
| `make crossings` | each block's shortest bench at the four crossings, then `doc/margins.rst` (outside CI, 226 CPU minutes in the last sweep) |
| `python3 bench/supply/supply.py --corner CORNER` | the behavioural loop through a 10 mV supply step and a slow supply ramp |
| `bash .ci/run` | what CI runs: packages, build, tests, sign-off, and the open items |

## Run cost

CPU minutes are user and system time of one bench at one corner, both ratios where the bench runs two, on this machine of 8 cores, with the one-minute load while it ran. The CI run of a00bdcb shared the machine with the doubled-load and crossing sweeps. Other runs shared the machine, which raises the cost of a Newton iteration: the loop's tracking deck took 9.9 ms an iteration at typical at a load of 6 to 10, against 5.1 ms in the first loop's CI run.

| Bench | tt | ss | ff | Load | Run |
|---|---|---|---|---|---|
| `bands` | 25.1 (27.3 wall) | 28.9 (31.3) | 21.4 (23.5) | 7 to 18 | the CI run of a00bdcb |
| `gate` | 8.4 | 9.3 | 9.5 | 7 to 18 | as above |
| `duty`, 30 seeds, N = 8 + 12 | 13.8 + 11.2 | 15.1 + 10.4 | 15.1 + 12.0 | 7 to 18 | as above |
| `model`, N = 8 + 12 | 9.2 + 8.9 | 11.4 + 9.8 | 11.6 + 10.4 | 7 to 18 | as above |
| `loop` | 48.4 | 48.4 | 65.8 | 7 to 18 | as above |
| `logic`, no corner | 0.9 (0.9) | | | 5.0 to 5.4 | 2026-12-20, 21:00 to 21:01 |
| `make wires`, every bench with doubled loads | 48.5 loop, 22.4 model, 25.0 duty, 21.5 bands, 9.8 gate, 11.9 tdc | 46.9, 25.6, 27.4, 25.0, 9.9, 11.2 | 67.7, 28.5, 26.5, 20.7, 9.3, 13.6 | 9 to 18 | 2026-12-21, 02:58 to 07:00 (`doc/margins.rst`) |
| `make crossings`, 24 jobs | | | | 7 to 20 | 226 CPU minutes in all, 03:00 to 06:50 (`doc/margins.rst`) |
| `bench/supply`, step and ramp | 10.3 + 16.2 | 11.5 + 17.0 | 10.7 + 14.6 | 9 to 17 | 2026-12-21, 03:04 to 04:32 (`bench/supply/README.md`) |

The wall time of `.ci/run` is under Continuous integration below. The loop bench is over the 25 CPU minutes a corner that it should take, and `signoff/pending` keeps it open (`loop_cpu`). Its transistor deck needs about 229,000 Newton iterations at typical for placement and tracking at a 3 ps step cap (2 ps at the fast process), against 288,413 for the first loop's deck at 2 ps. At the 5.1 ms an iteration of the first loop's CI run it would take about 23 minutes at typical. The benches `bands` and `gate` are also over their planned 4 and 3 minutes a corner, and `model` over its 8 minutes a ratio, because every point of the ring needs about 2.5 ns of simulated time at 5 to 7 CPU seconds a nanosecond, and the gate bench's 32 phases each need the ring running. The plan put the whole of CI at 40 minutes on 8 cores.

## Continuous integration

`.ci/run` installs the system packages it uses, builds the Python environment and the co-simulation library, runs the tests, then `signoff run` of every configuration in `signoff/`, and prints `signoff/pending`. On a clean clone of a00bdcb with an empty HOME, on 2026-12-21 from 05:10 to 07:08 UTC on this machine, it took 118 minutes of wall time, with the doubled-load and crossing sweeps running beside it at a lower priority (load 7 to 18). The 536 tests passed, and the sign-off ended SIGNOFF OPEN with 17 of its 20 rows met and the three rows of the flow open. The fast corner's loop (65.8 CPU minutes) set the end. The runs of 2026-12-20 at a load of 1 to 11, before the TDC's window was trimmed, took 93.0 and 98.4 minutes.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one analog block a file; `bdco.sp` and `paltick.sp` include the leaves |
| `rtl/` | the loop's logic, one module a file, and its d_cosim wrapper |
| `bench/` | block testbenches, the signoff benches (`bands`, `gate`, `duty`, `model`, `loop`, `logic`), the supply bench, the wire and crossing sweeps (`bench/margins`) and the shared waveform and corner modules (`bench/common`) |
| `model/` | the z-domain loop model, the noise budget, the behavioural stand-ins and the loop deck |
| `tb/` | logic testbenches |
| `tests/` | pytest tests, with inputs in `tests/cases/` |
| `signoff/` | configuration, locked limits and the open items |
| `doc/` | design description, design review, design failures, margins at doubled wire loads and crossings, and plots |
