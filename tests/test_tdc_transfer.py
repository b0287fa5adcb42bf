import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "tdc"))
import transfer  # noqa: E402

VDD = 0.7


def ramp(time_axis, edges, width=10e-12):
    """Rail-to-rail wave with linear edges centred on (time, rising) pairs."""
    wave = np.zeros_like(time_axis)
    level = 0.0
    for when, rising in sorted(edges):
        target = VDD if rising else 0.0
        part = np.clip((time_axis - when) / width + 0.5, 0.0, 1.0)
        wave = np.where(time_axis >= when - width / 2, level + (target - level) * part, wave)
        level = target
    return wave


def synthetic(delays, codes, leads, drop=None, close=70e-12, window=True):
    cycles = transfer.WARMUP + len(delays)
    stop = transfer.FIRST_EDGE + cycles * transfer.PERIOD
    time_axis = np.arange(0.0, stop + 1e-12, 0.5e-12)
    waves = {"time": time_axis, "i(vdut)": np.full_like(time_axis, -1e-6)}
    ref, fb, up, dn, sampling = [], [], [], [], []
    outputs = {name: [] for name in transfer.OUTPUTS}
    for n in range(cycles):
        delay = delays[n - transfer.WARMUP] if n >= transfer.WARMUP else 0.0
        rise = transfer.FIRST_EDGE + n * transfer.PERIOD
        ref += [(rise, True), (rise + transfer.PERIOD / 2, False)]
        if n != drop:
            fb += [(rise + delay, True), (rise + delay + transfer.PERIOD / 2, False)]
        late = rise + max(delay, 0.0)
        up += [(rise + 10e-12, True), (late + 100e-12, False)]
        dn += [(rise + delay + 10e-12, True), (late + 100e-12, False)]
        sampling += [(rise + min(delay, 0.0) + 20e-12, True), (late + close, False)]
        if n >= transfer.WARMUP:
            code, lead = codes[n - transfer.WARMUP], leads[n - transfer.WARMUP]
            for i in range(16):
                outputs[f"t{i}"].append((late + 80e-12, i < code))
            outputs["lead"].append((late + 80e-12, lead))
    for name, edges in [("ref", ref), ("fb", fb), ("up", up), ("dn", dn)] + list(outputs.items()):
        waves[f"v({name})"] = ramp(time_axis, edges)
    if window:
        waves[transfer.WINDOW] = ramp(time_axis, sampling)
    return waves, stop


def test_crossings_known_answer():
    time_axis = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.0, 0.7, 0.7, 0.0])
    assert transfer.crossings(time_axis, wave, 0.35, True) == pytest.approx([1.5])
    assert transfer.crossings(time_axis, wave, 0.35, False) == pytest.approx([3.5])


def test_thresholds_take_the_midpoint_and_skip_no_code():
    steps = transfer.thresholds([(0.0, 0), (8.0, 0), (10.0, 1), (20.0, 3)])
    assert steps[1] == pytest.approx((9.0, 1.0))
    assert steps[2] == pytest.approx((15.0, 5.0))
    assert steps[3] == pytest.approx((15.0, 5.0))
    assert 4 not in steps


def test_analyse_reads_code_lead_and_sign():
    delays = [20e-12, -30e-12, 5e-12]
    waves, stop = synthetic(delays, [2, 3, 0], [True, False, True])
    rows = transfer.analyse(waves, delays, VDD, stop)
    assert [row["code"] for row in rows] == [2, 3, 0]
    assert [row["lead"] for row in rows] == [True, False, True]
    assert [row["dt"] * 1e12 for row in rows] == pytest.approx([20.0, -30.0, 5.0], abs=0.01)
    assert all(row["steady"] and row["bubbles"] == 0 for row in rows)
    assert rows[0]["valid_after"] == pytest.approx(84e-12, abs=1e-12)


def test_missing_fb_edge_fails():
    delays = [20e-12, -30e-12]
    waves, stop = synthetic(delays, [2, 3], [True, False], drop=transfer.WARMUP + 1)
    with pytest.raises(transfer.BenchError, match="fb"):
        transfer.analyse(waves, delays, VDD, stop)


def test_short_run_fails():
    delays = [20e-12]
    waves, stop = synthetic(delays, [2], [True])
    with pytest.raises(transfer.BenchError, match="stopped"):
        transfer.analyse(waves, delays, VDD, stop + 1e-9)


def test_non_monotonic_transfer_and_wrong_lead_fail():
    rows = []
    for dt, code in [(4, 0), (12, 1), (16, 2), (20, 1), (130, 16), (-4, 0), (-12, 1), (-130, 16)]:
        rows.append(dict(dt=dt * 1e-12, code=code, lead=dt > 0 if dt != 16 else False, bubbles=0, valid_after=0.0,
                         steady=True, swing={"up": (VDD, 0.0), "dn": (VDD, 0.0)},
                         widths={"up": 90e-12, "dn": 90e-12}, power=1e-5, window=60e-12, window_margin=30e-12))
    failures = transfer.summarise(rows, VDD)
    assert any("not monotonic" in failure for failure in failures)
    assert any("wrong sign" in failure for failure in failures)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(16))
    with pytest.raises(transfer.BenchError):
        transfer.read_raw(path)
    path.write_text("not a raw file")
    with pytest.raises(transfer.BenchError):
        transfer.read_raw(path)


def test_window_and_its_margin_to_the_pulse():
    delays = [20e-12, -30e-12]
    waves, stop = synthetic(delays, [2, 3], [True, False])
    rows = transfer.analyse(waves, delays, VDD, stop)
    # the later pfd edge is 10 ps after the later input edge, the window closes 70 ps after that input edge
    assert [row["window"] * 1e12 for row in rows] == pytest.approx([60.0, 60.0], abs=0.5)
    assert [row["window_margin"] * 1e12 for row in rows] == pytest.approx([30.0, 30.0], abs=0.5)
    assert rows[0]["widths"]["up"] * 1e12 == pytest.approx(110.0, abs=0.5)


def test_missing_window_fails():
    delays = [20e-12]
    waves, stop = synthetic(delays, [2], [True], window=False)
    with pytest.raises(transfer.BenchError, match="xtdc.p"):
        transfer.analyse(waves, delays, VDD, stop)


def fine_rows(first_late, first_early, lsb=8.0, margin=30e-12):
    rows = []
    for sign, first in [(1, first_late), (-1, first_early)]:
        for dt in range(1, 200):
            code = int(np.clip(np.floor((dt - first) / lsb) + 1, 0, 16))
            rows.append(dict(dt=sign * dt * 1e-12, code=code, lead=sign > 0, bubbles=0, valid_after=80e-12,
                             steady=True, swing={"up": (VDD, 0.0), "dn": (VDD, 0.0)},
                             widths={"up": 100e-12, "dn": 90e-12}, power=1e-5, window=60e-12,
                             window_margin=margin))
    return rows


def figures(text):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in text.splitlines() if " = " in line)}


@pytest.mark.parametrize("late, early", [(10.5, 6.5), (6.5, 10.5)])
def test_first_step_is_the_later_of_the_two_signs(capsys, late, early):
    failures = transfer.summarise(fine_rows(late, early), VDD)
    printed = figures(capsys.readouterr().out)
    assert failures == []
    assert printed["code1_ps"] == pytest.approx(10.5, abs=0.6)
    assert printed["first_step_lsb"] == pytest.approx(10.5 / 8.0, abs=0.1)
    assert printed["lsb_ps"] == pytest.approx(8.0, abs=0.2)
    assert printed["code16_ps"] == pytest.approx(max(late, early) + 15 * 8.0, abs=0.6)
    assert printed["pulse_ps"] == pytest.approx(90.0)
    assert printed["window_ps"] == pytest.approx(60.0)
    assert printed["failures"] == 0


def test_pulse_ending_inside_the_window_fails(capsys):
    failures = transfer.summarise(fine_rows(8.5, 8.5, margin=-12e-12), VDD)
    printed = figures(capsys.readouterr().out)
    assert any("before the sampling window closes" in failure for failure in failures)
    assert printed["window_margin_ps"] == pytest.approx(-12.0)
    assert printed["failures"] == len(failures)
