#!/usr/bin/env python3
"""Output gate driven by the ring through clkbuf: reset at four phases, stop, restart, enable and disable phases."""

import argparse
import math
import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "bench" / "common"))
import corner  # noqa: E402
import ngspice  # noqa: E402
import pulses  # noqa: E402

DRIVER = ROOT / "bench" / "common" / "driver.sp"

CELLS = ("btro", "wtrn", "bias", "coast", "clkbuf", "clkgate")
RATIO = 12
REF_PERIOD = 4e-9
TARGET = RATIO / REF_PERIOD

# schedule: reference cycles where the logic sets the time, ck periods elsewhere
RAMP = 0.5e-9
REF_FIRST = 1e-9
BIAS_CYCLES = 16
PHASES = 16
SPACING = 4
PHASE_STEP = 1 / 30
RUN_CYCLES = 8
STOP_CYCLES = 2
RESTART_CYCLES = 4
RESETS = 4
BRANCH_LEAD = 0.3e-9
TAIL = 5e-9
EDGE = 20e-12

# line codes after a reset and after a stop
RESET_CODE = (0, 0)
STOP_CODE = (16, 32)

# the logic raises oe at the 41st reference edge after it raises en at the 2nd edge of START
# (six more edges of START, then 32 good samples in SETTLE and oe's own flop), in manual mode, its
# shortest sequence. A reset can come at any time, so the reset runs branch off soon after an
# earlier oe rise, once the ring has started.
START_WAIT = 39
START_CHECK = 5

# tuning runs start from the bias operating point with vreg near its running level
TUNE_SETTLE = 4.5e-9
TUNE_STOP = 8e-9
TUNE_VREG = 0.29
TUNE_RUNS = 6
BAND_CODES = 43

# first guesses of band, fine code and MHz a code at 3.0 GHz; the runs correct them
START = {"tt": (12, 49, 1.9), "ss": (20, 26, 1.05), "ff": (8, 40, 2.86)}

# a 4 ps cap wherever the ring runs, which binds at nearly every point. A 6 ps cap stopped with a time
# step too small at the fast corner 21 ns after en rose, and an 8 ps cap at the rise of en.
STEP = "4p"
# with the logic's port buffer on ben, a 20 ps cap stopped the bias start with a time step too small
# during the supply ramp at the fast corner, and with only the enable hold on ben a 10 ps cap stopped
# it where ben rises
QUIET_STEP = "5p"
EN_LEAD = 0.2e-9
JOIN_TOLERANCE = 1e-3
TIMEOUT = 1500
TUNE_TIMEOUT = 300

VECTORS = ["v(ck)", "v(oe)", "v(en)", "v(en_held)", "v(clk_out)", "v(vbn)", "v(tap)"]


Cost = namedtuple("Cost", "cpu iterations timepoints")


class BenchError(Exception):
    pass


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of signoff/paltick.limits.toml, outside signoff")
    parser.add_argument("--at", default="", help="corner overrides such as cwire=0.3e-15,temp=-40")
    parser.add_argument("--runs", type=Path, help="run folder outside signoff")
    parser.add_argument("--code", help="band and fine code, BAND:FINE, in place of the tuning runs")
    return parser.parse_args(argv)


def setup(args):
    """Run folder, include lines, supply and process letter, under signoff or from a corner name."""
    if os.environ.get("SIGNOFF_HEADER"):
        if args.corner or args.at:
            raise BenchError("under signoff the corner comes from the environment")
        ratio = int(float(os.environ.get("SIGNOFF_RATIO", RATIO)))
        if ratio != RATIO:
            raise BenchError(f"the gate bench runs at N = {RATIO} only, not {ratio}")
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        files = [Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])]
        vdd, process = float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_PROCESS"]
    else:
        name = args.corner or "tt_0p70v_25c"
        overrides = [part.split("=", 1) for part in args.at.split(",") if part]
        case = name + "".join("_" + part.replace("=", "") for part in args.at.split(",") if part)
        folder = (args.runs or ROOT / "runs" / "local" / "gate" / case).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "corner.spice").write_text(corner.header(name, overrides))
        files = [folder / "corner.spice"] + [ROOT / "spice" / f"{cell}.sp" for cell in CELLS]
        table = corner.corners()[name]
        vdd, process = float(dict(overrides).get("vdd", table["vdd"])), table["process"]
    missing = [str(path) for path in files + [DRIVER] if not path.is_file()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")
    subckt = re.compile(r"^\s*\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)
    defined = {name for path in files[1:] for name in subckt.findall(path.read_text(errors="replace"))}
    absent = [cell for cell in CELLS if cell not in defined]
    if absent:
        raise BenchError(f"the netlist lacks {', '.join(absent)}")

    # signoff leaves its own start-up file in the run folder
    init = folder / ".spiceinit"
    if not init.is_file() or "num_threads=1" not in init.read_text():
        init.write_text(corner.spiceinit())
    files.append(DRIVER)
    return folder, [f".include {path.resolve()}" for path in files], vdd, process


def run(folder, name, deck, stop, names=VECTORS, timeout=TIMEOUT):
    """One ngspice run in folder; returns its table and its cost."""
    (folder / f"{name}.txt").unlink(missing_ok=True)
    try:
        log, cpu = ngspice.run(folder, name, deck, timeout)
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None
    return pulses.read_table(folder / f"{name}.txt", names, stop), Cost(cpu, *ngspice.counts(log))


def names(stem, count):
    return " ".join(f"{stem}{k}" for k in range(count))


def code_levels(band, fine):
    if not (0 <= band <= 31 and 0 <= fine <= 63):
        raise BenchError(f"code out of range: band {band}, fine {fine}")
    coarse, medium = divmod(band, 8)
    high = {f"c{k}": k < coarse for k in range(3)}
    high.update({f"m{k}": k < medium for k in range(7)})
    high.update({f"f{k}": k < fine for k in range(63)})
    return high


def codes(band, fine, changes, start, stop):
    """Network lines over [start, stop): band and fine, then (time, band, fine) changes."""
    first = code_levels(band, fine)
    later = [(time, code_levels(b, f)) for time, b, f in changes]
    lines = []
    for line, on in first.items():
        level, edges = on, []
        for time, high in later:
            if high[line] != level:
                edges.append((time, high[line]))
                level = high[line]
        if any(start <= time < stop for time, _ in edges):
            lines += levels(line, edges, start, stop, initial=on, wire=False)
        else:
            now = ([on] + [high for time, high in edges if time < start])[-1]
            lines.append(f"R{line} {'logic' if now else '0'} {line} {{1k*rfactor}}")
    return lines


def levels(name, edges, start, stop, initial=False, wire=True):
    """A logic output over [start, stop): the flow's port buffer on the logic supply, driven by a PWL
    with 20 ps edges. The buffer inverts, so its input is the line's complement."""
    level = int(initial)
    for time, high in edges:
        if time < start:
            level = int(high)
    points = [(0.0, level)]
    for time, high in edges:
        if start <= time < stop:
            points += [(time - start, level), (time - start + EDGE, int(high))]
            level = int(high)
    points.append((stop - start, level))
    wave = " ".join(f"{time:.12g} {'0' if value else '{vdd}'}" for time, value in points)
    lines = [f"V{name} {name}s 0 pwl({wave})", f"X{name} logic 0 {name}s {name} logic_driver"]
    return lines + ([f"Cw{name} {name} 0 {{cwire*cfactor}}"] if wire else [])


def circuit(gate=True):
    lines = [
        "* held enables, oscillator with its bias",
        "Xcoast vdd 0 ben en ben_held en_held coast",
        "Cwbenheld ben_held 0 {cwire*cfactor}",
        "Cwenheld en_held 0 {cwire*cfactor}",
        "Xbias vdd 0 ben_held vbn bias",
        f"Xnet vdd 0 vreg en_held c0 c1 c2 {names('m', 7)}",
        f"+ {names('f', 63)} wtrn",
        "Xring vreg 0 vbn en_held tap btro",
        "Cwvbn vbn 0 {cwire*cfactor}",
        "Cwtap tap 0 {cwire*cfactor}",
        "",
        "* restorer, divider load and gate",
        "Xbuf vdd 0 en_held tap ck clkbuf",
    ]
    # the charge that div draws at its ck pin over half a 3 ghz period at typical
    lines += [
        "Cdiv ck 0 {1.1f*cfactor}",
        "Cwck ck 0 {cwire*cfactor}",
    ]
    if gate:
        lines += ["Xgate vdd 0 en_held ck oe clk_out clkgate",
                  "Cload clk_out 0 {20f*cfactor}",
                  "Cwout clk_out 0 {cwire*cfactor}"]
    return lines


def control(stop, vectors, table, step=STEP, state=None):
    # a run that hands on its state keeps every node, the others only what is read
    lines = [".options method=trap reltol=1e-3"] + ([] if state else [f".save {' '.join(vectors)}"])
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {step} {stop:.12g} 0 {step}", "rusage all", f"wrdata {table} {' '.join(vectors)}"]
    return lines + ([f"write {state}"] if state else []) + ["quit", ".endc", ".end"]


def bias_point(folder, includes):
    deck = ["* gate bench bias point", *includes,
            "Vdd vdd 0 {vdd}", "Vben ben 0 {vdd}", "Xbias vdd 0 ben vbn bias", "Cwvbn vbn 0 {cwire*cfactor}",
            ".control", "op", "print v(vbn)", "quit", ".endc", ".end"]
    try:
        log, _ = ngspice.run(folder, "bias_op", "\n".join(deck) + "\n", 300)
    except ngspice.RunError as error:
        raise BenchError(str(error)) from None
    found = re.search(r"^v\(vbn\) = (\S+)$", log, re.MULTILINE)
    if not found:
        raise BenchError(f"{folder / 'bias_op.sp'}: no operating point")
    vbn = float(found.group(1))
    if not 0.1 < vbn < 0.7:
        raise BenchError(f"bias operating point at vbn = {vbn:.4g} V, not started")
    return vbn


def frequency(folder, includes, band, fine, vbn, vdd):
    """ck frequency and cost of a short run at one code."""
    deck = [f"* gate bench tuning, band {band}, fine {fine}", *includes,
            "Vdd vdd 0 {vdd}", "Vlogic logic 0 {vdd}", "Rben logic ben {1k*rfactor}",
            *levels("en", [(10e-12, True)], 0.0, TUNE_STOP), *codes(band, fine, [], 0.0, TUNE_STOP), "",
            *circuit(gate=False),
            # the ring's held nodes are set too, because the operating point with en low did not
            # converge from vbn and vreg alone at the slow corner at -40 C
            f".ic v(vbn)={vbn:.6g} v(vreg)={TUNE_VREG} v(xring.b1)=0 v(xring.n1)=0",
            *control(TUNE_STOP, ["v(ck)"], f"tune_b{band}_f{fine}.txt")]
    waves, cost = run(folder, f"tune_b{band}_f{fine}", "\n".join(deck) + "\n", TUNE_STOP, ["v(ck)"], TUNE_TIMEOUT)
    edges = pulses.rising_edges(waves["time"], waves["v(ck)"], vdd / 2)
    edges = edges[edges > TUNE_SETTLE]
    if len(edges) < 7:
        raise BenchError(f"band {band}, fine {fine}: only {len(edges)} ck edges after settling")
    half = len(edges) // 2
    first = (edges[half] - edges[0]) / half
    second = (edges[-1] - edges[half]) / (len(edges) - 1 - half)
    if abs(second / first - 1) > 2e-3:
        raise BenchError(f"band {band}, fine {fine}: period still moving, {first:.5g} then {second:.5g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0]), cost


def tune(folder, includes, process, vdd):
    """Band and fine code nearest TARGET, from short runs at the corner."""
    band, fine, step = START.get(process.lower(), (13, 32, 2.0))
    slope = step * 1e6
    vbn = bias_point(folder, includes)
    measured, costs = {}, []
    for _ in range(TUNE_RUNS):
        value, cost = frequency(folder, includes, band, fine, vbn, vdd)
        measured[(band, fine)] = value
        costs.append(cost)
        same = sorted((code, f) for (b, code), f in measured.items() if b == band)
        if len(same) > 1:
            nearest = sorted(same, key=lambda point: abs(point[0] - fine))[:2]
            (c0, f0), (c1, f1) = sorted(nearest)
            if f1 <= f0:
                raise BenchError(f"fine codes {c0} and {c1} of band {band} do not raise the frequency")
            slope = (f1 - f0) / (c1 - c0)
        estimate = fine + (TARGET - value) / slope
        if estimate > 63:
            shift = int(np.ceil((estimate - 63) / BAND_CODES))
        elif estimate < 0:
            shift = -int(np.ceil(-estimate / BAND_CODES))
        else:
            shift = 0
        next_band = int(np.clip(band + shift, 0, 31))
        best = int(np.clip(round(estimate - (next_band - band) * BAND_CODES), 0, 63))
        if (next_band, best) in measured:
            break
        band, fine = next_band, best
    else:
        raise BenchError(f"tuning did not settle within {TUNE_RUNS} runs: {measured}")
    band, fine = min(measured, key=lambda point: abs(measured[point] - TARGET))
    return band, fine, measured[(band, fine)], len(measured), costs


def plan(period):
    """Edges of ben, en, oe and the lines for a ck period, the reset instants, and the bounds of each case."""
    ref = [REF_FIRST + k * REF_PERIOD for k in range(BIAS_CYCLES + 1)]
    ben_on, en_on = ref[0], ref[BIAS_CYCLES]

    # reset runs branch off while the gate is open and ck runs, and reset at four phases of ck
    check = en_on + START_CHECK * REF_PERIOD
    branch = check + RUN_CYCLES * period - BRANCH_LEAD
    resets = [branch + BRANCH_LEAD + k * period / RESETS for k in range(RESETS)]

    # the main run stops at the next reference edge with ben kept, so the restart needs no bias wait
    stop_off = REF_FIRST + (math.floor((branch - REF_FIRST) / REF_PERIOD) + 1) * REF_PERIOD
    en_off = stop_off + STOP_CYCLES * REF_PERIOD
    restart = en_off + RESTART_CYCLES * REF_PERIOD
    sweep_start = restart + START_WAIT * REF_PERIOD
    oe = [(check, True), (stop_off, False)]

    # enable and disable phases; a step a little over 1/32 keeps a whole period covered when
    # the ring runs slightly off its tuned frequency
    spacing = (SPACING + PHASE_STEP) * period
    oe += [(sweep_start + k * spacing, k % 2 == 0) for k in range(2 * PHASES)]

    # the final stop: en and ben fall and the lines return at the second reference edge after oe falls
    final_on = sweep_start + 2 * PHASES * spacing
    final_off = final_on + RUN_CYCLES * period
    final_en_off = final_off + STOP_CYCLES * REF_PERIOD
    oe += [(final_on, True), (final_off, False)]
    stop = final_en_off + TAIL
    return pulses.Schedule(ben=[(ben_on, True), (final_en_off, False)],
                           en=[(en_on, True), (en_off, False), (restart, True), (final_en_off, False)],
                           oe=oe, lines=[(final_en_off, *STOP_CODE)], sweep=(sweep_start, final_on),
                           starts=[(en_on, check), (restart, sweep_start)],
                           stops=[(check, stop_off, restart), (final_on, final_off, stop)],
                           branch=branch, resets=resets, reset_code=RESET_CODE, tail=TAIL, stop=stop)


def part_deck(includes, band, fine, drive, start, stop, state=None, name="gate", write=None):
    """One part of the run from start to stop, with its own time starting at zero.

    Without state the part starts cold with the supplies ramping. With write it keeps every node and
    writes them to that raw file.
    """
    cold = state is None
    title = "bias start with the ring stopped" if cold else "ring, gate and logic from the state of an earlier part"
    lines = [f"* output gate on the ring, {title}", *includes, "", "* supply and logic lines",
             f"Vdd vdd 0 pwl(0 0 {RAMP:.6g} {{vdd}})" if cold else "Vdd vdd 0 {vdd}",
             "* the logic's own supply",
             f"Vlogic logic 0 pwl(0 0 {RAMP:.6g} {{vdd}})" if cold else "Vlogic logic 0 {vdd}"]
    for line in ("ben", "en", "oe"):
        lines += levels(line, getattr(drive, line), start, stop)
    lines += codes(band, fine, drive.lines, start, stop) + [""] + circuit(gate=True)
    if not cold:
        # every circuit node is held at the state for the operating point, which does not converge
        # at the fast corner from the circuit alone. ngspice ignores an .ic on a device's own nodes
        # (n.xbias.nn1#di), so those are left out.
        nodes = sorted((node, value) for node, value in state.items() if "#" not in node)
        lines += [".ic " + " ".join(f"{node}={value:.9g}" for node, value in nodes[k:k + 6])
                  for k in range(0, len(nodes), 6)]
    lines += control(stop - start, VECTORS, f"{name}.txt", QUIET_STEP if cold else STEP, state=write)
    return "\n".join(lines) + "\n"


def read_state(path):
    """Node voltages at the last point of an ngspice binary raw file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    head, found, body = path.read_bytes().partition(b"Binary:\n")
    text = head.decode(errors="replace")
    count = re.search(r"^No\. Variables: (\d+)$", text, re.MULTILINE)
    points = re.search(r"^No\. Points: (\d+)$", text, re.MULTILINE)
    if not found or not count or not points or "Variables:\n" not in text or "Flags: real" not in text:
        raise BenchError(f"{path}: not a real binary raw file")
    names = [line.split()[1] for line in text.split("Variables:\n", 1)[1].splitlines() if line.strip()]
    count, points = int(count.group(1)), int(points.group(1))
    if len(names) != count or len(body) < 8 * count * points or points < 1:
        raise BenchError(f"{path}: {len(names)} names, {len(body)} bytes for {count} variables and {points} points")
    last = np.frombuffer(body, dtype=np.float64, count=count * points).reshape(points, count)[-1]
    if not np.isfinite(last).all():
        raise BenchError(f"{path}: the last point is not finite")
    return {name: float(value) for name, value in zip(names, last) if name.startswith("v(")}


def joined(first, second, label):
    """Two tables in order, which must agree where the second starts."""
    for vector in VECTORS:
        if abs(second[vector][0] - first[vector][-1]) > JOIN_TOLERANCE:
            raise BenchError(f"{label}: {vector} starts at {second[vector][0]:.4g} V, "
                             f"the run before ended at {first[vector][-1]:.4g} V")
    return {name: np.concatenate((first[name], second[name][1:])) for name in ["time", *VECTORS]}


def part(folder, includes, band, fine, drive, start, stop, state, name, write=None):
    """Run one part and shift its table to the schedule's time."""
    deck = part_deck(includes, band, fine, drive, start, stop, state, name, write)
    table, cost = run(folder, name, deck, stop - start)
    table["time"] = table["time"] + start
    return table, cost


def handed_on(folder, name):
    state = read_state(folder / name)
    (folder / name).unlink()
    return state


def main_run(folder, includes, band, fine, schedule):
    """The main run in three parts and the reset runs that branch off it.

    Until en is about to rise only the bias moves, so the first part takes large steps. The second
    runs to the branch, where the ring runs with the gate open. The third part and every reset run
    start with every node where the second ended, and carry the second's table before their own.
    """
    split = schedule.en[0][0] - EN_LEAD
    for name in ("start.raw", "branch.raw"):
        (folder / name).unlink(missing_ok=True)
    costs = {}
    bias, costs["start"] = part(folder, includes, band, fine, schedule, 0.0, split, None, "start", "start.raw")
    state = handed_on(folder, "start.raw")
    rest, costs["branch"] = part(folder, includes, band, fine, schedule, split, schedule.branch, state, "branch",
                                 "branch.raw")
    state = handed_on(folder, "branch.raw")
    lead = joined(bias, rest, "branch")

    resets = []
    for k in range(len(schedule.resets)):
        case = schedule.reset_case(k)
        table, costs[f"reset{k}"] = part(folder, includes, band, fine, case, schedule.branch, case.stop, state,
                                         f"reset{k}")
        resets.append(joined(rest, table, f"reset{k}"))
    table, costs["gate"] = part(folder, includes, band, fine, schedule, schedule.branch, schedule.stop, state, "gate")
    return joined(lead, table, "gate"), resets, costs


def bias_settling(waves, schedule, window=2e-9, band=0.01):
    """vbn before en rises, and the time from ben until it stays within 10 mV of that."""
    time, vbn = waves["time"], waves["v(vbn)"]
    ben, en = schedule.ben[0][0], schedule.en[0][0]
    keep = (time >= en - window) & (time < en)
    final = float(vbn[keep].mean())
    away = np.nonzero((time >= ben) & (time < en) & (np.abs(vbn - final) > band))[0]
    settled = time[away[-1] + 1] if len(away) else ben
    return final, 1e9 * (settled - ben), 1e9 * (en - settled)


def total(costs, field):
    values = [getattr(cost, field) for cost in costs]
    return None if any(value is None for value in values) else sum(values)


def main(argv=None):
    args = arguments(argv)
    try:
        folder, includes, vdd, process = setup(args)
        if args.code:
            band, fine = (int(value) for value in args.code.split(":"))
            tuned, runs, tuning = TARGET, 0, []
        else:
            band, fine, tuned, runs, tuning = tune(folder, includes, process, vdd)
        schedule = plan(1 / tuned)
        waves, resets, costs = main_run(folder, includes, band, fine, schedule)
        result = pulses.figures(waves, schedule, vdd, resets)
        result.update(pulses.hold_figures(waves, schedule, vdd))
        vbn, settle, margin = bias_settling(waves, schedule)
    except (BenchError, pulses.MeasureError, OSError, KeyError) as error:
        print(f"gate: {error}", file=sys.stderr)
        return 1
    reset_costs = [cost for name, cost in costs.items() if name.startswith("reset")]
    every = tuning + list(costs.values())
    result.update({"band": band, "fine": fine, "tuning_runs": runs, "vbn_v": vbn, "vbn_settle_ns": settle,
                   "en_after_settle_ns": margin, "tuning_cpu_s": total(tuning, "cpu"),
                   "start_cpu_s": costs["start"].cpu, "gate_cpu_s": costs["branch"].cpu + costs["gate"].cpu,
                   "reset_cpu_s": total(reset_costs, "cpu"), "cpu_s": total(every, "cpu")})
    if runs:
        result["tuned_ghz"] = 1e-9 * tuned

    # solver effort of each run, where ngspice reports it
    groups = [("tuning", tuning)] + [(name, [cost]) for name, cost in costs.items()] + [("all", every)]
    for name, group in groups:
        for field in ("iterations", "timepoints"):
            value = total(group, field)
            if value is not None:
                result[field if name == "all" else f"{name}_{field}"] = value
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
