# Restart after a stop

When the sequencer drops en, the ring stops, clkbuf clamps ck low and the divider stops with fb high, while the reference keeps running. This testbench checks that the detector, the TDC and the divider come out of such a stop in a defined state. It runs `paltick` from `spice/paltick.sp` on transistors at fixed codes near 3.0 GHz and N = 12, with the bias enabled throughout, so the ring, clkbuf and every block between ck and the TDC outputs are the real ones.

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
| stop | no ck edge and no falling fb edge from 0.5 ns after en falls until en rises, and fb within 10 % of the supply |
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

Schematic, final blocks, on 2026-12-20 (UTC), one thread each, with the default 1 µs stop. Every check passed at both conditions, and the bench exited 0.

| Condition | Command | ck after restart (GHz) | shortest ck period (ps) | first count | fb sag (mV) | dn during the stop (mV) | timepoints | ngspice analysis (s) |
|---|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | `python3 bench/restart/restart.py tt_0p70v_25c`, ended 20:21 | 2.998 | 146.3 | 5 | 0.0 | 0.9 | 79,578 | 2,003 |
| ff_0p735v_m40c at 125 °C | `python3 bench/restart/restart.py ff_0p735v_m40c --at temp=125`, ended 18:55 | 3.130 | 113.6 | 5 | 0.1 | 1.2 | 77,245 | 1,912 |

The slow corner's run was not finished. The shortest ck period comes from the first cycles after en, before the ring has slowed to its running frequency, and the divider counted those edges right (5, then 12) at both conditions.
