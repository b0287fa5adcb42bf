import json
import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import noise  # noqa: E402
import zdomain  # noqa: E402

F0 = 3.0e9


def relative(expected, rel=1e-6):
    # pytest.approx would also pass anything within 1e-12, which is most of a time error in seconds
    return pytest.approx(expected, rel=rel, abs=0)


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
        assert noise.rms_jitter(f, a / f ** 2, F0) == relative(white_fm_jitter(a, 1e4, 1e8), rel=1e-9)


def test_integral_of_a_first_order_lowpass():
    corner, level = 7.5e6, 1e-12
    f = noise.offsets(4001)
    exact = level * corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner))
    assert noise.integrate(f, level / (1 + (f / corner) ** 2)) == relative(exact, rel=1e-4)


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
    assert free == relative(a / f ** 2, rel=1e-12)
    assert noise.rms_jitter(f, free, F0) == relative(white_fm_jitter(a, 1e4, 1e8), rel=1e-9)


def test_a_factor_of_two_in_a_source_is_seen():
    f = noise.offsets(101)
    base = noise.rms_jitter(f, noise.dco_phase_noise(f, ring()), F0)
    doubled = noise.rms_jitter(f, noise.dco_phase_noise(f, ring(density=2e-21)), F0)
    assert doubled / base == relative(math.sqrt(2), rel=1e-9)
    charge = noise.rms_jitter(f, noise.dco_phase_noise(f, ring(q_max=2e-13)), F0)
    assert charge / base == relative(0.5, rel=1e-9)


def test_flicker_falls_as_one_over_f_cubed():
    f = np.array([1e4, 1e5])
    value = noise.dco_phase_noise(f, ring(density=0.0, coefficient=1e-16, gamma_dc=0.1))
    assert value[0] / value[1] == relative(1e3, rel=1e-9)


def test_baseband_term_converts_its_density_at_the_offset():
    record = ring()
    record["terms"] = [{"name": "n.xbias.nn1", "group": "footer and bias", "baseband_hz": [1e3, 1e9],
                        "gamma_dc": [0.2, 0.2], "density": [1e-18, 1e-18]}]
    f = np.array([1e6])
    expected = 0.2 ** 2 * 1e-18 / (2 * 1e-26 * (2 * math.pi * 1e6) ** 2)
    assert noise.dco_phase_noise(f, record)[0] == relative(expected, rel=1e-9)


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
    assert noise.lowpass(loop, np.array([bandwidth]))[0] == relative(0.5, rel=1e-3)
    assert noise.lowpass(loop, np.array([1e3]))[0] == pytest.approx(1.0, abs=1e-3)


def test_a_weak_proportional_loop_is_first_order():
    # far below the reference, G kp / (z (z - 1)) is an integrator with its -3 dB point at the crossover
    weak = zdomain.Loop(0.01, 0.0, 12, 250e6, 1.05e6, 10.4e-12)
    corner = zdomain.crossover(weak)
    assert corner == relative(weak.gain * 0.01 * 250e6 / (2 * math.pi))
    assert noise.lowpass(weak, np.array([corner]))[0] == relative(0.5, rel=0.01)
    assert noise.lowpass(weak, np.array([10 * corner]))[0] == relative(1 / 101, rel=0.02)
    assert noise.highpass(weak, np.array([corner]))[0] == relative(0.5, rel=0.01)


def test_highpass_of_a_type_two_loop_rises_at_40_db_a_decade():
    loop = slow_loop()
    low = noise.highpass(loop, np.array([1e4, 1e5]))
    assert 10 * math.log10(low[1] / low[0]) == pytest.approx(40, abs=0.5)
    assert noise.highpass(loop, np.array([1e8]))[0] == pytest.approx(1, abs=0.5)


def test_calibration_brings_the_slow_corner_to_the_typical_loop_gain():
    loop = slow_loop()
    kp, ki = zdomain.from_fixed(zdomain.KP_NOMINAL, zdomain.KI_NOMINAL)
    typical = zdomain.Loop(kp, ki, 12, 250e6, zdomain.K_FINE_TYPICAL, zdomain.T_LSB_TYPICAL)
    assert loop.kp * loop.gain == relative(typical.kp * typical.gain, rel=1e-12)
    assert loop.kp / typical.kp == pytest.approx(2.49, abs=0.02)
    assert zdomain.response(loop)[0] == relative(7.5e6, rel=0.01)


def test_hold_of_one_cycle_each_side():
    assert noise.hold(np.array([125e6]), 250e6)[0] == relative((2 / math.pi) ** 4)
    # a white sample sequence through the ramp keeps two thirds of its variance
    f = np.linspace(1, 250e6 * 400, 2_000_001)
    total = np.trapezoid(noise.sampled_time_noise(f, 1.0, 250e6) * noise.hold(f, 250e6), f)
    assert total == relative(2 / 3, rel=1e-3)


# quantisers

def test_tdc_quantiser_rms_is_lsb_over_root_twelve():
    t_lsb, f_ref = 10.4e-12, 250e6
    f = np.linspace(1.0, f_ref / 2, 1001)
    phase = noise.phase_from_time(noise.sampled_time_noise(f, t_lsb ** 2 / 12, f_ref), F0)
    assert noise.rms_jitter(f, phase, F0) == relative(t_lsb / math.sqrt(12), rel=1e-3)


def test_tdc_quantisation_scales_with_the_lsb():
    loop = slow_loop()
    f = noise.offsets(401)
    one = noise.rms_jitter(f, noise.tdc_quantisation(f, loop), loop.n * loop.f_ref)
    # twice the fine step keeps the loop gain, so only the quantiser changes
    wider = zdomain.Loop(loop.kp, loop.ki, loop.n, loop.f_ref, 2 * loop.k_fine, 2 * loop.t_lsb)
    two = noise.rms_jitter(f, noise.tdc_quantisation(f, wider), loop.n * loop.f_ref)
    assert two / one == relative(2, rel=1e-9)
    assert 0.7e-12 < one < 1.3e-12


def test_modulator_residue_is_one_code_over_root_twelve():
    loop = slow_loop()
    f_out = loop.n * loop.f_ref
    per_code = loop.k_fine / (loop.f_ref * f_out)
    f = np.linspace(1.0, loop.f_ref / 2, 1001)
    open_loop = noise.phase_from_time(noise.sampled_time_noise(f, per_code ** 2 / 12, loop.f_ref), f_out)
    assert noise.rms_jitter(f, open_loop, f_out) == relative(per_code / math.sqrt(12), rel=1e-3)
    assert per_code == relative(1.4e-12, rel=0.01)


def test_reference_floor_at_the_output():
    loop = slow_loop()
    f = np.array([1e4])
    assert 10 * math.log10(noise.reference_noise(f, loop)[0]) == pytest.approx(-150 + 20 * math.log10(12), abs=0.01)


def test_gate_jitter_grows_with_delay_and_shrinks_with_load():
    one = noise.gate_jitter(10e-12, 0.5e-15, 0.665, 125)
    assert noise.gate_jitter(20e-12, 0.5e-15, 0.665, 125) == relative(2 * one)
    assert noise.gate_jitter(10e-12, 2e-15, 0.665, 125) == relative(one / 2)
    assert 0.1e-12 < one < 0.5e-12


# tones

def test_line_spectrum_of_a_known_tone():
    f_ref, cycles = 250e6, 4096
    frequency = f_ref * 164 / cycles
    errors = 1e-12 * np.sin(2 * np.pi * frequency * np.arange(cycles) / f_ref)
    freq, amplitude = noise.line_spectrum(errors, f_ref)
    peak = int(np.argmax(amplitude))
    assert freq[peak] == relative(frequency)
    assert amplitude[peak] == relative(1e-12 * np.sinc(frequency / f_ref) ** 2, rel=1e-6)
    level = noise.tone_dbc(amplitude[peak], 3e9)
    assert level == pytest.approx(20 * math.log10(math.pi * 3e9 * 1e-12 * np.sinc(frequency / f_ref) ** 2), abs=1e-6)


def test_budget_and_tones_of_the_slow_corner():
    loop = slow_loop()
    record = ring(density=1e-21)
    record["f0"] = loop.n * loop.f_ref
    result = noise.budget(record, loop)
    assert result["random_ps"] ** 2 == relative(sum(v ** 2 for v in result["sources"].values()), rel=0.02)
    assert 0 < result["tones"]["deterministic_s"] < 20e-12
    assert 1e4 <= result["tones"]["tone_hz"] <= 1e8
    record["f0"] = 2.0e9
    with pytest.raises(noise.NoiseError):
        noise.budget(record, loop)
    record["f0"] = loop.n * loop.f_ref
    record.pop("temperature")
    with pytest.raises(noise.NoiseError):
        noise.budget(record, loop)


# known answers of the assembled budget

K_FINE, T_LSB = 1.05e6, 10.4e-12


def first_order(corner, n=1, f_ref=3e9):
    """A proportional loop far below its reference, whose transfers are corner^2 / (f^2 + corner^2) and
    f^2 / (f^2 + corner^2). With f_ref at the output frequency the hold is flat to 100 MHz."""
    probe = zdomain.Loop(1.0, 0.0, n, f_ref, K_FINE, T_LSB)
    return zdomain.Loop(2 * math.pi * corner / (probe.gain * f_ref), 0.0, n, f_ref, K_FINE, T_LSB)


def lowpass_integral(corner, low=1e4, high=1e8):
    return corner * (math.atan(high / corner) - math.atan(low / corner))


def highpass_integral(corner, low=1e4, high=1e8):
    return high - low - lowpass_integral(corner, low, high)


def walk_integral(corner, low=1e4, high=1e8):
    return (math.atan(high / corner) - math.atan(low / corner)) / corner


def flicker_integral(corner, low=1e4, high=1e8):
    def primitive(f):
        return math.log(f * f / (f * f + corner * corner)) / (2 * corner * corner)
    return primitive(high) - primitive(low)


def rising_flicker_integral(corner, low=1e4, high=1e8):
    return math.log((high ** 2 + corner ** 2) / (low ** 2 + corner ** 2)) / 2


def from_phase(integral, f_out=F0):
    return math.sqrt(2 * integral) / (2 * math.pi * f_out)


@pytest.fixture(scope="module")
def first_order_budget():
    loop = first_order(1e6)
    record = ring(density=1e-21, gamma_rms=0.5, coefficient=1e-16, gamma_dc=0.1)
    return loop, record, noise.budget(record, loop)


@pytest.fixture(scope="module")
def divided_budget():
    loop = first_order(1e5, n=12, f_ref=250e6)
    buffer = {"f0": F0, "autocovariance": [1e-25, 2e-26], "flicker": 1e-31}
    return loop, buffer, noise.budget(ring(), loop, buffer)


def seconds(result, name):
    return result["sources"][name] * 1e-12


def test_ring_thermal_is_shaped_by_the_highpass(first_order_budget):
    _, record, result = first_order_budget
    a = 0.5 ** 2 * 1e-21 / (2 * record["q_max"] ** 2 * (2 * math.pi) ** 2)
    assert seconds(result, "ring thermal") == relative(from_phase(a * walk_integral(1e6)), rel=0.1)
    assert result["kinds"]["ring thermal"] == "simulated"


def test_ring_flicker_is_shaped_by_the_highpass(first_order_budget):
    _, record, result = first_order_budget
    b = 0.1 ** 2 * 1e-16 / (2 * record["q_max"] ** 2 * (2 * math.pi) ** 2)
    assert seconds(result, "ring flicker") == relative(from_phase(b * flicker_integral(1e6)), rel=0.1)


def test_tdc_quantisation_is_shaped_by_the_lowpass(first_order_budget):
    loop, _, result = first_order_budget
    expected = math.sqrt(2 * T_LSB ** 2 / 12 / loop.f_ref * lowpass_integral(1e6))
    assert seconds(result, "tdc quantisation") == relative(expected, rel=0.1)
    assert result["kinds"]["tdc quantisation"] == "computed"


def test_modulator_is_shaped_by_the_highpass(first_order_budget):
    loop, _, result = first_order_budget
    per_code = K_FINE / (loop.f_ref * F0)
    shaped = 2 * per_code ** 2 / 12 / loop.f_ref * highpass_integral(1e6)
    # the truncated word's walk: 1 / |1 - z|^2 is (f_ref / 2 pi f)^2 far below the reference
    walk = 2 * per_code ** 2 * 4.0 ** -noise.FRACTION_BITS / 12 / loop.f_ref * (loop.f_ref / (2 * math.pi)) ** 2 \
        * walk_integral(1e6)
    assert seconds(result, "modulator quantisation") == relative(math.sqrt(shaped + walk), rel=0.1)


def test_detector_devices_take_nine_gate_transitions(first_order_budget):
    loop, record, result = first_order_budget
    gate = noise.gate_jitter(T_LSB, 0.5e-15, record["vdd"], record["temperature"])
    assert result["detector_sigma_ps"] * 1e-12 == relative(3 * gate, rel=1e-9)
    expected = math.sqrt(2 * 9 * gate ** 2 / loop.f_ref * lowpass_integral(1e6))
    assert seconds(result, "divider, pfd and tdc devices") == relative(expected, rel=0.1)
    assert result["kinds"]["divider, pfd and tdc devices"] == "assumed"


def test_output_gates_are_white_and_unshaped(first_order_budget):
    _, record, result = first_order_budget
    gate = noise.gate_jitter(T_LSB, 0.5e-15, record["vdd"], record["temperature"])
    for name in ("clkgate", "clkbuf"):
        expected = math.sqrt(2 * 2 * gate ** 2 / F0 * (1e8 - 1e4))
        assert seconds(result, name) == relative(expected, rel=0.1)
        assert result["kinds"][name] == "assumed"


def test_reference_floor_is_shaped_by_the_lowpass(divided_budget):
    loop, _, result = divided_budget
    expected = from_phase(12 ** 2 * 1e-15 * lowpass_integral(1e5))
    assert seconds(result, "reference") == relative(expected, rel=0.1)
    assert result["kinds"]["reference"] == "assumed"


def test_simulated_clkbuf_is_cancelled_in_band_and_aliased_by_the_divider(divided_budget):
    loop, buffer, result = divided_budget
    r0, r1 = buffer["autocovariance"]
    # far below f_out the edge spectrum is r0 + 2 r1, and at k f_out / 12 it is r0 + 2 r1 cos(2 pi k / 12)
    direct = 2 * (r0 + 2 * r1) / F0 * highpass_integral(1e5) + buffer["flicker"] * rising_flicker_integral(1e5)
    aliases = 2 * (11 * r0 - 2 * r1) / F0 * lowpass_integral(1e5)
    assert seconds(result, "clkbuf") == relative(math.sqrt(direct + aliases), rel=0.1)
    assert result["kinds"]["clkbuf"] == "simulated"


def test_divider_aliases_clkbuf_noise_into_the_band():
    # an edge error that alternates from edge to edge (r1 = -r0 / 2) has no white part near the carrier,
    # so the eleven aliases that the divider folds down set most of the term
    corner, r0 = 1e6, 1e-25
    loop = first_order(corner, n=12, f_ref=250e6)
    buffer = {"f0": F0, "autocovariance": [r0, -r0 / 2], "flicker": 0.0}
    result = noise.budget(ring(), loop, buffer)

    def rising(f):
        return f ** 3 / 3 - corner ** 2 * f + corner ** 3 * math.atan(f / corner)

    # 1 - cos x is x^2 / 2 to 0.4 % up to 100 MHz
    direct = r0 * (2 * math.pi / F0) ** 2 / F0 * (rising(1e8) - rising(1e4))
    aliases = 2 * 12 * r0 / F0 * lowpass_integral(corner)
    assert aliases > 5 * direct
    assert seconds(result, "clkbuf") == relative(math.sqrt(direct + aliases), rel=0.1)


def test_budget_of_one_white_term_against_its_closed_form():
    loop = first_order(1e6)
    record = ring(density=4e-21)
    result = noise.budget(record, loop)
    gate = noise.gate_jitter(T_LSB, 0.5e-15, record["vdd"], record["temperature"])
    per_code = K_FINE / (loop.f_ref * F0)
    a = 0.5 ** 2 * 4e-21 / (2 * record["q_max"] ** 2 * (2 * math.pi) ** 2)
    parts = [from_phase(a * walk_integral(1e6)) ** 2,
             2 * T_LSB ** 2 / 12 / loop.f_ref * lowpass_integral(1e6),
             2 * per_code ** 2 / 12 / loop.f_ref * highpass_integral(1e6)
             + 2 * per_code ** 2 * 4.0 ** -4 / 12 / loop.f_ref * (loop.f_ref / (2 * math.pi)) ** 2 * walk_integral(1e6),
             2 * 9 * gate ** 2 / loop.f_ref * lowpass_integral(1e6),
             2 * 4 * gate ** 2 / F0 * (1e8 - 1e4),
             from_phase(1e-15 * lowpass_integral(1e6)) ** 2]
    assert result["random_ps"] * 1e-12 == relative(math.sqrt(sum(parts)), rel=0.1)
    assert result["dco_ps"] * 1e-12 == relative(math.sqrt(parts[0]), rel=0.1)
    assert result["assumed_ps"] ** 2 == relative(sum(result["sources"][name] ** 2 for name in
                                                          ("divider, pfd and tdc devices", "clkbuf", "clkgate",
                                                           "reference")), rel=1e-9)


def test_tones_and_total(first_order_budget):
    _, _, result = first_order_budget
    f_out = F0
    tones = result["tones"]
    assert result["limit_cycle_ps"] * 1e-12 == relative(
        10 ** (tones["limit_cycle_dbc"] / 20) / (math.pi * f_out * math.sqrt(2)), rel=1e-9)
    assert result["tone_ps"] * 1e-12 == relative(10 ** (tones["idle_dbc"] / 20) / (math.pi * f_out * math.sqrt(2)),
                                                      rel=1e-9)
    deterministic = max(tones["deterministic_s"] * 1e12, math.hypot(result["limit_cycle_ps"], result["tone_ps"]))
    assert result["deterministic_ps"] == relative(deterministic, rel=1e-9)
    assert result["total_ps"] == relative(math.hypot(result["random_ps"], deterministic), rel=1e-9)


def test_tone_rms_of_a_known_level():
    # -40 dBc at 3 GHz is a peak deviation of 0.01 / (pi f_out)
    assert noise.tone_rms(-40.0, 3e9) == relative(0.01 / (math.pi * 3e9) / math.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("change", [
    lambda b: b.pop("flicker"),
    lambda b: b.update(autocovariance=[]),
    lambda b: b.update(autocovariance=[-1e-25]),
    lambda b: b.update(autocovariance=[1e-25, 2e-25]),
    lambda b: b.update(autocovariance=[1e-25, float("nan")]),
    lambda b: b.update(flicker=-1.0),
    lambda b: b.update(f0="3e9"),
    lambda b: b.update(f0=2.0e9),
])
def test_garbled_clkbuf_record_fails(change):
    loop = first_order(1e6)
    buffer = {"f0": F0, "autocovariance": [1e-25, 2e-26], "flicker": 0.0}
    change(buffer)
    with pytest.raises(noise.NoiseError):
        noise.buffer_noise(noise.offsets(11), loop, buffer)


def test_missing_and_unreadable_clkbuf_files_fail(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.load_buffer(tmp_path / "absent.json")
    bad = tmp_path / "bad.json"
    bad.write_text("[1, 2")
    with pytest.raises(noise.NoiseError):
        noise.load_buffer(bad)


# the model bench's jitter figures

def model_bench():
    root = Path(__file__).resolve().parents[1]
    for path in (root, root / "bench" / "loop", root / "bench" / "model"):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    import oscillator
    import pll
    from model import deck

    chosen = [(16, 32), (12, 16), (12, 32), (12, 48)]
    points = [{"band": band, "fine": fine, "freq": 250e6 * math.sqrt(deck.units(band, fine) / deck.units(12, 37.25))
               * 12} for band, fine in chosen]
    found = {"curve": oscillator.Curve(points), "k_fine": 1.9e6, "divider": {"delay": 15e-12},
             "steps": {"late": [7e-12 + 7.5e-12 * k for k in range(16)],
                       "early": [8e-12 + 7.6e-12 * k for k in range(16)], "flip": 0.5e-12}}
    return pll, found


@pytest.fixture
def quiet_noise_runs(monkeypatch):
    import clkbuf_noise
    import ring_noise

    model_bench()
    import mismatch

    quiet = ring(density=1e-24)
    buffer = {"f0": F0, "autocovariance": [1e-26, 0.0], "flicker": 0.0, "cpu_s": {"buffer": 60.0}}
    quiet["cpu_s"] = {"kicks": 120.0}
    monkeypatch.setattr(ring_noise, "measure", lambda *args, **kwargs: quiet)
    monkeypatch.setattr(clkbuf_noise, "measure", lambda *args, **kwargs: buffer)
    monkeypatch.setattr(clkbuf_noise, "wave_nodes", lambda netlist=None: ["ck"])
    monkeypatch.setattr(mismatch, "seed_figures", lambda *args, **kwargs: ({}, {}))
    return quiet, buffer


def test_model_figures_take_the_calibrated_gain_and_the_random_total(tmp_path, quiet_noise_runs):
    pll, found = model_bench()
    quiet, buffer = quiet_noise_runs
    setup = types.SimpleNamespace(header=tmp_path / "header.spice", netlist=None)
    args = types.SimpleNamespace(no_jitter=False)
    figures = {}
    for gain in (160, 320):
        cold = {"gain": gain, "band": 12, "word": 37.25, "lock_s": 7e-6}
        figures[gain] = pll.model_figures(found, cold, 12, tmp_path, setup, args)
        loop = pll.calibrated_loop(found, gain, 12, found["curve"].fine_step(12, 37.25))
        assert figures[gain]["bw_mhz"] == relative(zdomain.response(loop)[0] / 1e6, rel=1e-9)
        result = noise.budget(quiet, loop, buffer)
        assert figures[gain]["jitter_ps"] == relative(result["random_ps"], rel=1e-9)
        assert figures[gain]["jitter_total_ps"] == relative(result["total_ps"], rel=1e-9)
        assert figures[gain]["noise_cpu_min"] == relative(3.0)
        written = json.loads((tmp_path / "noise" / "budget.json").read_text())
        assert noise.loop_of(written) == loop
    # twice the gain nearly doubles the bandwidth and lowers the tdc's share of the jitter
    assert figures[320]["bw_mhz"] / figures[160]["bw_mhz"] > 1.6
    assert figures[320]["jitter_ps"] != relative(figures[160]["jitter_ps"], rel=0.02)
    # with a quiet ring the quantisers set the jitter, far above the dco's share
    assert figures[320]["jitter_ps"] > 5 * figures[320]["jitter_dco_ps"]


def test_model_figures_without_jitter_leave_the_budget_out(tmp_path, quiet_noise_runs):
    pll, found = model_bench()
    setup = types.SimpleNamespace(header=tmp_path / "header.spice", netlist=None)
    cold = {"gain": 243, "band": 12, "word": 37.25, "lock_s": 7e-6}
    figures = pll.model_figures(found, cold, 12, tmp_path, setup, types.SimpleNamespace(no_jitter=True))
    assert "jitter_ps" not in figures and "bw_mhz" in figures
