# Loop logic and its testbenches

The loop logic (`rtl/paltick_logic.sv` and the modules listed in `rtl/logic.f`) runs on the reference clock, except for an 11-bit counter of q1 rising edges. The TDC lines and the lead flag are registered on the falling reference edge, half a cycle after the PFD starts. The loop filter and the modulator then settle within the half cycle, and the 63 fine lines are loaded from flops at the next rising edge. A time error measured at reference edge k therefore sets the DCO from edge k+1 and first moves the error at edge k+2. Every output comes from a flop.

When oe falls with the ring running, the network lines keep their code until the second rising edge after the fall, which is the edge at which en falls on a stop or a reset. They are also held at the edge before en falls when oe is already low (a failure). clkgate passes ck for about 1 ns after oe falls, and a faster code on the lines would shorten its last pulses. A reset is the exception. rst_n clears oe, en, ben and the lines (band 0, code 0, the slowest code) at once, without a clock edge, because ref_clk may be stopped while rst_n is low, and at power-up every output is known from the first rising edge with rst_n low.

## Loop filter and modulator

The TDC count t (the number of high lines, so a bubble counts as a one) is taken as e = +(t + ½) while lead is high and −(t + ½) while it is low. A lead means that the reference edge came first, the DCO is slow, and the fine code must rise. The filter is a PI filter whose word is formed from the registered integral

    word(k) = I(k-1) + Kp e(k)
    I(k) = I(k-1) + Ki e(k)

with the integral clamped to the fine range and the word saturated. Both multipliers take the magnitude 2t + 1 and their scaled gain, and the product is then added or subtracted according to lead, so a lead flip changes only the sign of the two adds and not the products. The integral takes a sample's step in the cycle after it, from the registered magnitude and lead and with the integral gain of that cycle, and the word adds the proportional term to that result. Only the ones count, the proportional multiply, one add and the saturation therefore follow the falling-edge sample, and the integral's multiply, its clamp and the band step's shift run from rising-edge registers.

On the unit circle Ki/(z − 1) is the bilinear integrator Ki/2 · (z + 1)/(z − 1) less Ki/2 at every frequency. The filter is therefore the bilinear PI filter with a proportional gain of Kp − Ki/2, and KP carries the extra half sample (1586 against 1569 for the bilinear form with the same Ki). The loop's dynamics are those of the bilinear filter with the same one cycle from sample to code.

| Quantity | Format | Value |
|---|---|---|
| Kp (parameter KP) | unsigned Q2.12 | 1586, 0.38721 fine codes per TDC LSB |
| Ki (parameter KI) | unsigned Q0.16 | 537, 0.0081940 fine codes per TDC LSB and cycle |
| Gain scale (input scale) | unsigned Q4.8 | Kp and Ki are multiplied by it, rounded, and registered |
| Integral | 6.18, clamped to 0 and 63.0 | 14 guard bits below the word |
| Word | 6.4, saturating at 0 and 63 + 15/16 | |
| Modulator | first order, 4 bits | its carry is added to the word's integer part, saturating at 63 |

The integral stops at 63.0 because the modulator already sends every word from 63.0 up to code 63, so anything above would wind up. The scaled gains are registered, so a new scale acts from the second rising edge after it is set. Over the calibration's scale window (47 to 1024) the scaled gains stay within 0.6 % of the exact product.

| Input at the rising edge | Filter | Modulator |
|---|---|---|
| rst_n low | integral and word load preset, the sample counts as no error | accumulator clears, no carry |
| track low | integral and word load preset, the TDC is ignored | dithers the preset's fraction |
| track high | runs | runs |
| shift (track high) | the shift, in the word's 6.4 format, is added to the registered integral ahead of the falling-edge sample, so the word includes it at once and the integral keeps it from that edge | runs |

## Gains

The gains come from `model/zdomain.py`, a model of the loop at the reference rate with the latency above, the ±(t + ½) quantiser, TDC saturation at 16 and the logic's own integer arithmetic (its `Logic` class, scale included). The proportional crossover, from Kp − Ki/2, is 5.11 MHz with the integral zero at a sixth of it, which puts the closed-loop −3 dB bandwidth of the phase transfer at 7.5 MHz with N = 12, 250 MHz reference and the typical corner's measured blocks: 1.90 MHz per fine code and a 7.56 ps TDC LSB. The loop gain G = K_fine / (N · f_ref² · t_lsb) is then 0.3351 TDC LSB per fine code held one cycle, and the loop-gain calibration scales Kp and Ki to bring every corner and ratio to that value.

## Band steps

The step between adjacent bands is the network's ratio: a medium element is 42 fine elements, and the measured tables give 41.9 to 42.1 fine codes at the rail in every band at every corner. A band step in calibration or in lock therefore shifts the word or the integral by 42 codes (672 in the 6.4 format), and BAND_STEP reads 0xA8A8, 42 codes each way in Q6.2. Calibration counts the home band at fine codes 16 and 48 over 256 cycles. When the predicted word lies outside codes 6 to 57, it takes one band step without a further count. In lock, 16 cycles with the integral within 6 codes of a rail step the band once, and the rail run then restarts.

At a coarse boundary (7|8, 15|16 or 23|24) one coarse element replaces seven medium ones, and under 20 mV of threshold mismatch the step there moves by up to 4.2 codes at the slow corner. After the count step and the first gain scale, and before the kicks, kcal therefore counts both bands of the coarse boundary nearest the home band, each at fine codes 16 and 48 over 128 cycles (lower band first), and takes the difference of the two bands' sums over the sum of their slopes. The result, in the 6.4 format, is used only when it lies within 27 to 57 codes. 57 codes shifted from beyond either rail threshold still leave the integral inside codes 0 to 63, and 27 lies as far below 42. Otherwise, or when a slope or the rise is not positive, the step stays at 42 codes and is flagged as the default. COARSE_STEP (0xE) reads the result:

| Bits | Field | Meaning |
|---|---|---|
| 15 | default | 1 when the step is the network's ratio and not a measurement |
| 14:10 | band | upper band of the boundary (8, 16 or 24) |
| 9:0 | step | step in fine codes, 6.4 format |

The nearest boundary is 7|8 for home bands 0 to 11, 15|16 for 12 to 19 and 23|24 for 20 to 31. The step is measured once in each calibration and is not refreshed while the loop drifts. In lock, a step into or out of the boundary's upper band across that boundary takes the measured step, and every other step takes 42 codes.

A step in lock adds the shift to the integral while the filter keeps tracking (the filter's shift input), and the band lines and the shifted word reach the network at the same edge. lock registers the step it chose with the move (move_step), and the filter's shift is taken from that register in the next cycle, so the integral moves by the same step as the preset that lock computed. A reload of the integral with track low would drop the proportional term for that cycle, about 1.2 codes and 14 ps of time error at the fast corner with N = 8 and a ramp of 6 codes a µs.

## Calibration arithmetic

kcal computes with one 15-bit adder and subtracter and one comparator, which compares the adder's result with a constant. Its state machine steps them between the counts, one operation a cycle, and the serial divider beside them takes a 23-bit dividend and a 14-bit divisor and gives 12 quotient bits in 13 cycles, the first of which is the overflow flag. An overflow reads as the largest quotient, which every window refuses. The registers are shared in turn:

| Register | Bits | Holds |
|---|---|---|
| accumulator | 15 | the negated count at code 16, the word, the boundary rise, the error sum, and the high part of each product and dividend |
| second | 15 | the count step, the boundary slope sum, the fine sum |
| low | 9 | the low part of each dividend |
| saved | 13 | the word during the boundary counts, then the magnitude e of the error sum |
| fine_held | 6 | the fine code of the cycle before, during the kicks |

| Result | Dividend | Divisor | Formed |
|---|---|---|---|
| word | 512 · \|target − count16\| + slope / 2 | slope | the magnitude in the accumulator, slope / 2 in low |
| first scale | 1328 · ratio + slope / 2 | slope | shift and add over the ratio's bits, starting from slope / 2 (9 cycles) |
| coarse step | 512 · rise | slope sum | the rise in the accumulator, low cleared |
| gain scale | (10981 · fine sum + 32 e) / 32 | 2 e | shift and add over the 14 bits of 10981, with e added in a step of its own at weight 32 (15 cycles) |

Every quotient is truncated. The gain scale is (10981 · fine sum + 32 e) / 64 e, and taking the dividend over 32 with the divisor 2 e gives the same quotient and the same overflow in 23 bits. During the kicks each cycle of a slot makes one addition: the responses at phases 0 and 2 go to the error sum, and the fine codes sent at phases 2 and 3 are held a cycle and added at phases 3 and 1, the second of them in the next slot. The kick reach (1.5 times the scale, at most 256) is taken in the cycle that sees gain_start.

The steps cost time. A copy of `kcal_tb.sv` that timed every calibration of the bench and of 1,500 random ones against kcal's earlier parallel arithmetic, with the same counts and TDC codes, gave the same results with 22 to 25 reference cycles more to done and 19 more to gain_done, about 0.17 µs of a cold start.

## Frequency counter

A count opens qen on a rising reference edge for 64, 128 or 256 cycles and closes it on another. The divider's gated two-bit counter {q1,q0} counts ck while qen is high, and `qcount` counts q1 rising edges. Two reference edges after qen falls, the q1-domain count and {q1,q0} are static and are read in the reference domain. The count in ck cycles is four times the change of the q1 count plus the change of ({q1,q0} + 2) mod 4, both taken against the values read before qen rose, so neither counter needs a reset between counts. One count over 64 cycles is 3.9 MHz.

This is the logic's only clock crossing: the paths from the `qcount` flops, q0 and q1 into the reference domain are read only while static and must be declared as false paths. `qcount` is cleared by rst_n directly, which is released only while qen is low.

## Co-simulation

`make cosim` builds the library with ngspice's vlnggen and Verilator on one core, in about 45 s, and rebuilds when a source or `COSIM_FLAGS` changes (for example `make cosim COSIM_FLAGS="-GKP=1500 -GKI=520"`).

| Library | Top | Inputs | Outputs |
|---|---|---|---|
| `build/cosim/paltick_logic.so` | `rtl/paltick_logic_cosim.sv` | 42 | 97 |

Position k of the instance's input vector is din[k] and position k of its output vector is dout[k], with the bit map in the wrapper's header table. Its ports are bytes because the vlnggen shim handles at most 32 bits a port.

The output delay is the `delay` of the d_cosim model, and the bridge delays are set on the bridge models, as in the smoke deck:

    .model logic d_cosim simulation="build/cosim/paltick_logic.so" delay=10p
    .model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
    .model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=10p t_fall=10p

Verilator starts with every flop at zero. A deck must hold rst_n low over two rising reference edges before it relies on the outputs, and can write registers from the third rising edge after rst_n rises. A register is written by holding reg_we, reg_addr and reg_wdata over a rising edge, and reg_rdata shows the register at reg_addr one rising edge later.

## Testbenches

Every bench is run by `tests/test_rtl.py`, which fails when a tool is missing. The Icarus benches print `NAME: P passed, F failed`.

| Bench | Tool | Checks | Result |
|---|---|---|---|
| `dlf_dsm_tb.sv` | Icarus | modulator mean over 16 cycles for 64 words and from any state, saturation at 63, reset and track loading the preset, sign and size of the proportional step, the integral reaching the word one edge later, no dead zone, alternating half LSB errors, both integral clamps and no wind-up at 63, word saturation, integral slope, gain scale on both paths and its one-edge delay, a band step's shift of 42 codes on the word at once and on the integral at the edge while tracking | 114 passed |
| `dlf_vectors_tb.sv` | Icarus | word and fine code against `zdomain.Logic`, 4000 edges of resets, holds, rails and random TDC codes with the gain scale changed every segment (47 to 4095), then 3000 edges with Kp and Ki set to four times and a quarter of the chosen gains (scales 64, 256 and 1024) | 4000 passed, 3000 in each of the others |
| `band_tb.sv` | Icarus | band search against 300 random monotonic count tables and ratios 8 to 12 (nearest bracketing band, first trial at 16, five or six counts), exact hits, a tie, targets below band 0 and above band 31 | 906 passed |
| `kcal_tb.sv` | Icarus | count step and predicted word against the integer counts of a linear oscillator, two counts in the home band, a band step up and down that shifts the word by 42 codes with no further count, a word two bands away stepping once only, band 30 stepping to 31 and band 31 keeping word 60, no band above 31 or below 0, the failure windows of the count step, the first scale at N = 8 and 12, the kick pattern at a nominal first scale (±8, offsets 0 to 7) and at the fast corner's (±4, offsets 0 to 3), the gain scale within 6 % for loop gains of 0.4 to 5.2 times nominal at four phases, each after the count step that predicts it or 1.29 times less, failure below and above the window, the four counts of 128 cycles at the coarse boundary nearest the home band after the two in the home band (ties to the lower boundary, and the ends of the band range), the measured step within 1.5 codes at the three corners' fine steps on both sides of 42 codes, steps near 27 and 57 codes taken, a step outside the window keeping 42 codes with the default flag, a new measurement at the next calibration, and the word, the first scale and the measured step equal to the integers that the counts give with the logic's rounding | 141 passed |
| `lock_tb.sv` | Icarus | hold at 16 and lock at 32 cycles with \|t\| ≤ 2 and both lead signs, restart on \|t\| = 3, no hold or lock on 40 cycles of code 0 with one lead sign or 32 of code 1, hold at the first sign change, signs before \|t\| = 3 not counted, loss on the eighth saturated cycle, band steps up and down after 16 cycles near a rail with the integral shifted by 42 codes, one step only while the integral is back in range, a second step 18 cycles after the first while it stays near the rail, the same shift from either end of the integral, the rail run cleared when lock ends, loss at a rail with no band, the measured step both ways across the coarse boundary and 42 codes at the steps beside it, and the chosen step held in move_step with the preset | 39 passed |
| `regs_tb.sv` | Icarus | reset values, field widths, read-only and unmapped addresses, enable_next, every ratio 0 to 15 taken or refused, sticky bits set, cleared by writing one, a set winning over a clear, and COARSE_STEP read back and ignoring a write | 62 passed |
| `fmeter_tb.sv` | Icarus | 60 counts at ck rates from 1.4 to 4.9 GHz and all three windows, equal to the gated ck edges exactly, qen open for exactly the window, and counts across the wrap of the q1 counter | 183 passed |
| `sequence_tb.sv` | Icarus with `plant.sv` | cold start at N = 12 (band, word, count step, BAND_STEP reading 42 codes each way, COARSE_STEP measured at 15\|16 within 1.5 codes of the plant's 42.9, gain scale within 10 %, status, and the exact order of bands on the lines, the boundary's two bands included), refused ratios, a ratio change to N = 8 with oe before p and the order of bands on the lines, oe, en and ben falling at once on reset, manual mode, enable cleared, band override, a drift band step with lock held and the word back inside codes 6 to 57, a 150 MHz jump with loss and relock, hold without relock, a ratio change during calibration, a stop during the search, divider edges placed in the TDC blind spot at the start of acquisition and in manual mode (lock on the reference edge, no cal_fail), no band, cal_fail, and the lines unchanged at every edge after each of the five falls of oe with the ring running (not those on a reset) until en falls or two edges have passed | 50 passed |
| `line_hold_tb.sv` | Icarus with `plant.sv` | lines unchanged from the fall of oe until en falls or two edges have passed, from a manual lock, on enable cleared, on a ratio change with the integral 5 codes from WORD, on a loss with relock (BAND and WORD reloaded) and without it (the filter tracking), and from the entry to the failed state until en falls after a cal_fail; oe, en, ben and p at their edges, band 16 and code 32 once en falls, and on a reset between edges oe, en, ben and the lines (band 0, code 0) cleared at once and kept over two edges | 21 passed |
| `corner_tb.sv` | Icarus with `plant.sv` | cold start with a corner's fine step, TDC LSB and ratio given as plusargs, prints lock time and the calibration's results | slow corner at N = 12 and fast at N = 8 in the tests |
| `reset_tb.sv` | Icarus | every flop unknown and rst_n from unknown to low with ref_clk stopped (ben, en, oe and the lines must be known), then four edges with rst_n low (every output known from the first), released with the logic disabled, each address read, enabled until en rises, and rst_n pulled low with ref_clk stopped again (ben, en, oe and the lines back at their reset values without an edge); prints `unknown_outputs = N`, the outputs that failed any of these | run by `make -s logic-reset` |
| `logic_smoke.cir` | ngspice with d_cosim | the library with an oscillator stand-in (`d_osc` driven by the lines) and a gated two-bit counter: register writes and reads, sequencer states, bias 16 cycles ahead of en, the eleven counts and their windows (five of 64 cycles, two of 256 and four of 128), band 12 at N = 11, count step, BAND_STEP, COARSE_STEP measured at 15\|16 inside its window, and cal_fail when the TDC reads 0 with a lead that alternates every cycle | passed, 17 s |

`plant.sv` is a behavioural oscillator, divider, gated counter and TDC: the frequency is linear in band and fine code, the TDC quantises the time between the reference edge and the last divider edge into 16 steps, and the phase of the ring carries over every line change. With `blind_ns` set, a divider edge that comes less than `blind_ns` ahead of the sample reads 0 with lead low, as the transistor TDC does when the first edge of the next pair clears its samplers, and an edge just after the sample pairs with the next reference edge and reads early. `stretch_ns` delays the ring once, which the sequence bench uses to place the divider phase.

The kcal bench drives the kicks open loop with a phase that drifts by 0.012 LSB a cycle, as the closed loop's own wander does, because without any wander a kick of near one LSB reads as exactly one LSB at a fixed phase.

Verilator lint with `-Wall` is clean for the wrapper and everything below it. `make size` prints the cells and flops of every module from a generic Yosys synthesis with the hierarchy kept (`bench/logic/size.py`). The logic maps to 5,778 cells with 620 flops, of which kcal with its divider is 1,581 cells and 197 flops (1,418 and 164 in kcal, 163 and 33 in the divider). The half-cycle path from the falling-edge sample through the scaled filter to the fine lines is the one to watch in the flow.
