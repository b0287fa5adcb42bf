bandwidth under TDC mismatch, attempt 1
========================================

The loop's small-signal gain follows the TDC's first step, and the ``bandwidth`` row (5 to 12 MHz at N = 8 and 12) holds only if it holds at the TDC's worst mismatch seeds. ``bench/model/mismatch.py`` runs the PFD and TDC of 30 fixed seeds side by side in one transient, with 20 mV of threshold shift (delvtrand) on every transistor, and reads every copy's step positions.

What was tried
--------------

The TDC as it stood, with single-fin long-channel rvt inverters in the start delay and the window chain, run at tt and ss on 2026-12-21 (``python3 bench/model/mismatch.py CORNER --run runs/local/mismatch/CORNER``, about 375 and 360 CPU seconds of transient). The fast corner's run was stopped before it ended.

Figure
------

The first step, the mean of both signs in each seed's own LSB, spread from 0.03 to 1.54 LSB at tt (sigma 0.33 LSB) and from 0 to 1.80 LSB at ss (sigma 0.40 LSB), against 0.75 and 0.92 LSB nominal. Seed 12 read code 1 from zero phase error on the fb-late side at both corners. Bandwidth at the seeds was not computed with these chains.

Cause
-----

A linear fit of the typical corner's first steps to the seeds' device shifts gave each long inverter of both chains 0.45 to 0.9 ps a sigma on its timed edge, and each other stage 0.3 to 0.7 ps. The spread is an offset of the whole line against the window, since every step position spreads about as much as the first.

Outcome
-------

The start delay's second and third inverters and the window chain's second to fourth were made four fins wide, with four one-fin devices on the timed edge, which is attempt 2.
