import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import size  # noqa: E402


def report(modules):
    return {"modules": {name: {"num_cells_by_type": cells} for name, cells in modules.items()}}


def test_flops_and_submodules_are_counted():
    table = size.tally(report({
        "\\top": {"$_AND_": 3, "$_SDFFE_PP0P_": 2, "\\leaf$top.a": 1},
        "\\leaf$top.a": {"$_XOR_": 4, "$_DFF_P_": 1, "$_DLATCH_N_": 1},
    }))
    assert table["\\top"][:2] == (5, 2)
    assert size.totals(table, "\\top") == (11, 4)


def test_unknown_cell_type_fails():
    with pytest.raises(size.SizeError):
        size.tally(report({"\\top": {"$and": 3}}))


def test_logic_table():
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    result = subprocess.run([sys.executable, str(ROOT / "bench/logic/size.py")], capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stderr
    modules = {line.split()[1] for line in result.stdout.splitlines()[1:] if line.startswith("paltick_logic")}
    expected = {Path(name).stem for name in (ROOT / "rtl/logic.f").read_text().split()}
    assert modules == expected
    cells = re.search(r"^logic_cells = (\d+)$", result.stdout, re.M)
    assert cells and int(cells.group(1)) > 0
