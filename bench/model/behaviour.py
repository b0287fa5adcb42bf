from pathlib import Path

import numpy as np

import measure
from model import deck

LIMIT = 12e-6
AFTER_LOCK = 48
TIMEOUT = 3600


def reference_edges(count, first=1e-9):
    return [first + index * deck.REF_PERIOD for index in range(count)]


def cold_schedule(ratio, limit=LIMIT):
    """Reset, RATIO and CTRL (enable) written, then the read-back registers in turn."""
    edges = reference_edges(int(limit / deck.REF_PERIOD) + AFTER_LOCK + 8)
    writes = {4: (deck.RATIO, ratio), 5: (deck.CTRL, deck.ENABLE | deck.RELOCK)}
    return deck.Schedule(edges=edges, writes=writes, reset=2, reads_from=6), 5


def read_back(signals, schedule, first, last):
    """Registers read through the port from edge `first` to `last`, {address: [values]}."""
    values = {}
    for index in range(max(first, schedule.reads_from), min(last, len(schedule.edges) - 1)):
        address = schedule.address(index)
        # reg_rdata is registered at the edge, so it is read at the falling edge after it
        sample = schedule.edges[index] + schedule.high(index)
        word = int(measure.word_at(signals, "drdata", 16, [sample])[0])
        if word < 0:
            raise measure.MeasureError(f"reg_rdata unknown at {sample:.6g} s")
        values.setdefault(address, []).append(word)
    return values


def settled(values, address):
    """The value a register held for its last reads, which must agree."""
    found = values.get(address, [])
    if len(found) < 3 or len(set(found[-3:])) != 1:
        raise measure.MeasureError(f"register {address:#x} read {found[-3:]} after lock, not one settled value")
    return found[-1]


def averaged(values, address):
    """Mean of a register that moves by its last bit in lock, such as the integral word."""
    found = values.get(address, [])
    if len(found) < 3 or max(found) - min(found) > 4:
        raise measure.MeasureError(f"register {address:#x} read {found} after lock, more than 4 apart")
    return float(np.mean(found))


def cold_start(setup, folder, ratio, vdd, limit=LIMIT, timeout=TIMEOUT):
    """Cold start of the behavioural loop: enable and ratio through the register port, run until locked."""
    folder = Path(folder)
    schedule, enable_edge = cold_schedule(ratio, limit)
    stop = schedule.edges[-1] - deck.REF_PERIOD
    text = deck.loop_deck(setup, schedule, folder, stop, vectors=(),
                          stop_on_lock=(vdd / 2, AFTER_LOCK * deck.REF_PERIOD))
    deck.run(text, folder, timeout, "cold", wave=False)
    names = ["dlocked", "dref"] + [f"drdata{i}" for i in range(16)] + [f"f{i}" for i in range(deck.FINE_LINES)]
    names += ["c0", "c1", "c2"] + [f"m{i}" for i in range(7)] + [f"t{i}" for i in range(deck.TDC_LINES)] + ["lead"]
    signals = measure.read_vcds(sorted(folder.glob("logic*.vcd")), names)
    times, levels = signals["dlocked"]
    rises = times[(levels == 1)]
    enabled = schedule.edges[enable_edge]
    if len(rises) == 0:
        raise measure.MeasureError(f"no lock within {limit * 1e6:.3g} us of the enable write")
    lock = rises[0]
    lock_edge = int(np.searchsorted(schedule.edges, lock))
    values = read_back(signals, schedule, lock_edge + 2, lock_edge + AFTER_LOCK)
    seconds, points = deck.cost(folder / "cold.log")
    return {"lock_s": float(lock - enabled), "enabled": enabled, "lock": float(lock),
            "band": settled(values, deck.BAND_NOW), "word": averaged(values, deck.WORD_NOW) / 16,
            "gain": settled(values, deck.GAIN_NOW), "count_step": settled(values, deck.COUNT_STEP),
            "band_step": settled(values, deck.BAND_STEP), "status": settled(values, deck.STATUS),
            "cpu_s": seconds, "timepoints": points}, signals, schedule
