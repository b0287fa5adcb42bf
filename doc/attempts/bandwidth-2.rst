bandwidth under TDC mismatch, attempt 2
========================================

What was tried
--------------

The start delay's second and third inverters and the window chain's second to fourth four fins wide, each with four one-fin devices on its timed edge, and the start delay's first inverter two fins wide so that the two chains' delays stay alike (``spice/tdc.sp``, 284 devices). The bench gives every device 20 mV whatever its fin count, so a wide stage averages only where its fins are separate devices. The mismatch run at tt, ss and ff, then the model bench at the seeds with the smallest and the largest first step, each seed with its own behavioural cold start, so that kcal's loop-gain calibration reads that seed's quantiser (``python3 bench/model/pll.py model --corner CORNER --ratio N --workers 1 --no-jitter``, 2026-12-21 and 22, 23:29 to 00:19 UTC, 9.5 to 10.8 CPU minutes a run).

Figure
------

The first step spreads from 0.25 to 1.14 LSB at tt (sigma 0.20), 0.40 to 1.36 LSB at ss (sigma 0.22) and 0.19 to 0.98 LSB at ff (sigma 0.17). The bandwidth at the two extreme seeds is 5.35 and 9.34 MHz at tt, N = 12, 6.17 and 8.25 MHz at tt, N = 8, 3.97 and 8.97 MHz at ss, N = 12, and 6.18 and 7.90 MHz at ff, N = 12, with peaking of at most 1.62 dB. The slow corner's seed 12 is below the 5 MHz limit. The slow and fast corners were not run at N = 8.

Cause
-----

At the slow corner the fine step is 1.06 MHz a code, so calibration's 8-code kick moves the phase by only about 1.1 LSB. With a first step of 0.40 LSB against 0.92 LSB nominal, calibration reads a loop gain large enough to set the bandwidth at 0.48 of the nominal figure.

Next
----

Kicks sized in LSB rather than in fine codes (larger at the slow corner), so that the first step weighs little in what calibration reads, or a first step whose spread is smaller again. The row stays open in ``signoff/pending`` (tdc_mismatch_bandwidth) with this figure.
