import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import clkbuf_noise as cb  # noqa: E402

PERIOD = 1 / 3e9
WIDTH = cb.KICK_STEPS * PERIOD / cb.STEPS_A_CYCLE


def relative(expected, rel=1e-6):
    # pytest.approx would also pass anything within 1e-12, which is most of a time error in seconds
    return pytest.approx(expected, rel=rel, abs=0)


# netlist

def test_clkbuf_devices_and_nets():
    devices, internal, still = cb.elements((ROOT / "spice" / "clkbuf.sp").read_text())
    named = {name: (first, second) for name, first, second in devices}
    assert named["r1"] == ("tap", "p")
    assert named["rf"] == ("ck", "x")
    assert named["nn1u0"] == ("y1", "vss")
    assert not any(name.startswith("c") for name in named)
    assert set(internal) == {"p", "x", "y1", "y2", "o", "link"}
    assert still == ["det", "detb", "dm", "enb", "pull", "stack", "stop", "wait", "waitb"]


def test_a_switch_gated_by_the_ring_between_two_held_nets_moves_neither():
    text = (".subckt clkbuf vdd vss en tap ck\nNd det tap vss vss nmos_lvt\nNu det tap vdd vdd pmos_lvt\n"
            "Nt hold det pull vss nmos_lvt\nNe pull en vss vss nmos_lvt\nNk hold en vdd vdd pmos_lvt\n"
            "Np ck tap vdd vdd pmos_lvt\nNn ck tap vss vss nmos_lvt\n.ends\n")
    _, internal, still = cb.elements(text)
    assert internal == [] and still == ["det", "hold", "pull"]
    wired = text.replace("Np ck tap vdd vdd pmos_lvt", "Np ck hold vdd vdd pmos_lvt").replace("Ne pull en vss", "Ne pull det vss")
    _, internal, _ = cb.elements(wired)
    assert {"pull", "hold", "det"} <= set(internal)


def test_a_net_gated_only_by_the_enable_is_still():
    text = (".subckt clkbuf vdd vss en tap ck\nNpe enb en vdd vdd pmos_lvt\nNne enb en vss vss nmos_lvt\n"
            "Nf f enb vss vss nmos_lvt\nNp ck tap f vdd pmos_lvt\nNn ck tap vss vss nmos_lvt\n.ends\n")
    _, internal, still = cb.elements(text)
    assert internal == ["f"] and still == ["enb"]


def test_wave_nodes_name_clkbuf_inside_the_ring_deck():
    nodes = cb.wave_nodes()
    assert nodes[0] == "ck"
    assert "xbuf.x" in nodes and "xbuf.enb" in nodes and "tap" not in nodes


@pytest.mark.parametrize("text", [
    "* nothing\n.subckt nokit vdd vss en tap ck\nN1 ck tap vss vss nmos_lvt\n.ends\n",
    ".subckt clkbuf vdd vss tap ck\nN1 ck tap vss vss nmos_lvt\n.ends\n",
    ".subckt clkbuf vdd vss en tap ck\nxinv ck tap inv\n.ends\n",
    ".subckt clkbuf vdd vss en tap ck\nL1 ck tap 1n\n.ends\n",
    ".subckt clkbuf vdd vss en tap ck\nC1 ck vss 1f\n.ends\n",
])
def test_netlists_that_cannot_be_read_fail(text):
    with pytest.raises(cb.BufferNoiseError):
        cb.elements(text)


# plan of kicks

def square(phase, rise=0.1):
    return np.clip((np.abs((phase % 1) - 0.5) - 0.25) / rise + 0.5, 0, 1)


def waves(cycles=6, points=400):
    time = np.arange(cycles * points) * PERIOD / points
    ck = 0.665 * square(time / PERIOD)
    x = 0.3 + 0.02 * np.sin(2 * np.pi * time / PERIOD)
    return {"time": time, "v(ck)": ck, "v(xbuf.x)": x, "v(xbuf.enb)": np.zeros_like(time)}


def test_shape_classes_rail_swinging_and_static_nets():
    found, period = cb.shape(waves(), 5.5 * PERIOD, ["ck", "x", "enb"], 0.665)
    assert period == relative(PERIOD, rel=1e-3)
    assert found["enb"]["static"]
    assert found["ck"]["rail"] and not found["ck"]["static"]
    assert not found["x"]["rail"] and found["x"]["swing"] == relative(0.04, rel=0.01)
    assert len(found["x"]["crossings"]) == 2


def test_schedule_spaces_kicks_and_alternates_their_sign():
    found, _ = cb.shape(waves(), 5.5 * PERIOD, ["ck", "x", "enb"], 0.665)
    capacitance = {"ck": 20e-15, "x": 8e-15}
    kicks, stop = cb.schedule(found, PERIOD, 10e-9, capacitance)
    assert {net for net, _, _ in kicks} == {"ck", "x"}
    signs = [math.copysign(1, charge) for _, _, charge in kicks]
    assert not any(signs[k] == signs[k + 1] == signs[k + 2] for k in range(len(signs) - 2))
    for net in ("ck", "x"):
        mine = [math.copysign(1, charge) for name, _, charge in kicks if name == net]
        assert len(mine) > 2 and abs(sum(mine)) <= 1
    times = np.array([time for _, time, _ in kicks])
    assert np.all(np.diff(times) > (cb.SPACING - 1) * PERIOD)
    assert stop > times[-1] + PERIOD
    charge = {net: abs(charge) for net, _, charge in kicks}
    assert charge["x"] == relative(cb.KICK_SHARE * found["x"]["swing"] * 8e-15)


def test_a_net_tied_by_a_closed_switch_is_kicked_through_its_neighbour():
    found, _ = cb.shape(waves(), 5.5 * PERIOD, ["ck", "x", "enb"], 0.665)
    found["link"] = dict(found["x"])
    step = PERIOD / cb.HELD_PHASES
    size = {"capacitance": {"ck": 2e-15, "x": 12e-15, "link": 0.2e-15},
            "conductance": {"ck": {"x": 8e-6, "link": 0.0, "self": 4e-5},
                            "x": {"ck": 8e-6, "link": 2e-4, "self": 2.1e-4},
                            "link": {"ck": 0.0, "x": 2e-4, "self": 2e-4}}}
    tied = cb.ties(size, step)
    assert tied == {"link": "x"}
    kicks, _ = cb.schedule(found, PERIOD, 10e-9, size["capacitance"], tied)
    assert {net for net, _, _ in kicks} == {"ck", "x"}

    # a slow switch, or one that carries under half of the net's conductance, ties nothing
    size["conductance"]["link"]["x"] = 1e-6
    assert cb.ties(size, step) == {}
    size["conductance"]["link"].update(x=2e-4, self=5e-4)
    assert cb.ties(size, step) == {}


def test_tap_source_repeats_the_cycle_as_harmonics():
    time = np.arange(4000) * PERIOD / 400
    tap = 0.15 + 0.26 * np.sin(2 * np.pi * time / PERIOD) + 0.07 * np.sin(6 * np.pi * time / PERIOD + 0.4)
    lines, begin, period = cb.tap_source({"time": time, "v(tap)": tap}, 8.2 * PERIOD)
    assert period == relative(PERIOD, rel=1e-4)
    assert len(lines) == cb.HARMONICS and lines[-1].split()[2] == "0"
    rebuilt = np.zeros(200)
    at = np.arange(200) * period / 200
    for line in lines:
        offset, amplitude, frequency, _, _, phase = (float(word) for word in line.split("(")[1].rstrip(")").split())
        rebuilt += offset + amplitude * np.sin(2 * np.pi * frequency * at + math.radians(phase))
    assert np.allclose(rebuilt, np.interp(begin + at, time, tap), rtol=0, atol=2e-3)


def test_a_buffer_without_moving_nets_fails():
    with pytest.raises(cb.BufferNoiseError):
        cb.schedule({"enb": {"swing": 0.0, "static": True}}, PERIOD, 10e-9, {})


# fit of the edge shifts

def test_fit_recovers_the_shifts_under_a_drift():
    edges = 5e-9 + np.arange(160) * PERIOD
    kicks = [("x", edges[10 + 20 * k] - 0.3 * PERIOD, 1e-17 * (-1) ** k) for k in range(6)]
    truth = 0.5 ** np.arange(cb.RESPONSE)[None, :] * 1e-13 * np.array([[(-1) ** k] for k in range(6)])
    delays = 20e-12 + 1e-13 * ((edges - edges[0]) / 50e-9) ** 2
    for k, (_, time, _) in enumerate(kicks):
        start = np.searchsorted(edges, time + WIDTH / 2)
        delays[start:start + cb.RESPONSE] += truth[k]
    shifts, first, residual = cb.fit(edges, delays, kicks, WIDTH)
    # a straight baseline across ten edges of a parabola is off by about 0.1 fs
    assert np.allclose(shifts, truth, rtol=0, atol=3e-16)
    assert residual < 3e-16
    assert list(first) == [10 + 20 * k for k in range(6)]


def test_fit_of_a_run_that_stops_early_fails():
    edges = 5e-9 + np.arange(40) * PERIOD
    kicks = [("x", edges[38] - 0.3 * PERIOD, 1e-17)]
    with pytest.raises(cb.BufferNoiseError):
        cb.fit(edges, np.zeros_like(edges), kicks, WIDTH)


# assembly

def spectrum(amplitude, name):
    return {"frequency": np.array([1e3, 1e9]), f"onoise_{name}": np.array([amplitude, amplitude])}


def test_one_white_resistor_gives_its_closed_form():
    # a shift s per coulomb on the first edge only: variance is S / 2 s^2 T for one-sided density S
    s, amplitude = 2e-3, 1e-12
    table = {"x": np.zeros((cb.RESPONSE, cb.HELD_PHASES))}
    table["x"][0] = s
    spectra = [{"x": spectrum(amplitude, "r.xbuf.rf")} for _ in range(cb.HELD_PHASES)]
    autocovariance, flicker, rows, left_out = cb.assemble([("rf", "ck", "x")], table, spectra, PERIOD)
    assert autocovariance[0] == relative(amplitude ** 2 / 2 * s ** 2 * PERIOD)
    assert np.all(autocovariance[1:] == 0)
    assert flicker == 0 and not left_out
    assert rows[0]["variance_s2"] == relative(autocovariance[0])


def test_a_shift_that_lasts_two_edges_correlates_them():
    s, amplitude = 2e-3, 1e-12
    table = {"x": np.zeros((cb.RESPONSE, cb.HELD_PHASES))}
    table["x"][0], table["x"][1] = s, -s / 2
    spectra = [{"x": spectrum(amplitude, "r.xbuf.rf")} for _ in range(cb.HELD_PHASES)]
    autocovariance, _, _, _ = cb.assemble([("rf", "ck", "x")], table, spectra, PERIOD)
    assert autocovariance[0] == relative(amplitude ** 2 / 2 * 1.25 * s ** 2 * PERIOD)
    assert autocovariance[1] == relative(-amplitude ** 2 / 2 * 0.5 * s ** 2 * PERIOD)


def test_a_device_between_two_moving_nets_takes_their_difference():
    s, amplitude = 2e-3, 1e-12
    table = {net: np.zeros((cb.RESPONSE, cb.HELD_PHASES)) for net in ("ck", "x")}
    table["ck"][0], table["x"][0] = s, s
    spectra = [{"ck": spectrum(amplitude, "r.xbuf.rf")} for _ in range(cb.HELD_PHASES)]
    autocovariance, _, _, _ = cb.assemble([("rf", "ck", "x")], table, spectra, PERIOD)
    assert np.all(autocovariance == 0)


def test_devices_on_static_nets_are_listed_apart():
    table = {"x": np.zeros((cb.RESPONSE, cb.HELD_PHASES))}
    _, _, rows, left_out = cb.assemble([("nne", "enb", "vss")], table, [{} for _ in range(cb.HELD_PHASES)], PERIOD)
    assert left_out == ["nne"] and not rows


def test_kicks_are_gaussian_pulses_of_their_charge():
    kicks = [("x", 10e-9, 2e-17), ("x", 14e-9, -2e-17), ("ck", 12e-9, 5e-17)]
    lines = cb.kick_lines(kicks, WIDTH)
    assert "pwl" not in " ".join(lines).lower()
    sources = " ".join(line.removeprefix("+ ") for line in lines).split("bkb")[1:]
    assert len(sources) == 2
    for text, (net, start, charge) in zip(sources, [kicks[0], kicks[2]]):
        expression = text.split("i={")[1].split("}")[0].replace("^", "**")
        time = np.linspace(start - 5 * WIDTH, start + 6 * WIDTH, 4001)
        current = eval(expression, {"exp": np.exp, "time": time})
        assert np.trapezoid(current, time) == relative(charge, rel=1e-6)
        assert time[np.argmax(np.abs(current))] == pytest.approx(start + WIDTH / 2, abs=WIDTH / 100)
