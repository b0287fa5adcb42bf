# Input charge of the analog pins

Every input of `paltick` that a logic output drives (ben, en, oe, qen, p0 to p2 and the 73 network lines) is driven here by an ideal source with 20 ps edges, and the charge that each source delivers in the 200 ps after each of its edges is integrated with `.meas`. The charge over the supply is the load that the pin puts on its logic output, and `flow/constraint.sdc` takes it, rounded up to 0.1 fF, as the port's `set_load`, except on en, which keeps 3.2 fF from when en drove every enable input itself. The figure is the pin alone, without the wire from the logic.

The deck runs `paltick` from `spice/paltick.sp` on transistors at the corner's code near 3.0 GHz (band 12, fine 48 at typical; 20, 25 at the slow corner; 8, 39 at the fast corner), N = 12, with the bias at its operating point from the start. The supply and every line ramp from zero in 0.2 ns, because an operating point with the gate's flops cleared does not converge at the fast corner. en rises at 0.5 ns, and 4 ns later, with the ring running, every other pin in turn leaves its running level and returns, one edge every 200 ps. en falls last. oe is low while running, qen high, and ref is held low.

```
python3 bench/pins/pins.py tt_0p70v_25c [--at temp=-40] [--folder FOLDER]
```

The script prints `PIN_charge_fc` (the larger charge of the pin's two edges) and `PIN_load_ff` for every pin, the largest load of each group, and the run's CPU seconds, Newton iterations, time points and ms an iteration. It exits with 2 when ngspice fails or a measurement is missing or unreadable.

## Results

`python3 bench/pins/pins.py CORNER --folder FOLDER`, schematic, 2026-12-22 from 16:43 (tt) and 16:51 UTC (ss, ff), beside other runs with the machine's load at 3 to 6. The loads are charge over the corner's supply.

| Pin | tt charge (fC) | tt load (fF) | ss charge (fC) | ss load (fF) | ff charge (fC) | ff load (fF) | set_load (fF) |
|---|---|---|---|---|---|---|---|
| en | 0.450 | 0.643 | 0.380 | 0.571 | 0.566 | 0.771 | 3.2 |
| ben | 0.081 | 0.115 | 0.069 | 0.103 | 0.099 | 0.135 | 0.2 |
| oe | 0.309 | 0.441 | 0.302 | 0.455 | 0.294 | 0.400 | 0.5 |
| qen | 0.078 | 0.112 | 0.058 | 0.088 | 0.097 | 0.132 | 0.2 |
| p0 to p2 | 0.065 to 0.106 | 0.093 to 0.151 | 0.055 to 0.090 | 0.082 to 0.136 | 0.082 to 0.138 | 0.112 to 0.188 | 0.2 |
| c0 to c2 | 0.563 to 0.571 | 0.805 to 0.816 | 0.473 to 0.483 | 0.711 to 0.726 | 0.695 to 0.704 | 0.946 to 0.957 | 1.0 |
| m0 to m6 | 0.163 | 0.233 | 0.138 | 0.207 | 0.201 | 0.273 to 0.274 | 0.3 |
| f0 to f62 | 0.081 | 0.115 to 0.116 | 0.069 | 0.103 to 0.104 | 0.099 to 0.100 | 0.135 to 0.136 | 0.2 |

| Corner | CPU (s) | Newton iterations | ms an iteration | Time points |
|---|---|---|---|---|
| tt_0p70v_25c | 312.4 | 62,254 | 5.02 | 19,121 |
| ss_0p665v_125c | 297.3 | 59,707 | 4.98 | 19,121 |
| ff_0p735v_m40c | 313.5 | 63,590 | 4.93 | 19,121 |

en reaches the input inverter of `coast` and the enable of div. ben reaches the input inverter of `coast`.
