Design
======

Paltick multiplies a 250 MHz reference by N = 8 to 12. A dynamic PFD compares the reference with the divided clock, and a 16-stage delay-line TDC turns the PFD pulse into a thermometer code with a lead flag. The logic, clocked by the reference, filters the code and drives the thermometer lines of a PMOS resistor network (wtrn), which sets the supply vreg of a five-stage bootstrapped ring (btro). A first-order modulator dithers the fine LSB. The ring's tap is restored to full swing (clkbuf), divided back to the PFD (div) and passed through a glitch-free gate to the output (clkgate). A beta-multiplier bias (bias) sets the ring's light footer.

Every analog block is a hand-written SPICE subcircuit in ``spice/``, one block a file. Ideal resistors and capacitors are scaled by ``rfactor`` and ``cfactor``, and every net that a block owns carries ``cwire·cfactor``. The figures below are from the schematic, with the bench and corner named. The block benches were run outside signoff with ``bench/common/corner.py`` headers.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 52

   * - Block
     - Ports
     - Devices
     - Measured (bench, corner)
   * - btro
     - vreg vss vbn en tap
     - 32
     - ring 2.07 mW at 3.0 GHz, tap −0.11 to 0.40 V (``bench/dco``, tt)
   * - wtrn
     - vdd vss vreg en c0..c2 m0..m6 f0..f62
     - 224
     - vreg time constant 0.40 / 0.66 / 0.27 ns at tt / ss / ff after an 8-code step (``bench/dco``)
   * - pfd
     - vdd vss ref fb up dn
     - 36
     - up and dn 92 ps wide and at full swing at zero error (``bench/tdc``, tt)
   * - tdc
     - vdd vss up dn t0..t15 lead
     - 268
     - LSB 7.56 / 10.40 / 5.87 ps at tt / ss / ff, saturating at 16 from 122.5 ps at tt, pfd and tdc 7.7 µW (``bench/tdc``)
   * - div
     - vdd vss ck p0 p1 p2 qen fb q0 q1
     - 140
     - N = 8 to 12 exact up to 5 / 4 / 6 GHz at tt / ss / ff, ck to fb 13.2 ps at tt, 0.011 mW at 3 GHz with the counter running (``bench/div``)
   * - bias
     - vdd vss en vbn
     - 13
     - vbn 0.459 / 0.455 / 0.447 V at tt / ss / ff, 18.2 µW at tt (``bench/bias``)
   * - clkbuf
     - vdd vss en tap ck
     - 7
     - ck duty 50.01 % and delay 15.9 ps at 3 GHz, 5.4 µW (``bench/clkbuf``, tt)
   * - clkgate
     - vdd vss en ck oe clk_out
     - 62
     - shortest output pulse 166.4 / 163.8 / 165.0 ps at tt / ss / ff over 16 enable and 16 disable phases, power-up and reset (``bench/clkgate``)

The devices count transistors only. The wtrn port list carries vss, which the element drivers and the decoupling capacitor need.

Oscillator
----------

The ring follows "A Near-Threshold 480 MHz 78 µW All-Digital PLL With a Bootstrapped DCO", sections II-B and III. Each stage drives two boost capacitors, so its output swings from about −0.4·vreg to 1.4·vreg and the next stage's devices are driven beyond the rails. All ring devices are slvt and 40 nm long. The network's elements are PMOS switches in series with ideal resistors that carry about 90 % of each element's resistance, so that the fine step spreads over corners as the resistors do, and not as the switches do.

.. list-table::
   :header-rows: 1

   * - Element
     - Lines
     - Weight (fine elements)
   * - base
     - on while en is high
     - 187.5
   * - coarse
     - c0 to c2
     - 336
   * - medium
     - m0 to m6
     - 42
   * - fine
     - f0 to f62
     - 1

Band b is 8·(coarse lines high) + (medium lines high), and the fine code is the number of f lines high. A line high turns its element on.

.. list-table:: Tuning, ``python3 bench/dco/dco.py CORNER --fine 0,32,63``, with a 3 fF tap load and vbn from 0.45 V through 10 kΩ
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range (GHz)
     - 1.430 to 4.094
     - 1.379 to 3.425
     - 1.562 to 4.837
   * - band steps within 2.0 to 3.0 GHz (MHz)
     - 82 to 138
     - 46 to 101
     - 130 to 195
   * - fine span over the largest band step
     - 1.46
     - 1.46
     - 1.47
   * - least overlap within 2.0 to 3.0 GHz
     - 32.1 %
     - 32.1 %
     - 31.9 %
   * - fine step near 3.0 GHz (MHz a code)
     - 1.89
     - 1.05
     - 2.86
   * - supply power at 3.0 GHz, btro with wtrn (mW)
     - 5.18
     - 4.74
     - 5.82

The tuning curve at typical is ``doc/plots/tuning_tt.png`` (``bench/dco/tuning_plot.py``). At the tightest crossing run (fast transistors at 125 °C and 0.665 V) the range is 1.79 to 4.18 GHz. Doubling the wire loads moved the frequency by 1 to 2 MHz.

Logic
-----

The logic is SystemVerilog in ``rtl/`` (file list ``rtl/logic.f``), clocked by the reference except for an 11-bit counter of q1 edges. The top is ``paltick_logic``, and every output comes from a flop. The TDC code is registered on the falling reference edge and the lines are loaded on the next rising edge, so a code measured at edge k first moves the error at edge k + 2. The testbenches and the co-simulation wrappers are described in ``tb/README.md``.

.. list-table:: Modules
   :header-rows: 1
   :widths: 15 85

   * - Module
     - Function
   * - ``seq``
     - Sequencer: start-up, ratio change, stop, loss and relock, and the line sources in each state. Drives ben, en, oe, p and locked. oe falls at once on reset and at the edge that clears enable, and en and ben fall two rising edges later, so the gate closes while ck still runs.
   * - ``band``
     - Successive approximation over the 32 bands at fine code 32, one count of 64 cycles a trial, target 64·N. The last passing and the last failing trial bracket the target, and the nearer of the two is taken (the lower on a tie). A sixth count is made only when every trial failed, because band 0 is then the one band not counted.
   * - ``kcal``
     - Count-step calibration: counts at fine codes 16 and 48 over 256 cycles (COUNT_STEP), the word they predict for the target 256·N, and both neighbouring bands at code 32 over 128 cycles (BAND_STEP). A word outside codes 6 to 57 moves one band, shifted by the measured step, and the new band's far neighbour is counted. Then a first gain scale from the count step and N, and the loop-gain calibration.
   * - ``lock``
     - Lock after 32 cycles with \|t\| ≤ 2. While locked: loss after 8 saturated cycles, a band step after 16 cycles with the integral within 6 codes of a rail, and loss at a rail with no band left.
   * - ``regs``
     - Register port in the reference domain.
   * - ``fmeter``, ``qcount``
     - Frequency counter: qen, the q1-edge counter and the count arithmetic.
   * - ``divide``
     - Restoring divider shared by kcal, 12 quotient bits in 13 cycles.
   * - ``dlf``, ``dsm``
     - Loop filter with a run-time gain scale, and the modulator.

``dlf`` is a trapezoidal PI filter that takes the TDC code as +(t + ½) when lead is high and −(t + ½) when it is low, so there is no dead zone. Its integral is clamped to 0 to 63.0, because the modulator sends any word from 63.0 up to code 63 and a higher clamp winds up. Its word has 6 integer and 4 fraction bits. ``dsm`` is a first-order 4-bit modulator whose carry is added to the fine integer, saturating at 63. Kp and Ki are the nominal gains below times the gain scale GAIN_NOW/256.

.. list-table:: Nominal gains, ``python3 model/zdomain.py``
   :header-rows: 1

   * - Gain
     - Value
     - Format
   * - Kp
     - 0.3831 fine codes per TDC LSB
     - Q2.12, 1569
   * - Ki
     - 0.008194 fine codes per TDC LSB and cycle
     - Q0.16, 537

The nominal gains give a proportional crossover of 5.11 MHz with the integral zero at a sixth of it, and 7.50 MHz closed-loop bandwidth with 1.04 dB of peaking on the z-domain model, at a loop gain of 0.3351 TDC LSB per fine code held one cycle (the typical corner's 1.90 MHz a fine code and 7.56 ps LSB at N = 12). The loop gain is K_fine / (N · f_ref² · t_lsb). It is 0.40 of nominal at the slow corner and 1.95 times nominal at the fast corner at N = 12, and at N = 8 near 2.0 GHz the fine step is about 1.7 times the one near 3.0 GHz, so the fast corner reaches about 4.4 times nominal. The calibration removes this spread.

Calibration
~~~~~~~~~~~

The count-step calibration gives a first gain scale, 256 · (62.26 counts / COUNT_STEP) · (N / 12), which removes the spread of the fine step and the ratio before acquisition. Once the loop holds (16 cycles with \|t\| ≤ 2), the loop-gain calibration sends 32 kicks of ±8 fine codes, one reference cycle each, alternating in sign, four cycles a kick. The response of a kick is e(j+2) − e(j), and the gain is Σ s·(e(j+2) − e(j)) / Σ s·(F(j) + F(j+1)), with F the fine codes actually sent, so the loop's own correction and the lock code drop out. Each kick is led one cycle earlier by an offset kick of the other sign (0 to 7 codes), which spreads the phase at which the quantiser is read. Without it the slow corner, where 8 codes move the phase by 1.07 LSB, reads exactly one LSB and the gain comes out 5 to 12 % low. The new scale is 256 · 0.3351 / G in Q4.8.

On the z-domain model (80 trials a case, lock code random in 20 to 44, start phase within ±50 ps) 32 kicks give a worst error of 7.1 % at typical, 6.9 % at the slow corner and 4.1 % at the fast corner at N = 12, and 2.3, 5.7 and 1.1 % at N = 8. 16 kicks gave up to 13.9 % at the slow corner. The window is a scale of 47 to 1024, a loop gain of 0.25 to 5.45 times nominal, against a measured spread of 0.40 to 4.4.

cal_fail is set when the count step lies outside 15 to 320 counts, a band step outside 20 to 63.75 codes, the loop does not hold within 1023 cycles of tracking, a kick's response saturates the TDC or has the wrong sign, the gain scale falls outside 47 to 1024, or lock is not reached within 1023 cycles after the loop-gain calibration. no_band is set when the word lies outside codes 0 to 63 in the last band that may be tried. Either failure turns en and ben off and leaves the output off. A RATIO write or clearing enable starts again, and there is no relock loop.

Band steps in lock
~~~~~~~~~~~~~~~~~~

While locked, 16 cycles with the integral within 6 codes of a rail step one band, and the integral is shifted by that band's step measured at calibration, never by a nominal one. The neighbouring bands cannot be counted while locked without moving the oscillator off frequency with the output on. After a band change the step back is the step just taken, and 65 cycles later both stored steps are set to the step actually taken, measured as the change of the settled integral. The onward step is therefore carried over from the last step and not measured. The fine-code band steps are nearly equal by design (the fine span is 1.46 band steps at every corner), and the logic bench's drift case steps twice across a coarse boundary of 30 and 43 codes and holds lock with the TDC saturated for 6 samples, against the 8 that declare a loss. Counting two bands on each side at calibration would remove this margin question for 1.1 µs more start-up.

Sequences
~~~~~~~~~

.. list-table:: Cold start, reference cycles at 250 MHz
   :header-rows: 1
   :widths: 30 20 50

   * - Step
     - Cycles
     - Notes
   * - Bias
     - 16
     - ben only, because vbn settles in 30 to 52 ns and a stalled ring would leave clkbuf's input at mid-rail
   * - DCO start
     - 8
     - en, band 16, code 32
   * - Band search
     - 359 (5 counts of 71), 430 with the sixth
     - one count is 3.9 MHz
   * - Count-step calibration
     - 858, plus 149 after a band step
     - 2 counts of 263, 2 of 133, five divisions
   * - Acquisition
     - 17 to about 210
     - until 16 cycles with \|t\| ≤ 2, fails after 1023
   * - Loop-gain calibration
     - 146
     - 32 kicks of 4 cycles and a division
   * - Lock detection
     - 33
     - fails after 1023
   * - Total from the CTRL write
     - 1447 to 1599 measured, about 1850 worst
     - 5.8 to 6.4 µs, 7.4 µs worst

The measured totals are from ``tb/corner_tb.sv`` (behavioural oscillator and TDC) with the slow, typical and fast corners' fine steps and TDC LSBs at N = 8 and 12.

A RATIO write of a new N while running is a ratio change: oe falls at the edge after the write, p moves two edges later, and the band search and both calibrations run again (about 1,500 cycles) before oe rises at lock. A write of the running N changes nothing, and a write outside 8 to 12 is refused and sets ratio_refused, leaving RATIO, the running ratio and the output untouched. A loss clears locked and sets lost. With relock set, the band search runs again with en kept on; without it the loop holds with oe low.

Manual mode (CTRL.manual) powers up as usual, puts BAND and WORD on the lines one edge before en, and tracks with the GAIN scale and no search or calibration. With a write of CTRL = 0x000B at rising edge w, ben rises at edge w+3, the lines are loaded at w+18, en rises at w+19, the integral is loaded with WORD again at w+26 and the filter tracks from w+27. The transistor loop bench starts this way from the calibrated state.

The frequency counter is the one clock crossing. qen rises and falls on rising reference edges, and the q1-domain count and {q1, q0} are read two rising edges after qen falls, when they are static, so the paths from ``qcount`` and from q0 and q1 into the reference domain are false paths. ``qcount`` is cleared by rst_n directly, which is released only while qen is low. The q1 domain holds 11 flops and an 11-bit incrementer, and q1 reaches 1.2 GHz at the fast corner. The divider's counter has no reset, so the count of DCO cycles is 4 times the q1 edges plus the change of {q1, q0}, taken modulo 4 from the value 2.

Registers
~~~~~~~~~

The registers are 16 bits wide in the reference domain. A write holds reg_we, reg_addr and reg_wdata over a rising edge, and reg_rdata shows the register at reg_addr one rising edge later.

.. list-table:: Register map
   :header-rows: 1
   :widths: 8 18 8 8 58

   * - Address
     - Field
     - Reset
     - Access
     - Meaning
   * - 0x0
     - CTRL[0] enable
     - 0
     - rw
     - runs the sequence; clearing it drops oe at once and en two edges later
   * - 0x0
     - CTRL[1] relock
     - 1
     - rw
     - after a loss, run the search and calibrations again
   * - 0x0
     - CTRL[2] band_override
     - 0
     - rw
     - use BAND instead of searching, calibrate as usual
   * - 0x0
     - CTRL[3] manual
     - 0
     - rw
     - after power-up load BAND, WORD and GAIN and track, with no search or calibration
   * - 0x1
     - RATIO[3:0]
     - 12
     - rw
     - N; a write outside 8 to 12 is refused and sets ratio_refused; a new N while running is a ratio change
   * - 0x2
     - BAND[4:0]
     - 16
     - rw
     - band for band_override and manual
   * - 0x3
     - WORD[9:0]
     - 512
     - rw
     - fine word for manual, 6 integer and 4 fraction bits
   * - 0x4
     - GAIN[11:0]
     - 256
     - rw
     - gain scale for manual, Q4.8
   * - 0x8
     - STATUS[0] locked
     - 0
     - ro
     - the loop is locked and oe is high
   * - 0x8
     - STATUS[1] lost, [2] cal_fail, [3] no_band, [4] ratio_refused
     - 0
     - w1c
     - sticky; writing 1 clears, and an event at the same edge wins
   * - 0x8
     - STATUS[5] busy, [11:8] state
     - 0
     - ro
     - state 0 off, 1 bias, 2 start, 3 search, 4 count-step calibration, 5 acquisition, 6 loop-gain calibration, 7 lock detection, 8 locked, 9 holding after a loss, 10 failed, 11 ratio change, 12 stopping
   * - 0x9
     - BAND_NOW[4:0]
     - 16
     - ro
     - band on the lines
   * - 0xA
     - WORD_NOW[9:0]
     - 512
     - ro
     - integral, 6 integer and 4 fraction bits
   * - 0xB
     - COUNT_STEP[15:0]
     - 0
     - ro
     - counts over 256 cycles between fine codes 16 and 48
   * - 0xC
     - GAIN_NOW[11:0]
     - 256
     - ro
     - gain scale in use, Q4.8
   * - 0xD
     - BAND_STEP[7:0], [15:8]
     - 0
     - ro
     - steps to the bands below and above in fine codes, Q6.2; 0 where there is no band or no measurement

A generic Yosys synthesis (``read_slang`` of ``rtl/logic.f``, ``synth -top paltick_logic``) maps the logic to 7,598 cells with 749 flops, 17 of them on the falling edge and 11 in the q1 domain. It has not been timed against the ASAP7 libraries, and the half-cycle path from the falling-edge TDC sample through the scaled filter to the fine lines is the one to watch in the flow.

Closed loop
-----------

The loop bench (``bench/loop``) runs every analog block as transistors with the logic in d_cosim at N = 12. It finds the band and the whole fine word for its corner from short oscillator runs to 1/16 code, places the start so that fb lags the reference by 100 to 120 ps at the first tracking edge, and tracks for 40 reference cycles. ``bench/loop/README.md`` gives its sequence and its figures. With the gains above it settles to 15.9 ps at typical (``signoff sim``), 7.1 ps at the slow corner and 7.2 ps at the fast corner (``bench/loop/loop.py --corner``), from starts of 107.7 to 111.6 ps, and the IP draws 5.24 mW at typical. At typical the error holds at about −15 ps and at the fast corner it dithers between −4 and −9 ps. This is the slow tail of the integral path (its zero is at f_c/6) under the TDC's coarse code, and the z-domain model with the quantiser shows the same tail (−11.5 ps at typical). The PFD and TDC flip their lead flag within 0.6 to 1.7 ps of zero when driven with the divider's fb shape and the loop's reference buffer, in copies of the TDC bench's deck run outside the repository. The slow corner's acquisition has not finished after 40 cycles, because its loop gain is 0.40 of the typical one before calibration.

The agreement row compares the model's and the transistors' responses to the same phase step. Its rms difference must be taken over the first 12 reference cycles after the step, where the responses move. Over 30 cycles, a transistor loop with twice the model's loop gain differs by 18 % of the step and would pass the 20 % row, while over 12 cycles it differs by 27 % (``python3 model/zdomain.py``, a linear step response with a 5 MHz crossover, the zero at f_c/6 and a code acting two samples later).

Departures from the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Departure
     - Reason
   * - Fine step 1.89 MHz a code at typical near 3.0 GHz, not 2.2.
     - The fast corner runs 1.5 times the typical step, and 2.2 MHz at typical would put it above the 3 MHz limit (2.86 MHz measured).
   * - Band steps of 43 to 181 MHz at typical, not nearly equal.
     - The frequency rises slower than the network's conductance, and the seven medium elements are shared by all four coarse groups, so no choice of weights equalises them. Equal conductance steps keep the fine span at 1.46 to 1.47 band steps in every band at every corner instead.
   * - Typical range 1.43 to 4.09 GHz, not 1.4 to 4.8.
     - The range still covers 2.0 to 3.0 GHz at every corner and at the crossings run.
   * - btro with wtrn draws 5.2 mW at 3.0 GHz at typical, not 4.0.
     - The ring reaches 3.0 GHz at vreg near 0.28 V, so the network drops the rest of the supply. The total stays far under the 30 mW row.
   * - Network elements are PMOS switches with ideal resistors, not stacked PMOS devices.
     - Stacked single-fin elements spread 1.76 times from typical to fast.
   * - The co-simulation wrapper has byte-wide ports.
     - ngspice's Verilator shim carries at most 32 bits a port. Position k of the instance's vectors is still bit k of din and dout.
   * - fb idles high and falls for one ck period before each rising edge.
     - A TSPC output held high across a clock edge dips.
