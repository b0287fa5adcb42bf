import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

BLOCKS = ("bdco", "pfd", "tdc", "div", "bias", "clkbuf", "clkgate")
LEAVES = {"bdco": ("btro", "wtrn")}

REF_PERIOD = 4e-9
REF_FIRST = 1e-9
REF_EDGE = 20e-12
RESET_END = 1.5e-9
SUPPLY_RAMP = 0.2e-9
FINE_LINES = 63

# typical figures of the plan, replaced by measured ones where a bench has them
MODEL_DEFAULTS = {"dco_f0": 1.4e9, "dco_fband": 106e6, "dco_kfine": 2.2e6, "tdc_lsb": 8e-12, "bias_vbn": 0.45}


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    header: Path
    netlist: Path | None = None
    models: frozenset = frozenset()
    params: dict = field(default_factory=lambda: dict(MODEL_DEFAULTS))
    cosim: Path = ROOT / "build" / "cosim" / "paltick_cosim.so"
    osdi: Path = ROOT / "build" / "model" / "dco.osdi"
    max_step: float = 2e-12

    def __post_init__(self):
        unknown = set(self.models) - set(BLOCKS)
        if unknown:
            raise ValueError(f"no stand-in for {', '.join(sorted(unknown))}; blocks are {', '.join(BLOCKS)}")
        if self.netlist is not None and self.models:
            raise ValueError("the signoff netlist holds every block as transistors, so nothing can be swapped")


@dataclass
class Start:
    """Codes, reference phase and length of one loop run.

    The second and third reference cycles are each shortened by half of `advance`, which moves
    every later reference edge earlier against the oscillator while the filter holds its preset.
    With the advance between T/2 and 3T/2, the second short cycle holds no divider edge, so the
    pfd leaves it in its ref-first state whatever state it was in before.
    """
    ratio: int = 12
    band: int = 16
    preset: int = 32 * 16
    advance: float = 0.0
    track_edge: int = 4
    cycles: int = 40
    bias: dict = field(default_factory=dict)

    def edge(self, index):
        nominal = REF_FIRST + index * REF_PERIOD
        return nominal - (self.advance / 2 if index == 2 else self.advance if index > 2 else 0.0)

    @property
    def track_time(self):
        return self.edge(self.track_edge)

    @property
    def stop(self):
        return self.edge(self.track_edge + self.cycles) + 0.3e-9


def advance_for(lag, target):
    """Advance that turns a lag on the nominal grid into `target`, kept within [T/2, 3T/2)."""
    return (target - lag - REF_PERIOD / 2) % REF_PERIOD + REF_PERIOD / 2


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


def model_lines(setup):
    return [f".param {name}={value:.6g}" for name, value in setup.params.items()]


def bits(value, width):
    return [(value >> i) & 1 for i in range(width)]


def names(stem, count):
    return " ".join(f"{stem}{i}" for i in range(count))


def supply(name, node):
    # supplies ramp up from zero because the dynamic pfd has no operating point of its own
    return f"{name} {node} 0 pwl(0 0 {SUPPLY_RAMP:.3g} {{vdd}})"


def initial_lines(bias, prefix=""):
    # the bias settles in tens of ns from zero, so its nodes start at their operating point
    return [".ic " + " ".join(f"v({prefix}{node})={value:.6g}" for node, value in bias.items())] if bias else []


def reference_lines(start, stop):
    points = ["0 0"]
    index = 0
    while start.edge(index) < stop:
        rise = start.edge(index) - REF_EDGE / 2
        high = min(REF_PERIOD, start.edge(index + 1) - start.edge(index)) / 2
        points += [f"{rise:.12g} 0", f"{rise + REF_EDGE:.12g} {{vdd}}", f"{rise + high:.12g} {{vdd}}",
                   f"{rise + high + REF_EDGE:.12g} 0"]
        index += 1
    # source behind a resistor and two kit inverters on the bench's own supply
    return [
        supply("vbench", "vbench"),
        "vrefsrc refsrc 0 pwl(" + " ".join(points) + ")",
        "rref refsrc refin {100*rfactor}",
        "Nrefp1 refmid refin vbench vbench pmos_lvt l=20n nfin=4",
        "Nrefn1 refmid refin 0 0 nmos_lvt l=20n nfin=4",
        "Nrefp2 ref refmid vbench vbench pmos_lvt l=20n nfin=8",
        "Nrefn2 ref refmid 0 0 nmos_lvt l=20n nfin=8",
        "Cwrefin refin 0 {cwire*cfactor}",
        "Cwrefmid refmid 0 {cwire*cfactor}",
        "Cwref ref 0 {cwire*cfactor}",
    ]


def logic_lines(setup, start):
    # din[k] and dout[k] sit at position k of the d_cosim vectors
    din = ["dref", "drstn"] + [f"dt{i}" for i in range(16)] + ["dlead"]
    din += ["hi" if bit else "lo" for bit in bits(start.ratio, 4)]
    din += ["hi" if bit else "lo" for bit in bits(start.band, 5)]
    din += ["hi" if bit else "lo" for bit in bits(start.preset, 10)]
    din += ["dtrack", "hi"]
    analog_out = ["c0", "c1", "c2"] + names("m", 7).split() + names("f", FINE_LINES).split()
    analog_out += ["p0", "p1", "p2", "en", "oe", "qen"]
    dout = ["l" + name for name in analog_out]
    track = start.track_time - REF_PERIOD / 4
    return [
        f".model logic d_cosim simulation=\"{setup.cosim}\" delay=10p",
        f"acore [{' '.join(din)}] [{' '.join(dout)}] logic",
        "ahi hi logichi",
        ".model logichi d_pullup load=0",
        "alo lo logiclo",
        ".model logiclo d_pulldown load=0",
        f"aread [ref {names('t', 16)} lead rstn track] [dref {names('dt', 16)} dlead drstn dtrack] logicin",
        ".model logicin adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        f"alines [{' '.join(dout)}] [{' '.join('x' + name for name in analog_out)}] logicout",
        ".model logicout dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p input_load=0",
    ] + [f"r{name} x{name} {name} {{100*rfactor}}" for name in analog_out] + [
        f"vrstn rstn 0 pwl(0 0 {RESET_END:.6g} 0 {RESET_END + 20e-12:.6g} {{vdd}})",
        f"vtrack track 0 pwl(0 0 {track:.9g} 0 {track + 20e-12:.9g} {{vdd}})",
    ]


def fine_expression():
    # summed line voltages, divided by the supply when read
    return " + ".join(f"v(f{i})" for i in range(FINE_LINES))


def control_lines(setup, stop, vectors, folder, fine=False):
    lines = [".control"]
    if "bdco" in setup.models:
        lines.append(f"pre_osdi {setup.osdi}")
    lines += [
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {setup.max_step:.3g} {stop:.9g} 0 {setup.max_step:.3g}",
    ]
    if fine:
        lines.append(f"let fine = {fine_expression()}")
        vectors = list(vectors) + ["fine"]
    lines += ["rusage all", f"wrdata {Path(folder).resolve() / 'wave.txt'} {' '.join(vectors)}", "quit", ".endc"]
    return lines


def options():
    return [".option reltol=1e-3"]


def loop_deck(setup, start, folder, stop=None, fine=True):
    """The closed loop: reference, paltick and the logic in d_cosim."""
    folder = Path(folder)
    stop = start.stop if stop is None else stop
    lines = ["* paltick closed loop", f".include {Path(setup.header).resolve()}"]
    lines += block_lines(setup, folder, BLOCKS)
    (folder / "paltick.sp").write_text(strip_includes(ROOT / "spice" / "paltick.sp"))
    lines.append(f".include {(folder / 'paltick.sp').resolve()}")
    lines += model_lines(setup)
    lines += ["", supply("vip", "vdd"), ""]
    lines += reference_lines(start, stop) + [""]
    lines += logic_lines(setup, start) + [""]
    lines += [
        # the tracking core has one enable, so the bias shares it
        f"xpll vdd 0 ref en en oe qen p0 p1 p2 c0 c1 c2 {names('m', 7)}",
        f"+ {names('f', FINE_LINES)}",
        f"+ {names('t', 16)} lead q0 q1 fb clk_out paltick",
        "cload clk_out 0 {20f*cfactor}",
        "",
    ]
    lines += initial_lines(start.bias, "xpll.") + options()
    lines += control_lines(setup, stop, ["v(ref)", "v(fb)", "i(vip)"], folder, fine=fine)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def dco_deck(setup, band, fine, folder, stop, bias):
    """Oscillator with its bias and its tap load, the clock restorer, started as in the loop."""
    folder = Path(folder)
    lines = ["* paltick oscillator at fixed codes", f".include {Path(setup.header).resolve()}"]
    lines += block_lines(setup, folder, ("bdco", "bias", "clkbuf"))
    lines += model_lines(setup)
    coarse, medium = divmod(band, 8)
    levels = {f"c{i}": i < coarse for i in range(3)}
    levels.update({f"m{i}": i < medium for i in range(7)})
    levels.update({f"f{i}": i < fine for i in range(FINE_LINES)})
    lines += ["", supply("vip", "vdd"), supply("ven", "en")]
    lines += [f"v{name} {name} 0 {'{vdd}' if high else '0'}" for name, high in levels.items()]
    lines += [
        "xbias vdd 0 en vbn bias",
        f"xdco vdd 0 vbn en c0 c1 c2 {names('m', 7)}",
        f"+ {names('f', FINE_LINES)} tap bdco",
        "xbuf vdd 0 en tap ck clkbuf",
        "Cwvbn vbn 0 {cwire*cfactor}",
        "Cwtap tap 0 {cwire*cfactor}",
        "Cwck ck 0 {cwire*cfactor}",
        "",
    ]
    lines += initial_lines(bias) + options()
    lines += control_lines(setup, stop, ["v(ck)"], folder)
    lines.append(".end")
    return "\n".join(lines) + "\n"


BIAS_NODES = ("vbn", "xbias.vp")


def bias_deck(setup, folder):
    """Operating point of the bias block, enabled."""
    lines = ["* paltick bias operating point", f".include {Path(setup.header).resolve()}"]
    lines += block_lines(setup, folder, ("bias",))
    lines += model_lines(setup)
    lines += ["vip vdd 0 {vdd}", "ven en 0 {vdd}", "xbias vdd 0 en vbn bias", "Cwvbn vbn 0 {cwire*cfactor}",
              ".control", "op"]
    lines += [f"print v({node})" for node in BIAS_NODES]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def bias_point(setup, folder, timeout=300):
    if "bias" in setup.models:
        return {"vbn": setup.params["bias_vbn"]}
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
    """Run one deck in its folder with one thread. Raises SimulationError on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    (folder / "wave.txt").unlink(missing_ok=True)
    env = dict(os.environ)
    env.setdefault("SPICE_USERINIT_DIR", str(folder))
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {timeout:.0f} s") from error
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode} on {path}, see {log}")
    failed = re.search(r"^(Error|.*\baborted\b|.*[Tt]imestep too small).*$", text, re.MULTILINE)
    if failed:
        raise SimulationError(f"{path}: {failed.group(0).strip()}")
    if wave and not (folder / "wave.txt").is_file():
        raise SimulationError(f"{path} wrote no waveform, see {log}")
    return folder / "wave.txt"


def cpu_seconds(log):
    found = re.search(r"^Total analysis time \(seconds\) = (\S+)", Path(log).read_text(errors="replace"), re.MULTILINE)
    return float(found.group(1)) if found else None
