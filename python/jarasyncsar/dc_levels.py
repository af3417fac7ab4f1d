"""Endpoint-fit error of the whole converter on the 32 DC levels, from the control's conversion log."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.levels import Schedule, code_middle, level_codes, LSB  # noqa: E402
from jarasyncsar.linearity import endpoint_error, worst  # noqa: E402
from jarasyncsar.records import read_conversions, report, run_folder  # noqa: E402

GAIN_RANGE = (0.8, 1.2)


def judge(conversions, schedule):
    """Figures of one run: max_error_lsb is nan, with a count that says why, when the run is not a fair test."""
    expected = level_codes()
    codes = {}
    off_schedule = 0
    for conversion in conversions:
        index = schedule.conversion_at(conversion.closed_ns)
        if index is None or index < 1:
            off_schedule += 1
            continue
        codes[index - 1] = conversion
    present = [level for level in range(len(expected)) if level in codes]
    timeouts = sum(conversion.timeout for conversion in codes.values())
    figures = {"conversions": len(present), "timeouts": timeouts, "off_schedule": off_schedule}
    error, gain = math.nan, math.nan
    if len(present) == len(expected):
        levels = [code_middle(code) / LSB for code in expected]
        errors, gain = endpoint_error(levels, [codes[level].code for level in range(len(expected))])
        if timeouts == 0 and GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
            error = worst(errors)
    figures["fit_gain"] = gain
    figures["max_error_lsb"] = error
    return figures


def table(conversions, schedule):
    """The 32 levels as a text table (input, code, ideal code, endpoint-fit error) and the figures under it."""
    expected = level_codes()
    codes = {}
    for conversion in conversions:
        index = schedule.conversion_at(conversion.closed_ns)
        if index is not None and index >= 1:
            codes[index - 1] = conversion
    figures = judge(conversions, schedule)
    errors = {}
    if all(level in codes for level in range(len(expected))):
        levels = [code_middle(code) / LSB for code in expected]
        fitted, _ = endpoint_error(levels, [codes[level].code for level in range(len(expected))])
        errors = dict(enumerate(fitted))
    lines = [f"{'level':>5} {'input mV':>9} {'code':>5} {'ideal':>6} {'error LSB':>10}"]
    for level, ideal in enumerate(expected):
        conversion = codes.get(level)
        code = "-" if conversion is None else f"{conversion.code}{'*' if conversion.timeout else ''}"
        error = f"{errors[level]:.2f}" if level in errors else "-"
        lines.append(f"{level + 1:>5} {code_middle(ideal) * 1e3:>9.2f} {code:>5} {ideal:>6} {error:>10}")
    if any(conversion.timeout for conversion in codes.values()):
        lines.append("* timed out")
    lines.append("")
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=16.0, help="MS/s")
    parser.add_argument("--log", help="conversion log (default: codes.txt in the run folder)")
    parser.add_argument("--table", action="store_true", help="print the levels as a table above the figures")
    args = parser.parse_args(argv)
    schedule = Schedule(args.rate)

    def measure():
        conversions = read_conversions(Path(args.log) if args.log else run_folder() / "codes.txt")
        if args.table:
            print(table(conversions, schedule))
            return {}
        return judge(conversions, schedule)

    return report("dc_levels", measure)


if __name__ == "__main__":
    sys.exit(main())
