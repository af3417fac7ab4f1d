import numpy as np
import pytest

from jarasyncsar.linearity import code_edges
from jarasyncsar.plots import inl, main, read_codes
from jarasyncsar.records import RecordError

IDEAL = [64, 32, 16, 8, 4, 2, 1]


def test_ideal_weights_have_no_inl():
    assert np.allclose(inl(code_edges(IDEAL)), 0)


@pytest.mark.parametrize("error", [0.01, -0.01])
def test_heavy_msb_bows_inl_about_mid_scale(error):
    # with the endpoints fitted, a heavy bit 7 pulls the lower half down and pushes the upper half up
    values = inl(code_edges([64 * (1 + error)] + IDEAL[1:]))
    assert values[0] == pytest.approx(0) and values[-1] == pytest.approx(0)
    step = 2 * (127 + 64 * error) / 254
    # the edge into code 127 sits 126 nominal LSB above the first edge
    assert values[126] == pytest.approx(126 / step - 126, rel=1e-9)
    assert np.sign(values[126]) == -np.sign(error) and np.sign(values[128]) == np.sign(error)


def test_record_of_codes(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1\n200\n255\n0\n")
    assert list(read_codes(path, 4)) == [1, 200, 255, 0]


@pytest.mark.parametrize("text", ["1\n2\n3\n", "1\n2\n3\n4\n5\n", "1\n2\n3\n256\n", "1\n2\n3\n2.5\n", "1\n2\n3\nnan\n"])
def test_garbled_record_of_codes_fails(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(RecordError):
        read_codes(path, 4)


def test_spectrum_picture_is_small(tmp_path):
    path = tmp_path / "record.txt"
    index = np.arange(128)
    path.write_text("".join(f"{code:.0f}\n" for code in np.floor(114 * np.sin(2 * np.pi * 63 * index / 128) + 128)))
    out = tmp_path / "spectrum.png"
    assert main(["spectrum", str(path), "--samples", "128", "--out", str(out), "--title", "test record"]) == 0
    assert 0 < out.stat().st_size < 60_000


def test_missing_weights_fail(tmp_path):
    out = tmp_path / "dnl.png"
    assert main(["linearity", f"tt={tmp_path}", "--out", str(out), "--title", "none"]) == 2
    assert not out.exists()
