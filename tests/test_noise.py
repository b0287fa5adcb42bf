import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise  # noqa: E402
import zdomain  # noqa: E402

F0 = 3.0e9


def ring(density=1e-21, gamma_rms=0.5, coefficient=0.0, gamma_dc=0.0, q_max=1e-13, group="ring"):
    return {"f0": F0, "q_max": q_max, "vdd": 0.665, "temperature": 125.0,
            "terms": [{"name": "n.x", "group": group, "gamma_rms": gamma_rms, "density": density,
                       "gamma_dc": gamma_dc, "coefficient": coefficient}]}


def slow_loop():
    return noise.calibrated(1.05e6, 10.4e-12)


def white_fm_jitter(a, low, high, f0=F0):
    return math.sqrt(2 * a * (1 / low - 1 / high)) / (2 * math.pi * f0)


# integration

def test_white_frequency_oscillator_integrates_analytically():
    a = 1e3
    for points in (3, 41, 801):
        f = noise.offsets(points)
        assert noise.rms_jitter(f, a / f ** 2, F0) == pytest.approx(white_fm_jitter(a, 1e4, 1e8), rel=1e-9)


def test_integral_of_a_first_order_lowpass():
    corner, level = 7.5e6, 1e-12
    f = noise.offsets(4001)
    exact = level * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert noise.integrate(f, level / (1 + (f / corner) ** 2)) == pytest.approx(exact, rel=1e-4)


@pytest.mark.parametrize("offset, density", [
    ([1e4, 1e5], [1.0]),
    ([1e5, 1e4], [1.0, 1.0]),
    ([1e4, 1e5], [1.0, -1.0]),
    ([1e4, 1e5], [1.0, float("nan")]),
    ([0.0, 1e5], [1.0, 1.0]),
])
def test_integration_refuses_bad_input(offset, density):
    with pytest.raises(noise.NoiseError):
        noise.integrate(np.array(offset), np.array(density))


# oscillator

def test_hajimiri_thermal_gives_the_white_fm_jitter():
    record = ring()
    f = noise.offsets(11)
    a = 0.5 ** 2 * 1e-21 / (2 * 1e-26 * (2 * math.pi) ** 2)
    free = noise.dco_phase_noise(f, record)
    assert free == pytest.approx(a / f ** 2, rel=1e-12)
    assert noise.rms_jitter(f, free, F0) == pytest.approx(white_fm_jitter(a, 1e4, 1e8), rel=1e-9)


def test_a_factor_of_two_in_a_source_is_seen():
    f = noise.offsets(101)
    base = noise.rms_jitter(f, noise.dco_phase_noise(f, ring()), F0)
    doubled = noise.rms_jitter(f, noise.dco_phase_noise(f, ring(density=2e-21)), F0)
    assert doubled / base == pytest.approx(math.sqrt(2), rel=1e-9)
    charge = noise.rms_jitter(f, noise.dco_phase_noise(f, ring(q_max=2e-13)), F0)
    assert charge / base == pytest.approx(0.5, rel=1e-9)


def test_flicker_falls_as_one_over_f_cubed():
    f = np.array([1e4, 1e5])
    value = noise.dco_phase_noise(f, ring(density=0.0, coefficient=1e-16, gamma_dc=0.1))
    assert value[0] / value[1] == pytest.approx(1e3, rel=1e-9)


def test_baseband_term_converts_its_density_at_the_offset():
    record = ring()
    record["terms"] = [{"name": "n.xbias.nn1", "group": "footer and bias", "baseband_hz": [1e3, 1e9],
                        "gamma_dc": [0.2, 0.2], "density": [1e-18, 1e-18]}]
    f = np.array([1e6])
    expected = 0.2 ** 2 * 1e-18 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2)
    assert noise.dco_phase_noise(f, record)[0] == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change", [
    lambda r: r.pop("q_max"),
    lambda r: r.update(q_max=0.0),
    lambda r: r.update(f0="3e9"),
    lambda r: r.update(terms=[]),
    lambda r: r["terms"][0].update(density=float("nan")),
    lambda r: r["terms"][0].update(density=-1.0),
    lambda r: r["terms"][0].pop("gamma_dc"),
    lambda r: r["terms"][0].update(group="nokit"),
    lambda r: r["terms"][0].update(gamma_rms="0.5"),
])
def test_garbled_ring_record_fails(change):
    record = ring()
    change(record)
    with pytest.raises(noise.NoiseError):
        noise.check_ring(record)


def test_missing_and_unreadable_ring_files_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.load_ring(tmp_path / "absent.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{ not json")
    with pytest.raises(noise.NoiseError):
        noise.load_ring(bad)
    good = tmp_path / "good.json"
    good.write_text(json.dumps(ring()))
    assert noise.load_ring(good)["f0"] == F0


# loop

def test_lowpass_is_half_at_the_loops_bandwidth():
    loop = slow_loop()
    bandwidth, _ = zdomain.response(loop)
    assert noise.lowpass(loop, np.array([bandwidth]))[0] == pytest.approx(0.5, rel=1e-3)
    assert noise.lowpass(loop, np.array([1e3]))[0] == pytest.approx(1.0, abs=1e-3)


def test_a_weak_proportional_loop_is_first_order():
    # far below the reference, G kp / (z (z - 1)) is an integrator with its -3 dB point at the crossover
    weak = zdomain.Loop(0.01, 0.0, 12, 250e6, 1.05e6, 10.4e-12)
    corner = zdomain.crossover(weak)
    assert corner == pytest.approx(weak.gain * 0.01 * 250e6 / (2 * math.pi))
    assert noise.lowpass(weak, np.array([corner]))[0] == pytest.approx(0.5, rel=0.01)
    assert noise.lowpass(weak, np.array([10 * corner]))[0] == pytest.approx(1 / 101, rel=0.02)
    assert noise.highpass(weak, np.array([corner]))[0] == pytest.approx(0.5, rel=0.01)


def test_highpass_of_a_type_two_loop_rises_at_40_db_a_decade():
    loop = slow_loop()
    low = noise.highpass(loop, np.array([1e4, 1e5]))
    assert 10 * math.log10(low[1] / low[0]) == pytest.approx(40, abs=0.5)
    assert noise.highpass(loop, np.array([1e8]))[0] == pytest.approx(1, abs=0.5)


def test_calibration_brings_the_slow_corner_to_the_typical_loop_gain():
    loop = slow_loop()
    typical = zdomain.Loop(0.3831, 0.008194, 12, 250e6, zdomain.K_FINE_TYPICAL, zdomain.T_LSB_TYPICAL)
    assert loop.kp * loop.gain == pytest.approx(typical.kp * typical.gain, rel=1e-12)
    assert loop.kp / typical.kp == pytest.approx(2.49, abs=0.02)
    assert zdomain.response(loop)[0] == pytest.approx(7.5e6, rel=0.01)


def test_hold_of_one_cycle_each_side():
    assert noise.hold(np.array([125e6]), 250e6)[0] == pytest.approx((2 / math.pi) ** 4)
    # a white sample sequence through the ramp keeps two thirds of its variance
    f = np.linspace(1, 250e6 * 400, 2_000_001)
    total = np.trapezoid(noise.sampled_time_noise(f, 1.0, 250e6) * noise.hold(f, 250e6), f)
    assert total == pytest.approx(2 / 3, rel=1e-3)


# quantisers

def test_tdc_quantiser_rms_is_lsb_over_root_twelve():
    t_lsb, f_ref = 10.4e-12, 250e6
    f = np.linspace(1.0, f_ref / 2, 1001)
    phase = noise.phase_from_time(noise.sampled_time_noise(f, t_lsb ** 2 / 12, f_ref), F0)
    assert noise.rms_jitter(f, phase, F0) == pytest.approx(t_lsb / math.sqrt(12), rel=1e-3)


def test_tdc_quantisation_scales_with_the_lsb():
    loop = slow_loop()
    f = noise.offsets(401)
    one = noise.rms_jitter(f, noise.tdc_quantisation(f, loop), loop.n * loop.f_ref)
    # twice the fine step keeps the loop gain, so only the quantiser changes
    wider = zdomain.Loop(loop.kp, loop.ki, loop.n, loop.f_ref, 2 * loop.k_fine, 2 * loop.t_lsb)
    two = noise.rms_jitter(f, noise.tdc_quantisation(f, wider), loop.n * loop.f_ref)
    assert two / one == pytest.approx(2, rel=1e-9)
    assert 0.7e-12 < one < 1.3e-12


def test_modulator_residue_is_one_code_over_root_twelve():
    loop = slow_loop()
    f_out = loop.n * loop.f_ref
    per_code = loop.k_fine / (loop.f_ref * f_out)
    f = np.linspace(1.0, loop.f_ref / 2, 1001)
    open_loop = noise.phase_from_time(noise.sampled_time_noise(f, per_code ** 2 / 12, loop.f_ref), f_out)
    assert noise.rms_jitter(f, open_loop, f_out) == pytest.approx(per_code / math.sqrt(12), rel=1e-3)
    assert per_code == pytest.approx(1.4e-12, rel=0.01)


def test_reference_floor_at_the_output():
    loop = slow_loop()
    f = np.array([1e4])
    assert 10 * math.log10(noise.reference_noise(f, loop)[0]) == pytest.approx(-150 + 20 * math.log10(12), abs=0.01)


def test_gate_jitter_grows_with_delay_and_shrinks_with_load():
    one = noise.gate_jitter(10e-12, 0.5e-15, 0.665, 125)
    assert noise.gate_jitter(20e-12, 0.5e-15, 0.665, 125) == pytest.approx(2 * one)
    assert noise.gate_jitter(10e-12, 2e-15, 0.665, 125) == pytest.approx(one / 2)
    assert 0.1e-12 < one < 0.5e-12


# tones

def test_line_spectrum_of_a_known_tone():
    f_ref, cycles = 250e6, 4096
    frequency = f_ref * 164 / cycles
    errors = 1e-12 * np.sin(2 * np.pi * frequency * np.arange(cycles) / f_ref)
    freq, amplitude = noise.line_spectrum(errors, f_ref)
    peak = int(np.argmax(amplitude))
    assert freq[peak] == pytest.approx(frequency)
    assert amplitude[peak] == pytest.approx(1e-12 * np.sinc(frequency / f_ref) ** 2, rel=1e-6)
    level = noise.tone_dbc(amplitude[peak], 3e9)
    assert level == pytest.approx(20 * math.log10(math.pi * 3e9 * 1e-12 * np.sinc(frequency / f_ref) ** 2), abs=1e-6)


def test_budget_and_tones_of_the_slow_corner():
    loop = slow_loop()
    record = ring(density=1e-21)
    record["f0"] = loop.n * loop.f_ref
    result = noise.budget(record, loop)
    assert result["random_ps"] ** 2 == pytest.approx(sum(v ** 2 for v in result["sources"].values()), rel=0.02)
    assert 0 < result["tones"]["deterministic_s"] < 20e-12
    assert 1e4 <= result["tones"]["tone_hz"] <= 1e8
    record["f0"] = 2.0e9
    with pytest.raises(noise.NoiseError):
        noise.budget(record, loop)
    record["f0"] = loop.n * loop.f_ref
    record.pop("temperature")
    with pytest.raises(noise.NoiseError):
        noise.budget(record, loop)
