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
from dataclasses import dataclass  # noqa: E402
from pathlib import Path  # noqa: E402

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
for path in (ROOT, ROOT / "model", ROOT / "bench" / "common", ROOT / "bench" / "loop", ROOT / "bench" / "model"):
    sys.path.insert(0, str(path))

import behaviour  # noqa: E402
import corner as corners  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
import pll  # noqa: E402
from model import deck  # noqa: E402

STEP = 10.0
EDGE = 1e-9
SETTLE = 1e-6
HOLD = 10.0
RAMP_RATE = 5.0
SUPPLY_RANGE = (0.665, 0.735)
TAIL = 1e-6
TIMEOUT = 7200

# pushing at 3.0 GHz from the bands bench, MHz a mV
PUSHING = {"tt": 3.762, "ss": 3.732, "ff": 3.725}
PUSHING_FREQUENCY = 3.0e9

# the logic's lock test: |t| <= 2 codes, a run of 16 cycles
LOCK_CODE = 2
LOCK_RUN = 16
SATURATED = 16

# cycles after a band step over which its time error is taken
AFTER_BAND_STEP = 100

STAND_IN = ROOT / "model" / "blocks" / "bdco.sp"
STAND_IN_MODEL = ".model dco paltick_dco tau={dco_tau} sharp={dco_sharp}"
SUPPLY_LINE = "vip vdd 0 {vdd}"
ADDRESSES = (deck.BAND_STEP, deck.BAND_NOW, deck.STATUS, deck.GAIN_NOW, deck.COARSE_STEP)


def arguments(argv):
    parser = argparse.ArgumentParser(description="behavioural loop of paltick through a supply step and a supply ramp")
    parser.add_argument("--corner", required=True, help="corner of signoff/paltick.limits.toml")
    parser.add_argument("--ratio", type=int, default=pll.LOOP_RATIO)
    parser.add_argument("--blocks", type=Path,
                        help="model.json or loop.json of bench/model/pll.py at this corner and ratio; "
                             "without it the blocks and the cold start are run here")
    parser.add_argument("--test", choices=("step", "ramp", "both"), default="both")
    parser.add_argument("--pushing", type=float, help="MHz a mV at 3.0 GHz (the bands bench's figure of the corner)")
    parser.add_argument("--rate", type=float, default=RAMP_RATE, help="ramp rate, mV a us")
    parser.add_argument("--step", type=float, default=STEP, help="supply step, mV")
    parser.add_argument("--hold", type=float, default=HOLD, help="time between the step and the step back, us")
    parser.add_argument("--folder", type=Path)
    parser.add_argument("--osdi", type=Path, default=ROOT / "build" / "model" / "dco.osdi")
    parser.add_argument("--cosim", type=Path, default=ROOT / "build" / "cosim" / "paltick_logic.so")
    parser.add_argument("--workers", type=int, choices=(1, 2), default=2)
    return parser.parse_args(argv)


@dataclass
class Watch(deck.Schedule):
    """The cold start's schedule with WORD_NOW read every other cycle after the writes."""

    def address(self, index):
        if index in self.writes or self.reads_from is None or index < self.reads_from:
            return super().address(index)
        count = index - self.reads_from
        return deck.WORD_NOW if count % 2 == 0 else ADDRESSES[(count // 2) % len(ADDRESSES)]


def watch_schedule(ratio, stop):
    schedule, enable_edge = behaviour.cold_schedule(ratio)
    edges = behaviour.reference_edges(int(stop / deck.REF_PERIOD) + 8)
    return Watch(edges=edges, writes=schedule.writes, reset=schedule.reset, reads_from=schedule.reads_from), enable_edge


def step_profile(vdd, start, step=STEP * 1e-3, hold=HOLD * 1e-6):
    """Supply corners (time, volts): up by `step` at start, back after `hold`."""
    back = start + hold
    points = [(0.0, vdd), (start, vdd), (start + EDGE, vdd + step), (back, vdd + step), (back + EDGE, vdd)]
    return points, back + hold


def ramp_profile(vdd, start, rate):
    """Supply corners across the range and back to vdd, at `rate` V/s."""
    low, high = SUPPLY_RANGE
    turns = [vdd]
    for level in (high, low, vdd):
        if abs(level - turns[-1]) > 1e-9:
            turns.append(level)
    points, now = [(0.0, vdd), (start, vdd)], start
    for level in turns[1:]:
        now += abs(level - points[-1][1]) / rate
        points.append((now, level))
    return points, now + TAIL


def supply_at(points, when):
    times, levels = zip(*points)
    return np.interp(when, times, levels)


def pwl(points, vdd):
    values = " ".join(f"{when:.12g} " + ("{vdd}" if value == vdd else f"{value:.9g}") for when, value in points)
    return f"vip vdd 0 pwl({values})"


def replace_once(text, old, new, where):
    if text.count(old) != 1:
        raise measure.MeasureError(f"{where}: {old!r} found {text.count(old)} times, once expected")
    return text.replace(old, new)


def supply_deck(setup, schedule, folder, stop, points, vdd):
    """The behavioural loop deck with the supply from `points` and the oscillator's pushing on."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # the deck is edited here rather than in model/deck.py, so the model and loop benches' decks stay as they are
    stand_in = replace_once(STAND_IN.read_text(), STAND_IN_MODEL, STAND_IN_MODEL + " push={dco_push} vnom={vdd}",
                            STAND_IN)
    (folder / "bdco.sp").write_text(stand_in)
    text = deck.loop_deck(setup, schedule, folder, stop, vectors=())
    text = replace_once(text, f".include {STAND_IN}", f".include {(folder / 'bdco.sp').resolve()}", "loop deck")
    return replace_once(text, SUPPLY_LINE, pwl(points, vdd), "loop deck")


def check_model(osdi):
    """The pushing needs the oscillator model with push and vnom; an older one would ignore them."""
    path = Path(osdi)
    if not path.is_file():
        raise measure.MeasureError(f"missing {path} (run make model)")
    blob = path.read_bytes()
    if b"vnom\0" not in blob or b"push\0" not in blob:
        raise measure.MeasureError(f"{path} has no pushing parameters; compile a dco.va that has them")


def recorded(path, corner_name, ratio):
    """Blocks and cold start of an earlier pll.py run at the corner."""
    try:
        record = json.loads(Path(path).read_text())
        if record.get("corner") != corner_name or int(record.get("ratio", -1)) != ratio:
            raise measure.MeasureError(f"{path} is a run of {record.get('corner')} at N = {record.get('ratio')}")
        found = {"curve": oscillator.Curve(record["points"]), "steps": record["steps"],
                 "divider": record["divider"], "bias": record["bias"]}
        return found, record["cold"]
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise measure.MeasureError(f"{path}: no block record ({error})") from error


def parabola(params, band, word):
    low, middle, high = (params[f"{name}{band}"] for name in "lmh")
    x = word - 32
    return middle + x * (high - low) / 32 + x * x * (high - 2 * middle + low) / 512


def model_word(params, band, frequency):
    """Fine word of a band that puts the stand-in's table on frequency, by bisection over codes -32 to 95."""
    low, high = -32.0, 95.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if parabola(params, band, middle) < frequency else (low, middle)
    return (low + high) / 2


def cycle_table(signals):
    """One row a reference cycle: rising edge, fb minus ref, the tdc code and lead the logic samples at the
    falling edge, locked, and the band on the lines."""
    times, levels = signals["dref"]
    rises, falls = times[levels == 1], times[levels == 0]
    following = np.searchsorted(falls, rises, side="right")
    rises = rises[following < len(falls)]
    if len(rises) < 2:
        raise measure.MeasureError("fewer than two reference edges")
    sample = falls[following[following < len(falls)]] - 1e-12
    fb = signals["fb"][0][signals["fb"][1] == 1]
    if not len(fb):
        raise measure.MeasureError("no divider edge")
    index = np.clip(np.searchsorted(fb, rises), 1, len(fb)) - 1
    nearest = np.where(np.abs(fb[index] - rises) <= np.abs(fb[np.minimum(index + 1, len(fb) - 1)] - rises),
                       fb[index], fb[np.minimum(index + 1, len(fb) - 1)])
    error = np.where(np.abs(nearest - rises) < deck.REF_PERIOD / 2, nearest - rises, np.nan)
    code = sum((measure.level_at(signals[f"t{i}"], sample) == 1).astype(int) for i in range(deck.TDC_LINES))
    band = 8 * sum((measure.level_at(signals[f"c{i}"], sample) == 1).astype(int) for i in range(3))
    band = band + sum((measure.level_at(signals[f"m{i}"], sample) == 1).astype(int) for i in range(7))
    return {"edge": rises, "sample": sample, "error": error, "code": code,
            "lead": measure.level_at(signals["lead"], sample) == 1,
            "locked": measure.level_at(signals["dlocked"], sample) == 1, "band": band}


def register_reads(signals, schedule, first):
    """Registers read through the port from edge `first` on, {address: (times, values)}."""
    reads = {}
    for index in range(first, len(schedule.edges) - 1):
        sample = schedule.edges[index] + schedule.high(index)
        if sample > signals["dref"][0][-1]:
            break
        word = int(measure.word_at(signals, "drdata", 16, [sample])[0])
        if word < 0:
            raise measure.MeasureError(f"reg_rdata unknown at {sample:.6g} s")
        reads.setdefault(schedule.address(index), []).append((sample, word))
    return {address: (np.array([t for t, _ in rows]), np.array([v for _, v in rows])) for address, rows in reads.items()}


def read_before(reads, address, when):
    times, values = reads.get(address, ((), ()))
    index = int(np.searchsorted(times, when, side="right")) - 1
    if index < 0:
        raise measure.MeasureError(f"no read of register {address:#x} before {when:.6g} s")
    return int(values[index])


def read_after(reads, address, when):
    times, values = reads.get(address, ((), ()))
    index = int(np.searchsorted(times, when, side="left"))
    if index >= len(times):
        raise measure.MeasureError(f"no read of register {address:#x} after {when:.6g} s")
    return int(values[index])


def recovery(codes):
    """Cycles until the last code above the lock test, or None when fewer than a lock run of good codes follow."""
    codes = np.asarray(codes)
    if not len(codes):
        raise measure.MeasureError("no cycles in the window")
    large = np.nonzero(codes > LOCK_CODE)[0]
    if not len(large):
        return 0
    last = int(large[-1]) + 1
    return last if len(codes) - last >= LOCK_RUN else None


def longest_run(flags):
    best = run = 0
    for flag in flags:
        run = run + 1 if flag else 0
        best = max(best, run)
    return best


def disturbance(table, start, stop):
    """Largest time error, recovery, saturation and loss between two times, with the loop locked at start."""
    inside = (table["edge"] >= start) & (table["edge"] < stop)
    if not np.any(inside):
        raise measure.MeasureError(f"no reference cycle from {start:.6g} to {stop:.6g} s")
    locked = table["locked"][inside]
    if not locked[0]:
        raise measure.MeasureError(f"the loop is not locked at {start:.6g} s")
    lost = not np.all(locked)
    held = slice(0, int(np.argmin(locked)) if lost else len(locked))
    errors = table["error"][inside][held]
    if not np.any(np.isfinite(errors)):
        raise measure.MeasureError(f"no time error from {start:.6g} s")
    codes = table["code"][inside]
    relocked = np.nonzero(~locked[:-1] & locked[1:])[0]
    return {"error_ps": float(np.nanmax(np.abs(errors))) * 1e12, "lost": int(lost),
            "losses": int(np.sum(locked[:-1] & ~locked[1:])),
            "saturated_cycles": longest_run(codes[held] == SATURATED),
            "recover_cycles": None if lost else recovery(codes),
            "relock_us": (float(table["edge"][inside][relocked[0] + 1] - start) * 1e6 if lost and len(relocked)
                          else None),
            "locked_at_end": bool(locked[-1])}


def band_steps(table, reads, params, points, vdd, push, target, start, stop):
    """Every band change while locked: the shift of the integral against the step in use and the step the
    stand-in's table needs at the supply of the moment."""
    inside = np.nonzero((table["edge"] >= start) & (table["edge"] < stop))[0]
    rows = []
    for k in inside[:-1]:
        old, new = int(table["band"][k]), int(table["band"][k + 1])
        if old == new or not (table["locked"][k] and table["locked"][k + 1]):
            continue
        up = new > old
        before = read_before(reads, deck.WORD_NOW, table["sample"][k] + 1e-12) / 16
        after = read_after(reads, deck.WORD_NOW, table["sample"][k + 1] - 1e-12) / 16
        in_use = read_before(reads, deck.BAND_STEP, table["sample"][k] + 1e-12)
        coarse = read_before(reads, deck.COARSE_STEP, table["sample"][k] + 1e-12)
        at_coarse = (coarse >> 10) & 0x1F == max(old, new)
        frequency = target / (1 + push * (supply_at(points, table["edge"][k + 1]) - vdd))
        needed = model_word(params, old, frequency) - model_word(params, new, frequency)
        end = min(k + 1 + AFTER_BAND_STEP, len(table["edge"]))
        unlocked = np.nonzero(~table["locked"][k + 1:end])[0]
        following = slice(k + 1, k + 1 + int(unlocked[0]) if len(unlocked) else end)
        errors = table["error"][following]
        rows.append({"time_us": float(table["edge"][k + 1]) * 1e6, "from": old, "to": new,
                     "shift_codes": (before - after) if up else (after - before),
                     "coarse": int(at_coarse),
                     "kcal_codes": ((coarse & 0x3FF) / 16 if at_coarse
                                    else ((in_use >> 8) if up else (in_use & 0xFF)) / 4),
                     "needed_codes": abs(needed),
                     "supply_mv": float(supply_at(points, table["edge"][k + 1])) * 1e3,
                     "error_ps": float(np.nanmax(np.abs(errors))) * 1e12 if np.any(np.isfinite(errors)) else math.nan,
                     "largest_code": int(np.max(table["code"][following]))})
    return rows


def correction_mhz(table, reads, params, start, stop, span=100e-9):
    """Change of the stand-in's frequency, at the band on the lines and the word read back, averaged over
    `span` before each time."""
    def frequency(when):
        times, words = reads[deck.WORD_NOW]
        chosen = np.nonzero((times > when - span) & (times <= when))[0]
        if not len(chosen):
            raise measure.MeasureError(f"no read of WORD_NOW before {when:.6g} s")
        rows = np.clip(np.searchsorted(table["sample"], times[chosen], side="right") - 1, 0, None)
        return np.mean([parabola(params, int(table["band"][row]), words[read] / 16)
                        for row, read in zip(rows, chosen)])
    return (frequency(stop) - frequency(start)) / 1e6


def run_case(name, setup, folder, ratio, vdd, points, stop, lock_time):
    schedule, enable_edge = watch_schedule(ratio, stop)
    if points[1][0] <= lock_time:
        raise measure.MeasureError(f"{name}: the supply moves at {points[1][0]:.6g} s, before lock")
    deck.run(supply_deck(setup, schedule, folder, stop, points, vdd), folder, TIMEOUT, name, wave=False)
    names = (["dref", "dlocked", "fb", "lead"] + [f"t{i}" for i in range(deck.TDC_LINES)]
             + [f"drdata{i}" for i in range(16)] + ["c0", "c1", "c2"] + [f"m{i}" for i in range(7)])
    signals = measure.read_vcds(sorted(Path(folder).glob("logic*.vcd")), names)
    if signals["dref"][0][-1] < stop - deck.REF_PERIOD:
        raise measure.MeasureError(f"{name}: events end at {signals['dref'][0][-1]:.6g} s, before {stop:.6g} s")
    rises = signals["dlocked"][0][signals["dlocked"][1] == 1]
    if not len(rises) or rises[0] > points[1][0] - LOCK_RUN * deck.REF_PERIOD:
        raise measure.MeasureError(f"{name}: not locked {LOCK_RUN} cycles before the supply moves")
    table = cycle_table(signals)
    reads = register_reads(signals, schedule, schedule.reads_from)
    return {"table": table, "reads": reads, "lock": float(rises[0]), "enabled": schedule.edges[enable_edge]}


def locked_at(table, when):
    index = int(np.searchsorted(table["edge"], when))
    return index < len(table["edge"]) and bool(table["locked"][index])


def step_figures(result, points, params, push, vdd, target):
    """Each supply edge that finds the loop locked: its time error, recovery or loss and relock, and the
    change of the stand-in's frequency from before the edge to the end of its window."""
    table, reads = result["table"], result["reads"]
    up, back = points[1][0], points[3][0]
    stop = back + (back - up)
    before = disturbance(table, up - 100 * deck.REF_PERIOD, up)
    figures = {"step_mv": (points[2][1] - points[1][1]) * 1e3, "hold_us": (back - up) * 1e6,
               "locked_error_ps": before["error_ps"]}
    for label, start, end in (("step_up", up, back), ("step_down", back, stop)):
        figures[f"{label}_locked"] = int(locked_at(table, start))
        if not figures[f"{label}_locked"]:
            continue
        found = disturbance(table, start, end)
        figures[f"{label}_error_ps"] = found["error_ps"]
        figures[f"{label}_lost"] = found["lost"]
        figures[f"{label}_saturated_cycles"] = found["saturated_cycles"]
        figures[f"{label}_recovered"] = int(found["recover_cycles"] is not None)
        if found["recover_cycles"] is not None:
            figures[f"{label}_recover_cycles"] = found["recover_cycles"]
        if found["relock_us"] is not None:
            figures[f"{label}_relock_us"] = found["relock_us"]
        if found["locked_at_end"]:
            figures[f"{label}_correction_mhz"] = correction_mhz(table, reads, params, start, end)
    moves = band_steps(table, reads, params, points, vdd, push, target, up, stop)
    return figures, moves


def ramp_figures(result, points, params, push, vdd, target, rate):
    table, reads = result["table"], result["reads"]
    start, end = points[1][0], points[-1][0] + TAIL
    found = disturbance(table, start, end)
    inside = (table["edge"] >= start) & (table["edge"] < end)
    figures = {"ramp_rate_mv_per_us": rate, "ramp_us": (points[-1][0] - start) * 1e6,
               "ramp_error_ps": found["error_ps"], "ramp_lost": found["lost"], "ramp_losses": found["losses"],
               "ramp_saturated_cycles": found["saturated_cycles"],
               "ramp_band_low": int(np.min(table["band"][inside])), "ramp_band_high": int(np.max(table["band"][inside]))}
    moves = band_steps(table, reads, params, points, vdd, push, target, start, end)
    return figures, moves


def band_lines(prefix, moves):
    lines = [f"{prefix}_band_steps = {len(moves)}"]
    for number, move in enumerate(moves):
        for key in ("time_us", "from", "to", "supply_mv", "shift_codes", "coarse", "kcal_codes", "needed_codes",
                    "error_ps", "largest_code"):
            value = move[key]
            if isinstance(value, float) and not math.isfinite(value):
                raise measure.MeasureError(f"{prefix} band step {number}: {key} is not finite")
            lines.append(f"{prefix}_band_step{number}_{key} = {value:.3f}" if isinstance(value, float)
                         else f"{prefix}_band_step{number}_{key} = {value}")
    return lines


def main(argv=None):
    args = arguments(argv)
    table = corners.corners()
    if args.corner not in table:
        print(f"supply: unknown corner {args.corner}", file=sys.stderr)
        return 1
    corner = table[args.corner]
    vdd, target = float(corner["vdd"]), args.ratio * pll.REF_FREQUENCY
    pushing = args.pushing if args.pushing is not None else PUSHING.get(corner["process"])
    if pushing is None:
        print(f"supply: no pushing figure for process {corner['process']}, give --pushing", file=sys.stderr)
        return 1
    push = pushing * 1e9 / PUSHING_FREQUENCY
    folder = (args.folder or ROOT / "runs" / "local" / "supply" / f"{args.corner}_n{args.ratio}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corners.header(args.corner))
    (folder / ".spiceinit").write_text(corners.spiceinit())
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    step = pll.MAX_STEP.get(corner["process"], pll.DEFAULT_STEP)
    setup = deck.Setup(header=folder / "header.spice", cosim=args.cosim.resolve(), osdi=args.osdi.resolve(),
                       max_step=step)
    started, load = time.time(), os.getloadavg()[0]
    lines, record = [], {"corner": args.corner, "ratio": args.ratio, "pushing_mhz_per_mv": pushing, "push": push}

    try:
        if not 8 <= args.ratio <= 12 or not 0 < args.rate <= 100 or not 0 < args.step <= 50 or args.hold < 1:
            raise measure.MeasureError("ratio outside 8 to 12, rate outside 0 to 100 mV a us, step outside 0 to "
                                       "50 mV or hold under 1 us")
        check_model(args.osdi)
        pll.check_inputs(setup, "model", args.ratio)
        if args.blocks:
            found, cold = recorded(args.blocks, args.corner, args.ratio)
        else:
            found = pll.blocks(setup, folder, vdd, args.ratio, args.workers)
        params = pll.stand_in_params(found)
        model_setup = deck.Setup(header=setup.header, models=frozenset(deck.BLOCKS), params=params,
                                 cosim=setup.cosim, osdi=setup.osdi, max_step=pll.COLD_STEP)
        if not args.blocks:
            cold = behaviour.cold_start(model_setup, folder / "cold", args.ratio, vdd)[0]
        model_setup.params = {**params, "dco_push": push}
        start = cold["lock"] + SETTLE

        cases = {}
        if args.test in ("step", "both"):
            cases["step"] = step_profile(vdd, start, args.step * 1e-3, args.hold * 1e-6)
        if args.test in ("ramp", "both"):
            cases["ramp"] = ramp_profile(vdd, start, args.rate * 1e3)
        with ThreadPoolExecutor(max_workers=args.workers) as pool:
            jobs = {name: pool.submit(run_case, name, model_setup, folder / name, args.ratio, vdd, points, stop,
                                      cold["lock"]) for name, (points, stop) in cases.items()}
            results = {name: job.result() for name, job in jobs.items()}

        lines += [f"pushing_mhz_per_mv = {pushing:.4f}", f"push_per_v = {push:.5f}",
                  f"band = {cold['band']}", f"fine_word = {cold['word']:.4f}", f"gain = {cold['gain']}",
                  f"band_step_down_codes = {(cold['band_step'] & 0xFF) / 4:.2f}",
                  f"band_step_up_codes = {(cold['band_step'] >> 8) / 4:.2f}"]
        for name, result in results.items():
            points = cases[name][0]
            lines.append(f"{name}_lock_us = {(result['lock'] - result['enabled']) * 1e6:.3f}")
            coarse = read_before(result["reads"], deck.COARSE_STEP, points[1][0])
            lines += [f"{name}_coarse_upper_band = {(coarse >> 10) & 0x1F}",
                      f"{name}_coarse_step_codes = {(coarse & 0x3FF) / 16:.2f}",
                      f"{name}_coarse_measured = {0 if coarse >> 15 else 1}"]
            if name == "step":
                figures, moves = step_figures(result, points, params, push, vdd, target)
            else:
                figures, moves = ramp_figures(result, points, params, push, vdd, target, args.rate)
            for key, value in figures.items():
                if not math.isfinite(value):
                    raise measure.MeasureError(f"figure {key} is not finite")
                lines.append(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")
            lines += band_lines(name, moves)
            record[name] = {"figures": figures, "moves": moves, "supply": points,
                            "errors_ps": (result["table"]["error"] * 1e12).tolist(),
                            "codes": result["table"]["code"].tolist(), "bands": result["table"]["band"].tolist(),
                            "edges": result["table"]["edge"].tolist()}
    except (deck.SimulationError, measure.MeasureError, ValueError, RuntimeError) as error:
        print(f"supply: {error}", file=sys.stderr)
        return 1

    costs = pll.cost_table(folder)
    record.update({"cost": costs, "wall_s": time.time() - started, "load": [load, os.getloadavg()[0]]})
    (folder / "supply.json").write_text(json.dumps(record, indent=1, default=pll.jsonable))
    lines.append(f"cpu_min = {sum(row['cpu_s'] for row in costs.values()) / 60:.2f}")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
