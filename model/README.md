# Behavioural loop

The behavioural loop is Paltick with every analog block replaced by a stand-in of the same name and ports, and with the logic (`paltick_logic`) built by Verilator into `build/cosim/paltick_logic.so` and run through d_cosim. The stand-ins talk to each other and to the logic in logic levels, so only the reference and the oscillator's tap are analog nets. The oscillator is a Verilog-A model, and every other stand-in is made of XSPICE gates with explicit delays.

The `model` and `loop` benches (`bench/model/pll.py`) fit the stand-ins to their own block runs at the corner, run the behavioural loop from a cold start, and take the loop's figures from it and from the z-domain model in `zdomain.py`. The `loop` bench then compares the behavioural loop's phase-step response with the transistor loop's.

Both benches write a line for each of their ngspice runs to stderr (CPU seconds, points, Newton iterations and the load at its start), which signoff keeps in the run's `command.log`. `PALTICK_WORKERS=1` in the environment holds either bench to one ngspice run at a time, under signoff as well as outside it.

| File | Contents |
|---|---|
| `dco.va` | oscillator: a parabola through three frequencies of each band, phase integrated on an internal node, an optional supply lag, tap low at rest |
| `blocks/*.sp` | stand-ins for bdco, pfd, tdc, div, bias, clkbuf and clkgate |
| `deck.py` | the loop deck (transistors or stand-ins), the oscillator deck, the bias operating point, the register traffic and the run wrapper |
| `zdomain.py` | z-domain model of the loop: gains, bandwidth and peaking, the quantised step response, the hold figure |
| `build.mk` | target `model`, which compiles `dco.va` with OpenVAF into `build/model/dco.osdi` |

## Stand-ins

| Stand-in | Model | Parameters |
|---|---|---|
| bdco | `dco.va`. The thermometer lines are turned into binary by parity gates and reach the model as levels, so a code in transition moves the frequency smoothly. The frequency of band b at fine code x is the parabola through its frequencies at codes 16, 32 and 48, and a band level between two integers mixes the two bands. | `l0`..`l31`, `m0`..`m31`, `h0`..`h31` (frequency of each band at codes 16, 32 and 48), `dco_tau`, `dco_sharp` |
| tdc | one line of 16 delay stages for each sign, started by the first of up and dn and sampled by the other, and a flop for lead | `tdc_late0`..`tdc_late15`, `tdc_early0`..`tdc_early15` (stage delays), `tdc_flip` |
| div | a down counter from 7 + p that reloads at zero, held at 4 while en is low, so the first fb edge comes on the fifth ck edge after en rises; q0 and q1 count ck while qen is high | `div_delay` |
| pfd | two flops cleared through a reset delay | `pfd_delay`, `pfd_reset` |
| clkbuf | tap compared with half the supply, ck held low while en is low | `clkbuf_delay` |
| bias, clkgate | a buffer of en, and en AND ck AND oe | |

The oscillator table is held per band because the band steps are unequal. Every band lies on one curve of frequency against the network's conductance in fine-element units (a coarse element is 8 medium ones and a medium one 42 fine ones), and the steps differ because the curve bends. The model bench measures a few points of that curve and fills the table from it (see below).

The thermometer lines reach the Verilog-A model as 11 binary levels instead of 73 lines, because every analog bridge is loaded at every Newton iteration: with 73 bridges the cold start took 2.5 times as long. For the same reason every bridge carries one line, because the cost of a bridge grows with the square of its ports.

The tap edge is sharp (`dco_sharp` 40, an edge of about 1 % of a cycle), because the adc_bridge of the clock restorer sees a crossing only at the time point after it. The time step is capped at 4 ps in the cold start and at 1 ps in the step response. With the step left to the truncation error (about 70 ps here), the divider edge stayed on the same time point for tens of cycles, and the loop-gain calibration read a third of the loop's gain.

## Fitting at a corner

| Block | Runs | Fitted |
|---|---|---|
| bias | operating point | initial conditions of the oscillator and transistor decks |
| oscillator | bias, bdco and clkbuf as transistors, ck loaded with 2 fF for the divider's and gate's clock inputs, lines held through 100 Ω, 4 ns to settle and 7 ns measured, at the transistor loop's cap (3 ps, 2.5 ps at the fast corner) | the curve and each band's three frequencies |
| pfd and tdc | one run of 20 set time errors at a 2.5 ns period, with the divider's output inverter driving fb | step positions of each sign and the lead flip |
| div | a ck source at the ratio's rate, en raised once, the pfd as the load | ck to fb delay, first fb edge after en, division ratio |

The oscillator runs measure band 16 at code 32 (where the band search starts), then code 32 of the band nearest the target on the curve so far, until the nearest band has been run, and then codes 16 and 48 of that band. This takes four to six runs. The frequency is the least-squares slope of the ck edges over the window, and a run whose two halves differ by more than 2e-4 is run again from its own final levels with twice the settling. Between measured points the curve is a monotone cubic, and outside them it follows the typical corner's shape. The ring starts mid-cycle from initial conditions on its nodes, with vreg and vgnd taken from the runs made so far, and the bias nodes start at their operating point.

The tdc's step positions come from its line: in every cycle the run records when each tap rises after the first edge and when the sampling window closes after the later edge. Each coded cycle bounds the latch's offset between the last tap counted and the first one not counted, and the offset common to all cycles of a sign places every step. The set errors are spread so that the offset is bound within about 1 ps for any LSB from 5.5 to 11 ps. A bisection of the steps on the same deck would have taken about 5 cycles a step.

## Cold start

The deck resets the logic, writes RATIO and CTRL (enable and relock) through the register port, and runs until `locked` rises, then 48 cycles more. The register port then cycles through STATUS, BAND_NOW, WORD_NOW, COUNT_STEP, GAIN_NOW and BAND_STEP, one a cycle, and the bench reads them after lock. `lock_us` is taken from the CTRL write to the rise of `locked`.

## Figures

| Figure | Definition |
|---|---|
| lock_us | CTRL write to the rise of `locked` in the behavioural cold start |
| bw_mhz, peaking_db | closed-loop −3 dB bandwidth and peaking of the phase transfer on the z-domain model, with the gains of GAIN_NOW, the fine step of the curve at the band and word the cold start locked at, and the mean LSB of the measured steps |
| bw_check_mhz | the same bandwidth from the z-domain loop with the measured quantiser and the logic's arithmetic, driven by a reference phase tone of 4 LSB, because within ±1 LSB the ±½ code acts as a bang-bang detector |
| jitter_ps | random jitter from 10 kHz to 100 MHz at N = 12 from the noise budget (`noise.py`, `ring_noise.py`), estimated from simulated sensitivities and device noise |
| band, fine_word, gain | BAND_NOW, the mean of WORD_NOW and GAIN_NOW read through the port after lock |
| k_fine_mhz, t_lsb_ps | the fine step at the lock point and the mean LSB |
| cpu_min | CPU minutes of the bench's ngspice runs (the noise budget's runs apart) |

`bench/model/pll.py model` exits non-zero when a run fails or stops short, a waveform or event file is missing or garbled, the oscillator does not settle or cannot reach the target, the tdc's codes do not fit a delay line, or the cold start does not lock within 12 µs. `model.json` in the run folder keeps the oscillator points, the step positions, the cold start's registers, and the CPU seconds, time points and load of every run.

## Results

Schematic, final circuits and logic, the `signoff run` of `.ci/run` on a clean clone of commit 2754bdd, 2026-12-21 from 17:29 to 17:55 UTC, with the fast corner's transistor runs at a 2.5 ps step cap. The jitter is an estimate from simulated sensitivities and device noise, not from a noisy transient.

| Corner | N | lock_us | bw_mhz | peaking_db | bw_check_mhz | band, fine_word, gain | k_fine_mhz | t_lsb_ps | jitter_ps (DCO) | run (UTC) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 8 | 7.996 | 7.191 | 1.063 | 7.311 | 3, 22.875, 94 | 3.281 | 7.455 |  | 11.4 min wall |
| tt_0p70v_25c | 12 | 7.300 | 7.035 | 1.080 | 7.606 | 12, 49.250, 243 | 1.867 | 7.455 | 1.060 (0.586) | 17.0 min wall |
| ss_0p665v_125c | 8 | 6.776 | 7.409 | 1.043 | 7.772 | 4, 46.062, 187 | 2.312 | 10.184 |  | 14.5 min wall |
| ss_0p665v_125c | 12 | 7.668 | 8.159 | 0.983 | 8.585 | 20, 26.758, 667 | 1.055 | 10.184 | 1.188 (0.618) | 17.0 min wall |
| ff_0p735v_m40c | 8 | 6.232 | 6.954 | 1.085 | 7.553 | 1, 49.125, 52 | 4.418 | 5.726 |  | 12.6 min wall |
| ff_0p735v_m40c | 12 | 7.508 | 7.233 | 1.060 | 7.933 | 8, 40.000, 122 | 2.925 | 5.726 | 1.188 (0.524) | 11.7 min wall |

The cold start at the slow corner is `doc/plots/lock_ss.png` (`python3 bench/model/plot_cold.py RUN --out doc/plots/lock_ss.png`): the band search, the counts at fine codes 16 and 48, the neighbouring bands, acquisition, the 32 loop-gain kicks and lock.

## Simulation cost

The runs below were `signoff sim signoff/paltick.toml model --corner CORNER` on 2026-12-20 (UTC), both ratios side by side, with the fast corner at a 2 ps step cap and one ngspice run at a time in each bench run. Since commit d373643 the tdc and divider runs go beside the oscillator runs. CPU minutes are the user and system time of the whole bench at one corner, both ratios, with the one-minute load of the machine at the start and end of the run.

| Corner | CPU min | wall min | load |
|---|---|---|---|
| tt_0p70v_25c | 24.6 | 17.3 | 1.0 to 4.6 |
| ss_0p665v_125c | 27.0 | 17.1 | 1.0 to 4.9 |
| ff_0p735v_m40c | 22.2 | 12.6 | 3.1 to 3.5 |

The load rose to about 11 within two minutes of the start of the first two, with eight ngspice runs on the machine. The noise budget's runs are part of the N = 12 run at every corner (about 4 CPU minutes), although the jitter rows are set at the slow corner only. At the fast corner a first run of the noise budget's kick transient found no operating point (singular matrix at a medium element's gate), and the bench exited 1. A guess on the network's head nodes, as the bands bench gives them, cured it, and the fast corner was run again.
