import math

import numpy as np
import pytest

from jarasyncsar.dac_weights import figures, read_weights
from jarasyncsar.linearity import code_edges, dnl, endpoint_error, worst
from jarasyncsar.records import RecordError

IDEAL = [64, 32, 16, 8, 4, 2, 1]


def test_ideal_weights_have_no_dnl():
    values = dnl(code_edges(IDEAL))
    assert len(values) == 254
    assert np.allclose(values, 0)


def test_ideal_edges_are_one_lsb_apart_about_zero():
    edges = code_edges(IDEAL)
    assert edges[127] == 0  # edge into code 128 is the sign threshold
    assert edges[0] == -127 and edges[-1] == 127
    assert np.allclose(np.diff(edges), 1)


@pytest.mark.parametrize("error", [0.01, -0.01, 0.004])
def test_msb_weight_error_moves_dnl_at_mid_scale(error):
    weights = [64 * (1 + error)] + IDEAL[1:]
    values = dnl(code_edges(weights))
    step = (2 * (127 + 64 * error)) / 254
    expected = (1 + 64 * error) / step - 1
    # values[i] is the DNL of code i + 1
    assert values[126] == pytest.approx(expected, rel=1e-9)
    assert values[127] == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(64 * error, rel=0.02)
    others = np.delete(values, [126, 127])
    assert np.all(np.abs(others) < abs(expected) / 10)
    assert worst(values) == pytest.approx(abs(expected))


def test_weight_list_must_have_seven_bits():
    with pytest.raises(ValueError):
        code_edges(IDEAL[:6])


@pytest.mark.parametrize("values", [[0.2, -0.7, 0.5], [-0.7, 0.2, 0.5], [0.5, 0.2, -0.7]])
def test_worst_is_largest_magnitude_in_any_order(values):
    assert worst(values) == 0.7


def test_worst_of_nan_is_nan():
    assert math.isnan(worst([0.1, math.nan]))


def test_endpoint_fit_of_ideal_codes():
    levels = np.array([8 * k + k % 8 for k in range(32)], dtype=float)
    errors, gain = endpoint_error(levels, levels)
    assert gain == 1
    assert np.allclose(errors, 0)


def test_endpoint_fit_finds_a_known_error():
    levels = np.arange(0, 256, 8, dtype=float)
    codes = levels.copy()
    codes[10] += 2
    codes[20] -= 1
    errors, gain = endpoint_error(levels, codes)
    assert gain == 1
    assert errors[10] == 2 and errors[20] == -1
    assert worst(errors) == 2


def test_endpoint_fit_removes_gain_and_offset():
    levels = np.arange(0, 256, 8, dtype=float)
    codes = np.round(0.9 * levels + 5)
    errors, gain = endpoint_error(levels, codes)
    assert gain == pytest.approx((codes[-1] - codes[0]) / (levels[-1] - levels[0]))
    assert worst(errors) < 1


def test_weights_file_gives_dnl(tmp_path):
    path = tmp_path / "weights.txt"
    lsb = 2.0 / 256
    path.write_text("".join(f"{bit} {2 ** (bit - 1) * lsb:.6e}\n" for bit in range(7, 0, -1)))
    result = figures(read_weights(path))
    assert result["max_dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert result["full_scale_v"] == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("text", ["", "7 0.5\n6 0.25\n", "7 0.5\n7 0.5\n5 1\n4 1\n3 1\n2 1\n1 1\n",
                                  "7 half\n6 1\n5 1\n4 1\n3 1\n2 1\n1 1\n", "7 0.5 1\n6 1\n5 1\n4 1\n3 1\n2 1\n1 1\n",
                                  "7 nan\n6 1\n5 1\n4 1\n3 1\n2 1\n1 1\n"])
def test_garbled_weights_fail(tmp_path, text):
    path = tmp_path / "weights.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_weights(path)


def test_missing_weights_fail(tmp_path):
    with pytest.raises(RecordError):
        read_weights(tmp_path / "weights.txt")
