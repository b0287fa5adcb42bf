from pathlib import Path

import numpy as np

import measure
from model import deck

# register writes and the manual start of paltick_logic, in reference edges
CTRL_EDGE = 4
EN_EDGE = CTRL_EDGE + 19
TRACK_EDGE = CTRL_EDGE + 26
CYCLES = 40
FAST_PERIOD = 0.25e-9
FIRST = 0.5e-9
TARGET_LAG = 110e-12
TIMEOUT = 3 * 3600


def manual_schedule(band, word, gain, ratio=12, track_time=None, cycles=CYCLES):
    """Reset, the calibrated state written, enable with manual set, then tracking from TRACK_EDGE.

    Every edge before TRACK_EDGE comes at FAST_PERIOD, because the logic only counts until then and the
    loop filter holds. The bench holds ben high from the start over that time, with the bias nodes at their
    operating point, because the bias takes about 40 ns to settle after ben rises. The cycle into TRACK_EDGE is stretched to `track_time` so that it holds one divider
    edge, which leaves the pfd idle, and the next divider edge lags the tracking edge by TARGET_LAG.
    """
    edges = [FIRST + index * FAST_PERIOD for index in range(TRACK_EDGE)]
    track = edges[-1] + deck.REF_PERIOD if track_time is None else track_time
    if track <= edges[-1] + FAST_PERIOD:
        raise ValueError(f"tracking edge at {track:.6g} s comes too soon after the fast edges")
    edges += [track + index * deck.REF_PERIOD for index in range(cycles + 2)]
    writes = {CTRL_EDGE: (deck.CTRL, deck.ENABLE | deck.RELOCK | deck.MANUAL), CTRL_EDGE + 1: (deck.BAND, band),
              CTRL_EDGE + 2: (deck.WORD, word), CTRL_EDGE + 3: (deck.GAIN, gain)}
    if ratio != 12:
        writes[CTRL_EDGE + 4] = (deck.RATIO, ratio)
    return deck.Schedule(edges=edges, writes=writes, reset=2, reads_from=CTRL_EDGE + 5,
                         bias_hold=edges[TRACK_EDGE - 1] + FAST_PERIOD / 2)


def fb_edges(wave, vdd):
    return measure.rising_edges(wave["time"], wave["v(fb)"], vdd / 2)


# tri-state pfd: the state after a ref or an fb edge
ON_REF = {"idle": "up", "up": "up", "down": "idle"}
ON_FB = {"idle": "down", "up": "idle", "down": "down"}


def pfd_state(ref_edges, fb_edges, until):
    """State of the pfd just before `until`, from the ref and fb edges before it."""
    events = sorted([(time, ON_REF) for time in ref_edges if time < until]
                    + [(time, ON_FB) for time in fb_edges if time < until], key=lambda event: event[0])
    state = "idle"
    for _, table in events:
        state = table[state]
    return state


def tracking_edge(ref_edges, fb_edges, last_fast, delay=0.0):
    """Source edge that puts the ref crossing TARGET_LAG before a divider edge which finds the pfd idle.

    delay is the time from a source edge to its crossing at the pfd input, through the reference buffer.
    """
    for fb in fb_edges[fb_edges > last_fast + delay]:
        track = fb - TARGET_LAG - delay
        fast = ref_edges[ref_edges <= last_fast + delay + FAST_PERIOD / 4]
        if track > last_fast + FAST_PERIOD and pfd_state(fast, fb_edges, track + delay) == "idle":
            return float(track)
    raise measure.MeasureError("no divider edge after the fast edges finds the pfd idle")


def place(run_deck, folder, band, word, gain, vdd):
    """Tracking edge that puts the divider edge TARGET_LAG behind it, from a run up to that edge.

    The run is the tracking run itself up to the last fast edge and 2.6 nominal periods beyond, so the
    ring starts alike in both, and it does not depend on where the tracking edge goes.
    """
    schedule = manual_schedule(band, word, gain, cycles=0)
    last_fast = schedule.edges[TRACK_EDGE - 1]
    stop = last_fast + 2.6 * deck.REF_PERIOD
    run = run_deck(schedule, Path(folder), stop, vectors=("v(ref)", "v(fb)"), name="place")
    after = run["fb"][run["fb"] > last_fast]
    if len(after) < 2:
        raise measure.MeasureError(f"{folder}: {len(after)} divider edges after the fast edges, two needed")
    ref = np.asarray(run["ref"])
    sources = np.asarray(schedule.edges)
    nearest = ref[np.argmin(np.abs(ref[:, None] - sources[sources < stop][None, :]), axis=0)]
    delay = float(np.median(nearest - sources[sources < stop]))
    if not 0 <= delay < FAST_PERIOD / 2:
        raise measure.MeasureError(f"{folder}: reference edges {delay:.3g} s from their source edges")
    return tracking_edge(ref, np.asarray(run["fb"]), last_fast, delay), float(after[1] - after[0])


def run_tracking(run_deck, folder, band, word, gain, vdd, track_time, vectors):
    schedule = manual_schedule(band, word, gain, track_time=track_time)
    stop = schedule.edges[TRACK_EDGE + CYCLES] + 0.3e-9
    run = run_deck(schedule, Path(folder), stop, vectors=vectors, name="track")
    edges, errors = measure.cycle_errors(run["ref"], run["fb"], track_time, CYCLES, deck.REF_PERIOD)
    return run, schedule, edges, errors
