import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

import zdomain  # noqa: E402


def second_order_bandwidth(f_c, zero_ratio):
    # type-II loop K (1 + wz/s) / s: wn^2 = K wz, 2 zeta wn = K
    omega_n = 2 * math.pi * f_c / math.sqrt(zero_ratio)
    zeta = math.sqrt(zero_ratio) / 2
    a = 1 + 2 * zeta ** 2
    return omega_n * math.sqrt(a + math.sqrt(a ** 2 + 1)) / (2 * math.pi)


def linear_errors(loop, cycles, step):
    """Time error of the unquantised loop, written out step by step."""
    theta = step / loop.t_lsb
    integral = code = 0.0
    errors = []
    for _ in range(cycles):
        error = theta
        errors.append(error)
        theta -= loop.gain * code
        code = integral + loop.kp * error
        integral += loop.ki * error
    return np.array(errors) * loop.t_lsb


@pytest.mark.parametrize("zero_ratio", [4.0, 6.0, 10.0])
def test_slow_loop_matches_second_order(zero_ratio):
    # at 100 kHz the one and a half cycles of latency are negligible
    loop = zdomain.design(100e3, zero_ratio)
    bandwidth, _ = zdomain.response(loop)
    assert bandwidth == pytest.approx(second_order_bandwidth(100e3, zero_ratio), rel=5e-3)


def test_proportional_loop_bandwidth_is_the_crossover():
    loop = zdomain.design(100e3, 6.0)
    proportional = zdomain.Loop(loop.kp, 0.0)
    bandwidth, peaking = zdomain.response(proportional)
    assert bandwidth == pytest.approx(100e3, rel=5e-3)
    assert peaking < 0.01


def test_latency_lowers_the_phase_margin():
    # the same shape at 5 MHz peaks more than the continuous loop
    slow = zdomain.response(zdomain.design(100e3, 6.0))
    fast = zdomain.response(zdomain.design(5e6, 6.0))
    assert fast[1] > slow[1] + 0.05
    assert fast[0] / 5e6 > slow[0] / 100e3


def test_transfer_matches_the_recursion():
    loop = zdomain.choose()
    errors = linear_errors(loop, 3000, 80e-12)
    for freq in (0.3e6, 3e6, 30e6):
        z = np.exp(2j * np.pi * freq / loop.f_ref)
        measured = np.sum(errors * z ** -np.arange(errors.size))
        expected = 80e-12 * z / ((z - 1) * (1 + zdomain.loop_gain(loop, freq)))
        assert abs(measured - expected) < 1e-6 * abs(expected)


def test_registered_integral_is_the_bilinear_form_with_half_ki_less():
    # Ki/(z-1) is Ki/2 (z+1)/(z-1) - Ki/2 at every z
    loop = zdomain.choose()
    for freq in (0.3e6, 5e6, 60e6):
        z = np.exp(2j * np.pi * freq / loop.f_ref)
        bilinear = (loop.kp - loop.ki / 2) + loop.ki / 2 * (z + 1) / (z - 1)
        assert zdomain.loop_gain(loop, freq) == pytest.approx(loop.gain * bilinear / (z * (z - 1)), rel=1e-12)
    assert zdomain.crossover(loop) == pytest.approx(zdomain.proportional(loop) * loop.gain * loop.f_ref / (2 * math.pi))


def test_logic_integral_reaches_the_word_one_edge_later():
    first, second = [], []
    for ki_code in (537, 5000):
        logic = zdomain.Logic(1586, ki_code, 512)
        first.append(logic.step(4, True)[0])
        assert logic.integral == (512 << 14) + (ki_code * 9 << 1)
        second.append(logic.step(0, True)[0])
    assert first[0] == first[1] == 512 + (1586 * 9 << 5 >> 14)
    assert second[1] > second[0] + 3


def test_quantised_run_follows_the_linear_loop():
    loop = zdomain.choose()
    linear = linear_errors(loop, 60, 100e-12)
    quantised = zdomain.simulate(loop, 60, 100e-12, dither=False)
    assert np.max(np.abs(quantised[:20] - linear[:20])) < 0.5 * loop.t_lsb


@pytest.mark.parametrize("field", ["kp", "k_fine", "t_lsb"])
def test_factor_of_two_moves_the_bandwidth(field):
    loop = zdomain.choose()
    nominal, _ = zdomain.response(loop)
    values = {name: getattr(loop, name) for name in ("kp", "ki", "n", "f_ref", "k_fine", "t_lsb")}
    values[field] *= 0.5
    changed, _ = zdomain.response(zdomain.Loop(**values))
    if field == "t_lsb":
        assert changed > 1.4 * nominal
    else:
        assert changed < 0.7 * nominal


def test_division_ratio_scales_the_gain():
    at_12 = zdomain.choose(n=12)
    at_8 = zdomain.Loop(at_12.kp, at_12.ki, n=8)
    assert at_8.gain == pytest.approx(1.5 * at_12.gain)
    assert zdomain.response(at_8)[0] > 1.3 * zdomain.response(at_12)[0]


@pytest.mark.parametrize("flip", ["k_fine", "kp"])
def test_wrong_sign_is_unstable(flip):
    loop = zdomain.choose()
    values = {name: getattr(loop, name) for name in ("kp", "ki", "n", "f_ref", "k_fine", "t_lsb")}
    values[flip] = -values[flip]
    if flip == "kp":
        values["ki"] = -values["ki"]
    wrong = zdomain.Loop(**values)
    assert not zdomain.stable(wrong)
    with pytest.raises(ValueError):
        zdomain.response(wrong)


def test_wrong_sign_runs_away_in_time():
    loop = zdomain.choose()
    wrong = zdomain.Loop(loop.kp, loop.ki, loop.n, loop.f_ref, -loop.k_fine, loop.t_lsb)
    errors = zdomain.simulate(wrong, 40, 20e-12)
    assert abs(errors[-1]) > 200e-12
    right = zdomain.simulate(loop, 40, 20e-12)
    assert np.max(np.abs(right[-10:])) < 30e-12


def test_chosen_gains():
    loop = zdomain.choose()
    bandwidth, peaking = zdomain.response(loop)
    assert bandwidth == pytest.approx(7.5e6, rel=1e-3)
    assert 0.5 < peaking < 1.5
    assert zdomain.crossover(loop) == pytest.approx(5.1e6, rel=0.05)
    kp, ki = zdomain.from_fixed(*zdomain.to_fixed(loop.kp, loop.ki))
    assert kp == pytest.approx(loop.kp, rel=0.01)
    assert ki == pytest.approx(loop.ki, rel=0.01)


def test_fixed_point_holds_a_quarter_to_four_times():
    loop = zdomain.choose()
    for scale in (0.25, 4.0):
        kp, ki = zdomain.from_fixed(*zdomain.to_fixed(scale * loop.kp, scale * loop.ki))
        assert kp == pytest.approx(scale * loop.kp, rel=0.01)
        assert ki == pytest.approx(scale * loop.ki, rel=0.01)
    with pytest.raises(ValueError):
        zdomain.to_fixed(16 * loop.kp, loop.ki)


def test_step_response_settles():
    loop = zdomain.choose()
    for dither in (True, False):
        errors = zdomain.simulate(loop, 200, 110e-12, dither=dither)
        assert errors[1] == pytest.approx(110e-12, abs=1e-12)
        assert errors[2] < errors[1]
        settled = zdomain.settling(errors)
        assert settled is not None and 5 < settled < 20


def test_settling_needs_the_tail():
    errors = np.array([100, 50, 20, 10, 40, 10, 5]) * 1e-12
    assert zdomain.settling(errors) == 5
    assert zdomain.settling(np.array([100, 50, 40]) * 1e-12) is None
    assert zdomain.settling(np.zeros(4)) == 0


def test_tdc_quantiser():
    assert zdomain.tdc(0.0, 8e-12) == (0, True)
    assert zdomain.tdc(-1e-15, 8e-12) == (0, False)
    assert zdomain.tdc(17e-12, 8e-12) == (2, True)
    assert zdomain.tdc(-17e-12, 8e-12) == (2, False)
    assert zdomain.tdc(1e-9, 8e-12) == (16, True)


def test_logic_signs_and_rails():
    logic = zdomain.Logic(1434, 491, 512)
    assert logic.step(4, True)[0] > 512
    logic = zdomain.Logic(1434, 491, 512)
    assert logic.step(4, False)[0] < 512
    for _ in range(600):
        word, fine = logic.step(16, False)
    assert (word, fine, logic.integral) == (0, 0, 0)
    for _ in range(600):
        word, fine = logic.step(16, True)
    assert (word, fine, logic.integral) == (1023, 63, zdomain.ACC_MAX)


@pytest.mark.parametrize("n", [0, -12, 12.5, float("nan"), True])
def test_garbled_division_ratio_raises(n):
    with pytest.raises(ValueError):
        zdomain.Loop(0.35, 0.0075, n=n)


@pytest.mark.parametrize("field,value", [("kp", float("nan")), ("kp", True), ("ki", float("inf")), ("f_ref", 0.0),
                                         ("f_ref", float("nan")), ("k_fine", 0.0), ("k_fine", float("nan")),
                                         ("t_lsb", -8e-12), ("t_lsb", float("nan")), ("t_lsb", "8e-12")])
def test_garbled_loop_raises(field, value):
    with pytest.raises(ValueError):
        zdomain.Loop(**{"kp": 0.35, "ki": 0.0075, field: value})


def test_garbled_run_raises():
    loop = zdomain.choose()
    with pytest.raises(ValueError):
        zdomain.simulate(loop, 0, 110e-12)
    with pytest.raises(ValueError):
        zdomain.simulate(loop, 40, float("nan"))
    with pytest.raises(ValueError):
        zdomain.simulate(loop, 40, 110e-12, preset=70.0)
    with pytest.raises(ValueError):
        zdomain.simulate(loop, 40, 110e-12, lock_code=float("nan"))
    with pytest.raises(ValueError):
        zdomain.choose(target=100e6)
    with pytest.raises(ValueError):
        zdomain.design(-5e6)
    with pytest.raises(ValueError):
        zdomain.design(5e6, float("nan"))


def test_quantiser_reads_measured_positions():
    quantiser = zdomain.Quantiser.uniform(9e-12, 7.5e-12, flip=1e-12)
    assert quantiser(8.9e-12) == (0, True)
    assert quantiser(9.1e-12) == (1, True)
    assert quantiser(9e-12 + 14.9 * 7.5e-12) == (15, True)
    assert quantiser(1e-9) == (16, True)
    assert quantiser(0.5e-12) == (0, False)
    assert quantiser(-17e-12) == (2, False)
    assert quantiser.lsb == pytest.approx(7.5e-12)


def test_quantiser_keeps_the_signs_apart():
    late = tuple(6e-12 + 7e-12 * k for k in range(16))
    early = tuple(9e-12 + 8e-12 * k for k in range(16))
    quantiser = zdomain.Quantiser(late, early)
    assert quantiser(8e-12) == (1, True)
    assert quantiser(-8e-12) == (0, False)
    assert zdomain.Quantiser(early, late)(-8e-12) == (1, False)


def test_quantiser_takes_a_flip_beyond_one_first_step():
    # a detector skew of 3 ps moves the flip and both first steps by the same amount
    late = tuple(9e-12 + 7.5e-12 * k for k in range(16))
    early = tuple(2e-12 + 7.5e-12 * k for k in range(16))
    quantiser = zdomain.Quantiser(late, early, 3e-12)
    assert quantiser(2.5e-12) == (0, False)
    assert quantiser(-1.9e-12) == (0, False)
    assert quantiser(-2.1e-12) == (1, False)
    assert quantiser(3.1e-12) == (0, True)
    assert quantiser(9.1e-12) == (1, True)
    # past the other side's first step the code comes with the lead of the other side
    assert zdomain.Quantiser(early, late, 3e-12)(2.5e-12) == (1, False)
    assert zdomain.Quantiser(late, early, -2.5e-12)(-2.2e-12) == (1, True)


@pytest.mark.parametrize("late,flip", [((1e-12,) * 16, 0.0), (tuple(range(16, 0, -1)), 0.0),
                                       (tuple(8e-12 * (k + 1) for k in range(15)), 0.0),
                                       (tuple(8e-12 * (k + 1) for k in range(16)), 9e-12),
                                       (tuple(8e-12 * (k + 1) for k in range(16)), float("nan"))])
def test_garbled_quantiser_raises(late, flip):
    with pytest.raises(ValueError):
        zdomain.Quantiser(late, tuple(8e-12 * (k + 1) for k in range(16)), flip)


def test_tone_response_follows_the_transfer_for_a_large_tone():
    loop = zdomain.choose()
    for freq in (2e6, 7.5e6, 20e6):
        measured = zdomain.tone_response(loop, freq, 8 * loop.t_lsb, 4096)
        assert measured == pytest.approx(abs(zdomain.transfer(loop, freq)), rel=0.1)


def test_tone_response_catches_twice_the_gain():
    loop = zdomain.choose()
    twice = zdomain.Loop(2 * loop.kp, 2 * loop.ki, loop.n, loop.f_ref, loop.k_fine, loop.t_lsb)
    assert zdomain.tone_response(twice, 15e6, 8 * loop.t_lsb, 4096) > 1.3 * zdomain.tone_response(
        loop, 15e6, 8 * loop.t_lsb, 4096)


def test_hold_figure_is_printed(capsys):
    zdomain.main(["--hold"])
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["hold_ps"]) < -5
    assert float(lines["hold_spread_ps"]) >= 0
