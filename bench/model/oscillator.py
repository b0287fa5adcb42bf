import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
from model import deck

SETTLE = 4e-9
WINDOW = 7e-9
DRIFT = 2e-4
TIMEOUT = 900
VECTORS = ["v(ck)", "v(xdco.vreg)", "v(xdco.xring.vgnd)"]

# typical ring supply and ground against the network's fine units, for the ring's starting levels
TYPICAL_START = np.array([
    (188, 0.1887, 0.0087), (272, 0.2085, 0.0121), (356, 0.2250, 0.0153), (524, 0.2521, 0.0214),
    (692, 0.2743, 0.0269), (860, 0.2933, 0.0320), (1028, 0.3099, 0.0367), (1196, 0.3247, 0.0411),
    (1364, 0.3381, 0.0452), (1552, 0.3517, 0.0495)])

# typical frequency against fine units, the shape that extends a corner's curve past its measured points
TYPICAL_CURVE = np.array([
    (188, 1.43e9), (272, 1.774e9), (356, 2.061e9), (524, 2.528e9), (692, 2.9e9), (860, 3.208e9),
    (1028, 3.471e9), (1196, 3.698e9), (1364, 3.897e9), (1552, 4.094e9)])


def typical(weight):
    return float(np.interp(weight, TYPICAL_CURVE[:, 0], TYPICAL_CURVE[:, 1]))


def point(setup, folder, bias, band, fine, vdd, start, timeout=TIMEOUT):
    """Frequency of the oscillator at one code, from the ck edges of the window after settling.

    A run whose frequency still moves is run once more from its own final levels with twice the settling,
    which the low bands need, where vreg settles in about 1 ns.
    """
    settle = SETTLE
    for again in (False, True):
        sub = Path(folder) / f"dco_b{band:02d}_f{fine:02d}{'_again' if again else ''}"
        stop = settle + WINDOW
        text = deck.dco_deck(setup, band, fine, sub, stop, bias, start)
        path = deck.run(text, sub, timeout, "dco")
        wave = measure.read_wave(path, VECTORS)
        measure.check_stop(wave, stop, path)
        edges = measure.rising_edges(wave["time"], wave["v(ck)"], vdd / 2)
        edges = edges[edges >= settle]
        if len(edges) < 12:
            raise measure.MeasureError(f"{path}: {len(edges)} ck edges after {settle:.3g} s, the ring is not running")
        half = len(edges) // 2
        whole, first, second = (1 / measure.period(part) for part in (edges, edges[:half + 1], edges[half:]))
        late = wave["time"] >= settle
        levels = (float(np.mean(wave["v(xdco.vreg)"][late])), float(np.mean(wave["v(xdco.xring.vgnd)"][late])))
        if abs(first - second) <= DRIFT * whole:
            break
        if again:
            raise measure.MeasureError(f"{path}: frequency still moving, {first:.7g} then {second:.7g} Hz")
        start, settle = levels, 2 * SETTLE
    runs = [Path(folder) / f"dco_b{band:02d}_f{fine:02d}{suffix}" for suffix in ("", "_again")]
    costs = [deck.cost(run / "dco.log") for run in runs if (run / "dco.cost.json").is_file()]
    return {"band": band, "fine": fine, "freq": whole, "vreg": levels[0], "vgnd": levels[1],
            "cpu_s": sum(cost[0] for cost in costs), "timepoints": sum(cost[1] or 0 for cost in costs),
            "repeated": again}


class Curve:
    """Oscillator frequency against the network's conductance in fine units.

    Every band lies on this one curve, because the coarse and medium elements are made of fine ones; the
    band steps differ because the curve bends. Between measured points the curve is a monotone cubic,
    and outside them it follows the typical shape from the nearest point.
    """

    def __init__(self, points):
        weights = sorted({deck.units(p["band"], p["fine"]): p["freq"] for p in points}.items())
        self.weight = np.array([w for w, _ in weights], dtype=float)
        self.freq = np.array([f for _, f in weights], dtype=float)
        if len(self.weight) == 0 or np.any(np.diff(self.freq) <= 0):
            raise measure.MeasureError("oscillator points do not rise with the network's conductance")
        self.slope = pchip_slopes(self.weight, self.freq)

    def __call__(self, weight):
        w, f = self.weight, self.freq
        if weight <= w[0]:
            return f[0] * typical(weight) / typical(w[0])
        if weight >= w[-1]:
            return f[-1] * typical(weight) / typical(w[-1])
        k = int(np.searchsorted(w, weight) - 1)
        h = w[k + 1] - w[k]
        t = (weight - w[k]) / h
        return float((2 * t ** 3 - 3 * t ** 2 + 1) * f[k] + (t ** 3 - 2 * t ** 2 + t) * h * self.slope[k]
                     + (-2 * t ** 3 + 3 * t ** 2) * f[k + 1] + (t ** 3 - t ** 2) * h * self.slope[k + 1])

    def at(self, band, fine):
        return self(deck.units(band, fine))

    def nearest_band(self, target):
        """Band whose code 32 lies nearest the target, as the band search ends."""
        return min(range(deck.BANDS), key=lambda band: abs(self.at(band, 32) - target))

    def word(self, band, target):
        """Fine word (with fraction) of a band that puts the oscillator on target."""
        low, high = 0.0, 63.0
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if self.at(band, middle) < target else (low, middle)
        return (low + high) / 2

    def fine_step(self, band, word):
        return (self.at(band, word + 0.5) - self.at(band, word - 0.5))

    def params(self):
        """Stand-in table of every band: frequencies at fine codes 16, 32 and 48."""
        return {f"{name}{band}": self.at(band, code) for band in range(deck.BANDS)
                for name, code in zip("lmh", deck.KNOTS)}


def pchip_slopes(x, y):
    """Slopes of a monotone piecewise cubic through the points (Fritsch and Carlson)."""
    if len(x) == 1:
        return np.array([y[0] / x[0] * 0.5])
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.empty(len(x))
    slopes[0], slopes[-1] = delta[0], delta[-1]
    for k in range(1, len(x) - 1):
        if delta[k - 1] * delta[k] <= 0:
            slopes[k] = 0.0
        else:
            w1, w2 = 2 * h[k] + h[k - 1], h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    return slopes


def starting_levels(measured, band, fine):
    """Ring supply and ground to start a run from: the nearest measured runs, else the typical table."""
    weight = deck.units(band, fine)
    if measured:
        runs = sorted(measured.values(), key=lambda run: deck.units(run["band"], run["fine"]))
        weights = [deck.units(run["band"], run["fine"]) for run in runs]
        return (float(np.interp(weight, weights, [run["vreg"] for run in runs])),
                float(np.interp(weight, weights, [run["vgnd"] for run in runs])))
    return (float(np.interp(weight, TYPICAL_START[:, 0], TYPICAL_START[:, 1])),
            float(np.interp(weight, TYPICAL_START[:, 0], TYPICAL_START[:, 2])))


def table(setup, folder, bias, vdd, target, workers=2, rounds=6):
    """Points enough to fit the curve for the band search and calibration at this target.

    The first run is band 16 at code 32, where the band search starts. Each later round runs code 32 of
    the band nearest the target on the curve so far, and once that band has it, codes 16 and 48 too.
    """
    measured = {}

    def run(points):
        points = [p for p in dict.fromkeys(points) if p not in measured]
        starts = {p: starting_levels(measured, *p) for p in points}
        with ThreadPoolExecutor(max_workers=workers) as pool:
            jobs = {p: pool.submit(point, setup, folder, bias, p[0], p[1], vdd, starts[p]) for p in points}
            for p, job in jobs.items():
                measured[p] = job.result()

    run([(16, 32)])
    for _ in range(rounds):
        curve = Curve(measured.values())
        band = curve.nearest_band(target)
        if (band, 32) not in measured:
            run([(band, 32)])
            continue
        missing = [(band, code) for code in deck.KNOTS if (band, code) not in measured]
        if not missing:
            return curve, band, list(measured.values())
        run(missing)
    raise measure.MeasureError(f"the band nearest {target:.6g} Hz did not settle after {rounds} rounds")


def lock_band(curve, band, target):
    """Band and word at which calibration leaves the loop: a word outside codes 6 to 57 moves one band."""
    word = curve.word(band, target)
    if word < 6 and band > 0:
        band -= 1
    elif word > 57 and band < deck.BANDS - 1:
        band += 1
    word = curve.word(band, target)
    if not 0 < word < 63:
        raise measure.MeasureError(f"no band holds {target:.6g} Hz")
    return band, word


def check_target(curve, target):
    if not math.isfinite(target) or not curve.at(0, 0) < target < curve.at(deck.BANDS - 1, 63):
        raise measure.MeasureError(f"{target:.6g} Hz lies outside the oscillator's range")
