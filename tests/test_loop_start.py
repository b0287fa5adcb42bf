import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "bench" / "loop", ROOT / "bench" / "model"):
    sys.path.insert(0, str(path))

import measure  # noqa: E402
import track  # noqa: E402
from model import deck  # noqa: E402

PERIOD = deck.REF_PERIOD


def fast_edges():
    return np.array(track.manual_schedule(12, 512, 256, cycles=0).edges[:track.TRACK_EDGE])


@pytest.mark.parametrize("offset", np.linspace(-0.9, 3.9, 49) * 1e-9)
def test_tracking_edge_finds_the_pfd_idle_and_the_lag(offset):
    fast = fast_edges()
    fb = fast[-1] + offset + PERIOD * np.arange(-4, 4)
    fb = fb[fb > fast[0]]
    if np.any((fb > fast[-1] - track.GUARD) & (fb <= fast[-1])):
        with pytest.raises(measure.MeasureError):
            track.tracking_edge(fast, fb)
        return
    chosen = track.tracking_edge(fast, fb)
    following = fb[fb > chosen][0]
    assert following - chosen == pytest.approx(track.TARGET_LAG)
    assert track.pfd_state(fast, fb, chosen) == "idle"
    assert chosen > fast[-1]


@pytest.mark.parametrize("offset", np.linspace(-0.29, 0.0, 7) * 1e-9)
def test_last_fast_edge_moves_clear_of_a_divider_edge(offset):
    schedule = track.manual_schedule(12, 512, 256, cycles=0)
    en, nominal = schedule.edges[track.EN_EDGE], schedule.edges[track.TRACK_EDGE - 1]
    fb = nominal + offset + PERIOD * np.arange(0, 4)
    last = track.last_fast_edge(fb, en, nominal)
    assert last == pytest.approx(fb[0] - track.CLEARANCE)
    fast = np.array(track.manual_schedule(12, 512, 256, last_fast=last, cycles=0).edges[:track.TRACK_EDGE])
    assert fast[-1] == pytest.approx(last)
    assert np.all(np.diff(fast) > 0)
    chosen = track.tracking_edge(fast, fb)
    assert fb[fb > chosen][0] - chosen == pytest.approx(track.TARGET_LAG)


def test_last_fast_edge_stays_when_clear():
    schedule = track.manual_schedule(12, 512, 256, cycles=0)
    en, nominal = schedule.edges[track.EN_EDGE], schedule.edges[track.TRACK_EDGE - 1]
    assert track.last_fast_edge(nominal + 0.05e-9 + PERIOD * np.arange(3), en, nominal) == nominal


def test_pfd_state_follows_the_edges():
    assert track.pfd_state([1.0], [2.0], 3.0) == "idle"
    assert track.pfd_state([1.0, 2.0], [], 3.0) == "up"
    assert track.pfd_state([], [1.0, 2.0], 3.0) == "down"
    assert track.pfd_state([2.0], [1.0], 3.0) == "idle"
    assert track.pfd_state([1.0], [2.0, 2.5], 3.0) == "down"


def test_no_divider_edge_fails():
    with pytest.raises(measure.MeasureError):
        track.tracking_edge(fast_edges(), np.array([]))


def test_manual_schedule_writes_the_calibrated_state():
    schedule = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9)
    assert schedule.writes[track.CTRL_EDGE] == (deck.CTRL, deck.ENABLE | deck.RELOCK | deck.MANUAL)
    assert schedule.writes[track.CTRL_EDGE + 1] == (deck.BAND, 13)
    assert schedule.writes[track.CTRL_EDGE + 2] == (deck.WORD, 698)
    assert schedule.writes[track.CTRL_EDGE + 3] == (deck.GAIN, 301)
    edges = np.array(schedule.edges)
    assert edges[track.TRACK_EDGE] == pytest.approx(20e-9)
    assert np.diff(edges[track.TRACK_EDGE:]) == pytest.approx(PERIOD)
    assert np.diff(edges[:track.TRACK_EDGE]) == pytest.approx(track.FAST_PERIOD)
    moved = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9,
                                  last_fast=edges[track.TRACK_EDGE - 1] - 0.3e-9).edges
    assert moved[:track.EN_EDGE + 1] == pytest.approx(list(edges[:track.EN_EDGE + 1]))
    with pytest.raises(ValueError):
        track.manual_schedule(13, 698, 301, track_time=edges[track.TRACK_EDGE - 1])


def test_register_source_changes_between_edges(tmp_path):
    schedule = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9)
    deck.register_source(schedule, tmp_path)
    rows = [line.split() for line in (tmp_path / "registers.txt").read_text().splitlines()]
    times = np.array([float(row[0]) for row in rows])
    assert np.all(np.diff(times) > 0)
    edges = np.array(schedule.edges)
    assert np.min(np.abs(times[1:, None] - edges[None, :])) >= track.FAST_PERIOD / 4
    write = [row for row in rows if row[3] == "1s"]
    assert len(write) >= 1


def test_tracking_edge_allows_for_the_reference_buffer():
    fast = fast_edges()
    fb = fast[-1] + 1.3e-9 + PERIOD * np.arange(0, 3)
    delay = 8e-12
    chosen = track.tracking_edge(fast, fb, delay)
    following = fb[fb > chosen + delay][0]
    assert following - (chosen + delay) == pytest.approx(track.TARGET_LAG)


def test_register_rows_carry_the_writes(tmp_path):
    schedule = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9)
    deck.register_source(schedule, tmp_path)
    rows = [line.split() for line in (tmp_path / "registers.txt").read_text().splitlines()]
    times = np.array([float(row[0]) for row in rows])
    found = {}
    for index, (address, data) in schedule.writes.items():
        row = rows[int(np.searchsorted(times, schedule.edges[index], side="right")) - 1]
        levels = [int(field[0]) for field in row[1:]]
        assert levels[0] == 1 and levels[2] == 1
        found[index] = (sum(bit << k for k, bit in enumerate(levels[3:7])),
                        sum(bit << k for k, bit in enumerate(levels[7:23])))
    assert found == schedule.writes


def test_decks_bridge_each_line_once(tmp_path):
    schedule = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9)
    header = tmp_path / "header.spice"
    header.write_text("")
    transistors = deck.loop_deck(deck.Setup(header=header), schedule, tmp_path / "t", 30e-9)
    lines = transistors.splitlines()
    assert sum(line.startswith("aout") for line in lines) == len(deck.LOGIC_OUT)
    assert any(line.startswith("abenhold [lben dhold]") for line in lines)
    assert "aoutben [lbenheld] [xben] logicinverse" in lines
    assert any(line.startswith("xpll vdd 0 ref ben en") for line in lines)
    behavioural = deck.loop_deck(deck.Setup(header=header, models=frozenset(deck.BLOCKS)), schedule,
                                 tmp_path / "b", 30e-9)
    assert "aout" not in behavioural and "xpll" not in behavioural
    assert all(line in behavioural for line in deck.BEHAVIOURAL_TOP)
    with pytest.raises(ValueError):
        deck.loop_deck(deck.Setup(header=header, models=frozenset({"bdco"})), schedule, tmp_path / "m", 30e-9)


def test_every_line_leaves_through_its_own_inverting_driver(tmp_path):
    schedule = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9)
    header = tmp_path / "header.spice"
    header.write_text("")
    lines = deck.loop_deck(deck.Setup(header=header), schedule, tmp_path, 30e-9).splitlines()
    drivers = [line.split() for line in lines if line.startswith("xdrive")]
    assert sorted(fields[4] for fields in drivers) == sorted(deck.LOGIC_OUT)
    assert all(fields[1:4] == ["vdrive", "0", "x" + fields[4]] and fields[5] == "logic_driver" for fields in drivers)
    bridges = {line.split()[2].strip("[]"): line.split()[3] for line in lines if line.startswith("aout")}
    assert bridges == {"x" + name: "logicinverse" for name in deck.LOGIC_OUT}

    # a low line puts the supply on the driver's input
    model = next(line for line in lines if line.startswith(".model logicinverse"))
    assert "dac_bridge out_low={vdd} out_high=0 " in model
    assert f".include {deck.DRIVER}" in lines
    assert any(line.startswith("vdrive vdrive 0 ") for line in lines)
    assert not any(line.split()[0].lower().startswith("r") and len(line.split()) > 2
                   and line.split()[2] in deck.LOGIC_OUT for line in lines if line.strip())
    assert ".subckt logic_driver vdd vss in out" in deck.DRIVER.read_text()


def control_of(text):
    lines = text.splitlines()
    return lines[lines.index(".control"):]


def test_transistor_decks_save_what_they_write(tmp_path):
    schedule = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9)
    header = tmp_path / "header.spice"
    header.write_text("")
    vectors = ("v(ref)", "v(fb)", "i(vip)", "v(xpll.ck)")
    text = deck.loop_deck(deck.Setup(header=header), schedule, tmp_path / "t", 30e-9, vectors=vectors)
    control = control_of(text)
    saves = [line.split()[1:] for line in control if line.startswith("save ")]
    written = [line.split()[2:] for line in control if line.startswith("wrdata ")]
    assert saves == [list(vectors)] and written == [list(vectors)]
    assert control.index(next(line for line in control if line.startswith("save "))) < \
        control.index(next(line for line in control if line.startswith("tran ")))


def test_behavioural_decks_save_only_what_they_stop_on(tmp_path):
    schedule = track.manual_schedule(band=13, word=698, gain=301, track_time=20e-9)
    header = tmp_path / "header.spice"
    header.write_text("")
    setup = deck.Setup(header=header, models=frozenset(deck.BLOCKS))
    text = deck.loop_deck(setup, schedule, tmp_path / "b", 30e-9, vectors=())
    assert not any(line.startswith("save") for line in control_of(text))

    # a run that stops on lock keeps the node it stops on
    stopping = deck.loop_deck(setup, schedule, tmp_path / "s", 30e-9, vectors=(), stop_on_lock=(0.35, 4e-9))
    assert [line for line in control_of(stopping) if line.startswith("save")] == ["save v(locked)"]


def small_deck(folder, vectors):
    setup = deck.Setup(header=folder / "none.spice", max_step=10e-12)
    lines = ["* saved vectors", "vin in 0 pulse(0 0.7 0 10p 10p 1n 2n)", "rin in out 1k", "cout out 0 1p"]
    lines += deck.control_lines(setup, 4e-9, list(vectors), folder) + [".end"]
    return "\n".join(lines) + "\n"


def test_a_vector_the_deck_does_not_hold_fails_the_run(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed")
    good = tmp_path / "good"
    wave = deck.run(small_deck(good, ["v(out)", "i(vin)"]), good, 60, "saved")
    read = measure.read_wave(wave, ["v(out)", "i(vin)"])
    assert read["v(out)"].max() > 0.5 and list(read) == ["time", "v(out)", "i(vin)"]
    cost = json.loads((good / "saved.cost.json").read_text())
    assert cost["iterations"] > 0 and cost["program_mb"] > 0

    # ngspice saves a missing node silently and then reports it to wrdata, which the run must refuse
    bad = tmp_path / "bad"
    with pytest.raises(deck.SimulationError, match="no such vector"):
        deck.run(small_deck(bad, ["v(out)", "v(nowhere)"]), bad, 60, "saved")
