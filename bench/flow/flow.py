#!/usr/bin/env python3
"""Physical flow of paltick_logic on ASAP7 through OpenROAD-flow-scripts, and its timing, routing and power."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
STAGE_DIRS = ("asap7", "paltick_logic", "base")
CORNERS = ("slow", "fast")
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}

ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.?\d*)\s+(-?\d+\.?\d*)\s+(-?\d+\.?\d*) \((MET|VIOLATED)\)$")
GROUP = re.compile(r"^[a-z_]+/[a-z_]+ group \S.*$")
TABLE_LINES = (re.compile(r"^Required\s+Actual$"), re.compile(r"^Endpoint\s+Delay\s+Delay\s+Slack$"),
               re.compile(r"^-+$"))


class FlowError(Exception):
    pass


def stage_dir(kind, work=WORK):
    return work / kind / Path(*STAGE_DIRS)


def time_scale_ns(text):
    """Nanoseconds per time unit, from report_units."""
    found = re.findall(r"^\s*time\s+(\d*\.?\d*)\s*(fs|ps|ns)\s*$", text, re.M)
    if len(found) != 1:
        raise FlowError("the report gives no single time unit")
    number, unit = found[0]
    return (float(number) if number else 1.0) * TIME_UNITS_NS[unit]


def split_sections(text):
    """Text after each 'section NAME' line, by name."""
    sections = {}
    name = None
    for line in text.splitlines():
        match = re.match(r"^section (.+)$", line.strip())
        if match:
            name = match.group(1)
            if name in sections:
                raise FlowError(f"section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return sections


def worst_endpoint_slack(lines, name):
    """Least slack over the path groups of one report_checks -format end section."""
    slacks = []
    for raw in lines:
        line = raw.strip()
        if not line or GROUP.match(line) or any(pattern.match(line) for pattern in TABLE_LINES):
            continue
        match = ENDPOINT.match(line)
        if not match:
            raise FlowError(f"section {name}: unreadable line: {line}")
        required, actual, slack = (float(match.group(i)) for i in (3, 4, 5))
        if match.group(6) != ("MET" if slack >= 0 else "VIOLATED"):
            raise FlowError(f"section {name}: slack and verdict disagree: {line}")
        slacks.append(slack)
    if not slacks:
        raise FlowError(f"section {name}: no endpoint")
    return min(slacks)


def parse_timing(text):
    """Worst setup and hold slack in ns over the slow and fast corners, and each corner's figure."""
    scale = time_scale_ns(text)
    sections = split_sections(text)
    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = f"{check} {corner}"
            if name not in sections:
                raise FlowError(f"section {name} is missing")
            figures[f"{check}_slack_{corner}_ns"] = worst_endpoint_slack(sections[name], name) * scale
        figures[f"{check}_slack_ns"] = min(figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS)
    if "design" not in sections:
        raise FlowError("section design is missing")
    area = re.findall(r"^Design area (\d+\.?\d*) um\^2 (\d+\.?\d*)% utilization\.$",
                      "\n".join(line.strip() for line in sections["design"]), re.M)
    if len(area) != 1:
        raise FlowError("section design: no design area")
    figures["area_um2"] = float(area[0][0])
    figures["utilization_pct"] = float(area[0][1])
    figures["cells"] = count_cells(sections["design"])
    return figures


def parse_power(text):
    """Total power in mW from report_power, which prints watts."""
    sections = split_sections(text)
    if "power" not in sections:
        raise FlowError("section power is missing")
    lines = sections["power"]
    if not any("(Watts)" in line for line in lines):
        raise FlowError("section power: no power table in watts")
    totals = [line.split() for line in lines if line.strip().startswith("Total")]
    if len(totals) != 1:
        raise FlowError("section power: no single Total line")
    fields = totals[0]
    try:
        internal, switching, leakage, total = (float(value) for value in fields[1:5])
    except (ValueError, IndexError):
        raise FlowError(f"section power: unreadable Total line: {' '.join(fields)}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError("section power: the parts do not add up to the total")
    return total * 1e3


def parse_route_log(text):
    """Violations left by the detailed router: its last count, once routing has completed."""
    counts = re.findall(r"Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("the route log holds no violation count")
    if not re.search(r"Complete detail routing\.", text):
        raise FlowError("the route log does not show the detailed routing completed")
    return int(counts[-1])


def parse_drc_report(text):
    """Violations listed in the router's drc report."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def count_cells(lines):
    """Standard cells from report_cell_usage, fillers and taps left out."""
    rows = {}
    for line in lines:
        match = re.match(r"^\s+(\S.*?)\s+(\d+)\s+(\d+\.?\d*)\s*$", line)
        if match:
            rows[match.group(1)] = int(match.group(2))
    if "Total" not in rows:
        raise FlowError("section design: no cell usage total")
    if sum(rows.values()) != 2 * rows["Total"]:
        raise FlowError("section design: the cell usage rows do not add up to the total")
    physical = sum(count for name, count in rows.items() if re.match(r"^(Fill|Tap|Endcap)", name))
    return rows["Total"] - physical


def flow_variable(name):
    result = subprocess.run(
        ["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"print-{name}"],
        capture_output=True, text=True, check=False)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode or not match or not match.group(1).strip():
        raise FlowError(f"the flow does not define {name}")
    return match.group(1).strip()


def run_flow(cores):
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(WORK / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, check=False).returncode
    if status:
        raise FlowError(f"the flow failed with status {status}; see {WORK / 'flow.log'}")


def run_openroad(script, report, environment):
    with open(report, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], stdout=output,
                                stderr=subprocess.STDOUT, env=environment, check=False).returncode
    if status:
        raise FlowError(f"{script.name} failed with status {status}; see {report}")
    return report.read_text()


def measure():
    results = stage_dir("results")
    reports = stage_dir("reports")
    logs = stage_dir("logs")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds"):
        if not (results / name).is_file():
            raise FlowError(f"the flow made no {name}")

    # the corners come from the platform's lists, so that a slip in the flow's own corner set-up shows
    environment = dict(os.environ, FLOW_RESULTS=str(results), PALTICK_SDC=str(ROOT / "flow" / "constraint.sdc"),
                       SLOW_LIB_FILES=flow_variable("WC_NLDM_LIB_FILES"),
                       FAST_LIB_FILES=flow_variable("BC_NLDM_LIB_FILES"),
                       TYPICAL_LIB_FILES=flow_variable("TC_NLDM_LIB_FILES"))
    figures = parse_timing(run_openroad(ROOT / "flow" / "sta.tcl", reports / "paltick_timing.rpt", environment))
    figures["power_mw"] = parse_power(run_openroad(ROOT / "flow" / "power.tcl", reports / "paltick_power.rpt",
                                                   environment))

    route_log = logs / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"{route_log} is missing")
    violations = parse_route_log(route_log.read_text())
    drc_report = reports / "5_route_drc.rpt"
    if drc_report.is_file() and parse_drc_report(drc_report.read_text()) != violations:
        raise FlowError(f"{drc_report.name} and the route log disagree on the violation count")
    if violations and not drc_report.is_file():
        raise FlowError(f"{drc_report.name} is missing")
    figures["violations"] = violations
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "4")))
    parser.add_argument("--measure-only", action="store_true", help="read the last run in build/flow")
    args = parser.parse_args()
    try:
        if not args.measure_only:
            run_flow(args.cores)
        figures = measure()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"power_mw = {figures['power_mw']:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
