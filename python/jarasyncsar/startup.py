"""Conversions in error after a supply ramp and reset release, and the DAC rails held during reset."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.levels import SCHEDULES, STARTUP_CODES, STARTUP_REPORTED  # noqa: E402
from jarasyncsar.records import RecordError, read_conversions, read_waveforms, report, run_folder  # noqa: E402

RAILS = [f"{rail}{bit}" for rail in ("dp", "dn") for bit in range(7, -1, -1)]
SPREAD = STARTUP_CODES[1] - STARTUP_CODES[0]


def judge(conversions, schedule):
    """Conversion n (1..8) is bad if missing, timed out, or more than 1 LSB from conversion 7 or 8 at its level."""
    codes = {}
    for conversion in conversions:
        index = schedule.conversion_at(conversion.closed_ns)
        if index is not None and 1 <= index <= STARTUP_REPORTED:
            codes[index] = conversion
    bad = 0
    references = {}
    for index in (STARTUP_REPORTED - 1, STARTUP_REPORTED):
        if index in codes and not codes[index].timeout:
            references[index % 2] = codes[index].code
    for index in range(1, STARTUP_REPORTED + 1):
        conversion = codes.get(index)
        reference = references.get(index % 2)
        if conversion is None or conversion.timeout or reference is None or abs(conversion.code - reference) > 1:
            bad += 1
    spread = abs(references[1] - references[0]) if len(references) == 2 else math.nan
    fair = not math.isnan(spread) and abs(spread - SPREAD) <= 2
    return {
        "reported": len(codes),
        "timeouts": sum(conversion.timeout for conversion in codes.values()),
        "reference_spread": spread,
        "bad_conversions": bad if fair else math.nan,
    }


def rails_in_reset(time, waves, schedule, vdd):
    """Rails above half the supply at any time between the end of the ramp and reset release."""
    window = (time >= schedule.ramp_ns * 1e-9) & (time <= schedule.release_ns * 1e-9)
    if not window.any():
        raise RecordError("no samples while reset is held")
    return sum(int(np.max(waves[rail][window]) > vdd / 2) for rail in RAILS)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.8")))
    args = parser.parse_args(argv)
    schedule = SCHEDULES["stimulus_startup"]

    def measure():
        folder = Path(args.folder) if args.folder else run_folder()
        figures = judge(read_conversions(folder / "codes.txt"), schedule)
        time, waves = read_waveforms(folder / "rails.txt", RAILS)
        figures["rails_in_reset"] = rails_in_reset(time, waves, schedule, args.vdd)
        return figures

    return report("startup", measure)


if __name__ == "__main__":
    sys.exit(main())
