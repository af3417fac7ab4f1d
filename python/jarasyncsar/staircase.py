"""Bit weights of the CDAC from the differential top-plate staircase of the dac_weights bench."""

import math

import numpy as np

from jarasyncsar.levels import LSB
from jarasyncsar.records import RecordError, crossings

BITS = range(7, 0, -1)  # bits with a capacitor

# STEP TIMES OF THE DECK
# dp of bit k rises at the first time and falls the second later (plus its 100 ps edge).
STEPS = {7: (3.0e-9, 3.9e-9), 6: (10.8e-9, 3.9e-9), 5: (18.3e-9, 3.9e-9), 4: (25.55e-9, 3.0e-9),
         3: (32.3e-9, 3.0e-9), 2: (39.4e-9, 3.0e-9), 1: (45.7e-9, 3.0e-9)}
PLATEAU = 0.5e-9  # fitted just before each step and just before its return

SETTLE_BAND = LSB / 4


def step_time(bit):
    return STEPS[bit][0]


def held(bit):
    return STEPS[bit][1]


def plateau(time, values, start, stop):
    """Level at stop of a straight line fitted over [start, stop].

    A plateau still creeps (by about 0.005 LSB over the window for bit 7 at tt), so the
    fit keeps its end value, where a single point would also carry the sample noise.
    """
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise RecordError(f"fewer than three samples between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    _, level = np.polyfit(time[window] - stop, values[window], 1)
    return float(level)


def steps(time, difference):
    """Signed change of the top-plate difference at each bit's step, bits 7..1, and the level after it.

    A bit set to 1 moves its P plate to vrefn and its N plate to vrefp, so every step is negative.
    """
    first, last = step_time(7) - PLATEAU, step_time(1) + held(1)
    if time[0] > first or time[-1] < last:
        raise RecordError(f"the staircase covers {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, "
                          f"not {first * 1e9:.2f} to {last * 1e9:.2f} ns")
    found = {}
    for bit in BITS:
        start = step_time(bit)
        before = plateau(time, difference, start - PLATEAU, start)
        after = plateau(time, difference, start + held(bit) - PLATEAU, start + held(bit))
        found[bit] = (after - before, after)
    return found


def weights(found):
    """Weights of bits 7..1 in V, and the counts of steps that are missing (under half their nominal size) or of the wrong sign."""
    values, missing, wrong_sign = [], 0, 0
    for bit in BITS:
        step = found[bit][0]
        if abs(step) < 2 ** (bit - 1) * LSB / 2:
            missing += 1
        elif step > 0:
            wrong_sign += 1
        values.append(abs(step))
    return values, missing, wrong_sign


def settle_ns(time, difference, drive, settled_level, bit=7):
    """Time from the bit's dp crossing half its swing to the last entry of the difference into ±1/4 LSB of its plateau."""
    start, stop = step_time(bit), step_time(bit) + held(bit)
    edges = crossings(time, drive, (np.max(drive) + np.min(drive)) / 2, rising=True)
    edges = edges[(edges >= start) & (edges <= stop)]
    window = (time >= start) & (time <= stop)
    error = np.abs(difference[window] - settled_level)
    entries = crossings(time[window], error, SETTLE_BAND, rising=False)
    if edges.size == 0 or entries.size == 0 or error[-1] > SETTLE_BAND:
        return math.nan
    return float(entries[-1] - edges[0]) * 1e9
