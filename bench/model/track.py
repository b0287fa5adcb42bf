from pathlib import Path

import numpy as np

import measure
from model import deck

# register writes and the manual start of paltick_logic, in reference edges
CTRL_EDGE = 4
EN_EDGE = CTRL_EDGE + 19
TRACK_EDGE = CTRL_EDGE + 26
CYCLES = 56
FAST_PERIOD = 0.2e-9
FIRST = 0.5e-9
TARGET_LAG = 110e-12
GUARD = 0.3e-9
CLEARANCE = 0.1e-9
TIMEOUT = 3 * 3600


def manual_schedule(band, word, gain, ratio=12, track_time=None, last_fast=None, cycles=CYCLES):
    """Reset, the calibrated state written, enable with manual set, then tracking from TRACK_EDGE.

    The edges before TRACK_EDGE come fast, because the logic only counts until then and the loop filter
    holds. Those after en are spread up to `last_fast`, which the placement keeps clear of the divider
    edges. The bench holds ben high from the start over that time, with the bias nodes at their operating
    point, because the bias takes about 40 ns to settle after ben rises. The cycle into TRACK_EDGE is
    stretched to `track_time`.
    """
    edges = [FIRST + index * FAST_PERIOD for index in range(EN_EDGE + 1)]
    after = TRACK_EDGE - 1 - EN_EDGE
    last = edges[-1] + after * FAST_PERIOD if last_fast is None else last_fast
    if not edges[-1] + after * FAST_PERIOD / 4 <= last <= edges[-1] + 2 * after * FAST_PERIOD:
        raise ValueError(f"last fast edge at {last:.6g} s is too near or too far from en")
    edges += [edges[-1] + (last - edges[-1]) * (index + 1) / after for index in range(after)]
    track = last + deck.REF_PERIOD if track_time is None else track_time
    if track <= last + FAST_PERIOD:
        raise ValueError(f"tracking edge at {track:.6g} s comes too soon after the fast edges")
    edges += [track + index * deck.REF_PERIOD for index in range(cycles + 2)]
    writes = {CTRL_EDGE: (deck.CTRL, deck.ENABLE | deck.RELOCK | deck.MANUAL), CTRL_EDGE + 1: (deck.BAND, band),
              CTRL_EDGE + 2: (deck.WORD, word), CTRL_EDGE + 3: (deck.GAIN, gain)}
    if ratio != 12:
        writes[CTRL_EDGE + 4] = (deck.RATIO, ratio)
    return deck.Schedule(edges=edges, writes=writes, reset=2, reads_from=CTRL_EDGE + 5,
                         bias_hold=last + FAST_PERIOD / 2)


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


def last_fast_edge(fb_edges, en, nominal):
    """The last fast edge: the nominal one, or one just before the first divider edge when that edge
    would fall in the pfd's reset pulse behind it, where the ref edge is lost and the pfd's state unknown."""
    near = fb_edges[(fb_edges > nominal - GUARD) & (fb_edges <= nominal)]
    if not len(near):
        return nominal
    chosen = near[0] - CLEARANCE
    if chosen <= en + FAST_PERIOD:
        raise measure.MeasureError(f"the first divider edge comes {near[0] - en:.3g} s after en, too soon to place")
    return float(chosen)


def tracking_edge(fast_edges, fb_edges, delay=0.0):
    """Source edge that puts the ref crossing TARGET_LAG before a divider edge which finds the pfd idle.

    fast_edges are the source edges before the tracking edge, and delay the time from a source edge to
    its crossing at the pfd input, through the reference buffer.
    """
    fast = np.asarray(fast_edges) + delay
    near = fb_edges[(fb_edges > fast[-1] - GUARD) & (fb_edges <= fast[-1])]
    if len(near):
        raise measure.MeasureError(f"a divider edge {fast[-1] - near[0]:.3g} s before the last fast reference "
                                   "edge leaves the pfd's state unknown")
    for fb in fb_edges[fb_edges > fast[-1]]:
        track = fb - TARGET_LAG
        if track > fast[-1] + FAST_PERIOD and pfd_state(fast, fb_edges, track) == "idle":
            return float(track - delay)
    raise measure.MeasureError("no divider edge after the fast edges finds the pfd idle")


def buffer_delay(run, schedule, stop, folder):
    """Time from a reference source edge to its crossing at the pfd input."""
    ref = np.asarray(run["ref"])
    sources = np.asarray(schedule.edges)
    sources = sources[sources < stop]
    nearest = ref[np.argmin(np.abs(ref[:, None] - sources[None, :]), axis=0)]
    delay = float(np.median(nearest - sources))
    if not 0 <= delay < FAST_PERIOD / 2:
        raise measure.MeasureError(f"{folder}: reference edges {delay:.3g} s from their source edges")
    return delay


def place(run_deck, folder, band, word, gain, vdd, vectors=("v(ref)", "v(fb)")):
    """Last fast edge and tracking edge that put the divider edge TARGET_LAG behind the tracking edge.

    The run is the tracking run itself up to 2.6 nominal periods past the last fast edge. The edges before
    en are the same in every run, so the ring starts alike; later edges move only the reference.
    """
    schedule = manual_schedule(band, word, gain, cycles=0)
    en = schedule.edges[EN_EDGE]
    stop = schedule.edges[TRACK_EDGE - 1] + 2.6 * deck.REF_PERIOD
    run = run_deck(schedule, Path(folder), stop, vectors=vectors, name="place")
    fb = np.asarray(run["fb"])
    delay = buffer_delay(run, schedule, stop, folder)
    last = last_fast_edge(fb - delay, en, schedule.edges[TRACK_EDGE - 1])
    fast = manual_schedule(band, word, gain, last_fast=last, cycles=0).edges[:TRACK_EDGE]
    after = fb[fb > last + delay]
    if len(after) < 2:
        raise measure.MeasureError(f"{folder}: {len(after)} divider edges after the fast edges, two needed")
    return tracking_edge(fast, fb, delay), last, float(after[1] - after[0]), run


def run_tracking(run_deck, folder, band, word, gain, track_time, last_fast, vectors, cycles=CYCLES):
    schedule = manual_schedule(band, word, gain, track_time=track_time, last_fast=last_fast, cycles=cycles)
    stop = schedule.edges[TRACK_EDGE + cycles] + 0.3e-9
    run = run_deck(schedule, Path(folder), stop, vectors=vectors, name="track")
    edges, errors = measure.cycle_errors(run["ref"], run["fb"], track_time, cycles, deck.REF_PERIOD)
    return run, schedule, edges, errors
