import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "bench" / "loop", ROOT / "bench" / "model", ROOT / "bench" / "supply"):
    sys.path.insert(0, str(path))

import measure  # noqa: E402
import supply  # noqa: E402
from model import deck  # noqa: E402

PS = 1e-12
PERIOD = deck.REF_PERIOD
TABLE = deck.plan_table()


def signals_of(count, errors, codes=None, bands=None, locked_until=None):
    """Event signals of `count` reference cycles with fb at the given offsets."""
    rises = 1e-9 + PERIOD * np.arange(count)
    falls = rises + PERIOD / 2
    signals = {"dref": (np.sort(np.concatenate([rises, falls])),
                        np.array([1, 0] * count)),
               "fb": (rises + np.asarray(errors), np.ones(count, dtype=int))}
    codes = np.zeros(count, dtype=int) if codes is None else np.asarray(codes)
    for line in range(deck.TDC_LINES):
        signals[f"t{line}"] = (falls - 0.1e-9, (codes > line).astype(int))
    signals["lead"] = (np.array([0.0]), np.array([0]))
    bands = np.full(count, 12) if bands is None else np.asarray(bands)
    for line in range(3):
        signals[f"c{line}"] = (rises + 0.1e-9, (bands // 8 > line).astype(int))
    for line in range(7):
        signals[f"m{line}"] = (rises + 0.1e-9, (bands % 8 > line).astype(int))
    locked = np.ones(count, dtype=int)
    if locked_until is not None:
        locked[locked_until:] = 0
    signals["dlocked"] = (rises + 0.1e-9, locked)
    return signals


def test_time_error_sign_and_size():
    table = supply.cycle_table(signals_of(6, [12 * PS, -30 * PS, 0, 1.9e-9, -1.9e-9, 5 * PS]))
    assert table["error"][:3] * 1e12 == pytest.approx([12, -30, 0], abs=1e-6)
    assert table["error"][3] * 1e12 == pytest.approx(1900, abs=1e-3)


def test_codes_and_bands_follow_the_lines():
    table = supply.cycle_table(signals_of(4, [0] * 4, codes=[0, 3, 16, 2], bands=[12, 13, 31, 0]))
    assert list(table["code"]) == [0, 3, 16, 2]
    assert list(table["band"]) == [12, 13, 31, 0]


def test_missing_divider_fails():
    signals = signals_of(4, [0] * 4)
    signals["fb"] = (np.array([]), np.array([], dtype=int))
    with pytest.raises(measure.MeasureError, match="divider"):
        supply.cycle_table(signals)


def test_recovery_counts_to_the_last_large_code():
    assert supply.recovery([0, 1, 5, 9, 3, 2] + [1] * 20) == 5
    assert supply.recovery([1, 2, 0] * 10) == 0
    assert supply.recovery([0, 9] + [1] * 10) is None
    with pytest.raises(measure.MeasureError):
        supply.recovery([])


@pytest.mark.parametrize("order", [1, -1])
def test_disturbance_takes_the_largest_error_of_either_sign(order):
    errors = np.array([3, order * 80, -order * 50, 4, 2] + [1] * 20) * PS
    codes = [0, 10, 6, 0, 0] + [0] * 20
    table = supply.cycle_table(signals_of(25, errors, codes=codes))
    found = supply.disturbance(table, 0, 1)
    assert found["error_ps"] == pytest.approx(80, abs=1e-6)
    assert found["recover_cycles"] == 3
    assert found["lost"] == 0


def test_loss_stops_the_error_and_the_recovery():
    errors = np.array([5] * 10 + [700] * 10) * PS
    table = supply.cycle_table(signals_of(20, errors, codes=[0] * 2 + [16] * 18, locked_until=10))
    found = supply.disturbance(table, 0, 1)
    assert found["lost"] == 1 and found["losses"] == 1
    assert found["error_ps"] == pytest.approx(5, abs=1e-6)
    assert found["saturated_cycles"] == 8
    assert found["recover_cycles"] is None


def test_unlocked_start_fails():
    table = supply.cycle_table(signals_of(10, [0] * 10, locked_until=0))
    with pytest.raises(measure.MeasureError, match="not locked"):
        supply.disturbance(table, 0, 1)


def reads_of(times, words, steps, coarse=(1 << 15) | (16 << 10) | 672):
    return {deck.WORD_NOW: (np.asarray(times), np.asarray(words)),
            deck.BAND_STEP: (np.array([0.0]), np.array([steps])),
            deck.COARSE_STEP: (np.array([0.0]), np.array([coarse]))}


@pytest.mark.parametrize("up", [True, False])
def test_band_step_takes_the_step_of_its_direction(up):
    count = 20
    bands = [12] * 10 + [13 if up else 11] * 10
    table = supply.cycle_table(signals_of(count, [0] * count, bands=bands))
    before, after = (57.5, 16.5) if up else (5.5, 49.5)
    sample = table["sample"]
    reads = reads_of([sample[9], sample[10]], [before * 16, after * 16], (164 << 8) | 174)
    points = [(0.0, 0.7), (1.0, 0.7)]
    rows = supply.band_steps(table, reads, TABLE, points, 0.7, 0.0, TABLE["m12"], 0, 1)
    assert len(rows) == 1
    assert rows[0]["shift_codes"] == pytest.approx(41.0 if up else 44.0)
    assert rows[0]["kcal_codes"] == pytest.approx(41.0 if up else 43.5)
    # the plan's table has 106 MHz a band and 2.2 MHz a code
    assert rows[0]["needed_codes"] == pytest.approx(106 / 2.2, rel=1e-6)


@pytest.mark.parametrize("up", [True, False])
def test_band_step_at_the_coarse_boundary_takes_the_measured_step(up):
    bands = [8] * 10 + [7] * 10 if not up else [7] * 10 + [8] * 10
    table = supply.cycle_table(signals_of(20, [0] * 20, bands=bands))
    sample = table["sample"]
    reads = reads_of([sample[9], sample[10]], [56 * 16, 18 * 16] if up else [6 * 16, 44 * 16], (168 << 8) | 168,
                     (8 << 10) | 610)
    rows = supply.band_steps(table, reads, TABLE, [(0.0, 0.7), (1.0, 0.7)], 0.7, 0.0, TABLE["m12"], 0, 1)
    assert rows[0]["coarse"] == 1
    assert rows[0]["kcal_codes"] == pytest.approx(610 / 16)
    assert rows[0]["shift_codes"] == pytest.approx(38.0)


def test_band_step_beside_the_coarse_boundary_takes_the_ratio():
    table = supply.cycle_table(signals_of(20, [0] * 20, bands=[8] * 10 + [9] * 10))
    sample = table["sample"]
    reads = reads_of([sample[9], sample[10]], [56 * 16, 14 * 16], (168 << 8) | 168, (8 << 10) | 610)
    rows = supply.band_steps(table, reads, TABLE, [(0.0, 0.7), (1.0, 0.7)], 0.7, 0.0, TABLE["m12"], 0, 1)
    assert rows[0]["coarse"] == 0 and rows[0]["kcal_codes"] == pytest.approx(42.0)


def test_band_step_error_stops_at_a_loss():
    bands = [12] * 10 + [13] * 10
    errors = np.array([0] * 10 + [40, 60, 90, 900, 1500] + [0] * 5) * PS
    table = supply.cycle_table(signals_of(20, errors, codes=[0] * 10 + [5, 8, 12, 16, 16] + [0] * 5, bands=bands,
                                          locked_until=13))
    reads = reads_of([table["sample"][9], table["sample"][10]], [57 * 16, 16 * 16], 164 << 8)
    rows = supply.band_steps(table, reads, TABLE, [(0.0, 0.7), (1.0, 0.7)], 0.7, 0.0, TABLE["m12"], 0, 1)
    assert rows[0]["error_ps"] == pytest.approx(90, abs=1e-6)
    assert rows[0]["largest_code"] == 12


def test_band_step_while_unlocked_is_not_counted():
    bands = [12] * 10 + [13] * 10
    table = supply.cycle_table(signals_of(20, [0] * 20, bands=bands, locked_until=10))
    assert supply.band_steps(table, {}, TABLE, [(0.0, 0.7), (1.0, 0.7)], 0.7, 0.0, 3e9, 0, 1) == []


def test_needed_step_follows_the_supply():
    pushed = supply.model_word(TABLE, 12, TABLE["m12"] / (1 + 1.25 * 0.01))
    assert pushed == pytest.approx(32 - TABLE["m12"] * 0.0125 / 1.0125 / 2.2e6, rel=1e-9)


def test_profiles_cross_the_range_at_the_rate():
    points, stop = supply.ramp_profile(0.7, 8e-6, 5e3)
    assert [round(v, 6) for _, v in points] == [0.7, 0.7, 0.735, 0.665, 0.7]
    assert points[2][0] - points[1][0] == pytest.approx(7e-6)
    assert points[3][0] - points[2][0] == pytest.approx(14e-6)
    assert stop == pytest.approx(points[-1][0] + supply.TAIL)
    for vdd in (0.665, 0.735):
        points, _ = supply.ramp_profile(vdd, 8e-6, 5e3)
        assert len(points) == 4 and points[-1][1] == vdd
        assert points[-1][0] - points[1][0] == pytest.approx(28e-6)
    points, stop = supply.step_profile(0.7, 8e-6)
    assert supply.supply_at(points, 8.0005e-6) == pytest.approx(0.705)
    assert supply.supply_at(points, 9e-6) == pytest.approx(0.71)
    assert supply.supply_at(points, stop) == pytest.approx(0.7)


def test_deck_takes_the_supply_and_the_pushing(tmp_path):
    setup = deck.Setup(header=tmp_path / "header.spice", models=frozenset(deck.BLOCKS),
                       params={**deck.MODEL_DEFAULTS, "dco_push": 1.25})
    schedule, _ = supply.watch_schedule(12, 20e-9)
    points, stop = supply.step_profile(0.7, 5e-9)
    text = supply.supply_deck(setup, schedule, tmp_path, stop, points, 0.7)
    assert "vip vdd 0 pwl(0 {vdd} 5e-09 {vdd} 6e-09 0.71" in text
    assert f".include {(tmp_path / 'bdco.sp').resolve()}" in text
    assert "push={dco_push} vnom={vdd}" in (tmp_path / "bdco.sp").read_text()
    assert ".param dco_push=1.25" in text


def test_reads_alternate_with_the_integral():
    schedule, _ = supply.watch_schedule(12, 200e-9)
    first = schedule.reads_from
    assert [schedule.address(first + k) for k in range(4)] == [deck.WORD_NOW, deck.BAND_STEP, deck.WORD_NOW,
                                                                 deck.BAND_NOW]
    assert {schedule.address(first + k) for k in range(1, 20, 2)} == set(supply.ADDRESSES)
    assert deck.COARSE_STEP in supply.ADDRESSES
    assert schedule.address(5) == deck.CTRL


def test_changed_loop_deck_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="once expected"):
        supply.replace_once("vip vdd 0 0.7\n", supply.SUPPLY_LINE, "x", "deck")


def test_model_without_pushing_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        supply.check_model(tmp_path / "absent.osdi")
    (tmp_path / "old.osdi").write_bytes(b"\0tau\0sharp\0rout\0")
    with pytest.raises(measure.MeasureError, match="no pushing"):
        supply.check_model(tmp_path / "old.osdi")


def test_record_of_another_corner_fails(tmp_path):
    (tmp_path / "model.json").write_text('{"corner": "ss_0p665v_125c", "ratio": 12}')
    with pytest.raises(measure.MeasureError, match="ss_0p665v_125c"):
        supply.recorded(tmp_path / "model.json", "tt_0p70v_25c", 12)
    (tmp_path / "model.json").write_text("{")
    with pytest.raises(measure.MeasureError, match="no block record"):
        supply.recorded(tmp_path / "model.json", "tt_0p70v_25c", 12)


SOURCE = ROOT / "model" / "dco.va"


def oscillator_frequency(tmp_path, osdi, supply_level, push, vnom):
    """Frequency of the Verilog-A oscillator alone at band 12, code 32, lines at 0.7 V."""
    lines = {"b2": 1, "b3": 1, "f5": 1}
    ports = ["en"] + [f"b{i}" for i in range(5)] + [f"f{i}" for i in range(6)]
    deck_lines = ["* oscillator pushing", f"vdd vdd 0 {supply_level}", "ven en 0 pwl(0 0 1n 0 1.02n 0.7)"]
    deck_lines += [f"v{name} {name} 0 {0.7 * lines.get(name, 0)}" for name in ports[1:]]
    deck_lines += [f"ndco vdd 0 {' '.join(ports)} tap dco", "ctap tap 0 1f",
                   f".model dco paltick_dco sharp=40 push={push} vnom={vnom}",
                   ".control", f"pre_osdi {osdi}", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
                   "tran 1p 12n 0 1p", f"wrdata {tmp_path / 'wave.txt'} v(tap)", "quit", ".endc", ".end"]
    (tmp_path / "dco.sp").write_text("\n".join(deck_lines) + "\n")
    subprocess.run(["ngspice", "-b", "dco.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    wave = measure.read_wave(tmp_path / "wave.txt", ["v(tap)"])
    edges = measure.rising_edges(wave["time"], wave["v(tap)"], supply_level / 2)
    return 1 / measure.period(edges[edges > 3e-9])


def test_oscillator_pushing_and_line_reading(tmp_path):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed")
    osdi = tmp_path / "dco.osdi"
    subprocess.run(["openvaf", str(SOURCE), "-o", str(osdi)], check=True, capture_output=True, timeout=300)
    nominal = oscillator_frequency(tmp_path, osdi, 0.7, 0, 0)
    assert nominal == pytest.approx(TABLE["m12"], rel=2e-3)
    assert oscillator_frequency(tmp_path, osdi, 0.71, 0, 0.7) == pytest.approx(nominal, rel=2e-4)
    assert oscillator_frequency(tmp_path, osdi, 0.71, 1.25, 0.7) == pytest.approx(nominal * 1.0125, rel=2e-4)
    assert oscillator_frequency(tmp_path, osdi, 0.69, 1.25, 0.7) == pytest.approx(nominal * 0.9875, rel=2e-4)
