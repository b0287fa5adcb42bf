# Bias

`bias` generates vbn, the gate bias of the ring's footer. It is a beta multiplier. A diode-connected NMOS (nn1) and a device four times wider with 8 kΩ in its source (nn2) carry equal currents set by a PMOS mirror, about 10 µA per branch at the typical corner. vbn is the gate voltage of nn1, which is the same device type and length as the footer (nmos_lvt, 40 nm), so the footer's strength tracks the branch current. vbn is decoupled by 50 fF against the kickback of the footer's drain.

While en is low, the mirror gate is pulled to vdd and vbn to vss, and the block draws only leakage. When en rises, a start-up inverter senses vbn. While vbn is low it turns on a device that pulls the mirror gate down, which starts the loop, and it turns off once vbn has risen. The start-up inverter is disabled together with the block. With the footer of `btro` on vbn, vbn settles to within 10 mV about 40 ns after en rises.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | |
| en | input | high to run, low turns the bias off and pulls vbn to vss |
| vbn | output | footer gate bias, about 0.45 V |

The cell has 13 transistors, one resistor and one capacitor.

## Testbench

`bias.py` loads vbn with 1 fF, a wire load and the footer as sized in `btro` (one nmos_lvt of 4680 fins at 40 nm). The footer drain is driven through 20 Ω by a 3 GHz square wave from 0.05 to 0.12 V, as the ring's ground node moves while it runs. The supply ramps from zero in 2 ns with en low. en rises at 5 ns, falls at 125 ns and rises again at 140 ns, and the run ends at 260 ns. A DC sweep of the supply over ±5 % follows. The run uses a 1 ps maximum step. The script fails when ngspice fails or stops short, when vbn ends below 0.2 V, when it does not settle, or when the restart settles more than 10 mV away from the first start.

```
python3 bench/bias/bias.py --corner tt_0p70v_25c --runs /tmp/runs [--at cwire=0.3e-15]
```

| Figure | Meaning |
|---|---|
| vbn_v | mean vbn over the 10 ns before en falls |
| start_ns, restart_ns | from en rising until vbn stays within 10 mV of vbn_v |
| ripple_mv | peak-to-peak vbn over the same 10 ns |
| off_v | highest vbn from 5 ns after en falls until it rises again |
| power_uw, off_power_uw | supply power while on and while off |
| supply_mv_per_v | slope of vbn against vdd |
| cpu_s | ngspice CPU time |

## Results

Schematic.

| Corner | vbn_v | start_ns | restart_ns | ripple_mv | off_v | power_uw | supply_mv_per_v |
|---|---|---|---|---|---|---|---|
| tt_0p70v_25c | 0.459 | 42.5 | 42.7 | 3.2 | 0.023 | 18.2 | 368 |
| ss_0p665v_125c | 0.455 | 39.6 | 39.5 | 4.2 | 0.068 | 13.6 | 486 |
| ff_0p735v_m40c | 0.447 | 42.6 | 42.8 | 2.5 | 0.015 | 23.1 | 227 |

The crossings of the corners were run through `python3 bench/margins/sweep.py crossings --only bias-CROSSING` (`bias.py --corner CORNER --at ... --runs FOLDER`) on 2026-12-21 between 04:02 and 04:08 UTC, one run at a time with the machine's load at 12 to 14. Each took 0.9 to 1.3 CPU minutes. The bias starts and settles at every crossing.

| Crossing | Corner and changes | vbn_v | start_ns | restart_ns | ripple_mv | off_v | power_uw | supply_mv_per_v |
|---|---|---|---|---|---|---|---|---|
| slow_cold | ss_0p665v_125c, temp=-40 | 0.447 | 51.9 | 52.1 | 3.6 | 0.031 | 11.9 | 312 |
| fast_hot | ff_0p735v_m40c, temp=125, vdd=0.665 | 0.448 | 33.0 | 33.1 | 3.1 | 0.026 | 21.7 | 477 |
| slow_passives_low | ss_0p665v_125c, rfactor=0.8, cfactor=0.8 | 0.476 | 29.9 | 29.8 | 4.2 | 0.061 | 16.3 | 580 |
| fast_passives_high | ff_0p735v_m40c, rfactor=1.2, cfactor=1.2 | 0.384 | 36.3 | 35.8 | 3.2 | 0.013 | 13.0 | 83 |

The same bench with doubled wire loads:

| Case | vbn_v | start_ns | power_uw |
|---|---|---|---|
| tt_0p70v_25c, cwire=0.3e-15 | 0.459 | 42.3 | 18.2 |
| ss_0p665v_125c, cwire=0.3e-15 | 0.455 | 39.3 | 13.6 |
| ff_0p735v_m40c, cwire=0.3e-15 | 0.447 | 42.5 | 23.1 |

vbn follows the resistor, because the branch current scales with the inverse square of it. With fast transistors and resistors 20 % high, vbn falls to 0.384 V and the supply power to 13.0 µW, against 23.1 µW at the fast corner. The bands testbench runs the ring on the bias block, and at this crossing its bands still cover 2.0 to 3.0 GHz with 32 % overlap, so this vbn is usable.

off_v includes kickback from the footer drain, which keeps moving in the testbench while en is low, although the ring itself stops.
