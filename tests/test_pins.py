import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "pins"))
import pins  # noqa: E402


def test_every_pin_toggles_away_and_back_with_the_ring_running():
    edges, stop = pins.plan(12, 48)
    running = pins.levels(12, 48)
    assert edges[0] == ("en", pins.EN_RISE, True) and edges[-1][0] == "en" and not edges[-1][2]
    for pin in pins.PINS[1:]:
        own = [high for name, _, high in edges if name == pin]
        assert own == [not running[pin], running[pin]]
    times = [when for _, when, _ in edges]
    assert all(later - earlier >= pins.SPACING - 1e-15 for earlier, later in zip(times[1:], times[2:]))
    assert times[1] - times[0] == pytest.approx(pins.RING_START)
    assert stop > times[-1]
    # band 12 is one coarse and four medium elements, fine 48 the first 48 fine lines
    assert running["c0"] and not running["c1"] and running["m3"] and not running["m4"]
    assert running["f47"] and not running["f48"]
    assert running["p2"] and not running["p0"] and running["en"] and not running["oe"]


def test_deck_measures_every_edge(tmp_path):
    edges, stop = pins.plan(12, 48)
    deck = pins.deck(tmp_path, 12, 48, {"vbn": 0.45}, edges, stop)
    measures = [line for line in deck.splitlines() if line.startswith(".meas tran")]
    assert len(measures) == len(edges) == 2 * len(pins.PINS)
    assert "integ i(ven)" in measures[0]
    ven = next(line for line in deck.splitlines() if line.startswith("ven "))
    assert ven.startswith(f"ven en 0 pwl(0 0 {pins.RAMP:.3g} 0 ")
    assert f"vip vdd 0 pwl(0 0 {pins.RAMP:.3g} {{vdd}})" in deck
    vben = next(line for line in deck.splitlines() if line.startswith("vben "))
    assert vben.startswith(f"vben ben 0 pwl(0 0 {pins.RAMP:.3g} {{vdd}} ")
    assert "100*rfactor" not in deck and "xpll vdd 0 ref ben en oe qen p0 p1 p2" in deck


def test_charge_is_read_from_the_log_and_signed_into_the_pin():
    edges = [("en", 1e-9, True), ("en", 2e-9, False)]
    log = "q0_en_rise           =  -2.10000e-15 from= 1e-09 to= 1.2e-09\nq1_en_fall = 2.0e-15\n"
    measured = pins.charges(log, edges)
    assert measured == [("en", True, pytest.approx(2.1e-15)), ("en", False, pytest.approx(-2.0e-15))]
    rows = pins.table(measured, 0.7)
    assert rows["en"][0] == pytest.approx(2.1) and rows["en"][1] == pytest.approx(3.0)


def test_missing_or_failed_measurement_fails():
    edges = [("en", 1e-9, True), ("en", 2e-9, False)]
    with pytest.raises(pins.ngspice.RunError, match="q1_en_fall"):
        pins.charges("q0_en_rise = -2e-15\n", edges)
    with pytest.raises(pins.ngspice.RunError, match="reads"):
        pins.charges("q0_en_rise = -2e-15\nq1_en_fall = failed\n", edges)
