import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "bench" / "loop", ROOT / "bench" / "model"):
    sys.path.insert(0, str(path))

import oscillator  # noqa: E402
import pll  # noqa: E402
import store  # noqa: E402
from model import deck  # noqa: E402

HEADER = "* tt_0p70v_25c ratio=12\n.include models.pm\n.temp 25\n.param vdd=0.7\n"
NETLIST = "* The cells of bench loop\n.subckt div vdd vss en\n.ends\n"

POINTS = [
    {"band": 16, "fine": 32, "freq": np.float64(3.61872e9), "vreg": 0.3301, "vgnd": 0.0412, "cpu_s": 41.2,
     "timepoints": np.int64(9301), "repeated": np.bool_(False)},
    {"band": 12, "fine": 32, "freq": np.float64(3.0203811e9), "vreg": 0.3012, "vgnd": 0.0338, "cpu_s": 39.9,
     "timepoints": 9117, "repeated": False},
    {"band": 12, "fine": 16, "freq": 2.9861e9 + 1 / 3, "vreg": 0.2987, "vgnd": 0.0331, "cpu_s": 40.4,
     "timepoints": 9004, "repeated": False},
    {"band": 12, "fine": 48, "freq": np.float64(3.05477e9) / 3 * 3, "vreg": 0.3040, "vgnd": 0.0344, "cpu_s": 44.0,
     "timepoints": 9920, "repeated": True},
]


def made_up():
    curve = oscillator.Curve(POINTS)
    late = [float(x) for x in 6.94e-12 + 7.46e-12 * np.arange(16) + 1e-15 / 3]
    early = [7.89e-12 + 7.5e-12 * k for k in range(16)]
    found = {"bias": {"vbn": 0.4613, "xbias.vp": 0.2218}, "curve": curve, "points": POINTS, "band": 12,
             "word": 49.25 + 1 / 7, "k_fine": curve.fine_step(12, 49.25 + 1 / 7),
             "steps": {"late": late, "early": early, "flip": np.float64(1.43e-12), "late_spread": 2e-13,
                       "early_spread": 3e-13, "flip_spread": 1.25e-12},
             "tdc_rows": [{"set": 2.7e-11, "error": 2.71e-11, "count": 3, "lead": True, "window": 1.5e-11,
                           "taps": [7e-12, 1.4e-11]}],
             "tdc_cost": {"cpu_s": 147.0, "timepoints": 11582, "cycles": 24},
             "divider": {"first_edge": 5, "delay": np.float64(1.5321e-11), "cpu_s": 16.0, "timepoints": 3000}}
    cold = {"lock_s": 7.3e-06, "enabled": 1.7e-08, "lock": 7.317e-06, "band": 12, "word": np.float64(49.25),
            "gain": 243, "count_step": 3, "band_step": 106, "status": 3, "cpu_s": 92.0, "timepoints": 1900000}
    return found, cold


def bits(values):
    return {name: float(value).hex() for name, value in values.items()}


def loop_bits(loop):
    return bits({name: getattr(loop, name) for name in ("kp", "ki", "n", "f_ref", "k_fine", "t_lsb")})


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project of one file in every folder that the key reads, and a bench folder with its header."""
    project = (tmp_path / "project").resolve()
    for name in ("bench/model/pll.py", "bench/common/corner.py", "bench/loop/measure.py", "model/deck.py",
                 "model/blocks/div.sp", "model/dco.va", "spice/div.sp", "build/cosim/logic.so", "build/dco.osdi"):
        (project / name).parent.mkdir(parents=True, exist_ok=True)
        (project / name).write_text(f"{name}\n")
    run = (tmp_path / "run").resolve()
    run.mkdir()
    (run / "header.spice").write_text(HEADER)
    (run / "models.pm").write_text(".model nmos_lvt nmos level=72\n")
    (run / "cells.spice").write_text(NETLIST)
    (run / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setattr(store, "ROOT", project)
    monkeypatch.setattr(store, "version", lambda: "ngspice-45")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(run))
    return project, run


def setup_of(project, run, **changes):
    given = {"header": run / "header.spice", "netlist": run / "cells.spice", "cosim": project / "build/cosim/logic.so",
             "osdi": project / "build/dco.osdi", "max_step": 3e-12}
    given.update(changes)
    return deck.Setup(**given)


def test_files_hold_every_input(tree):
    project, run = tree
    listed = store.files(setup_of(project, run))
    assert listed["header"] == run / "header.spice"
    assert listed["netlist"] == run / "cells.spice"
    assert str((run / "models.pm").resolve()) in listed
    assert listed[".spiceinit"] == run / ".spiceinit"
    for name in ("bench/model/pll.py", "bench/common/corner.py", "bench/loop/measure.py", "model/deck.py",
                 "model/blocks/div.sp", "model/dco.va", "spice/div.sp"):
        assert listed[name] == project / name
    assert listed["cosim"] == project / "build/cosim/logic.so"
    assert listed["osdi"] == project / "build/dco.osdi"


def test_key_follows_every_input(tree):
    project, run = tree
    setup = setup_of(project, run)
    base, names = store.key(setup, 12, 0.7)
    assert names[-4:] == ["ratio", "vdd", "max_step", "ngspice"]

    def changed(path, text):
        kept = path.read_text()
        path.write_text(text)
        try:
            return store.key(setup, 12, 0.7)[0]
        finally:
            path.write_text(kept)

    assert changed(run / "header.spice", HEADER.replace("* tt_0p70v_25c ratio=12", "* tt_0p70v_25c ratio=8")) == base
    assert changed(run / "cells.spice", NETLIST.replace("bench loop", "bench model")) == base
    assert changed(run / "header.spice", HEADER.replace(".temp 25", ".temp 26")) != base
    assert changed(run / "cells.spice", NETLIST.replace(" en", " enable")) != base
    assert changed(run / "models.pm", ".model nmos_lvt nmos level=54\n") != base
    assert changed(run / ".spiceinit", "set num_threads=2\n") != base
    for name in ("bench/model/pll.py", "bench/common/corner.py", "bench/loop/measure.py", "model/deck.py",
                 "model/blocks/div.sp", "model/dco.va", "spice/div.sp", "build/cosim/logic.so", "build/dco.osdi"):
        assert changed(project / name, "edited\n") != base, name
    assert store.key(setup, 12, 0.7)[0] == base
    assert store.key(setup, 8, 0.7)[0] != base
    assert store.key(setup, 12, 0.665)[0] != base
    assert store.key(setup_of(project, run, max_step=2e-12), 12, 0.7)[0] != base
    assert store.key(setup_of(project, run, netlist=None), 12, 0.7)[0] != base


def test_key_follows_a_new_bench_file_and_ngspice(tree, monkeypatch):
    project, run = tree
    setup = setup_of(project, run)
    base = store.key(setup, 12, 0.7)[0]
    (project / "bench/model/extra.py").write_text("")
    assert store.key(setup, 12, 0.7)[0] != base
    (project / "bench/model/extra.py").unlink()
    monkeypatch.setattr(store, "version", lambda: "ngspice-44")
    assert store.key(setup, 12, 0.7)[0] != base


def test_record_gives_back_the_same_loop(tmp_path):
    found, cold = made_up()
    path = store.write("k" * 64, ["header"], found, cold, tmp_path / "run", tmp_path)
    assert path == tmp_path / f"{'k' * 64}.json"
    assert [p.name for p in tmp_path.iterdir()] == [path.name]
    assert path.stat().st_mode & 0o777 == 0o644
    again, cold_again, source = store.read("k" * 64, tmp_path)
    assert source == str(tmp_path / "run")
    assert cold_again == cold
    assert pll.usable(again)

    assert bits(pll.stand_in_params(again)) == bits(pll.stand_in_params(found))
    assert float(pll.quantiser(again).lsb).hex() == float(pll.quantiser(found).lsb).hex()
    for gain in (cold["gain"], 256):
        assert loop_bits(pll.calibrated_loop(again, gain, 12)) == loop_bits(pll.calibrated_loop(found, gain, 12))
    step = (cold["band"], cold["word"])
    assert float(again["curve"].fine_step(*step)).hex() == float(found["curve"].fine_step(*step)).hex()
    for band in range(deck.BANDS):
        for fine in (0, 7.5, 16, 31.25, 63):
            assert float(again["curve"].at(band, fine)).hex() == float(found["curve"].at(band, fine)).hex()
    assert bits(again["curve"].params()) == bits(found["curve"].params())
    for name in store.FOUND_FIELDS:
        assert json.dumps(again[name]) == json.dumps(found[name], default=store.plain)


def test_garbled_or_partial_records_are_misses(tmp_path):
    found, cold = made_up()
    digest = "a" * 64
    path = store.write(digest, ["header"], found, cold, tmp_path / "run", tmp_path)
    text = path.read_text()
    assert store.read(digest, tmp_path) is not None
    assert store.read("b" * 64, tmp_path) is None

    def stored(record_text):
        path.write_text(record_text)
        return store.read(digest, tmp_path)

    for cut in (0, 1, len(text) // 3, len(text) // 2, len(text) - 2):
        assert stored(text[:cut]) is None
    assert stored(text.replace('"freq"', '"frequency"', 1)) is None
    assert stored("[]") is None
    assert stored("\xff\xfe garbage") is None
    path.write_bytes(b"\xff\xfe\x00")
    assert store.read(digest, tmp_path) is None
    record = json.loads(text)
    for part, name in (("found", "steps"), ("found", "points"), ("cold", "gain"), (None, "folder"), (None, "key")):
        partial = json.loads(text)
        del (partial[part] if part else partial)[name]
        assert stored(json.dumps(partial)) is None, name
    record["key"] = "c" * 64
    assert stored(json.dumps(record)) is None
    record = json.loads(text)
    record["found"]["points"] = [{"band": 12, "fine": 16, "freq": 3e9}, {"band": 12, "fine": 48, "freq": 2.9e9}]
    assert stored(json.dumps(record)) is None


def test_a_record_with_unusable_steps_is_a_miss(tmp_path, monkeypatch):
    found, cold = made_up()
    found["steps"] = {"late": [1e-12], "early": [1e-12], "flip": 0.0}
    monkeypatch.setattr(store, "key", lambda setup, ratio, vdd: ("d" * 64, ["header"]))
    monkeypatch.setattr(store, "folder", lambda: tmp_path)
    store.write("d" * 64, ["header"], found, cold, tmp_path / "old", tmp_path)

    def measure_again(*args):
        raise RuntimeError("measured")

    monkeypatch.setattr(pll, "blocks", measure_again)
    with pytest.raises(RuntimeError, match="measured"):
        pll.measured(None, tmp_path / "new", 0.7, 12, 1, reuse=True)


def test_only_the_loop_takes_the_record(tmp_path, monkeypatch):
    found, cold = made_up()
    monkeypatch.setattr(store, "key", lambda setup, ratio, vdd: ("e" * 64, ["header"]))
    monkeypatch.setattr(store, "folder", lambda: tmp_path / "store")
    store.write("e" * 64, ["header"], found, cold, tmp_path / "old", tmp_path / "store")
    again, cold_again, source = pll.measured(None, tmp_path / "new", 0.7, 12, 1, reuse=True)
    assert source == tmp_path / "old" and cold_again == cold
    assert bits(pll.stand_in_params(again)) == bits(pll.stand_in_params(found))

    runs = []
    monkeypatch.setattr(pll, "blocks", lambda *args: runs.append("blocks") or found)
    monkeypatch.setattr(pll.behaviour, "cold_start", lambda *args: runs.append("cold") or (cold, None, None))
    setup = deck.Setup(header=tmp_path / "header.spice")
    assert pll.measured(setup, tmp_path / "new", 0.7, 12, 1)[2] == tmp_path / "new"
    assert runs == ["blocks", "cold"]
    assert store.read("e" * 64, tmp_path / "store")[2] == str(tmp_path / "new")


def test_a_failed_write_leaves_no_file(tmp_path, monkeypatch):
    found, cold = made_up()

    def full(source, target):
        raise OSError(28, "No space left on device")

    monkeypatch.setattr(store.os, "replace", full)
    with pytest.raises(OSError):
        store.write("f" * 64, ["header"], found, cold, tmp_path / "run", tmp_path)
    assert list(tmp_path.iterdir()) == []


def test_a_record_that_cannot_be_written_leaves_the_result(tmp_path, monkeypatch, capsys):
    found, cold = made_up()
    monkeypatch.setattr(store, "key", lambda setup, ratio, vdd: ("g" * 64, ["header"]))
    monkeypatch.setattr(store, "folder", lambda: tmp_path / "store")
    (tmp_path / "store").write_text("a file where the folder should be")
    monkeypatch.setattr(pll, "blocks", lambda *args: found)
    monkeypatch.setattr(pll.behaviour, "cold_start", lambda *args: (cold, None, None))
    setup = deck.Setup(header=tmp_path / "header.spice")
    assert pll.measured(setup, tmp_path / "run", 0.7, 12, 1, reuse=True) == (found, cold, tmp_path / "run")
    assert "block record not stored" in capsys.readouterr().err
