Paltick datasheet
=================

Paltick is an all-digital PLL for SoC clocking on the ASAP7 predictive PDK at 0.7 V. It multiplies a 250 MHz reference by an integer N from 8 to 12, which gives 2.0 to 3.0 GHz in 250 MHz steps. The oscillator is a five-stage bootstrapped ring whose supply vreg comes from a weighted thermometer network of PMOS switches with 3 coarse, 7 medium and 63 fine lines, and a first-order 4-bit delta-sigma modulator, clocked by the reference, dithers the fine LSB. A dynamic PFD and a 16-stage delay-line TDC measure the phase error, and the logic, clocked by the reference, filters it with a bilinear PI filter and drives the network. The logic also finds the band, calibrates the fine step and the loop gain, detects lock and gates the output. The design is pre-layout. Every analog block is a SPICE schematic on predictive models, and the logic is synthesisable SystemVerilog.

::

                 +-----+ up, dn +-----+   t, lead   +---------------+ c, m, f +------+ vreg +------+ tap +--------+ ck
    ref ---+---->| pfd |------->| tdc |------------>|               |-------->| wtrn |----->| btro |---->| clkbuf |---+
           | fb->|     |        +-----+             |               |         +------+      +------+     +--------+   |
           |     +-----+                            |               |ben +-------+  +------+vbn^                      |
           +------------------------------ ref_clk->|               |--->| coast |->| bias |---+                      |
    rst_n ----------------------------------------->|               |    +-------+  +------+                          |
    reg_we, reg_addr, reg_wdata ------------------->| paltick_logic |                                                 |
    reg_rdata, locked <-----------------------------|               | p, qen  +-----+                                 |
                                                    |               |-------->|     |<--------------------------------+
                                                    |               | q0, q1  | div |                                 |
                                                    |               |<--------|     |--> fb                           |
                                                    |               |         +-----+                                 |
                                                    |               | oe      +---------+                             |
                                                    |               |-------->| clkgate |<----------------------------+
                                                    +---------------+         +---------+
                                                                                   |
                                                                                   +--> clk_out

Pins
----

The IP is the analog top ``paltick`` (``spice/paltick.sp``) joined to the logic ``paltick_logic`` (``rtl/paltick_logic.sv``). The pins below are those that the SoC connects.

===============  =========  ============  ================================================================
Pin              Direction  Domain        Function
===============  =========  ============  ================================================================
vdd              supply                   Supply of every analog block, 0.7 V nominal, 0.665 to 0.735 V
vss              supply                   Ground
ref              input      reference     250 MHz reference. It drives the PFD and clocks the logic
                                          (ref_clk)
rst_n            input      asynchronous  Reset, active low. It asserts at once and is released on the
                                          second rising reference edge after rst_n rises
reg_we           input      reference     Register write strobe, sampled on the rising reference edge
reg_addr[3:0]    input      reference     Register address
reg_wdata[15:0]  input      reference     Write data. Bits 15:12 are not used
reg_rdata[15:0]  output     reference     The register at reg_addr, one rising edge after the address is
                                          presented
locked           output     reference     High while the loop is locked, from a flop. It is STATUS[0]
clk_out          output     DCO           Gated output clock, N × 250 MHz, low while the gate is shut.
                                          Loaded with 20 fF in every bench that holds the gate
fb               output     DCO           Divided clock at the PFD input, brought out for observation. The
                                          benches load it with its wire load only
===============  =========  ============  ================================================================

The analog top and the logic are joined inside the IP by the nets below. Every logic output comes from a flop.

=======================  ================  ============================================================
Net                      From, to          Function
=======================  ================  ============================================================
t[15:0], lead            tdc to logic      Thermometer code and sign of the phase error, sampled on the
                                           falling reference edge
q0, q1                   div to logic      Counter bits (ck/2, ck/4). q1 clocks the logic's 11-bit
                                           frequency counter, the one clock crossing
c[2:0], m[6:0], f[62:0]  logic to wtrn     Coarse, medium and fine lines. Band b = 8 · (c lines high) +
                                           (m lines high), and the fine code is the number of f lines
                                           high
p[2:0]                   logic to div      N = 8 + p
ben                      logic to coast    Bias enable. coast passes it on to bias as ben_held, which
                                           rises with ben and falls about 1.5 times as long after it as
                                           en_held after en
en                       logic to coast    DCO, restorer, divider and gate enable. The divider holds its
                         and div           reset state while en is low. coast passes en on to wtrn, btro,
                                           clkbuf and clkgate as en_held, which rises with en and falls
                                           5 to 11 ns after it. While en_held is low the ring stops, ck
                                           rests low and the gate is cleared
qen                      logic to div      Frequency counter gate
oe                       logic to clkgate  Output enable, any phase to ck
=======================  ================  ============================================================

The logic's own supply pins are not part of the schematic. In every bench its outputs swing between vss and vdd.

Registers
---------

The registers are 16 bits wide in the reference domain. A write holds reg_we, reg_addr and reg_wdata over a rising reference edge. Writes to read-only addresses are ignored, and unused addresses read 0.

=======  ===========  ==========================  ======  ======  ==================================================
Address  Name         Field                       Access  Reset   Function
=======  ===========  ==========================  ======  ======  ==================================================
0x0      CTRL         [0] enable                  rw      0       Runs the start sequence. Clearing it drops oe at
                                                                  once and en and ben two edges later
0x0      CTRL         [1] relock                  rw      1       After a loss of lock, search and calibrate again
0x0      CTRL         [2] band_override           rw      0       Use BAND instead of the band search, then
                                                                  calibrate as usual
0x0      CTRL         [3] manual                  rw      0       After power-up, load BAND, WORD and GAIN and
                                                                  track, with no search or calibration
0x1      RATIO        [3:0] N                     rw      12      A write outside 8 to 12 is refused and sets
                                                                  ratio_refused. A new N while running starts a
                                                                  ratio change
0x2      BAND         [4:0]                       rw      16      Band for band_override and manual
0x3      WORD         [9:0]                       rw      512     Fine word for manual, 6 integer and 4 fraction
                                                                  bits (512 is code 32)
0x4      GAIN         [11:0]                      rw      256     Loop-gain scale for manual, Q4.8 (256 is 1.0)
0x8      STATUS       [0] locked                  ro      0       Locked, with oe high
0x8      STATUS       [1] lost, [2] cal_fail,     w1c     0       Sticky. Writing 1 clears a bit, and an event at
                      [3] no_band, [4]                            the same edge wins
                      ratio_refused
0x8      STATUS       [5] busy, [11:8] state      ro      0       State 0 off, 1 bias, 2 start, 3 search, 4
                                                                  count-step calibration, 5 acquisition, 6 loop-gain
                                                                  calibration, 7 lock detection, 8 locked, 9 holding
                                                                  after a loss, 10 failed, 11 ratio change, 12
                                                                  stopping
0x9      BAND_NOW     [4:0]                       ro      16      Band on the lines
0xA      WORD_NOW     [9:0]                       ro      512     Integral of the loop filter, 6 integer and 4
                                                                  fraction bits
0xB      COUNT_STEP   [15:0]                      ro      0       DCO counts over 256 reference cycles between fine
                                                                  codes 16 and 48
0xC      GAIN_NOW     [11:0]                      ro      256     Loop-gain scale in use, Q4.8
0xD      BAND_STEP    [7:0], [15:8]               ro      0xA8A8  Steps to the band below and above in fine codes,
                                                                  Q6.2, the network's ratio of 42 codes
0xE      COARSE_STEP  [9:0] step                  ro      0x2A0   Band step at the coarse boundary nearest the lock
                                                                  band, in fine codes with 4 fraction bits,
                                                                  measured at calibration
0xE      COARSE_STEP  [14:10] band                ro      16      Upper band of that boundary (8, 16 or 24)
0xE      COARSE_STEP  [15] default                ro      1       Set while the step is the ratio of 42 codes,
                                                                  before a calibration or when the measurement fell
                                                                  outside 27 to 57 codes
=======  ===========  ==========================  ======  ======  ==================================================

cal_fail is set when a calibration count or the loop-gain measurement falls outside its window, or when acquisition or lock detection does not end within 1023 cycles. no_band is set when no band holds the target. Either leaves en, ben and oe low until a RATIO write of another N, or until enable is cleared and set again.

Operating conditions
--------------------

========================  ========================================================
Condition                 Range
========================  ========================================================
Supply (vdd)              0.7 V ± 5 % (0.665 to 0.735 V)
Temperature               −40 to 125 °C
Process                   ASAP7 tt, ss and ff models
Resistors and capacitors  ideal, ± 20 % over corners (rfactor, cfactor)
Wire load                 0.15 fF on every local net (cwire), estimated
Threshold mismatch        20 mV sigma a transistor (duty row, 30 fixed seeds)
Reference                 250 MHz
Ratio N                   8 to 12, output 2.0, 2.25, 2.5, 2.75 and 3.0 GHz
========================  ========================================================

The rows of the specification are held at three corners.

==============  =======  =======  ===========  ================
Corner          Process  vdd      Temperature  rfactor, cfactor
==============  =======  =======  ===========  ================
tt_0p70v_25c    tt       0.70 V   25 °C        1.0
ss_0p665v_125c  ss       0.665 V  125 °C       1.2
ff_0p735v_m40c  ff       0.735 V  −40 °C       0.8
==============  =======  =======  ===========  ================

The crossings of these ranges are run for each block's shortest bench: slow process at −40 °C (slow_cold), fast process at 125 °C and 0.665 V (fast_hot), slow process with the passives at −20 % (slow_passives_low) and fast process with the passives at +20 % (fast_passives_high).

Electrical characteristics
--------------------------

The tt, ss and ff columns are from the sign-off run of commit 40bc557 (``.ci/run`` on a clean clone, 2026-12-22, from 17:55 UTC). The doubled and crossings columns are from ``make wires`` (every local net at 0.30 fF, 2026-12-21, 02:58 to 07:00 UTC, in the order tt, ss, ff) and ``make crossings`` (2026-12-21, 03:00 to 06:50 UTC), as recorded in ``doc/margins.rst``. They were run on the blocks and logic before the ring's start hold, the clkbuf start latch, the four-device TDC chains and the measured coarse step, and were not repeated, except the gate bench at the four crossings with the present blocks (``signoff sim``, 2026-12-22 from 17:33 UTC). Figures are in the unit of the limit, and the margin is the least distance to the limit over the three corners at nominal wire loads. Two figures separated by a slash are N = 8 / N = 12. The run column names the bench and whether its figure comes from the schematic or from the model, the behavioural loop fitted to the block benches at the corner. A dash marks a corner at which the row does not run.

.. list-table::
   :header-rows: 1
   :widths: 18 7 9 8 8 8 12 10 7 13

   * - Parameter
     - Condition
     - Limit
     - tt
     - ss
     - ff
     - Doubled wire loads
     - Crossings
     - Margin
     - Run
   * - ``bands_low``, lowest DCO frequency (band 0, fine code 0)
     -
     - ≤ 2.0 GHz
     - 1.426
     - 1.373
     - 1.558
     - 1.427, 1.376, 1.559
     - 1.136 to 1.785
     - 0.442
     - ``bands``, schematic
   * - ``bands_high``, highest DCO frequency (band 31, fine code 63)
     -
     - ≥ 3.0 GHz
     - 4.093
     - 3.424
     - 4.822
     - 4.101, 3.428, 4.837
     - 3.719 to 4.180
     - 0.424
     - ``bands``, schematic
   * - ``bands_overlap``, least overlap of adjacent bands in 2.0 to 3.0 GHz, share of the fine span
     -
     - ≥ 5 %
     - 32.1
     - 32.1
     - 32.0
     - 32.1, 32.1, 31.9
     - 31.4 to 32.4
     - 26.95
     - ``bands``, schematic
   * - ``cold_lock``, CTRL write to locked from every enable low
     - N = 8, 12
     - ≤ 10 µs
     - 7.77 / 8.24
     - 6.95 / 8.50
     - 8.23 / 7.65
     - 7.48, 7.53, 8.03 (worst of both N)
     - not run
     - 1.50
     - ``model``, model
   * - ``bandwidth``, closed-loop −3 dB bandwidth after calibration
     - N = 8, 12
     - 5 to 12 MHz
     - 7.09 / 6.56
     - 7.15 / 7.45
     - 6.83 / 6.82
     - 7.40 / 7.80, 8.58 / 7.07, 6.99 / 7.03
     - not run
     - 1.56
     - ``model``, model
   * - ``peaking``, closed-loop peaking after calibration
     - N = 8, 12
     - ≤ 3 dB
     - 1.07 / 1.13
     - 1.07 / 1.04
     - 1.10 / 1.10
     - 1.04, 1.08, 1.08 (worst of both N)
     - not run
     - 1.87
     - ``model``, model
   * - ``jitter``, random jitter 10 kHz to 100 MHz at 3.0 GHz, estimate
     - N = 12
     - ≤ 5 ps rms at ss
     - −
     - 1.26
     - −
     - 1.32 at ss
     - not run
     - 3.74
     - ``model``, model estimate
   * - ``jitter_stretch`` (stretch), the same
     - N = 12
     - ≤ 4 ps rms at ss
     - −
     - 1.26
     - −
     - 1.32 at ss
     - not run
     - 2.74
     - ``model``, model estimate
   * - ``gate_pulse``, shortest clk_out pulse while oe rises or falls, at power-up, stop, restart and reset
     - N = 12
     - ≥ 150 ps
     - 163.8
     - 163.0
     - 165.2
     - 163.6, 163.0, 165.3
     - 159.05 (slow_cold) to 165.75
     - 13.0
     - ``gate``, schematic
   * - ``duty``, clk_out duty cycle under threshold mismatch, untrimmed, 30 seeds
     - N = 8, 12
     - 47 to 53 %
     - 49.43 to 52.07
     - 49.14 to 51.96
     - 48.61 to 51.80
     - worst 52.09, 51.99, 51.82
     - not run
     - 1.61
     - ``duty``, schematic
   * - ``lock_typical``, largest time error over the last 10 of 56 cycles, transistor loop
     - N = 12
     - ≤ 30 ps at tt
     - 11.0
     - −
     - −
     - 13.6 at tt
     - not run
     - 19.0
     - ``loop``, schematic
   * - ``lock_every_corner``, the same at every corner
     - N = 12
     - ≤ 30 ps
     - 11.0
     - 11.5
     - 13.2
     - 13.6, 19.8, 16.2
     - not run
     - 16.8
     - ``loop``, schematic
   * - ``lock_settled``, slope of the time error over the last 10 cycles
     - N = 12
     - ≤ 1 ps a cycle
     - 0.39
     - 0.15
     - 0.42
     - 0.19, 0.06, 0.19
     - not run
     - 0.58
     - ``loop``, schematic
   * - ``lock_start``, time error at the first tracking edge
     - N = 12
     - ≥ 100 ps
     - 110.0
     - 110.1
     - 108.3
     - 110.0, 110.0, 110.0
     - not run
     - 8.3
     - ``loop``, schematic
   * - ``power``, supply power locked at 3.0 GHz, logic excluded
     - N = 12
     - ≤ 30 mW at tt
     - 5.30
     - −
     - −
     - 5.27 at tt
     - not run
     - 24.70
     - ``loop``, schematic
   * - ``model_agreement``, rms difference of the model's and the transistors' step responses, first 12 cycles, share of the step
     - N = 12
     - ≤ 20 %
     - 2.5
     - 1.3
     - 1.7
     - 1.3, 1.8, 2.0
     - not run
     - 17.5
     - ``loop``, schematic and model
   * - ``spur_stretch`` (stretch), reference spur of the locked transistor loop
     - N = 12
     - ≤ −35 dBc
     - −70.5
     - −61.3
     - −71.0
     - −69.7, −69.3, −64.5
     - not run
     - 26.3
     - ``loop``, schematic
   * - ``logic_bench``, failed checks of the logic testbench (40 runs, 1054 checks, tables of every corner), one listed miss counted apart
     -
     - 0
     - 0
     - −
     - −
     - 0
     - not run
     - 0
     - ``logic``, behavioural loop in SystemVerilog
   * - ``logic_reset``, outputs left unknown after reset in Icarus
     -
     - 0
     - 0
     - −
     - −
     - 0
     - not run
     - 0
     - ``logic``, Icarus reset test

   * - ``setup_slack``, worst setup slack of the routed logic, SS and FF libraries, 5 % derate
     -
     - ≥ 0 ns
     - 0.1892 (SS 0.1892, FF 0.4897)
     - −
     - −
     - −
     - −
     - 0.1892
     - ``flow``, routed logic
   * - ``hold_slack``, worst hold slack of the routed logic, SS and FF libraries, 5 % derate
     -
     - ≥ 0 ns
     - 0.0211 (SS 0.0643, FF 0.0211)
     - −
     - −
     - −
     - −
     - 0.0211
     - ``flow``, routed logic
   * - ``route_violations``, violations left by the detailed router
     -
     - 0
     - 0
     - −
     - −
     - −
     - −
     - 0
     - ``flow``, routed logic

Every row is met at the three corners. The lock_start row bounds the test and not the IP, because the transistor loop must start at least 100 ps from lock for its settling to be seen. In the same sign-off run the model bench printed 1.21 ps of random jitter at tt and 1.30 ps at ff. The largest tone of the locked transistor loop besides the reference spur was −44.2 dBc at 31.3 MHz at tt, −38.3 dBc at 15.6 MHz at ss and −41.0 dBc at 31.3 MHz at ff. The logic's locked rose 44, 42 and 45 reference cycles after the first tracking edge at tt, ss and ff.

Cold start
----------

A write of CTRL.enable starts the sequence below. The cycle counts are those of the sequencer (``rtl/seq.sv`` and the design description, Sequences), with the acquisition and the totals as measured on ``tb/corner_tb.sv`` and the logic testbench. The times are the cycle counts at 4 ns. The budget is that of the plan (Paltick architecture, Sequences).

=====================================================  =====  ================================  ==============  ======================
Step                                                   State  Reference cycles                  Time (µs)       Budget (µs)
=====================================================  =====  ================================  ==============  ======================
Bias, ben alone                                        1      16                                0.064           0.3 with the DCO start
DCO start, en at band 16, code 32                      2      8                                 0.032
Band search, counts over 64 cycles                     3      359 (five counts of 71), 430      1.44, 1.72      1.6
                                                              with a sixth
Count-step calibration and the coarse boundary step    4      1138 to 1141, plus 1 after a      4.56            2.1
                                                              band step
Acquisition                                            5      26 to 363 measured                0.10 to 1.45    0.6
Loop-gain calibration, 32 kicks                        6      165                               0.66            0.5 with settling
Lock detection                                         7      33                                0.13            0.13
Total, CTRL write to locked                                   1740 to 1974 (logic testbench)    6.96 to 7.89    5.3
=====================================================  =====  ================================  ==============  ======================

The count-step calibration is over its budget because it also counts the two bands on each side of the coarse boundary nearest the lock band, each at fine codes 16 and 48 over 128 cycles (about 540 cycles, 2.2 µs). Band steps in lock move the integral by the network's ratio of 42 fine codes at every medium boundary and by the measured COARSE_STEP at that coarse boundary, because threshold mismatch of the network moves the step at a coarse boundary by up to 4.2 codes and at a medium one by at most 0.45 code (``bands`` bench, 30 seeds at every corner). The step is measured once a calibration and never refreshed while the loop drifts. With 128-cycle counts the measured step is within 1.8 codes of the tables' 42.05 codes on the nominal tables (``logic`` bench). The shared adder of kcal adds 22 to 25 cycles to state 4 and 19 to state 6 against parallel arithmetic. The cycle counts of state 4 and the total are from the smoke deck (``tb/logic_smoke.cir``) and the totals of the logic bench, and the rest of the table is unchanged from the sequencer's counts.

The whole cold start, in µs from the CTRL write to the rise of locked, was measured in the sign-off run of 2637649 by the ``model`` bench (the behavioural loop on the blocks measured at the corner) and by the ``logic`` bench (the logic closed around the corners' block tables).

======  ===  ===========  ===========
Corner  N    model bench  logic bench
======  ===  ===========  ===========
tt      8    7.78         7.73
tt      12   8.25         7.89
ss      8    6.95         7.83
ss      12   8.50         7.80
ff      8    8.25         6.96
ff      12   7.65         6.97
======  ===  ===========  ===========

oe rises at the same reference edge as locked, and clk_out starts on the second or third rising ck edge after oe at the gate (``gate`` bench, latency 2 to 3 cycles, sign-off run of a00bdcb). In the same logic run a ratio change relocked in 7.58 to 8.22 µs from the RATIO write, and a loss of lock with relock set relocked in 8.16 µs.

Supply and power
----------------

The network is mostly resistor, so vreg is a divider of vdd and the DCO follows the supply. The pushing at 3.0 GHz, between vdd − 5 mV and vdd + 5 mV at the band and code for 3.0 GHz, is 3.76, 3.73 and 3.72 MHz a mV at tt, ss and ff (``bands`` bench, sign-off run of a00bdcb), and 3.39 to 4.49 MHz a mV at the crossings (``make crossings``). The logic has no supply sensor, so the loop sees a supply change only as a phase error.

The supply bench (``bench/supply``) runs the behavioural loop at N = 12 with that pushing in the oscillator model, from a cold start to lock, and then moves the supply. Each run measures its own blocks. The step runs were made on 2026-12-21 from 03:04 to 04:24 UTC, with the TDC before its sampling window was trimmed and with band steps counted by kcal, and were not repeated since. The ramp runs were made on 2026-12-21 from 23:40 to 23:53 UTC (``--test ramp --workers 1``) with the band step taken as the network's ratio and the coarse step measured.

The supply steps and the ramp gave the figures below.

============================================  ================  ================  ====================
Figure                                        tt                ss                ff
============================================  ================  ================  ====================
10 mV step, 1 ns edge, error up / down (ps)   401 / 411, lost   361 / 377, lost   432 / 402, lost
Relock after the step, up / down (µs)         6.72 / 7.42       7.58 / 7.47       7.59 / 7.50
Correction after relock (MHz)                 −37.11            −36.87            −36.84
Largest step that held, 3 µs holds            2.5 mV            5 mV              2.5 mV, at 15 LSB
Smallest step that was lost                   3.75 mV           7.5 mV            10 mV
Error of the step that held, up / down (ps)   85.0 / 83.8       149.1 / 147.7     84.0 / 86.0
5 mV a µs ramp, largest error (ps)            49.0              33.1              61.0
Band steps in lock on the ramp                5                 10                6
Saturated TDC samples on the ramp             0                 0                 0
============================================  ================  ================  ====================

A step of 3.75 mV at tt already drove the error to 125 ps, past the TDC's 16-code range, and lock is dropped after eight saturated cycles. Relock then runs the band search and both calibrations again with the output off. A supply that moves at 5 mV a µs is followed by band steps in lock at every corner. Fast supply steps at the IP's vdd must therefore stay within these figures.

The power at 3.0 GHz (N = 12) is given below for the whole IP and by block.

==============  ====================================  ========================================
Part            Power                                 Run
==============  ====================================  ========================================
Whole IP        5.30 mW at tt (4.86 at ss, 5.97 at    ``loop`` bench, sign-off run of
                ff), locked, logic excluded, clk_out  40bc557, mean over the last ten cycles
                into 20 fF
btro with wtrn  5.18, 4.74, 5.82 mW at tt, ss, ff     ``bench/dco``
btro alone      2.07, 2.20, 2.14 mW                   ``bench/dco``
clkbuf          48.2, 43.1, 69.4 µW                   ``bench/clkbuf``, 2026-12-20
clkgate         39 to 41 µW                           clkgate alone (design description,
                                                      Blocks)
bias            18.2, 13.6, 23.1 µW                   ``bench/bias``
div             0.011 mW with the counter running     ``bench/div`` (design description,
                                                      Blocks)
pfd and tdc     7.9 µW at tt, 7.5 and 9.1 µW at ss    ``bench/tdc``, 2026-12-20 (tt) and
                and ff, near zero error               2026-12-21, 04:00 to 04:40 UTC (ss, ff)
==============  ====================================  ========================================

The logic is not in the figures above. Its power comes from its own switching: the ``flow`` bench simulates a cold start and 1,000 locked reference cycles of the logic at tt, N = 12, and reads each window's VCD in OpenSTA's power analysis on the routed netlist with its parasitics at the TT library (0.70 V). In the sign-off run of 40bc557 it drew 0.514 mW in lock and 0.790 mW over the cold start, and leaked 18.0 µW at the TT library (25 °C) and 119.1 µW at the SS library (100 °C, the platform's hottest; no 125 °C library is installed). The routed logic has 6,955 cells in 922 µm². With the logic in lock the IP draws 5.81 mW at tt, against the limit of 30 mW for the power row. The flow's vectorless estimate, with every data input toggling 0.1 a reference cycle and q1 at 1.25 GHz throughout, is 3.80 mW, which would make 9.10 mW.

The block figures come from each block's own bench with its own drive and load, so they do not add up exactly to the whole. Most of the power is dropped across the network, because the ring reaches 3.0 GHz at a vreg near 0.28 V at tt.

Plots
-----

.. image:: plots/tuning_tt_0p70v_25c.png

DCO tuning at tt, every band at fine codes 0, 16, 32, 48 and 63 (``python3 bench/bands/bands.py --table tt_0p70v_25c``, 2026-12-20, drawn by ``bench/bands/plot.py``).

.. image:: plots/tuning_ss_0p665v_125c.png

DCO tuning at ss (``python3 bench/bands/bands.py --table ss_0p665v_125c``, 2026-12-20, drawn by ``bench/bands/plot.py``).

.. image:: plots/tuning_ff_0p735v_m40c.png

DCO tuning at ff (``python3 bench/bands/bands.py --table ff_0p735v_m40c``, 2026-12-20, drawn by ``bench/bands/plot.py``).

.. image:: plots/lock_tt.png

Transistor loop at tt and N = 12 against the behavioural model, time error and fine code from the first tracking edge (``loop`` run of the sign-off run of a00bdcb, drawn by ``bench/loop/plot_lock.py``).

.. image:: plots/phase_noise_ss.png

Phase noise by source at ss and 3.0 GHz, an estimate (slow corner's ring record of the ``model`` run in the CI run of 2026-12-20, 22:05 to 22:30 UTC, drawn by ``python3 model/plot_noise.py``).

.. image:: plots/logic_layout.png

Routed layout of ``paltick_logic``, metals only (``flow`` run of 2026-12-21, 10:33 to 11:10 UTC, drawn from its ``6_final.gds`` by ``$PYTHON_EXE bench/flow/plot_layout.py``).

Integration
-----------

**Reference.** Every closed-loop deck (the ``model``, ``loop`` and supply benches) drove ref from a 250 MHz source with 20 ps edges and a 50 % duty cycle through 100 Ω. In the transistor decks (``loop``, ``bench/restart``, ``bench/tdc/leadflip.py``) that source passes two kit inverters (lvt, 4 and 8 fins) on a supply of their own before it reaches the PFD and the logic. The logic reads the TDC on the falling reference edge, 2 ns after the rising one, and the TDC outputs settled within 229 ps of the later edge at every corner, crossing and wire load run (``bench/tdc``). A reference of another duty cycle was not simulated. The jitter estimate assumes a reference floor of −150 dBc/Hz, which adds 0.099 ps at ss (budget of the ``model`` runs of the CI run of 2026-12-20).

**Output.** clk_out was loaded with 20 fF (scaled with cfactor) in the ``loop``, ``gate``, ``duty`` and ``bench/clkbuf`` benches. The gate's driver (14 and 12 fins) was sized for that load, and a larger load was not simulated. fb is for observation only.

**Enables.** The SoC drives only the register port. The logic raises ben first and en 16 reference cycles later, because vbn settles 30 to 52 ns after ben over corners and crossings and a stalled ring would leave clkbuf's input at mid-rail. In the ``gate`` bench's power-up with this timing vbn settled 36.7 to 39.2 ns after ben, 24.8 to 27.3 ns before en (sign-off run of a00bdcb). oe rises and falls with locked, and falls at once when rst_n falls. On a stop, en and ben fall two edges after oe, so the gate shuts while ck still runs, and the network lines keep their code until en falls. ben and en reach the bias, the network, the ring, clkbuf and the gate through ``coast``, whose ben_held and en_held rise with them and hold each fall for 5 to 11 ns (en_held) and about 1.5 times as long (ben_held), RC holds that scale with the corner's passives. The divider takes en itself. The en pin draws 0.38 to 0.57 fC an edge (0.57 to 0.77 fF) over the corners, and no other pin more than 0.96 fF (``bench/pins``, 2026-12-22); ``flow/constraint.sdc`` sets these loads on the logic's outputs and keeps 3.2 fF on en. While en_held is low the network's head switch cuts vreg. After en_held rises btro holds its first stage low for 1 to 1.5 ns while vreg rises, so the ring starts as an open chain with one edge, and clkbuf keeps ck low until the tap has risen once, so that no ck edge comes before the ring's first (``bench/startup`` at ff −40 °C and ss 125 °C). The gate passes only whole ck pulses, and its output starts or stops on the second or third rising ck edge after oe changes.

**Ratio change.** A RATIO write of a new N while running drops oe at the next edge, moves p and the lines two edges later, and runs the search and both calibrations again before oe rises at lock. A write of the running N changes nothing. A write outside 8 to 12 sets ratio_refused and leaves RATIO, the running ratio and the output as they were.

**Manual mode.** With CTRL.manual set, enable powers up as usual, puts BAND and WORD on the lines one edge before en, and tracks with the GAIN scale and no search or calibration. For a write of CTRL = 0x000B at rising edge w, ben rises at w+3, en at w+19 and the filter tracks from w+27. The transistor loop bench starts this way from the calibrated state read from BAND_NOW, WORD_NOW and GAIN_NOW after a cold start. In manual mode there is no timeout while the loop settles, and locked and oe still wait for the lock detector.

**Reset.** rst_n low clears oe, en, ben and the line flops at once, without a reference edge, so the DCO stops even with the reference stopped, and the lines go to band 0, code 0, the slowest code. Because ``coast`` holds the enables of the bias, the network, the ring, clkbuf and the gate, the gate closes through oe on its synchroniser while ck still runs, and the ring only slows meanwhile, so a reset at any phase of ck leaves whole pulses on clk_out (the ``gate`` bench resets at four phases of ck at every corner). The lines return to band 16, code 32 at the first reference edge after the release. The registers return to their reset values, and reg_rdata, p, qen and locked follow at the first reference edge. The Icarus reset test checks every output from the first edge and with the reference stopped while rst_n is low (``logic_reset``). The frequency counter in the q1 domain is cleared by rst_n directly.

**Loss of lock.** Lock is lost after 8 saturated TDC cycles, or when the integral reaches a rail with no band left. locked falls and lost is set. With CTRL.relock set (the reset value) the band search runs again with en kept on, and without it the loop holds with oe low until enable is cleared and set again or N is changed. In lock, 16 cycles with the integral within 6 codes of a rail step one band, and the integral moves by 42 fine codes, or by COARSE_STEP at the measured coarse boundary, while the filter keeps tracking, with the output on. Drift of 1.5 to 6 fine codes a µs through three band steps each way holds lock with no saturated TDC sample at tt, ss and ff at N = 8 and 12 (``logic`` bench), except 6 codes a µs at ff, N = 8 (26 MHz a µs), which the integral path cannot track (it holds up to 5.0 codes a µs).

Limitations
-----------

The items below stand open in ``signoff/pending``. The first comes from runs outside CI, the second is a listed miss of the logic bench, the third a figure that no row judges, and the last three are costs of verification.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Item
     - Figure and cause
     - Best figure
   * - supply_step
     - A 10 mV supply step with a 1 ns edge loses lock at tt, ss and ff and relocks in 6.7 to 7.6 µs. The unregulated ring supply pushes 3.7 MHz a mV, so the TDC saturates in the third cycle and lock is dropped after eight saturated cycles.
     - 2.5 mV held at tt and ff, 5 mV at ss (``bench/supply``)
   * - drift_ff_n8_6codes
     - A drift of 6 fine codes a µs (26 MHz a µs) at ff, N = 8, loses lock with saturated TDC samples. Calibration scales the integral gain to about a fifth there, and the loop holds an error of the ramp over the integral gain, near the TDC's 92 ps range. The ``logic`` bench keeps the case as a listed miss.
     - holds with no saturated sample up to 5.0 codes a µs (87.2 ps). A 5 mV a µs supply ramp is 2.9 codes a µs there.
   * - tdc_mismatch_bandwidth
     - At the worst of 30 TDC mismatch seeds (first step 0.40 LSB against 0.89 nominal) calibration sets 4.11 MHz at ss, N = 12 (sign-off run of 40bc557), against 5 MHz, because the 8-code calibration kick is only about 1.1 LSB at ss (``doc/attempts/bandwidth-1.rst``, ``bandwidth-2.rst``).
     - 5.24 to 7.60 MHz at the other five points, every seed locked (sign-off run of 40bc557)
   * - loop_cpu, model_cpu
     - The ``loop`` bench takes 16.4 to 19.8 CPU minutes a corner at 2.8 ms a Newton iteration, about 22 to 27 at 4.2 ms, against 15. The ``model`` bench takes 3.7 to 5.7 CPU minutes a ratio and corner against 2, because shorter block runs move the calibrated gain and the bandwidth by more than a tenth of its margin.
     - sign-off run of 2637649
   * - ci_wall
     - ``.ci/run`` with all four planted faults took 42.8 minutes at 2.8 ms a Newton iteration, about 64 scaled to 4.2 ms, against 40.
     - 42.8 minutes (CI run of 2637649)
   * - restart_pairing
     - After a 1 µs stop at tt the divider's edges come 34 to 40 ps before the reference edges, inside the PFD's 90 ps reset, and the restart bench, which pairs each reference edge with the next divider edge, reports a missing up pulse and a code it did not expect. The code seen (4, lead 0) is the one a divider edge 34 ps ahead gives.
     - the same bench with a 20 ns stop passes every check (``bench/restart``, 2026-12-22)

The loop-gain calibration accepts a gain scale of 47 to 1024, which is 5.45 to 0.25 times the nominal loop gain before scaling. At ff and N = 8 the sign-off run of 2637649 chose a scale of 51, so a loop gain 1.09 times higher there would fail calibration and leave the output off with STATUS.cal_fail. The other corners and ratios chose 93 to 679. At that point the cold start with the TDC's worst mismatch seed locked in the same run (6.24 MHz); its scale is not recorded.

The following were not simulated:

- Layout of the analog blocks. Every local net carries an estimated wire load of 0.15 fF, and the doubled load of 0.30 fF stands in for extraction. The device model has no junction diodes, so the forward bias of the ring's boosted nodes against their wells (up to 0.15 V) is not simulated.
- Device noise in transient. ngspice has no periodic noise analysis, so the jitter and phase noise are estimates from simulated impulse sensitivities and ``.noise`` of the devices. The kit's modelcards carry no noise parameters, so BSIM-CMG's defaults apply. A check against white current injected into one ring node put the estimate's period jitter 6 % high, so the DCO lines err high.
- Supply noise, and a supply step on transistors. The supply figures above are from the behavioural loop with the measured pushing. clkbuf is estimated to move the ck edges by about 1 ps a mV of supply step until its averaging loop recovers.
- A cold start, a ratio change and calibration on transistors. These run on the behavioural loop and the logic testbench. The transistor loop runs 56 reference cycles at N = 12 from the calibrated state.
- The loop rows at the crossings. The crossings were run with the ``bands``, ``gate``, TDC, bias, divider and clkbuf benches only.
- The loop at N = 9, 10 and 11, outside the divider bench and the logic testbench (one band_edge case at N = 10).
- Threshold mismatch of the PFD, TDC and divider, and a metastability analysis of the gate's synchroniser.
