#!/usr/bin/env python3
"""Cells and flops of every module of the logic, from a Yosys generic synthesis with the hierarchy kept."""

import argparse
import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ROOT / "rtl" / "logic.f"
TOP = "paltick_logic"
FLOP = re.compile(r"^\$_(DFF|DFFE|SDFF|SDFFE|SDFFCE|DFFSR|DFFSRE|ALDFF|ALDFFE|DLATCH|DLATCHSR|SR)_[NP01]+_$")
GATE = re.compile(r"^\$_[A-Z0-9_]+_$")


class SizeError(Exception):
    pass


def source_list():
    names = [line.strip() for line in SOURCES.read_text().splitlines()
             if line.strip() and not line.strip().startswith("#")]
    missing = [name for name in names if not (ROOT / name).is_file()]
    if missing:
        raise SizeError(f"missing sources: {' '.join(missing)}")
    return [str(ROOT / name) for name in names]


def synthesise(work):
    yosys = shutil.which("yosys")
    if not yosys:
        raise SizeError("yosys not found")
    report = work / "stat.json"
    script = (f"read_slang --keep-hierarchy {' '.join(source_list())}; synth -top {TOP}; "
              f"tee -q -o {report} stat -json")
    log = work / "yosys.log"
    with log.open("w") as stream:
        result = subprocess.run([yosys, "-p", script], stdout=stream, stderr=subprocess.STDOUT,
                                timeout=600)
    if result.returncode != 0 or not report.is_file():
        tail = "\n".join(log.read_text().splitlines()[-20:])
        raise SizeError(f"yosys failed with code {result.returncode}\n{tail}")
    warnings = [line for line in log.read_text().splitlines()
                if line.startswith("Warning:") or line.startswith("ERROR")]
    return json.loads(report.read_text()), warnings


def module_name(key):
    """Module and instance path from a name such as \\kcal$paltick_logic.calibration."""
    name = key.lstrip("\\")
    module, _, path = name.partition("$")
    return module, path or module


def tally(report):
    """Own cells, own flops and the submodules of every module."""
    modules = report.get("modules")
    if not modules:
        raise SizeError("the report lists no module")
    names = set(modules)
    table = {}
    for key, figures in modules.items():
        cells = flops = 0
        children = []
        for kind, number in figures["num_cells_by_type"].items():
            if kind in names or "\\" + kind.lstrip("\\") in names:
                children.extend(["\\" + kind.lstrip("\\")] * number)
            elif GATE.match(kind):
                cells += number
                if FLOP.match(kind):
                    flops += number
            else:
                raise SizeError(f"{key}: cell type {kind} is neither a gate nor a module")
        table[key] = (cells, flops, children)
    return table


def totals(table, key):
    cells, flops, children = table[key]
    for child in children:
        below = totals(table, child)
        cells += below[0]
        flops += below[1]
    return cells, flops


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--keep", type=Path, help="folder for the Yosys log and report")
    arguments = parser.parse_args()

    try:
        if arguments.keep:
            arguments.keep.mkdir(parents=True, exist_ok=True)
            report, warnings = synthesise(arguments.keep)
        else:
            with tempfile.TemporaryDirectory() as folder:
                report, warnings = synthesise(Path(folder))
        table = tally(report)
        tops = [key for key in table if module_name(key)[0] == TOP]
        if len(tops) != 1:
            raise SizeError(f"{len(tops)} top modules named {TOP}")
    except (SizeError, OSError, ValueError, KeyError, subprocess.TimeoutExpired) as error:
        print(f"size: {error}", file=sys.stderr)
        return 1

    rows = []
    for key in table:
        module, path = module_name(key)
        cells, flops, _ = table[key]
        with_below = totals(table, key)
        rows.append((path, module, cells, flops, *with_below))
    rows.sort(key=lambda row: row[0])

    header = ("instance", "module", "cells", "flops", "total cells", "total flops")
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    print("  ".join(f"{header[i]:<{widths[i]}}" if i < 2 else f"{header[i]:>{widths[i]}}"
                    for i in range(len(header))))
    for row in rows:
        print("  ".join(f"{row[i]:<{widths[i]}}" if i < 2 else f"{row[i]:>{widths[i]}}"
                        for i in range(len(row))))
    cells, flops = totals(table, tops[0])
    print(f"logic_cells = {cells}")
    print(f"logic_flops = {flops}")
    print(f"yosys_warnings = {len(warnings)}")
    for line in warnings:
        print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
