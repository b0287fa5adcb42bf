import sys
import threading
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "bands"))
import bands  # noqa: E402
import tuning  # noqa: E402

TABLES = ROOT / "tests" / "cases" / "tables"
CORNERS = ("tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c")


def clock(freq, vdd=0.7, stop=6e-9, step=1e-12, divide=1, swing=1.0, delay=20e-12):
    time = np.arange(0, stop, step)
    tap = 0.15 + 0.25 * np.sin(2 * np.pi * freq * time)
    ck = vdd * swing * (np.sin(2 * np.pi * freq * (time - delay) / divide) > 0)
    return time, tap, ck


def linear_table(step=60e6, span=80e6, start=1.4e9, codes=(0, 63)):
    return {(band, code): start + step * band + span * code / 63 for band in range(32) for code in codes}


def write_waves(path, names, rows):
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(str(x) for x in row) for row in rows) + "\n")


def test_frequency_of_a_known_clock():
    result = tuning.frequency(*clock(3.1e9), 0.7, 1e-9)
    assert result["freq"] == pytest.approx(3.1e9, rel=1e-5)
    assert abs(result["drift"]) < 1e-5
    assert result["tap_high"] == pytest.approx(0.4, abs=1e-3)
    assert result["tap_low"] == pytest.approx(-0.1, abs=1e-3)


def test_frequency_is_not_halved_or_doubled():
    slow = tuning.frequency(*clock(1.5e9), 0.7, 1e-9)["freq"]
    fast = tuning.frequency(*clock(3.0e9), 0.7, 1e-9)["freq"]
    assert fast / slow == pytest.approx(2.0, rel=1e-5)


def test_drift_is_positive_while_the_ring_slows():
    time = np.arange(0, 6e-9, 1e-12)
    phase = 2 * np.pi * 3e9 * (time - 0.5 * 2e6 * time ** 2)
    tap, ck = 0.15 + 0.25 * np.sin(phase), 0.7 * (np.sin(phase - 0.3) > 0)
    assert tuning.frequency(time, tap, ck, 0.7, 1e-9)["drift"] > 1e-5
    assert tuning.frequency(time, tap, ck, 0.7, 1e-9)["drift"] == pytest.approx(2e6 * 2.5e-9, rel=0.2)
    tap, ck = 0.15 + 0.25 * np.sin(-phase[::-1]), 0.7 * (np.sin(-phase[::-1] - 0.3) > 0)
    assert tuning.frequency(time, tap, ck, 0.7, 1e-9)["drift"] < -1e-5


def test_cubic_crossings_are_closer_than_linear_ones_on_a_coarse_step():
    time = np.arange(0, 4e-9, 10e-12)
    value = np.sin(2 * np.pi * 1e9 * time - 1.0)
    exact = (np.arcsin(0.5) + 1.0) / (2 * np.pi * 1e9) + np.arange(4) * 1e-9
    linear = tuning.rising(time, value, 0.5)
    cubic = tuning.rising_cubic(time, value, 0.5)
    assert np.max(np.abs(cubic - exact)) < 2e-15
    assert np.max(np.abs(linear - exact)) > 10 * np.max(np.abs(cubic - exact))


def test_supply_drift_follows_a_rising_supply_in_either_direction():
    time, tap, ck = clock(3e9)
    rising_supply = 0.28 + 1e-5 * time / 1e-9
    result = tuning.frequency(time, tap, ck, 0.7, 1e-9, supply=rising_supply)
    count = result["periods"]
    apart = (count - count // 2) / 3e9
    assert result["supply_drift"] == pytest.approx(1e-5 * apart / 1e-9 / result["supply"], rel=1e-3)
    assert result["supply"] == pytest.approx(np.mean(rising_supply[time >= 1e-9]), rel=1e-4)
    falling = tuning.frequency(time, tap, ck, 0.7, 1e-9, supply=0.28 - 1e-5 * time / 1e-9)
    assert falling["supply_drift"] < 0
    assert "supply_drift" not in tuning.frequency(time, tap, ck, 0.7, 1e-9)


def test_a_clock_ahead_of_or_behind_the_tap_crossing_passes():
    for delay in (-60e-12, -1e-12, 1e-12, 60e-12):
        assert tuning.frequency(*clock(3e9, delay=delay), 0.7, 1e-9)["freq"] == pytest.approx(3e9, rel=1e-5)


def test_a_clock_that_misses_ring_cycles_fails():
    with pytest.raises(tuning.TuningError, match="ck edges"):
        tuning.frequency(*clock(3e9, divide=2), 0.7, 1e-9)


def test_a_clock_short_of_the_rails_fails():
    with pytest.raises(tuning.TuningError, match="not restored"):
        tuning.frequency(*clock(3e9, swing=0.6), 0.7, 1e-9)


def test_a_stopped_ring_fails():
    time, tap, ck = clock(3e9)
    with pytest.raises(tuning.TuningError, match="not running"):
        tuning.frequency(time, np.full_like(time, 0.2), ck, 0.7, 1e-9)


def test_too_few_cycles_fail():
    with pytest.raises(tuning.TuningError, match="rising tap edges"):
        tuning.frequency(*clock(0.5e9, stop=6e-9), 0.7, 1e-9)


def test_waves_missing_garbled_or_short_fail(tmp_path):
    path = tmp_path / "waves.txt"
    with pytest.raises(tuning.TuningError, match="missing"):
        tuning.read_waves(path, 1e-9)
    write_waves(path, ["time", "v(tap)"], [[0, 0.1], [1e-9, "oops"], [2e-9, 0.2]])
    with pytest.raises(tuning.TuningError, match="unreadable"):
        tuning.read_waves(path, 2e-9)
    write_waves(path, ["time", "v(tap)"], [[0, 0.1], [1e-9, "nan"], [2e-9, 0.2]])
    with pytest.raises(tuning.TuningError, match="not finite"):
        tuning.read_waves(path, 2e-9)
    write_waves(path, ["time", "v(tap)"], [[0, 0.1], [1e-9, 0.3], [2e-9]])
    with pytest.raises(tuning.TuningError, match="fields"):
        tuning.read_waves(path, 2e-9)
    write_waves(path, ["time", "v(tap)"], [[0, 0.1], [1e-9, 0.3], [2e-9, 0.2]])
    with pytest.raises(tuning.TuningError, match="short of"):
        tuning.read_waves(path, 3e-9)
    with pytest.raises(tuning.TuningError, match="no column v\\(ck\\)"):
        tuning.read_waves(path, 2e-9, ["v(ck)"])
    assert tuning.read_waves(path, 2e-9, ["v(tap)"])["v(tap)"][1] == 0.3


def test_overlap_of_a_known_table():
    freq = linear_table(step=60e6, span=80e6)
    share, band = tuning.overlap(freq)
    assert share == pytest.approx(25.0)
    assert band == min(tuning.touching(freq))


def shifted(freq, first, amount):
    for band in range(first, 32):
        for code in (0, 63):
            freq[(band, code)] += amount
    return freq


def test_overlap_takes_the_worst_pair_in_either_order():
    for worse, better in ((12, 15), (15, 12)):
        freq = shifted(shifted(linear_table(step=60e6, span=80e6), worse + 1, 20e6), better + 1, 10e6)
        share, band = tuning.overlap(freq)
        assert band == worse
        assert share == pytest.approx(0.0, abs=1e-9)


def test_overlap_ignores_pairs_outside_the_range():
    freq = linear_table(step=60e6, span=80e6)
    freq[(0, 63)] = freq[(0, 0)] + 10e6
    assert 0 not in tuning.touching(freq)
    assert tuning.overlap(freq)[0] == pytest.approx(25.0)
    freq[(12, 63)] = freq[(12, 0)] + 70e6
    assert tuning.overlap(freq) == (pytest.approx(100 * 10 / 70), 12)


def test_band_figures_of_a_known_table():
    figures = bands.band_figures(linear_table(step=60e6, span=80e6))
    assert figures["fmin_ghz"] == pytest.approx(1.4)
    assert figures["fmax_ghz"] == pytest.approx(1.4 + 0.06 * 31 + 0.08)
    assert figures["overlap_pct"] == pytest.approx(25.0)
    assert figures["fine_step_mhz_b07"] == pytest.approx(80 / 63)
    assert figures["band_3ghz"] in (26, 27)


def test_overlap_of_separated_bands_is_negative():
    freq = linear_table(step=100e6, span=80e6)
    assert tuning.overlap(freq)[0] == pytest.approx(-25.0)


def test_a_falling_band_or_a_missing_point_fails():
    freq = linear_table()
    freq[(7, 63)] = freq[(7, 0)] - 1e6
    with pytest.raises(tuning.TuningError, match="band 7 falls"):
        tuning.fine_steps(freq)
    freq = linear_table()
    del freq[(9, 0)]
    with pytest.raises(tuning.TuningError, match="missing"):
        tuning.overlap(freq)
    freq = linear_table()
    freq[(3, 63)] = float("nan")
    with pytest.raises(tuning.TuningError, match="band 3"):
        tuning.overlap(freq)


def test_fine_step_of_each_band():
    freq = linear_table(span=126e6)
    freq[(5, 63)] = freq[(5, 0)] + 63e6
    steps = tuning.fine_steps(freq)
    assert steps[4] == pytest.approx(2e6)
    assert steps[5] == pytest.approx(1e6)


def test_band_for_prefers_the_word_nearest_mid_range():
    freq = linear_table(step=60e6, span=80e6)
    band, estimate = tuning.band_for(freq, 3.0e9)
    assert freq[(band, 0)] <= 3e9 <= freq[(band, 63)]
    assert abs(estimate - 31.5) <= 63 * 30e6 / 80e6
    for other in range(32):
        if freq[(other, 0)] <= 3e9 <= freq[(other, 63)]:
            assert abs(estimate - 31.5) <= abs(63 * (3e9 - freq[(other, 0)]) / 80e6 - 31.5)
    with pytest.raises(tuning.TuningError, match="no band holds"):
        tuning.band_for(freq, 0.5e9)


def test_word_from_a_bracketing_pair():
    curve = {0: 2.90e9, 63: 3.03e9, 40: 2.99e9, 41: 2.995e9}
    assert tuning.next_code(curve, 3.0e9) is not None
    curve[48], curve[49] = 2.999e9, 3.001e9
    assert tuning.next_code(curve, 3.0e9) is None
    assert tuning.word(curve, 3.0e9) == pytest.approx(48.5)
    assert tuning.word_between(1.0, 3.0, 10, 2.5) == pytest.approx(10.75)
    with pytest.raises(tuning.TuningError, match="do not raise"):
        tuning.word_between(3.0, 1.0, 10, 2.0)
    with pytest.raises(tuning.TuningError, match="do not rise"):
        tuning.next_code({0: 3.0e9, 63: 2.9e9}, 2.95e9)


def test_next_code_moves_toward_the_target():
    curve = {code: 2.9e9 + 2e6 * code for code in (0, 63)}
    assert tuning.next_code(curve, 3.0e9) == 50
    curve.update({50: 3.002e9, 51: 3.004e9})
    assert tuning.next_code(curve, 3.0e9) == 49


def test_pushing_sign_and_size():
    assert tuning.pushing(3.0425e9, 3.0796e9, 10e-3) == pytest.approx(3.71e9)
    assert tuning.pushing(3.0796e9, 3.0425e9, 10e-3) == pytest.approx(-3.71e9)
    with pytest.raises(tuning.TuningError):
        tuning.pushing(3.0e9, float("nan"), 10e-3)
    with pytest.raises(tuning.TuningError):
        tuning.pushing(3.0e9, 3.1e9, 0)


def test_table_round_trip_and_garbled_tables(tmp_path):
    freq = linear_table(codes=(0, 16, 32, 48, 63))
    path = tmp_path / "dco.csv"
    tuning.write_table(path, freq, "python3 bench/bands/bands.py --table nokit")
    assert path.read_text().splitlines()[0].startswith("# generated by python3 bench/bands/bands.py")
    back = tuning.read_table(path)
    assert back.keys() == freq.keys()
    assert all(abs(back[key] - freq[key]) <= 0.5 for key in freq)
    with pytest.raises(tuning.TuningError, match="missing"):
        tuning.read_table(tmp_path / "absent.csv")
    lines = path.read_text().splitlines()
    for bad in ("3,16,abc", "3,16", "40,0,2e9", "3,16,-1", "3,16,2e9,5"):
        path.write_text("\n".join(lines[:2] + [bad] + lines[2:]) + "\n")
        with pytest.raises(tuning.TuningError):
            tuning.read_table(path)
    path.write_text("\n".join(lines[:2] + [lines[2]] + lines[2:]) + "\n")
    with pytest.raises(tuning.TuningError, match="bad row"):
        tuning.read_table(path)
    path.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(tuning.TuningError, match="header"):
        tuning.read_table(path)


def test_band_lines_follow_coarse_and_medium():
    high = bands.lines(13, 5)
    assert [high[f"c{k}"] for k in range(3)] == [True, False, False]
    assert [high[f"m{k}"] for k in range(7)] == [True] * 5 + [False] * 2
    assert sum(high[f"f{k}"] for k in range(63)) == 5
    assert bands.units(8, 0) - bands.units(7, 0) == bands.units(7, 0) - bands.units(6, 0) == 42
    with pytest.raises(bands.BenchError):
        bands.lines(32, 0)


class FakeBench:
    def __init__(self, model):
        self.model, self.runs = model, []

    def measure(self, points):
        self.runs += points
        return {point: self.model(*point) for point in points}


def test_tune_brackets_the_target_on_a_curved_band():
    def model(band, code):
        return 2.5e9 + 60e6 * band + 2.6e6 * code - 0.012e6 * code ** 2

    fake = FakeBench(model)
    freq = {(band, code): model(band, code) for band in range(32) for code in (0, 63)}
    band, word, step = bands.tune(fake, freq, 3.0e9)
    assert model(band, word) == pytest.approx(3.0e9, abs=0.02e6)
    assert step == pytest.approx(model(band, int(word) + 1) - model(band, int(word)))
    assert len(fake.runs) <= 6


@pytest.mark.parametrize("name", CORNERS)
def test_generated_tables_are_whole(name):
    path = TABLES / f"dco_{name}.csv"
    if not path.is_file():
        pytest.fail(f"{path} has not been generated")
    freq = tuning.read_table(path)
    assert sorted(freq) == sorted(bands.grid(bands.TABLE_CODES))
    for band in range(32):
        curve = [freq[(band, code)] for code in bands.TABLE_CODES]
        assert np.all(np.diff(curve) > 0), f"band {band} of {name} does not rise with the fine code"


def curve_table(curve, medium=42, codes=(0, 63)):
    """Bands of one frequency curve of the network's weight, with medium fine elements to a band."""
    def weight(band, code):
        coarse, rest = divmod(band, 8)
        return 187.5 + 8 * medium * coarse + medium * rest + code

    return {(band, code): curve(weight(band, code)) for band in range(32) for code in codes}


def test_band_step_of_an_ideal_network_is_its_ratio():
    def quadratic(weight):
        return 1.0e9 + 3.1e6 * weight - 0.6e3 * weight ** 2

    for medium in (42, 40):
        steps = tuning.band_steps(curve_table(quadratic, medium))
        assert len(steps) == 31
        assert steps == pytest.approx([medium] * 31, abs=1e-6)


def test_band_step_of_a_curved_network_is_near_its_ratio():
    def root(weight):
        return 0.105e9 * np.sqrt(weight)

    steps = tuning.band_steps(curve_table(root))
    assert max(abs(step - 42) for step in steps) < 0.15
    assert steps[0] > steps[-1]


def test_band_step_of_a_known_table():
    steps = tuning.band_steps(linear_table(step=60e6, span=80e6))
    assert steps == pytest.approx([60 / (80 / 63)] * 31)
    freq = linear_table(step=60e6, span=80e6)
    share, _ = tuning.overlap(freq)
    assert steps[12] == pytest.approx(63 * (1 - share / 100))


def test_band_step_takes_the_mean_slope_of_both_bands():
    freq = linear_table(step=60e6, span=80e6)
    for code in (0, 63):
        freq[(13, code)] += 40e6 * code / 63
    for code in (0, 63):
        for band in range(14, 32):
            freq[(band, code)] += 40e6
    steps = tuning.band_steps(freq)
    assert steps[12] == pytest.approx(80e6 / ((80e6 + 120e6) / 2 / 63))
    assert steps[13] == pytest.approx(80e6 / ((120e6 + 80e6) / 2 / 63))
    assert steps[11] == steps[14] == pytest.approx(47.25)


def test_band_step_of_a_band_below_the_last_is_negative():
    freq = linear_table(step=60e6, span=80e6)
    for code in (0, 63):
        freq[(20, code)] -= 200e6
    steps = tuning.band_steps(freq)
    assert steps[19] < 0 < steps[20]


def test_band_steps_of_a_missing_or_garbled_table_fail():
    freq = linear_table()
    del freq[(30, 63)]
    with pytest.raises(tuning.TuningError, match="missing"):
        tuning.band_steps(freq)
    freq = linear_table()
    freq[(4, 0)] = float("inf")
    with pytest.raises(tuning.TuningError, match="band 4"):
        tuning.band_steps(freq)


def test_step_spread_takes_the_worst_pair_in_either_order():
    for first, second in ((9, 20), (20, 9)):
        steps = [42.0] * 31
        steps[first] = 45.0
        steps[second] = 40.5
        low, high, difference, band = tuning.step_spread(steps)
        assert (low, high) == (40.5, 45.0)
        assert difference == pytest.approx(3.0)
        assert band == first
    steps = [42.0] * 31
    steps[5] = 39.0
    assert tuning.step_spread(steps)[2:] == (pytest.approx(3.0), 5)
    steps[5] = 42.0
    steps[30] = 44.5
    assert tuning.step_spread(steps)[2:] == (pytest.approx(2.5), 30)


def test_step_spread_of_garbled_steps_fails():
    for steps in ([42.0], [42.0, float("nan"), 42.0], [[42.0, 42.0]]):
        with pytest.raises(tuning.TuningError):
            tuning.step_spread(steps)


def test_band_figures_give_the_band_steps():
    figures = bands.band_figures(linear_table(step=60e6, span=80e6))
    assert figures["band_step_codes_b00"] == pytest.approx(47.25)
    assert figures["band_step_codes_b30"] == pytest.approx(47.25)
    assert "band_step_codes_b31" not in figures
    assert figures["band_step_min_codes"] == pytest.approx(47.25)
    assert figures["band_step_difference_codes"] == pytest.approx(0, abs=1e-9)


def test_vreg_is_read_between_the_codes_that_bracket_the_word():
    fake = FakeBench(None)
    fake.results = {(13, 40, 0.0): {"vreg": 0.280}, (13, 41, 0.0): {"vreg": 0.284}, (13, 41, 0.005): {"vreg": 0.3}}
    assert bands.vreg_at(fake, 13, 40.25) == pytest.approx(0.281)
    assert bands.vreg_at(fake, 13, 41.0) == pytest.approx(0.284)
    with pytest.raises(bands.BenchError, match="no two adjacent codes"):
        bands.vreg_at(fake, 13, 41.5)
    with pytest.raises(bands.BenchError, match="no two adjacent codes"):
        bands.vreg_at(fake, 12, 40.5)


@pytest.mark.parametrize("name", CORNERS)
def test_generated_tables_give_band_steps_near_the_ratio(name):
    path = TABLES / f"dco_{name}.csv"
    if not path.is_file():
        pytest.fail(f"{path} has not been generated")
    steps = tuning.band_steps(tuning.read_table(path))
    assert max(abs(step - 42) for step in steps) < 1
    assert tuning.step_spread(steps)[2] <= 2


@pytest.mark.parametrize("name", CORNERS)
def test_band_step_agrees_with_a_quartic_through_five_codes(name):
    path = TABLES / f"dco_{name}.csv"
    if not path.is_file():
        pytest.fail(f"{path} has not been generated")
    freq = tuning.read_table(path)
    steps = tuning.band_steps(freq)
    codes = np.array(bands.TABLE_CODES, dtype=float)
    grid = np.linspace(0, 63, 6301)
    for band in range(31):
        upper = np.polyval(np.polyfit(codes, [freq[(band + 1, code)] for code in bands.TABLE_CODES], 4), grid)
        lower = np.polyval(np.polyfit(codes, [freq[(band, code)] for code in bands.TABLE_CODES], 4), grid)
        top = 63 - grid[np.argmin(np.abs(upper - freq[(band, 63)]))]
        bottom = grid[np.argmin(np.abs(lower - freq[(band + 1, 0)]))]
        assert abs(steps[band] - top) < 0.11 and abs(steps[band] - bottom) < 0.11, f"band {band} of {name}"


def test_point_deck_saves_what_it_reads():
    text = bands.Corner.deck(None)
    saved = next(line for line in text.splitlines() if line.startswith(".save ")).split()[1:]
    assert saved[:len(bands.VECTORS)] == bands.VECTORS
    assert sorted(saved[len(bands.VECTORS):]) == sorted(f"v({node})" for node in bands.STATE + bands.NETWORK
                                                         if f"v({node})" not in bands.VECTORS)
    assert f"wrdata waves.txt {' '.join(bands.VECTORS)}" in text and "{" not in text.split(".control")[1]


def test_a_batch_starts_from_the_batches_before_it_with_one_worker():
    bench = object.__new__(bands.Corner)
    bench.workers, bench.results, bench.lock = 1, {}, threading.Lock()
    bench.operating_point = lambda dv: None
    seen = {}

    def run(band, fine, dv=0.0, known=None):
        seen[(band, fine)] = set(known)
        bench.results[(band, fine, dv)] = {"freq": 1e9 + band}

    bench.run = run
    bench.measure([(0, 0), (0, 63), (1, 0), (1, 63)])
    assert seen[(0, 0)] == seen[(1, 0)] == set()
    assert seen[(0, 63)] == seen[(1, 63)] == {(0, 0, 0.0), (1, 0, 0.0)}
