#!/usr/bin/env python3
import os

# one thread for numpy's linear algebra, which stalls on a loaded machine otherwise
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import argparse  # noqa: E402
import json  # noqa: E402
import math  # noqa: E402
import sys  # noqa: E402
import time  # noqa: E402
from concurrent.futures import ThreadPoolExecutor  # noqa: E402
from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "model", ROOT / "bench" / "common", ROOT / "bench" / "loop", ROOT / "bench" / "model"):
    sys.path.insert(0, str(path))

import behaviour  # noqa: E402
import corner as corners  # noqa: E402
import detector  # noqa: E402
import divider  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import track  # noqa: E402
import zdomain  # noqa: E402
from model import deck  # noqa: E402

REF_FREQUENCY = 1 / deck.REF_PERIOD
COLD_STEP = 4e-12
BEHAVIOURAL_STEP = 1e-12

LOOP_RATIO = 12
STIMULUS_LSB = 4

# time step cap of every transistor run: at the fast process the loop deck stops on "timestep too
# small" at 4 ps and at 3 ps (0.12 ns into the run, and 10.5 ns in with gear). at 4 ps the typical and
# slow corners take about a fifth fewer iterations, but their spur moves by over a quarter of its margin
MAX_STEP = {"ff": 2.5e-12}
DEFAULT_STEP = 3e-12

# tones over the last 16 cycles, which put the reference offset and every tone of the modulator
# (multiples of f_ref/16) on bins
TONE_CYCLES = 16


def arguments(argv):
    parser = argparse.ArgumentParser(description="block measurements, behavioural loop and transistor loop of paltick")
    parser.add_argument("bench", choices=("model", "loop"))
    parser.add_argument("--corner", help="corner of signoff/paltick.limits.toml, outside signoff")
    parser.add_argument("--ratio", type=int, help="division ratio outside signoff (model: 8 to 12, loop: 12)")
    parser.add_argument("--folder", type=Path, help="run folder outside signoff")
    parser.add_argument("--cosim", type=Path, default=ROOT / "build" / "cosim" / "paltick_logic.so")
    parser.add_argument("--max-step", type=float, help="time step cap of the transistor runs (3 ps, 2.5 ps at ff)")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=os.environ.get("PALTICK_WORKERS", "2"),
                        help="ngspice runs at once (the tdc and divider beside the oscillator runs)")
    parser.add_argument("--no-jitter", action="store_true", help="leave out the noise budget")
    args = parser.parse_args(argv)
    if args.workers not in (1, 2):
        parser.error(f"workers {args.workers} from PALTICK_WORKERS, 1 or 2 allowed")
    return args


def environment(args):
    """Setup of the transistor runs, run folder, supply, corner name and ratio."""
    if "SIGNOFF_HEADER" in os.environ:
        if args.corner or args.folder:
            raise SystemExit("under signoff the corner and the folder come from the environment")
        ratio = int(float(os.environ.get("SIGNOFF_RATIO", LOOP_RATIO)))
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        step = args.max_step or MAX_STEP.get(os.environ.get("SIGNOFF_PROCESS", ""), DEFAULT_STEP)
        setup = deck.Setup(header=Path(os.environ["SIGNOFF_HEADER"]), netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                           cosim=args.cosim, max_step=step)
        return setup, folder, float(os.environ["SIGNOFF_VDD"]), os.environ.get("SIGNOFF_CORNER", "?"), ratio
    if not args.corner:
        raise SystemExit("give --corner outside signoff")
    ratio = args.ratio or LOOP_RATIO
    folder = (args.folder or ROOT / "runs" / "local" / args.bench / f"{args.corner}_n{ratio}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(args.corner))
    (folder / ".spiceinit").write_text(corners.spiceinit())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    corner = corners.corners()[args.corner]
    step = args.max_step or MAX_STEP.get(corner["process"], DEFAULT_STEP)
    setup = deck.Setup(header=folder / "header.spice", cosim=args.cosim, max_step=step)
    return setup, folder, float(corner["vdd"]), args.corner, ratio


def check_inputs(setup, bench, ratio):
    if not 8 <= ratio <= 12 or (bench == "loop" and ratio != LOOP_RATIO):
        raise measure.MeasureError(f"ratio {ratio} is outside what the {bench} bench runs")
    missing = [path for path in (setup.cosim, setup.osdi, setup.header, setup.netlist)
               if path and not Path(path).is_file()]
    if missing:
        raise measure.MeasureError(f"missing {', '.join(str(path) for path in missing)} (run make)")
    if setup.netlist is not None:
        text = Path(setup.netlist).read_text(errors="replace").lower()
        absent = [leaf for block in deck.BLOCKS for leaf in deck.LEAVES.get(block, (block,))
                  if f".subckt {leaf} " not in text]
        if absent:
            raise measure.MeasureError(f"{setup.netlist} lacks {', '.join(absent)}; the bench's cell must list every leaf")


def detector_and_divider(setup, folder, vdd, ratio):
    steps, rows, cost = detector.measure_steps(setup, folder / "tdc", vdd)
    return steps, rows, cost, divider.delays(setup, folder / "div", ratio, vdd)


def blocks(setup, folder, vdd, ratio, workers):
    """Oscillator points and curve, tdc steps and divider delay at this corner and ratio."""
    target = ratio * REF_FREQUENCY
    bias = deck.bias_point(setup, folder / "bias")
    with ThreadPoolExecutor(max_workers=1) as pool:
        side = pool.submit(detector_and_divider, setup, folder, vdd, ratio) if workers > 1 else None
        curve, search_band, points = oscillator.table(setup, folder / "dco", bias, vdd, target, max(1, workers - 1))
        steps, rows, tdc_cost, div = side.result() if side else detector_and_divider(setup, folder, vdd, ratio)
    oscillator.check_target(curve, target)
    band, word = oscillator.lock_band(curve, search_band, target)
    return {"bias": bias, "curve": curve, "points": points, "band": band, "word": word,
            "k_fine": curve.fine_step(band, word), "steps": steps, "tdc_rows": rows, "tdc_cost": tdc_cost,
            "divider": div}


def stand_in_setup(setup, found):
    return deck.Setup(header=setup.header, models=frozenset(deck.BLOCKS), params=stand_in_params(found),
                      cosim=setup.cosim, osdi=setup.osdi, max_step=COLD_STEP)




def stand_in_params(found):
    params = dict(deck.MODEL_DEFAULTS)
    params.update(found["curve"].params())
    for name in ("late", "early"):
        positions = found["steps"][name]
        for k, position in enumerate(positions):
            params[f"tdc_{name}{k}"] = position - (positions[k - 1] if k else 0.0)
    params["tdc_flip"] = found["steps"]["flip"]
    # the stand-in's state flops add 1 ps to its fb delay
    params["div_delay"] = max(found["divider"]["delay"] - 1e-12, 1e-12)
    return params


def quantiser(found):
    steps = found["steps"]
    return zdomain.Quantiser(tuple(steps["late"]), tuple(steps["early"]), steps["flip"])


def t_lsb(found):
    return quantiser(found).lsb


def calibrated_loop(found, gain, ratio, k_fine=None):
    """The loop with the gains that a scale register of `gain` (Q4.8) puts in the filter."""
    kp, ki = zdomain.from_fixed((zdomain.KP_NOMINAL * gain + 128) >> 8, (zdomain.KI_NOMINAL * gain + 128) >> 8)
    return zdomain.Loop(kp, ki, ratio, REF_FREQUENCY, k_fine or found["k_fine"], t_lsb(found))


def swept_bandwidth(loop, quantise, amplitude, cycles=4096):
    """-3 dB point of the quantised loop driven by a reference phase tone of the given amplitude (s)."""
    def magnitude(freq):
        return zdomain.tone_response(loop, freq, amplitude, cycles, quantise)

    low, high = 0.2 * zdomain.response(loop)[0], 3 * zdomain.response(loop)[0]
    if magnitude(low) ** 2 < 0.5 or magnitude(high) ** 2 > 0.5:
        raise measure.MeasureError("the quantised loop does not cross -3 dB in the swept range")
    for _ in range(24):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) ** 2 >= 0.5 else (low, middle)
    return math.sqrt(low * high)


def model_figures(found, cold, ratio, folder, setup, args):
    loop = calibrated_loop(found, cold["gain"], ratio, found["curve"].fine_step(cold["band"], cold["word"]))
    bandwidth, peaking = zdomain.response(loop)
    checked = swept_bandwidth(loop, quantiser(found), STIMULUS_LSB * t_lsb(found))
    figures = {"lock_us": cold["lock_s"] * 1e6, "bw_mhz": bandwidth / 1e6, "peaking_db": peaking,
               "bw_check_mhz": checked / 1e6}

    # the tdc's extreme mismatch seeds, each with the gain scale of its own behavioural cold start
    import mismatch

    def calibrate(seeded, name, vdd):
        # a seed whose cold start does not lock is a finding of the mismatch run, printed as such
        try:
            seed_cold = behaviour.cold_start(stand_in_setup(setup, seeded), folder / f"cold_{name}", ratio, vdd)[0]
        except measure.MeasureError as error:
            if not str(error).startswith("no lock"):
                raise
            print(f"model: the cold start at the {name.replace('_', ' ')} did not lock: {error}", file=sys.stderr)
            return None
        return zdomain.response(calibrated_loop(seeded, seed_cold["gain"], ratio,
                                                seeded["curve"].fine_step(seed_cold["band"], seed_cold["word"])))

    figures.update(mismatch.seed_figures(setup, folder / "mismatch", found, calibrate)[0])
    if ratio == LOOP_RATIO and not args.no_jitter:
        import clkbuf_noise
        import noise
        import ring_noise

        ring = ring_noise.measure(setup.header, folder / "noise", netlist=setup.netlist, band=cold["band"],
                                  fine=int(round(cold["word"])), target=ratio * REF_FREQUENCY,
                                  extra=clkbuf_noise.wave_nodes(setup.netlist))
        buffer = clkbuf_noise.measure(setup.header, folder / "noise", ring, netlist=setup.netlist)
        budget = noise.budget(ring, loop, buffer)
        figures["jitter_ps"] = budget["random_ps"]
        figures["jitter_dco_ps"] = budget["dco_ps"]
        figures["jitter_clkbuf_ps"] = budget["sources"]["clkbuf"]
        figures["jitter_assumed_ps"] = budget["assumed_ps"]
        figures["limit_cycle_ps"] = budget["limit_cycle_ps"]
        figures["tone_ps"] = budget["tone_ps"]
        figures["jitter_total_ps"] = budget["total_ps"]
        cpu = sum(ring["cpu_s"].values()) + sum(buffer["cpu_s"].values())
        figures["noise_cpu_min"] = cpu / 60
        (folder / "noise").mkdir(parents=True, exist_ok=True)
        (folder / "noise" / "budget.json").write_text(json.dumps(noise.summary_record(budget, loop, cpu), indent=1))
        print(noise.table(budget), file=sys.stderr)
    return figures


def behavioural_runner(setup, vdd, timeout):
    """Runs of the behavioural loop; ref and fb edges are the logic-level events the stand-ins see."""
    def run_deck(schedule, folder, stop, vectors, name):
        text = deck.loop_deck(setup, schedule, folder, stop, vectors=())
        deck.run(text, folder, timeout, name, wave=False)
        signals = measure.read_vcds(sorted(Path(folder).glob("logic*.vcd")), ["dref", "fb"])
        return {name: signals[signal][0][signals[signal][1] == 1] for name, signal in (("ref", "dref"), ("fb", "fb"))}
    return run_deck


def transistor_runner(setup, bias, vdd, timeout):
    def run_deck(schedule, folder, stop, vectors, name):
        text = deck.loop_deck(setup, schedule, folder, stop, bias=bias, vectors=vectors)
        wave = measure.read_wave(deck.run(text, folder, timeout, name), list(vectors))
        measure.check_stop(wave, stop, folder)
        edges = {"wave": wave}
        for node in ("ref", "fb"):
            edges[node] = measure.rising_edges(wave["time"], wave[f"v({node})"], vdd / 2)
        return edges
    return run_deck


def loop_figures(setup, model_setup, found, cold, folder, vdd):
    band, word, gain = cold["band"], round(cold["word"] * 16), cold["gain"]

    # transistors
    runner = transistor_runner(setup, found["bias"], vdd, track.TIMEOUT)
    track_time, last_fast, fb_period, placed = track.place(runner, folder / "place", band, word, gain, vdd,
                                                           ("v(ref)", "v(fb)", "v(en)"))
    before_en = track.manual_schedule(band, word, gain, cycles=0).edges[track.EN_EDGE - 1]
    en_rise = measure.rise_time(placed["wave"]["time"], placed["wave"]["v(en)"], vdd, before_en)
    vectors = ("v(ref)", "v(fb)", "i(vip)", "v(xpll.ck)")
    run, schedule, edges, errors = track.run_tracking(runner, folder / "track", band, word, gain, track_time,
                                                      last_fast, vectors)
    wave = run["wave"]
    result = measure.figures(wave, vdd, track_time, track.CYCLES, deck.REF_PERIOD)[0]
    following = schedule.edges[track.TRACK_EDGE + track.CYCLES]
    ck = measure.rising_edges(wave["time"], wave["v(xpll.ck)"], vdd / 2)
    (_, spur), (tone_offset, tone) = measure.tones(ck[ck < following], deck.REF_PERIOD, TONE_CYCLES)
    lines = measure.read_vcds(sorted((folder / "track").glob("logic*.vcd")),
                              ["dlocked"] + [f"lf{i}" for i in range(deck.FINE_LINES)])
    locked = measure.locked_cycle(run["ref"], lines["dlocked"], track_time, deck.REF_PERIOD)
    fine = sum(measure.level_at(lines[f"lf{i}"], edges + 0.5e-9) for i in range(deck.FINE_LINES))

    # the same start and phase step on the behavioural loop
    model_runner = behavioural_runner(model_setup, vdd, track.TIMEOUT)
    model_track, model_last, _, _ = track.place(model_runner, folder / "model_place", band, word, gain, vdd)
    model_track += track.TARGET_LAG - errors[0]
    model_run, _, _, model_errors = track.run_tracking(model_runner, folder / "model_track", band, word, gain,
                                                       model_track, model_last, ("v(ref)", "v(fb)"))
    figures = {**result, "drift_ps": measure.drift(errors) * 1e12,
               "step_error_pct": 100 * measure.step_error(model_errors, errors, errors[0]),
               "spur_dbc": spur, "tone_dbc": tone, "tone_mhz": tone_offset / 1e6, "locked_rose": int(locked is not None)}
    if locked is None:
        print(f"loop: locked did not rise in the {track.CYCLES} tracking cycles", file=sys.stderr)
    else:
        figures["locked_cycle"] = locked

    # the model's lock is kept for comparison only, so a model that does not lock leaves its reason
    try:
        model_lines = measure.read_vcds(sorted((folder / "model_track").glob("logic*.vcd")), ["dlocked"])
        model_locked = measure.locked_cycle(model_run["ref"], model_lines["dlocked"], model_track, deck.REF_PERIOD)
    except measure.MeasureError as error:
        model_locked = str(error)
    record = {"edges": list(edges), "errors": list(errors), "model_errors": list(model_errors),
              "fine": [int(code) for code in fine], "word": word / 16, "track_time": track_time,
              "last_fast": last_fast, "model_track_time": model_track, "model_last_fast": model_last,
              "fb_period": fb_period, "model_locked_cycle": model_locked, "en_rise": en_rise}
    return figures, record


def jsonable(value):
    return value.tolist() if hasattr(value, "tolist") else float(value)


def cost_table(folder):
    """CPU seconds, timepoints and load of every ngspice run under the folder."""
    rows = {}
    for record in sorted(Path(folder).rglob("*.cost.json")):
        rows[str(record.relative_to(folder))] = json.loads(record.read_text())
    return rows


def main(argv=None):
    args = arguments(argv)
    setup, folder, vdd, corner_name, ratio = environment(args)
    started = time.time()

    # a reused folder keeps the cost records of an earlier run, which cpu_min must not count
    for old in folder.rglob("*.cost.json"):
        old.unlink()
    try:
        check_inputs(setup, args.bench, ratio)
        found = blocks(setup, folder, vdd, ratio, args.workers)
        cold = behaviour.cold_start(stand_in_setup(setup, found), folder / "cold", ratio, vdd)[0]
        model_setup = stand_in_setup(setup, found)
        if args.bench == "model":
            figures = model_figures(found, cold, ratio, folder, setup, args)
            record = {}
        else:
            model_setup.max_step = BEHAVIOURAL_STEP
            figures, record = loop_figures(setup, model_setup, found, cold, folder, vdd)
    except (deck.SimulationError, measure.MeasureError, ValueError, RuntimeError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    record.update({"corner": corner_name, "ratio": ratio, "figures": figures, "cold": cold,
                   "points": found["points"], "steps": found["steps"], "tdc_rows": found["tdc_rows"],
                   "lock_band": found["band"], "lock_word": found["word"], "k_fine": found["k_fine"],
                   "divider": found["divider"], "bias": found["bias"],
                   "cost": cost_table(folder), "wall_s": time.time() - started})
    (folder / f"{args.bench}.json").write_text(json.dumps(record, indent=1, default=jsonable))

    # every ngspice run of this bench goes to the log, which signoff keeps
    for name, row in record["cost"].items():
        steps = "operating point" if not row["iterations"] else \
            f"{row['timepoints']} points, {row['iterations']} iterations, " \
            f"{1000 * row['cpu_s'] / row['iterations']:.2f} ms an iteration"
        size = f"{row['program_mb']:.0f} MB peak size, " if row.get("program_mb") else ""
        print(f"{args.bench}: ran {name.removesuffix('.cost.json')} in this run, {row['cpu_s']:.1f} CPU s, {steps}, "
              f"{size}load {row['load']:.1f}", file=sys.stderr)
    if "en_rise" in record:
        print(f"{args.bench}: en rises from 10 to 90 % in {record['en_rise'] * 1e12:.0f} ps", file=sys.stderr)
    print(f"band = {cold['band']}")
    print(f"fine_word = {cold['word']:.4f}")
    print(f"gain = {cold['gain']}")
    print(f"k_fine_mhz = {found['curve'].fine_step(cold['band'], cold['word']) / 1e6:.4f}")
    print(f"t_lsb_ps = {t_lsb(found) * 1e12:.3f}")
    print(f"cpu_min = {sum(row['cpu_s'] for row in record['cost'].values()) / 60:.2f}")
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{args.bench}: figure {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
