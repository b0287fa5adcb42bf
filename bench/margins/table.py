"""Writes doc/margins.rst from the sign-off run and the wires and crossings sweeps."""

import argparse
import csv
import json
import re
import sys
import time
import tomllib
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sweep  # noqa: E402

ROOT = sweep.ROOT
LIMITS = ROOT / "signoff" / "paltick.limits.toml"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")
CORNER_NAMES = {"tt_0p70v_25c": "tt", "ss_0p665v_125c": "ss", "ff_0p735v_m40c": "ff"}


class TableError(Exception):
    pass


def limits():
    with open(LIMITS, "rb") as stream:
        data = tomllib.load(stream)
    corners = [corner["name"] for corner in data["corner"]]
    rows = []
    for row in data["spec"]:
        rows.append({"name": row["name"], "bench": row["figure"].split(".")[0], "min": row.get("min"), "max": row.get("max"),
                     "unit": row.get("unit", ""), "corners": row.get("corners", corners), "stretch": row.get("stretch", False)})
    return rows


def configured_benches():
    with open(ROOT / sweep.CONFIG, "rb") as stream:
        return {entry["name"] for entry in tomllib.load(stream).get("bench", [])}


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["max"] is not None:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if row["min"] is not None:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def margin(row, value):
    sides = []
    if row["min"] is not None:
        sides.append(value - row["min"])
    if row["max"] is not None:
        sides.append(row["max"] - value)
    return min(sides)


def read_values(folder):
    """Every value that signoff judged in one run folder: {(row, corner): [(value, where), ...]}."""
    path = folder / "spec" / "values.csv"
    if not path.exists():
        raise TableError(f"{path} is missing")
    found = defaultdict(list)
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise TableError(f"{path} has no row, where and value columns")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError as error:
                raise TableError(f"{path}: unreadable value {record['value']!r}") from error
            corner = record["where"].split()[0]
            found[(record["row"], corner)].append((value, record["where"]))
    return found


def read_status(folder):
    """signoff's own word on each row of one run, from its table."""
    path = folder / "spec" / "table.md"
    if not path.exists():
        raise TableError(f"{path} is missing")
    status = {}
    for line in path.read_text().splitlines()[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise TableError(f"{path}: unreadable line {line!r}")
        status[cells[0]] = cells[7]
    return status


def figures(text, source):
    """The name = number lines of a log, in order, as (name, value)."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return found


def worst(row, values):
    return min(values, key=lambda pair: margin(row, pair[0]))


def netlists(folder, required=True):
    path = folder / "netlists"
    files = sorted(path.glob("*.spice"))
    if not files and required:
        raise TableError(f"{path} holds no netlist")
    return {one.name: one.read_bytes() for one in files}


PARTIAL = False


def job_record(folder):
    path = folder / "job.json"
    if not path.exists():
        if PARTIAL:
            return {"exit": "not run", "command": "", "start_utc": "", "load_start": 0}
        raise TableError(f"{path} is missing: the job was not run")
    return json.loads(path.read_text())


def number(value):
    return f"{value:.4g}"


def list_table(header, rows, widths=None):
    def cells(record):
        return ", ".join('"' + str(cell).replace('"', '""') + '"' for cell in record)

    lines = [".. csv-table::", f"   :header: {cells(header)}"]
    if widths:
        lines.append(f"   :widths: {', '.join(map(str, widths))}")
    lines.append("")
    lines += [f"   {cells(record)}" for record in rows]
    return lines + [""]


def tdc_first_steps(folder):
    """First step of each side in LSB from the model bench's TDC measurement at each ratio's run."""
    steps = {}
    for path in sorted((folder / "spec" / "model").glob("*/model.json")):
        record = json.loads(path.read_text())
        log = (path.parent / "command.log").read_text()
        lsb = dict(figures(log, path)).get("t_lsb_ps")
        if lsb is None:
            raise TableError(f"{path.parent}/command.log has no t_lsb_ps")
        for side in ("late", "early"):
            steps[(record["corner"], side)] = record["steps"][side][0] * 1e12 / lsb
    return steps


def about_map():
    with open(LIMITS, "rb") as stream:
        return {row.get("about") or row["name"]: row["name"] for row in tomllib.load(stream)["spec"]}


def signoff_runs(jobs, base, nets):
    """Values and signoff's status of the signoff jobs of one sweep: {(row, corner): [...]}, {(row, corner): word}."""
    values, status, failed = defaultdict(list), {}, []
    names = about_map()
    for job in jobs:
        folder = base / job.name
        record = job_record(folder)
        status[("__exit__", job.name)] = record["exit"]
        out = folder / "out"
        if record["exit"] not in (0, "not run"):
            failed.append(job.name)
        if record["exit"] != 0 and not (out / "spec" / "values.csv").exists():
            continue
        if any(nets.get(name) != text for name, text in netlists(out, required=bool(sweep.cells(job.bench))).items()):
            raise TableError(f"{out}/netlists differ from the nominal run's: the runs are of other circuits")
        for (row, corner), found in read_values(out).items():
            values[(row, job.name)].extend(found)
        for about, word in read_status(out).items():
            if about not in names:
                raise TableError(f"{out}/spec/table.md names a row {about!r} that the limits do not hold")
            status[(names[about], job.name)] = word
    return values, status, failed


def wires_table(rows, nominal_values, values, status, jobs):
    body = []
    for row in rows:
        for corner in row["corners"]:
            here = nominal_values.get((row["name"], corner))
            if row["bench"] not in configured_benches():
                body.append([row["name"], limit_text(row), CORNER_NAMES[corner], f"its bench ({row['bench']}) is not built", "", "", "", "", ""])
                continue
            if here is None and PARTIAL:
                body.append([row["name"], limit_text(row), CORNER_NAMES[corner], "not run", "", "", "", "", ""])
                continue
            if here is None:
                raise TableError(f"the nominal run has no value of {row['name']} at {corner}")
            low = worst(row, here)
            cells = [row["name"] + " (stretch)" * row["stretch"], limit_text(row), CORNER_NAMES[corner],
                     number(low[0]), number(margin(row, low[0]))]
            job = next(job for job in jobs if job.bench == row["bench"] and job.corner in (corner, None))
            there = values.get((row["name"], job.name))
            if not there:
                cells += [exit_words(status.get(("__exit__", job.name), "not run")), "", "", ""]
            else:
                high = worst(row, there)
                move = margin(row, high[0]) - margin(row, low[0])
                cells += [number(high[0]), number(margin(row, high[0])), f"{move:+.3g}", status.get((row["name"], job.name), "")]
            body.append(cells)
    header = ["Row", "Limit", "Corner", "Nominal", "Margin", "Doubled", "Margin", "Move", "Sign-off, doubled"]
    return list_table(header, body, [14, 12, 5, 8, 8, 8, 8, 8, 14])


def exit_words(code):
    if code == "not run":
        return "not run"
    return f"no figure, the run failed (exit {code})"


def crossing_table(rows, values, status, jobs):
    body = []
    for job in jobs:
        for row in rows:
            if row["bench"] != job.bench:
                continue
            there = values.get((row["name"], job.name))
            if not there:
                body.append([job.name.split("-", 1)[1], row["name"], limit_text(row), exit_words(status.get(("__exit__", job.name), "not run")), "", ""])
                continue
            high = worst(row, there)
            body.append([job.name.split("-", 1)[1], row["name"], limit_text(row), number(high[0]), number(margin(row, high[0])),
                         status.get((row["name"], job.name), "")])
    return list_table(["Crossing", "Row", "Limit", "Figure", "Margin", "Sign-off"], body, [14, 12, 12, 8, 8, 14])


def block_tables(jobs, base):
    """Every name = number line of the block benches' logs, a table a bench."""
    lines, failed = [], []
    benches = defaultdict(list)
    for job in jobs:
        benches[job.bench].append(job)
    for bench_name, group in benches.items():
        columns, records = [], []
        for job in group:
            folder = base / job.name
            record = job_record(folder)
            if record["exit"] != "not run" and record.get("sources") != sweep.sources():
                raise TableError(f"{folder} ran on other block files than spice/ holds now; run the sweep again")
            found = figures((folder / "job.log").read_text(), folder) if (folder / "job.log").exists() and record["exit"] != "not run" else []
            if record["exit"] not in (0, "not run"):
                failed.append(job.name)
            for name, _ in found:
                if name not in columns:
                    columns.append(name)
            records.append((job, record, dict(found)))
        lines += [f"``{bench_name}``", ""]
        body = []
        for job, record, found in records:
            label = job.name.split("-", 1)[1]
            body.append([label, "passed" if record["exit"] == 0 else "not run" if record["exit"] == "not run" else f"failed (exit {record['exit']})",
                         *[number(found[name]) if name in found else "" for name in columns]])
        lines += list_table(["Condition", "Bench", *columns], body)
    return lines, failed


def runs_table(groups):
    body = []
    for base, jobs in groups:
        for job in jobs:
            record = job_record(base / job.name)
            if record["exit"] == "not run":
                body.append([f"{base.name}/{job.name}", "", "", "", "", "not run"])
                continue
            body.append([f"{base.name}/{job.name}", f"``{record['command'].replace(str(ROOT) + '/', '')}``",
                         f"{record['start_utc']} to {record.get('end_utc', '')[11:16]}",
                         f"{record.get('cpu_s', 0) / 60:.1f}", f"{record['load_start']:.1f} to {record.get('load_end', 0):.1f}",
                         str(record["exit"])])
    return list_table(["Job", "Command", "UTC", "CPU min", "Load", "Exit"], body, [14, 40, 16, 6, 8, 4])


def build(args):
    rows = limits()
    nominal = args.nominal
    nets = netlists(nominal)
    nominal_values = read_values(nominal)
    written = time.strftime("%Y-%m-%d %H:%M", time.gmtime((nominal / "spec" / "values.csv").stat().st_mtime))
    nominal_run = args.nominal_run or f"the sign-off run whose values were written at {written} UTC"

    wire_jobs = sweep.wire_jobs()
    wire_signoff = [job for job in wire_jobs if job.command is None]
    wire_blocks = [job for job in wire_jobs if job.command is not None]
    wires_run = args.wires.exists()
    values, status, failed = signoff_runs(wire_signoff, args.wires, nets) if wires_run else ({}, {}, [])

    cross_jobs = sweep.crossing_jobs()
    cross_signoff = [job for job in cross_jobs if job.command is None]
    cross_blocks = [job for job in cross_jobs if job.command is not None]
    crossings_run = args.crossings.exists()
    cross_values, cross_status, cross_failed = signoff_runs(cross_signoff, args.crossings, nets) if crossings_run else ({}, {}, [])

    out = [f".. Generated by python3 bench/margins/table.py (make wires, make crossings) from the runs named below; do not edit.",
           "", "Margins", "=======", "",
           f"Every local net carries a wire load of cwire, 0.15 fF at the corners of the limits. Each row is given here at "
           f"nominal wire loads, from {nominal_run}, and with cwire at 0.30 fF, from `signoff sim signoff/paltick.toml BENCH "
           f"--corner CORNER --at cwire=0.3e-15`. The margin is the distance to the nearest limit in the row's unit, positive "
           f"inside it, taken at the worst value of the corner (every ratio and mismatch seed). Move is the doubled margin less "
           f"the nominal one. The sign-off column is the word that signoff printed for the doubled run. Every figure is from "
           f"the schematic, and the jitter is an estimate from simulated sensitivities and device noise.", "",
           "Doubled wire loads", "------------------", ""]
    if not wires_run:
        out += [f"The doubled-load sweep has not been run (make wires): {args.wires} does not exist.", ""]
    out += wires_table(rows, nominal_values, values, status, wire_signoff)
    if wire_blocks and wires_run:
        lines, block_failed = block_tables(wire_blocks, args.wires)
        failed += block_failed
        out += ["Block benches with doubled wire loads", "~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~", "", *lines]

    out += ["TDC first step", "~~~~~~~~~~~~~~", "",
            "The model bench measures the TDC's code thresholds at each corner. The first step is the time error at which "
            "code 1 begins, over the mean LSB, for each side of the detector.", ""]
    nominal_steps, doubled_steps = tdc_first_steps(nominal), {}
    for job in wire_signoff:
        if job.bench == "model" and (args.wires / job.name / "out" / "spec" / "model").exists():
            doubled_steps |= tdc_first_steps(args.wires / job.name / "out")
    body = [[CORNER_NAMES[corner], side, number(value), number(doubled_steps[(corner, side)]) if (corner, side) in doubled_steps else "not run"]
            for (corner, side), value in sorted(nominal_steps.items(), key=lambda item: (list(CORNER_NAMES).index(item[0][0]), item[0][1]))]
    out += list_table(["Corner", "Side", "Nominal (LSB)", "Doubled (LSB)"], body)

    out += ["Crossings", "---------", "",
            "The crossings are the corners that the ranges of the specification allow beyond the three of the limits:",
            "", *[f"- {name.replace('_', ' ')}: {CORNER_NAMES[corner]} with {sweep.at_text(at)}" for name, (corner, at) in sweep.CROSSINGS.items()],
            "", "Each block's shortest bench is run once at each crossing.", ""]
    if crossings_run:
        out += crossing_table(rows, cross_values, cross_status, cross_signoff)
        lines, block_failed = block_tables(cross_blocks, args.crossings)
        failed += cross_failed + block_failed
        out += lines
    else:
        out += [f"The crossings sweep has not been run (make crossings): {args.crossings} does not exist.", ""]

    out += ["Runs", "----", "", f"The nominal figures are from {nominal_run}. The sweeps' runs:", ""]
    out += runs_table([(base, jobs) for base, jobs, done in ((args.wires, wire_jobs, wires_run), (args.crossings, cross_jobs, crossings_run)) if done])
    return "\n".join(out).rstrip() + "\n", failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--nominal", type=Path, default=ROOT / "build" / "signoff" / "paltick",
                        help="folder of the sign-off run (make signoff)")
    parser.add_argument("--nominal-run", default="", help="words that name the sign-off run, for the table's text")
    parser.add_argument("--wires", type=Path, default=ROOT / "runs" / "wires")
    parser.add_argument("--crossings", type=Path, default=ROOT / "runs" / "crossings")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "margins.rst")
    parser.add_argument("--partial", action="store_true", help="mark jobs not yet run as such, for a look while the sweeps run")
    args = parser.parse_args(argv)
    global PARTIAL
    PARTIAL = args.partial
    try:
        text, failed = build(args)
    except TableError as error:
        print(f"margins: {error}", file=sys.stderr)
        return 2
    args.out.write_text(text)
    print(f"wrote {args.out}")
    if failed:
        print(f"margins: these runs failed and are marked so in the table: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
