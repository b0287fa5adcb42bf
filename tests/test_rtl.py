import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import zdomain  # noqa: E402

LOGIC = (ROOT / "rtl/logic.f").read_text().split()
LOGIC_WRAPPER = "rtl/paltick_logic_cosim.sv"
FILTER = ["rtl/dlf.sv", "rtl/dsm.sv"]


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not installed")
    return path


def chosen_codes():
    loop = zdomain.choose(k_fine=zdomain.K_FINE_TYPICAL, t_lsb=zdomain.T_LSB_TYPICAL)
    return zdomain.to_fixed(loop.kp, loop.ki)


def compile_bench(tmp_path, benches, top, sources, defines=()):
    binary = tmp_path / top
    files = [str(ROOT / name) for name in [*benches, *sources]]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *defines, *files],
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    return binary


def run_bench(tmp_path, benches, top, sources, defines=(), plusargs=(), timeout=300):
    binary = compile_bench(tmp_path, benches, top, sources, defines)
    result = subprocess.run([tool("vvp"), "-n", str(binary), *plusargs],
                            capture_output=True, text=True, timeout=timeout)
    summary = re.search(rf"^{top}: (\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, f"no summary line\n{result.stdout}\n{result.stderr}"
    passed, failed = int(summary.group(1)), int(summary.group(2))
    assert failed == 0 and result.returncode == 0, result.stdout
    return passed


def test_filter_and_modulator_bench(tmp_path):
    assert run_bench(tmp_path, ["tb/dlf_dsm_tb.sv"], "dlf_dsm_tb", FILTER) >= 110


def vectors(kp_code, ki_code, cycles, seed, scales=(256,)):
    """Stimulus and the model's expected word and fine code, one row per rising edge."""
    generator = random.Random(seed)
    logic = zdomain.Logic(kp_code, ki_code, 520)
    rows = []
    modes = ["reset", "random", "top", "small", "hold", "bottom", "random", "reset", "hold", "small"]
    segment, start, length = -1, 0, 0
    for k in range(cycles):
        if k - start == length:
            segment += 1
            mode = modes[segment % len(modes)]
            start, length = k, 500 if mode in ("top", "bottom") else 120
            if mode == "reset":
                logic.preset = generator.randrange(1024)
            logic.scale = generator.choice(scales)
        reset = mode == "reset" and k - start < 3
        track = mode != "hold"
        if mode == "top":
            count, lead = generator.choice([16, 16, 9]), True
        elif mode == "bottom":
            count, lead = generator.choice([16, 16, 9]), False
        elif mode == "small":
            count, lead = generator.randrange(3), generator.random() < 0.5
        else:
            count, lead = generator.randrange(17), generator.random() < 0.5
        word, fine = logic.step(count, lead, reset=reset, track=track)
        scale = f" {logic.scale}" if len(scales) > 1 else ""
        rows.append(f"{int(reset)} {int(track)} {count} {int(lead)} {logic.preset}{scale} {word} {fine}")
    return "\n".join(rows) + "\n"


def test_scaled_filter_matches_model(tmp_path):
    path = tmp_path / "vectors.txt"
    path.write_text(vectors(*chosen_codes(), cycles=4000, seed=5, scales=(47, 64, 200, 256, 333, 700, 1024, 4095)))
    assert run_bench(tmp_path, ["tb/dlf_vectors_tb.sv"], "dlf_vectors_tb", FILTER,
                     plusargs=[f"+vectors={path}"]) == 4000


@pytest.mark.parametrize("scale", [4.0, 0.25], ids=["four_times", "quarter"])
def test_filter_with_other_gains_matches_model(tmp_path, scale):
    gains = tuple(round(scale * code) for code in chosen_codes())
    path = tmp_path / "vectors.txt"
    path.write_text(vectors(*gains, cycles=3000, seed=11, scales=(64, 256, 1024)))
    parameters = [f"-Pdlf_vectors_tb.KP={gains[0]}", f"-Pdlf_vectors_tb.KI={gains[1]}"]
    assert run_bench(tmp_path, ["tb/dlf_vectors_tb.sv"], "dlf_vectors_tb", FILTER, parameters,
                     [f"+vectors={path}"]) == 3000


def test_vectors_reach_both_rails():
    text = vectors(*chosen_codes(), cycles=3000, seed=11)
    words = [int(line.split()[5]) for line in text.splitlines()]
    assert 0 in words and 1023 in words


def test_model_integral_stops_at_63():
    logic = zdomain.Logic(*chosen_codes(), 1000)
    for _ in range(400):
        logic.step(16, True)
    assert logic.integral == 63 << zdomain.ACC_FRACTION
    assert logic.step(4, False)[0] < 1008


def test_model_scale_acts_one_edge_late():
    logic = zdomain.Logic(1569, 537, 512)
    logic.scale = 1024
    first = logic.step(4, True)[0]
    logic = zdomain.Logic(1569, 537, 512)
    assert logic.step(4, True)[0] == first
    second = logic.step(4, True)[0]
    logic = zdomain.Logic(1569, 537, 512)
    logic.scale = 1024
    logic.step(4, True)
    assert logic.step(4, True)[0] - first > 4 * (second - first) - 2


@pytest.mark.parametrize("text", ["short", "letter", "empty", None], ids=["short", "letter", "empty", "missing"])
def test_vector_bench_rejects_a_garbled_file(tmp_path, text):
    path = tmp_path / "vectors.txt"
    row = ["0", "1", "3", "1", "520", "256", "523", "32"]
    if text == "short":
        path.write_text(" ".join(row[:-1]) + "\n")
    elif text == "letter":
        path.write_text(" ".join(row[:3] + ["q"] + row[4:]) + "\n")
    elif text == "empty":
        path.write_text("")
    binary = compile_bench(tmp_path, ["tb/dlf_vectors_tb.sv"], "dlf_vectors_tb", FILTER)
    result = subprocess.run([tool("vvp"), "-n", str(binary), f"+vectors={path}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0 and " 0 failed" not in result.stdout


def test_default_gains_are_the_chosen_ones():
    expected = chosen_codes()
    for name in ["rtl/dlf.sv", "rtl/paltick_logic.sv", LOGIC_WRAPPER, "tb/dlf_vectors_tb.sv"]:
        text = (ROOT / name).read_text()
        found = [re.search(rf"parameter int {gain} = (\d+)", text) for gain in ("KP", "KI")]
        assert all(found), f"no KP or KI default in {name}"
        assert tuple(int(match.group(1)) for match in found) == expected, name


@pytest.mark.parametrize("bench,top,sources,least", [
    ("tb/band_tb.sv", "band_tb", ["rtl/band.sv"], 900),
    ("tb/kcal_tb.sv", "kcal_tb", ["rtl/kcal.sv", "rtl/divide.sv"], 141),
    ("tb/lock_tb.sv", "lock_tb", ["rtl/lock.sv"], 39),
    ("tb/regs_tb.sv", "regs_tb", ["rtl/regs.sv"], 62),
    ("tb/fmeter_tb.sv", "fmeter_tb", ["rtl/fmeter.sv", "rtl/qcount.sv"], 183),
], ids=["band", "kcal", "lock", "regs", "fmeter"])
def test_unit_bench(tmp_path, bench, top, sources, least):
    assert run_bench(tmp_path, [bench], top, sources) >= least


def test_sequence_bench(tmp_path):
    assert run_bench(tmp_path, ["tb/sequence_tb.sv", "tb/plant.sv"], "sequence_tb", LOGIC, timeout=900) >= 50


def test_line_hold_bench(tmp_path):
    assert run_bench(tmp_path, ["tb/line_hold_tb.sv", "tb/plant.sv"], "line_hold_tb", LOGIC, timeout=300) >= 21


def corner_run(tmp_path, ratio, fine_hz, lsb_s):
    binary = compile_bench(tmp_path, ["tb/corner_tb.sv", "tb/plant.sv"], "corner_tb", LOGIC)
    result = subprocess.run([tool("vvp"), "-n", str(binary), f"+ratio={ratio}", f"+fine={fine_hz}",
                             f"+lsb={lsb_s}"], capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert {"lock_cycles", "gain_scale", "gain_expected", "status"} <= figures.keys(), result.stdout
    return figures


# the slow corner at N = 12 has the smallest loop gain and the fast corner at N = 8 the largest
@pytest.mark.parametrize("ratio,fine_hz,lsb_s", [(12, 1.05e6, 10.40e-12), (8, 4.29e6, 5.87e-12)],
                         ids=["slow_n12", "fast_n8"])
def test_calibration_at_the_corners(tmp_path, ratio, fine_hz, lsb_s):
    figures = corner_run(tmp_path, ratio, fine_hz, lsb_s)
    assert int(figures["lock_cycles"]) > 0 and int(figures["status"], 16) == 0x0801
    assert abs(int(figures["gain_scale"]) / float(figures["gain_expected"]) - 1) < 0.10
    assert int(figures["band"]) == 16 and abs(float(figures["word"]) - 32) < 1


def reset_test(tmp_path, design):
    binary = tmp_path / "reset_tb"
    files = [str(ROOT / "tb/reset_tb.sv"), *[str(ROOT / name) for name in design]]
    compiled = subprocess.run([tool("iverilog"), "-g2012", "-o", str(binary), *files],
                              capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        return None
    result = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    return int(found[0]) if result.returncode == 0 and len(found) == 1 else None


def test_reset_test_counts_unreset_outputs(tmp_path):
    assert reset_test(tmp_path, ["tests/cases/reset_two_unreset.sv"]) == 2


def test_reset_test_fails_without_the_design(tmp_path):
    assert reset_test(tmp_path, ["rtl/dlf.sv"]) is None


def test_reset_test_runs_on_the_logic():
    result = subprocess.run([tool("make"), "-s", "logic-reset"], cwd=ROOT, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert len(re.findall(r"^unknown_outputs = \d+$", result.stdout, re.MULTILINE)) == 1, result.stdout


def test_lint():
    files = [str(ROOT / source) for source in [*LOGIC, LOGIC_WRAPPER]]
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "--top-module", "paltick_logic_cosim", *files],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr


def test_synthesis(tmp_path):
    script = f"read_slang {' '.join(str(ROOT / name) for name in LOGIC)}; synth -top paltick_logic; stat"
    result = subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "synth.log"), "-p", script],
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    log = (tmp_path / "synth.log").read_text()
    cells = re.findall(r"^\s+(\d+) cells$", log, re.MULTILINE)
    assert cells and int(cells[-1]) > 1000, "no cell count in the synthesis log"


def build_cosim():
    tool("ngspice")
    build = subprocess.run([tool("make"), "-s", "cosim"], cwd=ROOT, capture_output=True, text=True, timeout=1200)
    assert build.returncode == 0, build.stdout + build.stderr


def run_deck(deck, output, stop):
    path = ROOT / output
    path.unlink(missing_ok=True)
    run = subprocess.run([tool("ngspice"), "-b", deck], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0 and path.exists(), run.stdout[-2000:] + run.stderr[-2000:]
    with open(path) as stream:
        names = stream.readline().split()
    data = np.loadtxt(path, skiprows=1)
    assert data[-1, 0] >= stop, "run stopped early"
    return {name: index for index, name in enumerate(names)}, data[:, 0], data > 0.35


def test_logic_cosim_deck():
    build_cosim()
    column, time, high = run_deck("tb/logic_smoke.cir", "build/cosim/logic_smoke.txt", 9.39e-6)

    def value(moment, prefix, width):
        index = np.searchsorted(time, moment)
        return sum(int(high[index, column[f"{prefix}{i}"]]) << i for i in range(width))

    def level(moment, name):
        return bool(high[np.searchsorted(time, moment), column[name]])

    # CTRL reads back its reset value, then RATIO 11 is running before enable
    assert value(26e-9, "r", 16) == 0x0002
    assert value(34e-9, "p", 3) == 3

    # sequencer states in STATUS[11:8], bias 16 cycles ahead of en
    states = [value(moment, "r", 16) >> 8 & 15 for moment in np.arange(34e-9, 9.19e-6, 1e-9)]
    order = [state for k, state in enumerate(states) if k == 0 or state != states[k - 1]]
    assert order == [0, 1, 2, 3, 4, 5, 6, 10], order
    ben_rise = time[np.argmax(high[:, column["ben"]])]
    en_rise = time[np.argmax(high[:, column["en"]])]
    assert abs(en_rise - ben_rise - 64e-9) < 1e-9

    # eleven counts: five of 64 cycles for the search, two of 256 for the slope and four of 128
    # across the coarse boundary
    qen = high[:, column["qen_a"]].astype(int)
    rises, falls = np.nonzero(np.diff(qen) == 1)[0], np.nonzero(np.diff(qen) == -1)[0]
    widths = np.round((time[falls + 1] - time[rises + 1]) / 4e-9).astype(int).tolist()
    assert widths == [64] * 5 + [256] * 2 + [128] * 4, widths

    # band 12 (01100) at N = 11, on the lines and in BAND_NOW
    assert value(9.1e-6, "c", 3) == 0b001 and value(9.1e-6, "m", 7) == 0b0001111
    assert value(9.23e-6, "r", 16) == 12

    # 32 fine codes of 2.1 MHz over 1.024 us, and the band step of 42 codes both ways
    assert value(9.27e-6, "r", 16) in (68, 69)
    assert value(9.31e-6, "r", 16) == 0xA8A8

    # the step at the boundary 15|16, 43 codes in the stand-in, measured and inside its window
    coarse = value(9.35e-6, "r", 16)
    assert coarse >> 10 == 16 and 480 <= coarse & 1023 <= 864, hex(coarse)

    # no tdc, so the loop-gain calibration fails, and the output never turns on
    assert value(9.39e-6, "r", 16) == 0x0A04
    assert not level(9.3e-6, "en") and not level(9.3e-6, "ben")
    assert not np.any(high[:, column["oe"]]) and not np.any(high[:, column["locked"]])
