import math
import subprocess
import sys
from pathlib import Path

import pytest

from jarasyncsar.dc_levels import agreement, by_level, judge, table
from jarasyncsar.levels import Schedule, code_middle, level_codes
from jarasyncsar.records import Conversion, RecordError, read_conversions

SCRIPT = Path(__file__).resolve().parent.parent / "jarasyncsar" / "dc_levels.py"
SCHEDULE = Schedule(16)


def record(codes, timeouts=(), schedule=SCHEDULE):
    """Reported conversions 1..n with the given codes."""
    return [Conversion(schedule.close_ns(index + 1) + 0.06, code, index in timeouts) for index, code in enumerate(codes)]


def ideal_codes(gain=1.0, offset=0.0):
    return [min(255, max(0, math.floor(code_middle(code) * gain / (2.0 / 256) + 128 + offset))) for code in level_codes()]


def test_ideal_quantizer_has_no_error():
    result = judge(record(ideal_codes()), SCHEDULE)
    assert result["max_error_lsb"] == 0
    assert result["fit_gain"] == 1
    assert result["conversions"] == 32


def test_known_error_is_found():
    codes = ideal_codes()
    codes[5] += 2
    assert judge(record(codes), SCHEDULE)["max_error_lsb"] == 2


@pytest.mark.parametrize("shift", [3, -3])
def test_error_of_either_sign_is_a_magnitude(shift):
    codes = ideal_codes()
    codes[12] += shift
    codes[20] -= 1 if shift > 0 else -1
    assert judge(record(codes), SCHEDULE)["max_error_lsb"] == 3


def test_gain_and_offset_are_fitted_out():
    result = judge(record(ideal_codes(gain=0.97, offset=1)), SCHEDULE)
    assert result["fit_gain"] == pytest.approx(0.97, abs=0.01)
    assert result["max_error_lsb"] < 1


def test_short_full_scale_clips_the_end_levels():
    # At 1.973 Vpp the levels at the middles of codes 0 and 255 clip, so the endpoint fit
    # keeps the gain and the outer levels read two codes outward.
    result = judge(record(ideal_codes(gain=2 / 1.973)), SCHEDULE)
    assert result["conversions"] == 32
    assert result["max_error_lsb"] == 2


def test_table_lists_every_level_with_its_error():
    codes = ideal_codes()
    codes[5] += 2
    lines = table(record(codes), SCHEDULE).splitlines()
    assert len([line for line in lines if line[:5].strip().isdigit()]) == 32
    assert lines[6].split() == ["6", "-644.53", "47", "45", "2.00"]
    assert "max_error_lsb = 2" in lines


def test_table_gives_the_model_code_beside_the_transistors():
    codes = ideal_codes()
    model = [(code, False) for code in codes]
    model[7] = (codes[7] + 1, False)
    lines = table(record(codes), SCHEDULE, model).splitlines()
    assert lines[8].split()[-1] == str(codes[7] + 1)
    assert "model_difference_lsb = 1" in lines


def test_table_marks_missing_and_timed_out_levels():
    conversions = record(ideal_codes(), timeouts={3})[:31]
    text = table(conversions, SCHEDULE)
    assert text.splitlines()[4].split()[2] == "27*"
    assert text.splitlines()[32].split()[2:] == ["-", "255", "-"]
    assert "max_error_lsb = nan" in text


def test_stuck_record_fails():
    result = judge(record([127] * 32), SCHEDULE)
    assert math.isnan(result["max_error_lsb"])


def test_inverted_record_fails():
    result = judge(record([255 - code for code in ideal_codes()]), SCHEDULE)
    assert result["fit_gain"] < 0
    assert math.isnan(result["max_error_lsb"])


def test_short_record_fails():
    result = judge(record(ideal_codes()[:31]), SCHEDULE)
    assert result["conversions"] == 31
    assert math.isnan(result["max_error_lsb"])


def test_timeout_fails_with_its_count():
    result = judge(record(ideal_codes(), timeouts={4, 9}), SCHEDULE)
    assert result["timeouts"] == 2
    assert math.isnan(result["max_error_lsb"])


def test_unreported_first_conversion_is_ignored():
    extra = [Conversion(SCHEDULE.close_ns(0), 200, False)]
    assert judge(extra + record(ideal_codes()), SCHEDULE)["max_error_lsb"] == 0


def test_conversion_off_schedule_is_counted():
    stray = [Conversion(SCHEDULE.close_ns(3) + 20, 5, False)]
    result = judge(record(ideal_codes()) + stray, SCHEDULE)
    assert result["off_schedule"] == 1


def test_faster_rate_keeps_its_own_schedule():
    fast = Schedule(25)
    assert judge(record(ideal_codes(), schedule=fast), fast)["max_error_lsb"] == 0
    assert math.isnan(judge(record(ideal_codes(), schedule=fast), SCHEDULE)["max_error_lsb"])


@pytest.mark.parametrize("text", ["110.4 128\n", "110.4 128 0 7\n", "abc 128 0\n", "110.4 300 0\n", "110.4 12 2\n"])
def test_garbled_log_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_conversions(path)


def test_missing_log_exits_nonzero(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--log", tmp_path / "codes.txt"], capture_output=True, text=True)
    assert done.returncode != 0


def test_script_prints_figures(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("".join(f"{one.closed_ns:.4f} {one.code} 0\n" for one in record(ideal_codes())))
    done = subprocess.run([sys.executable, SCRIPT, "--log", path], capture_output=True, text=True)
    assert done.returncode == 0
    assert "max_error_lsb = 0" in done.stdout


# AGREEMENT WITH THE MODEL

def found(codes, timeouts=()):
    return by_level(record(codes, timeouts), SCHEDULE)[0]


def test_agreement_is_the_largest_difference_in_either_direction():
    codes = ideal_codes()
    model = [(code, False) for code in codes]
    model[3] = (codes[3] + 2, False)
    model[30] = (codes[30] - 1, False)
    assert agreement(model, found(codes))["model_difference_lsb"] == 2
    model[3] = (codes[3] - 3, False)
    assert agreement(model, found(codes))["model_difference_lsb"] == 3


def test_agreement_with_a_missing_level_is_nan():
    codes = ideal_codes()
    model = [(code, False) for code in codes]
    levels = found(codes)
    del levels[1]
    figures = agreement(model, levels)
    assert math.isnan(figures["model_difference_lsb"])
    assert figures["transistor_missing"] == 1


def test_agreement_with_a_timeout_is_nan():
    codes = ideal_codes()
    model = [(code, False) for code in codes]
    assert math.isnan(agreement(model, found(codes, timeouts={2}))["model_difference_lsb"])
    model[0] = (codes[0], True)
    figures = agreement(model, found(codes))
    assert math.isnan(figures["model_difference_lsb"]) and figures["model_timeouts"] == 1


def test_agreement_with_a_short_model_record_is_nan():
    codes = ideal_codes()
    model = [(code, False) for code in codes][:31]
    assert math.isnan(agreement(model, found(codes))["model_difference_lsb"])


def test_levels_follow_the_schedule():
    conversions = [Conversion(SCHEDULE.close_ns(index) + 0.2, 100 + index, False) for index in range(1, 4)]
    conversions.append(Conversion(SCHEDULE.close_ns(2) + 20.0, 7, False))
    levels, off_schedule = by_level(conversions, SCHEDULE)
    assert {level: conversion.code for level, conversion in levels.items()} == {0: 101, 1: 102, 2: 103}
    assert off_schedule == 1


def test_simulate_without_signoff_exits_nonzero(tmp_path):
    done = subprocess.run([sys.executable, SCRIPT, "--simulate"], capture_output=True, text=True,
                          cwd=tmp_path, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0


def test_input_common_mode_is_set_last(monkeypatch):
    from jarasyncsar.dc_levels import with_input_common_mode
    from jarasyncsar.model_params import SimulationError
    deck = "title\n.param incm_v={vcm_v}\n.end\n"
    monkeypatch.delenv("SIGNOFF_INCM_V", raising=False)
    assert with_input_common_mode(deck) == deck
    monkeypatch.setenv("SIGNOFF_INCM_V", "0.8")
    assert with_input_common_mode(deck).splitlines()[-2:] == [".param incm_v=0.8", ".end"]
    monkeypatch.setenv("SIGNOFF_INCM_V", "low")
    with pytest.raises(SimulationError):
        with_input_common_mode(deck)
    monkeypatch.setenv("SIGNOFF_INCM_V", "0.8")
    with pytest.raises(SimulationError):
        with_input_common_mode("title\n.param incm_v={vcm_v}\n")
