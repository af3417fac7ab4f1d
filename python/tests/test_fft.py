import math
import re

import numpy as np
import pytest

from jarasyncsar import fft
from jarasyncsar.fft import judge, main, read_run, spectrum_figures
from jarasyncsar.fft_stimulus import AMPLITUDE, CYCLES, RECORD, RUNS, SAMPLES, SCHEDULE, record_index, stimulus
from jarasyncsar.levels import LSB
from jarasyncsar.records import Conversion, RecordError

# The noise estimate sums 125 degrees of freedom (128 points, less DC and the signal's
# two), so its power has a relative spread of sqrt(2 / 125) = 0.126, or 0.55 dB. Three
# of those, 1.65 dB, is well inside the 3 dB of a factor of 2 in noise power.
SNDR_TOLERANCE_DB = 3 * 10 * math.log10(1 + math.sqrt(2 / 125))


def ideal(index):
    """Differential input at record point index, in V."""
    return AMPLITUDE * math.sin(2 * math.pi * CYCLES * index / RECORD)


def sine_codes(noise=0.0, seed=1, quantized=True):
    """The record that make fft should see: -1 dBFS at bin 63, with set Gaussian noise in LSB."""
    values = np.array([ideal(index) / LSB for index in range(RECORD)])
    values += np.random.default_rng(seed).normal(0, noise, RECORD) if noise else 0
    return np.clip(np.floor(values + 128), 0, 255) if quantized else values + 127.5


def runs_of(codes, timeouts=()):
    """(label, conversions) of the eight runs, with the first unreported conversion of each left out as eoc does."""
    runs = []
    for run in range(RUNS):
        conversions = [Conversion(SCHEDULE.close_ns(index) + 0.08, int(codes[record_index(run, index)]),
                                  record_index(run, index) in timeouts)
                       for index in range(1, SAMPLES + 1)]
        runs.append((run, conversions))
    return runs


def write_runs(folder, codes, labels=range(RUNS)):
    folders = []
    for position, (label, (_, conversions)) in enumerate(zip(labels, runs_of(codes))):
        run = folder / f"run{position}"
        run.mkdir()
        (run / "phase.txt").write_text(f"{label}\n")
        (run / "codes.txt").write_text("".join(f"{c.closed_ns:.4f} {c.code} {int(c.timeout)}\n" for c in conversions))
        folders.append(run)
    return folders


def expected_sndr(noise):
    return 10 * math.log10((AMPLITUDE / LSB) ** 2 / 2 / noise ** 2)


# STIMULUS

@pytest.mark.parametrize("run", range(RUNS))
def test_stimulus_puts_each_run_on_its_record_points(run):
    # the P source of the generated file, evaluated as ngspice does at each track falling edge
    line = next(line for line in stimulus().splitlines() if line.startswith("vinp_src"))
    amplitude, frequency, start, step = map(float, re.search(
        r"sin\(0 (\S+) (\S+) 0 0 \{(\S+) \+ (\S+) \* phase\}\)", line).groups())
    for conversion in range(1, SAMPLES + 1):
        time = SCHEDULE.close_ns(conversion) * 1e-9
        value = 2 * amplitude * math.sin(2 * math.pi * frequency * time + math.radians(start + step * run))
        assert value == pytest.approx(ideal(record_index(run, conversion)), abs=1e-5)


# SPECTRUM

@pytest.mark.parametrize("noise", [1.0, 2.0, 4.0])
def test_sine_with_set_noise_gives_known_sndr(noise):
    result = spectrum_figures(sine_codes(noise, quantized=False), CYCLES)
    assert result["sndr_db"] == pytest.approx(expected_sndr(noise), abs=SNDR_TOLERANCE_DB)
    assert result["enob"] == pytest.approx((result["sndr_db"] - 1.76) / 6.02)
    assert result["signal_dbfs"] == pytest.approx(-1, abs=0.05)


def test_noise_doubled_costs_six_db():
    low = spectrum_figures(sine_codes(2.0, quantized=False), CYCLES)["sndr_db"]
    high = spectrum_figures(sine_codes(4.0, quantized=False), CYCLES)["sndr_db"]
    assert low - high == pytest.approx(6.02, abs=0.1)  # same draw, scaled


@pytest.mark.parametrize("sizes", [(-50, -60), (-60, -50)])
def test_sfdr_is_the_largest_spur_in_either_bin(sizes):
    index = np.arange(RECORD)
    amplitude = AMPLITUDE / LSB
    values = amplitude * np.sin(2 * np.pi * CYCLES * index / RECORD)
    for size, spur in zip(sizes, (61, 20)):
        values += amplitude * 10 ** (size / 20) * np.cos(2 * np.pi * spur * index / RECORD)
    result = spectrum_figures(values + 127.5, CYCLES)
    assert result["sfdr_db"] == pytest.approx(50, abs=1e-6)
    assert result["sndr_db"] == pytest.approx(-10 * math.log10(1e-5 + 1e-6), abs=1e-6)


def test_signal_bin_found_when_not_given():
    codes = sine_codes(1.0)
    assert spectrum_figures(codes) == spectrum_figures(codes, CYCLES)


# THE INTERLEAVED RECORD

def test_quantized_sine_with_noise_through_the_record(tmp_path, capsys):
    noise = 2.0
    folders = write_runs(tmp_path, sine_codes(noise))
    assert main(["record", *map(str, folders), "--out", str(tmp_path / "out")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    # the quantizer adds its 1/12 LSB squared to the set noise
    expected = 10 * math.log10((AMPLITUDE / LSB) ** 2 / 2 / (noise ** 2 + 1 / 12))
    assert float(printed["sndr_db"]) == pytest.approx(expected, abs=SNDR_TOLERANCE_DB)
    assert int(printed["runs_out_of_phase"]) == 0 and int(printed["conversions"]) == RECORD
    assert (tmp_path / "out" / "record.txt").read_text().split() == [f"{c:.0f}" for c in sine_codes(noise)]
    assert len((tmp_path / "out" / "spectrum.txt").read_text().splitlines()) == RECORD // 2 + 1


def test_runs_are_placed_by_label_not_by_order(tmp_path):
    folders = write_runs(tmp_path, sine_codes(1.0))
    forward, _ = judge([read_run(folder) for folder in folders])
    backward, _ = judge([read_run(folder) for folder in reversed(folders)])
    assert forward == backward
    assert forward["runs_out_of_phase"] == 0


@pytest.mark.parametrize("pair", [(0, 1), (2, 5), (3, 4), (0, 7), (6, 7)])
def test_swapped_phases_fail(tmp_path, pair):
    runs = runs_of(sine_codes(1.0))
    first, second = pair
    runs[first], runs[second] = (first, runs[second][1]), (second, runs[first][1])
    result, _ = judge(runs)
    assert result["runs_out_of_phase"] == 2
    assert math.isnan(result["sndr_db"]) and math.isnan(result["sfdr_db"])


def test_swapped_labels_on_disk_fail(tmp_path):
    labels = [0, 1, 2, 3, 5, 4, 6, 7]
    folders = write_runs(tmp_path, sine_codes(1.0), labels)
    result, _ = judge([read_run(folder) for folder in folders])
    assert result["runs_out_of_phase"] == 2
    assert math.isnan(result["enob"])


def test_inverted_codes_fail():
    result, _ = judge(runs_of(255 - sine_codes(1.0)))
    assert result["runs_out_of_phase"] == RUNS
    assert math.isnan(result["sndr_db"])


def test_timeout_fails_with_its_count():
    result, _ = judge(runs_of(sine_codes(1.0), timeouts={5, 77}))
    assert result["timeouts"] == 2
    assert math.isnan(result["sndr_db"])


def test_short_run_fails_with_its_count():
    runs = runs_of(sine_codes(1.0))
    runs[3] = (3, runs[3][1][:-1])
    result, _ = judge(runs)
    assert result["conversions"] == RECORD - 1
    assert math.isnan(result["sndr_db"])


def test_unreported_and_off_schedule_conversions_are_counted():
    runs = runs_of(sine_codes(1.0))
    runs[0] = (0, [Conversion(SCHEDULE.close_ns(0), 99, False)] + runs[0][1]
               + [Conversion(SCHEDULE.close_ns(3) + 20, 99, False)])
    result, _ = judge(runs)
    assert result["off_schedule"] == 2
    assert result["sndr_db"] == pytest.approx(judge(runs_of(sine_codes(1.0)))[0]["sndr_db"])


@pytest.mark.parametrize("labels", [[0, 1, 2, 3, 4, 5, 6, 6], [0, 1, 2, 3, 4, 5, 6, 8]])
def test_wrong_set_of_labels_fails(tmp_path, labels):
    folders = write_runs(tmp_path, sine_codes(1.0), labels)
    with pytest.raises(RecordError):
        judge([read_run(folder) for folder in folders])


def test_seven_runs_fail(tmp_path):
    folders = write_runs(tmp_path, sine_codes(1.0))
    with pytest.raises(RecordError):
        judge([read_run(folder) for folder in folders[:-1]])


@pytest.mark.parametrize("text", ["", "3.5\n", "three\n", "1 2\n", "nan\n"])
def test_garbled_label_fails(tmp_path, text):
    folder = write_runs(tmp_path, sine_codes(1.0))[1]
    (folder / "phase.txt").write_text(text)
    with pytest.raises(RecordError):
        read_run(folder)


@pytest.mark.parametrize("line", ["110.45 128\n", "110.45 300 0\n", "110.45 12x 0\n", "nan 128 0\n"])
def test_garbled_record_fails(tmp_path, capsys, line):
    folders = write_runs(tmp_path, sine_codes(1.0))
    with open(folders[2] / "codes.txt", "a") as log:
        log.write(line)
    with pytest.raises(RecordError):
        read_run(folders[2])
    assert main(["record", *map(str, folders)]) == 2
    assert "codes.txt" in capsys.readouterr().err


def test_missing_run_folder_fails(tmp_path):
    folders = write_runs(tmp_path, sine_codes(1.0))
    (folders[4] / "codes.txt").unlink()
    assert main(["record", *map(str, folders)]) == 2


def test_one_run_as_the_post_script_prints_it(tmp_path, capsys):
    folder = write_runs(tmp_path, sine_codes(1.0))[6]
    assert main(["run", "--folder", str(folder)]) == 0
    printed = capsys.readouterr().out
    assert "phase = 6" in printed and f"conversions = {SAMPLES}" in printed and "timeouts = 0" in printed


def test_phase_tolerance_is_below_the_smallest_wrong_shift():
    shifts = [(CYCLES * SAMPLES * run / RECORD) % 1 * 360 for run in range(1, RUNS)]
    assert min(min(shift, 360 - shift) for shift in shifts) == 45
    assert fft.PHASE_TOLERANCE_DEG < 45 / 2
