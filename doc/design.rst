Design
======

Paltick multiplies a 250 MHz reference by N = 8 to 12. A dynamic PFD compares the reference with the divided clock, and a 16-stage delay-line TDC turns the PFD pulse into a thermometer code with a lead flag. The logic, clocked by the reference, filters the code and drives the thermometer lines of a PMOS resistor network (wtrn), which sets the supply vreg of a five-stage bootstrapped ring (btro). A first-order modulator dithers the fine LSB. The ring's tap is restored to full swing (clkbuf), divided back to the PFD (div) and passed through a glitch-free gate to the output (clkgate). A beta-multiplier bias (bias) sets the ring's light footer.

Every analog block is a hand-written SPICE subcircuit in ``spice/``, one block a file. Ideal resistors and capacitors are scaled by ``rfactor`` and ``cfactor``, and every net that a block owns carries ``cwire·cfactor``. The figures below are from the schematic, with the bench and corner named. The block benches in ``bench/dco``, ``bench/tdc``, ``bench/div``, ``bench/bias`` and ``bench/clkbuf`` run outside signoff with ``bench/common/corner.py`` headers, and the ``bands``, ``gate``, ``duty``, ``model``, ``loop`` and ``logic`` benches are signoff benches (``signoff/paltick.toml``).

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
     - 46
     - up and dn 103 ps wide and at full swing at zero error, keepers on the dynamic nodes (``bench/tdc``, tt)
   * - tdc
     - vdd vss up dn t0..t15 lead
     - 268
     - LSB 7.70 / 10.40 / 5.60 ps at tt / ss / ff, saturating at 16 from 122.5 ps at tt, pfd and tdc 7.9 µW (``bench/tdc``). First step 0.72 to 1.31 LSB on both sides at every corner with nominal and doubled wire loads (the model bench's detector run, ``doc/margins.rst``)
   * - div
     - vdd vss en ck p0 p1 p2 qen fb q0 q1
     - 149
     - N = 8 to 12 exact up to 5 / 4 / 6 GHz at tt / ss / ff, ck to fb 13.4 ps at tt, first fb edge on the 5th ck edge after en, 0.011 mW at 3 GHz with the counter running (``bench/div``)
   * - bias
     - vdd vss en vbn
     - 13
     - vbn 0.459 / 0.455 / 0.447 V at tt / ss / ff, 18.2 µW at tt (``bench/bias``)
   * - coast
     - vdd vss ben en ben_held en_held
     - 20
     - en_held rises with en and holds a fall of en for 5 to 11 ns, ben_held about 1.5 times as long, set by 500 kΩ and 750 kΩ with 20 fF (``gate`` bench, CI run of 40bc557 and crossings: 5.09 to 11.23 ns)
   * - clkbuf
     - vdd vss en tap ck
     - 73
     - ck duty 50.06 to 51.01 % driven by the ring, within 0.5 % of final 3.4 to 5.2 ns after en, 41 to 69 µW, tap load 2.2 fF at 3 GHz and tt (``bench/clkbuf``, every corner, 2 and 3 GHz)
   * - clkgate
     - vdd vss en ck oe clk_out
     - 62
     - shortest output pulse 163.8 / 163.0 / 165.2 ps at tt / ss / ff over 16 enable and 16 disable phases, a reset at four phases of ck, two stops, a restart and power-up, driven by the ring through clkbuf and held by coast (``gate`` bench, CI run of 40bc557); own duty shift −0.19 to +0.28 %, 39 to 41 µW at 3 GHz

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

.. list-table:: Tuning as the loop runs the ring (``bands`` bench: bias block on vbn, clkbuf on the tap, ck loaded by the divider's and the gate's inputs)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - range (GHz)
     - 1.429 to 4.104
     - 1.378 to 3.431
     - 1.560 to 4.839
   * - least overlap of adjacent bands
     - 32.1 % (band 3)
     - 32.1 % (band 4)
     - 31.9 % (band 1)
   * - bands for 2.0 and 3.0 GHz
     - 3, 12
     - 4, 20
     - 1, 8
   * - fine word for 3.0 GHz
     - 49.15
     - 26.20
     - 39.89
   * - fine step at 3.0 GHz (MHz a code)
     - 1.91
     - 1.05
     - 2.86
   * - supply pushing at 3.0 GHz (MHz a mV)
     - 3.76
     - 3.73
     - 3.72
   * - supply power at 3.0 GHz, btro with wtrn (mW, ``bench/dco``)
     - 5.18
     - 4.74
     - 5.82

The ``bands`` figures are from ``signoff sim signoff/paltick.toml bands --corner CORNER`` on 2026-12-20 (tt 19:33 to 19:46, ss 19:46 to 19:59, ff 19:59 to 20:07 UTC). The bench runs every band at fine codes 0 and 63, finds the band and fine word for 3.0 GHz, and measures the pushing between vdd − 5 mV and vdd + 5 mV at that band and the nearest fine code. Its tables of every band at fine codes 0, 16, 32, 48 and 63 (``tests/cases/tables/dco_CORNER.csv``, written by ``python3 bench/bands/bands.py --table CORNER``) feed the logic bench, and the tuning curves are ``doc/plots/tuning_CORNER.png``.

``bench/dco`` loads the tap with 3 fF and feeds vbn from an ideal 0.45 V through 10 kΩ. It puts 3.0 GHz at the slow corner at band 20, fine word 30.4, where the ``bands`` bench finds 26.2, so the model is fitted to runs with the loop's own load and bias and not to ``bench/dco``. At the tightest crossing run with ``bench/dco`` (fast transistors at 125 °C and 0.665 V) the range is 1.79 to 4.18 GHz. Doubling the wire loads moved the frequency by 1 to 2 MHz there.

The pushing, about 3.7 MHz a mV at every corner, comes from the network, which is mostly resistor, so vreg is a divider of vdd. A 10 mV supply step moves the output by about 37 MHz, 19 fine codes at the slow corner, and the loop must absorb it through the integral path. The DCO has no regulated supply.

Logic
-----

The logic is SystemVerilog in ``rtl/`` (file list ``rtl/logic.f``), clocked by the reference except for an 11-bit counter of q1 edges. The top is ``paltick_logic``, and every output comes from a flop. The TDC code is registered on the falling reference edge and the lines are loaded on the next rising edge, so a code measured at edge k first moves the error at edge k + 2. The testbenches and the co-simulation wrappers are described in ``tb/README.md``.

.. list-table:: Modules
   :header-rows: 1
   :widths: 15 85

   * - Module
     - Function
   * - ``seq``
     - Sequencer: start-up, ratio change, stop, loss and relock, and the line sources in each state. Drives ben, en, oe, p and locked. oe falls at the edge that clears enable, and en and ben fall two rising edges later, so the gate closes while ck still runs. A reset clears oe, en and ben at once, and ``coast`` keeps the oscillator running while the gate closes. The network lines keep their code at the first rising edge after oe falls and at the edge before en falls. The search and the calibration take their start one edge after the sequencer enters them, so for that cycle the sequencer puts their first band (16, or the chosen band) and code 32 on the lines itself.
   * - ``band``
     - Successive approximation over the 32 bands at fine code 32, one count of 64 cycles a trial, target 64·N. The last passing and the last failing trial bracket the target, and the nearer of the two is taken (the lower on a tie). A sixth count is made only when every trial failed, because band 0 is then the one band not counted.
   * - ``kcal``
     - Count-step calibration: counts at fine codes 16 and 48 over 256 cycles (COUNT_STEP) and the word they predict for the target 256·N. A word outside codes 6 to 57 moves one band, shifted by 42 codes. Then a first gain scale from the count step and N, four counts of 128 cycles at the coarse boundary nearest the home band (the lower and the upper band, each at fine codes 16 and 48) whose step goes to COARSE_STEP, and the loop-gain calibration. Every sum, difference and comparison goes through one 15-bit adder and subtracter and one comparator, stepped by the state machine between counts, and the products by the ratio and the nominal gain are formed by shift and add.
   * - ``lock``
     - Hold after 16 and lock after 32 cycles with \|t\| ≤ 2 in which the lead flag has taken both signs. While locked: loss after 8 saturated cycles, a band step after 16 cycles with the integral within 6 codes of a rail, and loss at a rail with no band left.
   * - ``regs``
     - Register port in the reference domain.
   * - ``fmeter``, ``qcount``
     - Frequency counter: qen, the q1-edge counter and the count arithmetic.
   * - ``divide``
     - Serial divider of kcal that shifts its remainder, 23-bit dividend and 14-bit divisor, 13 cycles, the first quotient bit being the overflow.
   * - ``dlf``, ``dsm``
     - Loop filter with a run-time gain scale, and the modulator.

``dlf`` is a bilinearly mapped PI filter that takes the TDC code as the magnitude t + ½ and the sign of lead, so there is no dead zone. The magnitude is multiplied by the registered proportional and integral gains, and each unsigned product is added or subtracted according to lead, so a lead flip changes only the last adder's direction. The integral takes each sample's step in the cycle after the sample, from registers, and the word is the registered integral plus the proportional term, so only the ones count, one multiply, one add and the saturation follow the falling-edge sample before the fine lines load. The integral is clamped to 0 to 63.0, because the modulator sends any word from 63.0 up to code 63 and a higher clamp winds up. Its word has 6 integer and 4 fraction bits. ``dsm`` is a first-order 4-bit modulator whose carry is added to the fine integer, saturating at 63. Kp and Ki are the nominal gains below times the gain scale GAIN_NOW/256.

.. list-table:: Nominal gains, ``python3 model/zdomain.py``
   :header-rows: 1

   * - Gain
     - Value
     - Format
   * - Kp
     - 0.3872 fine codes per TDC LSB
     - Q2.12, 1586
   * - Ki
     - 0.008194 fine codes per TDC LSB and cycle
     - Q0.16, 537

The forward integral Ki/(z − 1) equals the bilinear Ki/2 · (z + 1)/(z − 1) less Ki/2, so with Kp raised by Ki/2 the filter has exactly the transfer function of the bilinear PI filter with Kp = 0.3831, built as a forward integral so that the integral's step leaves the half-cycle path. These gains give a proportional crossover of 5.11 MHz (from Kp − Ki/2) with the integral zero at a sixth of it, and 7.50 MHz closed-loop bandwidth with 1.04 dB of peaking on the z-domain model, at a loop gain of 0.3351 TDC LSB per fine code held one cycle (the typical corner's 1.90 MHz a fine code and 7.56 ps LSB at N = 12). The loop gain is K_fine / (N · f_ref² · t_lsb). It is 0.40 of nominal at the slow corner and 1.95 times nominal at the fast corner at N = 12, and at N = 8 near 2.0 GHz the fine step is about 1.7 times the one near 3.0 GHz, so the fast corner reaches about 4.4 times nominal. The calibration removes this spread.

Calibration
~~~~~~~~~~~

The count-step calibration gives a first gain scale S = 256 · (62.26 counts / COUNT_STEP) · (N / 12), which removes the spread of the fine step and the ratio before acquisition.

Once the loop holds, the loop-gain calibration sends 32 kicks, one reference cycle each, alternating in sign, four cycles a kick. The response of a kick is e(j+2) − e(j), and the gain is Σ s·(e(j+2) − e(j)) / Σ s·(F(j) + F(j+1)), with F the fine codes actually sent, so the loop's own correction and the lock code drop out. Each kick is led one cycle earlier by an offset kick of the other sign, which spreads the phase at which the quantiser is read. Without it the slow corner, where 8 codes move the phase by 1.07 LSB, reads exactly one LSB and the gain comes out 5 to 12 % low. The kick is 8 codes and the offsets 0 to 7 codes (0, 4, 2, 6, 1, 5, 3, 7, one value a pair) while S predicts a loop gain of at most 1.5 times nominal. Above that both are scaled by 1.5·S/256 and rounded, so that the phase kick stays near 4 LSB and the TDC does not saturate (at the fast corner at N = 8, ±8 codes and an offset of 7 read 16). The phase kick is not taken down to the nominal 2.7 LSB, because that reads up to 12.8 % off at the typical corner at N = 8. The new scale is 256 · 0.3351 / G in Q4.8.

On the z-domain model (80 trials a case, lock code random in 20 to 44, start phase within ±50 ps) the worst error is 7.4 % at typical, 8.1 % at the slow corner and 4.1 % at the fast corner at N = 12, and 5.0, 6.1 and 3.1 % at N = 8, with the TDC at code 9 at most. At 4.8 and 5.6 times nominal loop gain it is 3.3 and 3.7 %. 16 kicks gave up to 13.9 % at the slow corner. The window is a scale of 47 to 1024, a loop gain of 0.25 to 5.45 times nominal, against a measured spread of 0.40 to 4.4.

The TDC has a blind spot about half a reference period from lock. When the divider edge comes 80 to 173 ps (fast to slow corner) ahead of the falling reference edge at which t is sampled, it opens the next pair and clears the samplers, and t reads 0 with an unchanged lead flag for as long as the phase takes to cross that window. Hold and lock therefore also need both lead signs in their run of small codes. A loop in lock dithers across zero with the ±(t + ½) quantiser, while a cleared code keeps one sign. On the z-domain model (200 trials at each corner and ratio, random phase, preset within ±1.5 codes) every acquisition held, in at most 277 cycles against 216 without the sign condition, and lock detection after the kicks took 32 to 36 cycles.

cal_fail is set when the count step lies outside 15 to 320 counts, the loop does not hold within 1023 cycles of tracking, a kick's response saturates the TDC or has the wrong sign, the gain scale falls outside 47 to 1024, or lock is not reached within 1023 cycles after the loop-gain calibration. no_band is set when the word lies outside codes 0 to 63 in the last band that may be tried. Either failure turns en and ben off and leaves the output off. A RATIO write or clearing enable starts again, and there is no relock loop.

Band steps in lock
~~~~~~~~~~~~~~~~~~

While locked, 16 cycles with the integral within 6 codes of a rail step one band, and the filter's integral is shifted by the band step while it keeps tracking, so the proportional path is never dropped for a cycle. The step is the network's ratio, 42 fine codes, because a medium element is 42 fine elements and the ideal resistors carry about 90 % of each element with the switches scaled alike. The ``bands`` bench measures 41.89 to 42.09 codes at the rail in every band at every corner, with adjacent steps within 0.13 code of each other. Under 30 seeds of 20 mV threshold mismatch on every transistor of the network (an operating point of wtrn with vreg held at its 3.0 GHz level) a medium step moves by at most 0.45 code, but a coarse step, where one coarse element of 336 fine replaces seven medium ones, moves by up to 4.2 codes at ss, 2.8 at tt and 1.8 at ff. kcal therefore measures the step at the coarse boundary nearest the home band once a calibration, as the difference of the two bands' mean counts over their mean slope, and lock takes it at that boundary and 42 codes at every other. A drift of three or four bands from home crosses at most that one coarse boundary. A 128-cycle count resolves one DCO period over 512 ns, which is 1.95 MHz or one to two fine codes, so the measured step lies within 1.8 codes of the tables' 42.05 codes on the nominal tables, about the size of the mismatch it corrects at tt. The step is never refreshed while the loop drifts. The measurement was first built with a floor of 30 codes, and the logic bench's drift table with a 30-code step measured 29.44 codes and fell back to 42 codes, so the accepted window is 27 to 57 codes, 57 being the largest shift that keeps the integral inside codes 0 to 63 from beyond either rail threshold.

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
   * - Count-step calibration and the coarse step
     - 1116, plus 1 after a band step
     - 2 counts of 263 and 4 of 133, the divisions run during the counts
   * - Acquisition
     - 26 to 363 measured
     - until 16 cycles with \|t\| ≤ 2 and both lead signs, fails after 1023
   * - Loop-gain calibration
     - 146
     - 32 kicks of 4 cycles and a division
   * - Lock detection
     - 33
     - fails after 1023
   * - Total from the CTRL write
     - 1700 to 2050 on the logic bench
     - 6.8 to 8.2 µs measured

The measured totals are from the logic bench's cold starts at tt, ss and ff, N = 8 and 12 (7.44 / 6.82, 7.63 / 6.85 and 6.83 / 8.20 µs, ``signoff sim signoff/paltick.toml logic``, 2026-12-21 23:40 UTC). The coarse step's four counts take about 2.2 µs of it.

A RATIO write of a new N while running is a ratio change: oe falls at the edge after the write, p and the lines move two edges later, and the band search and both calibrations run again (about 1,700 to 1,950 cycles on the logic bench) before oe rises at lock. A write of the running N changes nothing, and a write outside 8 to 12 is refused and sets ratio_refused, leaving RATIO, the running ratio and the output untouched. A loss clears locked and sets lost. With relock set, the band search runs again with en kept on; without it the loop holds with oe low.

When oe falls with the ring running, the lines keep their code until the second rising edge after the fall. clkgate passes ck for about 1 ns after oe falls, through its two-flop synchroniser, and vreg follows a new code within that time (0.27 ns time constant at the fast corner), so a faster band would shorten the last output pulses. On a stop the lines load band 16 and code 32 at the edge where en and ben fall. A reset clears them at once to band 0, code 0, the slowest code, because the ring keeps running on the held enables while the gate closes, and they load band 16, code 32 at the first rising edge after the release. On a ratio change p and the lines move at the same second edge, and on a loss the search or the filter takes the lines over there.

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

A generic Yosys synthesis with the hierarchy kept (``make size``, ``bench/logic/size.py``) maps the logic to 5,701 cells with 620 flops, kcal with its divider 1,573 of them with 197 flops and dlf 2,035 with 60. Before kcal shared its datapath it was 3,011 cells with 288 flops, and the logic 7,209 with 711. The stock ASAP7 flow (``make flow``, ``bench/flow/README.md``) maps it to regular-, low- and super-low-Vt cells, and repair moves a cell to a lower threshold only where setup needs it. In the ``flow`` bench of the sign-off run of 2637649 it routed 6,922 cells (5,037 RVT, 487 LVT, 1,398 SLVT) in 916 µm². The half-cycle path from the falling-edge TDC sample through the ones count, one multiply and one add to the fine lines sets the setup slack, 0.1027 ns after the tree and 0.1672 ns routed at the SS library with a 5 % derate, and the worst hold slack is 0.0200 ns at the FF library. The logic draws 0.471 mW in lock and 0.888 mW over a cold start at the TT library, from VCDs of its own simulated switching, and leaks 18.1 µW at TT and 119.5 µW at SS (100 °C).

Model
-----

The ``model`` bench (``bench/model/pll.py model``, ``model/README.md``) measures the blocks at the corner through the netlist that signoff gives it: the oscillator as the loop runs it (bias block on vbn, clkbuf on the tap, ck loaded), the TDC's step positions of each sign and its lead flip, and the divider's delay and restart. It fits the Verilog-A oscillator and the XSPICE stand-ins to them and runs the behavioural loop with the same SystemVerilog (d_cosim, Verilator) from a cold start with every enable low. The quantiser takes the measured step positions, not ideal ones. The bandwidth and peaking are those of the z-domain model with the gain scale that calibration chose, and a second figure from a reference phase tone of 4 LSB through the quantised z-domain loop stands beside them.

.. list-table:: The ``model`` runs of the ``signoff run`` of ``.ci/run`` on a clean clone of 2637649 (2026-12-22, from 06:44 UTC)
   :header-rows: 1

   * - Corner, N
     - lock (µs)
     - bandwidth (MHz)
     - peaking (dB)
     - band, fine word, gain scale
   * - tt, 8
     - 7.78
     - 7.09
     - 1.07
     - 3, 23.69, 93
   * - tt, 12
     - 8.25
     - 6.53
     - 1.13
     - 12, 51.19, 228
   * - ss, 8
     - 6.95
     - 7.19
     - 1.06
     - 4, 47.81, 183
   * - ss, 12
     - 8.50
     - 8.25
     - 0.98
     - 20, 31.29, 679
   * - ff, 8
     - 8.25
     - 6.83
     - 1.10
     - 1, 49.62, 51
   * - ff, 12
     - 7.65
     - 7.02
     - 1.08
     - 8, 41.38, 119

The slowest cold start, 8.50 µs at the slow corner and N = 12, keeps 1.5 µs to the 10 µs row. The calibrated gain scales hold the bandwidth at 6.5 to 8.3 MHz over corners and ratios, where the loop gain before calibration spreads from 0.40 to 4.4 times nominal. The gain scale that calibration reads moves by a few per cent with small changes of when the loop delivers its counts and codes (kcal's shared adder took the bandwidth at ss, N = 12 from 8.12 to 8.25 MHz and at tt, N = 12 from 6.82 to 6.53 MHz with the same blocks), so the bandwidth carries that spread.

Jitter
------

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter is an estimate (``model/noise.py``, ``model/ring_noise.py``, ``model/clkbuf_noise.py``). The ring's impulse sensitivity is read from small charge kicks at eight phases in one transient of bdco with the bias block and clkbuf, and the device noise from ``.noise`` with every ring net held at eight phases of the cycle, all eight in one run from one operating point. clkbuf's edges are read the same way, from smooth gaussian kicks on each net that has a moving path into ck, in a transient of clkbuf alone driven by 11 harmonics of the ring's last tap cycle and started from its state in the ring's run, and from ``.noise`` at 64 held phases. A net that a closed switch ties to another (link, tied to x) is kicked through that net. Its start latch and tap detector stand still or reach only the latch while the ring runs, so they are held and not kicked. The impulse sensitivity function turns them into the free-running phase noise, and the z-domain loop shapes it and the TDC, modulator, divider, PFD, gate and reference noise. The kit's modelcards carry no noise parameters, so the BSIM-CMG defaults apply.

The ring, its footer and bias, the network and clkbuf are simulated. The TDC and modulator quantisation are computed from the TDC steps and the fine step measured in the same run. The divider, PFD and TDC devices and clkgate are assumed, from a gate formula with a 0.5 fF load, and so is the reference, a −150 dBc/Hz floor. The random part (``jitter_ps``) is the sum of squares of these. The limit cycle of the ±½-code centre bin and the modulator's idle tone are deterministic, taken at the worst lock code on the noise-free z-domain loop, and are given apart and in the total (``jitter_total_ps``). The ``jitter`` row is judged at the slow corner, where the random part is 1.27 ps against 5 ps. The noise runs take 1.2 to 1.3 CPU minutes a corner.

.. list-table:: Budget at 3.0 GHz (N = 12), 10 kHz to 100 MHz, ps rms, from the ``model`` runs of the ``signoff run`` of ``.ci/run`` on a clean clone of 2637649 (2026-12-22, from 06:44 UTC), each with its corner's calibrated gain scale, fine step and mean LSB
   :header-rows: 1

   * - Source
     - Basis
     - ss
     - tt
     - ff
   * - ring thermal
     - simulated
     - 0.526
     - 0.652
     - 0.531
   * - ring flicker
     - simulated
     - 0.021
     - 0.017
     - 0.014
   * - footer and bias
     - simulated
     - 0.516
     - 0.504
     - 0.510
   * - network
     - simulated
     - 0.114
     - 0.118
     - 0.106
   * - tdc quantisation
     - computed from the measured step
     - 0.911
     - 0.601
     - 0.477
   * - modulator quantisation
     - computed from the measured step
     - 0.338
     - 0.595
     - 0.936
   * - divider, pfd and tdc devices
     - assumed, gate formula
     - 0.250
     - 0.136
     - 0.090
   * - clkbuf
     - simulated
     - 0.188
     - 0.126
     - 0.093
   * - clkgate
     - assumed, gate formula
     - 0.098
     - 0.059
     - 0.038
   * - reference
     - assumed, reference floor
     - 0.099
     - 0.089
     - 0.092
   * - dco after the loop's high-pass
     - simulated
     - 0.746
     - 0.833
     - 0.744
   * - assumed terms together
     - assumed
     - 0.286
     - 0.173
     - 0.134
   * - random, sum of squares (``jitter_ps``)
     - 
     - 1.272
     - 1.206
     - 1.298
   * - limit cycle near f_ref/6, worst code
     - deterministic
     - 0.821
     - 0.882
     - 1.070
   * - modulator tone at f_ref/16, worst code
     - deterministic
     - 0.231
     - 0.171
     - 0.763
   * - deterministic, worst code
     - deterministic
     - 1.009
     - 1.226
     - 2.090
   * - total, random and deterministic (``jitter_total_ps``)
     - 
     - 1.623
     - 1.719
     - 2.460

clkbuf's term was once 1.56 and 5.54 ps at tt and ff. Tiny kicks on link read the run's own timing wander as sensitivity, and piecewise-linear kicks forced short steps that moved ck's edge whatever their sign. With the tie and smooth kicks it is 0.13 and 0.09 ps, and white current injected across single devices at ff agrees within 5 % (np5 15.2 fs injected, 14.5 fs kicked; rf 172.9 and 175.5 fs, ``python3 model/clkbuf_noise.py ff_0p735v_m40c --check ELEMENT``, 2026-12-22). At the slow corner the limit cycle is the largest deterministic line, −39.2 dBc at 39.0 MHz, with the modulator's idle tone at −50.2 dBc, and at the fast corner the limit cycle reaches −36.9 dBc at 41.6 MHz. ``doc/plots/phase_noise_ss.png`` is drawn from the slow corner's record of the same run (``python3 model/plot_noise.py FOLDER``).

Closed loop
-----------

The ``loop`` bench (``bench/model/pll.py loop``, ``bench/loop/README.md``) makes the model bench's block runs and cold start at N = 12, and goes on from the calibrated state (band, whole fine word and gain scale read from the logic) to the whole transistor deck: every analog block as transistors and the logic in d_cosim, started in manual mode with fb 100 to 120 ps behind the reference at the first tracking edge, for 56 reference cycles, 11 past the rise of the logic's locked at typical. It measures its own blocks and runs its own cold start in every run, and reads no result of another bench. The behavioural loop then takes the same start and phase step, and ``step_error_pct`` is the rms difference of the two time-error sequences over the first 12 cycles after the step, as a share of the step.

.. list-table:: The ``loop`` runs of the ``signoff run`` of ``.ci/run`` on a clean clone of a00bdcb, 2026-12-21 (the run ended at 07:08 UTC)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - band, fine word, gain scale
     - 12, 49.25, 243
     - 20, 26.76, 667
     - 8, 40.00, 123
   * - start error (ps)
     - 110.0
     - 110.0
     - 110.0
   * - settled error, last ten cycles (ps)
     - 13.7
     - 13.6
     - 15.1
   * - slope, last ten cycles (ps a cycle)
     - 0.07
     - 0.19
     - 0.21
   * - power (mW)
     - 5.25
     - 4.81
     - 5.93
   * - model agreement, first 12 cycles (%)
     - 1.0
     - 1.1
     - 2.9
   * - reference spur (dBc)
     - −70.5
     - −85.9
     - −68.0
   * - largest other tone (dBc, MHz)
     - −45.4, 15.6
     - −40.2, 31.3
     - −41.2, 31.3
   * - CPU minutes
     - 48.4
     - 48.4
     - 65.8

With the wire loads doubled the same bench gives 13.6, 19.8 and 16.2 ps settled, slopes of 0.19, 0.06 and 0.19 ps a cycle and agreement within 1.3 to 2.0 % (``doc/margins.rst``).

The bench holds ben high from the start with the bias at its operating point (an OR with the logic's ben), because the manual start would otherwise empty vbn in the 2 ns before ben rises and leave the ring 30 MHz slow at the first tracking edge. The logic's own ben and en order is checked by the logic bench and by the gate bench's power-up.

In the run of 2026-12-20 at typical the error held near −14 ps over the last cycles with the fine code dithering between 49 and 50, the slow tail of the integral path (its zero is at f_c/6) under the TDC's coarse code. The z-domain model with the measured steps and the calibrated gain holds at −13.0 ps (``python3 model/zdomain.py --hold``, spread 4.4 ps). The PFD and TDC flip their lead flag within 0.4 to 1.5 ps of zero with the loop's own edges (``python3 bench/tdc/leadflip.py CORNER``: −0.36, −1.47 and +0.69 ps at tt, ss and ff), so the hold is not a detector offset.

Agreement must be judged over the first 12 cycles after the step, where the responses move. Over 30 cycles a transistor loop with twice the model's loop gain differs by 18 % of the step and would pass the 20 % row, while over 12 it differs by 27 % (``python3 model/zdomain.py``, 5 MHz crossover, zero at f_c/6, a code acting two samples later). ``tests/test_loop_measure.py`` checks that the bench's figure fails a loop gain of twice and of half the model's.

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
   * - clkbuf is an RC low-pass, a coupling capacitor, an array of 32 unit inverters, a second inverter and a NOR output, with a 100 kΩ averaging loop from ck, not one self-biased inverter.
     - The single inverter passed about 0.7 of the ring's own duty error (1.84 % sigma under mismatch) to ck. The units are separate instances because the mismatch benches give every transistor the same threshold sigma whatever its width, so one wide device would be simulated with the offset of a small one.
   * - The transistor loop bench holds ben high from the start.
     - The manual start raises ben three edges after the CTRL write, and in the 2 ns before that vbn empties and takes about 40 ns to return. The logic's own ben order is simulated by the logic bench and by the gate bench's power-up.
   * - The TDC's blind spot is handled in the logic.
     - A first edge clears the samplers before the falling reference edge at which the logic reads them. Hold and lock need both lead signs, so a cleared code cannot pass for lock. The TDC could hold its outputs until the later edge instead.
   * - The co-simulation wrapper has byte-wide ports.
     - ngspice's Verilator shim carries at most 32 bits a port. Position k of the instance's vectors is still bit k of din and dout.
   * - fb idles high and falls for one ck period before each rising edge.
     - A TSPC output held high across a clock edge dips.
