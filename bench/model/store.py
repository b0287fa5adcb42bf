import hashlib
import json
import os
import re
import subprocess
import tempfile
from pathlib import Path

import oscillator

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ("bench/model", "bench/common", "bench/loop", "model")

FOUND_FIELDS = ("bias", "points", "band", "word", "k_fine", "steps", "tdc_rows", "tdc_cost", "divider")
COLD_FIELDS = ("lock_s", "enabled", "lock", "band", "word", "gain", "count_step", "band_step", "status")

INCLUDE = re.compile(r"""^[ \t]*\.(?:inc\w*|lib)[ \t]+["']?([^"'\s]+)""", re.IGNORECASE | re.MULTILINE)


def folder():
    return ROOT / "build" / "store" / "blocks"


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def included(path):
    """Files that a deck fragment pulls in with .include or .lib, one level deep."""
    path = Path(path)
    return [path.parent / name for name in INCLUDE.findall(path.read_text(errors="replace"))]


def files(setup):
    """{name in the key: path} of every file that the block runs and the cold start depend on.

    The header and netlist are named by their role, because every bench has them in its own folder.
    """
    found = {"header": Path(setup.header)}
    if setup.netlist is not None:
        found["netlist"] = Path(setup.netlist)
    for source in list(found.values()):
        for path in included(source):
            found[str(path.resolve())] = path
    for name in SOURCES:
        found.update((relative(path), path) for path in sorted((ROOT / name).rglob("*.py")))
    blocks = sorted(path for path in (ROOT / "model" / "blocks").iterdir() if path.is_file())
    for path in [*blocks, ROOT / "model" / "dco.va", *sorted((ROOT / "spice").glob("*.sp"))]:
        found[relative(path)] = path
    for name, path in (("cosim", setup.cosim), ("osdi", setup.osdi)):
        if path:
            found[name] = Path(path)
    start = Path(os.environ.get("SPICE_USERINIT_DIR", "")) / ".spiceinit"
    if os.environ.get("SPICE_USERINIT_DIR") and start.is_file():
        found[".spiceinit"] = start
    return found


def uncommented(path):
    return "".join(line for line in Path(path).read_text(errors="replace").splitlines(keepends=True)
                   if not line.lstrip().startswith("*")).encode()


def content(name, path):
    # signoff's header and netlist open with a comment naming the bench and point, which changes no result
    if name in ("header", "netlist"):
        return uncommented(path)
    try:
        return Path(path).read_bytes()
    except FileNotFoundError:
        return b"\0missing"


def version():
    try:
        return subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.TimeoutExpired):
        return "no ngspice"


def key(setup, ratio, vdd):
    """sha256 over every input of the block runs and the cold start, and the inputs' names."""
    parts = [(name, content(name, path)) for name, path in files(setup).items()]
    parts += [(name, str(value).encode()) for name, value in (
        ("ratio", int(ratio)), ("vdd", repr(float(vdd))), ("max_step", repr(float(setup.max_step))),
        ("ngspice", version()))]
    digest = hashlib.sha256()
    for name, text in parts:
        digest.update(f"{name}\0{len(text)}\0".encode())
        digest.update(text)
    return digest.hexdigest(), [name for name, _ in parts]


def plain(value):
    if hasattr(value, "tolist"):
        return value.tolist()
    raise TypeError(f"{type(value).__name__} has no place in a block record")


def write(digest, names, found, cold, run, place=None):
    """Record of the block runs and cold start of `run`, written whole or not at all."""
    place = Path(place or folder())
    place.mkdir(parents=True, exist_ok=True)
    record = {"key": digest, "inputs": names, "folder": str(run),
              "found": {name: found[name] for name in FOUND_FIELDS}, "cold": cold}
    text = json.dumps(record, indent=1, default=plain)
    handle, temporary = tempfile.mkstemp(dir=place, prefix=f".{digest}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private, and the record is read like any other build output
        os.chmod(temporary, 0o644)
        os.replace(temporary, place / f"{digest}.json")
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return place / f"{digest}.json"


def read(digest, place=None):
    """found, cold and the writing run's folder, or None where no whole record of this key is stored."""
    path = Path(place or folder()) / f"{digest}.json"
    try:
        record = json.loads(path.read_text())
        stored, cold, run = record["found"], record["cold"], record["folder"]
        if record["key"] != digest or not all(isinstance(part, dict) for part in (stored, cold)):
            return None
        if any(name not in stored for name in FOUND_FIELDS) or any(name not in cold for name in COLD_FIELDS):
            return None
        found = {name: stored[name] for name in FOUND_FIELDS}
        found["curve"] = oscillator.Curve(found["points"])
        return found, cold, str(run)
    except (OSError, ValueError, KeyError, TypeError, IndexError, AttributeError):
        return None
