import math

import numpy as np
import pytest

from jarasyncsar import model_bench, model_params
from jarasyncsar.fft import spectrum_figures
from jarasyncsar.model_params import CircuitError, NAMES, dac_shares, fit_lag, read_parameters, trip_bracket, write_parameters
from jarasyncsar.records import RecordError

POINTS = 8192
CYCLES = 4093


# SNDR AND SFDR

def sine(amplitude=100.0, phase=0.3):
    n = np.arange(POINTS)
    return amplitude * np.sin(2 * np.pi * CYCLES * n / POINTS + phase)


def test_sine_with_set_noise_gives_its_sndr():
    rng = np.random.default_rng(7)
    amplitude = 100.0
    for target in (40.0, 50.0):
        sigma = amplitude / math.sqrt(2) / 10 ** (target / 20)
        sndr = spectrum_figures(sine(amplitude) + rng.normal(0, sigma, POINTS) + 128, CYCLES)["sndr_db"]
        assert sndr == pytest.approx(target, abs=0.2)


def test_harmonic_sets_sfdr_and_adds_to_distortion():
    n = np.arange(POINTS)
    third = 0.001 * 100.0 * np.sin(2 * np.pi * ((3 * CYCLES) % POINTS) * n / POINTS)
    result = spectrum_figures(sine() + third, CYCLES)
    sndr, sfdr = result["sndr_db"], result["sfdr_db"]
    assert sfdr == pytest.approx(60.0, abs=0.01)
    assert sndr == pytest.approx(60.0, abs=0.01)


def test_record_too_short_for_its_cycles_fails():
    with pytest.raises(ValueError):
        spectrum_figures(np.zeros(64), 40)


# SAMPLER LAG

def lag_record(lag0, lag1, lag2, pedestal=-5e-3, vcm=0.9):
    """Six windows at 16 MS/s; in hold the top plate keeps the source lag(x) before the close, plus a pedestal."""
    time = np.arange(0, 342e-9, 10e-12)
    frequency = 16e6 * 29 / 64
    phase = (time - 10e-9) % 62.5e-9
    track = np.where((time > 10e-9) & (phase < 15.625e-9), 1.8, 0.0)
    # each instant's last close, and the close itself while tracking
    close = np.where(track > 0, time, time - phase + 15.625e-9)
    close = np.where((track == 0) & (phase >= 15.625e-9), close, time)
    source = vcm + 0.45 * np.sin(2 * np.pi * frequency * time)
    x = 0.45 * np.sin(2 * np.pi * frequency * close)
    tau = lag0 + lag1 * x + lag2 * x * x
    top = vcm + 0.45 * np.sin(2 * np.pi * frequency * (close - tau)) + np.where(close < time, pedestal, 0.0)
    return time, top, source, track


def test_lag_fit_recovers_a_known_lag_and_pedestal():
    coefficients, pedestal, residual, windows = fit_lag(*lag_record(300e-12, 40e-12, 600e-12), vcm=0.9)
    assert windows == 6
    assert coefficients[0] == pytest.approx(300e-12, rel=0.02)
    assert coefficients[1] == pytest.approx(40e-12, rel=0.1)
    assert coefficients[2] == pytest.approx(600e-12, rel=0.1)
    assert pedestal == pytest.approx(-5e-3, rel=0.02)
    assert residual < 1e-4


def test_lead_fits_as_a_negative_lag():
    coefficients, _, _, _ = fit_lag(*lag_record(-100e-12, 0.0, 0.0), vcm=0.9)
    assert coefficients[0] == pytest.approx(-100e-12, rel=0.02)


def test_lag_fit_without_track_window_fails():
    time, top, source, track = lag_record(300e-12, 0.0, 0.0)
    with pytest.raises(RecordError):
        fit_lag(time, top, source, np.zeros_like(track), vcm=0.9)


# CAPACITOR DAC

def test_binary_array_with_parasitic_gives_its_shares():
    span, parasitic = 1.035, 0.03
    units = np.array([64, 32, 16, 8, 4, 2, 1])
    weights = span * units / 128 / (1 + parasitic)
    shares, found = dac_shares(weights, span)
    assert found == pytest.approx(parasitic, rel=1e-9)
    assert shares == pytest.approx(units / 128, rel=1e-9)


def test_larger_top_bit_is_seen_in_its_share_alone():
    span = 1.0
    units = np.array([64 * 1.01, 32, 16, 8, 4, 2, 1])
    shares, _ = dac_shares(span * units / 128, span)
    assert shares[0] / shares[1] == pytest.approx(2.02)
    assert shares[1] / shares[2] == pytest.approx(2.0)


def test_dead_bit_is_a_circuit_fault():
    with pytest.raises(CircuitError):
        dac_shares([0.5, 0.25, 0.0, 0.06, 0.03, 0.015, 0.008], 1.0)


# COMPARATOR

def test_trip_bracket_from_a_ramp():
    levels = np.arange(-1.5e-3, 1.55e-3, 0.1e-3)
    decisions = [(level, 1 if level > -0.35e-3 else -1) for level in levels]
    low, high = trip_bracket(decisions)
    assert low < -0.35e-3 < high
    assert high - low == pytest.approx(0.1e-3)


def test_ramp_that_flips_back_is_a_circuit_fault():
    levels = np.arange(-1.5e-3, 1.55e-3, 0.1e-3)
    signs = [1 if level > 0 else -1 for level in levels]
    signs[-3] = -1
    with pytest.raises(CircuitError):
        trip_bracket(list(zip(levels, signs)))


def test_ramp_that_never_trips_is_a_circuit_fault():
    levels = np.arange(-1.5e-3, 1.55e-3, 0.1e-3)
    with pytest.raises(CircuitError):
        trip_bracket([(level, -1) for level in levels])


# PARAMETER FILE

def parameters():
    return {name: (index + 1) * 1.25e-3 for index, name in enumerate(NAMES)}


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "model_params.txt"
    write_parameters(path, parameters())
    assert read_parameters(path) == pytest.approx(parameters(), rel=1e-8)


def test_parameter_file_with_a_garbled_line_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    write_parameters(path, parameters())
    path.write_text(path.read_text().replace("lag_p1 ", "lag_p1 x"))
    with pytest.raises(RecordError):
        read_parameters(path)


def test_parameter_file_short_of_a_name_fails(tmp_path):
    path = tmp_path / "model_params.txt"
    write_parameters(path, parameters())
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("bit_cycle_s")))
    with pytest.raises(RecordError):
        read_parameters(path)


def test_writing_parameters_short_of_a_name_fails(tmp_path):
    values = parameters()
    del values["comparator_offset_v"]
    with pytest.raises(ValueError):
        write_parameters(tmp_path / "model_params.txt", values)


# MODEL CODES

def test_decode_resolved_code():
    assert model_bench.decode(True, 0b10110010, 0b01001101) == (178, False)


def test_decode_forces_unresolved_bits_as_the_control_does():
    # bits 7 and 6 decided 1 and 0, bit 5 unresolved: 1 for bit 5, 0 below
    assert model_bench.decode(False, 0b10000000, 0b01000000) == (0b10100000, True)


def test_decode_both_rails_fails():
    with pytest.raises(RecordError):
        model_bench.decode(True, 0b10000000, 0b10000000)


def test_garbled_model_codes_fail(tmp_path):
    path = tmp_path / "model_codes.txt"
    path.write_text("1 10110010 01001101\n1 1011x010 01001101\n")
    with pytest.raises(RecordError):
        model_bench.read_model_codes(path, 2)


def test_short_model_record_fails(tmp_path):
    path = tmp_path / "model_codes.txt"
    path.write_text("1 10110010 01001101\n")
    with pytest.raises(RecordError):
        model_bench.read_model_codes(path, 2)


def test_timed_out_sine_conversion_makes_sndr_nan():
    codes = [(int(value), False) for value in np.round(sine(100.0) + 128)]
    codes[100] = (codes[100][0], True)
    figures = model_bench.sine_figures(codes)
    assert figures["timeouts"] == 1
    assert math.isnan(figures["sndr_db"]) and math.isnan(figures["sfdr_db"])


def test_bench_conditions_read_the_shared_file():
    vcm, span = model_params.bench_conditions()
    assert vcm == pytest.approx(0.9) and 1.0 <= span <= 1.1
