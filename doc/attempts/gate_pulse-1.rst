gate_pulse, attempt 1
=====================

The row asks that enabling or disabling the output gate produce no pulse shorter than 150 ps at every corner. The gate bench (``bench/gate``) drives ``clkgate`` from the ring through ``clkbuf`` at 3.0 GHz and runs 16 enable and 16 disable phases, power-up, a restart and a reset with the sequencer's timing.

What was run
------------

``signoff sim signoff/paltick.toml gate --corner CORNER --out build/signoff-gate`` at each corner, first with the first ``clkbuf`` and the first gate sizes (driver 10/9 fins), then with the final ``clkbuf`` and the driver at 14/12 fins, on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - Corner
     - min_pulse_ps, first blocks
     - min_pulse_ps, final blocks
     - sweep_min_pulse_ps, final blocks
     - reset_min_pulse_ps, final blocks
   * - tt_0p70v_25c
     - 156.25
     - 158.94
     - 163.72
     - 158.94
   * - ss_0p665v_125c
     - 161.16
     - 163.30
     - 163.30
     - 163.65
   * - ff_0p735v_m40c
     - 134.53
     - 133.73
     - 165.27
     - 133.73

Cause
-----

Enabling and disabling the gate with oe give whole ck pulses at every corner. The short pulses come from the reset. The logic drops oe when rst_n falls and loads the network lines with band 16, fine 32 at the next reference edge, which can follow at once. The gate passes ck until the third ck edge after oe falls, about 1 ns, while vreg moves towards band 16 with a time constant of 0.27 ns at the fast corner. Band 16 at fine 32 runs at 3.79 GHz there (ck high 131 ps), and with the first blocks the last two output pulses were 141.5 ps high and 134.5 ps low. At typical band 16 runs at 3.27 GHz and the last pulse was 156.25 ps. At the slow corner band 16 lies below 3.0 GHz and the pulses grow.

The gate cannot close before the ring speeds up, because oe has to pass its two-flop synchroniser and vreg starts to move within the first ck period. The fix belongs in the logic: the lines must keep their code until en falls, two reference cycles after oe.

Figure with the lines held
--------------------------

The deck of the first blocks at the fast corner (band 8, fine 39), with the lines returning to band 16, fine 32 on the edge where en falls and nothing else changed, gave min_pulse_ps = 166.23, reset_min_pulse_ps = 166.35 and no runt. It was built with the functions of ``gate.py`` and the line edges moved, and run outside the bench in 615 CPU seconds.

Outcome
-------

The logic now keeps the lines from the fall of oe until en falls (``tb/line_hold_tb.sv``), and the gate bench's reset follows it, with rst_n falling just before a reference edge. ``signoff sim signoff/paltick.toml gate --corner CORNER`` on the final blocks (2026-12-20, 20:04 to 20:26 UTC) gave min_pulse_ps = 163.72, 163.30 and 165.27 at tt, ss and ff, with reset_min_pulse_ps = 163.84, 163.65 and 165.28 and no runt. The row is met, and this attempt is kept as the record of the failure.
