"""SNDR, SFDR and ENOB of the transistor record that make fft interleaves from its phase-shifted runs."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.fft_stimulus import CYCLES, RECORD, RUNS, SAMPLES, SCHEDULE, record_index  # noqa: E402
from jarasyncsar.records import RecordError, read_conversions, report, run_folder  # noqa: E402

CODES = 256

# Run j starts 63 * 16 * j / 128 input cycles into the record, so a run put in another
# run's place is off by 45 degrees or more; the transistor record at tt came within
# 0.4 degrees.
PHASE_TOLERANCE_DEG = 10.0


# SPECTRUM

def power_spectrum(codes):
    """One-sided power of each bin 0..N/2, in codes squared, of a coherent record (no window)."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 8 or count % 2:
        raise ValueError(f"a record of {count} points; an even count of 8 or more is needed")
    power = np.abs(np.fft.rfft(codes)) ** 2 / count ** 2
    power[1:-1] *= 2
    return power


def spectrum_figures(codes, cycles=None):
    """SNDR, SFDR and ENOB of a coherent sine record of codes.

    The signal is bin cycles, or the largest bin above DC when cycles is not given.
    Every other bin above DC counts as noise and distortion.
    """
    power = power_spectrum(codes)
    signal = int(np.argmax(power[1:])) + 1 if cycles is None else int(cycles)
    if not 0 < signal < len(power):
        raise ValueError(f"signal bin {signal} is outside 1..{len(power) - 1}")
    rest = np.delete(power[1:], signal - 1)
    noise = float(np.sum(rest))
    spur = float(np.max(rest))
    sndr = 10 * math.log10(power[signal] / noise) if noise > 0 else math.inf
    return {
        "signal_dbfs": 10 * math.log10(power[signal] / (CODES / 2) ** 2 * 2) if power[signal] > 0 else -math.inf,
        "sndr_db": sndr,
        "sfdr_db": 10 * math.log10(power[signal] / spur) if spur > 0 else math.inf,
        "enob": (sndr - 1.76) / 6.02,
    }


def spectrum_dbfs(codes):
    """Power of each bin in dB below a full-scale sine; a bin of no power reads -300 dB."""
    power = power_spectrum(codes)
    return 10 * np.log10(np.maximum(power / ((CODES / 2) ** 2 / 2), 1e-30))


# RUN PHASE

def sine_phase(indices, codes, cycles=CYCLES, count=RECORD):
    """Phase in degrees of a fit a sin + b cos + c at the record's frequency, against sin(2 pi cycles n / count)."""
    angle = 2 * math.pi * cycles * np.asarray(indices, dtype=float) / count
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones_like(angle)])
    (in_phase, quadrature, _), *_ = np.linalg.lstsq(basis, np.asarray(codes, dtype=float), rcond=None)
    return math.degrees(math.atan2(quadrature, in_phase))


# RECORDS

def read_label(path):
    """phase.txt: the run's own phase number, as the deck wrote it."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no phase label")
    words = path.read_text().split()
    try:
        value = float(words[0]) if len(words) == 1 else math.nan
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value != int(value) or not 0 <= value < RUNS:
        raise RecordError(f"{path}: phase label {' '.join(words)!r} is not one of 0..{RUNS - 1}")
    return int(value)


def read_run(folder):
    folder = Path(folder)
    return read_label(folder / "phase.txt"), read_conversions(folder / "codes.txt")


def run_codes(conversions):
    """Reported conversions 1..SAMPLES of a run by their place on the clock schedule, and the count off it."""
    found, off_schedule = {}, 0
    for conversion in conversions:
        index = SCHEDULE.conversion_at(conversion.closed_ns)
        if index is None or not 1 <= index <= SAMPLES or index in found:
            off_schedule += 1
            continue
        found[index] = conversion
    return found, off_schedule


def assemble(runs):
    """The record of runs given as (label, conversions), by label; labels must be 0..RUNS - 1, once each."""
    labels = sorted(label for label, _ in runs)
    if labels != list(range(RUNS)):
        raise RecordError(f"run labels {labels}, expected each of 0..{RUNS - 1} once")
    record = np.full(RECORD, math.nan)
    timeouts = off_schedule = 0
    for label, conversions in runs:
        found, off = run_codes(conversions)
        off_schedule += off
        for index, conversion in found.items():
            record[record_index(label, index)] = conversion.code
            timeouts += conversion.timeout
    return record, timeouts, off_schedule


def judge(runs):
    """Figures of the interleaved record; sndr_db, sfdr_db and enob are nan, with a count that says why, when it is not whole."""
    record, timeouts, off_schedule = assemble(runs)
    present = int(np.count_nonzero(~np.isnan(record)))
    figures = {"conversions": present, "timeouts": timeouts, "off_schedule": off_schedule}
    errors = []
    for run in range(RUNS):
        indices = np.arange(SAMPLES * run, SAMPLES * (run + 1))
        if not np.any(np.isnan(record[indices])):
            errors.append(sine_phase(indices, record[indices]))
    out_of_phase = sum(abs(error) > PHASE_TOLERANCE_DEG for error in errors)
    figures["max_phase_error_deg"] = max(map(abs, errors)) if errors else math.nan
    figures["runs_out_of_phase"] = out_of_phase
    result = {"signal_dbfs": math.nan, "sndr_db": math.nan, "sfdr_db": math.nan, "enob": math.nan}
    if present == RECORD and timeouts == 0 and out_of_phase == 0:
        result = spectrum_figures(record, CYCLES)
    figures.update(result)
    return figures, record


def write_record(folder, record):
    """record.txt (one code a line, in record order) and spectrum.txt (bin, MHz, dBFS) for the plots."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "record.txt").write_text("".join(f"{code:.0f}\n" for code in record))
    if not np.any(np.isnan(record)):
        rate = 1e3 / SCHEDULE.period_ns
        lines = [f"{index} {index * rate / len(record):.4f} {level:.2f}\n" for index, level in enumerate(spectrum_dbfs(record))]
        (folder / "spectrum.txt").write_text("".join(lines))


# COMMANDS

def run_figures(folder):
    """One run of the sweep: its label, and its own conversions and timeouts."""
    label, conversions = read_run(folder)
    found, off_schedule = run_codes(conversions)
    return {"phase": label, "conversions": len(found), "timeouts": sum(c.timeout for c in found.values()),
            "off_schedule": off_schedule}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("run", help="figures of one run (post script of the bench)")
    one.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    whole = commands.add_parser("record", help="interleave the runs and print the record's figures")
    whole.add_argument("folders", nargs="+", help="run folders of the eight phases, in any order")
    whole.add_argument("--out", help="folder for record.txt and spectrum.txt")
    args = parser.parse_args(argv)

    def measure():
        if args.command == "run":
            return run_figures(Path(args.folder) if args.folder else run_folder())
        runs = [read_run(folder) for folder in args.folders]
        for folder, (label, _) in zip(args.folders, runs):
            print(f"phase {label}: {folder}")
        figures, record = judge(runs)
        if args.out:
            write_record(args.out, record)
        return figures

    return report("fft", measure)

if __name__ == "__main__":
    sys.exit(main())
