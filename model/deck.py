import json
import os
import re
import subprocess
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = ("bdco", "pfd", "tdc", "div", "bias", "coast", "clkbuf", "clkgate")
LEAVES = {"bdco": ("btro", "wtrn")}

REF_PERIOD = 4e-9
REF_EDGE = 20e-12
LINE_EDGE = 20e-12
SUPPLY_RISE = 30e-12
FINE_LINES = 63
TDC_LINES = 16
BANDS = 32
KNOTS = (16, 32, 48)

# network weights in fine elements: an always-on base, coarse and medium elements
BASE_UNITS, COARSE_UNITS, MEDIUM_UNITS = 187.5, 336, 42

# stand-in for the clock inputs of the divider and the output gate on ck, about 30 fins
CK_LOAD = 2e-15

# register map of paltick_logic
CTRL, RATIO, BAND, WORD, GAIN = 0x0, 0x1, 0x2, 0x3, 0x4
STATUS, BAND_NOW, WORD_NOW, COUNT_STEP, GAIN_NOW, BAND_STEP = 0x8, 0x9, 0xA, 0xB, 0xC, 0xD
COARSE_STEP = 0xE
ENABLE, RELOCK, BAND_OVERRIDE, MANUAL = 0x1, 0x2, 0x4, 0x8
READ_BACK = (STATUS, BAND_NOW, WORD_NOW, COUNT_STEP, GAIN_NOW, BAND_STEP)


def plan_table():
    """Stand-in band table of the plan's typical figures, 1.4 GHz + 106 MHz a band + 2.2 MHz a code."""
    return {f"{name}{band}": 1.4e9 + 106e6 * band + 2.2e6 * code
            for band in range(BANDS) for name, code in zip("lmh", KNOTS)}


# stand-in figures; the model bench replaces them with the blocks' own at the corner
MODEL_DEFAULTS = {**plan_table(), "dco_tau": 0.0, "dco_sharp": 40.0, "div_delay": 13e-12, "clkbuf_delay": 16e-12,
                  "pfd_delay": 17e-12, "pfd_reset": 75e-12,
                  **{f"tdc_late{k}": 8e-12 for k in range(TDC_LINES)},
                  **{f"tdc_early{k}": 8e-12 for k in range(TDC_LINES)}, "tdc_flip": 0.0}


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    header: Path
    netlist: Path | None = None
    models: frozenset = frozenset()
    params: dict = field(default_factory=lambda: dict(MODEL_DEFAULTS))
    cosim: Path = ROOT / "build" / "cosim" / "paltick_logic.so"
    osdi: Path = ROOT / "build" / "model" / "dco.osdi"
    max_step: float = 3e-12

    def __post_init__(self):
        unknown = set(self.models) - set(BLOCKS)
        if unknown:
            raise ValueError(f"no stand-in for {', '.join(sorted(unknown))}; blocks are {', '.join(BLOCKS)}")
        if self.netlist is not None and self.models:
            raise ValueError("the signoff netlist holds every block as transistors, so nothing can be swapped")


def units(band, fine):
    coarse, medium = divmod(band, 8)
    return BASE_UNITS + COARSE_UNITS * coarse + MEDIUM_UNITS * medium + fine


def line_levels(band, fine):
    coarse, medium = divmod(band, 8)
    levels = {f"c{i}": i < coarse for i in range(3)}
    levels.update({f"m{i}": i < medium for i in range(7)})
    levels.update({f"f{i}": i < fine for i in range(FINE_LINES)})
    return levels


def names(stem, count):
    return " ".join(f"{stem}{i}" for i in range(count))


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def strip_includes(path):
    return "".join(line for line in Path(path).read_text().splitlines(keepends=True)
                   if not line.lstrip().lower().startswith(".include"))


def block_lines(setup, folder, blocks):
    """Include lines for the given blocks, stand-ins where asked."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = []
    if setup.netlist is not None:
        lines.append(f".include {Path(setup.netlist).resolve()}")
    for block in blocks:
        if block in setup.models:
            lines.append(f".include {ROOT / 'model' / 'blocks' / (block + '.sp')}")
            continue
        if setup.netlist is None:
            for leaf in LEAVES.get(block, (block,)):
                lines.append(f".include {ROOT / 'spice' / (leaf + '.sp')}")
        if block == "bdco":
            (folder / "bdco.sp").write_text(strip_includes(ROOT / "spice" / "bdco.sp"))
            lines.append(f".include {(folder / 'bdco.sp').resolve()}")
    return lines


def param_lines(setup):
    return [f".param {name}={value:.9g}" for name, value in setup.params.items()]


def options():
    # the bridges leave trtol at 1. xtrtol=7 saved under 0.4 % of the loop deck's iterations and moved
    # the fast corner's drift by 0.4 ps, so it is not set
    return [".option reltol=1e-3"]


def initial_lines(voltages):
    return [".ic " + " ".join(f"v({node})={value:.6g}" for node, value in voltages.items())] if voltages else []


def control_lines(setup, stop, vectors, folder, events=(), stop_on_lock=None):
    """Transient, then the analog vectors to wave.txt and the event nodes to logic0.vcd, logic1.vcd and so on.

    With stop_on_lock = (level, extra), the run ends `extra` seconds after locked rises, or at stop.
    """
    folder = Path(folder).resolve()
    lines = [".control"]
    if "bdco" in setup.models:
        lines.append(f"pre_osdi {setup.osdi}")
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    # keep only what is written out, because ngspice otherwise stores every node and branch. an empty
    # save aborts the run, so a deck that writes no vector keeps them all
    kept = list(vectors) + (["v(locked)"] if stop_on_lock else [])
    if kept:
        lines.append(f"save {' '.join(dict.fromkeys(kept))}")
    if stop_on_lock:
        level, extra = stop_on_lock
        lines.append(f"stop when v(locked) > {level:.6g}")
    lines.append(f"tran {setup.max_step:.3g} {stop:.9g} 0 {setup.max_step:.3g}")
    if stop_on_lock:
        lines += ["let last = time[length(time) - 1]", f"if last < {stop * (1 - 1e-9):.9g}",
                  f"let next = last + {extra:.6g}", "delete all", "stop when time > $&next", "resume", "end"]
    lines.append("rusage all")
    if vectors:
        lines.append(f"wrdata {folder / 'wave.txt'} {' '.join(vectors)}")
    # eprvcd takes at most 93 nodes, so the event nodes go to files of 60
    for part in range(0, len(events), 60):
        lines.append(f"eprvcd {' '.join(events[part:part + 60])} > {folder / f'logic{part // 60}.vcd'}")
    lines += ["quit", ".endc"]
    return lines


@dataclass
class Schedule:
    """Reference edges and register traffic of one loop run.

    edges are the rising reference edges. rst_n is low for the first `reset` of them. writes maps an edge
    index to (address, data), sampled at that edge. From `reads_from` on, the address steps through
    READ_BACK, one register a cycle.
    """
    edges: list
    writes: dict = field(default_factory=dict)
    reset: int = 2
    reads_from: int | None = None
    bias_hold: float = 0.0

    def address(self, index):
        if index in self.writes:
            return self.writes[index][0]
        if self.reads_from is not None and index >= self.reads_from:
            return READ_BACK[(index - self.reads_from) % len(READ_BACK)]
        return STATUS

    def high(self, index):
        after = self.edges[index + 1] if index + 1 < len(self.edges) else self.edges[index] + REF_PERIOD
        return min(REF_PERIOD, after - self.edges[index]) / 2

    def change(self, index):
        """Time at which inputs sampled at edge `index` are set: the falling edge before it."""
        if index == 0:
            return self.edges[0] - REF_PERIOD / 2
        return self.edges[index - 1] + self.high(index - 1)


def reference_lines(schedule, buffered=True):
    points = ["0 0"]
    for index, edge in enumerate(schedule.edges):
        rise = edge - REF_EDGE / 2
        high = schedule.high(index)
        points += [f"{rise:.12g} 0", f"{rise + REF_EDGE:.12g} {{vdd}}", f"{rise + high:.12g} {{vdd}}",
                   f"{rise + high + REF_EDGE:.12g} 0"]
    lines = ["vrefsrc refsrc 0 pwl(" + " ".join(points) + ")"]
    if not buffered:
        return lines + ["rref refsrc ref {100*rfactor}", "Cwref ref 0 {cwire*cfactor}"]
    # source behind a resistor and two kit inverters on the bench's own supply
    return lines + [
        supply("vbench", "vbench"),
        "rref refsrc refin {100*rfactor}",
        "Nrefp1 refmid refin vbench vbench pmos_lvt l=20n nfin=4",
        "Nrefn1 refmid refin 0 0 nmos_lvt l=20n nfin=4",
        "Nrefp2 ref refmid vbench vbench pmos_lvt l=20n nfin=8",
        "Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=8",
        "Cwrefin refin 0 {cwire*cfactor}",
        "Cwrefmid refmid 0 {cwire*cfactor}",
        "Cwref ref 0 {cwire*cfactor}",
    ]


def supply(name, node):
    # supplies rise from zero because the dynamic pfd has no operating point of its own. the rise is
    # exponential and short: a linear ramp stopped the fast corner at its corner point, and a slow one
    # sags the bias, whose nodes start at their operating point
    return f"{name} {node} 0 exp(0 {{vdd}} 0 {SUPPLY_RISE:.3g} 1 1)"


def register_source(schedule, folder):
    """rst_n and the register port as a digital source, each change at the falling edge before its sample."""
    folder = Path(folder)
    release = schedule.change(schedule.reset) if schedule.reset < len(schedule.edges) else schedule.edges[-1]

    def port(index):
        data = schedule.writes.get(index, (0, 0))[1]
        return [int(index in schedule.writes)] + bits(schedule.address(index), 4) + bits(data, 16)

    changes = {0.0: port(0)}
    for index in range(1, len(schedule.edges)):
        if port(index) != port(index - 1):
            changes[schedule.change(index)] = port(index)
    times = sorted(set(changes) | {release, schedule.bias_hold})
    rows, current = [], port(0)
    for time in times:
        current = changes.get(time, current)
        rows.append(f"{time:.15e} {int(time >= release)}s {int(time < schedule.bias_hold)}s "
                    + " ".join(f"{bit}s" for bit in current))
    (folder / "registers.txt").write_text("\n".join(rows) + "\n")
    outputs = ["drstn", "dhold", "dwe"] + [f"daddr{i}" for i in range(4)] + [f"dwdata{i}" for i in range(16)]
    return [f"aregisters [{' '.join(outputs)}] registers",
            f".model registers d_source input_file=\"{(folder / 'registers.txt').resolve()}\""]


LOGIC_OUT = (["c0", "c1", "c2"] + [f"m{i}" for i in range(7)] + [f"f{i}" for i in range(FINE_LINES)]
             + ["p0", "p1", "p2", "ben", "en", "oe", "qen"])
LOGIC_IN = [f"t{i}" for i in range(TDC_LINES)] + ["lead", "q0", "q1"]
DRIVER = ROOT / "bench" / "common" / "driver.sp"


def logic_lines(setup, schedule, folder, behavioural):
    """paltick_logic in d_cosim with its register port driven from the schedule.

    In the behavioural loop the stand-ins talk to the logic in logic levels. On transistors the logic's
    inputs pass through adc_bridge at half the supply, and each of its lines leaves through a dac_bridge
    that gives the line's complement to a logic_driver, which inverts it into the IP.
    """
    inputs = LOGIC_IN if behavioural else ["d" + name for name in LOGIC_IN]
    outputs = LOGIC_OUT if behavioural else ["l" + name for name in LOGIC_OUT]
    din = ["dref", "drstn"] + inputs[:TDC_LINES + 3] + ["dwe"] + [f"daddr{i}" for i in range(4)]
    din += [f"dwdata{i}" for i in range(16)]
    dout = outputs + ["dlocked"] + [f"drdata{i}" for i in range(16)]
    lines = [
        f".model logic d_cosim simulation=\"{setup.cosim}\" delay=10p",
        f"alogic [{' '.join(din)}] [{' '.join(dout)}] logic",
        "arefin [ref] [dref] logicin",
        ".model logicin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "alocked [dlocked] [locked] logicout",
        f".model logicout dac_bridge out_low=0 out_high={{vdd}} t_rise={LINE_EDGE:.3g} t_fall={LINE_EDGE:.3g}"
        " input_load=0",
    ]
    lines += register_source(schedule, folder)
    if not behavioural:
        # one bridge a line, because a bridge's cost grows with the square of its ports
        lines += [f"ain{name} [{name}] [d{name}] logicin" for name in LOGIC_IN]
        # the bench holds ben high until bias_hold, so the bias stays at its operating point
        lines += ["abenhold [lben dhold] lbenheld logicor",
                  ".model logicor d_or rise_delay=1p fall_delay=1p input_load=0"]

        # the drivers sit on their own supply, so that vip carries only the IP's current
        lines += [f".include {DRIVER}", supply("vdrive", "vdrive"),
                  f".model logicinverse dac_bridge out_low={{vdd}} out_high=0 t_rise={LINE_EDGE:.3g}"
                  f" t_fall={LINE_EDGE:.3g} input_load=0"]
        lines += [f"aout{name} [l{name}{'held' if name == 'ben' else ''}] [x{name}] logicinverse" for name in LOGIC_OUT]
        lines += [f"xdrive{name} vdrive 0 x{name} {name} logic_driver" for name in LOGIC_OUT]
    return lines


# event nodes kept in logic.vcd
def events(behavioural):
    stem = "" if behavioural else "d"
    return (["dref", "dlocked", stem + "lead"] + (["fb"] if behavioural else []) + [f"{stem}t{i}" for i in range(TDC_LINES)]
            + [f"drdata{i}" for i in range(16)] + [("" if behavioural else "l") + name for name in LOGIC_OUT])


BEHAVIOURAL_TOP = [
    "xcoast vdd 0 ben en ben_held en_held coast",
    "xbias vdd 0 ben_held vbn bias",
    f"xdco vdd 0 vbn en_held c0 c1 c2 {names('m', 7)}",
    f"+ {names('f', FINE_LINES)} tap bdco",
    "xbuf vdd 0 en_held tap ck clkbuf",
    "xdiv vdd 0 en ck p0 p1 p2 qen fb q0 q1 div",
    "xpfd vdd 0 ref fb up dn pfd",
    f"xtdc vdd 0 up dn {names('t', TDC_LINES)} lead tdc",
    "xgate vdd 0 en_held ck oe clk_out clkgate",
]


def loop_deck(setup, schedule, folder, stop, bias=None, vectors=("v(ref)", "v(fb)"), stop_on_lock=None):
    """The closed loop: reference, the analog top or its stand-ins, and paltick_logic."""
    folder = Path(folder)
    behavioural = set(setup.models) == set(BLOCKS)
    if setup.models and not behavioural:
        raise ValueError("the stand-ins talk in logic levels, so either every block is a stand-in or none")
    lines = ["* paltick closed loop", f".include {Path(setup.header).resolve()}"]
    lines += block_lines(setup, folder, BLOCKS)
    if not behavioural:
        (folder / "paltick.sp").write_text(strip_includes(ROOT / "spice" / "paltick.sp"))
        lines.append(f".include {(folder / 'paltick.sp').resolve()}")
    lines += param_lines(setup)
    lines += ["", "vip vdd 0 {vdd}" if behavioural else supply("vip", "vdd"), ""]
    lines += reference_lines(schedule, buffered=not behavioural) + [""]
    lines += logic_lines(setup, schedule, folder, behavioural) + [""]
    if behavioural:
        lines += BEHAVIOURAL_TOP
    else:
        lines += [
            f"xpll vdd 0 ref ben en oe qen p0 p1 p2 c0 c1 c2 {names('m', 7)}",
            f"+ {names('f', FINE_LINES)}",
            f"+ {names('t', TDC_LINES)} lead q0 q1 fb clk_out paltick",
            "cload clk_out 0 {20f*cfactor}",
        ]
    lines.append("")
    lines += initial_lines({f"xpll.{node}": value for node, value in (bias or {}).items()}) + options()
    lines += control_lines(setup, stop, list(vectors), folder, events(behavioural), stop_on_lock)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def ring_start(vreg, vgnd):
    """Ring nodes mid-cycle with the boost nodes restored, so that the ring runs from the first step."""
    ring = {"xdco.xring.n1": 0, "xdco.xring.n2": vreg, "xdco.xring.n3": 0, "xdco.xring.n4": vreg, "tap": 0}
    ring.update({f"xdco.xring.b{k}": vreg for k in range(1, 6)})
    ring.update({f"xdco.xring.c{k}": 0 for k in range(1, 6)})
    ring.update({"xdco.vreg": vreg, "xdco.xring.vgnd": vgnd})
    return ring


def dco_deck(setup, band, fine, folder, stop, bias, start):
    """Oscillator with the bias block on vbn and the clock restorer on the tap, lines held from sources."""
    folder = Path(folder)
    lines = ["* paltick oscillator at fixed codes", f".include {Path(setup.header).resolve()}"]
    lines += block_lines(setup, folder, ("bdco", "bias", "clkbuf"))
    lines += param_lines(setup)
    lines += ["", "vip vdd 0 {vdd}", "vhigh high 0 {vdd}", "ren high en {100*rfactor}"]
    lines += [f"r{name} {'high' if high else '0'} {name} {{100*rfactor}}"
              for name, high in line_levels(band, fine).items()]
    lines += [
        "xbias vdd 0 en vbn bias",
        f"xdco vdd 0 vbn en c0 c1 c2 {names('m', 7)}",
        f"+ {names('f', FINE_LINES)} tap bdco",
        "xbuf vdd 0 en tap ck clkbuf",
        "Cwvbn vbn 0 {cwire*cfactor}",
        "Cwtap tap 0 {cwire*cfactor}",
        "Cwck ck 0 {cwire*cfactor}",
        f"Cck ck 0 {CK_LOAD:.3g}",
        "",
    ]
    lines += initial_lines({**bias, **ring_start(*start)}) + options()
    lines += control_lines(setup, stop, ["v(ck)", "v(xdco.vreg)", "v(xdco.xring.vgnd)"], folder)
    lines.append(".end")
    return "\n".join(lines) + "\n"


BIAS_NODES = ("vbn", "xbias.vp")


def bias_deck(setup, folder):
    """Operating point of the bias block, enabled."""
    lines = ["* paltick bias operating point", f".include {Path(setup.header).resolve()}"]
    lines += block_lines(setup, folder, ("bias",))
    lines += param_lines(setup)
    lines += ["vip vdd 0 {vdd}", "ven en 0 {vdd}", "xbias vdd 0 en vbn bias", "Cwvbn vbn 0 {cwire*cfactor}",
              ".control", "op"]
    lines += [f"print v({node})" for node in BIAS_NODES]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_point(setup, folder, timeout=300):
    if "bias" in setup.models:
        return {}
    folder = Path(folder)
    run(bias_deck(setup, folder), folder, timeout, "bias", wave=False)
    text = (folder / "bias.log").read_text(errors="replace")
    point = {}
    for node in BIAS_NODES:
        found = re.search(rf"^v\({re.escape(node)}\) = (\S+)$", text, re.MULTILINE)
        if not found:
            raise SimulationError(f"{folder / 'bias.log'}: no operating point for {node}")
        point[node] = float(found.group(1))
    if not 0.1 < point["vbn"] < 1.0:
        raise SimulationError(f"bias settled at vbn = {point['vbn']:.4g} V, not started")
    return point


def run(deck, folder, timeout, name="run", wave=True):
    """Run one deck in its folder with one thread. Raises SimulationError on any failure.

    The CPU time of the ngspice process, its timepoints, Newton iterations and peak program size, and the
    machine's load go to NAME.cost.json.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    (folder / "wave.txt").unlink(missing_ok=True)
    for old in folder.glob("logic*.vcd"):
        old.unlink()
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(folder))
    load = os.getloadavg()[0]
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT)
        timer = threading.Timer(timeout, process.kill)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - started
    text = log.read_text(errors="replace")
    points = re.search(r"^Accepted timepoints = (\d+)", text, re.MULTILINE)
    iterations = re.search(r"^Transient iterations = (\d+)", text, re.MULTILINE)
    # ngspice's own peak size, because the child's rusage also counts the Python parent it was forked from
    size = re.search(r"^Maximum ngspice program size =\s*([\d.]+) MB", text, re.MULTILINE)
    (folder / f"{name}.cost.json").write_text(json.dumps({
        "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": wall, "timepoints": int(points.group(1)) if points else None,
        "iterations": int(iterations.group(1)) if iterations else None,
        "program_mb": float(size.group(1)) if size else None, "load": load, "load_after": os.getloadavg()[0]}))
    if wall >= timeout:
        raise SimulationError(f"{path} ran past {timeout:.0f} s")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited with {process.returncode} on {path}, see {log}")
    failed = re.search(r"^(Error|.*\baborted\b|.*[Tt]imestep too small).*$", text, re.MULTILINE)
    if failed:
        raise SimulationError(f"{path}: {failed.group(0).strip()}")
    if wave and not (folder / "wave.txt").is_file():
        raise SimulationError(f"{path} wrote no waveform, see {log}")
    return folder / "wave.txt"


def cost(log):
    """CPU seconds and accepted timepoints of a run, from the record that run() leaves beside its log."""
    record = Path(log).with_suffix(".cost.json")
    if not record.is_file():
        return None, None
    found = json.loads(record.read_text())
    return found["cpu_s"], found["timepoints"]
