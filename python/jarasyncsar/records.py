"""Readers for what the benches leave in their run folder. Anything unexpected raises RecordError."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RecordError(Exception):
    pass


@dataclass(frozen=True)
class Conversion:
    closed_ns: float  # track falling edge of this conversion, as the control saw it
    code: int
    timeout: bool


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RecordError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_conversions(path):
    """codes.txt of the control's bench wrapper: 'closed_ns code timeout' a line."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no conversion log")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 3:
            raise RecordError(f"{path}:{number}: expected 3 fields, got {line!r}")
        try:
            closed, code, flag = float(words[0]), int(words[1]), int(words[2])
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable line {line!r}") from None
        if not math.isfinite(closed) or not 0 <= code <= 255 or flag not in (0, 1):
            raise RecordError(f"{path}:{number}: out of range {line!r}")
        found.append(Conversion(closed, code, bool(flag)))
    return found


def read_waveforms(path, names):
    """A wrdata file of the given vectors, as {name: (time, values)}; all share one time axis."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise RecordError(f"{path}: {data.shape} is not {len(names)} vectors")
    if not np.all(np.isfinite(data)):
        raise RecordError(f"{path}: holds values that are not numbers")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_numbers(path, count):
    """A file of exactly count numbers, whitespace separated."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: missing")
    words = path.read_text().split()
    if len(words) != count:
        raise RecordError(f"{path}: {len(words)} values, expected {count}")
    try:
        values = [float(word) for word in words]
    except ValueError:
        raise RecordError(f"{path}: unreadable {words}") from None
    if not all(map(math.isfinite, values)):
        raise RecordError(f"{path}: a value is not finite")
    return values


def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def emit(name, value):
    """One figure in the form that signoff reads."""
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def report(name, measure):
    """Print the figures that measure() returns; a record that cannot be read exits 2 with its reason."""
    try:
        figures = measure()
    except RecordError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 2
    for figure, value in figures.items():
        emit(figure, value)
    return 0


def read_raw(path, names):
    """Vectors of an ngspice binary raw file of one real plot, as (time, {name: values})."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise RecordError(f"{path}: not a binary raw file")
    header = data[:marker].decode("latin-1").splitlines()
    fields = {}
    variables = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            variables = [row.split()[1].lower() for row in header[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RecordError(f"{path}: no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(variables) != count or variables[0] != "time":
        raise RecordError(f"{path}: not a real transient plot of {count} vectors")
    try:
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=marker + len("Binary:\n"))
    except ValueError:
        raise RecordError(f"{path}: shorter than {points} points of {count} vectors") from None
    values = values.reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise RecordError(f"{path}: holds values that are not numbers")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    column = {name: index for index, name in enumerate(variables)}
    missing = [name for name in names if name.lower() not in column]
    if missing:
        raise RecordError(f"{path}: lacks {', '.join(missing[:5])}")
    return time, {name: values[:, column[name.lower()]] for name in names}
