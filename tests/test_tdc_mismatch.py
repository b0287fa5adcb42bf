import re
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
for path in (ROOT, ROOT / "bench" / "common", ROOT / "bench" / "loop", ROOT / "bench" / "model", ROOT / "bench" / "duty"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import duty  # noqa: E402
import measure  # noqa: E402
import mismatch  # noqa: E402
from model import deck  # noqa: E402

PS = 1e-12
PFD = (ROOT / "spice" / "pfd.sp").read_text()
TDC = (ROOT / "spice" / "tdc.sp").read_text()


def shifts(text):
    return dict(re.findall(r"^(N\w+) .* delvtrand=(\S+)$", text, re.MULTILINE))


def subckt(text, block):
    setup = types.SimpleNamespace(netlist=None)
    return mismatch.subckt_text(setup, block, mismatch.SUBCIRCUITS[block]) if text is None else text


def nominal_steps(first=6 * PS, lsb=7.5 * PS, flip=1 * PS):
    steps = [first + k * lsb for k in range(deck.TDC_LINES)]
    return {"late": list(steps), "early": list(steps), "flip": flip}


def timing(moved=0.0, skew=0.0, error=15 * PS):
    relative = np.arange(1, mismatch.FRONT_STAGES + 1) * 7.5 * PS - 30 * PS
    return {side: {"error": sign * error, "relative": relative + moved, "skew": skew}
            for side, sign in (("late", 1), ("early", -1))}


def levels_for(copy, late, early):
    """Codes and lead as the logic samples them, for one copy."""
    found = {}
    for side, count, lead in (("late", late, True), ("early", early, False)):
        for i in range(deck.TDC_LINES):
            found[f"{side}_t{i}_{copy}"] = 0.7 if i < count else 0.0
        found[f"{side}_lead_{copy}"] = 0.7 if lead else 0.0
    return found


def transistors(text):
    return sum(1 for line in text.splitlines() if line[:1] in ("N", "n"))


FRONT = subckt(None, "tdc")


def test_front_and_tail_hold_every_transistor_of_the_tdc_once():
    tail = mismatch.subckt_text(types.SimpleNamespace(netlist=None), "tdc", "tdc_tail")
    names = [line.split()[0] for text in (FRONT, tail) for line in text.splitlines() if line[:1] == "N"]
    assert sorted(names) == sorted(line.split()[0] for line in TDC.splitlines() if line[:1] == "N")
    assert len(names) == len(set(names)) == 284
    whole = mismatch.subckt_text(types.SimpleNamespace(netlist=None), "tdc")
    assert "tdc_front" in whole and "tdc_tail" in whole and transistors(whole) == 0


def test_every_transistor_takes_a_shift():
    for block, count in (("pfd", transistors(PFD)), ("tdc", transistors(FRONT))):
        text, shifted = mismatch.with_mismatch(subckt(None, block), block, 3, 0.02)
        assert shifted == count
        assert len(shifts(text)) == count
        assert text.splitlines()[0].split()[1] == f"{block}_seed3"
        assert text.rstrip().endswith(f".ends {block}_seed3")
        assert "$" not in text


def test_shifts_follow_the_duty_benchs_draw():
    text, _ = mismatch.with_mismatch(subckt(None, "pfd"), "pfd", 7, 0.02)
    reference, _ = duty.with_mismatch(PFD, 7, 0.02, ["pfd"])
    assert shifts(text) == shifts(reference)


def test_shifts_are_fixed_by_the_seed_and_spread_by_sigma():
    first = shifts(mismatch.with_mismatch(subckt(None, "tdc"), "tdc", 1, 0.02)[0])
    again = shifts(mismatch.with_mismatch(subckt(None, "tdc"), "tdc", 1, 0.02)[0])
    other = shifts(mismatch.with_mismatch(subckt(None, "tdc"), "tdc", 2, 0.02)[0])
    assert first == again
    assert first != other
    values = np.array([float(value) for value in first.values()])
    assert 0.015 < np.std(values) < 0.025
    assert abs(np.mean(values)) < 0.005


def test_continued_device_line_fails():
    text = ".subckt pfd vdd vss ref fb up dn\nN1 up ref vss vss nmos_lvt\n+ l=20n nfin=1\n.ends pfd\n"
    with pytest.raises(measure.MeasureError):
        mismatch.with_mismatch(text, "pfd", 1, 0.02)


def test_block_without_transistors_fails():
    with pytest.raises(measure.MeasureError):
        mismatch.with_mismatch(".subckt pfd a b\nR1 a b 1k\n.ends pfd\n", "pfd", 1, 0.02)


def test_missing_subcircuit_fails(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text(".subckt pfd vdd vss ref fb up dn\nN1 up ref vss vss nmos_lvt l=20n nfin=1\n.ends pfd\n")
    with pytest.raises(measure.MeasureError):
        mismatch.subckt_text(types.SimpleNamespace(netlist=netlist), "tdc")


def test_deck_holds_every_copy(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n")
    setup = deck.Setup(header=header)
    text, stop, shifted = mismatch.mismatch_deck(setup, tmp_path, [1, 2], 0.02)
    assert shifted == 2 * (transistors(PFD) + transistors(FRONT))
    assert stop == pytest.approx(mismatch.FIRST + mismatch.PERIOD + mismatch.ERROR + mismatch.READ_AFTER
                                 + mismatch.AFTER_READ)
    last = mismatch.FRONT_STAGES - 1
    for copy in (0, 1, 2):
        assert f"xtdc_{copy} vdd 0 up_{copy} dn_{copy} p_{copy} " in text
        assert f".meas tran late_t{last}_{copy} " in text and f".meas tran early_lead_{copy} " in text
        assert f"late_t{last + 1}_{copy}" not in text
    assert "tdc_front\n" in text
    assert "pfd_seed2" in text and "tdc_seed1" in text
    copies = (tmp_path / "copies.sp").read_text()
    assert copies.count(".subckt pfd_seed") == 2 and copies.count(".subckt tdc_seed") == 2


def test_seed_steps_move_by_the_timing():
    nominal = nominal_steps()
    timings = {0: timing(), 1: timing(moved=2 * PS, skew=1 * PS), 2: timing(moved=-1 * PS)}
    steps = mismatch.seed_steps(nominal, timings, [1, 2])
    assert steps[0]["seed"] == 1
    assert len(steps[0]["late"]) == deck.TDC_LINES
    assert np.allclose(steps[0]["late"], np.array(nominal["late"]) + 2 * PS)
    assert np.allclose(steps[1]["early"], np.array(nominal["early"]) - 1 * PS)
    assert steps[0]["flip"] == pytest.approx(nominal["flip"] + 1 * PS)
    assert steps[1]["flip"] == pytest.approx(nominal["flip"])


def test_codes_that_follow_the_positions_pass():
    steps = mismatch.seed_steps(nominal_steps(), {0: timing(), 1: timing()}, [1])
    # 17 ps lies between 13.5 ps (step 2) and 21 ps (step 3)
    levels = levels_for(1, 2, 2)
    assert mismatch.check_codes(steps, {1: timing(error=17 * PS)}, levels, 0.35) == []


def test_codes_past_the_front_read_as_its_full_code():
    steps = mismatch.seed_steps(nominal_steps(), {0: timing(), 1: timing()}, [1])
    assert mismatch.check_codes(steps, {1: timing(error=40 * PS)}, levels_for(1, 5, 5), 0.35) == []


def test_code_off_the_positions_is_a_miss():
    steps = mismatch.seed_steps(nominal_steps(), {0: timing(), 1: timing()}, [1])
    # 4 ps lies before step 1 at 6 ps
    misses = mismatch.check_codes(steps, {1: timing(error=4 * PS)}, levels_for(1, 0, 1), 0.35)
    assert [(miss["side"], miss["read"], miss["predicted"]) for miss in misses] == [("early", 1, 0)]
    assert misses[0]["distance"] == pytest.approx(2 * PS)


def test_wrong_lead_is_a_miss():
    steps = mismatch.seed_steps(nominal_steps(), {0: timing(), 1: timing()}, [1])
    levels = levels_for(1, 2, 2)
    levels["late_lead_1"] = 0.0
    assert len(mismatch.check_codes(steps, {1: timing(error=17 * PS)}, levels, 0.35)) == 1


def test_code_near_a_step_is_tolerated():
    # 6.5 ps sits 0.5 ps past step 1 at 6 ps, within the samplers' tolerance
    steps = mismatch.seed_steps(nominal_steps(), {0: timing(), 1: timing()}, [1])
    assert mismatch.check_codes(steps, {1: timing(error=6.5 * PS)}, levels_for(1, 0, 1), 0.35) == []


def test_extremes_rank_by_the_first_step_in_lsb():
    steps = []
    for seed, first in ((1, 6 * PS), (2, 3 * PS), (3, 11 * PS), (4, 7 * PS)):
        found = nominal_steps(first=first)
        found["seed"] = seed
        steps.append(found)
    chosen = mismatch.extremes(steps)
    assert chosen["low"]["seed"] == 2 and chosen["high"]["seed"] == 3
    assert mismatch.first_step(steps[2]) == pytest.approx(11 / 7.5)


def test_spread_of_every_position():
    steps = []
    for seed, first in ((1, 5 * PS), (2, 7 * PS)):
        found = nominal_steps(first=first)
        found["seed"] = seed
        steps.append(found)
    table = mismatch.spread(steps)
    mean, sigma, low, high = table["late"][0]
    assert (mean, low, high) == pytest.approx((6 * PS, 5 * PS, 7 * PS))
    assert sigma == pytest.approx(np.sqrt(2) * PS)
    assert len(table["early"]) == deck.TDC_LINES
    assert table["flip"][1] == 0.0


def test_settings_from_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_MC_SEEDS", "30")
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "0.02")
    seeds, sigma = mismatch.settings(tmp_path / "absent.spice")
    assert seeds == list(range(1, 31)) and sigma == 0.02


def test_settings_from_the_header(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_MC_SEEDS", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=0.7\n.param vt_sigma=0.02\n.param mc_seeds=30\n")
    assert mismatch.settings(header) == (list(range(1, 31)), 0.02)


@pytest.mark.parametrize("params", ["", ".param vt_sigma=0.02\n", ".param vt_sigma=0\n.param mc_seeds=30\n",
                                    ".param vt_sigma=0.02\n.param mc_seeds=1\n"])
def test_settings_without_seeds_or_sigma_fail(monkeypatch, tmp_path, params):
    monkeypatch.delenv("SIGNOFF_MC_SEEDS", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=0.7\n" + params)
    with pytest.raises(measure.MeasureError):
        mismatch.settings(header)


def fake_run(steps, misses=()):
    def run(setup, folder, nominal, seeds, sigma):
        return steps, {"misses": list(misses), "vdd": 0.7}
    return run


def seeded_steps():
    steps = []
    for seed, first in ((1, 6 * PS), (2, 3 * PS), (3, 11 * PS)):
        found = nominal_steps(first=first)
        found["seed"] = seed
        steps.append(found)
    return steps


def test_seed_figures_calibrate_each_extreme(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_MC_SEEDS", "3")
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "0.02")
    monkeypatch.setattr(mismatch, "run", fake_run(seeded_steps()))
    calls = []

    def calibrate(blocks, name, vdd):
        calls.append((name, blocks["steps"]["seed"], vdd, blocks["other"]))
        return (6e6, 0.8) if name == "seed_low" else (11e6, 1.9)

    found = {"steps": nominal_steps(), "other": "kept"}
    figures, _ = mismatch.seed_figures(types.SimpleNamespace(header=tmp_path / "h"), tmp_path, found, calibrate)
    assert calls == [("seed_low", 2, 0.7, "kept"), ("seed_high", 3, 0.7, "kept")]
    assert figures["bw_seed_low_mhz"] == pytest.approx(6.0)
    assert figures["peaking_seed_high_db"] == pytest.approx(1.9)
    assert figures["bw_mismatch_min_mhz"] == pytest.approx(6.0)
    assert figures["bw_mismatch_max_mhz"] == pytest.approx(11.0)
    assert figures["peaking_mismatch_db"] == pytest.approx(1.9)
    assert figures["tdc_first_min_lsb"] == pytest.approx(3 / 7.5)
    assert figures["tdc_first_max_lsb"] == pytest.approx(11 / 7.5)
    assert found["steps"]["late"][0] == 6 * PS


def test_a_seed_that_does_not_lock_is_counted_and_left_out_of_the_bandwidth(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_MC_SEEDS", "3")
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "0.02")
    monkeypatch.setattr(mismatch, "run", fake_run(seeded_steps()))

    def calibrate(blocks, name, vdd):
        return None if name == "seed_low" else (11e6, 1.9)

    figures, _ = mismatch.seed_figures(types.SimpleNamespace(header=tmp_path / "h"), tmp_path,
                                       {"steps": nominal_steps()}, calibrate)
    assert figures["seed_low_locked"] == 0 and figures["seed_high_locked"] == 1
    assert figures["seeds_without_lock"] == 1
    assert "bw_seed_low_mhz" not in figures
    assert figures["bw_mismatch_min_mhz"] == pytest.approx(11.0)
    assert figures["tdc_first_low_seed"] == 2


def test_seed_figures_count_the_code_misses(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_MC_SEEDS", "3")
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "0.02")
    misses = [{"seed": 2, "side": "late", "read": 4, "predicted": 5, "lead": True, "error": 40 * PS,
               "distance": 2.5 * PS},
              {"seed": 3, "side": "early", "read": 6, "predicted": 5, "lead": False, "error": -41 * PS,
               "distance": 1.9 * PS}]
    monkeypatch.setattr(mismatch, "run", fake_run(seeded_steps(), misses))
    figures, _ = mismatch.seed_figures(types.SimpleNamespace(header=tmp_path / "h"), tmp_path,
                                       {"steps": nominal_steps()}, lambda blocks, name, vdd: (7e6, 1.0))
    assert figures["tdc_code_misses"] == 2
    assert figures["tdc_miss_ps"] == pytest.approx(2.5)
    assert "seed 2 late: read 4 at +40.00 ps, predicted 5, 2.50 ps" in capsys.readouterr().err


def test_model_figures_carry_the_extreme_seeds(monkeypatch, tmp_path):
    import behaviour
    import oscillator
    import pll
    import zdomain

    monkeypatch.setenv("SIGNOFF_MC_SEEDS", "3")
    monkeypatch.setenv("SIGNOFF_VT_SIGMA", "0.02")
    monkeypatch.setattr(mismatch, "run", fake_run(seeded_steps()))
    gains = {"cold_seed_low": 200, "cold_seed_high": 300}
    calls = []

    def cold_start(setup, folder, ratio, vdd):
        calls.append((Path(folder).name, setup.params["tdc_late0"], vdd))
        return {"gain": gains[Path(folder).name], "band": 12, "word": 37.25}, None, None

    monkeypatch.setattr(behaviour, "cold_start", cold_start)
    points = [{"band": band, "fine": fine, "freq": 250e6 * 12 * np.sqrt(deck.units(band, fine) / deck.units(12, 37.25))}
              for band, fine in [(16, 32), (12, 16), (12, 32), (12, 48)]]
    found = {"curve": oscillator.Curve(points), "k_fine": 1.9e6, "divider": {"delay": 15e-12},
             "steps": nominal_steps(first=6 * PS)}
    setup = types.SimpleNamespace(header=tmp_path / "header.spice", netlist=None, cosim=tmp_path / "logic.so",
                                  osdi=tmp_path / "dco.osdi")
    cold = {"gain": 256, "band": 12, "word": 37.25, "lock_s": 6e-6}
    figures = pll.model_figures(found, cold, 12, tmp_path, setup, types.SimpleNamespace(no_jitter=True))

    assert calls == [("cold_seed_low", pytest.approx(3 * PS), 0.7), ("cold_seed_high", pytest.approx(11 * PS), 0.7)]
    for name, gain in (("low", 200), ("high", 300)):
        seeded = {**found, "steps": mismatch.extremes(seeded_steps())[name]}
        expected = zdomain.response(pll.calibrated_loop(seeded, gain, 12, found["curve"].fine_step(12, 37.25)))
        assert figures[f"bw_seed_{name}_mhz"] == pytest.approx(expected[0] / 1e6)
        assert figures[f"peaking_seed_{name}_db"] == pytest.approx(expected[1])
    assert figures["bw_mismatch_max_mhz"] > figures["bw_mhz"] > figures["bw_mismatch_min_mhz"]


def test_subcircuits_come_from_the_signoff_netlist(tmp_path):
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n" + PFD + "\n" + TDC)
    setup = types.SimpleNamespace(netlist=netlist)
    for block, text in (("pfd", PFD), ("tdc", FRONT)):
        name = mismatch.SUBCIRCUITS[block]
        found = mismatch.subckt_text(setup, block, name)
        assert found.startswith(f".subckt {name} ") and found.endswith(f".ends {name}")
        assert transistors(found) == transistors(text)
