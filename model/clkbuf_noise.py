#!/usr/bin/env python3
"""Edge noise of clkbuf on the running Paltick ring, from charge kicks in one transient and .noise at held bias points."""

import argparse
import json
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import ring_noise as ring  # noqa: E402

BUFFER = "xbuf"
PORTS = ("vdd", "vss", "en", "tap", "ck")
RAILS = ("vdd", "vss", "0")
STILL_PORTS = ("en", "vdd", "vss", "0")

# clkbuf's duty cycle settles 3.4 to 5.2 ns after en at the corners
SETTLE = 6e-9
# the averaging loop's memory (100 k into about 12 fF) lasts several cycles
SPACING = 9
RESPONSE = 7
# a kick is a gaussian pulse of current whose rms width is a step of the run, well sampled by the
# trapezoidal rule, and which spans about two steps
KICK_STEPS = 2

# harmonics of the tap that drive clkbuf on its own
HARMONICS = 11
KICK_SHARE = 0.04
UNIFORM_LAGS = 2

# kicks closer than this on one net are merged
MINIMUM_GAP = 1e-12

# kicks at these shares of the transition time before (positive) and after each crossing
CROSSING_SHARES = (0.8, -0.4)

HELD_PHASES = 64
STEPS_A_CYCLE = 100
RESIDUAL_LIMIT = 20e-15
TIMEOUT = 1800

# a net that moves less than this over a cycle is static and gets no kicks
STATIC_SWING = 0.01

# a net that rests within this share of vdd from both rails is held by its driver between edges
RAIL_SHARE = 0.05

# outside its measured window a rail net's sensitivity is taken at zero this many transition times from the crossing
ANCHOR_BEFORE, ANCHOR_AFTER = 1.5, 1.0


class BufferNoiseError(RuntimeError):
    pass


# netlist

def body(text, name="clkbuf"):
    """Element lines of one subcircuit, lower case, with continuations joined."""
    lines, inside, ports = [], False, None
    for raw in text.splitlines():
        line = raw.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and inside and lines:
            lines[-1] += " " + line[1:]
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside, ports = True, words[2:]
            continue
        if inside and words[0] == ".ends":
            break
        if inside:
            lines.append(line.lower())
    if ports is None:
        raise BufferNoiseError(f"no subcircuit {name}")
    if tuple(ports) != PORTS:
        raise BufferNoiseError(f"{name} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    return lines


def elements(text, name="clkbuf"):
    """Noisy elements of one subcircuit as (name, first terminal, second terminal), its internal nets that
    follow the ring into ck, and those that are held while it runs (still, or off the path into ck).

    A transistor's terminals are its drain and source, a resistor's its two ends.
    """
    noisy, nets, gates, couplings = [], set(), {}, []
    for line in body(text, name):
        words = line.split()
        kind = words[0][0]
        if kind == "x":
            raise BufferNoiseError(f"{name} calls a subcircuit ({words[0]}), whose devices are not read")
        if kind in "nm" and len(words) >= 5:
            noisy.append((words[0], words[1], words[3]))
            nets.update(words[1:5])
            gates[words[0]] = words[2]
        elif kind == "r" and len(words) >= 4:
            noisy.append((words[0], words[1], words[2]))
            nets.update(words[1:3])
        elif kind == "c" and len(words) >= 4:
            nets.update(words[1:3])
            couplings.append((words[1], words[2]))
        elif kind not in "c":
            raise BufferNoiseError(f"{name}: element {words[0]} of unknown kind")
    if not noisy:
        raise BufferNoiseError(f"{name} holds no devices")

    # a net follows the ring if a resistor, a coupling capacitor or a channel joins it to a net that
    # follows the ring, or a channel gated by such a net joins it to a rail. a switch whose gate moves
    # between two held nets moves neither (the start hold's latch), and the few mV that edges couple
    # onto a held net are not a signal to kick
    moving = {"tap", "ck"}
    changed = True
    while changed:
        changed = False
        for element in noisy:
            ends = element[1:]
            gate = gates.get(element[0])
            for here, there in (ends, ends[::-1]):
                if here in moving or here in RAILS:
                    continue
                if there in moving or (gate in moving and there in RAILS):
                    moving.add(here)
                    changed = True
        for first, second in couplings:
            for here, there in ((first, second), (second, first)):
                if here not in moving and here not in RAILS and there in moving and first not in RAILS \
                        and second not in RAILS:
                    moving.add(here)
                    changed = True

    # of those, only nets with a path of moving nets into ck can move its edges: a net joined to such a net,
    # or gating a channel on one. the tap detector drives only the held latch, so it is held too
    reach = {"ck"}
    changed = True
    while changed:
        changed = False
        for element in noisy:
            ends = element[1:]
            gate = gates.get(element[0])
            if not any(end in reach for end in ends):
                continue
            for net in (*ends, gate):
                if net in moving and net not in reach and net != "tap":
                    reach.add(net)
                    changed = True
        for first, second in couplings:
            if first in reach or second in reach:
                for net in (first, second):
                    if net in moving and net not in reach and net != "tap":
                        reach.add(net)
                        changed = True
    still = (nets - reach - set(RAILS) - {"tap"}) | set(STILL_PORTS)
    internal = sorted(nets - still - set(PORTS) - set(RAILS))
    return noisy, internal, sorted(still - set(STILL_PORTS))


def path(net):
    return net if net in ("tap", "ck") else f"{BUFFER}.{net}"


def netlist_text(setup):
    return "\n".join(Path(line.split(maxsplit=1)[1]).read_text(errors="replace") for line in setup.includes)


def wave_nodes(netlist=None):
    """Nodes of clkbuf that the ring's kicked transient must record for the plan of kicks."""
    files = [Path(netlist)] if netlist else [ROOT / "spice" / "clkbuf.sp"]
    _, internal, still = elements("\n".join(file.read_text(errors="replace") for file in files))
    return ["ck"] + [path(net) for net in internal + still]


# edges and nets in one cycle

def cycle_of(waves, before):
    """The last whole ck cycle that ends before the given time: (start, end) of two rising edges."""
    time, ck = waves["time"], waves["v(ck)"]
    edges = ring.crossings(time, ck, (ck.max() + ck.min()) / 2)
    edges = edges[edges < before]
    if len(edges) < 3:
        raise BufferNoiseError(f"fewer than three ck edges before {before:.4g} s")
    return edges[-2], edges[-1], edges


def transitions(time, value, begin, end):
    """Crossings of the net's mid level within the cycle, each with its lag before the cycle's end and its
    20 to 80 % transition time."""
    inside = (time >= begin) & (time <= end)
    low, high = value[inside].min(), value[inside].max()
    found = []
    for rising in (True, False):
        middle = ring.crossings(time, value, (low + high) / 2, rising)
        middle = middle[(middle > begin) & (middle <= end)]
        if len(middle) != 1:
            raise BufferNoiseError(f"{len(middle)} {'rising' if rising else 'falling'} crossings in one cycle")
        first = ring.crossings(time, value, low + 0.2 * (high - low), rising)
        last = ring.crossings(time, value, low + 0.8 * (high - low), rising)
        before = first[first <= middle[0]] if rising else last[last <= middle[0]]
        after = last[last >= middle[0]] if rising else first[first >= middle[0]]
        if not len(before) or not len(after):
            raise BufferNoiseError("a transition without its 20 and 80 % levels")
        found.append({"lag": float(end - middle[0]), "transition": float(max(after[0] - before[-1], 2e-12))})
    return found, float(low), float(high)


def shape(waves, before, nets, vdd):
    """Swing, crossings and class of every clkbuf net in the last whole cycle before the given time."""
    begin, end, _ = cycle_of(waves, before)
    time = waves["time"]
    nets_found = {}
    for net in nets:
        value = waves[f"v({path(net)})"]
        inside = (time >= begin) & (time <= end)
        swing = float(np.ptp(value[inside]))
        if swing < STATIC_SWING:
            nets_found[net] = {"swing": swing, "static": True}
            continue
        crossings, low, high = transitions(time, value, begin, end)
        rail = low < RAIL_SHARE * vdd and high > (1 - RAIL_SHARE) * vdd
        nets_found[net] = {"swing": swing, "static": False, "rail": bool(rail), "crossings": crossings}
    return nets_found, end - begin


# plan

def lags(found, period, output):
    """Lags before the ck edge at which a net is kicked: through and either side of each of its own
    crossings and of ck's, and on a uniform grid over the cycle.

    Sensitivities are interpolated between kicks, and a small node's sensitivity is a spike at the ck
    edge that it helps to drive, so sparse kicks alone would spread that spike over the cycle.
    """
    chosen = [crossing["lag"] + share * crossing["transition"] for crossing in found["crossings"] + output["crossings"]
              for share in CROSSING_SHARES]
    chosen += list((np.arange(UNIFORM_LAGS) + 0.5) * period / UNIFORM_LAGS)
    kept = []
    for lag in sorted(float((lag - 1e-15) % period + 1e-15) for lag in chosen):
        if not kept or lag - kept[-1] > MINIMUM_GAP:
            kept.append(lag)
    return kept


def ties(size, step):
    """Nets whose charge runs onto one other moving net within the given time, each with that net.

    A kick on such a net moves the charge of the net it is tied to. Its own kicks would be a few
    hundred zC, whose edge shifts sit at the run's timing noise, and that noise divided by so small
    a charge would stand for its sensitivity.
    """
    tied = {}
    for net in sorted(size["capacitance"], key=size["capacitance"].get):
        row = size["conductance"][net]
        others = {other: value for other, value in row.items() if other != "self" and other not in tied}
        if not others:
            continue
        target = max(others, key=others.get)
        if others[target] > 0.5 * row["self"] and size["capacitance"][net] < others[target] * step:
            tied[net] = target
    return tied


def schedule(nets, period, first_edge, capacitance, tied=()):
    """Kick list (net, start, charge) with one kick every SPACING cycles, the nets taken in turn and the sign
    alternating, so that the tails of kicks of one sign do not add up to a drift."""
    if "ck" not in nets or nets["ck"]["static"]:
        raise BufferNoiseError("ck does not move")
    per_net = {net: lags(found, period, nets["ck"]) for net, found in nets.items()
               if not found["static"] and net not in tied}
    if not per_net:
        raise BufferNoiseError("no clkbuf net moves")
    order = []
    for index in range(max(len(chosen) for chosen in per_net.values())):
        members = [(net, chosen[index]) for net, chosen in per_net.items() if index < len(chosen)]
        order += [(net, lag, index + position) for position, (net, lag) in enumerate(members)]

    # the sign alternates within a round and flips for each net from round to round
    width = KICK_STEPS * period / STEPS_A_CYCLE
    kicks = []
    for slot, (net, lag, parity) in enumerate(order):
        sign = -1 if parity % 2 else 1
        charge = KICK_SHARE * nets[net]["swing"] * capacitance[net] * sign
        edge = first_edge + (SPACING * slot + 1) * period
        kicks.append((net, edge - lag - width / 2, charge))
    # whole picoseconds, so that the deck's digits do not cut the stop short
    stop = math.ceil((first_edge + (SPACING * len(order) + 2) * period) * 1e12) / 1e12
    return kicks, stop


def kick_lines(kicks, width):
    """Behavioural current sources, one a net, each a sum of gaussian pulses centred half a width after
    each kick's start.

    A pulse made of line segments sets breakpoints, after which ngspice cuts the step and takes one
    backward Euler step. Near a ck edge that alone moved the edge by about 0.3 ps for a kick of either
    sign, which on a net of 0.5 fF read as a sensitivity a hundred times too large.
    """
    sigma = width / KICK_STEPS
    sources = {}
    for net, time, charge in kicks:
        peak = charge / (sigma * math.sqrt(2 * math.pi))
        sources.setdefault(net, []).append(f"{peak:+.6e}*exp(-0.5*((time-{time + width / 2:.12e})/{sigma:.6e})^2)")
    lines = []
    for index, (net, terms) in enumerate(sources.items()):
        lines.append(f"bkb{index} 0 {path(net)} i={{{terms[0]}")
        lines += [f"+ {term}" for term in terms[1:]]
        lines.append("+ }")
    return lines


# held bias points

def held(setup, points, held_nets, read_nets, folder, capacitance=False):
    """.noise of every held net's current at each bias point, and optionally each net's capacitance.

    Every clkbuf net and the tap are held, so each bias point is its own operating point and one run
    serves all of them.
    """
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    names = {net: f"vh{index}" for index, net in enumerate(held_nets)}
    lines = ["* paltick clkbuf at held bias points", f".include {setup.header}"] + setup.includes
    lines += ["vip vdd 0 {vdd}", "ven en 0 {vdd}", "xbuf vdd 0 en tap ck clkbuf",
              "Cwck ck 0 {cwire*cfactor}", f"Cck ck 0 {ring.CK_LOAD:.4g}", "vdum dum 0 dc 0 ac 1", "rdum dum 0 1k"]
    lines += [f"{names[net]} {path(net)} 0 dc {points[0][net]:.6f} ac 0" for net in held_nets]
    lines += [f"h{names[net]} s{names[net]} 0 {names[net]} 1" for net in read_nets]
    lines += [".control", "set filetype=binary", "option sparse"]
    for k, point in enumerate(points):
        lines += [f"alter @{names[net]}[dc] = {point[net]:.6f}" for net in held_nets]
        # every plot is destroyed once written, because ngspice slows down as noise plots pile up
        for net in read_nets:
            lines += [f"noise v(s{names[net]}) vdum lin 2 {ring.LOW:g} {ring.HIGH:g} 1", "setplot noise1",
                      f"write p{k}_{names[net]}.raw", "destroy all"]
    if capacitance:
        currents = " ".join(f"i({names[net]})" for net in read_nets)
        for net in read_nets:
            lines += [f"alter @{names[net]}[acmag] = 1", f"ac lin 1 {ring.HIGH:g} {ring.HIGH:g}",
                      f"wrdata ac_{names[net]}.txt {currents}", f"alter @{names[net]}[acmag] = 0", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    text = ring.ngspice(setup, folder, "\n".join(lines) + "\n", "held", TIMEOUT // 4, "buffer held")
    # a held point that Newton reaches only through gmin stepping has given another circuit's noise
    if re.search(r"singular matrix|gmin stepping", text, re.IGNORECASE):
        raise BufferNoiseError(f"{folder}: an operating point at a held point needed gmin stepping or failed")

    spectra = [{net: ring.read_raw(folder / f"p{k}_{names[net]}.raw") for net in read_nets}
               for k in range(len(points))]
    if not capacitance:
        return spectra, None
    found, conductance = {}, {}
    for net in read_nets:
        file = folder / f"ac_{names[net]}.txt"
        words = file.read_text().split() if file.is_file() else []
        if len(words) != 3 * len(read_nets):
            raise BufferNoiseError(f"{file}: no admittance")
        row = {other: (float(words[3 * k + 1]), float(words[3 * k + 2])) for k, other in enumerate(read_nets)}
        found[net] = -row[net][1] / (2 * math.pi * float(words[0]))
        if not found[net] > 0:
            raise BufferNoiseError(f"capacitance of {net} not positive: {found[net]}")
        # the current into another held net is its conductance to this one
        conductance[net] = {other: value[0] for other, value in row.items() if other != net}
        conductance[net]["self"] = -row[net][0]
    return spectra, {"capacitance": found, "conductance": conductance}


def bias_points(waves, end, lags_held, nets):
    time = waves["time"]
    return [{net: float(np.interp(end - lag, time, waves[f"v({path(net)})"])) for net in nets} for lag in lags_held]


# kicked transient

def edge_delays(waves, start):
    """Rising ck edges after start and their delay after the tap's rising edge before them."""
    time = waves["time"]
    ck, tap = waves["v(ck)"], waves["v(tap)"]
    late = time >= start
    ck_edges = ring.crossings(time, ck, (ck[late].max() + ck[late].min()) / 2)
    tap_edges = ring.crossings(time, tap, (tap[late].max() + tap[late].min()) / 2)
    ck_edges = ck_edges[ck_edges > max(start, tap_edges[0])]
    if len(ck_edges) < 20:
        raise BufferNoiseError(f"{len(ck_edges)} ck edges after {start:.4g} s")
    before = np.searchsorted(tap_edges, ck_edges) - 1
    return ck_edges, ck_edges - tap_edges[before]


def fit(edges, delays, kicks, width):
    """Shifts of the RESPONSE edges after each kick from the delays of the unkicked edges around them.

    The delay wanders by tens of fs over the run, more than a cubic follows, so the baseline is drawn
    straight between the free edges on either side of each kick. Returns the shifts (kicks by RESPONSE,
    seconds), the first edge after each kick and the rms error of that baseline at the free edges, each
    left out in turn.
    """
    centres = np.array([time + width / 2 for _, time, _ in kicks])
    first = np.searchsorted(edges, centres)
    if np.any(first + RESPONSE > len(edges) - 1) or np.any(first < 1):
        raise BufferNoiseError("the run has no free edge before the first kick or after the last kick's edges")
    kicked = np.zeros(len(edges), dtype=bool)
    for start in first:
        kicked[start:start + RESPONSE] = True
    free = np.flatnonzero(~kicked)
    if len(free) < len(kicks) + 3:
        raise BufferNoiseError(f"{len(free)} free edges for {len(kicks)} kicks")
    baseline = np.interp(edges, edges[free], delays[free])
    shifts = np.array([delays[start:start + RESPONSE] - baseline[start:start + RESPONSE] for start in first])
    inner = free[1:-1]
    left_out = [np.interp(edges[k], edges[free[free != k]], delays[free[free != k]]) for k in inner]
    residual = float(np.sqrt(np.mean((delays[inner] - np.array(left_out)) ** 2)))
    return shifts, first, residual


# sensitivities on the grid of held phases

def net_response(points, period, anchors=()):
    """Edge shift per charge against the lag from kick to edge, over RESPONSE cycles, as a function.

    points holds (lag before the first edge, shifts of RESPONSE edges per charge); anchors are lags
    where the shifts are taken as zero.
    """
    lag, value = [], []
    for first, shifts in points:
        for m, shift in enumerate(shifts):
            lag.append(first + m * period)
            value.append(shift)
    for first in anchors:
        for m in range(RESPONSE):
            lag.append(first + m * period)
            value.append(0.0)
    order = np.argsort(lag)
    lag, value = np.array(lag)[order], np.array(value)[order]
    return lambda at: np.interp(at, lag, value)


def sensitivities(nets, kicks, shifts, first, edges, period, width, tied=None):
    """Each moving net's shift per charge on the held phases' lags, as an array [m, phase].

    A tied net takes the sensitivity of the net it is tied to.
    """
    grid = (np.arange(HELD_PHASES) + 0.5) * period / HELD_PHASES
    table, samples = {}, []
    tied = tied or {}
    for net, found in nets.items():
        if found["static"] or net in tied:
            continue
        points = []
        for (name, time, charge), row, start in zip(kicks, shifts, first):
            if name != net:
                continue
            lag = float(edges[start] - (time + width / 2))
            points.append((lag, row / charge))
            samples.append({"net": net, "lag": lag, "charge": charge, "shifts": [float(v) for v in row]})
        if not points:
            raise BufferNoiseError(f"no kick on {net}")
        anchors = []
        if found["rail"]:
            for crossing in found["crossings"]:
                anchors += [crossing["lag"] + ANCHOR_BEFORE * crossing["transition"],
                            crossing["lag"] - ANCHOR_AFTER * crossing["transition"]]
            anchors = [(lag - 1e-15) % period + 1e-15 for lag in anchors]
        response = net_response(points, period, anchors)
        table[net] = np.array([response(grid + m * period) for m in range(RESPONSE)])
    for net, target in tied.items():
        if not nets[net]["static"]:
            table[net] = table[target]
    return grid, table, samples


def device_noise(spectra, device, home):
    """White density (A^2/Hz) and flicker coefficient (A^2) of one element at every held phase."""
    name = device
    vector = f"{name[0]}.{BUFFER}.{name}"
    white, flicker = zip(*(ring.densities(spectrum[home], vector) for spectrum in spectra))
    return np.array(white), np.array(flicker)


def assemble(devices, table, spectra, period):
    """Autocovariance of the edge error over RESPONSE lags, its flicker coefficient, and each element's share."""
    weight = period / HELD_PHASES
    zero = np.zeros((RESPONSE, HELD_PHASES))
    autocovariance = np.zeros(RESPONSE)
    flicker, rows, left_out = 0.0, [], []
    for name, first, second in devices:
        moving = [net for net in (first, second) if net in table]
        if not moving:
            left_out.append(name)
            continue
        white, coefficient = device_noise(spectra, name, moving[0])
        shift = table.get(second, zero) - table.get(first, zero)
        mine = np.array([weight * np.sum(white / 2 * np.sum(shift[:RESPONSE - lag] * shift[lag:], axis=0))
                         for lag in range(RESPONSE)])
        summed = shift.sum(axis=0)
        slow = float(weight * np.sum(summed * np.sqrt(coefficient))) ** 2
        autocovariance += mine
        flicker += slow
        rows.append({"name": name, "nets": [first, second], "variance_s2": float(mine[0]),
                     "low_s2": float(weight * np.sum(white / 2 * summed ** 2)), "flicker_s2": slow,
                     "white": white.tolist()})
    return autocovariance, flicker, rows, left_out


# whole measurement

def tap_source(waves, before):
    """Sources in series that repeat the last whole tap cycle before the given time as a sum of
    harmonics, that cycle's start and its period.

    A piecewise-linear tap would cut the run's steps to a fifth of the cap at every corner.
    """
    time, tap = waves["time"], waves["v(tap)"]
    level = (tap.max() + tap.min()) / 2
    edges = ring.crossings(time, tap, level)
    edges = edges[edges < before]
    if len(edges) < 2:
        raise BufferNoiseError(f"no whole tap cycle before {before:.4g} s")
    begin, end = edges[-2], edges[-1]
    period = end - begin
    samples = 8 * HARMONICS
    values = np.interp(begin + np.arange(samples) * period / samples, time, tap)
    spectrum = np.fft.rfft(values) / samples
    lines, node = [], "tap"
    for k in range(1, HARMONICS + 1):
        following = f"tap{k}" if k < HARMONICS else "0"
        offset = spectrum[0].real if k == 1 else 0.0
        phase = math.degrees(np.angle(spectrum[k])) + 90
        lines.append(f"vtap{k} {node} {following} sin({offset:.9e} {2 * abs(spectrum[k]):.9e} "
                     f"{k / period:.12e} 0 0 {phase:.9f})")
        node = following
    return lines, float(begin), float(period)


def alone(setup, ring_waves, first_kick, nodes, title):
    """Deck lines of clkbuf on the repeated tap cycle, started from its state in the ring's run at the
    start of that cycle, with the cycle's start in the ring's run and its period."""
    source, begin, period = tap_source(ring_waves, first_kick)
    lines = [f"* {title}", f".include {setup.header}"] + setup.includes
    lines += ["vip vdd 0 {vdd}", "ven en 0 {vdd}", "xbuf vdd 0 en tap ck clkbuf", "Cwck ck 0 {cwire*cfactor}",
              f"Cck ck 0 {ring.CK_LOAD:.4g}"] + source
    lines.append(".ic " + " ".join(f"v({node})={np.interp(begin, ring_waves['time'], ring_waves[f'v({node})']):.6g}"
                                   for node in nodes))
    return lines, begin, period


def measure(header, folder, ring_record, netlist=None):
    """Kicked transient of clkbuf on the ring's tap, and .noise at its held bias points.

    The ring's kicked transient in the same folder must hold clkbuf's nets (ring_noise.measure with
    extra=wave_nodes()). Its last tap cycle before the first ring kick drives clkbuf alone here,
    repeated, and its state then starts clkbuf. A kick on clkbuf that pulls the tap moves the ring's
    edges and ck's alike, which the delay of ck after the tap does not see, so the ring is left out.
    """
    setup = ring.Setup(header, folder, netlist)
    devices, internal, still = elements(netlist_text(setup))

    # plan from the ring's own run
    first_kick = ring_record["first_kick"]
    ring_waves = ring.read_table(setup.folder / "kicks" / "waves.txt", first_kick)
    missing = [node for node in wave_nodes(netlist) if f"v({node})" not in ring_waves]
    if missing:
        raise BufferNoiseError(f"the ring's kicked transient lacks {', '.join(missing)}")
    moving = ["ck"] + internal
    plan_nets, _ = shape(ring_waves, first_kick, moving, setup.vdd)
    nodes = [path(net) for net in moving + still]
    lines, begin, period = alone(setup, ring_waves, first_kick, nodes, "paltick clkbuf on a repeated tap cycle with charge kicks")
    _, last, _ = cycle_of(ring_waves, first_kick)
    first_edge = last - begin + math.ceil((SETTLE - last) / period) * period

    # still nets are held as well, because Newton can settle enb at the wrong rail from a held point
    held_nets = ["tap"] + moving + still
    plan_points = bias_points(ring_waves, last, [period / 2], held_nets)
    read = [net for net in moving if not plan_nets[net]["static"]]
    _, size = held(setup, plan_points, held_nets, read, setup.folder / "buffer_size", capacitance=True)
    tied = ties(size, period / HELD_PHASES)
    kicks, stop = schedule(plan_nets, period, first_edge, size["capacitance"], tied)
    width = KICK_STEPS * period / STEPS_A_CYCLE

    # kicked transient
    folder_run = setup.folder / "buffer"
    lines += kick_lines(kicks, width)
    written = " ".join(f"v({node})" for node in ["tap"] + nodes)
    lines.append(f".save {written}")
    control = [f"wrdata waves.txt {written}"]
    text, cap = ring.retried(setup, folder_run, lines, control, "buffer", period / STEPS_A_CYCLE, stop)
    found = re.search(r"^Transient timepoints = (\d+)", text, re.MULTILINE)
    waves = ring.read_table(folder_run / "waves.txt", stop)

    nets, measured_period = shape(waves, kicks[0][1], moving, setup.vdd)
    if any(nets[net]["static"] != plan_nets[net]["static"] for net in moving):
        raise BufferNoiseError("a net that moved in the ring's run is static here, or the other way round")
    edges, delays = edge_delays(waves, kicks[0][1] - 4 * period)
    shifts, first, residual = fit(edges, delays, kicks, width)
    if residual > RESIDUAL_LIMIT:
        raise BufferNoiseError(f"kick fit residual {residual * 1e15:.1f} fs rms, the edges do not follow the model")
    period = float(np.median(np.diff(edges)))
    grid, table, samples = sensitivities(nets, kicks, shifts, first, edges, period, width, tied)

    # device noise at the held phases of the cycle before the first kick
    _, end, _ = cycle_of(waves, kicks[0][1])
    points = bias_points(waves, end, grid, held_nets)
    spectra, _ = held(setup, points, held_nets, list(table), setup.folder / "buffer_held")
    autocovariance, flicker, rows, left_out = assemble(devices, table, spectra, period)

    record = {"f0": 1 / period, "band": ring_record["band"], "fine": ring_record["fine"],
              "autocovariance": autocovariance.tolist(), "flicker": flicker,
              "sigma_s": float(math.sqrt(autocovariance[0])),
              "low_density": float(2 * (autocovariance[0] + 2 * autocovariance[1:].sum()) * period),
              "devices": rows, "static_devices": left_out, "nets": nets, "capacitance": size["capacitance"],
              "conductance": size["conductance"], "tied": tied,
              "kicks": samples, "fit_residual": residual, "timepoints": int(found.group(1)) if found else None,
              "step_cap": cap, "cpu_s": {name: value for name, value in setup.cpu.items() if name.startswith("buffer")}}
    (setup.folder / "clkbuf_noise.json").write_text(json.dumps(record, indent=1))
    return record


def injection_check(header, folder, ring_record, record, element, cycles=150, seed=1):
    """Edge jitter of ck with a seeded white current across one element, read against a run without it,
    and the kicks' figure for the same element.

    The current follows the element's white density over the cycle as independent normal samples on the
    run's grid, whose two-sided density is their variance times the step.
    """
    row = next((row for row in record["devices"] if row["name"] == element), None)
    if row is None:
        raise BufferNoiseError(f"no element {element} in the clkbuf record")
    setup = ring.Setup(header, folder)
    _, internal, still = elements(netlist_text(setup))
    first_kick = ring_record["first_kick"]
    ring_waves = ring.read_table(setup.folder / "kicks" / "waves.txt", first_kick)
    nodes = [path(net) for net in ["ck"] + internal + still]
    lines, begin, period = alone(setup, ring_waves, first_kick, nodes, "paltick clkbuf with an injected white current")
    step = period / STEPS_A_CYCLE
    settle = math.ceil((SETTLE - begin) / period) * period
    stop = settle + cycles * period
    control = ["wrdata waves.txt v(tap) v(ck)"]

    # run without the current first, whose ck edges place the element's density over the cycle
    found = {}
    first, second = (net if net in PORTS[:3] else path(net) for net in row["nets"])
    first, second = ("0" if net == "vss" else net for net in (first, second))
    for name in ("quiet", "inject"):
        points = []
        if name == "inject":
            times = np.arange(round(settle / step), round(stop / step)) * step
            after = np.searchsorted(found["quiet"], times)
            lag = found["quiet"][np.minimum(after, len(found["quiet"]) - 1)] - times
            phase = np.clip((lag / period * HELD_PHASES).astype(int), 0, HELD_PHASES - 1)
            sigma = np.sqrt(np.asarray(row["white"])[phase] / (2 * step))
            rng = np.random.default_rng(seed)
            values = sigma * rng.standard_normal(len(times))
            points = [f"{t:.12e} {v:.6e}" for t, v in zip(times, values)]
        # both runs hold the source, so that both take the same grid of steps from the start
        deck = list(lines) + [".save v(tap) v(ck)", f"iinj {first} {second} pwl(0 0 {step:.12e} 0"]
        deck += ["+ " + " ".join(points[k:k + 6]) for k in range(0, len(points), 6)] + ["+ )"]
        ring.retried(setup, setup.folder / "check" / name, deck, control, name, step, stop)
        waves = ring.read_table(setup.folder / "check" / name / "waves.txt", stop)
        ck = waves["v(ck)"]
        found[name] = ring.crossings(waves["time"], ck, (ck.max() + ck.min()) / 2)
    late = [edges[(edges > settle + 2 * period) & (edges < stop - period)] for edges in found.values()]
    count = min(len(edges) for edges in late)
    deviation = late[1][:count] - late[0][:count]
    return {"element": element, "edges": count, "sigma_s": float(np.std(deviation)),
            "predicted_s": math.sqrt(row["variance_s2"]),
            "cpu_s": setup.cpu["quiet"] + setup.cpu["inject"]}


def summary(record):
    lines = [f"f0 = {record['f0'] / 1e9:.5f} GHz at band {record['band']}, fine {record['fine']}",
             f"edge sigma = {record['sigma_s'] * 1e15:.1f} fs",
             f"low-offset density = {record['low_density']:.3e} s^2/Hz, flicker {record['flicker']:.3e} s^2",
             f"fit residual = {record['fit_residual'] * 1e15:.1f} fs",
             "", "| Element | Nets | Edge sigma (fs) | Low-offset share (fs rms in 1 Hz x f0) |", "|---|---|---|---|"]
    for row in sorted(record["devices"], key=lambda row: -row["variance_s2"])[:12]:
        lines.append(f"| {row['name']} | {' '.join(row['nets'])} | {math.sqrt(row['variance_s2']) * 1e15:.1f} | "
                     f"{math.sqrt(row['low_s2']) * 1e15:.1f} |")
    lines += ["", "| Run | CPU s |", "|---|---|"] + [f"| {name} | {value:.1f} |" for name, value in record["cpu_s"].items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", help="corner of signoff/paltick.limits.toml")
    parser.add_argument("--folder", type=Path, help="run folder of model/ring_noise.py, runs/noise/CORNER by default")
    parser.add_argument("--check", metavar="ELEMENT", help="inject white current across ELEMENT instead, "
                        "using the clkbuf_noise.json already in the folder")
    args = parser.parse_args(argv)
    folder = (args.folder or ROOT / "runs" / "noise" / args.corner).resolve()
    try:
        ring_record = json.loads((folder / "ring_noise.json").read_text())
        if args.check:
            record = json.loads((folder / "clkbuf_noise.json").read_text())
            result = injection_check(folder / "header.spice", folder, ring_record, record, args.check)
            print(f"element = {result['element']}\nedges = {result['edges']}\nsigma_fs = {result['sigma_s'] * 1e15:.1f}\n"
                  f"predicted_fs = {result['predicted_s'] * 1e15:.1f}\ncpu_s = {result['cpu_s']:.0f}")
            return 0
        record = measure(folder / "header.spice", folder, ring_record)
    except (BufferNoiseError, ring.RingNoiseError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"clkbuf_noise: {error}", file=sys.stderr)
        return 1
    print(summary(record))
    return 0


if __name__ == "__main__":
    sys.exit(main())
