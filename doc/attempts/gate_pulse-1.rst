gate_pulse, attempt 1
=====================

The row asks that enabling or disabling the output gate produce no pulse shorter than 150 ps at every corner. The gate bench (``bench/gate``) drives ``clkgate`` from the ring through ``clkbuf`` at 3.0 GHz and runs 16 enable and 16 disable phases, power-up, a restart and a reset with the sequencer's timing.

What was run
------------

``signoff sim signoff/paltick.toml gate --corner CORNER --out build/signoff-gate`` at each corner, with ``spice/clkgate.sp`` as it stands and the first ``clkbuf``.

.. list-table::
   :header-rows: 1

   * - Corner
     - min_pulse_ps
     - sweep_min_pulse_ps
     - reset_min_pulse_ps
   * - tt_0p70v_25c
     - 156.25
     - 164.73
     - 156.25
   * - ss_0p665v_125c
     - 161.16
     - 161.16
     - 161.56
   * - ff_0p735v_m40c
     - 134.53
     - 166.23
     - 134.53

Cause
-----

Enabling and disabling the gate with oe give whole ck pulses at every corner. The short pulses come from the reset. The logic drops oe when rst_n falls and loads the network lines with band 16, fine 32 at the next reference edge, which can follow at once. The gate passes ck until the third ck edge after oe falls, about 1 ns, while vreg moves towards band 16 with a time constant of 0.27 ns at the fast corner. Band 16 at fine 32 runs at 3.79 GHz there (ck high 131 ps), so the last two output pulses were 141.5 ps high and 134.5 ps low. At typical band 16 runs at 3.27 GHz and the last pulse was 156.25 ps. At the slow corner band 16 lies below 3.0 GHz and the pulses grow.

The gate cannot close before the ring speeds up, because oe has to pass its two-flop synchroniser and vreg starts to move within the first ck period. The fix belongs in the logic: the lines must keep their code until en falls, two reference cycles after oe.

Figure with the lines held
--------------------------

The same deck at the fast corner (band 8, fine 39), with the lines returning to band 16, fine 32 on the edge where en falls and nothing else changed, gave min_pulse_ps = 166.23, reset_min_pulse_ps = 166.35 and no runt. It was built with the functions of ``gate.py`` and the line edges moved, and run outside the bench in 615 CPU seconds.
