import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench" / "div"))
import check  # noqa: E402

VDD = 0.7
TCK = 333.33e-12
START = 300e-12
EDGE = 10e-12


def level(time, moves, first=0.0):
    points, values, value = [0.0], [first], first
    for move in moves:
        points += [move - EDGE / 2, move + EDGE / 2]
        values += [value, VDD - value]
        value = VDD - value
    points.append(time[-1] + 1e-9)
    values.append(value)
    return np.interp(time, points, values)


def synthetic(ratio=12, fb_every=None, delay=13e-12, q0_in_hold=False, invert_fb=False, first_count=None,
              ck_in_stop=False, fb_in_stop=False):
    """Divider and counter waveforms with known timing, stopped by en and restarted."""
    run = dict(tck=TCK, tstart=START, tstop=START + check.TEND * TCK, vdd=VDD)
    time = np.arange(0, run["tstop"] + 1e-12, 1e-12)
    index = np.arange(int(check.TEND) + 1)
    stopped = (index > check.EN_OFF) & (index < check.EN_ON)
    rises = START + TCK * index[~stopped | ck_in_stop]
    ck = level(time, np.sort(np.concatenate([rises, rises + TCK / 2])))

    every = fb_every or ratio
    before = START + TCK * index[(index >= 5) & (index < check.EN_OFF)][::every]
    after_first = int(np.ceil(check.EN_ON)) - 1 + (first_count or check.FIRST_COUNT)
    after = START + TCK * np.arange(after_first, check.TEND, every)
    launch = np.concatenate([before, after]) + delay
    if fb_in_stop:
        launch = np.sort(np.append(launch, START + TCK * (check.EN_OFF + 10) + delay))
    fb_moves = np.sort(np.concatenate([launch - TCK, launch]))
    fb = level(time, fb_moves, first=0.0 if invert_fb else VDD)

    on1, off1, on2 = (START + TCK * mark for mark in (check.TON1, check.TOFF1, check.TON2))
    counted = rises[((rises > on1) & (rises <= off1)) | (rises > on2)]
    if q0_in_hold:
        counted = np.sort(np.append(counted, rises[rises > off1 + 5 * TCK][0]))
    q0_moves = counted + 20e-12
    q0 = level(time, q0_moves)
    q1 = level(time, q0_moves[1::2] + 15e-12)
    ivdd = np.full_like(time, -1e-5)
    return run, dict(time=time, ck=ck, fb=fb, q0=q0, q1=q1, ivdd=ivdd)


def test_known_divider():
    run, waves = synthetic()
    result = check.check_divider(waves, run, 12)
    assert result["delay_ps"] == pytest.approx(13, abs=0.5)
    assert result["low_ck"] == pytest.approx(1, abs=0.02)
    assert result["glitch_mv"] < 1


def test_known_power():
    run, waves = synthetic()
    edges = check.check_divider(waves, run, 12)["edges"]
    power = check.power_mw(waves, run, edges)
    assert power["qen_low"] == pytest.approx(VDD * 1e-2, rel=1e-3)
    assert power["qen_high"] == pytest.approx(VDD * 1e-2, rel=1e-3)


@pytest.mark.parametrize("claimed, actual", [(12, 6), (12, 24), (8, 12), (12, 8)])
def test_wrong_ratio_fails(claimed, actual):
    run, waves = synthetic(fb_every=actual)
    with pytest.raises(check.CheckError):
        check.check_divider(waves, run, claimed)


def test_inverted_fb_fails():
    run, waves = synthetic(invert_fb=True)
    with pytest.raises(check.CheckError):
        check.check_divider(waves, run, 12)


def test_known_counter():
    run, waves = synthetic()
    check.check_counter(waves, run)


def test_counter_moving_in_hold_fails():
    run, waves = synthetic(q0_in_hold=True)
    with pytest.raises(check.CheckError):
        check.check_counter(waves, run)


def test_counter_stuck_fails():
    run, waves = synthetic()
    waves["q1"] = np.zeros_like(waves["q1"])
    with pytest.raises(check.CheckError):
        check.check_counter(waves, run)


def test_missing_file_fails(tmp_path):
    with pytest.raises(check.CheckError):
        check.load(tmp_path, dict(tstop=1e-9))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(ck)\n0 0.1 0.2\nnot numbers\n")
    with pytest.raises(check.CheckError):
        check.load(tmp_path, dict(tstop=1e-9))


def test_short_run_fails(tmp_path):
    rows = "\n".join(f"{t:e} 0 0 0 0 0" for t in np.linspace(0, 0.5e-9, 20))
    (tmp_path / "waves.txt").write_text("header\n" + rows + "\n")
    with pytest.raises(check.CheckError):
        check.load(tmp_path, dict(tstop=1e-9))


def test_counter_half_rate_fails():
    run, waves = synthetic()
    time = waves["time"]
    moves = check.crossings(time, waves["q0"], VDD / 2)
    waves["q0"] = level(time, moves)
    with pytest.raises(check.CheckError):
        check.check_counter(waves, run)


def test_known_restart():
    run, waves = synthetic(ratio=9)
    assert check.check_restart(waves, run, 9)[:3] == [check.FIRST_COUNT, 9, 9]


@pytest.mark.parametrize("first", [check.FIRST_COUNT - 1, check.FIRST_COUNT + 1, 12])
def test_restart_wrong_first_count_fails(first):
    run, waves = synthetic(first_count=first)
    with pytest.raises(check.CheckError, match="expected"):
        check.check_restart(waves, run, 12)


def test_restart_wrong_ratio_fails():
    run, waves = synthetic(ratio=10)
    with pytest.raises(check.CheckError):
        check.check_restart(waves, run, 11)


def test_fb_edge_while_stopped_fails():
    run, waves = synthetic(fb_in_stop=True)
    with pytest.raises(check.CheckError, match="while en was low"):
        check.check_restart(waves, run, 12)


def test_ck_running_while_stopped_fails():
    run, waves = synthetic(ck_in_stop=True)
    with pytest.raises(check.CheckError, match="ck ran"):
        check.check_restart(waves, run, 12)


def test_known_counts():
    run, waves = synthetic()
    counted = check.count_errors(waves, run, 12)
    assert counted["first_count"] == check.FIRST_COUNT
    assert counted["count_errors"] == 0
    assert counted["counts"] > 8


@pytest.mark.parametrize("first", [4, 6])
def test_wrong_first_count_is_one_error(first):
    run, waves = synthetic(first_count=first)
    counted = check.count_errors(waves, run, 12)
    assert counted["first_count"] == first
    assert counted["count_errors"] == 1


def test_every_count_wrong_at_another_ratio():
    run, waves = synthetic(ratio=12, fb_every=11)
    counted = check.count_errors(waves, run, 12)
    assert counted["count_errors"] == counted["counts"] - 1
    assert check.count_errors(waves, run, 11)["count_errors"] == 0


def test_counts_need_fb_edges():
    run, waves = synthetic()
    waves["fb"] = np.full_like(waves["time"], VDD)
    with pytest.raises(check.CheckError, match="too few"):
        check.count_errors(waves, run, 12)


def test_top_frequency_from_a_bands_log(tmp_path):
    log = tmp_path / "job.log"
    log.write_text("bands ss_0p665v_125c: fmin_ghz=1.42, fmax_ghz=4.125, overlap_pct=30.1\n"
                   "fmax_ghz = 4.125\n")
    assert check.top_frequency(log) == pytest.approx(4.125)


@pytest.mark.parametrize("text", ["", "fmin_ghz=1.4\n", "fmax_ghz=4.1\nfmax_ghz = 4.3\n", "fmax_ghz=fast\n"])
def test_top_frequency_needs_one_value(tmp_path, text):
    log = tmp_path / "job.log"
    log.write_text(text)
    with pytest.raises(check.CheckError):
        check.top_frequency(log)


def test_top_frequency_needs_the_log(tmp_path):
    with pytest.raises(check.CheckError, match="no bands log"):
        check.top_frequency(tmp_path / "missing.log")
