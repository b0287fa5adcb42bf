import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "bands"))
import ratio  # noqa: E402

sys.path.insert(0, str(ROOT / "bench" / "duty"))
import duty  # noqa: E402

NETWORK = ratio.block((ROOT / "spice" / "wtrn.sp").read_text(), "wtrn")


def ideal(fine=1e-5, medium=None, coarse=None):
    current = {f"f{k}": fine for k in range(63)}
    current.update({f"m{k}": 42 * fine if medium is None else medium for k in range(7)})
    current.update({f"c{k}": 336 * fine if coarse is None else coarse for k in range(3)})
    return current


def log_of(current, name="xs03"):
    return "\n".join(f"@r.{name}.r{element}[i] = {value:.12e}" for element, value in current.items()) + "\n"


def shifts(text):
    return [float(word.split("=")[1]) for word in text.split() if word.startswith("delvtrand=")]


def test_block_takes_one_subcircuit():
    assert NETWORK.splitlines()[0].split()[:2] == [".subckt", "wtrn"]
    assert NETWORK.rstrip().endswith(".ends wtrn")
    text = "* two\n.subckt inv a y\nNp y a vdd vdd pmos_lvt\n.ends\n.subckt buf a y\n.ends buf\n"
    assert ratio.block(text, "inv") == ".subckt inv a y\nNp y a vdd vdd pmos_lvt\n.ends\n"
    with pytest.raises(ratio.RatioError, match="0 definitions"):
        ratio.block(text, "nokit")
    with pytest.raises(ratio.RatioError, match="2 definitions"):
        ratio.block(text + text, "inv")
    with pytest.raises(ratio.RatioError, match="no .ends"):
        ratio.block(".subckt inv a y\nNp y a vdd vdd pmos_lvt\n", "inv")


def test_seeded_network_shifts_every_transistor_as_the_duty_bench_does():
    text, count = ratio.seeded(NETWORK, 3, 0.02)
    assert count == 224
    assert len(shifts(text)) == 224
    assert text.splitlines()[0].split()[:2] == [".subckt", "wtrn_s03"]
    assert text.rstrip().endswith(".ends wtrn_s03")
    reference, _ = duty.with_mismatch(NETWORK, 3, 0.02, {"wtrn"})
    assert shifts(text) == shifts(reference)
    assert shifts(ratio.seeded(NETWORK, 4, 0.02)[0]) != shifts(text)
    with pytest.raises(ratio.RatioError):
        ratio.seeded(NETWORK.replace("wtrn", "nokit"), 3, 0.02)


def test_decks_hold_vreg_and_switch_every_line_on():
    nominal = ratio.deck(NETWORK, 0.7, 0.281, None)
    seed = ratio.deck(NETWORK, 0.7, 0.281, 7, 0.02)
    assert nominal.startswith("* ") and seed.startswith("* ")
    assert "Vreg vreg 0 0.281" in nominal
    assert "delvtrand" not in nominal and len(shifts(seed)) == 224
    line = [line for line in seed.splitlines() if line.startswith("xs07 ")][0].split()
    assert line[1:4] == ["vdd", "0", "vreg"] and line[-1] == "wtrn_s07"
    assert line[4:-1] == ["on"] * 74
    assert [line for line in nominal.splitlines() if line.startswith("xnominal ")][0].endswith(" wtrn")
    probes = [word for line in seed.splitlines() if line.startswith("print ") for word in line.split()[1:]]
    assert sorted(probes) == sorted(f"@r.xs07.r{element}[i]" for element in ratio.ELEMENTS)


def test_nodeset_guesses_inner_nodes_only():
    line = ratio.nodeset(NETWORK, "xs01", 0.7, 0.28)
    guesses = dict(word.split("=") for word in line.split()[1:])
    assert guesses["v(xs01.vsw)"] == "0.685"
    assert float(guesses["v(xs01.xm3)"]) == pytest.approx(0.28 + 0.9 * (0.685 - 0.28))
    assert guesses["v(xs01.gf40)"] == "0"
    assert len(guesses) == 3 + 2 * (3 + 7 + 63)
    assert not any(name in guesses for name in ("v(xs01.vreg)", "v(xs01.vdd)", "v(xs01.f3)", "v(xs01.en)"))


def test_currents_read_back_and_garbled_logs_fail():
    current = ideal()
    assert ratio.read_currents(log_of(current), 3) == pytest.approx(current)
    assert ratio.read_currents(log_of(current, "xnominal"), None) == pytest.approx(current)
    lines = log_of(current).splitlines()
    with pytest.raises(ratio.RatioError, match="no current of f17"):
        ratio.read_currents("\n".join(line for line in lines if ".rf17[" not in line), 3)
    with pytest.raises(ratio.RatioError, match="twice"):
        ratio.read_currents("\n".join(lines + lines[:1]), 3)
    with pytest.raises(ratio.RatioError, match="where xs03 was run"):
        ratio.read_currents(log_of(current, "xs04"), 3)
    for bad in ("-1.0e-05", "0.0", "nan", "1.0e-05x"):
        text = "\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0] + " " + bad] + lines[6:])
        with pytest.raises(ratio.RatioError):
            ratio.read_currents(text, 3)
    with pytest.raises(ratio.RatioError):
        ratio.read_currents("", 3)


def test_ideal_network_steps_by_its_ratio_at_both_rails():
    steps = ratio.rail_steps(ideal())
    assert set(steps) == {"top", "bottom"}
    for row in steps.values():
        assert len(row) == 31
        assert row == pytest.approx([42.0] * 31)
    assert ratio.rail_steps(ideal(medium=84e-5, coarse=672e-5))["top"] == pytest.approx([84.0] * 31)


def test_step_takes_the_element_that_switches_on():
    current = ideal()
    current["m3"] = 43e-5
    current["c1"] = 337e-5
    row = ratio.rail_steps(current)["top"]
    assert row[3] == row[11] == row[19] == pytest.approx(43)
    assert row[2] == row[4] == pytest.approx(42)
    assert row[7] == pytest.approx(336 - 6 * 42 - 43)
    assert row[15] == pytest.approx(337 - 6 * 42 - 43)
    assert row[23] == pytest.approx(336 - 6 * 42 - 43)


def test_each_rail_takes_the_fine_elements_it_replaces():
    current = ideal()
    for k in range(21, 63):
        current[f"f{k}"] = 1.05e-5
    steps = ratio.rail_steps(current)
    assert steps["top"] == pytest.approx([42 / 1.05] * 31)
    assert steps["bottom"] == pytest.approx([42 / ((21 + 21 * 1.05) / 42)] * 31)


def test_figures_take_the_worst_seed_in_either_order():
    low = ideal()
    low["m5"] = 41.4e-5
    high = ideal()
    high["c2"] = 338e-5
    for first, second in ((low, high), (high, low)):
        result = ratio.figures({None: ideal(), 1: first, 2: second})
        assert result["mc_seeds"] == 2
        assert result["mc_step_deviation_codes"] == pytest.approx(2.0)
        assert result["mc_step_deviation_signed_codes"] == pytest.approx(2.0)
        assert result["mc_step_deviation_band"] == 23
        assert result["mc_step_deviation_seed"] == (1 if first is high else 2)
        assert result["mc_step_deviation_coarse_codes"] == pytest.approx(2.0)
        assert result["mc_step_deviation_medium_codes"] == pytest.approx(0.6)
        assert result["mc_step_min_codes"] == pytest.approx(41.4)
        assert result["mc_step_max_codes"] == pytest.approx(44.0)
        assert result["mc_step_difference_codes"] == pytest.approx(2.0)
        assert result["mc_step_difference_band"] in (23, 24)
    falling = ideal(coarse=333e-5)
    falling["m2"] = 39e-5
    result = ratio.figures({None: ideal(), 4: falling})
    assert result["mc_step_deviation_signed_codes"] == pytest.approx(-3.0)
    assert result["mc_step_deviation_band"] == 2
    assert result["mc_step_min_codes"] == pytest.approx(39.0)


def test_deviation_is_taken_from_the_nominal_network():
    nominal = ideal(medium=42.5e-5)
    result = ratio.figures({None: nominal, 1: dict(nominal), 2: dict(nominal)})
    assert result["mc_step_nominal_max_codes"] == pytest.approx(42.5)
    assert result["mc_step_nominal_min_codes"] == pytest.approx(336 - 7 * 42.5)
    assert result["mc_step_deviation_codes"] == pytest.approx(0, abs=1e-9)
    assert result["mc_step_difference_codes"] == pytest.approx(42.5 - (336 - 7 * 42.5))


def test_figures_need_a_nominal_network_and_a_seed():
    with pytest.raises(ratio.RatioError, match="nominal"):
        ratio.figures({1: ideal()})
    with pytest.raises(ratio.RatioError, match="seed"):
        ratio.figures({None: ideal()})
