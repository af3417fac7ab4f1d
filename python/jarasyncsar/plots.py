"""Datasheet plots, each drawn from the run folders or records named on its command line."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.dac_weights import read_weights  # noqa: E402
from jarasyncsar.fft import spectrum_dbfs, spectrum_figures  # noqa: E402
from jarasyncsar.linearity import code_edges, dnl  # noqa: E402
from jarasyncsar.records import RecordError, crossings, read_numbers, read_waveforms  # noqa: E402

SIZE = (6, 4)  # inches at 100 dpi
DPI = 100
WAVES = ["track", "clkc", "topp", "topn", "done"]  # as bench/waveforms.sp writes them


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def inl(edges):
    """INL of each code edge in LSB, against the line through the first and last edge."""
    edges = np.asarray(edges, dtype=float)
    step = (edges[-1] - edges[0]) / (len(edges) - 1)
    return (edges - edges[0]) / step - np.arange(len(edges))


# DNL AND INL

def linearity_plot(runs, out, title):
    """runs: (label, folder) pairs of dac_weights runs, each holding weights.txt."""
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for label, folder in runs:
        edges = code_edges(read_weights(Path(folder) / "weights.txt"))
        upper.plot(np.arange(1, 255), dnl(edges), linewidth=0.8, label=label)
        lower.plot(np.arange(1, 256), inl(edges), linewidth=0.8, label=label)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, 256)
    upper.legend(loc="lower left", fontsize="small", ncol=len(runs))
    upper.set_title(title, fontsize="medium")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, out)


# SPECTRUM

def read_codes(path, samples):
    """A text record of exactly samples codes, one a line."""
    codes = np.array(read_numbers(path, samples))
    if np.any((codes < 0) | (codes > 255) | (codes != np.round(codes))):
        raise RecordError(f"{path}: a value is not a code 0..255")
    return codes


def spectrum_plot(path, samples, out, title, rate_msps=16.0, cycles=None):
    codes = read_codes(path, samples)
    levels = spectrum_dbfs(codes)
    result = spectrum_figures(codes, cycles)
    frequency = np.arange(len(levels)) * rate_msps / samples
    figure, axis = plt.subplots(figsize=SIZE)
    # a long record reads better as a trace than as thousands of bars
    if samples > 256:
        axis.plot(frequency[1:], levels[1:], linewidth=0.5)
    else:
        axis.vlines(frequency[1:], -120, levels[1:], linewidth=1.0)
    axis.set_ylim(-120, 5)
    axis.set_xlim(0, rate_msps / 2)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(title, fontsize="medium")
    axis.text(0.02, 0.96, f"{samples} points\nSNDR {result['sndr_db']:.1f} dB\nSFDR {result['sfdr_db']:.1f} dB\n"
              f"ENOB {result['enob']:.2f} bits", transform=axis.transAxes, va="top", fontsize="small",
              bbox={"facecolor": "white", "edgecolor": "none"})
    axis.grid(True, linewidth=0.3)
    save(figure, out)
    return result


# ONE CONVERSION

def waveform_plot(folder, out, title, conversion=1):
    """Track, clkc, done and the top plates' difference around one conversion, conversion 0 being the first after reset."""
    time, waves = read_waveforms(Path(folder) / "waveforms.txt", WAVES)
    half = np.max(waves["track"]) / 2
    closes = crossings(time, waves["track"], half, rising=False)
    opens = crossings(time, waves["track"], half, rising=True)
    dones = crossings(time, waves["done"], np.max(waves["done"]) / 2, rising=True)
    if len(closes) <= conversion:
        raise RecordError(f"{folder}: track falls {len(closes)} times, conversion {conversion} is not there")
    close = closes[conversion]
    earlier = opens[opens < close]
    later = dones[dones > close]
    start = earlier[-1] - 2e-9 if earlier.size else close - 18e-9
    stop = (later[0] if later.size else close + 45e-9) + 6e-9
    window = (time >= start) & (time <= stop)
    nanoseconds = (time[window] - close) * 1e9

    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True, height_ratios=[1, 1.3])
    for offset, name in enumerate(["done", "clkc", "track"]):
        upper.plot(nanoseconds, waves[name][window] / np.max(waves[name]) * 0.8 + 1.1 * offset, linewidth=0.8)
    upper.set_yticks([0.4, 1.5, 2.6], ["done", "clkc", "track"])
    upper.set_title(title, fontsize="medium")
    lower.plot(nanoseconds, (waves["topp"][window] - waves["topn"][window]) * 1e3, linewidth=0.8)
    lower.set_ylabel("topp - topn (mV)")
    lower.set_xlabel("time from track falling (ns)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    save(figure, out)
    return (later[0] - close) * 1e9 if later.size else float("nan")


def pairs(values):
    """LABEL=FOLDER words as (label, folder)."""
    found = []
    for value in values:
        label, _, folder = value.partition("=")
        if not folder:
            raise SystemExit(f"plots: {value!r} is not LABEL=FOLDER")
        found.append((label, folder))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    linearity = commands.add_parser("linearity", help="DNL and INL from the bit weights of dac_weights runs")
    linearity.add_argument("runs", nargs="+", help="LABEL=FOLDER of each run, e.g. tt=build/signoff/.../tt")
    spectrum = commands.add_parser("spectrum", help="spectrum of a text record of codes, one a line")
    spectrum.add_argument("record")
    spectrum.add_argument("--samples", type=int, required=True)
    spectrum.add_argument("--cycles", type=int, help="signal bin (default: the largest)")
    spectrum.add_argument("--rate", type=float, default=16.0, help="MS/s")
    waveforms = commands.add_parser("waveforms", help="one conversion from a run of the waveforms bench")
    waveforms.add_argument("folder")
    for command in (linearity, spectrum, waveforms):
        command.add_argument("--out", required=True, help="PNG file")
        command.add_argument("--title", required=True, help="what ran, and whether model, schematic or extracted")
    args = parser.parse_args(argv)

    try:
        if args.command == "linearity":
            linearity_plot(pairs(args.runs), args.out, args.title)
        elif args.command == "spectrum":
            result = spectrum_plot(args.record, args.samples, args.out, args.title, args.rate, args.cycles)
            print(" ".join(f"{name} = {value:.6g}" for name, value in result.items()))
        else:
            print(f"conversion_ns = {waveform_plot(args.folder, args.out, args.title):.4g}")
    except (RecordError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
