"""Batch ngspice runs, their logs and their wrdata tables."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

# an aborted ASAP7 run can still exit with code 0, so the log is read as well
FAILURE = re.compile(r"^(error.*|.*\baborted\b.*|.*timestep too small.*)$", re.MULTILINE | re.IGNORECASE)


class RunError(Exception):
    pass


def run(folder, name, deck, timeout):
    """Write name.sp in folder and run it; returns the log text and the CPU seconds of ngspice."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                       stderr=subprocess.STDOUT, env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
        except OSError as error:
            raise RunError(f"ngspice does not start: {error}") from error
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    code = os.waitstatus_to_exitcode(status)
    if code < 0:
        raise RunError(f"{folder / name}.sp: ngspice stopped by signal {-code}, limit {timeout} s")
    text = log.read_text(errors="replace")
    if code != 0:
        raise RunError(f"{folder / name}.sp: ngspice exit code {code}, see {log}")
    failed = FAILURE.search(text)
    if failed:
        raise RunError(f"{folder / name}.sp: {failed.group(0).strip()}")
    return text, usage.ru_utime + usage.ru_stime


def counts(log):
    """Newton iterations and accepted time points of the last transient in a log, None where absent."""
    found = {}
    for key, pattern in (("iterations", r"^Transient iterations\s*=\s*(\d+)"),
                         ("timepoints", r"^Transient timepoints\s*=\s*(\d+)")):
        values = re.findall(pattern, log, re.MULTILINE)
        found[key] = int(values[-1]) if values else None
    return found["iterations"], found["timepoints"]


def read_table(path, names, stop):
    """Columns of a wrdata table written with wr_vecnames and wr_singlescale, which must reach stop."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with open(path) as stream:
        header = [name.lower() for name in stream.readline().split()]
        try:
            data = np.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise RunError(f"{path}: unreadable ({error})") from None
    if not header or data.shape[0] < 2 or data.shape[1] != len(header) or not np.isfinite(data).all():
        raise RunError(f"{path}: garbled table")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    missing = [name for name in ["time", *names] if name.lower() not in columns]
    if missing:
        raise RunError(f"{path}: no column {', '.join(missing)}")
    time = columns["time"]
    if np.any(np.diff(time) <= 0):
        raise RunError(f"{path}: time does not increase")
    if time[-1] < stop * (1 - 1e-9):
        raise RunError(f"{path}: run stopped at {time[-1]:.6g} s, short of {stop:.6g} s")
    return columns
