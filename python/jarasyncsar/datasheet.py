"""The datasheet's table of figures, from the values.csv that a sign-off run leaves."""

import argparse
import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# what each bench simulates, as the datasheet marks it, and the figures of a bench that
# come from elsewhere
SOURCES = {
    "model": "model",
    "dac_weights": "extracted (comparator load)",
    "sampling": "extracted (comparator load)",
    "sampling_input_cm": "extracted (comparator load)",
    "control_bench": "model (RTL)",
    "control_reset": "RTL",
    "control_flow": "routed control",
}
DEFAULT_SOURCE = "extracted"
FIGURE_SOURCES = {"dc_levels.model_difference_lsb": "model and extracted"}


def rows_of(*configurations):
    """Every [[spec]] row of the configurations, by name."""
    rows = {}
    for path in configurations:
        with open(path, "rb") as file:
            for row in tomllib.load(file).get("spec", []):
                rows[row["name"]] = row
    return rows


def limit(row):
    if "min" in row:
        return f">= {row['min']:g}"
    if "max" in row:
        return f"<= {row['max']:g}"
    return "reported"


def place_name(place):
    """'ss incm_v=0.8 temp=-40.0' as 'ss at -40 C, input CM 0.8 V'."""
    corner, *settings = place.split()
    words = [corner]
    extra = []
    for setting in settings:
        key, _, value = setting.partition("=")
        if key == "temp":
            words[0] = f"{corner} at {float(value):g} C"
        elif key == "incm_v":
            extra.append(f"input CM {float(value):g} V")
        elif key == "follow_codes" and float(value) > 0:
            extra.append("codes as converted")
        else:
            extra.append(setting)
    return " ".join(words) + "".join(f", {word}" for word in extra)


def table(values, rows):
    lines = ["| Row | Figure | Conditions | Min | Typ | Max | Limit | Unit | Source |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, found in values.items():
        row = rows[name]
        numbers = [value for _, value in found]
        places = [place for place, _ in found]
        typical = next((value for place, value in found if place.split()[0].rstrip(",") == "tt"), None)
        bench = row["figure"].split(".")[0]
        if any("sigma" in place for place in places):
            where = places[0]
        elif any("sample" in place for place in places):
            where = f"tt, {len(places)} mismatch samples"
            typical = None
        elif bench.startswith("control"):
            where = "one run"
        else:
            names = [place_name(place) for place in places]
            where = ("; " if any("," in name for name in names) else ", ").join(names)
        low, high = (min(numbers), max(numbers)) if len(numbers) > 1 else ("", "")
        if len(numbers) == 1 and typical is None and where != "one run":
            # one figure at another corner than tt is a bound, not a typical value
            high = numbers[0]
        elif len(numbers) == 1:
            typical = numbers[0]
        lines.append("| " + " | ".join([
            name, row["figure"], where, number(low), number(typical), number(high), limit(row),
            row.get("unit", ""), FIGURE_SOURCES.get(row["figure"], SOURCES.get(bench, DEFAULT_SOURCE))]) + " |")
    return "\n".join(lines)


def number(value):
    if value is None or value == "":
        return ""
    if math.isnan(value):
        return "nan"
    return f"{value:.4g}"


def read_values(path):
    values = defaultdict(list)
    with open(path, newline="") as file:
        for record in csv.DictReader(file):
            values[record["row"]].append((record["where"], float(record["value"])))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run of signoff/sar_adc.toml")
    args = parser.parse_args(argv)
    rows = rows_of(ROOT / "signoff" / "sar_adc.limits.toml", ROOT / "signoff" / "sar_adc.toml")
    values = read_values(args.values)
    missing = [name for name in values if name not in rows]
    if missing:
        print(f"datasheet: rows {missing} are in no configuration", file=sys.stderr)
        return 2
    print(table(values, rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
