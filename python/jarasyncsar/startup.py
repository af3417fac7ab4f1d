"""Conversions in error after a supply ramp and reset release, and the DAC rails held during reset."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.dc_levels import GAIN_RANGE  # noqa: E402
from jarasyncsar.levels import SCHEDULES, STARTUP_CODES, STARTUP_GAIN_CODES, STARTUP_REPORTED  # noqa: E402
from jarasyncsar.records import RecordError, read_conversions, read_waveforms, report, run_folder  # noqa: E402

RAILS = [f"{rail}{bit}" for rail in ("dp", "dn") for bit in range(7, -1, -1)]
SPREAD = STARTUP_CODES[1] - STARTUP_CODES[0]
SPREAD_WINDOW = 2  # codes


def judge(conversions, schedule):
    """Conversion n (1..8) is bad if missing, timed out, or more than 1 LSB from conversion 7 or 8 at its level.

    The run is a fair test only if conversions 7 and 8 lie SPREAD times the run's gain
    apart, within two codes. Conversions 9 and 10, at the gain codes, give that gain; it
    must lie in the range that dc_levels accepts, so a converter that reads the same
    code at every level cannot pass.
    """
    codes = {}
    for conversion in conversions:
        index = schedule.conversion_at(conversion.closed_ns)
        if index is not None and 1 <= index <= STARTUP_REPORTED + len(STARTUP_GAIN_CODES):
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

    # odd conversions take the lower level, even ones the upper
    spread = references[0] - references[1] if len(references) == 2 else math.nan
    ends = [codes.get(STARTUP_REPORTED + 1 + index) for index in range(len(STARTUP_GAIN_CODES))]
    gain = math.nan
    if all(end is not None and not end.timeout for end in ends):
        gain = (ends[1].code - ends[0].code) / (STARTUP_GAIN_CODES[1] - STARTUP_GAIN_CODES[0])
    expected = SPREAD * gain
    fair = (GAIN_RANGE[0] <= gain <= GAIN_RANGE[1] and not math.isnan(spread)
            and abs(spread - expected) <= SPREAD_WINDOW)
    return {
        "reported": len(codes),
        "timeouts": sum(conversion.timeout for conversion in codes.values()),
        "gain": gain,
        "reference_spread": spread,
        "expected_spread": expected,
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
