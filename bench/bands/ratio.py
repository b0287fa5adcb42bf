"""Band step of the network in fine codes from its element currents, nominal and under threshold mismatch."""

import math
import re
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[0] / "duty"))
import duty  # noqa: E402

BANDS = 32
FINE = 63
MEDIUM = 42
COARSE_LINES = 3
MEDIUM_LINES = 7
ELEMENTS = [f"c{k}" for k in range(COARSE_LINES)] + [f"m{k}" for k in range(MEDIUM_LINES)] + [f"f{k}" for k in range(FINE)]
PORTS = 1 + COARSE_LINES + MEDIUM_LINES + FINE

# fine elements that a step of one band replaces: at the top rail fine 63 drops to 21, at the bottom
# rail fine 0 rises to 42
RAILS = {"top": range(FINE - MEDIUM, FINE), "bottom": range(MEDIUM)}

CURRENT = re.compile(r"^@r\.(x\w+)\.r(\w+)\[i\] = (\S+)$", re.MULTILINE)


class RatioError(ValueError):
    pass


def block(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends, out of a netlist."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(name)}\s", line + " ", re.I)]
    if len(starts) != 1:
        raise RatioError(f"{len(starts)} definitions of {name} in the netlist, one expected")
    for end in range(starts[0] + 1, len(lines)):
        words = lines[end].split()
        if words and words[0].lower() == ".ends":
            return "\n".join(lines[starts[0]:end + 1]) + "\n"
    raise RatioError(f"{name} has no .ends")


def seeded(text, seed, sigma):
    """wtrn with a threshold shift on every transistor, renamed wtrn_sNN so that every seed sits in one deck.

    The shifts are the duty bench's for the same seed, so a seed means the same network in both benches.
    """
    try:
        shifted, count = duty.with_mismatch(text, seed, sigma, {"wtrn"})
    except duty.BenchError as error:
        raise RatioError(str(error)) from None
    name = f"wtrn_s{seed:02d}"
    shifted = re.sub(r"^(\s*\.subckt\s+)wtrn\b", rf"\g<1>{name}", shifted, count=1, flags=re.M | re.I)
    shifted = re.sub(r"^(\s*\.ends)(\s+wtrn)?\s*$", rf"\g<1> {name}", shifted, flags=re.M | re.I)
    return shifted, count


def instance(seed):
    return "xnominal" if seed is None else f"xs{seed:02d}"


def deck(text, vdd, vreg, seed=None, sigma=0.0):
    """Operating point of the network, nominal or under the threshold shifts of one seed, every line on and vreg held.

    Each seed takes a deck of its own, because ngspice's default solver spends minutes ordering one
    matrix of every seed, and 2,000 device queries after it cost another 20 s.
    """
    lines = ["* wtrn element currents with vreg held" + ("" if seed is None else f", mismatch seed {seed}"),
             ".include header.spice", ".include netlist.spice", ""]
    cell = "wtrn"
    if seed is not None:
        lines.append(seeded(text, seed, sigma)[0])
        cell = f"wtrn_s{seed:02d}"
    lines += ["Vdd vdd 0 {vdd}", "Von on 0 {vdd}", f"Vreg vreg 0 {vreg:.6g}", ""]
    lines.append(f"{instance(seed)} vdd 0 vreg {' '.join(['on'] * PORTS)} {cell}")
    lines.append(nodeset(text, instance(seed), vdd, vreg))

    # the step is a ratio of currents near 42, so the solution is held well under a thousandth of a code
    lines += ["", ".options reltol=1e-7 vntol=1e-10 abstol=1e-16", ".control", "set numdgt=12", "op", "rusage all"]
    probes = [f"@r.{instance(seed)}.r{element}[i]" for element in ELEMENTS]
    lines += ["print " + " ".join(probes[k:k + 12]) for k in range(0, len(probes), 12)]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def nodeset(text, name, vdd, vreg):
    """Guesses for the operating point with every line on: gates low, the head near the supply, and each
    element's inner node where its resistor takes 90 % of the drop.

    Without them the gate nodes start floating, and one seed in five ran through gmin and source
    stepping into a failed transient operating point.
    """
    ports, nodes = set(), []
    for statement in duty.statements(text):
        words = [word.lower() for word in statement.split() if "=" not in word]
        if words[0] == ".subckt":
            ports = set(words[2:])
        elif words[0][0] in "nrc":
            nodes += [node for node in words[1:5 if words[0][0] == "n" else 3] if node not in nodes]
    head = vdd - 0.015
    guesses = {}
    for node in nodes:
        if node in ports or node in ("0", "gnd"):
            continue
        guesses[node] = head if node == "vsw" else vreg + 0.9 * (head - vreg) if node.startswith("x") else 0.0
    if not guesses:
        raise RatioError(f"no inner node of {name} found")
    return ".nodeset " + " ".join(f"v({name}.{node})={value:.6g}" for node, value in guesses.items())


def read_currents(log, seed=None):
    """{element: amperes} of one network from the printed currents, each element present once."""
    name = instance(seed)
    table = {}
    for found, element, value in CURRENT.findall(log):
        if found.lower() != name:
            raise RatioError(f"current of {element} in {found} where {name} was run")
        element = element.lower()
        if element in table:
            raise RatioError(f"current of {element} in {name} printed twice")
        try:
            table[element] = float(value)
        except ValueError:
            raise RatioError(f"unreadable current {value!r} of {element} in {name}") from None
    for element in ELEMENTS:
        if element not in table:
            raise RatioError(f"no current of {element} in {name}")
        if not (math.isfinite(table[element]) and table[element] > 0):
            raise RatioError(f"current {table[element]!r} of {element} in {name}")
    return table


def rail_steps(current):
    """Band step in fine codes at every boundary b to b + 1, at each rail, from one network's element currents.

    The element that switches on is a medium element, or at a coarse boundary a coarse element less
    the seven medium ones that switch off, and the step is its current over the mean of the fine
    elements that it replaces.
    """
    steps = {}
    for rail, replaced in RAILS.items():
        unit = float(np.mean([current[f"f{k}"] for k in replaced]))
        row = []
        for band in range(BANDS - 1):
            coarse, medium = divmod(band, MEDIUM_LINES + 1)
            if medium < MEDIUM_LINES:
                switched = current[f"m{medium}"]
            else:
                switched = current[f"c{coarse}"] - sum(current[f"m{k}"] for k in range(MEDIUM_LINES))
            row.append(switched / unit)
        steps[rail] = np.array(row)
    return steps


def coarse_boundary(band):
    return band % (MEDIUM_LINES + 1) == MEDIUM_LINES


def figures(currents):
    """Nominal steps, and the largest deviation from them and between adjacent steps over every seed."""
    if None not in currents:
        raise RatioError("no nominal network")
    seeds = sorted(seed for seed in currents if seed is not None)
    if not seeds:
        raise RatioError("no mismatch seed")
    nominal = rail_steps(currents[None])
    result = {"mc_seeds": len(seeds),
              "mc_step_nominal_min_codes": min(float(row.min()) for row in nominal.values()),
              "mc_step_nominal_max_codes": max(float(row.max()) for row in nominal.values())}

    deviation, difference = (0.0, seeds[0], 0), (0.0, seeds[0], 1)
    kinds = {"medium": [], "coarse": []}
    low, high = math.inf, -math.inf
    for seed in seeds:
        for rail, row in rail_steps(currents[seed]).items():
            low, high = min(low, float(row.min())), max(high, float(row.max()))
            moved = row - nominal[rail]
            for band, value in enumerate(moved):
                kinds["coarse" if coarse_boundary(band) else "medium"].append(float(value))
                if abs(value) > abs(deviation[0]):
                    deviation = (float(value), seed, band)
            gaps = np.diff(row)
            band = int(np.argmax(np.abs(gaps)))
            if abs(gaps[band]) > abs(difference[0]):
                difference = (float(gaps[band]), seed, band + 1)

    result.update(mc_step_min_codes=low, mc_step_max_codes=high,
                  mc_step_deviation_codes=abs(deviation[0]), mc_step_deviation_signed_codes=deviation[0],
                  mc_step_deviation_seed=deviation[1], mc_step_deviation_band=deviation[2])
    for kind, values in kinds.items():
        values = np.array(values)
        result[f"mc_step_deviation_{kind}_codes"] = float(np.abs(values).max())
        result[f"mc_step_sigma_{kind}_codes"] = float(np.sqrt(np.mean(values ** 2)))
    result.update(mc_step_difference_codes=abs(difference[0]), mc_step_difference_seed=difference[1],
                  mc_step_difference_band=difference[2])
    return result
