"""Frequency, overlap, fine step, word and pushing figures of the DCO from its runs and tables."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bench.common.waves import crossing_index, interpolate, mean_between, rising  # noqa: E402

BANDS = 32
FINE_TOP = 63
TABLE_HEADER = "band,fine,frequency_hz"


class TuningError(ValueError):
    pass


def read_waves(path, stop, columns=()):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames) that reached its stop time."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: missing, the run wrote no waves")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise TuningError(f"{path}: too few lines")
    names = lines[0].split()
    if names[0] != "time" or len(set(names)) != len(names):
        raise TuningError(f"{path}: header {lines[0][:60]!r} does not start with time")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TuningError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TuningError(f"{path}:{number}: unreadable number") from None
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise TuningError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise TuningError(f"{path}: time does not rise")
    waves = dict(zip(names, table.T))
    missing = [name for name in columns if name not in waves]
    if missing:
        raise TuningError(f"{path}: no column {', '.join(missing)}")
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise TuningError(f"{path}: run stopped at {waves['time'][-1]:.6g} s, short of {stop:.6g} s")
    return waves


def rising_cubic(time, value, level):
    """Rising crossings of level on the cubic through the two samples either side of each crossing.

    On a fixed time step, linear interpolation leaves a period error that beats with the step
    (about 2e-5 at 3.7 GHz and 2 ps), which the cubic halves.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    index = crossing_index(value, level, rising=True)
    index = index[(index >= 1) & (index <= len(value) - 3)]
    nodes = np.stack([time[index + k] for k in (-1, 0, 1, 2)])
    values = np.stack([value[index + k] - level for k in (-1, 0, 1, 2)])
    guess = interpolate(time, value, level, index)
    for _ in range(4):
        total, slope = np.zeros_like(guess), np.zeros_like(guess)
        for j in range(4):
            others = [k for k in range(4) if k != j]
            weight = values[j] / np.prod([nodes[j] - nodes[k] for k in others], axis=0)
            terms = [guess - nodes[k] for k in others]
            total += weight * terms[0] * terms[1] * terms[2]
            slope += weight * (terms[0] * terms[1] + terms[0] * terms[2] + terms[1] * terms[2])
        guess = np.clip(guess - total / slope, nodes[1], nodes[2])
    return guess


def frequency(time, tap, ck, vdd, start, periods=4, supply=None):
    """Ring frequency from the rising tap crossings after start, checked against the restored clock.

    drift is the change of the mean period from the first half of the window to the second,
    positive while the ring slows down. With supply (vreg) given, supply_drift is the relative
    change of its mean between the same halves, which the step's beat does not reach.
    """
    time, tap, ck = (np.asarray(x, dtype=float) for x in (time, tap, ck))
    window = time >= start
    if window.sum() < 10:
        raise TuningError(f"no samples after {start:.4g} s")
    high, low = float(tap[window].max()), float(tap[window].min())
    if high - low < 0.1:
        raise TuningError(f"tap swings only {high - low:.3g} V, the ring is not running")
    first = max(int(np.argmax(window)) - 1, 0)
    edges = rising_cubic(time[first:], tap[first:], (high + low) / 2)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise TuningError(f"{len(edges)} rising tap edges after {start:.4g} s, {periods + 1} needed")

    # restored clock: full swing and one edge a ring cycle
    ck_high, ck_low = float(ck[window].max()), float(ck[window].min())
    if ck_high < 0.8 * vdd or ck_low > 0.2 * vdd:
        raise TuningError(f"ck swings {ck_low:.3g} to {ck_high:.3g} V, not restored to the rails")
    # cycles bounded half a period after each tap edge, because ck may cross before tap's mid level
    clocks = rising(time[window], ck[window], vdd / 2)
    counts, _ = np.histogram(clocks, (edges[:-1] + edges[1:]) / 2)
    if np.any(counts != 1):
        raise TuningError(f"{counts.sum()} ck edges over {len(edges) - 2} ring cycles, not one a cycle")

    count = len(edges) - 1
    half = count // 2
    early = (edges[half] - edges[0]) / half
    late = (edges[-1] - edges[count - half]) / half
    result = {"freq": count / (edges[-1] - edges[0]), "drift": late / early - 1, "periods": count,
              "tap_high": high, "tap_low": low}
    if supply is not None:
        supply = np.asarray(supply, dtype=float)
        before = mean_between(time, supply, edges[0], edges[half])
        after = mean_between(time, supply, edges[count - half], edges[-1])
        result["supply"] = mean_between(time, supply, edges[0], edges[-1])
        result["supply_drift"] = (after - before) / result["supply"]
    return result


def check_table(freq, codes):
    missing = [(band, code) for band in range(BANDS) for code in codes if (band, code) not in freq]
    if missing:
        raise TuningError(f"{len(missing)} points missing from the table, first band {missing[0][0]} fine {missing[0][1]}")
    for band, code in freq:
        value = freq[(band, code)]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise TuningError(f"band {band} fine {code}: frequency {value!r}")


def spans(freq):
    """Fine span f(63) - f(0) of every band, which must be positive."""
    check_table(freq, (0, FINE_TOP))
    result = [freq[(band, FINE_TOP)] - freq[(band, 0)] for band in range(BANDS)]
    for band, span in enumerate(result):
        if span <= 0:
            raise TuningError(f"band {band} falls from fine 0 to fine {FINE_TOP}")
    return result


def touching(freq, low=2.0e9, high=3.0e9):
    """Adjacent pairs (b, b + 1) that touch low..high: band b reaches low and band b + 1 starts below high."""
    spans(freq)
    return [band for band in range(BANDS - 1) if freq[(band, FINE_TOP)] >= low and freq[(band + 1, 0)] <= high]


def overlap(freq, low=2.0e9, high=3.0e9):
    """Least overlap of adjacent bands in percent, (f_high(b) - f_low(b+1)) / (f_high(b) - f_low(b)), and its band."""
    width = spans(freq)
    pairs = touching(freq, low, high)
    if not pairs:
        raise TuningError(f"no adjacent bands touch {low / 1e9:g} to {high / 1e9:g} GHz")
    shares = {band: 100 * (freq[(band, FINE_TOP)] - freq[(band + 1, 0)]) / width[band] for band in pairs}
    worst = min(shares, key=shares.get)
    return shares[worst], worst


def fine_steps(freq):
    """Mean fine step of every band, Hz a code."""
    return [span / FINE_TOP for span in spans(freq)]


def band_steps(freq):
    """Fine-code shift that holds the frequency when the loop moves from band b at a rail to band b + 1, for every b.

    The mean gap between the two bands at fine 0 and 63 over their mean fine slope, which is 63 less the
    overlap over that slope. It is exact where the frequency is a quadratic of the network's weight.
    """
    width = spans(freq)
    steps = []
    for band in range(BANDS - 1):
        gap = (freq[(band + 1, 0)] - freq[(band, 0)] + freq[(band + 1, FINE_TOP)] - freq[(band, FINE_TOP)]) / 2
        slope = (width[band] + width[band + 1]) / (2 * FINE_TOP)
        steps.append(gap / slope)
    return steps


def step_spread(steps):
    """Smallest and largest step, and the largest difference between two adjacent steps with the band they share."""
    steps = np.asarray(steps, dtype=float)
    if steps.ndim != 1 or len(steps) < 2 or not np.isfinite(steps).all():
        raise TuningError(f"band steps {steps!r} are not a row of finite numbers")
    differences = np.abs(np.diff(steps))
    worst = int(np.argmax(differences))
    return float(steps.min()), float(steps.max()), float(differences[worst]), worst + 1


def band_for(freq, target, middle=FINE_TOP / 2):
    """Band that holds target with its fine word, from fine 0 and 63 alone, nearest the middle of the range."""
    spans(freq)
    holding = [band for band in range(BANDS) if freq[(band, 0)] <= target <= freq[(band, FINE_TOP)]]
    if not holding:
        raise TuningError(f"no band holds {target / 1e9:.4f} GHz")

    def estimate(band):
        return FINE_TOP * (target - freq[(band, 0)]) / (freq[(band, FINE_TOP)] - freq[(band, 0)])

    band = min(holding, key=lambda b: (abs(estimate(b) - middle), b))
    return band, estimate(band)


def word_between(below, above, code, target):
    """Fine word with its fraction, from adjacent codes code and code + 1 that bracket target."""
    if above <= below:
        raise TuningError(f"fine codes {code} and {code + 1} do not raise the frequency")
    if not below <= target <= above:
        raise TuningError(f"{target / 1e9:.4f} GHz lies outside fine codes {code} and {code + 1}")
    return code + (target - below) / (above - below)


def next_code(curve, target):
    """Lower code of the adjacent pair to run next, from the codes of one band run so far, or None when bracketed.

    curve maps fine code to frequency and must rise.
    """
    codes = sorted(curve)
    values = [curve[code] for code in codes]
    if len(codes) < 2 or np.any(np.diff(values) <= 0):
        raise TuningError(f"fine codes {codes} do not rise")
    for code in codes:
        if code + 1 in curve and curve[code] <= target <= curve[code + 1]:
            return None
    estimate = float(np.interp(target, values, codes))
    return int(min(max(math.floor(estimate), 0), FINE_TOP - 1))


def word(curve, target):
    """Fine word of target from a curve that holds an adjacent pair bracketing it."""
    for code in sorted(curve):
        if code + 1 in curve and curve[code] <= target <= curve[code + 1]:
            return word_between(curve[code], curve[code + 1], code, target)
    raise TuningError(f"no adjacent fine codes bracket {target / 1e9:.4f} GHz")


def pushing(low, high, step):
    """Supply pushing in Hz a volt from runs at vdd - step / 2 and vdd + step / 2."""
    if not step > 0:
        raise TuningError(f"supply step {step!r} must be positive")
    for value in (low, high):
        if not (math.isfinite(value) and value > 0):
            raise TuningError(f"frequency {value!r} for the pushing")
    return (high - low) / step


def write_table(path, freq, command):
    rows = sorted(freq)
    text = [f"# generated by {command}, do not edit", TABLE_HEADER]
    text += [f"{band},{code},{freq[(band, code)]:.0f}" for band, code in rows]
    Path(path).write_text("\n".join(text) + "\n")


def read_table(path):
    """{(band, fine): Hz} from a table written by write_table."""
    path = Path(path)
    if not path.is_file():
        raise TuningError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("# generated") or lines[1].strip() != TABLE_HEADER:
        raise TuningError(f"{path}: no generated line and {TABLE_HEADER} header")
    freq = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        try:
            band, code, value = int(fields[0]), int(fields[1]), float(fields[2])
        except (ValueError, IndexError):
            raise TuningError(f"{path}:{number}: unreadable row {line!r}") from None
        if len(fields) != 3 or not (0 <= band < BANDS and 0 <= code <= FINE_TOP) or (band, code) in freq:
            raise TuningError(f"{path}:{number}: bad row {line!r}")
        if not (math.isfinite(value) and value > 0):
            raise TuningError(f"{path}:{number}: frequency {value!r}")
        freq[(band, code)] = value
    if not freq:
        raise TuningError(f"{path}: no rows")
    return freq
