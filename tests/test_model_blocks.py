import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "bench" / "loop", ROOT / "bench" / "model"):
    sys.path.insert(0, str(path))

import detector  # noqa: E402
import measure  # noqa: E402
import oscillator  # noqa: E402
from model import deck  # noqa: E402

PS = 1e-12


def rows_of(errors, first, lsb, window=15 * PS, offset=2 * PS, flip=-1 * PS):
    """Rows as the tdc run reads them, for a line whose taps pass at first + k lsb after the first edge."""
    rows = []
    for error in errors:
        taps = [first + k * lsb[error > 0] for k in range(deck.TDC_LINES)]
        close = abs(error) + window + offset
        rows.append({"error": error, "window": window, "taps": taps, "lead": error > flip,
                     "count": sum(tap < close for tap in taps)})
    return rows


ERRORS = [sign * value * PS for value in detector.STEPPED for sign in (1, -1)] + [v * PS for v in detector.NEAR_ZERO]


@pytest.mark.parametrize("late,early", [(7.5 * PS, 8.5 * PS), (8.5 * PS, 7.5 * PS)])
def test_steps_known_answer_for_each_sign(late, early):
    found = detector.steps(rows_of(ERRORS, 27.5 * PS, {True: late, False: early}))
    for name, lsb in (("late", late), ("early", early)):
        expected = 27.5 * PS - 17 * PS + lsb * np.arange(deck.TDC_LINES)
        assert np.array(found[name]) == pytest.approx(expected, abs=found[name + "_spread"] + 1e-15)
        assert found[name + "_spread"] < 1.5 * PS
    assert found["flip"] == pytest.approx(-1 * PS, abs=found["flip_spread"] + 1e-15)
    assert found["flip_spread"] <= 1.25 * PS


def test_steps_catch_a_line_twice_as_slow():
    slow = detector.steps(rows_of(ERRORS, 27.5 * PS, {True: 15 * PS, False: 15 * PS}))
    assert slow["late"][5] - slow["late"][4] == pytest.approx(15 * PS, abs=1e-15)


def test_steps_refuse_codes_that_no_line_explains():
    rows = rows_of(ERRORS, 27.5 * PS, {True: 7.5 * PS, False: 7.5 * PS})
    rows[0]["count"] += 3
    with pytest.raises(measure.MeasureError):
        detector.steps(rows)


def test_steps_refuse_a_lead_that_never_flips():
    rows = rows_of(ERRORS, 27.5 * PS, {True: 7.5 * PS, False: 7.5 * PS}, flip=-50 * PS)
    with pytest.raises(measure.MeasureError):
        detector.steps(rows)


def test_steps_need_rows_of_both_signs():
    rows = [row for row in rows_of(ERRORS, 27.5 * PS, {True: 7.5 * PS, False: 7.5 * PS}) if row["error"] > 0]
    with pytest.raises(measure.MeasureError):
        detector.steps(rows)


def points(table):
    return [{"band": band, "fine": fine, "freq": freq} for (band, fine), freq in table.items()]


def square_root_law(band, fine):
    return 105e6 * np.sqrt(deck.units(band, fine))


def test_curve_passes_through_its_points_and_rises():
    chosen = [(16, 32), (12, 16), (12, 32), (12, 48), (8, 32)]
    curve = oscillator.Curve(points({p: square_root_law(*p) for p in chosen}))
    for p in chosen:
        assert curve.at(*p) == pytest.approx(square_root_law(*p), rel=1e-12)
    assert curve.at(12, 40) == pytest.approx(square_root_law(12, 40), rel=2e-4)
    values = [curve.at(band, 32) for band in range(32)]
    assert np.all(np.diff(values) > 0)


def test_curve_word_and_band_for_a_target():
    chosen = [(16, 32), (12, 16), (12, 32), (12, 48)]
    curve = oscillator.Curve(points({p: square_root_law(*p) for p in chosen}))
    target = square_root_law(12, 37.25)
    assert curve.nearest_band(target) == 12
    assert curve.word(12, target) == pytest.approx(37.25, abs=0.02)
    assert oscillator.lock_band(curve, 12, target) == (12, pytest.approx(37.25, abs=0.02))


def test_curve_refuses_points_that_do_not_rise():
    with pytest.raises(measure.MeasureError):
        oscillator.Curve(points({(12, 16): 3.0e9, (12, 48): 2.9e9}))


def test_lock_band_moves_a_word_near_a_rail():
    chosen = [(16, 32), (12, 16), (12, 32), (12, 48), (13, 32)]
    curve = oscillator.Curve(points({p: square_root_law(*p) for p in chosen}))
    band, word = oscillator.lock_band(curve, 12, square_root_law(12, 60))
    assert band == 13 and 6 < word < 57


def found_blocks():
    chosen = [(16, 32), (12, 16), (12, 32), (12, 48)]
    curve = oscillator.Curve(points({p: square_root_law(*p) for p in chosen}))
    late = [7e-12 + 7.5e-12 * k for k in range(16)]
    early = [8e-12 + 7.6e-12 * k for k in range(16)]
    return {"curve": curve, "k_fine": 1.9e6, "divider": {"delay": 15e-12},
            "steps": {"late": late, "early": early, "flip": 0.5e-12}}


def test_stand_in_stages_add_up_to_the_positions():
    import pll

    params = pll.stand_in_params(found_blocks())
    stages = [params[f"tdc_late{k}"] for k in range(16)]
    assert np.cumsum(stages) == pytest.approx(found_blocks()["steps"]["late"])
    assert params["tdc_early0"] == pytest.approx(8e-12)
    assert params["tdc_flip"] == pytest.approx(0.5e-12)
    assert params["m12"] == pytest.approx(square_root_law(12, 32))


def test_calibrated_gain_scales_both_paths():
    import pll

    found = found_blocks()
    nominal = pll.calibrated_loop(found, 256, 12)
    doubled = pll.calibrated_loop(found, 512, 12)
    assert doubled.kp == pytest.approx(2 * nominal.kp, rel=1e-3)
    assert doubled.ki == pytest.approx(2 * nominal.ki, rel=1e-3)
    assert nominal.t_lsb == pytest.approx(7.55e-12)


@pytest.mark.parametrize("scale,target", [(1.0, 3.0e9), (0.84, 3.0e9), (1.18, 3.0e9), (1.0, 2.0e9), (0.9, 2.0e9)])
def test_table_finds_the_band_and_its_three_codes(monkeypatch, scale, target):
    runs = []

    def fake(setup, folder, bias, band, fine, vdd, start, timeout=None):
        runs.append((band, fine))
        return {"band": band, "fine": fine, "freq": scale * square_root_law(band, fine), "vreg": 0.28, "vgnd": 0.03}

    monkeypatch.setattr(oscillator, "point", fake)
    curve, band, found = oscillator.table(None, None, {}, 0.7, target, workers=1)
    assert band == min(range(32), key=lambda b: abs(scale * square_root_law(b, 32) - target))
    assert {(band, code) for code in (16, 32, 48)} <= set(runs)
    assert len(runs) <= 6
    assert curve.at(band, 40) == pytest.approx(scale * square_root_law(band, 40), rel=1e-4)


class Stopped(Exception):
    pass


def deck_text(monkeypatch, run_deck):
    """The text of the first deck a block run hands to ngspice."""
    written = []

    def run(text, *args, **kwargs):
        written.append(text)
        raise Stopped

    monkeypatch.setattr(deck, "run", run)
    with pytest.raises(Stopped):
        run_deck()
    return written[0]


def saved(text):
    return [line.split()[1:] for line in text.splitlines() if line.startswith("save ")]


def test_oscillator_run_saves_what_it_reads(monkeypatch, tmp_path):
    setup = deck.Setup(header=tmp_path / "header.spice")
    text = deck_text(monkeypatch, lambda: oscillator.point(setup, tmp_path, {}, 16, 32, 0.7, (0.3, 0.03)))
    assert saved(text) == [oscillator.VECTORS]
    assert text.index("save ") < text.index("\ntran ")


def test_detector_and_divider_runs_save_what_they_read(monkeypatch, tmp_path):
    import divider

    setup = deck.Setup(header=tmp_path / "header.spice")
    text = deck_text(monkeypatch, lambda: detector.codes(setup, tmp_path / "tdc", [40 * PS], 0.7))
    assert saved(text) == [["v(ref)", "v(fb)", "v(up)", "v(dn)", f"v({detector.WINDOW_NODE})"]
                           + [f"v({name})" for name in detector.OUTPUTS + detector.TAPS]]
    assert detector.TAPS[0] == "xtdc.xfront.l1" and detector.TAPS[-1] == "xtdc.xtail.l16"
    text = deck_text(monkeypatch, lambda: divider.delays(setup, tmp_path / "div", 12, 0.7))
    assert saved(text) == [["v(ck)", "v(fb)"]]


def test_detector_taps_are_nets_of_the_tdc():
    import mismatch

    for tap in detector.TAPS:
        _, part, net = tap.split(".")
        text = mismatch.subckt_text(type("Setup", (), {"netlist": None}), "tdc", "tdc_" + part[1:])
        assert any(net in line.split()[1:5] for line in text.splitlines() if line.startswith("N")), tap
