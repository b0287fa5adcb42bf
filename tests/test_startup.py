import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "startup"))
import startup  # noqa: E402

VDD = 0.7
PERIOD = 1 / 3e9
EN = 1e-9
FIRST = 2.5e-9
STOP = EN + startup.RUN_AFTER


def square(time, rises, width, low=0.0, high=VDD, edge=10e-12):
    value = np.full_like(time, low)
    for rise in rises:
        up = np.clip((time - rise) / edge, 0, 1)
        down = np.clip((time - rise - width) / edge, 0, 1)
        value = value + (high - low) * (up - down)
    return value


def synthetic(early_ck=(), ratio_first=startup.FIRST_COUNT, stalled=False):
    """A ring that starts at FIRST, ck 40 ps behind the tap, and fb from the divider's count."""
    time = np.arange(0.0, STOP, 1e-12)
    ring = FIRST + PERIOD * np.arange(int((STOP - FIRST) / PERIOD))
    ck = list(ring + 40e-12) + list(early_ck)
    counts = [ratio_first] + [startup.RATIO] * 10
    marks = np.cumsum(counts) - 1
    fb = [ring[k] + 80e-12 for k in marks if k < len(ring)]
    tap = square(time, [] if stalled else ring, PERIOD / 2, 0.05, 0.30)
    return {"time": time, "en": square(time, [EN], 1.0), "tap": tap, "ck": square(time, ck, PERIOD / 2),
            "fb": square(time, fb, PERIOD), "vreg": np.full_like(time, 0.3)}


def test_clean_start_passes():
    report, failures = startup.analyse(synthetic(), VDD)
    assert failures == []
    assert report["ring_edges_to_fb"] == [startup.FIRST_COUNT, startup.RATIO, startup.RATIO]
    assert report["first_ring_edge_ns"] == pytest.approx(1e9 * (FIRST - EN), abs=0.02)
    assert report["ring_ghz"] == pytest.approx(3.0, rel=1e-3)
    assert report["ck_before_ring_mv"] < 1


def test_ck_edges_before_the_ring_fail():
    report, failures = startup.analyse(synthetic(early_ck=[1.3e-9, 1.42e-9]), VDD)
    assert any("ck edges before the ring's first edge" in failure for failure in failures)
    assert report["ck_before_ring_mv"] > 600


def test_wrong_first_count_fails():
    _, failures = startup.analyse(synthetic(ratio_first=3), VDD)
    assert any("ring edges to each fb edge" in failure for failure in failures)


def test_stalled_ring_is_an_error():
    with pytest.raises(startup.BenchError, match="not running"):
        startup.analyse(synthetic(stalled=True), VDD)


def test_short_table_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time " + " ".join(startup.VECTORS.values()) + "\n" + "0 0 0 0 0 0\n1e-12 0 0 0 0 0\n")
    with pytest.raises(startup.BenchError, match="short of"):
        startup.load(path, STOP)
    with pytest.raises(startup.BenchError, match="missing"):
        startup.load(tmp_path / "none.txt", STOP)
