# DCO

The oscillator `bdco` is a five-stage bootstrapped ring (`btro`) supplied through a weighted thermometer network of PMOS switches and resistors (`wtrn`). The ring's frequency follows its supply vreg, and the network sets vreg from the band and fine codes. The ring and its boosted swing follow "A Near-Threshold 480 MHz 78 µW All-Digital PLL With a Bootstrapped DCO", sections II-B and III. The network follows the same paper's section II-B, with its elements and weights chosen anew for this process and range.

## Ring

Each stage has an inverter that drives node a between vss and vreg, and two boost capacitors hang from a. When the input falls, a rises and lifts node b above vreg, and the output PMOS passes b to the output. When the input rises, a falls and pulls node c below vss, and the output NMOS passes c to the output. The output therefore swings from about −0.4 vreg to 1.4 vreg, so the next stage's devices are driven beyond the rails, and the devices that are off see a negative gate-source voltage. Node b is restored to vreg by a PMOS, and node c to the ring ground by an NMOS, both gated by the stage's own output. The restore devices are then off while their node is boosted, and they add a second pull-up or pull-down path while the output switches.

Every transistor of the ring is 40 nm long for lower flicker noise. The stages use slvt devices, because an lvt ring stops oscillating near 0.25 V at the fast corner at −40 °C and rises steeply just above that, where band 0 of that corner would sit. The sizes are scaled together so that the ring draws 2.1 mW at 3 GHz. The stages return to vgnd, which reaches vss through the light starving footer (Nfoot), biased by vbn from `bias`. It drops about 10 % of vreg at 3 GHz. The bias block sees the footer gate (2940 fins, nmos_lvt, 40 nm). There is no enable device in the ground path: while en is low the network's head switch cuts vreg, and a hold holds b1 and n1 low and ties the boosted nodes of stages 2 to 5 to their rails. The hold lets go 1 to 1.5 ns after en, through an RC of 100 kΩ and 10 fF behind inverters that run from vreg, so the ring starts as an open chain with one edge. Only a 1-fin inverter pair loads en (2.3 to 3.1 fF over the corners, `bench/pins`).

tap is the output of stage 5. It swings from −0.11 V to 0.40 V at 3 GHz at the typical corner (mean 0.14 V), from −0.10 V to 0.29 V at band 0 and up to 0.49 V at band 31. The model has no junction diodes, so the forward bias of the boosted nodes against their wells (up to 0.15 V) is not simulated.

## Network

All elements run from a common node vsw to vreg. Each element is a PMOS switch in series with a resistor, and the resistor carries about 90 % of the element's resistance. The resistors set the weights and hold the fine step at the fast corner within 1.5 times that of the typical corner. The cheapest PMOS-only fine element of the right weight, two stacked one-fin rvt devices 40 nm long, carries 1.76 times more current at the fast corner than at typical for the same frequency, which would take the fine step past 3 MHz per code there. Every switch has about two fins per fine element of weight, so the switch and resistor shares are nearly the same in every element.

| Element | Lines | Weight (fine elements) | Switch (pmos_lvt, 20 nm) | Resistor |
|---|---|---|---|---|
| base | always on | 187.5 | 350 fins | 200 Ω |
| coarse | c0 to c2 | 336 | 672 fins | 111.6 Ω |
| medium | m0 to m6 | 42 | 84 fins | 893 Ω |
| fine | f0 to f62 | 1 | 2 fins | 37.5 kΩ |

A line high turns its element on through its own inverter. Band b = 8 · (coarse lines high) + (medium lines high), and the weights make the conductance rise by 42 fine elements for every band, including across coarse steps. The fine span of 63 elements is therefore about 1.47 band steps everywhere. The frequency is not linear in the conductance, because the ring current grows faster than the frequency and the headroom vdd − vreg shrinks. The band steps therefore fall from 181 MHz at band 0 to 43 MHz at band 31. Equal steps in frequency would need medium elements that change with the coarse code, while the seven medium elements are shared by all four coarse groups.

The head switch Nhead (6000 fins) connects vsw to vdd while en is high. While en is low it turns every element off, and Ndis empties vreg, so the ring stops with all of its nodes near vss. A 30 pF decoupling capacitor sits on vreg. With the network and the ring's own conductance, the vreg time constant after a step of 8 fine codes near 2.6 to 3.4 GHz is 0.40 ns at the typical corner, 0.66 ns at the slow corner and 0.27 ns at the fast corner, well inside one 4 ns reference period. It is taken from the cycle means of vreg, so it is good to about a tenth of a nanosecond.

| Block | Ports |
|---|---|
| btro | vreg vss vbn en tap |
| wtrn | vdd vss vreg en c0 c1 c2 m0 … m6 f0 … f62 |
| bdco | vdd vss vbn en c0 c1 c2 m0 … m6 f0 … f62 tap |

| Block | Transistors | Other elements |
|---|---|---|
| btro | 32 | 10 boost capacitors, 22 wire loads |
| wtrn | 224 | 74 resistors, decoupling capacitor, 150 wire loads |
| bdco | 256 | |

`bdco.sp` joins the two through vreg and is included by decks, never listed as a cell.

## Testbench

`dco.py` runs short transients of `wtrn` and `btro` joined by vreg. The supply is ideal, vbn comes from 0.45 V through 10 kΩ as a stand-in for `bias`, every line and en are driven through 1 kΩ, and tap is loaded with 3 fF for the coupling capacitor of `clkbuf`. A zero-volt source between the two blocks only reads the ring current. The ring nodes, vreg, vgnd and vbn start at their running levels from a typical table, so that only vreg has to settle. The frequency is the mean over the last 10 rising periods of tap at its mid level, after 3 ns of settling. The run uses trap integration with a 2 ps maximum step, which moves the frequency by 0.12 MHz (0.06 fine code) from a 1 ps step. The function raises when ngspice fails, when a run stops short of its stop time, when tap swings less than 0.1 V, or when fewer than 11 rising edges follow the settling time. It also returns the drift (the change of period between the two halves of the window), which stays below 1e-4 when vreg has settled.

```
python3 bench/dco/dco.py tt_0p70v_25c --fine 0,32,63 --json /tmp/pt/dco/tt.json
python3 bench/dco/tuning_plot.py /tmp/pt/dco/tt.json
```

The command runs all 32 bands at the given fine codes, then the fine curve of the band that holds 3 GHz, and prints the table and a summary. `tuning_plot.py` draws such a table (by default into `runs/dco/`). The tuning plots in `doc/plots/` come from the bands testbench (`bench/bands/plot.py`), which loads and biases the oscillator as the loop does.

| Function | Use |
|---|---|
| `measure(header, netlists, points, folder)` | frequency, supply power, ring power, vreg and tap levels at each (band, fine) point |
| `find_word(header, netlists, target, folder)` | band and fine word with its fraction, bracketed by two adjacent codes |
| `step_response(header, netlists, folder)` | vreg time constant after a step of 8 fine codes |
| `enable_response(header, netlists, folder)` | ring stop and restart when en falls and rises |

header is a file with the models and the corner parameters (`bench/common/corner.py` writes one), and a `.spiceinit` beside it is used when present. netlists are the leaf files `spice/btro.sp` and `spice/wtrn.sp`, or one file that holds both.

One point takes 20 to 30 CPU seconds near 3 GHz and 35 to 45 s at band 0, on one thread, which is about 3.3 CPU seconds for every simulated nanosecond of `bdco`. A point whose drift exceeds 1e-4 is repeated once from its own levels with 6 ns of settling, which happens at the slow corner below about 2.4 GHz. A table of 64 points with the fine curve takes 31 to 34 CPU minutes, and with fine code 32 added (typical) 48 minutes. `find_word` took 4 runs (91 CPU s) for 3.0 GHz at the typical corner, 8 runs (159 s) at the slow corner and 8 runs (216 s) at the fast corner, and 10 runs (699 s with repeats) for 2.0 GHz at the slow corner.

## Results

Schematic, from `dco.py` with fine codes 0 and 63 in every band (0, 32 and 63 at typical). The steps inside 2 to 3 GHz are those of adjacent bands that touch that range.

| Figure | tt_0p70v_25c | ss_0p665v_125c | ff_0p735v_m40c |
|---|---|---|---|
| band 0 at fine 0 (GHz) | 1.430 | 1.379 | 1.562 |
| band 31 at fine 63 (GHz) | 4.094 | 3.425 | 4.837 |
| band steps, all bands (MHz) | 43 to 181 | 32 to 148 | 55 to 214 |
| band steps inside 2 to 3 GHz (MHz) | 82 to 138 | 46 to 101 | 130 to 195 |
| fine span over band step, least | 1.46 | 1.46 | 1.47 |
| least overlap inside 2 to 3 GHz | 32.1 % | 32.1 % | 31.9 % |
| band holding 3.0 GHz, fine word | 13, 9.28 | 20, 30.42 | 8, 39.96 |
| fine step at 3.0 GHz (MHz per code) | 1.89 | 1.05 | 2.86 |
| supply power at 3.0 GHz (mW) | 5.18 | 4.74 | 5.82 |
| ring power at 3.0 GHz (mW) | 2.07 | 2.20 | 2.14 |
| vreg at 3.0 GHz (V) | 0.280 | 0.309 | 0.270 |
| tap low, high and mean at 3.0 GHz (V) | −0.108, 0.400, 0.142 | −0.090, 0.415, 0.161 | −0.110, 0.386, 0.132 |
| vreg time constant (ns) | 0.40 | 0.66 | 0.27 |
| last tap edge after en falls (ns) | 1.26 | 0.38 | 0.80 |
| tap and vreg 10 ns after en falls (V) | −0.10, 0.02 | 0.08, 0.08 | −0.13, 0.00 |
| first tap edge after en rises (ns) | 1.10 | 1.64 | 1.08 |
| period within 1 % after en rises (ns) | 3.0 | 2.9 | 2.0 |

At 2.0 GHz at the slow corner the word is 46.57 in band 4. The enable and step figures come from `--events` (band 12, fine 24 to 32, en low from 6 ns to 16 ns).

The same points at the crossings and with doubled wire loads (`--at`, `--points 0:0,31:63,6:0,6:63,7:0`):

| Case | band 0, fine 0 (GHz) | band 31, fine 63 (GHz) | band 6 span over step |
|---|---|---|---|
| ss transistors at −40 °C | 1.143 | 3.718 | 1.48 |
| ff transistors at 125 °C and 0.665 V | 1.786 | 4.177 | 1.48 |
| ss transistors, passives −20 % | 1.638 | 3.807 | 1.47 |
| ff transistors, passives +20 % | 1.214 | 4.076 | 1.48 |
| tt, wire loads doubled | 1.429 | 4.092 | 1.48 |

Doubling the wire loads lowers the frequency by 1 to 2 MHz. The tightest margin is band 0 at fast transistors and 125 °C, 214 MHz below 2.0 GHz. The ring ran at every point of every case, down to 1.14 GHz.

At band 13, fine 32 (typical), lowering vbn from 0.45 V to 0.385 V, the lowest value that `bias` gives at its crossings, lowers the frequency from 3.042 GHz to 3.015 GHz. That is 0.42 MHz per mV, about a quarter of a band step over the whole spread.

Four figures depart from the plan. The fine step at 3 GHz is 1.9 MHz at typical instead of 2.2 MHz, because the fast corner would otherwise exceed 3 MHz. The band steps are not equal in frequency, for the reason given under Network, although the fine span is the same 1.46 band steps in every band at every corner. The supply power at 3 GHz is 5.2 mW instead of 4 mW, because the slvt ring reaches 3 GHz at only 0.28 V and the network drops the rest of the supply. The typical range is 1.43 to 4.09 GHz instead of 1.4 to 4.8 GHz, and 2.0 to 3.0 GHz is still covered at every corner and crossing that was run.

Not run: mismatch, phase noise and jitter, the bands bench under `signoff`, and `find_word` from the loop bench.
