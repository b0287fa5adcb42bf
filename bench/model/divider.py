from pathlib import Path

import numpy as np

import measure
from model import deck

EN_TIME = 0.5e-9
TIMEOUT = 900


def divider_deck(setup, folder, ratio, period, stop):
    """Divider clocked from a source at the oscillator's rate, enabled once, with the pfd as its fb load."""
    folder = Path(folder)
    p = ratio - 8
    lines = ["* paltick divider started by en", f".include {Path(setup.header).resolve()}"]
    lines += deck.block_lines(setup, folder, ("div", "pfd"))
    lines += deck.param_lines(setup)
    lines += [
        # the supplies ramp from zero because the divider's tspc nodes have no operating point
        deck.supply("vip", "vdd"),
        deck.supply("vbench", "vbench"),
        f"vcksrc cksrc 0 pulse(0 {{vdd}} {EN_TIME + period / 4:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})",
        "rck cksrc ckin {100*rfactor}",
        "Nckp1 ckmid ckin vbench vbench pmos_lvt l=20n nfin=2",
        "Nckn1 ckmid ckin 0 0 nmos_lvt l=20n nfin=2",
        "Nckp2 ck ckmid vbench vbench pmos_lvt l=20n nfin=4",
        "Nckn2 ck ckmid 0 0 nmos_lvt l=20n nfin=5",
        f"vensrc ensrc 0 pwl(0 0 {EN_TIME:.6g} 0 {EN_TIME + 20e-12:.6g} {{vdd}})",
        "ren ensrc en {100*rfactor}",
        "rqen 0 qen {100*rfactor}",
        "rref 0 ref {100*rfactor}",
    ]
    lines += [f"rp{k} {'vbench' if (p >> k) & 1 else '0'} p{k} {{100*rfactor}}" for k in range(3)]
    lines += ["xdiv vdd 0 en ck p0 p1 p2 qen fb q0 q1 div", "xpfd vdd 0 ref fb up dn pfd"]
    lines += [f"Cw{node} {node} 0 {{cwire*cfactor}}" for node in ("ckin", "ckmid", "ck", "en", "fb", "q0", "q1")]
    lines += deck.options()
    lines += deck.control_lines(setup, stop, ["v(ck)", "v(fb)"], folder)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def delays(setup, folder, ratio, vdd):
    """First fb edge after en in ck edges, the ck to fb delay and the division ratio seen."""
    period = deck.REF_PERIOD / ratio
    stop = EN_TIME + (6 + 2 * ratio) * period
    path = deck.run(divider_deck(setup, folder, ratio, period, stop), folder, TIMEOUT, "div")
    wave = measure.read_wave(path, ["v(ck)", "v(fb)"])
    measure.check_stop(wave, stop, path)
    ck = measure.rising_edges(wave["time"], wave["v(ck)"], vdd / 2)
    fb = measure.rising_edges(wave["time"], wave["v(fb)"], vdd / 2)
    ck, fb = ck[ck > EN_TIME], fb[fb > EN_TIME]
    if len(fb) < 3:
        raise measure.MeasureError(f"{path}: {len(fb)} divider edges after en, three needed")
    before = [int(np.searchsorted(ck, edge)) for edge in fb]
    ratios = np.diff(before)
    if np.any(ratios != ratio):
        raise measure.MeasureError(f"{path}: the divider counts {ratios.tolist()} ck edges, not {ratio}")
    delay = float(np.mean([edge - ck[index - 1] for edge, index in zip(fb, before)]))
    seconds, points = deck.cost(Path(folder) / "div.log")
    return {"first_edge": before[0], "delay": delay, "cpu_s": seconds, "timepoints": points}
