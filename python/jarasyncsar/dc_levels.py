"""The whole converter on the 32 DC levels: endpoint-fit error, and the model's codes on the same levels."""

import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar import model_bench  # noqa: E402
from jarasyncsar.levels import Schedule, code_middle, dc_levels_differential, level_codes, LSB  # noqa: E402
from jarasyncsar.linearity import endpoint_error, worst  # noqa: E402
from jarasyncsar.model_params import ROOT, CircuitError, Corner, SimulationError, deck_text, run_deck  # noqa: E402
from jarasyncsar.records import RecordError, emit, read_conversions, report, run_folder  # noqa: E402

GAIN_RANGE = (0.8, 1.2)
MODEL_CODES = "model_codes.txt"


def by_level(conversions, schedule):
    """The reported conversion of each level, by the close time of its track window, and the count off the schedule."""
    count = len(level_codes())
    found = {}
    off_schedule = 0
    for conversion in conversions:
        index = schedule.conversion_at(conversion.closed_ns)
        if index is None or index < 1:
            off_schedule += 1
        elif index <= count:
            found[index - 1] = conversion
    return found, off_schedule


def fitted(found):
    """Endpoint-fit error of each level and the fit's gain, or ({}, nan) while a level is missing."""
    expected = level_codes()
    if any(level not in found for level in range(len(expected))):
        return {}, math.nan
    levels = [code_middle(code) / LSB for code in expected]
    errors, gain = endpoint_error(levels, [found[level].code for level in range(len(expected))])
    return dict(enumerate(errors)), gain


def judge(conversions, schedule):
    """Figures of one run: max_error_lsb is nan, with a count that says why, when the run is not a fair test."""
    found, off_schedule = by_level(conversions, schedule)
    errors, gain = fitted(found)
    timeouts = sum(conversion.timeout for conversion in found.values())
    error = math.nan
    if errors and timeouts == 0 and GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        error = worst(list(errors.values()))
    return {"conversions": len(found), "timeouts": timeouts, "off_schedule": off_schedule,
            "fit_gain": gain, "max_error_lsb": error}


def agreement(model, found):
    """Largest |model - transistor| code difference over the levels; nan with counts when a level is missing or timed out.

    model is a list of (code, timed_out) a level, found the transistors' conversion of each level.
    """
    count = len(level_codes())
    missing = sum(level not in found for level in range(count))
    transistor_timeouts = sum(conversion.timeout for conversion in found.values())
    model_timeouts = sum(timed_out for _, timed_out in model)
    figures = {"transistor_missing": missing, "model_timeouts": model_timeouts, "model_levels": len(model)}
    difference = math.nan
    if missing == 0 and transistor_timeouts == 0 and model_timeouts == 0 and len(model) == count:
        difference = float(max(abs(model[level][0] - found[level].code) for level in range(count)))
    figures["model_difference_lsb"] = difference
    return figures


def table(conversions, schedule, model=None):
    """The 32 levels as a text table (input, code, ideal code, endpoint-fit error, and the model's code where given) and the figures under it."""
    expected = level_codes()
    found, _ = by_level(conversions, schedule)
    errors, _ = fitted(found)
    heading = f"{'level':>5} {'input mV':>9} {'code':>5} {'ideal':>6} {'error LSB':>10}"
    lines = [heading + (f" {'model':>6}" if model else "")]
    for level, ideal in enumerate(expected):
        conversion = found.get(level)
        code = "-" if conversion is None else f"{conversion.code}{'*' if conversion.timeout else ''}"
        error = f"{errors[level]:.2f}" if level in errors else "-"
        line = f"{level + 1:>5} {code_middle(ideal) * 1e3:>9.2f} {code:>5} {ideal:>6} {error:>10}"
        if model:
            line += f" {model[level][0]:>5}{'*' if model[level][1] else ' '}"
        lines.append(line)
    if any(conversion.timeout for conversion in found.values()):
        lines.append("* timed out")
    lines.append("")
    figures = judge(conversions, schedule)
    if model:
        figures["model_difference_lsb"] = agreement(model, found)["model_difference_lsb"]
    lines += [f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}" for name, value in figures.items()]
    return "\n".join(lines)


# TRANSISTORS AND MODEL IN ONE RUN

def with_input_common_mode(deck):
    """The deck with the input common mode that signoff sets (SIGNOFF_INCM_V), if any.

    The harness defaults incm_v to vcm; a row's value is set last, before .end, as
    signoff does in a plain deck. The model that follows stays at vcm: its agreement
    at another common mode is printed and no row reads it.
    """
    value = os.environ.get("SIGNOFF_INCM_V")
    if value is None:
        return deck
    try:
        volts = float(value)
    except ValueError:
        raise SimulationError(f"SIGNOFF_INCM_V={value!r} is not a voltage") from None
    lines = deck.rstrip("\n").splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError("bench/dc_levels.sp does not end with .end")
    return "\n".join(lines[:-1] + [f".param incm_v={volts:.6g}", ".end"]) + "\n"


def simulate(rate):
    """bench/dc_levels.sp on signoff's cells, then the model on the same levels; the figures of both.

    The model converts each held level without noise, so the sampler's lag and the
    noise bear on no code and are not measured. A block that misbehaves leaves the model
    without parameters, which makes its figure nan and keeps the transistors' figures.
    """
    corner = Corner.from_environment()
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    folder = corner.folder

    harness = (ROOT / "bench" / "whole_converter.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "whole_converter.spice").write_text(harness)
    deck = deck_text(corner, ROOT / "bench" / "dc_levels.sp",
                     ["netlist/sar_adc.spice", folder / "whole_converter.spice", "bench/stimulus_16msps.spice"])
    deck = with_input_common_mode(deck)
    run_deck(folder, "dc_levels", deck)
    conversions = read_conversions(folder / "codes.txt")
    figures = judge(conversions, rate)

    try:
        setup, _ = model_bench.parameters(corner, settled=True)
    except CircuitError as error:
        print(f"dc_levels: {error}", file=sys.stderr)
        figures.update({"model_parameters_missing": 1, "model_difference_lsb": math.nan})
        return figures
    differential = dc_levels_differential()
    declarations, body = model_bench.levels_body(differential)
    printed = model_bench.run_model(folder, "model_levels_tb", body, setup, seed, noise=False,
                                    declarations=declarations)
    model = model_bench.read_model_codes(folder / MODEL_CODES, len(differential))[1:]
    figures["model_full_scale_v"] = model_bench.full_scale(printed)
    figures.update(agreement(model, by_level(conversions, rate)[0]))
    return figures


def read_model(path):
    """The model's codes of the 32 levels as simulate() leaves them, or None where there is no file."""
    if not Path(path).is_file():
        return None
    return model_bench.read_model_codes(path, len(dc_levels_differential()))[1:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rate", type=float, default=16.0, help="MS/s")
    parser.add_argument("--simulate", action="store_true",
                        help="run the converter and the model through signoff's header and cells (a command bench)")
    parser.add_argument("--log", help="conversion log (default: codes.txt in the run folder)")
    parser.add_argument("--table", action="store_true", help="print the levels as a table above the figures")
    args = parser.parse_args(argv)
    schedule = Schedule(args.rate)

    if args.simulate:
        try:
            figures = simulate(schedule)
        except (SimulationError, RecordError) as error:
            print(f"dc_levels: {error}", file=sys.stderr)
            return 2
        for name, value in figures.items():
            emit(name, value)
        return 0

    def measure():
        log = Path(args.log) if args.log else run_folder() / "codes.txt"
        conversions = read_conversions(log)
        if args.table:
            print(table(conversions, schedule, read_model(log.parent / MODEL_CODES)))
            return {}
        return judge(conversions, schedule)

    return report("dc_levels", measure)


if __name__ == "__main__":
    sys.exit(main())
