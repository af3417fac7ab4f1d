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


def waveforms(conversion_ns, clock_delay_ns=0.5, gate_off_ns=0.2, stall=None, cycles_ns=None):
    """Synthetic track, done, clkc and sampler gates for every conversion of the schedule.

    cycles_ns, one list of seven a conversion, places the clkc rises of bits 6 to 0 after the first.
    """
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
        starts = [clock_delay_ns]
        for cycle in (cycles_ns[index] if cycles_ns else []):
            starts.append(starts[-1] + cycle)
        for start in starts:
            clkc[(time >= fall + start * 1e-9) & (time < fall + start * 1e-9 + 1e-9)] = VDD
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


def test_cycles_are_split_at_the_clkc_rises():
    cycles = [[4.0, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0]] * 7
    cycles[2] = [4.0, 3.0, 3.0, 3.6, 3.0, 3.0, 3.0]
    cycles[5] = [4.5, 3.0, 3.0, 3.0, 3.0, 3.0, 3.0]
    time, waves = waveforms([0.5 + sum(row) + 2.0 for row in cycles], cycles_ns=cycles)
    result = judge(time, waves, log(), SCHEDULE, VDD)
    assert abs(result["sign_cycle_ns"] - 5.0) < 0.1
    assert abs(result["bit_cycle_ns"] - 3.6) < 0.1
    assert abs(result["last_cycle_ns"] - 2.0) < 0.1


def test_missing_clkc_rise_leaves_no_split():
    time, waves = waveforms([22] * 7)
    result = judge(time, waves, log(), SCHEDULE, VDD)
    assert abs(result["time_ns"] - 22) < 0.1
    assert math.isnan(result["sign_cycle_ns"]) and math.isnan(result["bit_cycle_ns"])
