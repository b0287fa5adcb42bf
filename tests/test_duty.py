import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "duty"))

import duty  # noqa: E402
import dutycycle  # noqa: E402

VDD = 0.7


def clock(period, high_share, stop, delay=0.1e-9, edge=20e-12, step=1e-12):
    """Trapezoidal clock whose high share at vdd/2 is exactly high_share."""
    time = np.arange(0, stop + step, step)
    phase = np.mod(time - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - high_share * period) / edge, 0, 1)
    return time, VDD * (rise - fall)


@pytest.mark.parametrize("share", [0.30, 0.475, 0.625])
def test_known_duty_and_period(share):
    time, value = clock(1 / 3e9, share, 4e-9)
    result, period, count = dutycycle.duty(time, value, VDD / 2, 0.3e-9, 4e-9, 1 / 3e9)
    assert result == pytest.approx(100 * share, abs=0.02)
    assert period == pytest.approx(1 / 3e9, rel=1e-4)
    assert count >= 10


def test_high_share_not_low_share():
    # a 30 % clock must not read 70 %, which a swapped edge would give
    time, value = clock(0.5e-9, 0.30, 5e-9)
    result, _, _ = dutycycle.duty(time, value, VDD / 2, 0.2e-9, 5e-9)
    assert result == pytest.approx(30, abs=0.05)
    inverted, _, _ = dutycycle.duty(time, VDD - value, VDD / 2, 0.2e-9, 5e-9)
    assert inverted == pytest.approx(70, abs=0.05)


def test_factor_of_two_in_frequency_is_caught():
    time, value = clock(1 / 2e9, 0.5, 6e-9)
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.duty(time, value, VDD / 2, 0.3e-9, 6e-9, 1 / 4e9)
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.duty(time, value, VDD / 2, 0.3e-9, 6e-9, 1 / 1e9)


def test_missing_pulse_is_caught():
    time, value = clock(0.5e-9, 0.5, 6e-9)
    value[(time > 2.05e-9) & (time < 2.45e-9)] = 0.0
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.duty(time, value, VDD / 2, 0.3e-9, 6e-9, 0.5e-9)


def test_runt_inside_a_period_is_caught():
    time, value = clock(0.5e-9, 0.5, 6e-9)
    value[(time > 2.45e-9) & (time < 2.5e-9)] = VDD
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.duty(time, value, VDD / 2, 0.3e-9, 6e-9)


def test_flat_or_short_input_fails():
    time = np.linspace(0, 4e-9, 4000)
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.duty(time, np.zeros_like(time), VDD / 2, 0.5e-9, 4e-9)
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.duty(time, np.zeros_like(time), VDD / 2, 0.5e-9, 6e-9)
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.duty(time, np.zeros_like(time), VDD / 2, 2e-9, 1e-9)


def test_read_wave_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.read_wave(tmp_path / "absent.txt")
    cases = {
        "letters.txt": "time v(clk_out)\n0 0\n1e-12 x\n2e-12 0.7\n",
        "short_row.txt": "time v(clk_out)\n0 0\n1e-12\n2e-12 0.7\n",
        "backwards.txt": "time v(clk_out)\n0 0\n2e-12 0.1\n1e-12 0.7\n",
        "nan.txt": "time v(clk_out)\n0 0\n1e-12 nan\n2e-12 0.7\n",
        "no_time.txt": "v(tap) v(clk_out)\n0 0\n1e-12 0.1\n2e-12 0.7\n",
        "empty.txt": "",
    }
    for name, text in cases.items():
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(dutycycle.MeasureError):
            dutycycle.read_wave(path)
    good = tmp_path / "good.txt"
    good.write_text(" time  v(CLK_OUT)\n0 0\n1e-12 0.3\n2e-12 0.7\n")
    assert list(dutycycle.read_wave(good, ["v(clk_out)"])["v(clk_out)"]) == [0, 0.3, 0.7]
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.read_wave(good, ["v(ck)"])


def test_stop_short_fails():
    wave = {"time": np.array([0, 1e-9, 2e-9])}
    dutycycle.check_stop(wave, 2e-9)
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.check_stop(wave, 3e-9)


def test_statistics():
    mean, sigma = dutycycle.statistics([49.0, 50.0, 51.0, 52.0])
    assert mean == pytest.approx(50.5)
    assert sigma == pytest.approx(np.std([49, 50, 51, 52], ddof=1))
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.statistics([50.0])
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.statistics([50.0, float("nan")])


def test_final_state_lines():
    log = "v(xdco.vreg)[k] = 2.8e-01\nv(tap)[k] = -1.0e-02\nother = 3\n"
    assert dutycycle.last_values(log, ["xdco.vreg", "tap"]) == {"xdco.vreg": 0.28, "tap": -0.01}
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.last_values(log, ["xdco.vreg", "ck"])
    with pytest.raises(dutycycle.MeasureError):
        dutycycle.last_values("v(tap)[k] = oops\n", ["tap"])


NETLIST = """.subckt inv vdd vss a y
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ pull-up
Nn y a vss vss nmos_lvt
+ l=20n nfin=1
C1 q vss 1f
R1 y q 1k
.ends inv
.subckt pair vdd vss a y
xa vdd vss a m inv
xb vdd vss m y inv
Nk m a vss vss nmos_lvt l=20n nfin=1
.ends pair
"""


def shifts(text):
    found = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            current = words[1]
        for word in words:
            if word.startswith("delvtrand="):
                found.setdefault(current, []).append(float(word.split("=")[1]))
    return found


def test_every_transistor_of_the_chosen_blocks_shifted_once():
    text, count = duty.with_mismatch(NETLIST, 3, 0.02, {"inv", "pair"})
    assert count == 3
    assert {name: len(values) for name, values in shifts(text).items()} == {"inv": 2, "pair": 1}
    assert "+ l=20n nfin=1 delvtrand=" in text
    assert "$ pull-up" not in text


def test_shifts_follow_the_seed_and_the_blocks():
    first, _ = duty.with_mismatch(NETLIST, 3, 0.02, {"inv", "pair"})
    again, _ = duty.with_mismatch(NETLIST, 3, 0.02, {"inv", "pair"})
    other, _ = duty.with_mismatch(NETLIST, 4, 0.02, {"inv", "pair"})
    alone, _ = duty.with_mismatch(NETLIST, 3, 0.02, {"inv"})
    assert first == again
    assert shifts(first) != shifts(other)
    assert shifts(alone) == {"inv": shifts(first)["inv"]}
    with pytest.raises(duty.BenchError):
        duty.with_mismatch(NETLIST, 3, 0.02, {"nokit"})


def test_shift_spread_is_vt_sigma():
    cells = "".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in duty.CELLS)
    text, count = duty.with_mismatch(cells, 1, 0.02, set(duty.CELLS))
    values = np.concatenate([values for values in shifts(text).values()])
    assert count == len(values) > 300
    assert np.std(values) == pytest.approx(0.02, rel=0.15)
    assert abs(np.mean(values)) < 0.005


def test_hierarchical_nodes():
    table = duty.parse_subckts(NETLIST)
    assert duty.internal_nodes(table, "inv", "x1.") == ["x1.q"]
    assert duty.internal_nodes(table, "pair", "x1.") == ["x1.m", "x1.xa.q", "x1.xb.q"]
    with pytest.raises(duty.BenchError):
        duty.parse_subckts(".subckt odd a b\nQ1 a b 0 npn\n.ends odd\n")


def test_deck_saves_what_it_reads():
    nodes = ["tap", "xdco.vreg", "xgate.q1"]
    text = duty.deck(12, 40, 5e-9, {"tap": 0.0}, 2e-12, nodes)
    saved = [word for line in text.splitlines() if line.startswith(".save") for word in line.split()[1:]]
    assert saved == duty.PROBES + ["v(xdco.vreg)", "v(xgate.q1)"]
    assert "print v(tap)[k] v(xdco.vreg)[k] v(xgate.q1)[k]" in text
    assert "rusage all" in text.split("tran ", 1)[1]
    seed = duty.deck(12, 40, 5e-9, {"tap": 0.0}, 3e-12)
    assert [line for line in seed.splitlines() if line.startswith(".save")] == [".save " + " ".join(duty.PROBES)]
