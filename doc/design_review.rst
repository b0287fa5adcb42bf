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

Review of the calibrated loop
-----------------------------

The calibrated loop was reviewed after every row had been met at the three corners, by reading every netlist, the logic, the flow, the model, the noise budget and the benches, with short runs: the ring's start-up at the fast corner, ten mismatch seeds of the PFD and TDC, the enable pin's charge, clkbuf with resistor noise, multi-step drift cases in the logic bench on the measured corner tables, a hierarchical synthesis with power at the typical library, mutations of the noise budget, and short runs of the loop deck under different solver settings. Finding 33 came from the review of the supply-rejection plan and is kept here because it bears on finding 22. The runs named in this section are of 2026-12-21 and 22.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - kcal took each band step as a count difference over the home band's slope, while a fine code is worth a different frequency in each band. The step needed at the rail is 41.9 to 42.1 codes, and the steps used were 38 to 47 codes. At ff, N = 12, a drift of 6 codes a µs lost lock at its first band step, and the supply bench's 5 mV/µs ramp lost lock at ff at its second.
     - loses lock under drift
     - The band step is the network's ratio, 42 fine codes, at every medium boundary, and kcal's neighbour counts and step registers are gone. Under 30 seeds of 20 mV threshold mismatch of the network the step at a coarse boundary moves by up to 4.2 codes (ss), so kcal measures the coarse boundary nearest the home band (four counts of 128 cycles at fine 16 and 48, the difference over the mean slope, read back in COARSE_STEP) and never refreshes it. A band step in lock shifts the integral by the step while the filter keeps tracking.
     - ``bands`` bench (wtrn operating point, 30 seeds at every corner): medium steps within 0.45 code, coarse steps 37.8 to 45.6 codes. ``logic`` bench: 13 drift cases at tt, ss and ff, N = 8 and 12, 1.5 to 6 codes a µs, each through three band steps each way with no saturated sample, except ff, N = 8 at 6 codes a µs, a tracking limit of the integral path kept as a listed miss (``signoff/pending``, drift_ff_n8_6codes). The measured step is within 1.8 codes of the tables' 42.05 because of the counter's resolution. ``bench/supply`` ramp at 5 mV/µs holds at tt, ss and ff (49.0, 33.1 and 61.0 ps, no saturated sample). ``tb/kcal_tb.sv``, ``tb/lock_tb.sv``.
   * - 23
     - The TDC's first step, on which the loop gain rests, had never been run under mismatch. Ten seeds at tt put the first step between 0.55 and 1.40 LSB.
     - ``bandwidth`` unproven under mismatch
     - A fixed-seed mismatch run of pfd and tdc in every model bench run (30 seeds side by side in one transient), whose extreme seeds each get their own cold start and calibration. The start and window chains were rebuilt from four-device stages, which took the first step's sigma from 0.33 to 0.20 LSB at tt.
     - ``bench/model/mismatch.py`` and the ``model`` bench's bw_mismatch_min_mhz, bw_mismatch_max_mhz and peaking_mismatch_db. In the CI run of 4a5b02e the worst seed gives 3.94 MHz at ss, N = 12, against 5 MHz, and at ff, N = 8 its cold start fails the loop-gain calibration and does not lock, after two attempts (``doc/attempts/bandwidth-1.rst``, ``bandwidth-2.rst``). tt holds at 5.33 and 6.15 MHz, ss at N = 8 at 5.84 MHz and ff at N = 12 at 6.16 MHz. Open in ``signoff/pending`` (tdc_mismatch_bandwidth).
   * - 24
     - The ring started from its symmetric equilibrium. At ff, −40 °C, tap and n1 to n4 sat within 10 mV of each other for 1.1 ns after en while clkbuf, its input flat, oscillated by itself at 9.4 to 9.8 GHz, and the first fb counted three of those edges.
     - undefined start
     - btro holds b1 and n1 low and ties the boosted nodes of stages 2 to 5 to their rails until 1 to 1.5 ns after en, so the ring starts as an open chain with one edge. clkbuf holds ck low and x at its trip point until a tap detector sees the tap's first rise.
     - ``bench/startup`` at ff −40 °C and ss 125 °C: no ck edge before the ring's first (17.8 and 20.0 mV peak on ck), the first fb on the divider's fifth ring edge and every twelfth after. The ``gate`` bench checks that clk_out stays low from every en rise to the next oe rise (start_edges, start_peak_pct) and raises oe 39 reference cycles after en, as the logic can at the soonest. Its shortest pulse at the slow process and −40 °C is 159.38 ps.
   * - 25
     - The en pin carried 276 fF (the 4,680-fin enable device of btro), the flow's constraints set 2 fF, and every bench drove en through 100 Ω.
     - integration hazard
     - The enable device is removed, since the network's head switch already cuts vreg while en is low, and the footer is resized to 2,940 fins to keep the ring's frequency (within 0.15 %). Only a one-fin inverter pair loads en. ``flow/constraint.sdc`` sets every output's load from the pin bench. The gate and loop benches drive every logic line from ``logic_driver``, the output stage of the flow's port buffer, on a supply of its own.
     - ``bench/pins``: en draws 1.52 to 2.29 fC an edge (2.3 to 3.1 fF) at the three corners, every other pin 0.1 to 0.96 fF. ``gate`` and ``loop`` benches with the drivers.
   * - 26
     - The network makes vreg a divider of vdd (3.7 MHz a mV). A 10 mV step with a 1 ns edge loses lock at every corner.
     - blocks use as an SoC clock
     - A regulated mode, not built yet.
     - Open in ``signoff/pending`` (supply_step).
   * - 27
     - The logic's power was a vectorless figure with every TDC line toggling, and the filter applied the sign before its multipliers, so every lead flip toggled both products and the 24-bit sum.
     - power misreported
     - The filter multiplies the magnitude t + ½ by the registered gains and adds or subtracts each product by lead, takes the integral's step in the cycle after the sample, and forms the word from the registered integral and the proportional term (Kp 1586 for the same loop). The flow bench simulates a cold start and 1,000 locked cycles of the logic under Icarus at tt, N = 12, writes the flops and ports into the routed netlist's pin names, and reads each window's VCD in OpenSTA's power analysis at the TT library with the routed parasitics. Leakage is given at the TT library and at the SS library, characterised at 100 °C, the hottest of the platform.
     - ``flow`` bench of the CI run of 2637649: 0.471 mW in lock and 0.888 mW over the cold start from the VCDs (754 pins annotated, 615 flops found, 5 not), against 4.96 mW vectorless; leakage 18.1 µW at TT and 119.5 µW at SS. Logic bench 0 failures; model bench bandwidth within 0.05 MHz of the former filter at tt and ss with the same calibration (``signoff sim`` 2026-12-22, 04:58 to 06:00); loop at tt settled 9.29 ps against 9.30 ps.
   * - 28
     - The logic was 10,485 cells, kcal 4,211 of them with 317 of 802 flops, and two flows ran in the faults check.
     - CI time; a planted fault held back from CI
     - kcal steps one 15-bit adder and subtracter and one comparator over its counts, forms the products by the ratio and the nominal gain by shift and add, and keeps a serial divider that shifts its remainder. The flow offers regular-, low- and super-low-Vt cells, and the flow bench stops once the setup slack after clock-tree synthesis is negative, printing it as its figure with the stage. ``make size`` prints cells and flops by module.
     - ``make size``: 5,701 generic cells and 620 flops, kcal with its divider 1,573 and 197 (3,011 and 288 before); kcal gives the same words, scales and steps as the parallel form for the same counts and codes (differential testbench, 1,552 calibrations and 1,524 gain runs, not committed). ``flow`` bench of the CI run of 2637649: 6,922 cells (5,037 RVT, 487 LVT, 1,398 SLVT) in 916 µm², setup 0.1672 ns, hold 0.0200 ns, 10.6 minutes wall and 17.3 CPU minutes on two threads. The flow fault stops at the tree with −0.0438 ns in 3.4 minutes (flow bench on a patched copy, 2026-12-22 06:07); in the faults check of the same CI run it failed setup_slack with −0.0438 ns, and all four faults took 821 s.
   * - 29
     - The loop bench took its block runs and cold start from the model bench's store, keyed by a hash of the inputs.
     - breaks the benches' independence
     - The store and the reuse path are removed. The loop bench measures its own blocks and runs its own cold start, logs every ngspice run, and tracks 56 cycles, 11 past the rise of the logic's ``locked`` at cycle 44 at tt.
     - ``signoff sim signoff/paltick.toml loop --corner tt_0p70v_25c`` (23:31 to 23:50): its log lists its own four oscillator runs, tdc, divider, cold start, placement and tracking, 19.2 CPU minutes in all. In the CI run of 2637649 it took 16.4, 16.4 and 19.8 CPU minutes at tt, ss and ff, and locked rose at cycles 44, 41 and 45.
   * - 30
     - Nothing tested how the noise budget was assembled, and every comparison in seconds passed by ``pytest.approx``'s default absolute tolerance.
     - a wrong jitter figure would pass
     - Known-answer tests on synthetic sources with absolute tolerance 0, and the budget's assembly checked term by term.
     - ``tests/test_noise.py``: each of the review's mutations (DCO noise through the low-pass, the modulator through the low-pass, detector or output sigma doubled, ring flicker dropped, jitter taken from the DCO term, bandwidth at gain 256, TDC quantisation doubled) fails a named test, on a mutated copy.
   * - 31
     - The jitter was described as simulated while the divider, PFD, TDC, clkbuf and clkgate terms came from a gate formula, and clkbuf's two resistors alone move each edge by 0.27 to 0.36 ps rms.
     - jitter figure's meaning
     - clkbuf's noise is simulated by smooth charge kicks at held bias points with ``.noise`` densities, a net tied to another by a closed switch being kicked through that net, and the budget names each term as simulated, computed or assumed, and gives the random part, the limit cycle and the modulator tone apart, and their total. The first kicks, piecewise-linear and on every net, put clkbuf's term at 1.56 and 5.54 ps at tt and ff, two artefacts (``doc/failures.rst``).
     - The ``model`` bench's budget at every corner (table in ``doc/design.rst``), CI run of 2637649: random 1.27, 1.21 and 1.30 ps and total 1.62, 1.72 and 2.46 ps at ss, tt and ff, clkbuf 0.19, 0.13 and 0.09 ps. White current injected across single clkbuf devices at ff agrees with the kicks within 5 % (``python3 model/clkbuf_noise.py ff_0p735v_m40c --check ELEMENT``, 2026-12-22).
   * - 32
     - The loop deck costs 4.2 ms a Newton iteration on a quiet machine and 11 ms on a busy one, and ngspice keeps every vector.
     - CI near its limit
     - Costs are given in Newton iterations with the ms an iteration of the run (README, Run cost). Every tracking, oscillator, TDC, divider, gate, bands and duty deck saves only what its bench reads. The model bench's mismatch run simulates only the TDC's front (104 of 284 devices) for 31 seeds, its noise runs hold the ring's eight points in one run and kick clkbuf alone, and the gate bench runs at a 4 ps cap. ``option xtrtol=7`` and a 4 ps cap on the loop deck were measured over whole runs at every corner and not adopted: each moved a figure at ff by more than a tenth of its margin, and the cap stopped the ff placement run. The flow stops at negative setup slack after the tree, and all four faults run in every CI run.
     - CI run of 2637649: 42.8 minutes wall and 204.5 CPU minutes with all four faults (rows 1731 s, faults 821 s) at 2.80 to 2.85 ms an iteration, against 64 minutes with two faults in the CI run of ac90679 at 3.5 ms. The tracking deck's peak size is 513 MB against 2.2 GB with the same iterations. The model bench is 3.7 to 5.7 CPU minutes a ratio and corner against 11.4 to 14.5 plus 11 to 13 for noise, and the gate bench 4.4 to 5.1 against about 10. Scaled to 4.2 ms the run would take about 64 minutes, over the 40 planned; open in ``signoff/pending`` (ci_wall, loop_cpu, model_cpu).
   * - 33
     - If adjacent band steps differ, a step taken equal to its neighbour's is off by the difference.
     - loses lock under drift if the steps are unequal
     - The bands bench prints the largest difference between adjacent band steps.
     - ``bands`` bench: band_step_difference_codes 0.072, 0.134 and 0.102 at tt, ss and ff on the nominal network. Under mismatch one seed's coarse boundary differs from its neighbours by up to 4.40 codes (ss), which the coarse step measurement of finding 22 covers.
   * - –
     - A reset drops oe, en and ben together and cut a clk_out pulse to 10.9 ps.
     - misses ``gate_pulse``
     - ``coast`` holds the enables 5 to 11 ns; reset parks the lines at band 0.
     - ``gate`` bench, reset at four phases
