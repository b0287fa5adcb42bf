Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and worked from the specification and the plan alone. They worked concrete cases by arithmetic and small discrete-time loop models, and simulated no circuit. A second reading of the plan and the specification added the cases 9 and 10, again without simulation. The first transistor loop was then reviewed by reading every netlist, bench and the logic, with a few short runs, which gave the findings 11 to 21.

Each finding below is kept with its failing case, its severity, the fix taken and the test or run that covers it. A part still open is named in the last column, and its item stands in ``signoff/pending``. The runs named are ``signoff sim`` runs of 2026-12-20 unless another command is given.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The bandwidth target was set on the proportional crossover, while the row is the closed-loop −3 dB bandwidth. A 7.5 MHz crossover with the zero at a quarter of it and 1.5 cycles of latency gives 13.4 MHz at typical and 22 MHz at the fast corner.
     - blocks ``bandwidth``
     - Crossover near 5 MHz with the zero at f_c/6, chosen on the z-domain model with the real latency, for 7.5 MHz closed-loop. The loop-gain calibration scales Kp and Ki to the measured whole-loop gain.
     - The ``model`` bench at every corner and both ratios: bandwidth 6.6 to 8.4 MHz and peaking 0.97 to 1.12 dB with the calibrated gains. ``tests/test_zdomain.py`` checks the z-domain model against a second-order loop with a known −3 dB point. With the wire loads doubled (``make wires``, ``doc/margins.rst``) the bandwidth is 7.40 / 7.80, 8.58 / 7.07 and 6.99 / 7.03 MHz and the peaking at most 1.08 dB at tt, ss and ff, N = 8 / 12.
   * - 2
     - A fine span of 1.05 band steps gives 4.8 % overlap. At N = 12 with band b at 2.940 GHz and b+1 at 3.030 GHz (fine 32), a five-step search keeps b, the preset clamps at code 63 and the loop relocks forever.
     - blocks ``bands_overlap``, ``cold_lock``
     - Fine span at least 1.3 band steps at every corner. The band count reads q0 and q1, a sixth count picks the nearer band, calibration steps one band when the preset lies outside codes 6 to 57, and no band holding the target is a reported failure.
     - The ``bands`` bench: least overlap 31.9 to 32.1 % at every corner with the loop's load and bias. ``tb/band_tb.sv`` (the nearer band against 300 tables), ``tb/kcal_tb.sv`` (a word near code 60 and near code 3 steps one band, no band above 31 or below 0), and the logic bench's band_edge and out_of_range cases. The ``model`` bench's cold start locks at every corner and ratio.
   * - 3
     - Stopping the DCO left the output gate open, so a truncated high phase reached clk_out, and the AC-coupled restorer input drifted to mid-rail.
     - blocks ``gate_pulse`` on reset and power-up
     - clkbuf clamps its input low while en is low, clkgate is cleared while en is low, and the sequencer drops oe two reference cycles before en.
     - The ``gate`` bench drives clkgate from the ring through clkbuf with 16 enable and 16 disable phases, a reset, a restart and power-up: shortest pulse 163.7, 163.3 and 165.3 ps at tt, ss and ff. ``tb/line_hold_tb.sv`` and ``tb/sequence_tb.sv`` check that oe falls at once, en two edges later, and that the lines keep their code in between. The logic bench's start_and_reset_order case checks the order against the bias and gate models. At the slow process and −40 °C the bench's shortest pulse is 142.4 ps: ck's own low phases while the ring and clkbuf settle within 6.6 ns of en, where the bench raises oe 4.2 ns after en and the logic no sooner than 32 reference cycles after tracking starts. It stands in ``signoff/pending`` (crossing_gate_slow_cold).
   * - 4
     - Nothing tracked drift after lock. A 5 mV supply drift or a die warming after a cold start rails the fine code, and the output is gated for a whole relock.
     - degrades availability
     - While locked, an integrator within 6 codes of a rail steps one band and is shifted by the measured band step. Loss only when no band is left.
     - ``tb/lock_tb.sv``, ``tb/sequence_tb.sv`` and the logic bench's drift_up_step30 and drift_down_step50 cases (lock held across a coarse boundary, integral moved by the measured step). ``bench/supply`` runs the behavioural loop with the measured pushing through a 5 mV a µs ramp across 0.665 to 0.735 V: lock holds at tt and ss through 5 and 10 band steps, each of which moves the integral by exactly the step in use, and at ff it is lost at the second band step, whose counted step is 36.0 codes against about 42 needed. Open in ``signoff/pending`` (drift_ramp).
   * - 5
     - The transistor loop's 40 cycles barely settle. A half-code error in the preset leaves 31.6 ps over the last ten cycles.
     - blocks ``lock_typical``, ``lock_every_corner``
     - The loop bench presets the whole fine word, fraction included, to within a quarter code from short DCO runs, and starts 100 to 120 ps off.
     - The ``loop`` bench starts from the calibrated fine word with its fraction and prints ``start_error_ps``, ``settled_error_ps`` and ``drift_ps`` at every corner (table of ``doc/design.rst``, Closed loop).
   * - 6
     - The DCO line of the jitter budget needs a ring figure of merit near −156 dB at 1 mW and 125 °C. An ordinary ring gives 3.2 to 4.5 ps after the lower loop gain of fix 1.
     - erodes ``jitter``, loses ``jitter_stretch``
     - The ring burns at least 2 mW at 3 GHz.
     - The ring draws 2.07 mW at 3.0 GHz (``bench/dco``, tt). The ``model`` bench's noise budget at the slow corner: 1.20 ps, of which the DCO after the loop is 0.61 ps.
   * - 7
     - CI time did not close. 1,200 BSIM-CMG devices over 160 ns likely exceed 30 minutes a corner, and the duty bench was left out of the cost table.
     - misses the 30-minute CI aim
     - Every bench is in the cost table, the loop deck is timed first, and the two-run form replaces the every-corner transistor loop when it exceeds 30 minutes.
     - The README's cost table gives the CPU minutes of every bench with the machine's load and the wall time of ``.ci/run``. The loop bench stays over the 25 CPU minutes a corner aimed at (``signoff/pending``, ``loop_cpu``).
   * - 8
     - The counter resolution was ±4.1 %, not ±3 %.
     - minor
     - Superseded by the loop-gain measurement of fix 1 and the wider fine span of fix 2.
     - The logic bench checks COUNT_STEP within 3 counts of the table at every lock, and ``tb/fmeter_tb.sv`` that the count equals the gated edges.
   * - 9
     - The agreement row takes the rms over 30 reference cycles. With the transistors at twice the model's loop gain (5 MHz crossover, zero at f_c/6, a code that acts two samples later), the errors after a unit step differ by 38 % of the step at worst, yet most of the 30 cycles come after both have settled, so the rms difference is 18 % and the 20 % row passes.
     - lets a wrong model pass ``model_agreement``
     - The rms is taken over the first 12 reference cycles after the step, where the response moves.
     - The ``loop`` bench's ``step_error_pct`` takes the rms over the first 12 cycles after the step (1.5, 1.5 and 4.2 % at tt, ss and ff). ``tests/test_loop_measure.py`` drives the bench's measurement with the planned loop's linear step response and a copy at twice and at half its loop gain, and both fail the 20 % row, while the same pair over 30 cycles gives 18.1 % (``python3 model/zdomain.py``).
   * - 10
     - A band change in lock subtracts a band step in fine codes that was never measured. With the nominal 48 codes against a real 38, the DCO is 10 codes off, a saturated TDC corrects 5.6 codes and the integrator 0.12 codes a cycle, so the TDC stays saturated for over 30 cycles and loss is declared after 8.
     - loses lock on ordinary drift
     - Calibration counts both neighbouring bands at fine code 32 and stores each band step in fine codes, refreshed after a band change.
     - ``tb/kcal_tb.sv`` (both steps from counts, the onward step after a move), ``tb/lock_tb.sv`` (shift by the measured step, refreshed after the change) and the logic bench's drift cases on a table with a 30-code step between bands 15 and 16 and 43 codes elsewhere, which check that the integral moves by the step read from BAND_STEP within 1.5 codes. A copy of ``rtl/lock.sv`` with the shift fixed at 43 codes fails both drift cases (integral moved 43.7 codes against 31.8).
   * - 11
     - The slow corner's lock figure was read mid-acquisition. Its loop gain before calibration is 0.40 of nominal, and 7.1 ps was the error crossing zero at cycle 34.
     - ``lock_every_corner`` met on a loop that had not settled
     - The transistor loop starts with the gain scale that calibration chose, and the row ``lock_settled`` bounds the slope over the last ten cycles at 1 ps a cycle.
     - The ``loop`` bench at every corner: ``drift_ps`` 0.03, 0.35 and 0.14 ps a cycle with gain scales 243, 684 and 117 (tt, ss, ff).
   * - 12
     - The clkbuf and clkgate benches drove the restorer with a −0.2 to 0.9 V sine, where the ring's tap swings −0.11 to 0.40 V. At the real swing the duty spread under mismatch reached about 1 % sigma.
     - ``duty`` at risk, ``gate_pulse`` evidence void
     - A restorer with an input low-pass, a 32-unit first stage and an averaging loop from ck, which holds 50 ±3 % without a trim. Both benches are driven by the ring.
     - The ``duty`` bench: ring, network, bias, clkbuf and clkgate on transistors with 30 fixed seeds of threshold mismatch at N = 8 and 12 at every corner, all 180 values within 48.59 and 52.11 %. The ``gate`` bench runs clkgate from the ring through clkbuf.
   * - 13
     - The DCO moves about 3.3 MHz per mV of vdd, and no bench measured it.
     - unstated weakness for SoC clocking
     - Measure and report the pushing at every corner.
     - The ``bands`` bench prints ``pushing_mhz_per_mv`` at 3.0 GHz: 3.76, 3.73 and 3.72 at tt, ss and ff. The README reports it. ``bench/supply`` puts that pushing into the behavioural loop: a 10 mV step with a 1 ns edge loses lock at every corner (361 to 432 ps, relock in 6.7 to 7.6 µs), and the largest step that holds is 2.5 to 3.75 mV at tt, 5 to 7.5 mV at ss and at least 2.5 mV at ff. It stands as a limitation in ``signoff/pending`` (supply_step).
   * - 14
     - One en started the bias, the ring and clkbuf together, and vbn takes 30 to 52 ns to settle, so ck was undefined at start-up.
     - start-up hazard
     - ben first, and en for the DCO and clkbuf 16 reference cycles later, after vbn has settled.
     - ``tb/sequence_tb.sv`` and the logic bench's bias model (en within 52 ns of ben is a failure). The ``gate`` bench's power-up runs the bias, ring, clkbuf and gate on transistors from every enable low with the sequencer's timing (vbn settled 36.7 to 39.2 ns after ben, en 24.8 to 27.3 ns after that). The ``model`` bench's cold start runs from every enable low on the behavioural loop.
   * - 15
     - After a divider stop the PFD's dynamic node leaked (a 0.18 V dn at the fast process and 125 °C within 40 ns, then a reset with no fb edge), and the divider had no reset.
     - undefined first comparison on every relock
     - Weak keepers on the PFD's dynamic nodes, and a port en on the divider that presets its flops while it is low.
     - ``python3 bench/restart/restart.py`` (paltick on transistors, en low for 1 µs): every comparison right at tt and at ff and 125 °C, dn at most 1.2 mV through the stop, the first fb edge on the 5th ck edge after en. ``bench/div``'s restart case at every corner and every N.
   * - 16
     - With doubled wire loads the TDC's first step was at 1.6 LSB, over its own 1.5 LSB, and the z-domain model's quantiser had an ideal first step.
     - model fidelity, wire margin
     - The start delay's fourth inverter shortened, and the window chain made to track the samplers' setup over corners and wire load (an rvt first inverter, q5's PMOS rvt with three fins, a ten-fin closing NMOS). The model takes the measured step positions of each sign at each corner.
     - With the six-fin window the doubled-load sweep found 1.63 LSB on the fb-early side at ss (``model`` bench). With the ten-fin window the model bench's detector run gives 0.72 to 1.31 LSB on both sides at tt, ss and ff with nominal and doubled wire loads, and ``bench/tdc`` 0.97 and 1.07 LSB at ss and ff and 1.14 and 1.12 LSB at tt and ss with doubled loads. ``doc/margins.rst`` gives the model bench's figure at each corner and load. Recorded in ``doc/failures.rst``.
   * - 17
     - The lead-flag offset was closed on runs kept outside the repository, and the README's hold figure was printed by no command.
     - evidence not reproducible
     - Commit the deck, and print the hold figure from a command.
     - ``python3 bench/tdc/leadflip.py CORNER``: lead flips at −0.36, −1.47 and +0.69 ps at tt, ss and ff with the loop's reference buffer and the divider's fb. ``python3 model/zdomain.py --hold`` prints the z-domain hold (−13.0 ps at typical) that the README quotes.
   * - 18
     - At N = 8 the fine step near 2.0 GHz is about 1.7 times the one near 3.0 GHz, so the uncalibrated loop gain reaches 4.4 times nominal at the fast corner, outside kcal's window.
     - ``bandwidth``, ``peaking`` at N = 8, false calibration failure
     - A first gain scale from the count step and N, and a window of 0.25 to 5.45 times nominal.
     - ``tb/kcal_tb.sv`` (0.4 to 5.2 times nominal measured within 6 %) and the ``model`` bench at N = 8 on every corner (bandwidth 7.73, 8.21 and 6.64 at tt, ss and ff MHz).
   * - 19
     - The integral clamped at 64 − 2⁻¹⁸ while the modulator sends 63.0 and up to code 63, and the co-simulation smoke test used band 21, a palindrome.
     - minor
     - Clamp at 63, and a smoke test at a band that is not a palindrome.
     - ``tb/dlf_dsm_tb.sv`` (the integral clamps at 63 without wind-up), and ``tb/logic_smoke.cir``, which lands at band 12 (01100).
   * - 20
     - Tones in lock: the centre bin's limit cycle near f_ref/6 and the modulator's idle tone, which the vreg time constant does not filter.
     - ``spur_stretch`` and the jitter budget
     - Count both apart in the budget, and print the largest tone beside the reference spur.
     - The ``loop`` bench's ``spur_dbc`` and ``tone_dbc`` (table of ``doc/design.rst``), and ``model/noise.py``, which reports the limit cycle (−39.1 dBc at 39.0 MHz with the slow corner's calibrated gains) apart from ``jitter_ps``.
   * - 21
     - The DCO bench loads the tap with 3 fF and biases vbn from an ideal 0.45 V, which puts 3.0 GHz at the slow corner at fine word 30.4 where the loop finds about 25.
     - model fitted to the wrong oscillator
     - The ``bands`` and ``model`` benches load and bias the DCO as the loop does.
     - At the slow corner the ``bands`` bench finds band 20, fine word 26.20 for 3.0 GHz and the model bench's cold start locks at band 20, word 26.76. At typical they give 49.15 and 49.25.
