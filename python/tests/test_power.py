import math

import numpy as np
import pytest

from jarasyncsar.levels import SCHEDULES
from jarasyncsar.power import BLOCKS, block_power, judge
from jarasyncsar.records import Conversion

SCHEDULE = SCHEDULES["stimulus_power"]


def waves(supply_ua=100.0, reference_ua=10.0):
    time = np.linspace(0, SCHEDULE.end_ns(9) * 1e-9, 20001)
    constant = np.ones_like(time)
    return time, {"vdd": 1.8 * constant, "idd": -supply_ua * 1e-6 * constant,
                  "vrefp": 1.4 * constant, "irefp": -reference_ua * 1e-6 * constant,
                  "vrefn": 0.4 * constant, "irefn": reference_ua * 1e-6 * constant,
                  "vcm": 0.9 * constant, "icm": 0 * constant}


def log(timeouts=()):
    return [Conversion(SCHEDULE.close_ns(index), 100, index in timeouts) for index in range(1, 9)]


def test_known_power():
    time, data = waves()
    result = judge(time, data, log(), SCHEDULE)
    assert result["supply_uw"] == pytest.approx(180)
    # vrefn sinks current, and its driver's power counts all the same
    assert result["reference_uw"] == pytest.approx(14 + 4)
    assert result["power_uw"] == pytest.approx(198)


def test_timeout_fails():
    time, data = waves()
    result = judge(time, data, log(timeouts={2}), SCHEDULE)
    assert math.isnan(result["power_uw"])


def test_short_log_fails():
    time, data = waves()
    assert math.isnan(judge(time, data, log()[:5], SCHEDULE)["power_uw"])


def test_block_ammeters():
    time, data = waves()
    # an ammeter's current flows from the supply into its block
    for share, block in zip([10, 20, 30, 40], BLOCKS):
        data["i" + block] = share * 1e-6 * np.ones_like(time)
    result = block_power(time, data, SCHEDULE)
    assert [result[f"{block}_uw"] for block in BLOCKS] == pytest.approx([18, 36, 54, 72])
