"""Parameters of the real-number model from block decks at the corner that signoff gives."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.levels import LSB  # noqa: E402
from jarasyncsar.records import RecordError, crossings, read_waveforms  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
BITS = range(7, 0, -1)

# Track windows and sine of bench/model_lag.sp
LAG_FIRST_NS = 10.0
LAG_PERIOD_NS = 62.5
LAG_WINDOW_NS = 15.625
LAG_WINDOWS = 6
LAG_AMPLITUDE = 0.5 * 10 ** (-1 / 20)  # V a side
LAG_FREQUENCY = 16e6 * 29 / 64
LAG_HOLD_NS = 1.0  # from track falling to reading the held sample

COMPARATOR_START_NS = 3.0
COMPARATOR_PERIOD_NS = 5.0
COMPARATOR_EVALUATION_NS = 3.5
COMPARATOR_CYCLES = 31
TRIP_MARGIN = 0.5e-3

# Half an LSB of the nominal full scale: the smallest comparator input that a code-centre
# conversion gives, so the measured cycle times already hold its regeneration.
REGENERATION_REF_V = LSB / 2
CLEAR_DELAY_S = 0.5e-9

NAMES = ([f"cap_share_{bit}" for bit in BITS] + ["parasitic_ratio"]
         + [f"lag_{side}{order}" for side in "pn" for order in range(3)]
         + ["sampled_noise_v", "comparator_noise_v", "comparator_offset_v", "sign_cycle_s", "bit_cycle_s",
            "regeneration_tau_s", "regeneration_ref_v", "clear_delay_s"])


class SimulationError(Exception):
    """ngspice failed, or left a record that cannot be read."""


class CircuitError(Exception):
    """The blocks ran but misbehaved, so a parameter has no value."""


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       float(os.environ["SIGNOFF_TEMP"]), Path(os.environ["SIGNOFF_DIR"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
        except (KeyError, ValueError) as error:
            raise SimulationError(f"signoff environment incomplete: {error}") from None


def bench_conditions():
    """vcm and the reference span that bench/conditions.spice sets."""
    text = (ROOT / "bench" / "conditions.spice").read_text()
    match = re.search(r"^\.param\s+vcm_v=([\d.eE+-]+)\s+span=([\d.eE+-]+)", text, re.MULTILINE)
    if not match:
        raise SimulationError("bench/conditions.spice: no '.param vcm_v=... span=...' line")
    return float(match.group(1)), float(match.group(2))


# DECKS

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def deck_text(corner, template, includes=()):
    """A bench deck with its own .include lines replaced by signoff's header and cells and the shared bench files."""
    lines = Path(template).read_text().splitlines()
    body = [line for line in lines[1:] if not line.strip().lower().startswith(".include")]
    head = [lines[0], f".include {corner.header}", f".include {corner.netlist}",
            f".include {ROOT / 'bench' / 'conditions.spice'}"]
    head += [f".include {Path(path) if Path(path).is_absolute() else ROOT / path}" for path in includes]
    return "\n".join(head + body) + "\n"


def run_deck(folder, name, text):
    """Runs one deck with ngspice in folder; returns the 'name = value' lines it printed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    print(f"{name}: {seconds:.1f} CPU-s", file=sys.stderr)
    printed = log.read_text()
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited {result.returncode}, see {log}")
    for pattern in (r"^Error", r"\berror:", r"Timestep too small", r"simulation\(s\) aborted", r"run simulation\(s\) aborted"):
        found = re.search(pattern, printed, re.MULTILINE | re.IGNORECASE)
        if found:
            raise SimulationError(f"{deck}: '{found.group(0)}' in {log}")
    return parse_figures(printed)


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def need(figures, names, deck):
    """The named figures of a deck; a missing one is a failed simulation, nan a misbehaving circuit."""
    values = {}
    for name in names:
        if name not in figures:
            raise SimulationError(f"{deck}: printed no {name}")
        if not math.isfinite(figures[name]):
            raise CircuitError(f"{deck}: {name} is {figures[name]}")
        values[name] = figures[name]
    return values


# CAPACITOR DAC

def dac_shares(weights, span):
    """Capacitor shares C_k / C_tot and C_p / C_tot from the half-steps of bits 7..1 (V) at a reference span.

    Bit k moves the differential top plate by span C_k / (C_tot + C_p). The dummy unit,
    which never moves, is counted as the mean unit of the array, so the array's total
    weight is 128/127 of the sum of the half-steps.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (7,) or not np.all(weights > 0):
        raise CircuitError(f"bit weights {weights} are not seven positive values")
    total = weights.sum() * 128 / 127
    parasitic = span / total - 1
    shares = weights * (1 + parasitic) / span
    return shares, parasitic


# SAMPLER LAG

def lag_codes(vcm):
    """Code of each window's sample, ideal 8-bit quantizer of the nominal full scale."""
    codes = []
    for window in range(LAG_WINDOWS):
        close = (LAG_FIRST_NS + window * LAG_PERIOD_NS + LAG_WINDOW_NS) * 1e-9
        differential = 2 * LAG_AMPLITUDE * math.sin(2 * math.pi * LAG_FREQUENCY * close)
        codes.append(min(255, max(0, math.floor(differential / LSB) + 128)))
    return codes


def lag_sources(codes, vdd):
    """PWL sources of the bottom-plate drivers: each window's code from 3 ns after track
    falls to 0.5 ns after the next window opens, vcm before the first."""
    lines = []
    for bit in BITS:
        for rail, level in (("dp", 1), ("dn", 0)):
            points = [(0.0, 0.0)]
            for window, code in enumerate(codes):
                close = LAG_FIRST_NS + window * LAG_PERIOD_NS + LAG_WINDOW_NS
                reopen = close - LAG_WINDOW_NS + LAG_PERIOD_NS
                value = vdd if (code >> bit & 1) == level else 0.0
                points += [(close + 3.0, 0.0), (close + 3.1, value), (reopen + 0.5, value), (reopen + 0.6, 0.0)]
            text = " ".join(f"{time:.3f}n {value:.4f}" for time, value in points)
            lines.append(f"v{rail}_src{bit} {rail}_s{bit} 0 pwl({text})")
    return "\n".join(lines) + "\n"


def fit_lag(time, top, source, track, vcm, hold=LAG_HOLD_NS * 1e-9):
    """Lag of one sampler at hold as tau(x) = lag0 + lag1 x + lag2 x^2, x = source - vcm, and its pedestal.

    Each held sample, read after the switch has opened, is the source's open-circuit
    voltage lag(x) earlier plus a pedestal from the switch's channel charge:
    top(close + hold) - source(close) = pedestal - tau(x) d(source)/dt at close.
    The lag found so takes in the switch's signal-dependent turn-off as well as its
    tracking. Returns (lag0, lag1, lag2), the pedestal, the rms residual and the number
    of windows.
    """
    half = (np.max(track) + np.min(track)) / 2
    rises = crossings(time, track, half, rising=True)
    closes = np.array([fall for fall in crossings(time, track, half, rising=False)
                       if np.any(rises < fall) and fall + hold <= time[-1]])
    if closes.size < 5:
        raise RecordError(f"{closes.size} whole track windows, too few to fit the lag")
    slope = np.interp(closes, time, np.gradient(source, time))
    level = np.interp(closes, time, source)
    error = np.interp(closes + hold, time, top) - level
    x = level - vcm
    columns = np.column_stack([np.ones_like(x), -slope, -x * slope, -x * x * slope])
    coefficients, *_ = np.linalg.lstsq(columns, error, rcond=None)
    residual = error - columns @ coefficients
    return coefficients[1:], float(coefficients[0]), float(np.sqrt(np.mean(residual ** 2))), closes.size


# COMPARATOR

def comparator_decisions(time, waves, vdd):
    """Input at each clock edge of the ramp and the sign decided (0 if neither output is high alone)."""
    half = vdd / 2
    differential = waves["srcp"] - waves["srcn"]
    edges = crossings(time, waves["clkc"], half, rising=True)
    decisions = []
    for cycle in range(COMPARATOR_CYCLES):
        nominal = (COMPARATOR_START_NS + cycle * COMPARATOR_PERIOD_NS) * 1e-9
        near = edges[np.abs(edges - nominal) < 0.5e-9]
        if near.size != 1:
            raise RecordError(f"clock edge {cycle} near {nominal:g} s not found once")
        level = float(np.interp(near[0], time, differential))
        read = near[0] + (COMPARATOR_EVALUATION_NS - 0.1) * 1e-9
        outp, outn = (float(np.interp(read, time, waves[name])) for name in ("outp", "outn"))
        sign = 1 if outp > half > outn else -1 if outn > half > outp else 0
        decisions.append((level, sign))
    return decisions


def trip_bracket(decisions):
    """The last input decided low and the first decided high along the ramp, which hold the trip point."""
    levels = np.array([level for level, _ in decisions])
    signs = np.array([sign for _, sign in decisions])
    highs = np.nonzero(signs > 0)[0]
    lows = np.nonzero(signs < 0)[0]
    if highs.size == 0 or lows.size == 0:
        raise CircuitError("the ramp never crosses the trip point")
    first_high, last_low = highs[0], lows[-1]
    if last_low + 1 != first_high or np.any(signs[first_high:] <= 0) or np.any(signs[:last_low + 1] >= 0):
        raise CircuitError("decisions along the ramp are not monotonic")
    return float(levels[last_low]), float(levels[first_high])


# ALL BLOCKS

def measure(corner, settled=False):
    """Runs the block decks at the corner; returns the model's parameters and the figures printed on the way.

    settled is for a model that converts held levels without noise: each level settles
    for the whole track window, so the sampler's lag and the noise bear on no code, and
    they are set to zero instead of measured.
    """
    folder = corner.folder / "params"
    vcm, span = bench_conditions()
    figures = {}
    values = {}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = usage.ru_utime + usage.ru_stime

    # bit weights and parasitic, sar_cdac with its drivers and the converter's top-plate loads
    printed = run_deck(folder, "weights", deck_text(corner, ROOT / "bench" / "model_weights.sp"))
    weights = need(printed, [f"w{bit}" for bit in BITS], "weights")
    shares, parasitic = dac_shares([weights[f"w{bit}"] for bit in BITS], span)
    for bit, share in zip(BITS, shares):
        values[f"cap_share_{bit}"] = float(share)
    values["parasitic_ratio"] = float(parasitic)
    figures["parasitic_ratio"] = float(parasitic)
    figures["full_scale_v"] = 2 * span / (1 + parasitic)

    if settled:
        for name in NAMES:
            if name.startswith("lag_") or name.endswith("_noise_v"):
                values[name] = 0.0
    else:
        # sampler lag, both samplers and sar_cdac on a near-Nyquist sine
        codes = lag_codes(vcm)
        (folder / "model_lag_codes.spice").write_text(lag_sources(codes, corner.vdd))
        run_deck(folder, "lag", deck_text(corner, ROOT / "bench" / "model_lag.sp", [folder / "model_lag_codes.spice"]))
        try:
            time, waves = read_waveforms(folder / "model_lag.txt", ["topp", "topn", "srcp", "srcn", "track"])
            for side in "pn":
                coefficients, pedestal, residual, windows = fit_lag(time, waves[f"top{side}"], waves[f"src{side}"],
                                                                    waves["track"], vcm)
                for order, value in enumerate(coefficients):
                    values[f"lag_{side}{order}"] = float(value)
                figures[f"lag_{side}0_ps"] = float(coefficients[0] * 1e12)
                figures[f"lag_{side}2_ps_per_v2"] = float(coefficients[2] * 1e12)
                figures[f"pedestal_{side}_mv"] = pedestal * 1e3
                figures[f"lag_{side}_residual_mv"] = residual * 1e3
        except RecordError as error:
            raise SimulationError(f"lag: {error}") from None

        # kT/C and comparator noise, estimates from .noise
        printed = run_deck(folder, "noise", deck_text(corner, ROOT / "bench" / "noise.sp"))
        noise = need(printed, ["sampling_noise_mv", "comparator_noise_mv"], "noise")
        values["sampled_noise_v"] = noise["sampling_noise_mv"] * 1e-3
        values["comparator_noise_v"] = noise["comparator_noise_mv"] * 1e-3

    # comparator trip point and regeneration: a ramp brackets the trip point, a bisection
    # refines it, and decisions beside it give the time constant
    run_deck(folder, "comparator", deck_text(corner, ROOT / "bench" / "model_comparator.sp"))
    try:
        time, waves = read_waveforms(folder / "model_comparator.txt", ["clkc", "outp", "outn", "srcp", "srcn"])
        low, high = trip_bracket(comparator_decisions(time, waves, corner.vdd))
    except RecordError as error:
        raise SimulationError(f"comparator: {error}") from None
    # A single decision from reset trips up to about 0.1 mV away from the ramp, whose
    # decisions each follow another, so the bisection starts 0.5 mV wider on each side.
    (folder / "model_trip.spice").write_text(
        f".csparam trip_low={low - TRIP_MARGIN:.9g} trip_high={high + TRIP_MARGIN:.9g}\n")
    printed = run_deck(folder, "regeneration", deck_text(corner, ROOT / "bench" / "model_regeneration.sp",
                                                          [folder / "model_trip.spice"]))
    regeneration = need(printed, ["trip_uv", "tau_ps", "wrong_decisions"], "regeneration")
    if regeneration["wrong_decisions"] != 0 or not regeneration["tau_ps"] > 0:
        raise CircuitError(f"regeneration: {regeneration}")
    values["comparator_offset_v"] = (low + high) / 2
    values["regeneration_tau_s"] = regeneration["tau_ps"] * 1e-12
    figures["comparator_offset_mv"] = (low + high) / 2 * 1e3
    figures["single_decision_trip_mv"] = regeneration["trip_uv"] * 1e-3
    figures["regeneration_tau_ps"] = regeneration["tau_ps"]

    # bit cycles, comparator and sequencer in their loop
    printed = run_deck(folder, "sequencer", deck_text(corner, ROOT / "bench" / "sequencer.sp"))
    loop = need(printed, ["bad_stores", "sign_cycle_ns", "cycle_ns"], "sequencer")
    if loop["bad_stores"] != 0:
        raise CircuitError(f"sequencer: {loop['bad_stores']:g} bad stores")
    values["sign_cycle_s"] = loop["sign_cycle_ns"] * 1e-9
    values["bit_cycle_s"] = loop["cycle_ns"] * 1e-9

    values["regeneration_ref_v"] = REGENERATION_REF_V
    values["clear_delay_s"] = CLEAR_DELAY_S

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["parameter_cpu_s"] = usage.ru_utime + usage.ru_stime - start
    return values, figures


# PARAMETER FILE

def write_parameters(path, values):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"parameters missing: {missing}")
    Path(path).write_text("".join(f"{name} {values[name]:.9g}\n" for name in NAMES))


def read_parameters(path):
    """A parameter file as written above; any other line, name or count is an error."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no parameter file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise RecordError(f"{path}:{number}: bad line {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise RecordError(f"{path}:{number}: unreadable value {line!r}") from None
        if not math.isfinite(values[words[0]]):
            raise RecordError(f"{path}:{number}: value is not finite")
    if len(values) != len(NAMES):
        raise RecordError(f"{path}: {len(values)} parameters, expected {len(NAMES)}")
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="parameter file (default: model_params.txt in the run folder)")
    args = parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        values, figures = measure(corner)
    except SimulationError as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 2
    except CircuitError as error:
        print(f"model_params: {error}", file=sys.stderr)
        print("parameters_missing = 1")
        return 0
    write_parameters(Path(args.out) if args.out else corner.folder / "model_params.txt", values)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
