"""Runs each block's shortest bench at the corner crossings and types the table of the crossings note."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CONFIG = "signoff/sar_adc.toml"
SCRATCH = "bench/crossings.toml"


@dataclass(frozen=True)
class Case:
    name: str
    words: str  # process, supply and temperature in the table
    config: str
    corner: str
    at: tuple = ()  # --at settings; each one pins a value that a row's own sweep would vary


CASES = [
    Case("slow_cold", "ss, 1.71 V, -40 C", CONFIG, "ss", ("temp=-40",)),
    Case("slow_hot", "ss, 1.71 V, 105 C", CONFIG, "ss", ("temp=105",)),
    Case("fast_hot_low_supply", "ff, 1.71 V, 105 C", CONFIG, "ff", ("temp=105", "vdd=1.71")),
    Case("fast_cold", "ff, 1.89 V, -40 C", CONFIG, "ff", ("temp=-40",)),
    Case("slow_passives_low", "ss, res and cap low, 1.71 V, -40 C", SCRATCH, "ss_passives_low"),
    Case("fast_passives_high", "ff, res and cap high, 1.89 V, 105 C", SCRATCH, "ff_passives_high"),
]

# figures in the table, by bench
FIGURES = {
    "sampling": ["error_mv", "stress_peak_v"],
    "dac_weights": ["max_dnl_lsb", "full_scale_v"],
    "comparator": ["offset_mv", "wrong_decisions"],
    "noise": ["input_noise_mv"],
    "sequencer": ["bad_stores", "loop_ns"],
}


# Cells that signoff sim must not report among those simulated from their schematics:
# the comparator and the sequencer are to come from their extracted layouts.
DRAWN_CELLS = ("sar_comparator", "sar_sequencer")


class CrossingError(Exception):
    pass


def check_source(text, bench):
    """signoff sim names the cells that it took from their schematics in one line
    'Schematic of A, B; runs in ...', or prints 'Configured netlists; ...' when it took
    none; the drawn cells must be in neither."""
    found = re.findall(r"^Not a sign-off\. (?:Schematic of ([^;]*)|Configured netlists);", text, re.M)
    if len(found) != 1:
        raise CrossingError(f"{bench}: {len(found)} lines that say which netlists ran, expected one")
    schematic = [cell.strip() for cell in found[0].split(",") if cell.strip()]
    drawn = [cell for cell in DRAWN_CELLS if cell in schematic]
    if drawn:
        raise CrossingError(f"{bench}: {', '.join(drawn)} simulated from the schematic")


def command(case, bench, out):
    words = ["signoff", "sim", case.config, bench, "--corner", case.corner]
    for setting in case.at:
        words += ["--at", setting]
    return words + ["--samples", "0", "-j", "2", "--out", str(Path(out) / f"{case.name}-{bench}")]


def shown(words):
    """The command as the table gives it, without the run folder."""
    return " ".join(words[: words.index("--out")])


def run(out, names=None):
    """Every case (or those named), one bench at a time; the output of each goes to CASE-BENCH.log."""
    Path(out).mkdir(parents=True, exist_ok=True)
    failed = 0
    for case in [case for case in CASES if not names or case.name in names]:
        for bench in FIGURES:
            words = command(case, bench, out)
            print(" ".join(words), flush=True)
            with open(Path(out) / f"{case.name}-{bench}.log", "w") as log:
                status = subprocess.run(words, stdout=log, stderr=subprocess.STDOUT).returncode
            if status:
                print(f"  exit {status}", flush=True)
                failed += 1
    return failed


# Settings that a case itself makes. signoff sim runs a bench at the settings of every
# row that reads it as well, and a line at other settings is not the case's.
CASE_SETTINGS = ("temp", "vdd")


def read_figures(text, bench, names):
    """The named figures from the one line that signoff sim prints for the bench's run at
    the case's own settings. Other items may be ranges (first..last over a run), and are
    not read."""
    lines = []
    for line in text.splitlines():
        match = re.match(rf"{bench} (\S+(?: \S+)*): \w+=", line)
        if match and all(setting.split("=")[0] in CASE_SETTINGS
                         for setting in match.group(1).split()[1:]):
            lines.append(line)
    if len(lines) != 1:
        raise CrossingError(f"{bench}: {len(lines)} result lines, expected one")
    printed = {}
    for item in lines[0].split(": ", 1)[1].split(", "):
        name, equals, value = item.partition("=")
        if not equals:
            raise CrossingError(f"{bench}: unreadable item {item!r}")
        printed[name.strip()] = value.strip()
    figures = {}
    for name in names:
        if name not in printed:
            raise CrossingError(f"{bench}: no {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError:
            raise CrossingError(f"{bench}: unreadable value {name}={printed[name]!r}") from None
    return figures


def rows(paths):
    """Rows judged at nominal matching, by figure: {'bench.name': (row, min, max)}."""
    found = {}
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if "samples" in spec or spec.get("stretch"):
                continue
            found.setdefault(spec["figure"], (spec["name"], spec.get("min"), spec.get("max")))
    return found


def verdict(value, row):
    if row is None:
        return "no row"
    name, low, high = row
    good = math.isfinite(value) and (low is None or value >= low) and (high is None or value <= high)
    return f"{'met' if good else 'not met'} ({name})"


def table(out, limits):
    """The rst table; a missing or garbled log raises CrossingError."""
    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Bench",
        "     - Figures (comparator and sequencer extracted)",
        "     - Against the rows",
        "     - Command",
    ]
    for case in CASES:
        for bench, names in FIGURES.items():
            path = Path(out) / f"{case.name}-{bench}.log"
            if not path.is_file():
                raise CrossingError(f"{path}: no log")
            text = path.read_text()
            try:
                check_source(text, bench)
                figures = read_figures(text, bench, names)
            except CrossingError as error:
                raise CrossingError(f"{path}: {error}") from None
            values = ", ".join(f"{name} {figures[name]:.4g}" for name in names)
            verdicts = ", ".join(verdict(figures[name], limits.get(f"{bench}.{name}")) for name in names)
            lines += [
                f"   * - {case.name} ({case.words})",
                f"     - {bench}",
                f"     - {values}",
                f"     - {verdicts}",
                f"     - ``{shown(command(case, bench, out))}``",
            ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("action", choices=["run", "table"])
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--case", action="append", choices=[case.name for case in CASES], help="run only these cases")
    parser.add_argument("--limits", nargs="+", default=["signoff/sar_adc.limits.toml", CONFIG])
    args = parser.parse_args()
    if args.action == "run":
        return 1 if run(args.out, args.case) else 0
    try:
        print(table(args.out, rows(args.limits)), end="")
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
