# Behavioural loop

The behavioural loop is Paltick with every analog block replaced by a stand-in of the same name and ports, and with the logic (`paltick_logic`) built by Verilator into `build/cosim/paltick_logic.so` and run through d_cosim. The stand-ins talk to each other and to the logic in logic levels, so only the reference and the oscillator's tap are analog nets. The oscillator is a Verilog-A model, and every other stand-in is made of XSPICE gates with explicit delays.

The `model` and `loop` benches (`bench/model/pll.py`) fit the stand-ins to their own block runs at the corner, run the behavioural loop from a cold start, and take the loop's figures from it and from the z-domain model in `zdomain.py`. The `loop` bench then compares the behavioural loop's phase-step response with the transistor loop's.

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
| oscillator | bias, bdco and clkbuf as transistors, ck loaded with 2 fF for the divider's and gate's clock inputs, lines held through 100 Ω, 3 ns to settle and 8 ns measured, at the transistor loop's 4 ps cap | the curve and each band's three frequencies |
| pfd and tdc | one run of 20 set time errors at a 2.5 ns period, with the divider's output inverter driving fb | step positions of each sign and the lead flip |
| div | a ck source at the ratio's rate, en raised once, the pfd as the load | ck to fb delay, first fb edge after en, division ratio |

The oscillator runs measure band 16 at code 32 (where the band search starts) and the band that the typical curve puts nearest the target, then codes 16, 32 and 48 of the band nearest the target on the curve so far, until that band has all three. The frequency is the least-squares slope of the ck edges. Between measured points the curve is a monotone cubic, and outside them it follows the typical corner's shape.

The tdc's step positions come from its line: in every cycle the run records when each tap rises after the first edge and when the sampling window closes after the later edge. Each coded cycle bounds the latch's offset between the last tap counted and the first one not counted, and the offset common to all cycles of a sign places every step. The set errors are spread so that the offset is bound within about 1 ps for any LSB from 5.5 to 11 ps. A bisection of the steps on the same deck would have taken about 5 cycles a step.

## Cold start

The deck resets the logic, writes RATIO and CTRL (enable and relock) through the register port, and runs until `locked` rises, then 48 cycles more. The register port then cycles through STATUS, BAND_NOW, WORD_NOW, COUNT_STEP, GAIN_NOW and BAND_STEP, one a cycle, and the bench reads them after lock. `lock_us` is taken from the CTRL write to the rise of `locked`.
