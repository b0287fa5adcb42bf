#!/usr/bin/env python3
"""Physical flow of paltick_logic on ASAP7 through OpenROAD-flow-scripts, and its timing, routing and power."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT / "bench" / "logic"))

import logic  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
TABLES = ROOT / "tests" / "cases" / "tables"
STAGE_DIRS = ("asap7", "paltick_logic", "base")
CORNERS = ("slow", "fast")
TIME_UNITS_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0}
VT_SUFFIXES = {"SL": "slvt", "L": "lvt", "R": "rvt", "SRAM": "sram"}

# switching windows of the logic bench's power case, their figures, and the testbench path of the logic
WINDOWS = {"cold": "power_vcd_cold_mw", "locked": "power_vcd_mw"}
BENCH_SCOPE = ("logic_tb", "dut")
SIMULATION_TIMEOUT = 60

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
    """Worst setup and hold slack in ns over the slow and fast corners, each corner's figure, and the size."""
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
    if "threshold" not in sections:
        raise FlowError("section threshold is missing")
    figures.update(count_thresholds(sections["threshold"], figures["cells"]))
    return figures


def count_thresholds(lines, cells):
    """Standard cells of each threshold voltage, from the 'cells VT COUNT' lines of sta.tcl."""
    counts = {}
    for raw in lines:
        line = raw.strip()
        if not line:
            continue
        match = re.match(r"^cells (\S+) (\d+)$", line)
        if not match or match.group(1) not in VT_SUFFIXES:
            raise FlowError(f"section threshold: unreadable line: {line}")
        name = f"cells_{VT_SUFFIXES[match.group(1)]}"
        if name in counts:
            raise FlowError(f"section threshold: {match.group(1)} appears twice")
        counts[name] = int(match.group(2))
    if sum(counts.values()) != cells:
        raise FlowError(f"section threshold: {sum(counts.values())} cells by threshold, {cells} in the cell usage")
    return counts


def parse_power(text, name="power"):
    """Internal, switching, leakage and total power in mW of one report_power section, which prints watts."""
    sections = split_sections(text)
    if name not in sections:
        raise FlowError(f"section {name} is missing")
    lines = sections[name]
    if not any("(Watts)" in line for line in lines):
        raise FlowError(f"section {name}: no power table in watts")
    totals = [line.split() for line in lines if line.strip().startswith("Total")]
    if len(totals) != 1:
        raise FlowError(f"section {name}: no single Total line")
    fields = totals[0]
    try:
        internal, switching, leakage, total = (float(value) for value in fields[1:5])
    except (ValueError, IndexError):
        raise FlowError(f"section {name}: unreadable Total line: {' '.join(fields)}") from None
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise FlowError(f"section {name}: the parts do not add up to the total")
    return {"internal_mw": internal * 1e3, "switching_mw": switching * 1e3, "leakage_mw": leakage * 1e3,
            "total_mw": total * 1e3}


def parse_annotation(text):
    """Pins that read_vcd annotated and pins left to propagation, from section annotation."""
    sections = split_sections(text)
    if "annotation" not in sections:
        raise FlowError("section annotation is missing")
    body = "\n".join(sections["annotation"])
    read = re.findall(r"^Annotated (\d+) pin activities\.$", body, re.M)
    vcd = re.findall(r"^vcd\s+(\d+)$", body, re.M)
    unannotated = re.findall(r"^unannotated\s+(\d+)$", body, re.M)
    if len(read) != 1 or len(vcd) != 1 or len(unannotated) != 1:
        raise FlowError("section annotation: no single count of annotated and unannotated pins")
    annotated = int(vcd[0])
    if int(read[0]) != annotated:
        raise FlowError("section annotation: read_vcd and report_activity_annotation disagree")
    if annotated == 0:
        raise FlowError("section annotation: the VCD annotated no pin")
    return annotated, int(unannotated[0])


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


def parse_window(text, window):
    """Length in ns of one power window of the logic bench, whose checks must all pass."""
    name = f"power_{window}_tt_n12"
    try:
        failures, _ = logic.parse_bench(text, expected=[name])
    except logic.BenchError as error:
        raise FlowError(f"power window {window}: {error}") from None
    if failures:
        raise FlowError(f"power window {window}: {failures} failed checks in the logic bench")
    found = re.findall(rf"^window {name}: (\d+\.?\d*) to (\d+\.?\d*) ns$", text, re.M)
    if len(found) != 1:
        raise FlowError(f"power window {window}: no single window line")
    start, end = (float(value) for value in found[0])
    if end <= start:
        raise FlowError(f"power window {window}: empty window")
    return end - start


def netlist_registers(text):
    """Output pin of every flop and latch of the routed netlist, by instance name."""
    registers = {}
    for master, name in re.findall(r"^\s*((?:DFF|DHL|DLL)\w*_ASAP7_75t_\w+)\s+(\\\S+|\S+)\s*\(", text, re.M):
        registers[name.lstrip("\\")] = "QN" if re.match(r"^DFF\w*QN", master) else "Q"
    if not registers:
        raise FlowError("the routed netlist holds no register")
    return registers


def registers_by_module(registers):
    """Flops and latches of each instance below the top, by the first part of their names."""
    counts = {}
    for instance in registers:
        module = instance.split(".")[0] if "." in instance.split("$")[0] else "top"
        counts[module] = counts.get(module, 0) + 1
    return dict(sorted(counts.items()))


def register_signal(instance):
    """RTL path and bit of the register that synthesis named an instance after, or None."""
    match = re.match(r"^(.+?)(?:\[(\d+)\])?\$_\w+_(?:_\d+)?$", instance)
    if not match:
        return None
    return match.group(1).split("."), int(match.group(2)) if match.group(2) is not None else None


def netlist_vcd(text, registers, scope=BENCH_SCOPE):
    """The bench's VCD in the names of the routed netlist, with the registers found and those not found.

    read_vcd annotates pins only, and the flattened netlist keeps the RTL hierarchy only in the
    names of its registers. Every port and every register output of the logic becomes a one-bit
    variable named after its pin (QN inverted), and time counts from the start of the dump."""
    header, _, body = text.partition("$enddefinitions")
    timescale = re.search(r"\$timescale\s+(\S+)\s*(\S*)\s+\$end", header)
    if not body or not timescale:
        raise FlowError("the VCD has no timescale or no $enddefinitions")
    variables = vcd_variables(header, scope)

    # pins to annotate, each as (name, code, bit, inverted)
    pins = []
    for key, (code, width, low) in variables.items():
        if len(key) == 1:
            pins += [(f"{key[0]}[{low + bit}]" if width > 1 else key[0], code, bit, False) for bit in range(width)]
    missing = []
    for instance, output in sorted(registers.items()):
        signal = register_signal(instance)
        entry = variables.get(tuple(signal[0])) if signal else None
        bit = None
        if entry is not None:
            code, width, low = entry
            bit = 0 if signal[1] is None else signal[1] - low
        if bit is None or not 0 <= bit < width:
            missing.append(instance)
            continue
        pins.append((f"{instance}/{output}", code, bit, output == "QN"))

    # value changes of each pin
    by_code = {}
    for index, (_, code, _, _) in enumerate(pins):
        by_code.setdefault(code, []).append(index)
    widths = {code: width for code, width, _ in variables.values()}
    identifiers = [vcd_identifier(index) for index in range(len(pins))]
    lines = ["$timescale " + " ".join(part for part in timescale.groups() if part) + " $end",
             f"$scope module {scope[-1]} $end"]
    lines += [f"$var wire 1 {identifier} {name} $end" for (name, _, _, _), identifier in zip(pins, identifiers)]
    lines += ["$upscope $end", "$enddefinitions $end"]
    levels = [None] * len(pins)
    start = now = written = None
    changes = {}
    for kind, value, code in vcd_changes(body):
        if kind == "time":
            if changes and now is not None:
                lines.append(f"#{now - start}")
                lines += [f"{changes[index]}{identifiers[index]}" for index in sorted(changes)]
                changes.clear()
                written = now
            now = value
            start = value if start is None else start
            continue
        if code not in by_code:
            continue
        width = widths[code]
        value = value.lower()
        value = value.rjust(width, "0" if value[0] in "01" else value[0])[-width:]
        for index in by_code[code]:
            _, _, bit, inverted = pins[index]
            level = value[width - 1 - bit]
            level = {"0": "1", "1": "0"}[level] if inverted and level in "01" else level
            level = level if level in "01" else "x"
            if level != levels[index]:
                levels[index] = level
                changes[index] = level
    if start is None:
        raise FlowError("the VCD has no time step")
    # the last time step ends the window even where nothing changed in it
    if changes or written != now:
        lines.append(f"#{now - start}")
        lines += [f"{changes[index]}{identifiers[index]}" for index in sorted(changes)]
    return "\n".join(lines) + "\n", len(registers) - len(missing), missing


def vcd_variables(header, scope):
    """Code, width and lowest bit of every variable below the scope, by its path below it."""
    variables = {}
    path = []
    for kind, fields in re.findall(r"\$(scope|upscope|var)\b(.*?)\$end", header, re.S):
        fields = fields.split()
        if kind == "scope":
            path.append(fields[1])
        elif kind == "upscope":
            path.pop()
        elif tuple(path[:len(scope)]) == scope and len(fields) in (4, 5):
            low = 0
            if len(fields) == 5:
                bits = re.match(r"^\[(\d+):(\d+)\]$", fields[4])
                if not bits:
                    raise FlowError(f"the VCD has an unreadable range: {fields[4]}")
                low = min(int(bits.group(1)), int(bits.group(2)))
            variables[tuple(path[len(scope):]) + (fields[3],)] = (fields[2], int(fields[1]), low)
    if not variables:
        raise FlowError(f"the VCD has no variable under {'.'.join(scope)}")
    return variables


def vcd_changes(body):
    """('time', t, None) and ('value', bits, code) from the body of a VCD, real values left out."""
    tokens = body.split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        index += 1
        if token == "$comment":
            while index < len(tokens) and tokens[index] != "$end":
                index += 1
            index += 1
            continue
        if token.startswith("$"):
            continue
        if token[0] == "#":
            yield "time", int(token[1:]), None
        elif token[0] in "bB":
            yield "value", token[1:], tokens[index]
            index += 1
        elif token[0] in "rR":
            index += 1
        elif token[0] in "01xXzZuU":
            yield "value", token[0], token[1:]
        else:
            raise FlowError(f"the VCD has an unreadable value change: {token}")


def vcd_identifier(index):
    characters = [chr(code) for code in range(33, 127)]
    text = ""
    index += 1
    while index:
        index, digit = divmod(index - 1, len(characters))
        text = characters[digit] + text
    return text


def flow_variable(name):
    result = subprocess.run(
        ["make", "-s", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"print-{name}"],
        capture_output=True, text=True, check=False)
    match = re.search(rf"^{name}: (.*)$", result.stdout, re.M)
    if result.returncode or not match or not match.group(1).strip():
        raise FlowError(f"the flow does not define {name}")
    return match.group(1).strip()


def make(cores, target=None):
    command = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", f"NUM_CORES={cores}"]
    with open(WORK / "flow.log", "a") as log:
        status = subprocess.run(command + ([target] if target else []), stdout=log, stderr=subprocess.STDOUT,
                                check=False).returncode
    if status:
        raise FlowError(f"the flow failed at {target or 'the routing'} with status {status}; see {WORK / 'flow.log'}")


def run_openroad(script, report, environment):
    with open(report, "w") as output:
        status = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], stdout=output,
                                stderr=subprocess.STDOUT, env=environment, check=False).returncode
    if status:
        raise FlowError(f"{script.name} failed with status {status}; see {report}")
    return report.read_text()


def simulate_windows(folder):
    """Dumps of the logic bench's power case, one for each window, with the window lengths in ns."""
    folder.mkdir(parents=True, exist_ok=True)
    try:
        tables = logic.write_tables(folder, TABLES, TABLES)
        sources = [*logic.TABLE_BENCH, *logic.rtl_sources()]
        dumps, lengths = {}, {}
        for window in WINDOWS:
            dumps[window] = folder / f"{window}_rtl.vcd"
            dumps[window].unlink(missing_ok=True)
            text = logic.simulate(sources, "logic_tb", folder, f"power_{window}", SIMULATION_TIMEOUT,
                                  [f"+tables={tables}", "+case=power", f"+window={window}", f"+vcd={dumps[window]}"])
            lengths[window] = parse_window(text, window)
            if not dumps[window].is_file():
                raise FlowError(f"power window {window}: the logic bench wrote no VCD")
    except logic.BenchError as error:
        raise FlowError(f"logic bench: {error}") from None
    return dumps, lengths


def environment_of(results):
    # the corners come from the platform's lists, so that a slip in the flow's own corner set-up shows
    return dict(os.environ, FLOW_RESULTS=str(results), PALTICK_SDC=str(ROOT / "flow" / "constraint.sdc"),
                SLOW_LIB_FILES=flow_variable("WC_NLDM_LIB_FILES"),
                FAST_LIB_FILES=flow_variable("BC_NLDM_LIB_FILES"),
                TYPICAL_LIB_FILES=flow_variable("TC_NLDM_LIB_FILES"),
                PLATFORM_RC=str(Path(flow_variable("PLATFORM_DIR")) / "setRC.tcl"))


def stage_timing(stage, environment):
    reports = stage_dir("reports")
    return parse_timing(run_openroad(ROOT / "flow" / "sta.tcl", reports / f"paltick_timing_{stage}.rpt",
                                     dict(environment, FLOW_STAGE=stage)))


def measure_routed(environment, dumps):
    results = stage_dir("results")
    reports = stage_dir("reports")
    logs = stage_dir("logs")
    for name in ("6_final.odb", "6_final.spef", "6_final.gds", "6_final.v"):
        if not (results / name).is_file():
            raise FlowError(f"the flow made no {name}")
    figures = stage_timing("final", environment)

    # power at the typical library, vectorless and from the bench's switching, and leakage at the slow one
    script = ROOT / "flow" / "power.tcl"
    libraries = {"typical": environment["TYPICAL_LIB_FILES"], "slow": environment["SLOW_LIB_FILES"]}
    for corner, files in libraries.items():
        text = run_openroad(script, reports / f"paltick_power_{corner}.rpt",
                            dict(environment, POWER_LIB_FILES=files, POWER_VCD=""))
        power = parse_power(text)
        figures[f"leakage_{corner}_uw"] = power["leakage_mw"] * 1e3
        if corner == "typical":
            figures["power_vectorless_mw"] = power["total_mw"]
    registers = netlist_registers((results / "6_final.v").read_text())
    figures["registers"] = registers_by_module(registers)
    for window, dump in dumps.items():
        text, found, missing = netlist_vcd(dump.read_text(), registers)
        if not found:
            raise FlowError(f"power window {window}: no register of the netlist is in the VCD")
        (reports / f"paltick_unmapped_{window}.txt").write_text("".join(f"{name}\n" for name in missing))
        netlist_dump = dump.with_name(f"{window}.vcd")
        netlist_dump.write_text(text)
        text = run_openroad(script, reports / f"paltick_power_{window}.rpt",
                            dict(environment, POWER_LIB_FILES=libraries["typical"], POWER_VCD=str(netlist_dump),
                                 POWER_SCOPE=BENCH_SCOPE[-1]))
        figures[WINDOWS[window]] = parse_power(text)["total_mw"]
        figures[f"vcd_pins_{window}"], figures[f"unannotated_pins_{window}"] = parse_annotation(text)
        figures[f"vcd_registers_{window}"] = found
        figures[f"unmapped_registers_{window}"] = len(missing)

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


def run(cores, measure_only=False):
    """Figures of the flow and the stage whose setup slack they give."""
    dumps, lengths = simulate_windows(WORK / "power")
    if not measure_only:
        make(cores, "cts")
    environment = environment_of(stage_dir("results"))
    cts = stage_timing("cts", environment)
    if cts["setup_slack_ns"] < 0:
        return "cts", cts, lengths
    if not measure_only:
        make(cores)
    figures = measure_routed(environment, dumps)
    figures["cts_setup_slack_ns"] = cts["setup_slack_ns"]
    return "route", figures, lengths


def main_with(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cores", type=int, default=int(os.environ.get("FLOW_CORES", "2")))
    parser.add_argument("--measure-only", action="store_true", help="read the last run in build/flow")
    args = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not args.measure_only:
            if WORK.exists():
                shutil.rmtree(WORK)
            WORK.mkdir(parents=True)
        stage, figures, lengths = run(args.cores, args.measure_only)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = (time.monotonic() - start) / 60
    cpu = (children.ru_utime + children.ru_stime) / 60

    print(f"setup slack from stage {stage}")
    for name in ("setup_slack_slow_ns", "setup_slack_fast_ns", "setup_slack_ns"):
        print(f"{name} = {figures[name]:.4f}")
    if stage == "cts":
        print("the setup slack after clock tree synthesis is negative, so the flow stopped before routing")
    else:
        print(f"cts_setup_slack_ns = {figures['cts_setup_slack_ns']:.4f}")
        for name in ("hold_slack_slow_ns", "hold_slack_fast_ns", "hold_slack_ns"):
            print(f"{name} = {figures[name]:.4f}")
        print(f"violations = {figures['violations']}")
        print(f"power_vectorless_mw = {figures['power_vectorless_mw']:.4f}")
        for window in WINDOWS:
            print(f"{WINDOWS[window]} = {figures[WINDOWS[window]]:.4f}")
            print(f"window_{window}_ns = {lengths[window]:.1f}")
            for name in ("vcd_pins", "unannotated_pins", "vcd_registers", "unmapped_registers"):
                print(f"{name}_{window} = {figures[f'{name}_{window}']}")
        for corner in ("typical", "slow"):
            print(f"leakage_{corner}_uw = {figures[f'leakage_{corner}_uw']:.2f}")
    print(f"cells = {figures['cells']}")
    for name in sorted(name for name in figures if name.startswith("cells_")):
        print(f"{name} = {figures[name]}")
    print(f"area_um2 = {figures['area_um2']:.1f}")
    if "registers" in figures:
        print("registers by instance: " + ", ".join(f"{name} {count}" for name, count in figures["registers"].items()))
    print(f"flow_wall_min = {wall:.2f}")
    print(f"flow_cpu_min = {cpu:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_with(sys.argv[1:]))
