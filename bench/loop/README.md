# Loop bench

The loop bench closes the Paltick loop at N = 12 (3.0 GHz) with every analog block as transistors and the logic (`paltick_logic`, `build/cosim/paltick_logic.so`) co-simulated through d_cosim. It is the `loop` mode of `bench/model/pll.py`, the script of the `model` bench: it makes the same block runs and the same behavioural cold start, and goes on from the calibration that the cold start ends with (band, whole fine word, loop-gain scale) to the transistor deck. The deck starts from that state through the logic's manual mode, with the divider edge 100 to 120 ps behind the reference at the first tracking edge, and tracks for 40 reference cycles. The behavioural loop then takes the same start and the same phase step, and the two time-error sequences are compared.

## Running

| Where | Command |
|---|---|
| signoff, one corner | `signoff sim signoff/paltick.toml loop --corner tt_0p70v_25c --out build/signoff-NAME` |
| outside signoff | `python3 bench/model/pll.py loop --corner tt_0p70v_25c [--folder DIR]` |
| lock plot | `python3 bench/loop/plot_lock.py DIR --out doc/plots/lock_tt.png` |

Outside signoff the header comes from `bench/common/corner.py` and the blocks from `spice/`, and the run folder defaults to `runs/local/loop/CORNER_n12`. Under signoff the bench reads `$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST` and `$SIGNOFF_DIR`, and drops the `.include` lines of `spice/bdco.sp` and `spice/paltick.sp`. Its entry in `signoff/paltick.toml` lists all eight leaves in `cell`, because the netlist holds only the listed cells. `make` must have built the logic (`cosim`) and the Verilog-A oscillator (`model`). At most two ngspice runs go at once (`--workers 1` for one).

## Sequence

| Step | Runs | What is done |
|---|---|---|
| Blocks | as the `model` bench (`model/README.md`) | bias operating point, oscillator curve, TDC step positions, divider delay |
| Cold start | behavioural loop, 4 ps cap | RATIO and CTRL written, run to lock; BAND_NOW, WORD_NOW and GAIN_NOW read back |
| Placement | transistor deck to 2.6 periods past the last fast edge | the first tracking edge is put 110 ps before a divider edge that finds the PFD idle |
| Tracking | transistor deck, 40 cycles | time errors, power, tones |
| Model step | behavioural deck, 1 ps cap, placement and tracking | the same start error, the model's time errors |

Both tracking decks run the logic's manual start. Two reference edges with rst_n low reset the logic, and from the fifth edge the port writes CTRL (enable, relock and manual), BAND, WORD and GAIN. ben rises three edges after the CTRL write, en nineteen after it with BAND and WORD on the lines, and the filter tracks from the twenty-seventh edge on the comparison of the twenty-sixth, which is the first tracking edge. Until then the logic only counts and the filter holds its preset, so every reference edge before the first tracking edge comes at 0.25 ns, and the cycle into that edge is stretched so that it holds one divider edge. The ring therefore runs for about 6 ns before tracking, which settles vreg (0.3 to 0.8 ns).

The bench holds ben high from the start with the bias nodes at their operating point, and ORs its hold with the logic's ben. With ben from the logic alone, vbn fell from 0.46 to 0.26 V in the 2 ns before ben rose, was still 60 mV low 12 ns later, and the oscillator ran 30 MHz slow. The supplies ramp from zero in 20 ps, because the dynamic PFD has no operating point of its own, and a longer ramp sags the bias. A placement run up to the tracking edge has the same history as the tracking run, so the ring, which starts from its stopped state when en rises, reaches the tracking edge alike in both.

The reference is a PWL source with 20 ps edges behind 100 Ω and two kit inverters on a supply of their own. The logic's lines leave d_cosim through dac_bridge (20 ps edges) and 100 Ω, one bridge a line, and its inputs enter through adc_bridge at half the supply. The output gate drives 20 fF.

## Figures

| Figure | Definition |
|---|---|
| start_error_ps | fb crossing minus ref crossing of half the supply at the PFD inputs, at the first tracking edge (a lagging fb is positive) |
| settled_error_ps | largest absolute time error over the last ten of the 40 cycles |
| drift_ps | size of the slope of a least-squares line through the time errors of the last ten cycles, ps a cycle |
| power_mw | mean power from the IP supply over the last ten cycles, reference buffer excluded |
| step_error_pct | rms difference of the behavioural and the transistor time errors over the first 12 cycles, as a share of the transistor's start error, which the behavioural run is placed to match |
| spur_dbc | sideband at the reference offset of the phase of ck over the last 16 cycles |
| tone_dbc, tone_mhz | the largest other sideband over the same cycles and its offset |
| band, fine_word, gain | the calibration that the cold start ended with, with which the deck starts |

The phase of ck is the time of each rising edge less a least-squares line through them, so a steady frequency error is not a tone. A window of 16 cycles puts the reference offset and every tone of the modulator (multiples of f_ref/16, 15.6 MHz) on bins. The limit cycle near f_ref/6 falls between bins and can read up to about 4 dB low, and a loop still settling in the window shows as a tone at the first bin. Over 24 cycles at typical the first bin read −32 dBc, from the last of the settling, against −48 dBc over 16.

The bench exits non-zero when ngspice fails or stops short, when a waveform or event file is missing or garbled, when an edge it needs is missing, when the oscillator runs do not settle or do not bracket the target, or when the cold start does not lock. `loop.json` in the run folder keeps the per-cycle errors of both loops, the fine codes, the block figures and the CPU seconds, time points and load of every run.
