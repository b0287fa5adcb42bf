import math
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import ring_noise as rn  # noqa: E402

PERIOD = 1 / 3e9
# kicks placed off the synthetic edges, which fall on whole and half periods from 2 ns
SETTLE = 2.5e-9 + 1e-12


def relative(expected, rel=1e-6):
    # pytest.approx would also pass anything within 1e-12, which is most of a time error in seconds
    return pytest.approx(expected, rel=rel, abs=0)


# netlist

def test_btro_devices_and_their_channel_nets():
    devices = {name: (drain, source) for name, drain, _, source in rn.subckt((ROOT / "spice" / "btro.sp").read_text(), "btro")}
    assert len(devices) == 49
    assert devices["np1a"] == ("a1", "vreg")
    assert devices["nn5o"] == ("tap", "c5")
    assert devices["nfoot"] == ("vgnd", "vss")
    assert devices["nhn"] == ("n1", "b1")


def test_missing_subcircuit_fails():
    with pytest.raises(rn.RingNoiseError):
        rn.subckt("* nothing\n.subckt nokit a b\nN1 a b a a nmos_lvt\n.ends\n", "btro")


def test_netlist_without_every_leaf_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    netlist = tmp_path / "netlist.spice"
    netlist.write_text((ROOT / "spice" / "btro.sp").read_text())
    with pytest.raises(rn.RingNoiseError, match="wtrn"):
        rn.Setup(header, tmp_path / "run", netlist)
    with pytest.raises(rn.RingNoiseError):
        rn.Setup(tmp_path / "absent.spice", tmp_path / "run")


def test_every_ring_device_touches_exactly_one_summed_net():
    devices = rn.subckt((ROOT / "spice" / "btro.sp").read_text(), "btro")
    chosen = rn.outputs(devices)
    assert sorted(chosen) == sorted(f"{role}{k}" for role in "abc" for k in range(1, 6))
    for name, drain, _, source in devices:
        touched = [net for net in (drain, source) if net in chosen]
        assert len(touched) == (1 if rn.stage_node(drain)[1] or rn.stage_node(source)[1] else 0)


def test_the_start_hold_is_left_out_of_the_running_ring():
    devices = rn.subckt((ROOT / "spice" / "btro.sp").read_text(), "btro")
    kept = {name for name, *_ in rn.running(devices)}
    assert {"np1a", "nn5o", "nfoot"} <= kept
    assert not kept & {"npi", "nni", "npr", "nnr", "npa", "npb", "nna", "nnb", "npm", "nnm", "nph", "nnh",
                       "nhb", "nhn", "nh2", "nh3", "nh4", "nh5"}
    assert len(kept) == len(devices) - 18
    chosen = rn.outputs(rn.running(devices))
    assert sorted(chosen) == sorted(f"{role}{k}" for role in "abc" for k in range(1, 6))


def test_a_device_across_two_summed_nets_fails():
    devices = [("np1", "a1", "n0", "vreg"), ("nx", "a1", "n1", "b1"), ("ny", "b1", "n1", "vreg")]
    with pytest.raises(rn.RingNoiseError):
        rn.outputs(devices)


# kicks

def test_schedule_alternates_sign_and_spreads_phase():
    kicks, stop = rn.schedule(PERIOD)
    times = np.array([time for _, time, _ in kicks])
    assert np.all(np.diff(times) >= 2 * PERIOD * (1 - 1e-9))
    assert stop > times[-1] + 5 * PERIOD
    for role in rn.KICKS:
        mine = [(time, charge) for name, time, charge in kicks if name == role]
        assert len(mine) == rn.PHASES_KICKED
        signs = np.sign([charge for _, charge in mine])
        assert np.all(signs[1:] == -signs[:-1])
        phases = np.sort([((time - rn.SETTLE) / PERIOD) % 1 for time, _ in mine])
        assert np.max(np.diff(np.append(phases, phases[0] + 1))) < 1.5 / rn.PHASES_KICKED
    assert sum(1 for name, _, _ in kicks if name == "vreg") == rn.SUPPLY_KICKS


def test_crossings_of_a_sampled_sine():
    time = np.linspace(0, 10 * PERIOD, 1001)
    value = np.sin(2 * np.pi * time / PERIOD + 0.3)
    rising = rn.crossings(time, value, 0.0, True)
    expected = (np.arange(1, 11) - 0.3 / (2 * np.pi)) * PERIOD
    assert rising == pytest.approx(expected[:len(rising)], abs=1e-17)
    falling = rn.crossings(time, value, 0.0, False)
    assert falling[0] == pytest.approx((0.5 - 0.3 / (2 * np.pi)) * PERIOD, abs=1e-17)


def synthetic(kicks, h_direct, h_tail, tau=0.6e-9, drift=2e-5, start=2e-9, cycles=150):
    """Ten edge series of a ring with kicks: steps, tails, a slow drift of period and a start-up."""
    series = []
    for index in range(10):
        edges = start + (np.arange(cycles) + index / 10) * PERIOD
        edges = edges + drift * PERIOD * ((edges - start) / (cycles * PERIOD)) ** 2 * cycles
        edges = edges + 0.5e-12 * np.exp(-(edges - start) / tau)
        shift = np.zeros(cycles)
        for (role, time, charge), direct, slow in zip(kicks, h_direct, h_tail):
            after = edges - time
            shift += np.where(after > 0, charge * (direct + slow * -np.expm1(-np.clip(after, 0, None) / tau)), 0)
        series.append(edges + shift)
    return series


def test_fit_recovers_steps_and_tails():
    kicks, _ = rn.schedule(PERIOD, settle=SETTLE)
    phases = np.array([((time - SETTLE) / PERIOD) % 1 for _, time, _ in kicks])
    rng = np.random.default_rng(1)
    direct = rng.uniform(-200, 200, len(kicks))
    roles = [role for role, _, _ in kicks]
    tail = np.array([{"n1": 40, "a1": -20, "b1": -60, "c1": 10, "vgnd": -5, "vreg": -60}[role]
                     * (1 + 0.3 * math.cos(2 * math.pi * phase)) for role, phase in zip(roles, phases)])
    series = synthetic(kicks, direct, tail)
    fitted, slow, residual = rn.fit_kicks(series, kicks, phases, PERIOD, 2e-9, 0.6e-9)
    charges = np.array([charge for _, _, charge in kicks])
    assert residual < 1e-15
    # within 1 % of the spread of the steps, far inside a factor of two
    assert fitted / charges == pytest.approx(direct, abs=4.0)
    assert slow / charges == pytest.approx(tail, abs=4.0)


def test_fit_with_the_wrong_tail_time_leaves_a_residual():
    kicks, _ = rn.schedule(PERIOD, settle=SETTLE)
    phases = np.array([((time - SETTLE) / PERIOD) % 1 for _, time, _ in kicks])
    direct = np.full(len(kicks), 100.0)
    tail = np.full(len(kicks), -50.0)
    series = synthetic(kicks, direct, tail, tau=0.6e-9)
    good = rn.fit_kicks(series, kicks, phases, PERIOD, 2e-9, 0.6e-9)[2]
    bad = rn.fit_kicks(series, kicks, phases, PERIOD, 2e-9, 1.5e-9)[2]
    assert bad > 20 * good


# sensitivities and terms

def isf():
    samples = []
    for role in rn.KICKS:
        for k in range(12):
            samples.append({"node": role, "phase": k / 12, "h": {"n1": 1.0, "a1": 2.0, "b1": 3.0, "c1": 4.0,
                                                                  "vgnd": 5.0}[role] * (1 + (k == 0))})
    samples.append({"node": "vreg", "phase": 0.0, "h": -7.0})
    return rn.Isf(samples, [0.0, 0.6, 0.2, 0.8, 0.4])


def test_isf_of_a_device_is_source_minus_drain():
    table = isf()
    phase = np.array([0.5])
    assert table.device("a1", "vreg", phase)[0] == relative(-7.0 - 2.0)
    assert table.device("vgnd", "c2", phase)[0] == relative(4.0 - 5.0)
    assert table.node("vss", phase)[0] == 0
    # stage 3 lags stage 1 by 0.2 of a cycle
    assert table.node("n3", np.array([0.2]))[0] == relative(table.node("n1", np.array([0.0]))[0])
    assert table.node("tap", np.array([0.4]))[0] == relative(2.0)
    with pytest.raises(rn.RingNoiseError):
        table.node("vbn", phase)


def test_isf_needs_every_node_and_the_supply():
    samples = [{"node": "n1", "phase": k / 12, "h": 1.0} for k in range(12)]
    with pytest.raises(rn.RingNoiseError):
        rn.Isf(samples, [0.0] * 5)


def test_term_of_a_constant_sensitivity():
    f0, q_max = 3e9, 1e-13
    h, white, flicker = 100.0, 1e-21, 1e-16
    result = rn.term("n.x", "ring", [h] * 8, [white] * 8, [flicker] * 8, q_max, f0)
    gamma = 2 * math.pi * f0 * q_max * h
    assert result["gamma_rms"] == relative(gamma)
    assert result["gamma_dc"] == relative(gamma)
    assert result["density"] == white and result["coefficient"] == flicker


def test_term_weights_noise_by_phase():
    f0, q_max = 3e9, 1e-13
    # noise only where the sensitivity is zero converts to nothing
    quiet = rn.term("n.x", "ring", [0, 0, 0, 0, 1, 1, 1, 1], [1e-21] * 4 + [0] * 4, [1e-16] * 4 + [0] * 4, q_max, f0)
    assert quiet["gamma_rms"] == 0 and quiet["gamma_dc"] == 0
    # a sensitivity of opposite signs cancels for flicker but not for thermal noise
    mixed = rn.term("n.x", "ring", [1, -1] * 4, [1e-21] * 8, [1e-16] * 8, q_max, f0)
    assert mixed["gamma_dc"] == pytest.approx(0, abs=1e-12)
    assert mixed["gamma_rms"] == relative(2 * math.pi * f0 * q_max)


def test_baseband_term_keeps_the_spectrum_shape():
    spectra = [{"frequency": np.array([1e3, 1e6, 1e9]), "onoise_n.xbias.nn1": np.array([1e-8, 1e-9, 1e-12])}] * 4
    result = rn.baseband_term("n.xbias.nn1", "footer and bias", [10.0] * 4, spectra, 1e-13, 3e9)
    assert result["density"] == relative([1e-16, 1e-18, 1e-24])
    assert result["gamma_dc"] == relative([2 * math.pi * 3e9 * 1e-13 * 10.0] * 3)


# ngspice output

def write_raw(path, names, rows, binary=True):
    head = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage-density" for k, name in enumerate(names)]
    if binary:
        body = b"".join(struct.pack("<" + "d" * len(row), *row) for row in rows)
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
    else:
        text = "\n".join(head) + "\nValues:\n"
        for k, row in enumerate(rows):
            text += f" {k}\t" + "\n\t".join(f"{value:.15e}" for value in row) + "\n\n"
        path.write_text(text)


@pytest.mark.parametrize("binary", [True, False])
def test_raw_files_are_read(tmp_path, binary):
    path = tmp_path / "p.raw"
    names = ["frequency", "onoise_n.x", "onoise_n.x_1overf"]
    write_raw(path, names, [(1e3, 2e-10, 1.9e-10), (1e9, 3e-11, 1.9e-13)], binary)
    data = rn.read_raw(path)
    assert data["onoise_n.x"] == relative([2e-10, 3e-11])
    white, coefficient = rn.densities(data, "n.x")
    assert white == relative(9e-22 - 1.9e-13 ** 2)
    assert coefficient == relative(1.9e-10 ** 2 * 1e3)


def test_garbled_or_missing_raw_files_fail(tmp_path):
    with pytest.raises(rn.RingNoiseError):
        rn.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "short.raw"
    write_raw(path, ["frequency", "onoise_n.x"], [(1e3, 1e-10), (1e9, 1e-11)])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(rn.RingNoiseError):
        rn.read_raw(path)
    path.write_text("Title: nothing here\n")
    with pytest.raises(rn.RingNoiseError):
        rn.read_raw(path)


def test_flicker_that_is_not_one_over_f_fails():
    data = {"frequency": np.array([1e3, 1e9]), "onoise_n.x": np.array([1e-9, 1e-11]),
            "onoise_n.x_1overf": np.array([1e-9, 1e-11])}
    with pytest.raises(rn.RingNoiseError):
        rn.densities(data, "n.x")
    with pytest.raises(rn.RingNoiseError):
        rn.densities(data, "n.y")


def test_short_or_garbled_wave_tables_fail(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(tap)\n" + "".join(f"{k * 1e-12} 0.1\n" for k in range(20)))
    assert rn.read_table(path, 19e-12)["v(tap)"][0] == 0.1
    with pytest.raises(rn.RingNoiseError, match="stopped"):
        rn.read_table(path, 1e-9)
    path.write_text("time v(tap)\n1e-12 nan\n" * 20)
    with pytest.raises(rn.RingNoiseError):
        rn.read_table(path, 1e-12)
    with pytest.raises(rn.RingNoiseError):
        rn.read_table(tmp_path / "absent.txt", 1e-12)


# injection check

def test_jitter_growth_of_a_known_random_walk():
    rng = np.random.default_rng(3)
    walk = np.cumsum(0.4e-12 * rng.standard_normal(20000) + 1e-15)
    assert rn.jitter_growth(walk, 1) == relative(0.4e-12, rel=0.03)
    assert rn.jitter_growth(walk, 8) == relative(0.4e-12, rel=0.05)
    # alternating errors do not grow
    assert rn.jitter_growth(0.4e-12 * (-1.0) ** np.arange(2000), 8) == pytest.approx(0, abs=1e-18)
    with pytest.raises(rn.RingNoiseError):
        rn.jitter_growth(walk[:50], 8)


def test_predicted_period_jitter_of_a_flat_sensitivity():
    samples = [{"node": "n1", "phase": k / 12, "h": 100.0} for k in range(12)]
    assert rn.predicted_period_jitter(samples, "n1", 4e-20) == relative(math.sqrt(4e-20) * 100.0)
    with pytest.raises(rn.RingNoiseError):
        rn.predicted_period_jitter(samples, "a1", 4e-20)
