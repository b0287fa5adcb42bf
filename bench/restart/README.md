# Restart after a stop

When the sequencer drops en, the divider stops at once with fb high, and the ring stops and clkbuf clamps ck low once `coast` lets en_held fall 5 to 11 ns later, while the reference keeps running. This testbench checks that the detector, the TDC and the divider come out of such a stop in a defined state. It runs `paltick` from `spice/paltick.sp` on transistors at fixed codes near 3.0 GHz and N = 12, with the bias enabled throughout, so the ring, clkbuf and every block between ck and the TDC outputs are the real ones.

## Sequence

| Time | Event |
|---|---|
| 0 to 0.2 ns | supplies ramp from zero, ben and en high, bias nodes at their operating point |
| 1 ns, then every 4 ns | rising reference edges, 20 ps, from a source through 100 Ω and two kit inverters |
| 9.1 ns | en falls, 0.1 ns after a reference edge as from the sequencer's flop |
| 1009.1 ns | en rises, 1 µs later |
| to 1021.5 ns | three more reference cycles |

The band and fine code come from the loop bench's presets (12 and 48 at typical, 20 and 25 at the slow corner, 8 and 39 at the fast corner), and the lines are tied to the supply or to ground. en and ben leave the logic through 100 Ω. The TDC outputs carry 0.5 fF each and clk_out 20 fF, with oe and qen low.

## Checks

The bench exits with 1 when a check fails and with 2 when ngspice fails, the run stops short, or an edge it needs is missing.

| Check | Rule |
|---|---|
| stop | no ck edge and no falling fb edge from 12 ns after en falls until en rises, and fb within 10 % of the supply |
| count | the first fb edge on the 5th ck edge after en rises, then every 12 ck edges |
| detector | every rising edge of up and dn matches an edge of a three-state detector fed with the measured ref and fb edges, from the first reset of the transistor detector, and no other edge occurs |
| code | for every comparison, lead gives the sign of dt beyond 2 ps, and the code is within one of the code expected from the TDC's measured first step and LSB at that corner |

dt is t(fb) − t(ref) at half the supply at the PFD inputs, positive when fb is late. The code and lead are read 250 ps after the later edge, or 10 ps before the next comparison's first edge if that comes sooner, and a comparison with less than 200 ps between its later edge and the next first edge is not read. Without the TDC's figures for a condition, a code can be judged only when |dt| is at least 200 ps, where it must be 16.

A comparison whose up edge was pending through the stop reads code 16 with lead high. It pairs the first fb edge after the restart with the reference edge that followed the last fb edge before the stop, as a three-state detector does.

```
python3 bench/restart/restart.py tt_0p70v_25c
python3 bench/restart/restart.py ff_0p735v_m40c --at temp=125
python3 bench/restart/restart.py tt_0p70v_25c --stop-length 20e-9      # a short stop, for a quick look
```

The run folder defaults to `runs/local/restart/CORNER`. The time step is capped at 20 ps with the TDC bench's tolerances (`chgtol=1e-16`, `trtol=1`). With a cap of 50 ps or more, or with the default tolerances, the run stopped with a time step too small at the reference buffer while it idled, so the stop is paid for at 50 steps a nanosecond.

## Results

Schematic, 2026-12-22, one thread each, beside other runs with the machine's load at 3 to 8.

| Condition | Command | ck after restart (GHz) | first ck (ns) | shortest ck period (ps) | first count | fb sag (mV) | dn during the stop (mV) | timepoints | ngspice analysis (s) | checks |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c, 1 µs stop | `python3 bench/restart/restart.py tt_0p70v_25c`, 16:56 to 17:19 UTC | 2.9947 | 2.741 | 234.5 | 5 | 0.0 | 0.0 | 83,671 | 1,342 | three failed |
| tt_0p70v_25c, 20 ns stop | `python3 bench/restart/restart.py tt_0p70v_25c --stop-length 20e-9`, 17:34 to 17:42 UTC | 2.9945 | 2.547 | 212.4 | 5 | 0.0 | 0.0 | 22,086 | 418 | all passed |

After the 1 µs stop the divider's edges came 34 to 40 ps before the reference edges, inside the PFD's 90 ps reset, and the bench paired each reference edge with the divider edge 3.96 ns after it. It reported an up pulse missing after the restart and code 4 with lead 0 where it expected 16 with lead 1. A code of 4 with lead 0 is what a divider edge 34 ps ahead gives, so the pairing of the bench, and not the detector, is at fault there. The item stays open in `signoff/pending` (restart_pairing). The ring started 2.5 to 2.7 ns after en, ck stayed at rest from the end of the enable hold to the restart, and the divider counted 5 and then 12 ring edges in both runs. The slow and fast corners were not run.
