CI wall time with every planted fault, attempt 1
================================================

What was tried
--------------

Every planted fault in every CI run, with the benches' cost cut where the figures allowed: save lines in every deck that the tracking, oscillator, TDC, divider, gate, bands and duty benches run; the model bench's mismatch run on the TDC's front alone (104 of 284 devices, 31 seeds); the noise runs with the ring's eight held points in one run and clkbuf kicked alone on the ring's tap cycle; the gate bench at a 4 ps step cap; kcal on one shared adder and comparator and a flow that offers three threshold voltages and stops at negative setup slack after clock-tree synthesis. ``option xtrtol=7`` and a 4 ps step cap on the loop deck, shorter oscillator runs and a TDC sweep of five points were measured and not kept, because each moved a figure by more than a tenth of its margin (``bench/loop/README.md``, ``bench/tdc/README.md``). The run is ``.ci/run`` on a clean clone of commit 2637649 with an empty HOME, 2026-12-22 from 06:44 UTC.

Figure
------

42.8 minutes of wall time and 204.5 CPU minutes, SIGNOFF PASS, with the rows in 1731 s and all four faults in 821 s. The loop's tracking decks ran at 2.80 to 2.85 ms a Newton iteration, so the run scales to about 64 minutes at 4.2 ms, against 40. The CI run of ac90679, with two of the faults, took 64 minutes at 3.5 ms.

Cause
-----

signoff starts the runs in the order of the rows, so the three loop runs start only once 18 band, model, gate and duty runs have freed their slots, 10 minutes into the rows, and each takes 16 to 20 CPU minutes, most of it 275,000 to 345,000 Newton iterations of the tracking deck on 1,082 devices. The faults start after the rows, and the model fault's six model runs, 3.7 to 5.7 CPU minutes each, run two at a time on its two cores. The model bench's calibrated gain moves by a few per cent with small changes of its block figures, so its oscillator runs and TDC sweep could not be shortened within a tenth of the bandwidth's margin.

Next
----

Fewer device evaluations in the loop deck by a design change (the fine elements' inverters of wtrn driven from the logic, about 10 % of the deck), the model bench's mismatch run and seed cold starts beside its block runs so that a fault's two cores are both busy, and a gain reading that moves less with the block figures. The item stays open in ``signoff/pending`` (ci_wall).
