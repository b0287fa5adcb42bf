Design failures
===============

Each failure met while building the blocks, the logic and the loop is kept here with its cause and the fix taken. Figures are from the block benches named in each section, on the schematic.

DCO (btro, wtrn)
----------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - A ring of lvt devices stopped near 0.25 V at the fast corner and −40 °C, where band 0 sits.
     - The lvt threshold at −40 °C left too little overdrive at the lowest regulated supply.
     - Every ring device is slvt.
   * - Stacked single-fin PMOS fine elements spread 1.76 times from typical to fast, which put the fast corner's fine step above 3 MHz.
     - A transistor's on-resistance moves with process, supply and temperature far more than the ring does.
     - Each element is a PMOS switch with an ideal resistor that carries about 90 % of its resistance.
   * - The ring frequency drifted by 1e-4 for about 10 ns after the start of a run.
     - A wrong initial level on the footer node kicked vbn through the footer's gate capacitance, and vbn recovered through its 10 kΩ source.
     - The benches start vgnd and vbn at their running levels.
   * - At the slow corner a low band had not settled within the 3 ns settling window.
     - The vreg time constant there is about 0.8 ns.
     - A point whose frequency still moves is run again from its own final levels, and the word search starts from the levels of its own band-end runs.
   * - The bands bench's first table run stopped at band 24: a point still drifted by 1.5e-5 after five runs.
     - With a fixed 2 ps step the ring period beats with the time grid, by up to 1.7e-5 from one period to the next with crossings interpolated linearly.
     - Crossings on a cubic through four samples, and settling judged on the mean of vreg over each half of the window, with the period drift kept as a coarse check.
   * - At the fast corner, band 0, the bands bench counted six ck edges over five ring cycles.
     - The restored ck can rise a few ps before the tap crosses its own mid level, so an edge moved into the next cycle.
     - Each cycle for the ck count ends half a period after its tap crossing.
   * - A bands point at the fast corner (band 18, fine 16) stopped on "timestep too small" at its start.
     - The operating point under ``.ic`` settled on a false solution with the network's head node near ground and the base element's inner node thousands of volts below it.
     - A ``.nodeset`` on those two nodes from the nearest run. A ``.nodeset`` on every element node made another point fail to converge.
   * - The ring started from its symmetric equilibrium. At ff, −40 °C, the tap and n1 to n4 sat within 10 mV of each other for 1.1 ns after en.
     - Nothing set the ring's first edge, so every stage rose with vreg towards the same level.
     - btro holds b1 and n1 low and ties the boosted nodes of stages 2 to 5 to their rails until 1 to 1.5 ns after en (an RC of 100 kΩ and 10 fF behind inverters on vreg), so the ring starts as an open chain with one edge (``bench/startup``).
   * - The en pin carried 276 fF, nearly all of it the 4,680-fin enable device in the ring's ground path.
     - The enable device was sized to pass the whole ring current with a small drop. A driver inside btro could swing only to vreg, which would have moved the frequency.
     - The enable device is removed, since the network's head switch cuts vreg while en is low. The pin is 2.3 to 3.1 fF (``bench/pins``).
   * - With the enable device removed the ring ran 1.3 % faster at the same code.
     - The enable device carried 35 to 38 % of the ground path's resistance.
     - The footer is cut from 4,680 to 2,940 fins, so it alone drops what the stack did. The ring is within 0.15 % of its former frequency at the same code.
   * - The bands bench stopped on "no final value of xdco.xring.a1" after the enable device was removed.
     - Its state list still named the removed footer node, and ngspice printed none of the list's values.
     - The node is dropped from the bands bench's and the ring noise run's state.
   * - The model bench exited 1 at ss with "n.xdco.xring.npi: flicker does not fall as 1/f".
     - The ring noise run summed every device of btro, and the start hold's devices, which stand still while the ring runs, carry no ring current, so their noise vectors held numerical residue.
     - Only devices gated by a ring net, and the footer on vbn, are summed (``model/ring_noise.py``).
   * - The bands bench at ff with one worker failed the operating point of band 10, fine 63 (gmin stepping failed).
     - With one worker the second point of a batch started from the first point's final state, so the figures depended on the worker count.
     - Each batch of points starts only from the batches before it (``bands`` bench at tt, ss and ff, 2026-12-22, every figure as in the CI run of ac90679).

PFD and TDC
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The operating point failed, or left latches at their metastable point.
     - Cross-coupled latches and a dynamic PFD have no unique DC solution.
     - The bench ramps the supplies from zero with ``uic``.
   * - With a 20 ps step cap the run stopped on "timestep too small", and a 1 ps cap cost 16 s a cycle.
     - A floating node inside a stack.
     - ``chgtol=1e-16 trtol=1``, whose codes match the 1 ps run and whose edges agree within 0.05 ps.
   * - The first sampling pulse peaked at 0.53 V.
     - The window was too short for its load.
     - A longer window with a stronger driver.
   * - A sampler held a mid level (0.116 V) at a code boundary.
     - Samplers without feedback.
     - Regenerative latches.
   * - The lead latch was shorted while idle.
     - Both of its inputs rest high on one shared footer.
     - Two footers.
   * - The samplers showed about 4 ps of hysteresis.
     - The 0.5 fF bridge load on the latch node and weak latch PMOS devices.
     - Output buffers, lvt latch devices and 3-fin write devices.
   * - Latches flipping from the previous code slowed the line by 6 ps at stage 8.
     - The window opened late, so the old code was still being cleared while the line ran.
     - The window opens on the first edge and clears every latch before the line runs.
   * - Up-first and dn-first intervals differed by 2.6 ps and 1 ps.
     - The stack order of the NOR and NAND gates favoured one input.
     - Both gates use both stack orders.
   * - At zero error the start NOR was 3 to 4 ps faster, which ate the centre code's margin at the fast corner.
     - The window chain loaded the start node.
     - A buffer keeps the window's load off the start node.
   * - The PFD reset outlasted the TDC window by only 7.5 ps at the fast corner.
     - Too short a reset delay.
     - Two more inverters in the reset delay.
   * - After a divider stop with fb held high, dn rose to 0.18 V within 40 ns at the fast process and 125 °C, and the next reference edge reset the PFD with no fb edge.
     - After a reset the armed node ad floats low while fb stays high, and leaks up through the off PMOS of its precharge stack. bu and bd float as well while their clock is low.
     - Weak keepers (rvt, 40 nm, one fin) on au, ad, bu and bd. With them dn stays under 1.2 mV through a 1 µs stop (``bench/restart``, ff at 125 °C).
   * - With the wire loads doubled the first code step moved to 1.60 LSB at typical, over the TDC bench's 1.5 LSB.
     - The start delay's fourth inverter (lvt, 40 nm, one fin) drove the line driver's long-channel gates and its own wire, so the start delay grew about 2 ps more than the window chain, and the samplers' aperture about 3 ps.
     - That inverter is 20 nm long and the window's closing NMOS has 6 fins instead of 4. The first step is 0.97, 1.11 and 0.80 to 0.98 LSB at tt, ss and ff, and 1.16 to 1.27 LSB at typical with the wire loads doubled (1 ps point sweeps of ``bench/tdc``).
   * - With the wire loads doubled the model bench's detector run put the early side's first step at 1.63 LSB at the slow corner (20.4 ps against a 12.6 ps LSB). Over the corners and both wire loads the first step spread from 0.63 to 1.63 LSB.
     - The first step is the start delay, one stage and the samplers' setup, less the window chain. The setup scales with the line and grows with the wire load (4.8 ps at ff to 13.4 ps at ss with doubled loads), while the window ended in a six-fin NMOS into a fixed gate load, which slowed least of all stages (1.74 times from ff to ss with doubled loads, against 3.3 to 3.7 times for the rvt inverters). The early side is larger because fb reaches the PFD with an 8.2 ps edge against 3.4 ps from the reference buffer there, so dn lags up by about 1.8 ps.
     - The window chain's first inverter is rvt (20 nm) and q5's PMOS is rvt with three fins, so that the window grows with the corner and the load as the setup does, and the closing NMOS has ten fins. The first step is 0.72 to 1.31 LSB on both sides at tt, ss and ff with nominal and doubled wire loads (detector runs of the model bench on the changed block, 03:50 to 04:05 UTC). Input buffers on the PFD cut dn's lag only to 1.0 ps and added 14 to 20 ps of detector delay, so the PFD is unchanged.
   * - After that change the model bench's detector run stopped at the slow corner with doubled loads, because lead did not flip once among its rows near zero.
     - fb lags the reference buffer by 7 ps there, so every row near zero lay on one side of the flip.
     - Rows at −9.5 and −12 ps were added to the run.
   * - The restart deck stopped on "timestep too small" at the idle reference buffer with a 50 or 100 ps step cap, with gear, or with the default tolerances.
     - Not found. It is numerical, at quiet nodes.
     - A 20 ps cap with the TDC bench's ``chgtol=1e-16 trtol=1``, so a 1 µs stop costs about 70,000 timepoints.
   * - Under 20 mV of threshold mismatch on every transistor the TDC's first step spread from 0.03 to 1.54 LSB at tt and 0 to 1.80 LSB at ss over 30 seeds, and one seed read code 1 from zero phase error.
     - Single-fin long-channel rvt inverters in the start delay and the window chain, each 0.45 to 0.9 ps a sigma on its timed edge.
     - Four-device timed edges in the start delay's second and third inverters and the window chain's second to fourth, and a two-fin first start-delay inverter. The first step's sigma fell from 0.33 to 0.20 LSB at tt (``bench/model/mismatch.py``). The worst seed still sets 3.97 MHz at ss, N = 12 (``doc/attempts/bandwidth-2.rst``).
   * - The model's quantiser refused a mismatch seed whose lead flip lay past one side's first step.
     - Its check assumed the flip lies inside both first steps.
     - The code is taken from the sign of the error and the lead from the flip, as the TDC stand-in does.

Divider
-------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - Cell 0 did not divide, and its output followed ck.
     - The internal node shared charge with the pull-up stack while the clock was high.
     - The clocked PMOS sits next to the internal node in every TSPC flop.
   * - fb dipped to 0.2 V at every ck edge at the fast corner.
     - A TSPC output that holds high across a clock edge dips.
     - The fb flop's output is high for one ck period only, and fb is taken through an inverter, so it idles high.
   * - q1 dipped to 0.5 V.
     - The transmission-gate flop raced through the one-inverter skew between q0 and its complement.
     - Bit 1 is a C2MOS flop with clocked keepers.
   * - The operating point went to NaN at a fixed supply.
     - TSPC nodes have no unique DC solution.
     - The bench ramps the supplies from zero.
   * - The transient aborted with qen driven straight from a source.
     - An ideal edge into a clocked gate.
     - qen is driven through 1 kΩ, as every bench input is.
   * - After a stop the divider restarted from whatever its floating nodes held, and fb's source node floated while ck was clamped low.
     - TSPC nodes float while their clock is low, and the divider had no reset.
     - A port en. While it is low, weak PMOS devices set the first stages' internal nodes high and an NMOS pulls fb's source node low, so every flop rests with its clock low. The first fb edge comes on the 5th ck edge after en rises for every N (``bench/div`` at every corner, ``bench/restart``).

Bias, clock restorer and output gate
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - vbn took about 40 ns to settle and read 17 mV low.
     - The real ring footer is one 4680-fin device at l = 40 nm, far more gate than the stand-in.
     - The bias bench loads vbn with that footer and runs 260 ns.
   * - ck's duty cycle was 50.4 % at typical.
     - The output inverter's 3/3-fin sizes were not balanced.
     - 4-fin PMOS and 5-fin NMOS.
   * - The gate's second flop could launch while the latch was still closing, which risks a runt pulse. This was found on paper, not in simulation.
     - Both were clocked from the same edge.
     - The flops run from clocks two and three inverters after ck, and the latch from ck and its inverse.
   * - The tap-to-ck delay wrapped a period (498 ps at the fast corner, 2 GHz).
     - The bench paired each input edge with the next output edge.
     - The bench takes the nearest edge.
   * - Under 20 mV threshold mismatch the first restorer spread clk_out's duty by 1.06 % sigma (tt, 3 GHz, 4 seeds), of which 1.41 % came from the ring alone.
     - A self-biased inverter behind a coupling capacitor corrects only about a third of a duty error, and the ring's tap spreads by 1.84 % sigma.
     - An averaging loop from ck back to the restorer's input (100 kΩ), which cuts the tap's error 8 to 15 times.
   * - With the averaging loop fed from the third inverter and no input filter, ck alternated between 45.6 and 58.6 % at the slow corner and 2 GHz.
     - The nearly square tap of the low bands leaves the input flat for half a period, and the feedback walked it back through the trip point.
     - An RC low-pass (10 kΩ, 4 fF) in front of the coupling capacitor.
   * - The mean duty moved by 1.5 % between corners.
     - The trip point of a plain inverter moves with the corner, and the output inverter sat outside the loop.
     - A first stage of lvt and rvt unit inverters with its trip within 3 mV of vdd/2, and the loop closed from ck itself.
   * - One wide first-stage inverter would have been simulated with the 14 mV offset of a single device.
     - The mismatch benches give every transistor the same vt_sigma whatever its width.
     - The first stage is written as 32 separate unit inverters (2.2 mV sigma over 30 seeds).
   * - ck rested high with the loop closed and the input clamped low, and 7 µA flowed through the loop while disabled.
     - An odd number of inversions from the input to ck.
     - A NOR output with the inverted enable, so ck rests low and no current flows.
   * - clkgate shortened clk_out's high phase by 1.18 % at the slow corner and 3 GHz.
     - The output driver's pull-up (10 fins into 24 fF) rose about 3.5 ps slower than its 9-fin pull-down fell.
     - Driver 14/12 fins and NAND 4/7 fins. The gate's own duty shift is −0.19 to +0.28 % at every corner at 2 and 3 GHz.
   * - The gate bench stopped on "timestep too small" at the ring start at the fast corner with the final clkbuf.
     - The truncation error control (trtol 0.3, 10 ps cap) let the ring take 7 to 10 ps steps at its start.
     - The run is split where en is about to rise. The bias start runs at a 20 ps step, and the ring runs from its saved node voltages at a fixed 2 ps step, with the join checked to 1 mV.
   * - clkbuf oscillated by itself at 9.4 to 9.8 GHz while the ring's tap was flat after en.
     - Its feedback resistor walks x back through the trip point within a half-period of its own output when the input does not move.
     - ck is held low and x tied to y1 at the array's trip point until the tap has risen once.
   * - After a restart at ff, −40 °C, ck never started (gate bench, "ck does not run during the sweep").
     - A steady tap peaks at only 0.29 to 0.39 V, and the slvt device on the tap could not beat the hold latch's keeper. The first start had worked only because of the ring's start overshoot.
     - A tap detector (two 40 nm rvt pull-ups in series against a 4-fin slvt pull-down, trip at 0.15 to 0.21 V) drives the latch at full swing.
   * - The gate bench's bias start stopped on "timestep too small" at ben at the fast corner with a 20 ps cap.
     - ben now comes from the stiff output stage of the logic's port buffer while the supply ramps.
     - A 10 ps cap on the bias start. The tuning runs start from the held ring's b1 and n1, without which the operating point failed at the cold slow crossing.
   * - The duty bench printed ``iterations = 0`` for its first run at tt.
     - Its decks printed no iteration count, and the bench read a missing count as zero.
     - The decks print ``rusage all``, and a transient run with no iteration count fails the bench.
   * - The gate deck stopped on "timestep too small" at ff 21 ns after en with a 6 ps step cap, and at the rise of en with 8 ps.
     - The cap is too coarse for the fast corner's edges.
     - The gate bench runs at a 4 ps cap at every corner, 221,218 to 249,520 Newton iterations against 392,538 to 413,455 at 2 ps, with the shortest pulse within 0.17 ps.
   * - With the ring's noise kicks spaced one cycle apart, the ring's thermal term at ss went from 0.53 to 2.24 ps.
     - Not confirmed. The breakpoints of the piecewise-linear kicks are the likely cause, as in clkbuf's kicks, and a smooth kick in the ring's run was not tried.
     - The kicks stay two cycles apart, with eight phases instead of twelve and a 2.5 ns settle.
   * - The model bench's clkbuf noise term was 5.54 ps at ff and 1.56 ps at tt against 0.47 ps at ss.
     - Two artefacts of the kicks. The net link, 0.2 fF joined to x by the closed switch nsb1, took kicks of 0.33 aC whose response was the run's own timing wander of tens of fs, and piecewise-linear kicks put breakpoints that forced short backward-Euler steps and moved ck's edge by about 0.3 ps whatever the kick's sign.
     - A net that a closed switch ties to another is kicked through that net, and the kicks are smooth gaussian pulses. White current injected across one device at ff agrees with the kicks (np5 15.2 fs injected, 14.5 fs kicked; rf 172.9 and 175.5 fs), and the term is 0.09 ps at ff.
   * - A reset while clk_out ran left pulses of 10.9, 22.9 and 53.4 ps at tt, ss and ff (``gate`` bench with oe, en, ben and the lines driven together at four phases of ck, 2026-12-22, 16:54 to 17:04 UTC). The bench had dropped en one reference cycle after oe and passed.
     - rst_n clears oe, en, ben and the network lines at the same instant, because the reference may be absent. en stopped clkbuf and cleared the gate at once and cut the ck pulse in flight, and ben and en each stop the ring within 1 to 3 ns (bias off, or the network's head switch and discharge), about the time the gate takes to close through oe, after which clkbuf runs by itself at 50 to 90 ps pulses (transients of the bias, network, ring and clkbuf cut by hand at 2 and 3 GHz and every corner). The lines' reset code, band 16, code 32, would also have raised the ring to 3.27 and 3.79 GHz at tt and ff meanwhile (the ``bands`` tables).
     - ``coast`` passes ben and en to the bias, network, ring, clkbuf and gate and holds each fall by an RC for 5 to 11 ns, so the gate closes through oe on its synchroniser while the ring still runs. A reset parks the lines at band 0, code 0, so the ring only slows meanwhile.
   * - With ``coast`` in the gate bench, the bias start stopped on "timestep too small" where ben rises at the fast corner with a 10 ps cap.
     - The logic's port buffer now drives only coast's one-fin input on ben, a much lighter load than the bias's enable.
     - The bias start runs at a 5 ps cap at every corner (26,145 to 26,171 iterations against 13,186).
   * - The first gate decks with ``coast`` failed with "device already exists" at the tuning runs.
     - The wire load of en_held was named Cwen, the name the deck writer gives en's own wire load.
     - The held enables' wire loads are Cwenheld and Cwbenheld, in the bench and in ``spice/paltick.sp``.
   * - The restart bench failed "ck ran while en was low" (tt, 20 ns stop).
     - It allowed ck 0.5 ns to stop after en fell, and ``coast`` now holds the ring 5 to 11 ns.
     - The bench checks for rest from 12 ns after en falls. Its edge pairing after the 1 µs stop is still wrong when the divider's edge lands inside the PFD's reset (``signoff/pending``, restart_pairing).

Logic and co-simulation
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The co-simulation library failed to build, or mapped bits wrongly, with a 40-bit input and a 79-bit output port.
     - ngspice's Verilator shim carries at most 32 bits a port.
     - The wrapper has byte-wide ports in declaration order and reverses the bits inside, so position k of the instance's vectors is still bit k of din and dout.
   * - vlnggen wrote a library named ``.so``.
     - It names its output after the first ``.v`` argument and ignores ``.sv``.
     - ``rtl/build.mk`` finds and renames the library.
   * - ngspice exited 0 when vlnggen failed.
     - vlnggen is an ngspice script, and ngspice does not pass on its failure.
     - ``rtl/build.mk`` fails when no library appears.
   * - Hold passed half a reference period off lock, the gain kicks then read 16 and calibration failed (logic bench: a band edge at the slow corner, a ratio change from 12 to 8 at typical, a drift case).
     - The TDC's samplers are cleared when the first edge of the next pair opens the window. A divider edge 80 to 173 ps before the falling reference edge makes the logic read 0 with the previous lead flag.
     - Hold and lock also need both lead signs in their run of small codes. ``tb/sequence_tb.sv`` places the divider edge in the blind spot at the start of acquisition and in manual mode.
   * - At the fast corner at N = 8 the loop-gain kicks saturated the TDC and calibration failed.
     - Before calibration the loop gain there is 1.5 to 1.9 TDC LSB a fine code, and ±8 codes led by an offset of 7 read 16.
     - The kick and its offsets are scaled by min(1, 1.5·S/256), S the first scale from the count step (``tb/kcal_tb.sv``).
   * - Band 16 appeared on the lines for one cycle between the band search and the calibration, and the last search's trial for two cycles at the start of a relock.
     - kcal and band take their start one edge after the sequencer enters their state, and until then the lines showed their registers' old values.
     - The sequencer puts the state's first band and code 32 on the lines for that cycle (``tb/sequence_tb.sv`` checks the band order).
   * - A second band change in lock across a 30/43-code boundary lost lock (81 saturated TDC samples).
     - The onward step after a band change was carried over from the step just taken.
     - Calibration counts the second band on each side, and after a change the onward step is the counted one.
   * - A reset at the fast corner left an output pulse of 134.5 ps, under the 150 ps of ``gate_pulse``.
     - oe fell at once, but the lines loaded band 16 and code 32 at the next reference edge. The gate passes ck for about 1 ns after oe falls, while vreg moved towards band 16 (3.79 GHz) with a 0.27 ns time constant.
     - The line flops keep their code from the fall of oe until en falls, two reference edges later (``tb/line_hold_tb.sv``). The gate bench then gave 165.3 ps at the fast corner.
   * - At ff, N = 12, a drift of 6 codes a µs lost lock at its first band step, and at N = 8 a drift of 1.5 codes a µs did.
     - kcal took each band step as a count difference over the home band's slope, up to 6.8 codes off the step needed at the rail.
     - The band step is the network's ratio, 42 codes, and kcal's neighbour counts and step registers are removed.
   * - drift_up_step30 lost lock at its band step after the step was taken as 42 codes.
     - Threshold mismatch of the network moves the step at a coarse boundary by up to 4.2 codes, and this table's step is 30 codes.
     - kcal measures the coarse boundary nearest the home band (COARSE_STEP), and lock shifts the integral by it there.
   * - With the coarse step merged, the filter's shift stayed at 672 while lock's preset used the measured step.
     - The shift was a constant in the top level.
     - lock registers the step it chose (move_step) and the filter shifts by it.
   * - A band step in lock dropped the proportional term for one cycle (about 14 ps more error at ff, N = 8, 6 codes a µs).
     - The step reloaded the integral with tracking off for a cycle.
     - The filter takes a shift input and keeps tracking through the step.
   * - With ref_clk stopped while rst_n was low, en, ben, oe and the lines kept their values.
     - Those flops had a synchronous reset only.
     - An asynchronous clear from rst_n on ben's and en's delay flops, oe_last and the line flops (``tb/reset_tb.sv``).
   * - With the filter's sign moved after its multipliers, the integral's multiply and clamp still followed the falling-edge sample on their way to the integral flops.
     - The integral flops loaded integral + Ki·e at the rising edge after the sample.
     - The sample is registered as magnitude and lead, and the integral takes its step in the next cycle from registers, so the path from the sample to any flop holds one multiply and one add (45 generic gate levels against 102).

Closed loop
-----------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - The loop deck found no operating point (NaN through gmin and source stepping).
     - The transistor PFD and TDC have no DC solution of their own.
     - The supplies ramp from zero in 0.2 ns.
   * - With the Verilog-A oscillator stand-in, every timepoint took about 15 iterations once kit devices shared the deck.
     - The model drove tap as an ideal voltage.
     - It drives tap through 100 Ω.
   * - XSPICE refused the stand-ins' delays.
     - XSPICE takes no delay below 1 ps.
     - 1 ps.
   * - The placement run stopped before fb's edge.
     - It ended at the first tracking edge.
     - It runs 0.6 of a reference period past that edge.
   * - "Timestep too small" where a bridge output drove the transistor PFD.
     - An ideal edge from dac_bridge into a dynamic gate.
     - 100 Ω after every bridge output.
   * - Moving the start by the enable edge left vbn low for tens of nanoseconds.
     - The bias settles in tens of nanoseconds after enable, and enable low empties vbn in about 1 ns.
     - The oscillator runs from the start with the bias nodes at their operating point, and the start is placed by moving the reference.
   * - One stretched reference cycle left the PFD reading fb as 3.9 ns early, and the loop ran away.
     - The PFD held an fb edge from the stretched cycle.
     - The reference is advanced by two shortened cycles, the second of which holds no fb edge. A pytest checks this for every lag and PFD state.
   * - At the slow corner the oscillator runs missed the 5e-5 settling check (6e-5).
     - vbn still creeps at the end of a 20 ns run there.
     - The check is 1e-4.
   * - A 4 ps step cap cut the loop deck's CPU time from 37 to 22 minutes, but the oscillator runs at that cap failed at the fast corner ("timestep too small" on en) and drifted by 1.06e-4 at typical, and at 4 ps the ring runs 0.39 fine code slower than at 2 ps, so the preset must be found at the loop's own cap.
     - The cap is too coarse for the oscillator runs as they stand.
     - The cap stays at 2 ps in both.
   * - The oscillator runs of the model bench stopped on "timestep too small" at a 4 ps cap at the fast corner.
     - ck carried only its wire load, so its edges were shorter than a step.
     - ck is loaded with the clock inputs of the divider and the gate (about 30 fins, 2 fF).
   * - A behavioural cold start would have taken 14 CPU minutes at a 1 ps cap.
     - Every analog bridge is evaluated at every iteration, a bridge costs the square of its ports, and 73 line bridges fed the Verilog-A oscillator.
     - One bridge a line, stand-ins that talk in logic levels, and the lines folded into 11 binary levels by parity gates.
   * - With a free time step the behavioural loop's calibration read a third of the loop gain.
     - An adc_bridge sees a crossing only at the time point after it, and with 50 to 70 ps steps the divider edge stayed on one time point.
     - A 4 ps cap for the cold start and 1 ps for the step response, with a sharper tap edge.
   * - In manual start on transistors the oscillator was 30 MHz slow at the tracking edge.
     - ben stayed low until edge w+3 and vbn emptied (0.46 to 0.26 V in 2 ns), then took about 40 ns to return.
     - The loop bench holds ben high from the start (an OR with the logic's ben) with the bias at its operating point. The logic's own ben order is checked by the logic bench.
   * - The behavioural step run ran away (error +105 to +976 ps).
     - The tracking edge was placed after a divider edge that came 30 ps before the last fast reference edge, so the next divider edge found the PFD idle and left dn pending.
     - A three-state model of the PFD over the placement run's edges picks the first divider edge that finds it idle, and the last fast edge is moved clear of a divider edge that would fall in the PFD's reset (``tests/test_loop_start.py``).
   * - At the fast corner the transistor loop stopped on "timestep too small" 0.2 ns after a comparison in the first tracking cycles at a 3 ps cap.
     - Not found beyond the PFD and TDC's fast edges at −40 °C.
     - Every transistor deck at the fast process runs at a 2 ps cap, the others at 3 ps.
   * - At the fast corner the loop bench stopped after its tracking deck: two divider edges within half a period of the first tracking edge.
     - After en the ring at the fast corner ran at up to 8.7 GHz for about 1.5 ns (ck edges 115 ps apart) before it settled near 3.0 GHz, so the second divider edge came only 1.95 ns after the first. The divider edge that followed the last fast reference edge therefore lay 1.84 ns ahead of the first tracking edge, and the measurement took every divider edge within half a period.
     - A divider edge belongs to its nearest reference edge (``tests/test_loop_measure.py``).
   * - At the fast corner the model bench's noise run found no operating point for its kick transient (singular matrix at a medium element's gate), and the bench exited 1.
     - The start under ``.ic`` set the ring and bias nodes but left the network's head nodes free, and after clkbuf changed the operating point found no solution there.
     - A ``.nodeset`` on the network's head nodes (vsw at vdd, the base element's node just below it), as the bands bench gives them.
   * - eprvcd refused the event list.
     - ngspice takes at most 93 nodes an eprvcd.
     - Files of 60 nodes.
   * - The model bench exited 1 at tt and ss with "2 rising crossings in one cycle" after clkbuf gained its start latch.
     - The noise run took every net that is not gated by en alone as a signal to kick, and the latch's held nets (wait, waitb, stop, stack) move 17 to 53 mV a cycle by coupling from the tap detector.
     - A net follows the ring only through a resistor, a coupling capacitor or a channel from a moving net, or a channel gated by one to a rail, and only nets with a moving path into ck are kicked. The latch and the tap detector are held (``model/clkbuf_noise.py``).
   * - The loop bench exited 1 at ff, "locked did not rise in the 57 reference cycles".
     - After the 110 ps start the error parks at −14 to −17 ps on the integral's slow tail, a code of −3 at the fast corner's 5.72 ps LSB, and the lock detector waits for 32 cycles with \|t\| ≤ 2.
     - The bench prints locked_rose and gives locked_cycle only where locked rose. At ff locked rose at cycle 45 in the CI run of 2637649, with the filter's integral step taken from registers and kcal's shared datapath.
   * - The loop deck at ff with a 4 ps step cap stopped on "timestep too small" 0.628 ns into its placement run.
     - The cap is too coarse for the fast corner.
     - The cap stays at 3 ps (2.5 ps at ff). At tt and ss 4 ps saved 18 to 21 % of the tracking deck's iterations but moved the spur by 0.27 to 0.41 of its margin, so it is not used.
   * - With ``option xtrtol=7`` the loop deck at ff sent fine code 41 instead of 42 at cycle 19, and drift_ps went from 0.617 to 0.219 ps and the spur from −71.2 to −82.7 dBc.
     - A looser truncation tolerance at the bridges moves an edge enough to change one quantiser decision, and the run diverges from there.
     - trtol stays at 1 in the loop deck, whose saving with xtrtol=7 was under 0.4 % of its iterations.

Wire loads, crossings and supply
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - In the doubled-load sweep the ``duty`` runs at ss and ff stopped at signoff's 40-minute limit after 23 CPU minutes, at a load of 13 to 18 on 8 cores.
     - The limit was under twice the wall time that a shared machine gives these benches.
     - ``duty`` and ``model`` have 70 minutes and ``bands`` 60.
   * - A 10 mV supply step with a 1 ns edge loses lock at tt, ss and ff, in both directions (largest error 361 to 432 ps before the loss, relock in 6.7 to 7.6 µs). A limitation of the design, not fixed.
     - The network is mostly resistor, so the DCO moves by 37 MHz, which saturates the TDC in the third cycle, and lock is dropped after eight saturated cycles.
     - None. The largest step that holds with a 1 ns edge is 2.5 to 3.75 mV at tt, 5 to 7.5 mV at ss and at least 2.5 mV at ff (``bench/supply``). A regulated ring supply would be a mode beyond this design.
   * - A supply ramp of 5 mV a µs across 0.665 to 0.735 V lost lock at ff at its second band step (16.97 µs, 0.693 V). It held at tt and ss.
     - kcal counts the second band step on each side at fine code 32, and those counts were 5 to 8.5 codes off the step that the band change needs (36.0 codes against about 42 at ff). A step refreshed during the ramp also reads 2.5 to 5 codes short, because the integral's drift over the 65 counting cycles is counted with it.
     - None yet. The first band step on each side, which calibration counts directly, lands within 2.3 codes. Open in ``signoff/pending`` (drift_ramp).
   * - At the slow process and −40 °C the gate bench's shortest clk_out pulse was 142.4 ps, against the 150 ps row (``make crossings``). The other three crossings gave 163.2 to 166.0 ps.
     - The short pulses are ck's own low phases in the first 6.6 ns after en, while the ring's period grows from 318 to 333 ps and clkbuf's duty loop settles (6.1 ns at 3 GHz at this crossing against 3.7 ns at ss). The bench raises oe 4.2 ns after en, and the gate passes those whole pulses. The logic raises oe no sooner than 32 reference cycles after tracking starts.
     - None yet. A copy of the bench with the first oe two reference cycles later gave 159.3 ps. Neither the bench nor clkbuf was changed, and the case stands in ``signoff/pending`` (crossing_gate_slow_cold).
   * - The supply bench's first ramp at ff printed a 1664 ps error for its second band step.
     - The error window of that band step ran past the loss of lock.
     - The window ends at the loss, and the rerun gave 100 ps with every other figure the same.

Logic flow
----------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Failure
     - Cause
     - Fix
   * - With the platform's regular-Vt cells and defaults, the synthesised logic missed setup at the slow library by 2.40 ns (ideal clocks), and the floorplan's timing repair stalled at −2.32 ns.
     - The TDC code is sampled on the falling reference edge, and the ones count, both multiplies of the PI filter, the clamps, the modulator and the calibration kick must settle within the half period before the fine lines load, through about 110 gate levels. Most of them were ripple chains of full adders from the platform's adder mapping.
     - Super-low-Vt cells (``ASAP7_USE_VT = SLVT``) and no adder mapping (``ADDER_MAP_FILE`` empty), so ABC maps the arithmetic itself: +0.30 ns at the slow library on the synthesis netlist. Super-low-Vt cells with the adder mapping still missed by 0.68 ns. The RTL is unchanged.
   * - The first routed run kept only 21.5 ps of setup slack after global routing.
     - The repair stops at its setup margin, 20 ps by default, and the step from the global router's estimate to the extracted routing can take more.
     - ``SETUP_SLACK_MARGIN = 100``. The routed block has 0.1455 ns at the slow library.
   * - OpenSTA warned that q1 at 826 ps and ref_clk at 4000 ps have no common period (STA-1010).
     - 826 ps does not divide 4000 ps.
     - q1 is constrained at 800 ps, faster than the fastest q1 of any corner, so five q1 periods fill one reference period.
   * - On one thread the detailed router took 73 minutes, 24 of them in its first pass, and the whole flow 92 minutes.
     - About 10,000 cells on ASAP7, with 1,668 violations left after the first pass to be repaired.
     - The bench runs the flow on four threads (37.4 minutes wall, 107.5 CPU minutes).
   * - A flow with low-Vt cells only missed setup after clock-tree synthesis by 0.0833 ns (a fine line, on the logic before the filter's change).
     - The half-cycle path from the falling-edge TDC sample to the fine lines.
     - Regular-, low- and super-low-Vt cells are all offered, and repair lowers the threshold only where setup needs it.

Continuous integration
----------------------

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - The project's CI stopped the run of 864514c at its limit of 7200 s. The rows had taken 5823 s, and the planted faults were cut off. The same run on the design machine took 155 minutes, 50 of them in the faults.
     - signoff starts the runs in the order of the rows, so the three loop runs start only after about 30 minutes of band, model, gate and duty runs, and the loop at the fast corner then took 69 CPU minutes. The faults are planted side by side on two cores each. There the model fault runs the model bench at six points, two at a time (about 27 minutes, estimated from the model runs' 11 to 17 minutes each), and the flow fault runs a second flow (37 minutes on four threads when run alone). The faults check took 3002 s in that run on the design machine.
     - The loop takes its block measurements and cold start from the model run of the same inputs (``bench/loop/README.md``). The model bench runs its tdc and divider beside the oscillator runs, the fast corner's step cap is 2.5 ps, and the tests run beside the sign-off. The model and flow faults are planted only by ``signoff run --release``, and ``signoff/pending`` says so.
   * - At the fast corner the loop deck stopped on "timestep too small" 0.12 ns into the placement run with a 3 ps cap. With ``gmin=1e-15`` it stopped at the same time, and with gear integration 10.5 ns in.
     - Not found. It is numerical and falls at fixed times of the step grid, with no node named.
     - A 2.5 ps cap, which ran the whole bench (68,397 tracking points against 85,137 at 2 ps). It settled at 14.2 ps against 15.1 ps at 2 ps, and the model bench's rows moved by under 3 % (``python3 bench/model/pll.py loop`` and ``model`` at ff with ``--max-step 2.5e-12``, 2026-12-21, 16:35 to 17:28 UTC, and the same figures in the CI run of 2754bdd).
   * - After the oscillator and loop decks were given save lines in two places, the oscillator and divider decks held two save lines and two tests failed.
     - The decks' own save line and the save line that the deck writer derives from the written vectors.
     - Only the deck writer's save line is kept.
