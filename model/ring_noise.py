#!/usr/bin/env python3
"""Impulse sensitivity and device noise of the Paltick ring, from one kicked transient and .noise at held bias points."""

import argparse
import json
import math
import os
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from bench.common import ngspice as runner  # noqa: E402
from bench.common.waves import crossing_index  # noqa: E402
from model.deck import CK_LOAD  # noqa: E402

LEAVES = ("btro", "wtrn", "bias", "clkbuf")
STAGES = 5
RING = "xdco.xring"
NETWORK = "xdco.xnet"
BIAS = "xbias"

# kicked nodes of stage 1 and their charge, sized for a shift of 0.1 to 0.5 ps
KICKS = {"n1": 2e-15, "a1": 10e-15, "b1": 4e-15, "c1": 4e-15, "vgnd": 20e-15}
SUPPLY_CHARGE = 50e-15
SUPPLY_KICKS = 2
PHASES_KICKED = 8
KICK_WIDTH = 4e-12
SPACING = 2
SETTLE = 2.5e-9
TAIL_CYCLES = 6
EXCLUDE = 0.5
STEPS_A_CYCLE = 100
RESIDUAL_LIMIT = 0.1e-12

# eight held phases put the five stages on 40 distinct phases, because stages sit near multiples of 1/5
PHASES_HELD = 8
LOW, HIGH = 1e3, 1e9
BASEBAND_POINTS = 5

SEARCH_STOP = 8e-9
SEARCH_FROM = 4e-9
START_VREG, START_VGND = 0.30, 0.035
TIMEOUT = 1800


class RingNoiseError(RuntimeError):
    pass


# netlist

def subckt(text, name):
    """Device lines of one subcircuit as (name, drain, gate, source) with lower-case nets."""
    lines, inside = [], False
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines and inside:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if inside and words[0] == ".ends":
            devices = [line.lower().split() for line in lines]
            return [(words[0], words[1], words[2], words[3]) for words in devices
                    if words[0][0] in "nm" and len(words) >= 5]
        if inside:
            lines.append(line)
    raise RingNoiseError(f"no subcircuit {name}")


def running(devices):
    """Devices that carry the ring's current: gates on a ring net, and the footer on vbn.

    The start hold's devices are gated by en and the nets behind it, which stand still while the ring
    runs, so they are off or carry no ring current and are left out of the sums.
    """
    return [device for device in devices if stage_node(device[2])[1] or device[2] == "vbn"]


def defined(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))


def stage_node(net):
    """(role, stage) of a ring net: role in a, b, c, n for the stage nets, else the net itself and 0."""
    if net == "tap":
        return "n", STAGES
    found = re.fullmatch(r"([abcn])(\d)", net)
    if found:
        return found.group(1), int(found.group(2))
    return net, 0


# decks

class Setup:
    def __init__(self, header, folder, netlist=None):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.header = Path(header).resolve()
        if not self.header.is_file():
            raise RingNoiseError(f"no header {self.header}")
        if netlist is None:
            files = [ROOT / "spice" / f"{leaf}.sp" for leaf in LEAVES]
        else:
            files = [Path(netlist).resolve()]
        text = ""
        for path in files:
            if not path.is_file():
                raise RingNoiseError(f"no netlist {path}")
            text += path.read_text(errors="replace") + "\n"
        missing = [leaf for leaf in LEAVES if leaf not in defined(text.lower())]
        if missing:
            raise RingNoiseError(f"the netlist lacks {', '.join(missing)}")
        self.devices = running(subckt(text, "btro"))
        if not self.devices:
            raise RingNoiseError("btro holds no devices")
        bdco = self.folder / "bdco.sp"
        bdco.write_text("".join(line for line in (ROOT / "spice" / "bdco.sp").read_text().splitlines(keepends=True)
                                if not line.lstrip().lower().startswith(".include")))
        self.includes = [f".include {path}" for path in files] + [f".include {bdco}"]
        self.vdd = supply(self.header)
        self.temperature = temperature(self.header)
        found = [self.header.parent / ".spiceinit", Path(os.environ.get("SIGNOFF_DIR", "/nonexistent")) / ".spiceinit"]
        start = next((path.read_text() for path in found if path.is_file()), None)
        if start is None:
            sys.path.insert(0, str(ROOT / "bench" / "common"))
            import corner
            start = corner.spiceinit()
        self.spiceinit = start
        self.cpu = {}


def supply(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    for line in Path(header).read_text().splitlines():
        found = re.match(r"\s*\.param\s+vdd\s*=\s*(\S+)", line, re.IGNORECASE)
        if found:
            return float(found.group(1))
    raise RingNoiseError(f"{header}: no vdd parameter")


def temperature(header):
    if os.environ.get("SIGNOFF_TEMP"):
        return float(os.environ["SIGNOFF_TEMP"])
    for line in Path(header).read_text().splitlines():
        found = re.match(r"\s*\.temp\s+(\S+)", line, re.IGNORECASE)
        if found:
            return float(found.group(1))
    return None


def levels(band, fine):
    if not (0 <= band <= 31 and 0 <= fine <= 63):
        raise RingNoiseError(f"code out of range: band {band}, fine {fine}")
    coarse, medium = divmod(band, 8)
    high = {f"c{k}": k < coarse for k in range(3)}
    high.update({f"m{k}": k < medium for k in range(7)})
    high.update({f"f{k}": k < fine for k in range(63)})
    return high


def oscillator(setup, band, fine, title, buffer=True):
    lines = [f"* {title}", f".include {setup.header}"] + setup.includes
    lines += ["vip vdd 0 {vdd}", "ven en 0 {vdd}"]
    lines += [f"v{name} {name} 0 {'{vdd}' if high else '0'}" for name, high in levels(band, fine).items()]
    lines += ["xbias vdd 0 en vbn bias",
              "xdco vdd 0 vbn en c0 c1 c2 " + " ".join(f"m{k}" for k in range(7)),
              "+ " + " ".join(f"f{k}" for k in range(63)) + " tap bdco",
              "Cwvbn vbn 0 {cwire*cfactor}", "Cwtap tap 0 {cwire*cfactor}"]
    if buffer:
        lines += ["xbuf vdd 0 en tap ck clkbuf", "Cwck ck 0 {cwire*cfactor}", f"Cck ck 0 {CK_LOAD:.4g}"]
    return lines


def start_lines(bias, vreg, vgnd, vdd):
    # ring started mid-cycle with its boost nodes restored and the bias at its own operating point
    nodes = {f"{RING}.n1": 0, f"{RING}.n2": vreg, f"{RING}.n3": 0, f"{RING}.n4": vreg, "tap": 0}
    nodes.update({f"{RING}.b{k}": vreg for k in range(1, 6)})
    nodes.update({f"{RING}.c{k}": 0 for k in range(1, 6)})
    nodes.update({"xdco.vreg": vreg, f"{RING}.vgnd": vgnd})
    nodes.update({f"xbias.{name}" if name != "vbn" else name: value for name, value in bias.items()})

    # without a guess on the network's head nodes the operating point under .ic found no solution at the
    # fast corner (singular matrix at a medium element's gate)
    guess = {"xdco.xnet.vsw": vdd, "xdco.xnet.xb": vdd - 0.1 * (vdd - vreg)}
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in nodes.items()),
            ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in guess.items())]


def wave_nodes():
    names = ["tap", "xdco.vreg", f"{RING}.vgnd", "vbn"]
    names += [f"{RING}.{role}{k}" for k in range(1, STAGES + 1) for role in "abcn" if not (role == "n" and k == STAGES)]
    return names


def ngspice(setup, folder, deck, name, timeout, label=None):
    """One batch run in its folder. Its CPU time, steps and the machine's load go to NAME.cost.json,
    which the model bench's cost table reads."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(setup.spiceinit)
    load = os.getloadavg()[0]
    try:
        text, seconds = runner.run(folder, name, deck, timeout)
    except runner.RunError as error:
        raise RingNoiseError(str(error)) from None
    iterations, timepoints = runner.counts(text)
    (folder / f"{name}.cost.json").write_text(json.dumps({
        "cpu_s": seconds, "timepoints": timepoints, "iterations": iterations, "load": load,
        "load_after": os.getloadavg()[0]}))
    label = label or name
    setup.cpu[label] = setup.cpu.get(label, 0.0) + seconds
    return text


def read_table(path, stop):
    if not path.is_file():
        raise RingNoiseError(f"{path}: missing, the run wrote no waves")
    with open(path) as stream:
        names = stream.readline().split()
        try:
            table = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise RingNoiseError(f"{path}: unreadable ({error})") from None
    if table.shape[0] < 10 or table.shape[1] != len(names) or not np.isfinite(table).all():
        raise RingNoiseError(f"{path}: garbled table")
    waves = dict(zip(names, table.T))
    if "time" not in waves or waves["time"][-1] < stop * (1 - 1e-6):
        raise RingNoiseError(f"{path}: run stopped before {stop:.4g} s")
    return waves


def bias_point(setup):
    folder = setup.folder / "bias"
    lines = ["* paltick bias operating point", f".include {setup.header}"] + setup.includes
    lines += ["vip vdd 0 {vdd}", "ven en 0 {vdd}", "xbias vdd 0 en vbn bias", "Cwvbn vbn 0 {cwire*cfactor}",
              ".control", "option sparse", "op", "print v(vbn) v(xbias.vp)", "quit", ".endc", ".end"]
    text = ngspice(setup, folder, "\n".join(lines) + "\n", "bias", 300)
    point = {}
    for node in ("vbn", "xbias.vp"):
        found = re.search(rf"^v\({re.escape(node)}\) = (\S+)$", text, re.MULTILINE)
        if not found:
            raise RingNoiseError(f"{folder}/bias.log: no operating point for {node}")
        point[node.split(".")[-1]] = float(found.group(1))
    if not 0.1 < point["vbn"] < 1.0:
        raise RingNoiseError(f"bias settled at vbn = {point['vbn']:.4g} V")
    return point


# edges

def crossings(time, value, level, rising=True):
    """Times where value crosses level, from a cubic through the four nearest points."""
    index = crossing_index(value, level, rising)
    out = np.empty(len(index))
    for position, k in enumerate(index):
        low, high = max(k - 1, 0), min(k + 3, len(time))
        shift = time[low:high] - time[k]
        coefficients = np.polyfit(shift, value[low:high] - level, min(3, high - low - 1))
        roots = np.roots(coefficients)
        span = time[k + 1] - time[k]
        roots = roots[(np.abs(roots.imag) <= 1e-9 * span) & (roots.real >= -1e-6 * span)
                      & (roots.real <= span * (1 + 1e-6))].real
        if len(roots):
            out[position] = time[k] + roots[0]
        else:
            out[position] = time[k] + (level - value[k]) / (value[k + 1] - value[k]) * span
    return out


def frequency(waves, start):
    time, tap = waves["time"], waves["v(tap)"]
    late = time >= start
    if np.ptp(tap[late]) < 0.1:
        raise RingNoiseError(f"tap swing only {np.ptp(tap[late]):.3g} V, the ring is not running")
    edges = crossings(time[late], tap[late], (tap[late].max() + tap[late].min()) / 2)
    if len(edges) < 4:
        raise RingNoiseError(f"{len(edges)} rising tap edges after {start:.3g} s")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# code search

def run_oscillator(setup, bias, band, fine, start, step, stop=SEARCH_STOP):
    folder = setup.folder / "search" / f"b{band}_f{fine}"
    lines = oscillator(setup, band, fine, "paltick ring at fixed codes")
    lines += start_lines(bias, *start, setup.vdd)
    control = ["wrdata waves.txt v(tap) v(xdco.vreg) v(xdco.xring.vgnd)"]
    retried(setup, folder, lines, control, "search", step, stop)
    waves = read_table(folder / "waves.txt", stop)
    late = waves["time"] >= SEARCH_FROM
    return frequency(waves, SEARCH_FROM), (float(waves["v(xdco.vreg)"][late].mean()),
                                           float(waves["v(xdco.xring.vgnd)"][late].mean()))


def retried(setup, folder, lines, control, name, step, stop):
    """Transient at the given step cap, run once more at half the cap if ngspice finds the step too small.

    The fast corner's start from initial conditions can stall on vbn at a 3.3 ps cap.
    """
    for cap in (step, step / 2):
        deck = lines + [".options method=trap", ".control", "option sparse", "set wr_singlescale", "set wr_vecnames",
                        "option numdgt=12", f"tran {cap:.12e} {stop:.12e} 0 {cap:.12e}", "rusage all"]
        deck += control + ["quit", ".endc", ".end"]
        try:
            return ngspice(setup, folder, "\n".join(deck) + "\n", name, TIMEOUT), cap
        except RingNoiseError as error:
            if "imestep too small" not in str(error) or cap < step:
                raise
    raise RingNoiseError(f"{folder}: no step cap ran")


def find_codes(setup, bias, target, tries=6):
    """Band and integer fine code nearest the target, from short oscillator runs."""
    measured, start = {}, (START_VREG, START_VGND)

    def f(band, fine):
        nonlocal start
        if (band, fine) not in measured:
            measured[(band, fine)], start = run_oscillator(setup, bias, band, fine, start, 1 / (target * STEPS_A_CYCLE))
        return measured[(band, fine)]

    band = 16
    step = (f(20, 32) - f(16, 32)) / 4
    if step <= 0:
        raise RingNoiseError("bands 16 and 20 do not raise the frequency")
    for _ in range(tries):
        move = int(round((target - f(band, 32)) / step))
        if move == 0:
            break
        band = int(np.clip(band + move, 0, 31))
    else:
        raise RingNoiseError(f"band search for {target:.4g} Hz did not settle")
    # the fine span is about 1.47 band steps
    fine = int(np.clip(round(32 + (target - f(band, 32)) / (1.47 * step / 63)), 0, 63))
    for _ in range(tries):
        if fine == 32:
            break
        k_fine = (f(band, fine) - f(band, 32)) / (fine - 32)
        if k_fine <= 0:
            raise RingNoiseError(f"fine codes of band {band} do not raise the frequency")
        better = int(np.clip(round(fine + (target - f(band, fine)) / k_fine), 0, 63))
        if better == fine:
            break
        fine = better
    return band, fine, start, {f"{b}:{c}": value for (b, c), value in measured.items()}


# kicked transient

def schedule(period, settle=SETTLE):
    """Kick list (node, time, charge) with phases spread over the cycle and two cycles between kicks.

    Successive kicks on one node alternate in sign. With one sign only, the slow tails of all kicks
    add up to a ramp that cannot be told from a change of period.
    """
    roles = list(KICKS)
    total = len(roles) * PHASES_KICKED
    supply_at = {round(total * (k + 1) / (SUPPLY_KICKS + 1)) for k in range(SUPPLY_KICKS)}
    kicks, slot = [], 0
    for k in range(total):
        if k in supply_at:
            sign = 1 if len([kick for kick in kicks if kick[0] == "vreg"]) % 2 == 0 else -1
            kicks.append(("vreg", settle + (SPACING * slot + k / total) * period, sign * SUPPLY_CHARGE))
            slot += 1
        role = roles[k % len(roles)]
        sign = 1 if (k // len(roles)) % 2 == 0 else -1
        kicks.append((role, settle + (SPACING * slot + k / total) * period, sign * KICKS[role]))
        slot += 1
    stop = settle + (SPACING * slot + TAIL_CYCLES) * period
    return kicks, stop


def node_path(role):
    return "xdco.vreg" if role == "vreg" else f"{RING}.{role}"


def kick_lines(kicks):
    sources = {}
    for role, time, charge in kicks:
        peak = 2 * charge / KICK_WIDTH
        sources.setdefault(role, []).append(f"{time:.9e} 0 {time + KICK_WIDTH / 2:.9e} {peak:.6e} "
                                            f"{time + KICK_WIDTH:.9e} 0")
    return [f"ik{role} 0 {node_path(role)} pwl(0 0 {' '.join(points)})" for role, points in sources.items()]


def run_kicks(setup, bias, band, fine, start, period, extra=()):
    kicks, stop = schedule(period)
    folder = setup.folder / "kicks"
    lines = oscillator(setup, band, fine, "paltick ring with charge kicks")
    lines += kick_lines(kicks) + start_lines(bias, *start, setup.vdd)
    nodes = wave_nodes() + [node for node in extra if node not in wave_nodes()]
    written = " ".join(f"v({node})" for node in nodes) + " i(vip)"
    lines.append(f".save {written}")
    text, cap = retried(setup, folder, lines, [f"wrdata waves.txt {written}"], "kicks", period / STEPS_A_CYCLE, stop)
    found = re.search(r"^Transient timepoints = (\d+)", text, re.MULTILINE)
    return read_table(folder / "waves.txt", stop), kicks, (int(found.group(1)) if found else None, cap)


def edge_series(waves, start):
    """Rising and falling crossings of every stage output after start."""
    time = waves["time"]
    late = time >= start
    series = []
    for node in [f"{RING}.n{k}" for k in range(1, STAGES)] + ["tap"]:
        value = waves[f"v({node})"]
        level = (value[late].max() + value[late].min()) / 2
        for rising in (True, False):
            edges = crossings(time, value, level, rising)
            series.append(edges[edges > start])
    if min(len(edges) for edges in series) < 10:
        raise RingNoiseError("too few stage edges to read the kicks")
    return series


def least_squares(matrix, values):
    """Normal equations by Cholesky, with the triangular solves done here.

    LAPACK's solvers start blas threads that stall on a loaded machine, taking a second where
    a millisecond will do, and the caller may have loaded numpy before any thread limit was set.
    """
    normal = np.einsum("ij,ik->jk", matrix, matrix)
    try:
        lower = np.linalg.cholesky(normal)
    except np.linalg.LinAlgError:
        raise RingNoiseError("the kick fit is singular") from None
    right = np.einsum("ij,i->j", matrix, values)
    size = len(right)
    middle = np.zeros(size)
    for k in range(size):
        middle[k] = (right[k] - lower[k, :k] @ middle[:k]) / lower[k, k]
    solution = np.zeros(size)
    for k in reversed(range(size)):
        solution[k] = (middle[k] - lower[k + 1:, k] @ solution[k + 1:]) / lower[k, k]
    return solution


def tail_basis(phase):
    phase = np.asarray(phase, dtype=float)
    return np.stack([np.ones_like(phase), np.cos(2 * np.pi * phase), np.sin(2 * np.pi * phase),
                     np.cos(4 * np.pi * phase), np.sin(4 * np.pi * phase)], axis=-1)


def fit_kicks(series, kicks, phases, period, start, tau, exclude=EXCLUDE):
    """Least squares of every edge against a step at each kick and a slow tail after it.

    Each edge series has its own offset, and all share the period, a cubic drift and the start-up
    settling. The tail of a kick is its charge times a smooth function of phase, one for each node,
    shaped like the settling of vreg. Edges within `exclude` periods after a kick are left out while
    the stage amplitudes recover. Returns (direct, tail, residual rms) with direct and tail in seconds.
    """
    times = np.array([time for _, time, _ in kicks])
    charges = np.array([charge for _, _, charge in kicks])
    roles = [role for role, _, _ in kicks]
    edges = np.concatenate(series)
    which = np.concatenate([np.full(len(e), k) for k, e in enumerate(series)])
    number = np.concatenate([np.round((e - e[0]) / period) for e in series])
    after = edges[:, None] - times[None, :]
    keep = ~np.any((after > 0) & (after < exclude * period), axis=1)
    edges, which, number, after = edges[keep], which[keep], number[keep], after[keep]

    offsets = (which[:, None] == np.arange(len(series))[None, :]).astype(float)
    x = (edges - start) / (edges.max() - start)
    drift = np.stack([number, x ** 2, x ** 3, np.exp(-(edges - start) / tau)], axis=1)
    steps = (after > 0).astype(float)
    shape = np.where(after > 0, -np.expm1(-np.clip(after, 0, None) / tau), 0.0) * charges[None, :]
    names = sorted(set(roles))
    basis, owners = [], []
    for name in names:
        mine = np.array([role == name for role in roles])
        functions = tail_basis(np.asarray(phases))[:, :1 if name == "vreg" else None]
        for column in range(functions.shape[1]):
            basis.append(shape[:, mine] @ functions[mine, column])
            owners.append((name, column))
    matrix = np.column_stack([offsets, drift, steps, np.array(basis).T])
    if matrix.shape[0] < 2 * matrix.shape[1]:
        raise RingNoiseError(f"{matrix.shape[0]} edges for {matrix.shape[1]} unknowns")
    scale = np.abs(matrix).max(axis=0)
    scale[scale == 0] = 1
    centred = edges - edges.mean()
    solution = least_squares(matrix / scale, centred) / scale
    residual = centred - matrix @ solution
    first = len(series) + drift.shape[1]
    direct = solution[first:first + len(kicks)]
    coefficients = solution[first + len(kicks):]
    tail = np.zeros(len(kicks))
    for (name, column), value in zip(owners, coefficients):
        mine = np.array([role == name for role in roles])
        tail[mine] += charges[mine] * tail_basis(np.asarray(phases)[mine])[:, column] * value
    return direct, tail, float(np.sqrt(np.mean(residual ** 2)))


def kick_phases(kicks, tap):
    phases = []
    for _, time, _ in kicks:
        centre = time + KICK_WIDTH / 2
        before, after = tap[tap <= centre], tap[tap > centre]
        if len(before) == 0 or len(after) == 0:
            raise RingNoiseError(f"kick at {time:.4g} s lies outside the tap edges")
        phases.append(float((centre - before[-1]) / (after[0] - before[-1])))
    return np.array(phases)


def best_tail(series, kicks, phases, period, start, low=0.15e-9, high=3e-9, steps=14):
    """Fit at the tail time that leaves the least residual, by golden section in log time."""
    ratio = (math.sqrt(5) - 1) / 2
    a, b = math.log(low), math.log(high)
    fits = {}

    def residual(x):
        if x not in fits:
            fits[x] = fit_kicks(series, kicks, phases, period, start, math.exp(x))
        return fits[x][2]

    c, d = b - ratio * (b - a), a + ratio * (b - a)
    for _ in range(steps):
        if residual(c) < residual(d):
            b, d = d, c
            c = b - ratio * (b - a)
        else:
            a, c = c, d
            d = a + ratio * (b - a)
    best = min(fits, key=lambda x: fits[x][2])
    return fits[best], math.exp(best)


def sensitivities(waves, kicks, period):
    """Impulse sensitivity (s/C) of every kick with its phase after the last rising tap edge."""
    start = kicks[0][1] - 0.5e-9
    series = edge_series(waves, start)
    phases = kick_phases(kicks, series[-2])
    (direct, tail, residual), tau = best_tail(series, kicks, phases, period, start)
    if residual > RESIDUAL_LIMIT:
        raise RingNoiseError(f"kick fit residual {residual * 1e15:.0f} fs rms, the edges do not follow the model")
    samples = [{"node": role, "time": time, "charge": charge, "phase": float(phase), "direct": float(step),
                "tail": float(slow), "h": float((step + slow) / charge)}
               for (role, time, charge), phase, step, slow in zip(kicks, phases, direct, tail)]
    return samples, tau, residual, series


def stage_delays(series):
    """Delay of each stage output after n1, in cycles, from their rising edges."""
    n1, tap = series[0], series[-2]
    period = np.median(np.diff(tap))
    delays = []
    for index in range(0, len(series), 2):
        edges = series[index]
        shift = [(edges[edges > e][0] - e) / period for e in n1[:-2] if np.any(edges > e)]
        delays.append(float(np.median(np.array(shift) % 1.0)))
    delays[0] = 0.0
    return delays


class Isf:
    """Periodic impulse sensitivity of the ring's nodes, stage 1 measured, the others shifted."""

    def __init__(self, samples, delays):
        self.delays = delays
        self.table = {}
        for role in KICKS:
            points = sorted((s["phase"], s["h"]) for s in samples if s["node"] == role)
            if len(points) < 4:
                raise RingNoiseError(f"only {len(points)} kicks on {role}")
            self.table[role] = np.array(points).T
        supply_kicks = [s["h"] for s in samples if s["node"] == "vreg"]
        if not supply_kicks:
            raise RingNoiseError("no kick on vreg")
        self.vreg = float(np.mean(supply_kicks))

    def node(self, net, phase):
        phase = np.asarray(phase, dtype=float)
        role, stage = stage_node(net)
        if role in ("a", "b", "c", "n") and stage:
            phases, values = self.table[role + "1"]
            return np.interp((phase - self.delays[stage - 1]) % 1.0, phases, values, period=1.0)
        if role == "vgnd":
            phases, values = self.table["vgnd"]
            return np.interp(phase % 1.0, phases, values, period=1.0)
        if role == "vreg":
            return np.full(phase.shape, self.vreg)
        if role == "vss":
            return np.zeros(phase.shape)
        raise RingNoiseError(f"no impulse sensitivity for net {net}")

    def device(self, drain, source, phase):
        # channel noise takes charge from the drain and puts it on the source
        return self.node(source, phase) - self.node(drain, phase)


# held bias points

def held_nets():
    nets = [f"{role}{k}" for k in range(1, STAGES + 1) for role in "abcn" if not (role == "n" and k == STAGES)]
    return nets + ["tap", "vgnd", "vreg"]


def held_path(net):
    if net == "tap":
        return "tap"
    return "xdco.vreg" if net == "vreg" else f"{RING}.{net}"


def outputs(devices):
    """Held ring nets whose summed current noise is read, each ring device touching exactly one of them."""
    candidates = {}
    for name, drain, _, source in devices:
        candidates[name] = [net for net in (drain, source) if stage_node(net)[1]]
    chosen, left = [], {name for name, choice in candidates.items() if choice}
    while left:
        count = {}
        for name in left:
            for net in candidates[name]:
                count[net] = count.get(net, 0) + 1
        best = max(sorted(count), key=lambda net: count[net])
        chosen.append(best)
        left = {name for name in left if best not in candidates[name]}
    for name, choice in candidates.items():
        if choice and sum(net in chosen for net in choice) != 1:
            raise RingNoiseError(f"{name} touches {sum(net in chosen for net in choice)} of the summed nets")
    return chosen


def bias_points(waves, first_kick):
    """Node voltages at PHASES_HELD phases of the last whole tap cycle before the first kick."""
    time = waves["time"]
    tap = waves["v(tap)"]
    edges = crossings(time, tap, (tap.max() + tap.min()) / 2)
    edges = edges[edges < first_kick]
    if len(edges) < 2:
        raise RingNoiseError("no whole cycle before the first kick")
    begin, end = edges[-2], edges[-1]
    points = []
    for k in range(PHASES_HELD):
        at = begin + k / PHASES_HELD * (end - begin)
        points.append({net: float(np.interp(at, time, waves[f"v({held_path(net)})"])) for net in held_nets()})
    return points


def network_guess(setup, band, fine, vreg):
    """Node voltages of the network at its codes, a start for Newton when every ring net is held."""
    vdd = setup.vdd
    guess = {"vsw": vdd, "enb": 0.0, "xb": vdd - 0.1 * (vdd - vreg)}
    for name, high in levels(band, fine).items():
        guess[f"g{name}"] = 0.0 if high else vdd
        guess[f"x{name}"] = vdd - 0.1 * (vdd - vreg) if high else vreg
    return {f"{NETWORK}.{name}": value for name, value in guess.items()}


def run_held(setup, bias, band, fine, points, chosen):
    """.noise at every held phase in one ngspice run, from an operating point found once.

    Every analysis finds its own operating point, and from a guess of the network alone each took
    gmin stepping (about 500 iterations). The first phase's solution, taken from a short run, starts
    Newton at every node instead.
    """
    folder = setup.folder / "held"
    if folder.exists():
        shutil.rmtree(folder)
    nets = held_nets()
    start = network_guess(setup, band, fine, points[0]["vreg"])
    start.update({"vbn": bias["vbn"], "xbias.vp": bias["vp"]})

    # the buffer is left out because its ac-coupled input has no operating point with tap held
    lines = oscillator(setup, band, fine, "paltick ring noise at held bias points", buffer=False)
    lines += ["vdum dum 0 dc 0 ac 1", "rdum dum 0 1k"]
    lines += [f"vh{net} {held_path(net)} 0 dc {points[0][net]:.6f} ac 0" for net in nets]
    # the summed nets' currents add in a chain of ccvs, so one analysis reads every ring device
    chain = ["0"] + [f"s{net}" for net in chosen]
    lines += [f"hs{net} {chain[index + 1]} {chain[index]} vh{net} 1" for index, net in enumerate(chosen)]
    lines += ["hsvgnd svgnd 0 vhvgnd 1", "hsvreg svreg 0 vhvreg 1"]

    # operating point of the first phase
    guess = [".nodeset " + " ".join(f"v({node})={value:.5g}" for node, value in start.items())]
    control = [".control", "set filetype=binary", "option sparse", "op", "write op.raw", "quit", ".endc", ".end"]
    ngspice(setup, folder, "\n".join(lines + guess + control) + "\n", "op", TIMEOUT // 4, "held")
    solution = read_raw(folder / "op.raw")
    forced = {held_path(net) for net in nets} | set(chain) | {"svgnd", "svreg", "dum"}
    nodes = {name[2:-1]: value[0] for name, value in solution.items() if name.startswith("v(") and "#" not in name}
    known = {name: value for name, value in nodes.items()
             if name not in forced and name.startswith(("xdco.", "xbias.", "vbn"))}
    if not known:
        raise RingNoiseError(f"{folder}/op.raw: no node voltages")

    control = [".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in known.items()),
               ".control", "set filetype=binary", "option sparse"]
    for k, point in enumerate(points):
        control += [f"alter @vh{net}[dc] = {point[net]:.6f}" for net in nets]
        # every plot is destroyed once written, because ngspice slows down as noise plots pile up
        for output, node in (("ring", chain[-1]), ("vgnd", "svgnd"), ("vreg", "svreg")):
            sweep = f"lin 2 {LOW:g} {HIGH:g}" if output == "ring" else f"dec {BASEBAND_POINTS} {LOW:g} {HIGH:g}"
            control += [f"noise v({node}) vdum {sweep} 1", "setplot noise1", f"write p{k}_{output}.raw", "destroy all"]
        control += ["alter @vhn1[acmag] = 1", f"ac lin 1 {HIGH:g} {HIGH:g}", f"wrdata ac{k}.txt i(vhn1)",
                    "alter @vhn1[acmag] = 0", "destroy all"]
    control += ["quit", ".endc", ".end"]
    ngspice(setup, folder, "\n".join(lines + control) + "\n", "held", TIMEOUT // 4, "held")

    capacitance = []
    for k in range(len(points)):
        path = folder / f"ac{k}.txt"
        words = path.read_text().split() if path.is_file() else []
        if len(words) != 3:
            raise RingNoiseError(f"{path}: no node admittance")
        capacitance.append(-float(words[2]) / (2 * math.pi * float(words[0])))
    if not all(value > 0 for value in capacitance):
        raise RingNoiseError(f"node capacitance of n1 not positive: {capacitance}")
    spectra = [{output: read_raw(folder / f"p{k}_{output}.raw") for output in ("ring", "vgnd", "vreg")}
               for k in range(len(points))]
    return spectra, capacitance


def read_raw(path):
    """Vectors of an ngspice raw file of real values, binary or ascii."""
    if not path.is_file():
        raise RingNoiseError(f"{path}: missing")
    data = path.read_bytes()
    marker = max(data.find(b"Binary:\n"), data.find(b"Values:\n"))
    if marker < 0:
        raise RingNoiseError(f"{path}: no data section")
    head = data[:marker].decode(errors="replace").splitlines()
    try:
        count = int(next(line for line in head if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in head if line.startswith("No. Points:")).split(":")[1])
        first = head.index("Variables:") + 1
        names = [head[first + k].split()[1] for k in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise RingNoiseError(f"{path}: garbled header") from None
    if any(line.startswith("Flags:") and "complex" in line for line in head):
        raise RingNoiseError(f"{path}: complex data where real was expected")
    body = data[marker + 8:]
    if data[marker:marker + 7] == b"Binary:":
        if len(body) < 8 * count * points:
            raise RingNoiseError(f"{path}: short data")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        numbers = [line.split()[-1] for line in body.decode(errors="replace").splitlines() if line.strip()]
        try:
            values = np.array(numbers, dtype=float).reshape(points, count)
        except ValueError:
            raise RingNoiseError(f"{path}: garbled values") from None
    if not np.isfinite(values).all():
        raise RingNoiseError(f"{path}: values not finite")
    return dict(zip(names, values.T))


def density(spectrum, vector, at):
    frequency = spectrum["frequency"]
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(frequency[index] / at - 1) > 1e-6:
        raise RingNoiseError(f"noise spectrum has no point at {at:g} Hz")
    if "onoise_" + vector not in spectrum:
        raise RingNoiseError(f"no noise vector for {vector}")
    total = spectrum["onoise_" + vector][index] ** 2
    flicker = spectrum.get("onoise_" + vector + "_1overf", np.zeros(len(frequency)))[index] ** 2
    return total, flicker


def densities(spectrum, vector):
    """White density (A^2/Hz) and flicker coefficient (A^2, density times frequency) of one noise vector."""
    total_high, flicker_high = density(spectrum, vector, HIGH)
    _, flicker_low = density(spectrum, vector, LOW)
    if flicker_high > 0 and abs(math.log10(flicker_low / flicker_high) / math.log10(HIGH / LOW) - 1) > 0.02:
        raise RingNoiseError(f"{vector}: flicker does not fall as 1/f")
    return max(total_high - flicker_high, 0.0), float(flicker_low * LOW)


def noise_vectors(spectrum, prefixes):
    names = {name[len("onoise_"):] for name in spectrum if name.startswith("onoise_")}
    return sorted(name for name in names if name.startswith(prefixes)
                  and any(name + suffix in names for suffix in ("_1overf", "_thermal", "_id")))


# cyclostationary terms

def term(name, group, sensitivity, white, flicker, q_max, f0):
    """Hajimiri's Gamma_rms and Gamma_dc of one device, with its noise peak over the cycle as reference."""
    sensitivity, white, flicker = (np.asarray(x, dtype=float) for x in (sensitivity, white, flicker))
    scale = 2 * math.pi * f0 * q_max
    peak, coefficient = float(white.max()), float(flicker.max())
    gamma_rms = scale * math.sqrt(np.mean(sensitivity ** 2 * white) / peak) if peak > 0 else 0.0
    gamma_dc = scale * float(np.mean(sensitivity * np.sqrt(flicker))) / math.sqrt(coefficient) if coefficient > 0 else 0.0
    return {"name": name, "group": group, "gamma_rms": gamma_rms, "density": peak,
            "gamma_dc": gamma_dc, "coefficient": coefficient}


def baseband_term(name, group, sensitivity, spectra, q_max, f0):
    """Gamma_dc at every frequency of a source that reaches the ring only below its own pole.

    Its noise near the harmonics is filtered away, so only the mean of the ISF converts it.
    """
    frequency = spectra[0]["frequency"]
    values = np.array([spectrum["onoise_" + name] ** 2 for spectrum in spectra])
    peak = values.max(axis=0)
    weighted = np.mean(np.asarray(sensitivity)[:, None] * np.sqrt(values), axis=0)
    gamma_dc = np.where(peak > 0, 2 * math.pi * f0 * q_max * weighted / np.sqrt(np.where(peak > 0, peak, 1)), 0.0)
    return {"name": name, "group": group, "baseband_hz": frequency.tolist(), "gamma_dc": gamma_dc.tolist(),
            "density": peak.tolist()}


def device_terms(setup, isf, phases, spectra, q_max, f0):
    terms = []
    for name, drain, _, source in setup.devices:
        vector = f"{name[0]}.{RING}.{name}"
        if stage_node(drain)[1] or stage_node(source)[1]:
            output, group, sensitivity = "ring", "ring", isf.device(drain, source, phases)
        else:
            output, group, sensitivity = "vgnd", "footer and bias", isf.node("vgnd", phases)
        white, flicker = zip(*(densities(spectrum[output], vector) for spectrum in spectra))
        terms.append(term(vector, group, sensitivity, white, flicker, q_max, f0))
    for vector in noise_vectors(spectra[0]["vgnd"], tuple(f"{kind}.{BIAS}." for kind in "nmr")):
        terms.append(baseband_term(vector, "footer and bias", isf.node("vgnd", phases),
                                   [spectrum["vgnd"] for spectrum in spectra], q_max, f0))
    for vector in noise_vectors(spectra[0]["vreg"], tuple(f"{kind}.{NETWORK}." for kind in "nmr")):
        terms.append(baseband_term(vector, "network", isf.node("vreg", phases),
                                   [spectrum["vreg"] for spectrum in spectra], q_max, f0))
    return terms


# whole measurement

def measure(header, folder, netlist=None, band=None, fine=None, target=3.0e9, extra=()):
    """Kicked transient and held .noise of the ring at its corner, returned and written as ring_noise.json.

    extra names more nodes for the kicked transient's waves, for clkbuf's plan of kicks.
    """
    setup = Setup(header, folder, netlist)
    bias = bias_point(setup)
    start, tuning = (START_VREG, START_VGND), {}
    if band is None or fine is None:
        band, fine, start, tuning = find_codes(setup, bias, target)

    waves, kicks, (timepoints, cap) = run_kicks(setup, bias, band, fine, start, 1 / target, extra)
    f0 = frequency(waves, kicks[-1][1] + KICK_WIDTH)
    samples, tau, residual, series = sensitivities(waves, kicks, 1 / f0)
    delays = stage_delays(series)
    isf = Isf(samples, delays)

    points = bias_points(waves, kicks[0][1])
    spectra, capacitance = run_held(setup, bias, band, fine, points, outputs(setup.devices))
    n1 = waves[f"v({RING}.n1)"][waves["time"] >= kicks[0][1] - 1e-9]
    swing = float(np.ptp(n1))
    q_max = float(np.mean(capacitance)) * swing
    phases = np.arange(PHASES_HELD) / PHASES_HELD
    terms = device_terms(setup, isf, phases, spectra, q_max, f0)

    time = waves["time"]
    late = time >= kicks[-1][1] + KICK_WIDTH
    power = -setup.vdd * float(np.trapezoid(waves["i(vip)"][late], time[late]) / (time[late][-1] - time[late][0]))
    record = {"f0": f0, "band": band, "fine": fine, "start": list(start), "first_kick": kicks[0][1],
              "vdd": setup.vdd, "temperature": setup.temperature,
              "supply_power": power,
              "q_max": q_max, "node_capacitance": float(np.mean(capacitance)), "swing": swing,
              "tau_vreg": tau, "fit_residual": residual, "h_vreg": isf.vreg, "stage_delays": delays,
              "isf": samples, "terms": terms, "tuning": tuning, "timepoints": timepoints, "step_cap": cap,
              "cpu_s": dict(setup.cpu)}
    (setup.folder / "ring_noise.json").write_text(json.dumps(record, indent=1))
    return record


# check of the method

def injection_lines(node, times, values):
    points = [f"{time:.6e} {value:.6e}" for time, value in zip(times, values)]
    lines = [f"inoise 0 {node_path(node)} pwl(0 0"]
    lines += ["+ " + " ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    lines.append("+ )")
    return lines


def jitter_growth(deviation, cycles):
    """rms growth of a time deviation over the given number of cycles, per root cycle, mean slope removed."""
    deviation = np.asarray(deviation, dtype=float)
    if len(deviation) < 10 * cycles:
        raise RingNoiseError(f"{len(deviation)} edges are too few for the growth over {cycles} cycles")
    steps = deviation[cycles:] - deviation[:-cycles]
    return float(np.sqrt(np.var(steps) / cycles))


def predicted_period_jitter(samples, node, density):
    """Period jitter of white current noise of two-sided density (A^2/Hz) into a node, from its ISF."""
    points = sorted((s["phase"], s["h"]) for s in samples if s["node"] == node)
    if len(points) < 4:
        raise RingNoiseError(f"no impulse sensitivity for {node}")
    phases, values = np.array(points).T
    fine = np.interp(np.linspace(0, 1, 2000, endpoint=False), phases, values, period=1.0)
    return float(np.sqrt(density * np.mean(fine ** 2)))


def injection_check(header, folder, record, node="n1", current=70e-6, step=5e-12, cycles=150, seed=1):
    """Jitter of the ring with a seeded white current into one node, read against a run without it,
    and the ISF's figure for the same current.

    The current is a PWL of independent normal samples, whose two-sided density is current^2 step
    below 1/(2 step).
    """
    setup = Setup(header, folder)
    bias = bias_point(setup)
    period = 1 / record["f0"]
    stop = SETTLE + cycles * period
    rng = np.random.default_rng(seed)
    times = np.arange(SETTLE, stop, step)
    lines = oscillator(setup, record["band"], record["fine"], "paltick ring with injected white current")
    lines += injection_lines(node, times, current * rng.standard_normal(len(times)))
    lines += start_lines(bias, START_VREG, START_VGND, setup.vdd)
    quiet = oscillator(setup, record["band"], record["fine"], "paltick ring without injection")
    quiet += start_lines(bias, START_VREG, START_VGND, setup.vdd)
    edges = []
    for name, deck in (("inject", lines), ("quiet", quiet)):
        retried(setup, setup.folder / name, deck, ["wrdata waves.txt v(tap)"], name, period / STEPS_A_CYCLE, stop)
        waves = read_table(setup.folder / name / "waves.txt", stop)
        late = waves["time"] >= SETTLE + 4 * period
        tap = waves["v(tap)"][late]
        edges.append(crossings(waves["time"][late], tap, (tap.max() + tap.min()) / 2))
    count = min(len(e) for e in edges)
    deviation = edges[0][:count] - edges[1][:count]
    density = current ** 2 * step
    predicted = predicted_period_jitter(record["isf"], node, density) * math.sqrt(period)
    return {"node": node, "period_s": jitter_growth(deviation, 1), "long_s": jitter_growth(deviation, 8),
            "predicted_s": predicted, "periods": count - 1,
            "cpu_s": setup.cpu.get("inject", 0.0) + setup.cpu.get("quiet", 0.0)}


def summary(record):
    sys.path.insert(0, str(ROOT / "model"))
    import noise
    f0 = record["f0"]
    lines = [f"f0 = {f0 / 1e9:.5f} GHz at band {record['band']}, fine {record['fine']}",
             f"supply power (btro, wtrn, bias, clkbuf) = {record['supply_power'] * 1e3:.3f} mW",
             f"q_max = {record['q_max'] * 1e15:.2f} fC (n1, {record['node_capacitance'] * 1e15:.1f} fF, "
             f"{record['swing']:.3f} V)",
             f"vreg tail {record['tau_vreg'] * 1e9:.3f} ns, h_vreg {record['h_vreg'] * 1e-3:.4f} ps/fC, "
             f"fit residual {record['fit_residual'] * 1e15:.1f} fs",
             "", "| Group | L(100 kHz) (dBc/Hz) | L(1 MHz) (dBc/Hz) | L(10 MHz) (dBc/Hz) |", "|---|---|---|---|"]
    offset = np.array([1e5, 1e6, 1e7])
    for group in noise.DCO_GROUPS:
        value = noise.dco_phase_noise(offset, record, group)
        lines.append(f"| {group} | " + " | ".join(f"{10 * math.log10(v):.1f}" for v in value) + " |")
    value = noise.dco_phase_noise(offset, record)
    lines.append("| free-running dco | " + " | ".join(f"{10 * math.log10(v):.1f}" for v in value) + " |")
    lines += ["", "| Run | CPU s |", "|---|---|"] + [f"| {name} | {value:.1f} |" for name, value in record["cpu_s"].items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="corner of signoff/paltick.limits.toml")
    parser.add_argument("--folder", type=Path, help="run folder, runs/noise/CORNER by default")
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--target", type=float, default=3.0e9)
    parser.add_argument("--check", metavar="NODE", help="inject white current into NODE of stage 1 instead, "
                        "using the ring_noise.json already in the folder")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT / "bench" / "common"))
    import corner
    folder = (args.folder or ROOT / "runs" / "noise" / args.corner).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(corner.header(args.corner))
    (folder / ".spiceinit").write_text(corner.spiceinit())
    try:
        if args.check:
            record = json.loads((folder / "ring_noise.json").read_text())
            result = injection_check(folder / "header.spice", folder, record, args.check)
            print(f"node = {result['node']}\nperiods = {result['periods']}\n"
                  f"period_fs = {result['period_s'] * 1e15:.1f}\ngrowth_8_cycles_fs = {result['long_s'] * 1e15:.1f}\n"
                  f"predicted_fs = {result['predicted_s'] * 1e15:.1f}\ncpu_s = {result['cpu_s']:.0f}")
            return 0
        record = measure(folder / "header.spice", folder, band=args.band, fine=args.fine, target=args.target)
    except (RingNoiseError, OSError, json.JSONDecodeError) as error:
        print(f"ring_noise: {error}", file=sys.stderr)
        return 1
    print(summary(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
