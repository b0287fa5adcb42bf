import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "tdc"))
import leadflip  # noqa: E402

VDD = 0.7


def rows(points):
    return [dict(dt=dt * 1e-12, lead=lead, code=0, target=(dt - 3.0) * 1e-12) for dt, lead in points]


def test_bracket_known_answer():
    low, high = leadflip.bracket(rows([(-3.0, False), (0.2, False), (1.1, True), (5.0, True), (-1.0, False)]))
    assert low == pytest.approx(0.2e-12)
    assert high == pytest.approx(1.1e-12)


@pytest.mark.parametrize("points", [
    [(-3.0, False), (-1.0, True), (0.5, False), (2.0, True)],
    [(-3.0, True), (-1.0, True), (2.0, False)],
])
def test_bracket_refuses_a_flag_that_is_not_one_step(points):
    with pytest.raises(leadflip.BenchError, match="single"):
        leadflip.bracket(rows(points))


@pytest.mark.parametrize("lead", [True, False])
def test_bracket_refuses_a_flag_that_never_flips(lead):
    with pytest.raises(leadflip.BenchError, match="every time error"):
        leadflip.bracket(rows([(-3.0, lead), (3.0, lead)]))


def test_next_targets_land_inside_the_bracket():
    found = rows([(-3.0, False), (1.0, True)])
    targets = leadflip.next_targets(found, -3.0e-12, 1.0e-12)
    landed = np.array(targets) + 3.0e-12
    assert len(targets) == leadflip.FINE_POINTS
    assert landed.min() > -3.0e-12 and landed.max() < 1.0e-12
    assert np.all(np.diff(landed) > 0)


def synthetic(edges, offset, stop):
    """Reference and fb edges with fb a known time after each reference edge, lead from its sign."""
    time_axis = np.arange(0.0, stop + 1e-12, 0.25e-12)

    def ramp(pairs):
        value, level = np.zeros_like(time_axis), 0.0
        for when, rising in sorted(pairs):
            target = VDD if rising else 0.0
            part = np.clip((time_axis - when) / 10e-12 + 0.5, 0.0, 1.0)
            value = np.where(time_axis >= when - 5e-12, level + (target - level) * part, value)
            level = target
        return value

    delays = [0.0] * leadflip.WARMUP + [(n - 3) * 1e-12 for n in range(len(edges) - leadflip.WARMUP)]
    waves = {"time": time_axis,
             "v(ref)": ramp([(t, True) for t in edges] + [(t + 2e-9, False) for t in edges]),
             "v(fb)": ramp([(t + d, True) for t, d in zip(edges, delays)] + [(t + d + 1e-9, False)
                                                                           for t, d in zip(edges, delays)])}
    waves["v(lead)"] = ramp([(t + max(d, 0) + 0.1e-9, d > offset) for t, d in zip(edges, delays)])
    for i in range(16):
        waves[f"v(t{i})"] = np.zeros_like(time_axis)
    return waves, delays


def test_analyse_reads_dt_and_lead():
    edges = [1e-9 + 4e-9 * n for n in range(leadflip.WARMUP + 7)]
    stop = edges[-1] + 2.5e-9
    waves, delays = synthetic(edges, 0.5e-12, stop)
    found = leadflip.analyse(waves, edges, VDD, stop)
    assert [row["dt"] * 1e12 for row in found] == pytest.approx([d * 1e12 for d in delays[leadflip.WARMUP:]],
                                                                abs=0.02)
    assert [row["lead"] for row in found] == [d > 0.5e-12 for d in delays[leadflip.WARMUP:]]
    low, high = leadflip.bracket(found)
    assert (low, high) == pytest.approx((0.0, 1e-12), abs=0.02e-12)


def test_analyse_refuses_a_short_run():
    edges = [1e-9 + 4e-9 * n for n in range(leadflip.WARMUP + 3)]
    stop = edges[-1] + 2.5e-9
    waves, _ = synthetic(edges, 0.0, stop)
    with pytest.raises(leadflip.BenchError, match="stopped"):
        leadflip.analyse(waves, edges, VDD, stop + 1e-9)
