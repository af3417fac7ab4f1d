import math

import numpy as np

from jarasyncsar.conversion import judge
from jarasyncsar.levels import SCHEDULES
from jarasyncsar.records import Conversion

SCHEDULE = SCHEDULES["stimulus_conversion"]
VDD = 1.8
STEP = 0.05e-9


def ramp(time, start, high, low=0.0, width=0.1e-9):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def waveforms(conversion_ns, clock_delay_ns=0.5, gate_off_ns=0.2, stall=None):
    """Synthetic track, done, clkc and sampler gates for every conversion of the schedule."""
    time = np.arange(0, SCHEDULE.end_ns(7) * 1e-9, STEP)
    track = np.full_like(time, VDD)
    done = np.zeros_like(time)
    clkc = np.zeros_like(time)
    gate = np.full_like(time, 2.6)
    for index in range(7):
        fall = SCHEDULE.close_ns(index) * 1e-9
        rise = fall + 3 * SCHEDULE.clock_ns * 1e-9
        inside = (time >= fall) & (time < rise)
        track[inside] = 0
        gate[(time >= fall + gate_off_ns * 1e-9) & (time < rise)] = 0
        clkc[(time >= fall + clock_delay_ns * 1e-9) & (time < fall + clock_delay_ns * 1e-9 + 1e-9)] = VDD
        if index != stall:
            done[(time >= fall + conversion_ns[index] * 1e-9) & (time < rise)] = VDD
    flat = np.full_like(time, 0.9)
    return time, {"track": track, "done": done, "clkc": clkc, "gatep": gate, "gaten": gate.copy(),
                  "vinp": flat, "vinn": flat, "topp": flat, "topn": flat}


def log(timeouts=()):
    return [Conversion(SCHEDULE.close_ns(index), 128, index in timeouts) for index in range(1, 7)]


def test_longest_conversion_is_reported():
    times = [20, 22, 31, 25, 24, 23, 21]
    time, waves = waveforms(times)
    result = judge(time, waves, log(), SCHEDULE, VDD)
    assert abs(result["time_ns"] - 31) < 0.1
    assert result["conversions"] == 6


def test_longest_is_found_in_either_order():
    time, waves = waveforms([20, 31, 22, 21, 20, 20, 33])
    assert abs(judge(time, waves, log(), SCHEDULE, VDD)["time_ns"] - 33) < 0.1


def test_unreported_first_conversion_is_ignored():
    time, waves = waveforms([40, 22, 22, 22, 22, 22, 22])
    assert abs(judge(time, waves, log(), SCHEDULE, VDD)["time_ns"] - 22) < 0.1


def test_clkc_before_switch_off_fails():
    time, waves = waveforms([22] * 7, clock_delay_ns=0.3, gate_off_ns=0.6)
    result = judge(time, waves, log(), SCHEDULE, VDD)
    assert result["clkc_before_switch_off"] == 6
    assert math.isnan(result["time_ns"])


def test_stalled_conversion_fails():
    time, waves = waveforms([22] * 7, stall=3)
    result = judge(time, waves, log(timeouts={3}), SCHEDULE, VDD)
    assert result["unfinished"] == 1 and result["timeouts"] == 1
    assert math.isnan(result["time_ns"])
