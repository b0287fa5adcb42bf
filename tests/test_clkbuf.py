import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "clkbuf"))
sys.path.insert(0, str(ROOT / "bench" / "duty"))
# clkbuf's own waves, taken before clkbuf puts bench/common (and its waves) ahead on the path
import waves  # noqa: E402
import clkbuf  # noqa: E402
import dutycycle  # noqa: E402


def square(time, period, high_share, delay=0.0, edge=5e-12, vdd=0.7):
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_share * period) / edge, 0, 1)
    return vdd * (rise - fall)


def test_crossings_direction_and_time():
    t = np.linspace(0.1e-9, 1.9e-9, 18001)
    v = np.sin(2 * np.pi * 1e9 * t)
    times, rising = waves.crossings(t, v, 0.0)
    assert np.allclose(times, [0.5e-9, 1e-9, 1.5e-9], atol=1e-14)
    assert list(rising) == [False, True, False]


def test_pulses_and_duty_keep_high_and_low_apart():
    t = np.arange(0, 10e-9, 1e-12)
    v = square(t, 1e-9, 0.3)
    widths = waves.pulses(t, v, 0.35)
    highs = [w for _, w, high in widths if high]
    lows = [w for _, w, high in widths if not high]
    assert np.allclose(highs, 0.3e-9, atol=1e-12)
    assert np.allclose(lows, 0.7e-9, atol=1e-12)
    duty, period = waves.duty(t, v, 0.35, 1e-9, 9e-9)
    assert duty == pytest.approx(30, abs=0.1)
    assert period == pytest.approx(1e-9, rel=1e-4)


def test_duty_needs_edges():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(waves.BenchError):
        waves.duty(t, np.zeros_like(t), 0.35, 0, 1e-9)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(waves.BenchError):
        waves.read_table(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(ck)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(waves.BenchError):
        waves.read_table(bad)
    short = tmp_path / "short.txt"
    short.write_text("time v(ck)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    with pytest.raises(waves.BenchError):
        waves.read_table(short)
    good = tmp_path / "good.txt"
    good.write_text(" time  v(CK)\n0 0.1\n1e-12 0.3\n")
    assert list(waves.read_table(good)["v(ck)"]) == [0.1, 0.3]


def enabled_clock(shares, period=1 / 3e9, on=2.0e-9, off=20.0e-9, step=1e-12, vdd=0.7, edge=10e-12):
    """ck that starts at on + period / 2 and runs whole periods with the given high shares until off."""
    time = np.arange(0, 22e-9 + step, step)
    ck = np.zeros_like(time)
    first = on + period / 2
    for k in range(int((off - first) / period)):
        rise = first + k * period
        share = shares[min(k, len(shares) - 1)]
        ck += vdd * (np.clip((time - rise) / edge, 0, 1) - np.clip((time - rise - share * period) / edge, 0, 1))
    en = vdd * (np.clip((time - on) / 20e-12 + 0.5, 0, 1) - np.clip((time - off) / 20e-12 + 0.5, 0, 1))
    return time, ck, en


def ring_wave(shares, load_ff=2.0, loss_us=50.0, current_ua=70.0):
    time, ck, en = enabled_clock(shares)
    omega = 2 * np.pi * 3e9
    tap = 0.15 + 0.25 * np.sin(omega * time) * (en > 0.35)
    wave = {"time": time, "v(ck)": ck, "v(en)": en, "v(tap)": tap,
            "i(vtap)": 1e-15 * load_ff * np.gradient(tap, time) + 1e-6 * loss_us * (tap - 0.15),
            "i(vbuf)": np.full_like(time, -1e-6 * current_ua)}
    return wave


def test_restorer_figures():
    # duty 45 % for the first 6 periods, then 50.3 %
    wave = ring_wave([0.45] * 6 + [0.503])
    figures = clkbuf.measure(wave, 0.7)
    period = 1 / 3e9
    assert figures["freq_ghz"] == pytest.approx(3.0, rel=1e-4)
    assert figures["duty_pct"] == pytest.approx(50.3, abs=0.05)
    assert figures["settle_ns"] == pytest.approx(1e9 * (period / 2 + 6 * period), abs=0.02)
    assert figures["power_uw"] == pytest.approx(49.0, rel=1e-3)
    assert figures["tap_load_ff"] == pytest.approx(2.0, rel=0.03)
    assert figures["tap_load_us"] == pytest.approx(50.0, rel=0.03)
    assert figures["off_max_v"] < 1e-3
    assert figures["rest_max_v"] < 1e-3


def test_restorer_high_share_and_late_settling():
    early = clkbuf.measure(ring_wave([0.40] * 2 + [0.46]), 0.7)
    late = clkbuf.measure(ring_wave([0.40] * 20 + [0.46]), 0.7)
    assert early["duty_pct"] == pytest.approx(46.0, abs=0.05)
    assert late["settle_ns"] - early["settle_ns"] == pytest.approx(18 / 3, abs=0.02)


def test_restorer_catches_a_stuck_high_ck_after_en():
    wave = ring_wave([0.5])
    wave["v(ck)"][wave["time"] > 20.1e-9] = 0.7
    assert clkbuf.measure(wave, 0.7)["rest_max_v"] == pytest.approx(0.7)


def test_restorer_needs_one_en_pulse_and_a_running_ck():
    wave = ring_wave([0.5])
    wave["v(en)"] = np.full_like(wave["time"], 0.7)
    with pytest.raises(dutycycle.MeasureError):
        clkbuf.measure(wave, 0.7)
    wave = ring_wave([0.5])
    wave["v(ck)"] = np.zeros_like(wave["time"])
    with pytest.raises(dutycycle.MeasureError):
        clkbuf.measure(wave, 0.7)


def test_codes_from_a_bands_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("fmax_ghz = 4.1\nband_2ghz = 3\nband_3ghz = 21\nfine_word_3ghz = 39.62\n")
    assert clkbuf.bands_codes(str(tmp_path / "*.log")) == {"2ghz": (3, 32), "3ghz": (21, 40)}
    log.write_text("band_2ghz = 21\nband_3ghz = 3\nfine_word_3ghz = 12.4\n")
    assert clkbuf.bands_codes(str(log)) == {"2ghz": (21, 32), "3ghz": (3, 12)}


@pytest.mark.parametrize("text", ["", "band_2ghz = 3\nband_3ghz = 21\n", "band_2ghz = 3\nband_3ghz = 21\nfine_word_3ghz = x\n",
                                  "band_2ghz = 3\nband_3ghz = 40\nfine_word_3ghz = 20\n"])
def test_codes_from_a_bad_bands_log_fail(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(clkbuf.duty.BenchError):
        clkbuf.bands_codes(str(log))


def test_codes_need_exactly_one_log(tmp_path):
    with pytest.raises(clkbuf.duty.BenchError, match="matches 0"):
        clkbuf.bands_codes(str(tmp_path / "*.log"))
    for name in ("a.log", "b.log"):
        (tmp_path / name).write_text("band_2ghz = 3\nband_3ghz = 21\nfine_word_3ghz = 39\n")
    with pytest.raises(clkbuf.duty.BenchError, match="matches 2"):
        clkbuf.bands_codes(str(tmp_path / "*.log"))
