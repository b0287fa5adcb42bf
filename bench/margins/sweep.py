"""Runs the benches with the wire loads doubled (wires) or at the crossings (crossings).

Each job is one bench at one condition, in its own folder runs/SET/NAME/, with the command,
its exit status, times, CPU seconds and the machine's load in job.json. Every job runs
in every sweep; --only picks jobs by name.
"""

import argparse
import hashlib
import json
import os
import shlex
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/paltick.toml"
CORNERS = ["tt_0p70v_25c", "ss_0p665v_125c", "ff_0p735v_m40c"]
SLOW, FAST = "ss_0p665v_125c", "ff_0p735v_m40c"
DOUBLED = {"cwire": "0.3e-15"}

# longest first, so that the loops set the end and not a late short bench
SIGNOFF_BENCHES = ["loop", "model", "duty", "bands", "gate"]

# each crossing is a corner of the limits and the conditions moved from it
CROSSINGS = {
    "slow_cold": (SLOW, {"temp": "-40"}),
    "fast_hot": (FAST, {"temp": "125", "vdd": "0.665"}),
    "slow_passives_low": (SLOW, {"rfactor": "0.8", "cfactor": "0.8"}),
    "fast_passives_high": (FAST, {"rfactor": "1.2", "cfactor": "1.2"}),
}


@dataclass
class Job:
    name: str
    bench: str
    corner: str | None
    at: dict = field(default_factory=dict)
    command: list | None = None

    def argv(self, folder):
        if self.command is not None:
            return [word.format(folder=folder, corner=self.corner, at=at_text(self.at)) for word in self.command]
        argv = ["signoff", "sim", CONFIG, self.bench, "--out", str(folder / "out")]
        if self.corner:
            argv += ["--corner", self.corner]
        for key, value in self.at.items():
            argv += ["--at", f"{key}={value}"]
        return argv


def at_text(at):
    return ",".join(f"{key}={value}" for key, value in at.items())


def wire_jobs():
    jobs = [Job(f"{bench}-{corner}", bench, corner, dict(DOUBLED)) for bench in SIGNOFF_BENCHES for corner in CORNERS]
    # the logic bench simulates no circuit; it is run once so that its rows appear beside the others
    jobs.append(Job("logic", "logic", None, dict(DOUBLED)))
    jobs += [Job(f"tdc-{corner}", "tdc", corner, dict(DOUBLED), command=BLOCK_COMMANDS["tdc"]) for corner in CORNERS]
    return jobs


# block benches run outside signoff, one ngspice process each
BLOCK_COMMANDS = {
    "tdc": ["python3", "bench/tdc/transfer.py", "{corner}", "--short", "--at", "{at}", "--run", "{folder}"],
    "bias": ["python3", "bench/bias/bias.py", "--corner", "{corner}", "--at", "{at}", "--runs", "{folder}"],
}


def after_bands(crossing):
    # the divider runs at the top of its crossing's bands run and clkbuf at its 2 and 3 GHz codes, so both
    # read that job's logs and fail until the bands job has finished
    bands = "{folder}/../bands-" + crossing
    return {
        "div": ["python3", "bench/div/check.py", "{corner}", "--at", "{at}", "--ratios", "12", "--freqs", "max",
                "--top-log", bands + "/job.log", "--runs", "{folder}"],
        "clkbuf": ["python3", "bench/clkbuf/clkbuf.py", "--corner", "{corner}", "--at", "{at}", "--runs", "{folder}",
                   "--workers", "1", "--codes-from", bands + "/out/spec/bands/*/command.log"],
    }


def crossing_jobs():
    jobs = []
    for crossing, (corner, at) in CROSSINGS.items():
        for bench in ("gate", "bands"):
            jobs.append(Job(f"{bench}-{crossing}", bench, corner, dict(at)))
    for crossing, (corner, at) in CROSSINGS.items():
        jobs += [Job(f"{bench}-{crossing}", bench, corner, dict(at), command=command)
                 for bench, command in BLOCK_COMMANDS.items()]
    for crossing, (corner, at) in CROSSINGS.items():
        jobs += [Job(f"{bench}-{crossing}", bench, corner, dict(at), command=command)
                 for bench, command in after_bands(crossing).items()]
    return jobs


SETS = {"wires": wire_jobs, "crossings": crossing_jobs}


def load():
    return os.getloadavg()[0]


def cells(bench):
    with open(ROOT / CONFIG, "rb") as stream:
        entries = {entry["name"]: entry for entry in tomllib.load(stream).get("bench", [])}
    return entries.get(bench, {}).get("cell", [])


def sources():
    """Digest of every block file, so that a table can refuse runs of other circuits."""
    return {path.name: hashlib.sha256(path.read_bytes()).hexdigest()[:16] for path in sorted((ROOT / "spice").glob("*.sp"))}


def run(job, base):
    folder = base / job.name
    record_path = folder / "job.json"
    folder.mkdir(parents=True, exist_ok=True)
    argv = job.argv(folder)
    record = {"name": job.name, "bench": job.bench, "corner": job.corner, "at": job.at,
              "command": shlex.join(argv), "start_utc": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime()),
              "load_start": load(), "sources": sources()}
    started = time.monotonic()
    with open(folder / "job.log", "w") as log:
        child = subprocess.Popen(argv, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
    record |= {"exit": os.waitstatus_to_exitcode(status), "end_utc": time.strftime("%Y-%m-%d %H:%M:%S", time.gmtime()),
               "wall_s": round(time.monotonic() - started, 1), "cpu_s": round(usage.ru_utime + usage.ru_stime, 1),
               "load_end": load()}
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    print(f"{job.name}: exit {record['exit']}, {record['cpu_s'] / 60:.1f} CPU min, {record['wall_s'] / 60:.1f} min", flush=True)
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("set", choices=SETS)
    parser.add_argument("--runs", type=Path, default=None, help="base folder (default runs/SET)")
    parser.add_argument("--jobs", type=int, default=4, help="jobs at once; a job may run two ngspice processes")
    parser.add_argument("--only", default="", help="job names, with commas between them")
    parser.add_argument("--list", action="store_true", help="print the jobs and their commands only")
    args = parser.parse_args(argv)

    base = (args.runs or ROOT / "runs" / args.set).resolve()
    jobs = SETS[args.set]()
    if args.only:
        wanted = args.only.split(",")
        if unknown := [name for name in wanted if name not in {job.name for job in jobs}]:
            raise SystemExit(f"unknown job {', '.join(unknown)}")
        jobs = [job for job in jobs if job.name in wanted]
    if args.list:
        for job in jobs:
            print(f"{job.name}: {shlex.join(job.argv(base / job.name))}")
        return 0

    with ThreadPoolExecutor(args.jobs) as pool:
        records = list(pool.map(lambda job: run(job, base), jobs))
    failed = [record["name"] for record in records if record["exit"] != 0]
    if failed:
        print(f"failed: {', '.join(failed)}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
