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

The loop finds its own band, calibrates its fine step and loop gain, and locks from a cold start at every corner and ratio on the behavioural loop, which runs the same SystemVerilog as the chip. The transistor loop, started from the state that calibration chose, locks and settles at every corner. Every row of the specification is met except the three rows of the logic's flow, which is not built yet. The planted faults and the datasheet are not built either. `signoff/pending` lists every open row and part with its reason, and CI prints it.

## Results

Every figure is from the schematic, on 2026-12-20 (UTC). The runs are `signoff sim signoff/paltick.toml BENCH --corner CORNER` unless another command is named, and the `signoff run` of `.ci/run` under Continuous integration gave the same figures.

| Row | Limit | Figure (tt, ss, ff) | Run | Status |
|---|---|---|---|---|
| bands_low | at most 2.0 GHz | 1.429, 1.378, 1.560 GHz | `bands`, 19:33 to 20:07 | met |
| bands_high | at least 3.0 GHz | 4.104, 3.431, 4.839 GHz | `bands`, 19:33 to 20:07 | met |
| bands_overlap | at least 5 % | 32.1, 32.1, 31.9 % | `bands`, 19:33 to 20:07 | met |
| cold_lock | at most 10 µs, N = 8 and 12 | 7.99 / 7.30, 6.78 / 7.65, 6.39 / 7.64 µs | `model`, 20:41 to 21:12 | met |
| bandwidth | at least 5 MHz, N = 8 and 12 | 7.73 / 7.03, 8.21 / 8.41, 6.64 / 6.88 MHz | `model`, as above | met |
| peaking | at most 3 dB, N = 8 and 12 | 1.02 / 1.08, 0.98 / 0.97, 1.12 / 1.09 dB | `model`, as above | met |
| jitter | at most 5 ps at the slow corner, 3.0 GHz | 1.20 ps (estimate) | `model`, ss, 20:41 to 20:58 | met |
| jitter_stretch | at most 4 ps (stretch) | 1.20 ps (estimate) | as above | met |
| gate_pulse | at least 150 ps | 163.7, 163.3, 165.3 ps | `gate`, 20:04 to 20:26 | met |
| duty | 47 to 53 %, 30 seeds, N = 8 and 12 | 48.59 to 52.11 % over all 180 | `duty`, 18:19 to 18:57 | met |
| lock_typical | at most 30 ps over the last ten cycles | 14.9 ps | `python3 bench/model/pll.py loop --corner tt_0p70v_25c`, 19:14 to 19:59 | met |
| lock_every_corner | at most 30 ps | 14.9, 15.9, 16.1 ps | `loop` (tt as above), ss 20:41 to 21:28, ff in the CI run, 22:30 to 23:33 | met |
| lock_settled | slope at most 1 ps a cycle | 0.03, 0.35, 0.14 ps | as above | met |
| lock_start | at least 100 ps | 110.0, 110.0, 110.0 ps | as above | met |
| power | at most 30 mW at typical, 3.0 GHz | 5.26 mW, logic not included | `loop`, tt | met |
| model_agreement | at most 20 % over the first 12 cycles | 1.5, 1.5, 4.2 % | `loop` | met |
| spur_stretch | at most −35 dBc (stretch) | −70.5, −70.4, −70.4 dBc | `loop` | met |
| logic_bench | no failure | 0 failures | `logic`, 21:00 to 21:01 | met |
| logic_reset | no unknown output after reset | 0 | `logic`, as above | met |
| setup_slack, hold_slack, route_violations | | | the logic's flow is not built | open |

The power figure is the mean drawn from the IP's supply over the last ten cycles of the transistor loop at typical: ring, network, bias, PFD, TDC, divider, clkbuf and clkgate into 20 fF. The logic's power is not in it yet, because the logic has not been through the flow.

The DCO's supply pushing at 3.0 GHz is 3.76, 3.73 and 3.72 MHz a mV at tt, ss and ff (`bands`). The network is mostly resistor, so vreg is a divider of vdd, and a 10 mV step on the supply moves the output by about 37 MHz, which the loop must absorb. A regulated ring supply would be a mode beyond this design.

The jitter is an estimate from simulated impulse sensitivities and `.noise` of the devices (the kit's modelcards carry no noise parameters, so BSIM-CMG's defaults apply), shaped by the z-domain loop. The limit cycle and the modulator's tone are counted apart from it. The loop's largest tone besides the reference spur is −45.5 dBc at 78.1 MHz at typical and −39.0 and −39.7 dBc at 31.3 MHz (twice f_ref/16, a modulator tone) at the slow and fast corners.

At typical the transistor loop holds near −14 ps with the fine code dithering between 49 and 50. This is the slow tail of the integral path under the TDC's coarse code, and the z-domain model with the typical corner's measured steps holds at −13.0 ps (`python3 model/zdomain.py --hold`). The PFD and TDC flip their lead flag within 0.4 to 1.5 ps of zero with the loop's own edges (`python3 bench/tdc/leadflip.py CORNER`).

Block figures, with the bench and corner of each, are in `doc/design.rst`. The tuning curves are `doc/plots/tuning_CORNER.png`, the lock transient at typical is `doc/plots/lock_tt.png`, the behavioural cold start at the slow corner is `doc/plots/lock_ss.png`, and the phase noise by source at the slow corner is `doc/plots/phase_noise_ss.png`.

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
| `make wires` | every signoff bench at every corner with the wire loads doubled, then `doc/margins.rst` (outside CI, about 6 CPU hours) |
| `make crossings` | each block's shortest bench at the four crossings, then `doc/margins.rst` (outside CI, about 3 CPU hours) |
| `python3 bench/supply/supply.py --corner CORNER` | the behavioural loop through a 10 mV supply step and a slow supply ramp |
| `bash .ci/run` | what CI runs: packages, build, tests, sign-off, and the open items |

## Run cost

CPU minutes are user and system time of one bench at one corner, both ratios where the bench runs two, on this machine of 8 cores, with the one-minute load while it ran. Other runs shared the machine, which raises the cost of a Newton iteration: the loop's tracking deck took 9.9 ms an iteration at typical at a load of 6 to 10, against 5.1 ms in the first loop's CI run.

| Bench | tt | ss | ff | Load | Run |
|---|---|---|---|---|---|
| `bands` | 24.2 (13.2 wall) | 23.1 (12.9) | 14.8 (8.1) | 5.2 to 6.8 | 19:33 to 20:07 |
| `gate` | 7.0 (7.0) | 7.3 (7.4) | 7.0 (7.0) | 4.0 to 5.9 | 20:04 to 20:26 |
| `duty`, 30 seeds, N = 8 + 12 | 11.4 + 9.3 (11.5) | 12.3 + 8.8 (12.2) | 12.3 + 9.1 (12.2) | 5.2 to 7.4 | 18:19 to 18:57 |
| `model`, N = 8 and 12 | 24.6 (17.3) | 27.0 (17.1) | 22.2 (12.6) | 1.0 to 11 | 20:41 to 21:12 |
| `loop` | 44.4 (45.2) | 48.0 (46.7) | 64.8 (62.3) | 1.0 to 11 | tt 19:14 to 19:59, ss 20:41 to 21:28, ff in the CI run |
| `logic`, no corner | 0.9 (0.9) | | | 5.0 to 5.4 | 21:00 to 21:01 |

The wall time of `.ci/run` is under Continuous integration below. The loop bench is over the 25 CPU minutes a corner that it should take, and `signoff/pending` keeps it open (`loop_cpu`). Its transistor deck needs about 229,000 Newton iterations at typical for placement and tracking at a 3 ps step cap (2 ps at the fast process), against 288,413 for the first loop's deck at 2 ps. At the 5.1 ms an iteration of the first loop's CI run it would take about 23 minutes at typical. The benches `bands` and `gate` are also over their planned 4 and 3 minutes a corner, and `model` over its 8 minutes a ratio, because every point of the ring needs about 2.5 ns of simulated time at 5 to 7 CPU seconds a nanosecond, and the gate bench's 32 phases each need the ring running. The plan put the whole of CI at 40 minutes on 8 cores.

## Continuous integration

`.ci/run` installs the system packages it uses, builds the Python environment and the co-simulation library, runs the tests, then `signoff run` of every configuration in `signoff/`, and prints `signoff/pending`. On a clean clone with an empty HOME, on 2026-12-20 from 22:00 to 23:33 UTC on this machine, it took 93.0 minutes of wall time and 377 CPU minutes. The 452 tests passed, and the sign-off ended SIGNOFF OPEN with 17 of its 20 rows met and the three rows of the flow open. signoff started the loop runs 22 to 26 minutes in, after the bands and model runs had taken the cores, and the fast corner's loop (62.3 minutes of wall time) set the end. In that run the loop took 43.2, 43.4 and 64.8 CPU minutes at tt, ss and ff, and every figure of the results table came out as listed. A second run on a clean clone after the jitter budget was moved to the final blocks, from 23:36 to 01:15 UTC, took 98.4 minutes of wall time and 406 CPU minutes. It ended the same way with the same figures.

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
