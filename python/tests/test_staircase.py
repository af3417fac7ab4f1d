import math

import numpy as np
import pytest

from jarasyncsar.dac_weights import figures, measure, read_weights
from jarasyncsar.records import RecordError
from jarasyncsar.staircase import BITS, LSB, SETTLE_BAND, held, step_time

STEP = 10e-12
TAU = 0.15e-9  # settling of the synthetic top plates
DELAY = 0.13e-9  # dp's buffer, from the source edge to its half swing

# binary weights with set errors, in V
KNOWN = [0.5 * 1.006, 0.25 * 0.995, 0.125 * 1.002, 0.0625, 0.03125 * 0.99, 0.015625 * 1.01, 0.0078125]


def staircase(known=KNOWN, stop=48.8e-9, vdd=1.8, tau=TAU):
    """Top-plate difference and dp7 as the deck would see them: each bit falls by its weight, then returns."""
    time = np.arange(0, stop + STEP / 2, STEP)
    difference = np.zeros_like(time)
    for bit, weight in zip(BITS, known):
        rise, fall = step_time(bit) + DELAY, step_time(bit) + held(bit) + 0.1e-9 + DELAY
        on = np.clip(time - rise, 0, None)
        off = np.clip(time - fall, 0, None)
        difference -= weight * ((time >= rise) * (1 - np.exp(-on / tau)) - (time >= fall) * (1 - np.exp(-off / tau)))
    dp7 = vdd * np.clip((time - step_time(7) - DELAY) / 0.1e-9 + 0.5, 0, 1)
    dp7 -= vdd * np.clip((time - step_time(7) - held(7) - 0.1e-9 - DELAY) / 0.1e-9 + 0.5, 0, 1)
    return time, difference, dp7


def write(folder, time, difference, dp7):
    """staircase.txt as ngspice's wrdata writes two vectors."""
    rows = np.column_stack([time, difference, time, dp7])
    np.savetxt(folder / "staircase.txt", rows, fmt="%.6e")
    return folder


def test_known_staircase_gives_known_weights(tmp_path):
    result = measure(write(tmp_path, *staircase()))
    for bit, weight in zip(BITS, KNOWN):
        assert result[f"w{bit}"] == pytest.approx(weight, rel=1e-5)
    expected = figures(KNOWN)
    assert result["max_dnl_lsb"] == pytest.approx(expected["max_dnl_lsb"], abs=1e-4)
    assert result["full_scale_v"] == pytest.approx(expected["full_scale_v"], rel=1e-5)
    assert result["missing_steps"] == 0 and result["wrong_sign_steps"] == 0


def test_creeping_plateaus_are_read_at_their_ends(tmp_path):
    # a drift of 0.5 mV/ns adds 0.5 mV for each ns that a bit is held, between the end of
    # the plateau before its step and the end of the one after it: 1.95 mV for bit 7, 1.5 mV for bit 1
    time, difference, dp7 = staircase()
    result = measure(write(tmp_path, time, difference + 0.5e6 * time, dp7))
    assert result["w7"] == pytest.approx(KNOWN[0] - 1.95e-3, abs=1e-6)
    assert result["w1"] == pytest.approx(KNOWN[6] - 1.5e-3, abs=1e-6)


def test_weights_are_left_for_the_plots(tmp_path):
    measure(write(tmp_path, *staircase()))
    assert read_weights(tmp_path / "weights.txt") == pytest.approx(KNOWN, rel=1e-5)


def test_settling_of_the_msb(tmp_path):
    # an exponential enters the band tau * ln(weight / band) after dp's half swing
    result = measure(write(tmp_path, *staircase()))
    assert result["settle7_ns"] == pytest.approx(TAU * math.log(KNOWN[0] / SETTLE_BAND) * 1e9, abs=0.01)


def test_slower_settling_takes_longer(tmp_path):
    fast = measure(write(tmp_path, *staircase()))["settle7_ns"]
    slow = measure(write(tmp_path, *staircase(tau=2 * TAU)))["settle7_ns"]
    assert slow == pytest.approx(2 * fast, rel=0.02)


@pytest.mark.parametrize("bit", [7, 4, 1])
def test_missing_step_fails(tmp_path, bit):
    known = list(KNOWN)
    known[7 - bit] = 0.0
    result = measure(write(tmp_path, *staircase(known)))
    assert result["missing_steps"] == 1
    assert math.isnan(result["max_dnl_lsb"])


def test_step_under_half_its_size_is_missing(tmp_path):
    known = list(KNOWN)
    known[3] = 0.4 * 8 * LSB
    assert measure(write(tmp_path, *staircase(known)))["missing_steps"] == 1


def test_step_of_the_wrong_sign_fails(tmp_path):
    known = list(KNOWN)
    known[2] = -known[2]
    result = measure(write(tmp_path, *staircase(known)))
    assert result["wrong_sign_steps"] == 1
    assert math.isnan(result["max_dnl_lsb"])


def test_staircase_that_stops_early_fails(tmp_path):
    with pytest.raises(RecordError):
        measure(write(tmp_path, *staircase(stop=44e-9)))


def test_staircase_that_starts_late_fails(tmp_path):
    time, difference, dp7 = staircase()
    late = time > 2.8e-9
    with pytest.raises(RecordError):
        measure(write(tmp_path, time[late], difference[late], dp7[late]))


def test_staircase_with_a_gap_fails(tmp_path):
    time, difference, dp7 = staircase()
    kept = (time < step_time(3) + held(3) - 0.9e-9) | (time > step_time(3) + held(3) + 0.05e-9)
    with pytest.raises(RecordError):
        measure(write(tmp_path, time[kept], difference[kept], dp7[kept]))


@pytest.mark.parametrize("text", ["", "1e-9 0.1 1e-9\n2e-9 0.1 2e-9\n", "0 0 0 0\n1e-9 nan 1e-9 0\n",
                                  "0 0 0 0\n1e-9 zero 1e-9 0\n", "0 0 0 0\n"])
def test_garbled_staircase_fails(tmp_path, text):
    (tmp_path / "staircase.txt").write_text(text)
    with pytest.raises(RecordError):
        measure(tmp_path)


def test_missing_staircase_fails(tmp_path):
    with pytest.raises(RecordError):
        measure(tmp_path)
