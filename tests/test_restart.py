import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "restart"))
import restart  # noqa: E402

VDD = 0.7
TCK = 1 / 3e9
FIGURES = (7.5e-12, 7.5e-12)
STOP = 20e-9


def wave(time, edges, width=10e-12):
    """Rail-to-rail wave with linear edges centred on (time, rising) pairs."""
    value = np.zeros_like(time)
    level = 0.0
    for when, rising in sorted(edges):
        target = VDD if rising else 0.0
        part = np.clip((time - when) / width + 0.5, 0.0, 1.0)
        value = np.where(time >= when - width / 2, level + (target - level) * part, value)
        level = target
    return value


def synthetic(first_count=restart.FIRST_COUNT, spurious_dn=None, ck_in_stop=False, flip_lead=False, fb_phase=0.3e-9):
    timing = restart.plan(STOP)
    time = np.arange(0.0, timing["stop"] + 1e-12, 1e-12)
    ref = [restart.REF_FIRST + k * restart.REF_PERIOD for k in range(int(timing["stop"] / restart.REF_PERIOD) + 1)]
    ref = [t for t in ref if t < timing["stop"] - 0.1e-9]

    before = list(np.arange(fb_phase, timing["off"], TCK))
    after = list(timing["on"] + 0.3e-9 + TCK * np.arange(int((timing["stop"] - timing["on"]) / TCK) - 2))
    if ck_in_stop:
        before += list(np.arange(before[-1] + TCK, timing["on"], TCK))
    ck = before + after
    launch = [before[k] + 15e-12 for k in range(4, len(before), restart.RATIO)]
    launch += [after[k] + 15e-12 for k in range(first_count - 1, len(after), restart.RATIO)]
    fb = [(t, True) for t in launch] + [(t - TCK, False) for t in launch]

    comparisons, up, dn = restart.ideal_pfd(ref, launch, 0.0)
    up_edges = [(t + 20e-12, True) for t in up] + [(later + 100e-12, False) for _, later, _ in comparisons]
    dn_edges = [(t + 20e-12, True) for t in dn] + [(later + 100e-12, False) for _, later, _ in comparisons]
    code_edges = {f"t{i}": [] for i in range(16)}
    code_edges["lead"] = []
    for first, later, dt in comparisons:
        code = restart.expected_code(dt, *FIGURES)
        for i in range(16):
            code_edges[f"t{i}"].append((later + 80e-12, i < code))
        code_edges["lead"].append((later + 80e-12, (dt > 0) != flip_lead))
    if spurious_dn is not None:
        dn_edges += [(spurious_dn, True), (spurious_dn + 100e-12, False)]

    waves = {"time": time, "ref": wave(time, [(t, True) for t in ref] + [(t + 2e-9, False) for t in ref]),
             "fb": VDD - wave(time, [(t, not rising) for t, rising in fb]),
             "up": wave(time, up_edges), "dn": wave(time, dn_edges),
             "ck": wave(time, [(t, True) for t in ck] + [(t + TCK / 2, False) for t in ck]),
             "en": np.full_like(time, VDD)}
    for name, edges in code_edges.items():
        waves[name] = wave(time, edges)
    return waves, timing


def test_ideal_pfd_pairs_edges():
    comparisons, up, dn = restart.ideal_pfd([1.0, 5.0, 9.0, 13.0], [1.2, 4.9, 12.0], 0.0)
    assert [round(dt, 6) for _, _, dt in comparisons] == [0.2, -0.1, 3.0]
    assert up == [1.0, 5.0, 9.0, 13.0]
    assert dn == [1.2, 4.9, 12.0]


def test_ideal_pfd_holds_a_pending_ref():
    comparisons, up, dn = restart.ideal_pfd([1.0, 5.0, 9.0, 1001.0], [1002.0], 0.0)
    assert comparisons == [(1.0, 1002.0, 1001.0)]
    assert up == [1.0]
    assert dn == [1002.0]


@pytest.mark.parametrize("dt, code", [(3e-12, 0), (-7.4e-12, 0), (7.6e-12, 1), (-20e-12, 2), (300e-12, 16)])
def test_expected_code(dt, code):
    assert restart.expected_code(dt, 7.5e-12, 7.5e-12) == code


def test_clean_restart_passes():
    waves, timing = synthetic()
    report, failures = restart.analyse(waves, VDD, timing, (7.5e-12, 7.5e-12))
    assert failures == []
    assert report["counts"][:2] == [restart.FIRST_COUNT, restart.RATIO]
    assert any(row["after_restart"] and row["code"] == 16 and row["lead"] for row in report["rows"])


def test_wrong_first_count_fails():
    waves, timing = synthetic(first_count=restart.FIRST_COUNT + 2)
    _, failures = restart.analyse(waves, VDD, timing, (7.5e-12, 7.5e-12))
    assert any("ck edges to each fb edge" in failure for failure in failures)


def test_spurious_dn_while_stopped_fails():
    waves, timing = synthetic(spurious_dn=restart.plan(STOP)["off"] + 10e-9)
    _, failures = restart.analyse(waves, VDD, timing, (7.5e-12, 7.5e-12))
    assert any("spurious dn" in failure for failure in failures)


def test_ck_while_stopped_fails():
    waves, timing = synthetic(ck_in_stop=True)
    _, failures = restart.analyse(waves, VDD, timing, (7.5e-12, 7.5e-12))
    assert any("ck ran" in failure for failure in failures)


def test_wrong_lead_fails():
    waves, timing = synthetic(flip_lead=True)
    _, failures = restart.analyse(waves, VDD, timing, (7.5e-12, 7.5e-12))
    assert any(failure.startswith("lead") for failure in failures)


def test_code_without_figures_near_zero_fails():
    waves, timing = synthetic(fb_phase=1.0e-9 - 4 * TCK - 15e-12 + 30e-12)
    report, failures = restart.analyse(waves, VDD, timing, None)
    small = [row for row in report["rows"] if row["code"] is not None and abs(row["dt"]) < 200e-12]
    assert small
    assert any("no tdc figures" in failure for failure in failures)


def test_missing_and_short_files_fail(tmp_path):
    with pytest.raises(restart.BenchError):
        restart.load(tmp_path / "wave.txt", 1e-9)
    rows = "\n".join(" ".join(["%e" % t] + ["0"] * (len(restart.COLUMNS) - 1)) for t in np.linspace(0, 0.5e-9, 5))
    (tmp_path / "wave.txt").write_text("header\n" + rows + "\n")
    with pytest.raises(restart.BenchError, match="stopped"):
        restart.load(tmp_path / "wave.txt", 1e-9)
    (tmp_path / "wave.txt").write_text("header\n0 1 2\nnot numbers\n")
    with pytest.raises(restart.BenchError):
        restart.load(tmp_path / "wave.txt", 1e-9)
