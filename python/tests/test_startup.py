import math

import numpy as np
import pytest

from jarasyncsar.levels import SCHEDULES, STARTUP_CODES, STARTUP_GAIN_CODES, code_middle
from jarasyncsar.records import Conversion, RecordError
from jarasyncsar.startup import RAILS, judge, rails_in_reset

SCHEDULE = SCHEDULES["stimulus_startup"]


def record(codes, timeouts=()):
    return [Conversion(SCHEDULE.close_ns(index + 1), code, index + 1 in timeouts) for index, code in enumerate(codes)]


ENDS = list(STARTUP_GAIN_CODES)
GOOD = [36, 220] * 4 + ENDS


def quantized(codes, gain, offset=0.0):
    """Codes of an ideal quantizer of the given gain and offset (LSB) at the middles of codes."""
    return [min(255, max(0, math.floor((code - 127.5) * gain + 128 + offset))) for code in codes]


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
    result = judge(record([128] * 10), SCHEDULE)
    assert result["reference_spread"] == 0
    assert result["gain"] == 0
    assert math.isnan(result["bad_conversions"])


@pytest.mark.parametrize("codes", [[36, 216] * 4, [216, 36] * 4, [36, 223] * 4])
def test_spread_outside_two_codes_fails_in_either_order(codes):
    assert math.isnan(judge(record(codes + ENDS), SCHEDULE)["bad_conversions"])


@pytest.mark.parametrize("gain", [0.82, 0.9, 0.977, 0.983, 1.0, 1.03, 1.1, 1.18])
@pytest.mark.parametrize("offset", [-0.7, -0.2, 0.0, 0.45, 0.9])
def test_ideal_quantizer_of_any_accepted_gain_passes(gain, offset):
    levels = quantized(STARTUP_CODES, gain, offset) * 4 + quantized(STARTUP_GAIN_CODES, gain, offset)
    result = judge(record(levels), SCHEDULE)
    assert result["bad_conversions"] == 0
    assert result["gain"] == pytest.approx(gain, abs=0.01)


def test_spread_follows_the_measured_gain():
    # at a full scale of 2.035 Vpp the two levels come out outside 184 +- 2 codes
    codes = quantized(STARTUP_CODES, 2 / 2.035) * 4 + quantized(STARTUP_GAIN_CODES, 2 / 2.035)
    result = judge(record(codes), SCHEDULE)
    assert result["reference_spread"] == 180
    assert result["bad_conversions"] == 0


@pytest.mark.parametrize("gain", [0.7, 1.3])
def test_gain_outside_the_accepted_range_fails(gain):
    ends = [128 - round(105.5 * gain), 128 + round(105.5 * gain)]
    codes = [128 - round(92 * gain), 128 + round(92 * gain)] * 4 + ends
    result = judge(record(codes), SCHEDULE)
    assert math.isnan(result["bad_conversions"])


@pytest.mark.parametrize("missing", [9, 10])
def test_missing_gain_conversion_fails(missing):
    conversions = record(GOOD)
    del conversions[missing - 1]
    result = judge(conversions, SCHEDULE)
    assert math.isnan(result["gain"])
    assert math.isnan(result["bad_conversions"])


def test_timed_out_gain_conversion_fails():
    result = judge(record(GOOD, timeouts={10}), SCHEDULE)
    assert result["timeouts"] == 1
    assert math.isnan(result["bad_conversions"])


def test_stimulus_holds_the_gain_levels():
    from jarasyncsar.levels import startup_differential
    levels = startup_differential()
    assert levels[-2:] == [code_middle(code) for code in STARTUP_GAIN_CODES]
    assert len(levels) == 11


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
