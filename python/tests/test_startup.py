import math

import numpy as np
import pytest

from jarasyncsar.levels import SCHEDULES
from jarasyncsar.records import Conversion, RecordError
from jarasyncsar.startup import RAILS, judge, rails_in_reset

SCHEDULE = SCHEDULES["stimulus_startup"]


def record(codes, timeouts=()):
    return [Conversion(SCHEDULE.close_ns(index + 1), code, index + 1 in timeouts) for index, code in enumerate(codes)]


GOOD = [36, 220] * 4


def test_good_start_has_no_bad_conversion():
    result = judge(record(GOOD), SCHEDULE)
    assert result["bad_conversions"] == 0
    assert result["reference_spread"] == 184


def test_slow_start_counts_each_bad_conversion():
    codes = [40, 214] + GOOD[2:]
    assert judge(record(codes), SCHEDULE)["bad_conversions"] == 2


def test_one_lsb_is_tolerated():
    codes = [37, 219] + GOOD[2:]
    assert judge(record(codes), SCHEDULE)["bad_conversions"] == 0


def test_timeout_is_bad():
    assert judge(record(GOOD, timeouts={3}), SCHEDULE)["bad_conversions"] == 1


def test_missing_conversion_is_bad():
    conversions = record(GOOD)
    del conversions[2]
    assert judge(conversions, SCHEDULE)["bad_conversions"] == 1


def test_dead_sampler_fails_the_run():
    # a sampler that never tracks gives the same stale code at every conversion
    result = judge(record([128] * 8), SCHEDULE)
    assert result["reference_spread"] == 0
    assert math.isnan(result["bad_conversions"])


@pytest.mark.parametrize("codes", [[36, 216] * 4, [216, 36] * 4])
def test_spread_outside_two_codes_fails_in_either_order(codes):
    assert math.isnan(judge(record(codes), SCHEDULE)["bad_conversions"])


def test_rails_high_in_reset_are_counted():
    time = np.linspace(0, 200e-9, 401)
    waves = {rail: np.zeros_like(time) for rail in RAILS}
    waves["dp3"] = np.where((time > 105e-9) & (time < 110e-9), 1.8, 0.0)
    waves["dn3"] = np.where(time > 150e-9, 1.8, 0.0)  # after release: not counted
    assert rails_in_reset(time, waves, SCHEDULE, 1.8) == 1


def test_rails_without_samples_in_reset_fail():
    time = np.linspace(0, 50e-9, 11)
    waves = {rail: np.zeros_like(time) for rail in RAILS}
    with pytest.raises(RecordError):
        rails_in_reset(time, waves, SCHEDULE, 1.8)
