from pathlib import Path

import numpy as np

import measure
from model import deck

PERIOD = 2.5e-9
FIRST = 1.0e-9
EDGE = 20e-12
WARMUP = 1
READ_AFTER = 1.2e-9
STEP = 20e-12
TIMEOUT = 1200
OUTPUTS = [f"t{i}" for i in range(deck.TDC_LINES)] + ["lead"]

# time errors of the run, ps. Those of each sign put the latch decision at points of a step spread well
# enough to bound the latch offset within about 1 ps for any lsb from 5.5 to 11 ps (a search over such
# sets); those near zero bound the lead flip, and reach 12 ps below zero because the fb driver lags the
# reference buffer by 2 to 4 ps, and by 7 ps at the slow corner with the wire loads doubled.
STEPPED = (27.0, 57.4, 58.3, 70.6, 72.7, 74.6, 76.7, 78.4)
NEAR_ZERO = (-12.0, -9.5, -7.0, -4.5, -2.0, 0.5, 3.0)
# taps of the front and of the tail of the line, the two halves of the tdc
TAPS = [f"xtdc.xfront.l{k}" if k == 1 else f"xtdc.xtail.l{k}" for k in range(1, deck.TDC_LINES + 1)]
WINDOW_NODE = "xtdc.p"


def detector_deck(setup, folder, errors):
    """pfd and tdc, with ref from the loop's reference buffer and fb from an inverter sized as the divider's."""
    folder = Path(folder)
    cycles = [0.0] * WARMUP + list(errors)
    ref_points, fb_points = ["0 0"], ["0 0"]
    for index, error in enumerate(cycles):
        ref = FIRST + index * PERIOD
        for points, edge in ((ref_points, ref), (fb_points, ref + error)):
            rise = edge - EDGE / 2
            points += [f"{rise:.12g} 0", f"{rise + EDGE:.12g} {{vdd}}", f"{rise + PERIOD / 2:.12g} {{vdd}}",
                       f"{rise + PERIOD / 2 + EDGE:.12g} 0"]
    stop = FIRST + len(cycles) * PERIOD
    lines = ["* paltick pfd and tdc at set time errors", f".include {Path(setup.header).resolve()}"]
    lines += deck.block_lines(setup, folder, ("pfd", "tdc"))
    lines += deck.param_lines(setup)
    lines += [
        # the supplies ramp from zero because the dynamic pfd and the latches have no operating point
        "vip vdd 0 pwl(0 0 0.2n {vdd})",
        "vbench vbench 0 pwl(0 0 0.2n {vdd})",
        "vrefsrc refsrc 0 pwl(" + " ".join(ref_points) + ")",
        "rref refsrc refin {100*rfactor}",
        "Nrefp1 refmid refin vbench vbench pmos_lvt l=20n nfin=4",
        "Nrefn1 refmid refin 0 0 nmos_lvt l=20n nfin=4",
        "Nrefp2 ref refmid vbench vbench pmos_lvt l=20n nfin=8",
        "Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=8",
        "vfbsrc fbsrc 0 pwl(" + " ".join(fb_points) + ")",
        "rfb fbsrc fbin {100*rfactor}",
        "Nfbp1 fbmid fbin vbench vbench pmos_lvt l=20n nfin=1",
        "Nfbn1 fbmid fbin 0 0 nmos_lvt l=20n nfin=1",
        "Nfbp2 fb fbmid vbench vbench pmos_lvt l=20n nfin=2",
        "Nfbn2 fb fbmid 0 0 nmos_lvt l=20n nfin=1",
        "xpfd vdd 0 ref fb up dn pfd",
        f"xtdc vdd 0 up dn {deck.names('t', deck.TDC_LINES)} lead tdc",
    ]
    lines += [f"Cw{node} {node} 0 {{cwire*cfactor}}" for node in ("refin", "refmid", "ref", "fbin", "fbmid", "fb",
                                                                   "up", "dn")]
    vectors = f"v(ref) v(fb) v(up) v(dn) v({WINDOW_NODE}) " + " ".join(f"v({name})" for name in OUTPUTS + TAPS)

    # tighter charge and truncation limits: at the defaults a floating stack node stops the run
    lines += [".option reltol=1e-3 chgtol=1e-16 trtol=1", ".control", "set num_threads=1", "set wr_singlescale",
              "set wr_vecnames", "option numdgt=12", "save " + vectors, f"tran {STEP:.3g} {stop:.9g} 0 {STEP:.3g} uic",
              "rusage all", f"wrdata {folder.resolve() / 'wave.txt'} {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", stop


def codes(setup, folder, errors, vdd):
    """Per set error: the error at the pfd inputs, the code and lead read after it, and the tdc's timing.

    taps holds the time of each line tap after the first pfd input edge, and window the time from the
    later pfd input edge to the close of the sampling window.
    """
    text, stop = detector_deck(setup, folder, errors)
    path = deck.run(text, folder, TIMEOUT, "tdc")
    columns = ["v(ref)", "v(fb)", f"v({WINDOW_NODE})"] + [f"v({name})" for name in OUTPUTS + TAPS]
    wave = measure.read_wave(path, columns)
    measure.check_stop(wave, stop, path)
    time = wave["time"]
    half = vdd / 2
    ref = measure.rising_edges(time, wave["v(ref)"], half)
    fb = measure.rising_edges(time, wave["v(fb)"], half)
    closes = measure.rising_edges(time, -wave[f"v({WINDOW_NODE})"], -half)
    taps = [measure.rising_edges(time, wave[f"v({name})"], half) for name in TAPS]
    rows = []
    for index in range(WARMUP, WARMUP + len(errors)):
        nominal = FIRST + index * PERIOD
        near = [edges[np.abs(edges - nominal) < PERIOD / 4] for edges in (ref, fb)]
        if any(len(found) != 1 for found in near):
            raise measure.MeasureError(f"{path}: cycle {index} lacks a single ref or fb edge")
        first, later = min(near[0][0], near[1][0]), max(near[0][0], near[1][0])
        read = later + READ_AFTER
        levels = {name: float(np.interp(read, time, wave[f"v({name})"])) for name in OUTPUTS}
        if any(0.2 * vdd < level < 0.8 * vdd for level in levels.values()):
            raise measure.MeasureError(f"{path}: cycle {index} leaves an output between levels")
        close = closes[(closes > later) & (closes < later + PERIOD / 3)]
        line = [edges[(edges > first) & (edges < first + PERIOD / 3)] for edges in taps]
        if len(close) != 1 or any(len(found) != 1 for found in line):
            raise measure.MeasureError(f"{path}: cycle {index} lacks a window close or a tap edge")
        rows.append({"set": errors[index - WARMUP], "error": float(near[1][0] - near[0][0]),
                     "count": sum(levels[f"t{i}"] > half for i in range(deck.TDC_LINES)),
                     "lead": levels["lead"] > half, "window": float(close[0] - later),
                     "taps": [float(found[0] - first) for found in line]})
    seconds, points = deck.cost(Path(folder) / "tdc.log")
    return rows, {"cpu_s": seconds, "timepoints": points, "cycles": len(errors) + WARMUP}


def aperture(rows):
    """Latch offset: a tap is counted once it passes the window close plus this offset.

    Each row bounds it between the last tap counted and the first one not counted; the bounds of all rows
    must overlap, or the line does not behave as a line.
    """
    low, high = -np.inf, np.inf
    for row in rows:
        count, close = row["count"], abs(row["error"]) + row["window"]
        if count > 0:
            low = max(low, row["taps"][count - 1] - close)
        if count < deck.TDC_LINES:
            high = min(high, row["taps"][count] - close)
    if not low <= high:
        raise measure.MeasureError(f"tap and window timing do not explain the codes ({low:.3g} > {high:.3g} s)")
    if not (np.isfinite(low) and np.isfinite(high)):
        raise measure.MeasureError("no row bounds the latch offset from both sides")
    return (low + high) / 2, (high - low) / 2


def steps(rows):
    """Step positions of each sign (s, positive), the lead flip and their uncertainties."""
    result = {}
    for name, sign in (("late", 1), ("early", -1)):
        chosen = [row for row in rows if sign * row["error"] > 0 and row["count"] > 0 and row["lead"] == (sign > 0)]
        if len(chosen) < 3:
            raise measure.MeasureError(f"{len(chosen)} coded rows of the {name} sign, three needed")
        offset, spread = aperture(chosen)
        taps = np.mean([row["taps"] for row in chosen], axis=0)
        window = float(np.mean([row["window"] for row in chosen]))
        positions = taps - window - offset
        if positions[0] <= 0 or np.any(np.diff(positions) <= 0):
            raise measure.MeasureError(f"{name} step positions do not rise from zero: {positions}")
        result[name] = [float(value) for value in positions]
        result[name + "_spread"] = spread
    zero = sorted((row["error"], row["lead"]) for row in rows if row["count"] == 0)
    below = [error for error, lead in zero if not lead]
    above = [error for error, lead in zero if lead]
    if not below or not above or max(below) >= min(above):
        raise measure.MeasureError("lead does not flip once across the rows near zero")
    result["flip"] = (max(below) + min(above)) / 2
    result["flip_spread"] = (min(above) - max(below)) / 2
    return result


def measure_steps(setup, folder, vdd):
    errors = [sign * value * 1e-12 for value in STEPPED for sign in (1, -1)] + [v * 1e-12 for v in NEAR_ZERO]
    rows, cost = codes(setup, folder, errors, vdd)
    return steps(rows), rows, cost
