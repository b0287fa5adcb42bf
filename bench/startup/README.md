# Start of the ring

While en is low the network's head switch is off and vreg is pulled to vss, `clkbuf` clamps its input low and holds ck low, and the divider is reset. When en rises, vreg rises through the network, and `btro` holds the ring as an open chain: b1, the source of stage 1's pull-up, and n1 are held at vss, and the boosted nodes of stages 2 to 5 that face their outputs are tied to their rails, so every node sits at a defined level instead of drifting towards the ring's symmetric equilibrium. About 1 to 1.5 ns after en (an RC of 100 kΩ and 10 fF behind the enable inverters, which run from vreg) the hold lets go, and the ring starts with a single edge travelling from stage 1. `clkbuf` keeps ck low after en until the tap has risen once, and meanwhile ties its input x to the first stage's output, so that it waits at its own trip point. The tap's rise is sensed by an inverter that trips at 0.15 to 0.21 V, because the tap's steady peak is only 0.29 V in band 0 at typical. It drives a latch that the keeper holds against leakage until then.

This testbench runs `paltick` from `spice/paltick.sp` on transistors at band 16, fine 32 (the code at which the sequencer enables the ring), N = 12, with the bias at its operating point. The supplies ramp in 0.2 ns, and en rises at 1 ns with a 20 ps edge. en, ben and ref come from `logic_driver` of `bench/common/driver.sp` on a supply of its own. The TDC outputs carry 0.5 fF each and clk_out 20 fF, with oe and qen low. The run lasts 14 ns after en with a fixed 2 ps step.

```
python3 bench/startup/startup.py ff_0p735v_m40c [--at temp=-40] [--code 16:32] [--folder FOLDER] [--no-run]
```

## Checks

A ring edge is a rising crossing of the tap's mid level over the last 3 ns. The bench exits with 1 when a check fails and with 2 when ngspice fails, the run stops short, the ring is not running at the end, or an edge it needs is missing.

| Check | Rule |
|---|---|
| quiet ck | no rising ck edge between en and the ring's first edge, and ck below 10 % of the supply there |
| one ck a period | exactly one rising ck edge in every ring period after the first edge |
| count | the first fb edge on the 5th ring edge after en (the divider's reset sets 5 for every N), then every 12 ring edges |

| Figure | Meaning |
|---|---|
| ck_before_ring_mv | highest ck between en and the ring's first edge |
| ring_edges_to_fb | ring edges from en to the first fb edge, and between the next fb edges |
| first_ring_edge_ns, first_ck_ns, first_fb_ns | the first ring, ck and fb edges after en |
| vreg_at_first_edge_pct | vreg at the first ring edge as a share of its final mean |
| ring_ghz, vreg_v, tap_level_v | ring frequency, vreg and the tap's mid level over the last 3 ns |
| cpu_s, newton_iterations, timepoints, ms_per_iteration | cost of the run |

## Results

Schematic, 2026-12-21, band 16, fine 32, N = 12, with the machine's load at 5 to 7.

| Corner | ck before ring (mV) | ring edges to fb | first ring edge (ns) | first ck (ns) | first fb (ns) | vreg at first edge | ring (GHz) | CPU (s) | Newton iterations | ms an iteration |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_0p735v_m40c | 17.8 | 5, 12, 12 | 1.478 | 1.661 | 2.593 | 147.5 % | 3.785 | 65.8 | 25,050 | 2.63 |
| ss_0p665v_125c | 20.0 | 5, 12, 12 | 3.032 | 3.348 | 4.587 | 134.1 % | 2.812 | 63.1 | 22,210 | 2.84 |

Each run took 7,517 time points. A copy of the fast corner's deck with en low from 9 to 13 ns (27 ns, run by hand, 117 s, 42,820 Newton iterations) started again from the hold: the first ring edge came 1.08 ns after en, because the hold's RC node kept 0.11 V through the 4 ns stop, ck stayed below 18 mV until then, and the ring edges to the fb edges were 5, 12 and 12. The same deck with the former `btro` and `clkbuf` gave ck 0.03 to 0.07 ns after en, two to four ck edges before the ring's first, nine ck edges in the first ring period at the fast corner, and 1 and 6 (fast) or 1 and 10 (slow) ring edges to the first two fb edges. Its rings ran at 3.791 and 2.816 GHz at the end, against 3.786 and 2.812 GHz now.

Band 0 at fine 0 (`--code 0:0`), where the ring is slowest, is too slow for three fb edges in 14 ns, so the bench stops with an error there. Its waveforms were read with two fb edges. At the fast corner (1.558 GHz, vreg 0.204 V, 55 s) ck came 4.05 ns after en with no edge before it, but the tap made two small excursions to 0.10 V, across its final mid level, before its first full rise to 0.50 V. The bench counts them as ring edges and reports 7 and 12 ring edges to the fb edges. The detector, which trips near 0.21 V there, ignores them, so ck starts on the first full rise. At the slow corner at −40 °C (1.365 GHz, vreg 0.198 V, 59 s) the hold's inverters, which run from vreg, took 9.25 ns to let the ring go. ck followed the first ring edge, and the first fb edge came on the fifth.
