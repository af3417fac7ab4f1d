"""Error budget: capacitor mismatch, sampling error and thermal noise, each against quantization noise."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 8
FULL_SCALE = 2.0  # V differential, peak to peak
LSB = FULL_SCALE / 2 ** BITS
QUANTIZATION_NOISE = LSB / math.sqrt(12)

# MIM UNIT
# cap_mim_m3_1 drawn 1.5 x 1.5 um: C = ca * (w + dw) * (l + dw), mismatch 0.47 % um / sqrt(area)
UNIT_DRAWN_UM = 1.5
MIM = {"low": (1.78e-15, 0.055), "typ": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}
MIM_MISMATCH = 4.7e-3
UNITS = 128  # 64 + 32 + ... + 1 and one dummy a side

# ASSUMED CIRCUIT FIGURES
TOP_PLATE_PARASITIC = 27e-15  # F, the plan's ceiling
SOURCE_RESISTANCE = 100.0
BOOSTED_TRACK = 14e-9  # s of the 15.6 ns window with the gate fully boosted
COMPARATOR_NOISE = 0.8e-3  # V rms, its own budget

CASES = [  # name, cap corner, temperature, switch table
    ("tt", "typ", 27, "tt"),
    ("ss cold, cap high", "high", -40, "ss"),
    ("ss hot, cap high", "high", 105, "ss_hot"),
    ("ff hot, cap low", "low", 105, "ff"),
]


def unit_capacitance(corner):
    area, shrink = MIM[corner]
    side = UNIT_DRAWN_UM + shrink
    return area * side * side, MIM_MISMATCH / side


def mismatch_error(sigma_unit, draws=400, seed=1):
    """Rms transfer error after an endpoint fit, in LSB, averaged over seeded draws of every unit of both sides."""
    generator = np.random.default_rng(seed)
    sizes = np.array([64, 32, 16, 8, 4, 2, 1])
    codes = np.arange(1, 2 ** BITS)
    total = []
    for _ in range(draws):
        weights = []
        for side in range(2):
            units = 1 + sigma_unit * generator.standard_normal(UNITS)
            groups = np.split(units, np.cumsum(sizes))
            weights.append(np.array([group.sum() for group in groups[:-1]]) / units.sum())
        weight = (weights[0] + weights[1]) / 2  # of the reference span, differential
        edges = np.array([threshold(code, weight) for code in codes])
        ideal = np.interp(codes, [codes[0], codes[-1]], [edges[0], edges[-1]])
        total.append(np.sqrt(np.mean((edges - ideal) ** 2)) / ((edges[-1] - edges[0]) / (codes[-1] - codes[0])))
    return float(np.mean(total))


def threshold(code, weight):
    """Input at the edge between code - 1 and code: the bits above the lowest set bit of code, each +-weight."""
    lowest = (code & -code).bit_length() - 1
    level = 0.0
    for bit in range(BITS - 1, lowest, -1):
        level += (1 if code >> bit & 1 else -1) * weight[BITS - 1 - bit]
    return level


def switch_resistance(table, width_um, low=0.4, high=1.4):
    """Worst on resistance of a boosted NMOS switch over the input range, from its ron table."""
    rows = list(csv.DictReader(open(table)))
    values = [float(row["ron_w_nfet_01v8"]) for row in rows if low - 1e-6 <= float(row["v_signal"]) <= high + 1e-6]
    # the boosted gate sees vdd above its source at every input, so the table's Vgs = vdd column at
    # the lowest signal level stands for every level; body effect is taken from the worst row
    return min(values) / width_um, max(values) / width_um


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--switch-width", type=float, default=20.0, help="sampling switch width, um")
    parser.add_argument("--vcm-resistance", type=float, default=150.0, help="bottom-plate return, ohm, whole array")
    args = parser.parse_args(argv)
    rows = []
    for name, cap, temp, table in CASES:
        unit, sigma = unit_capacitance(cap)
        total = UNITS * unit
        best, _ = switch_resistance(Path(args.tables, f"ron_{table}.csv"), args.switch_width)
        tau = (SOURCE_RESISTANCE + best + args.vcm_resistance) * (total + TOP_PLATE_PARASITIC)
        residue = FULL_SCALE * math.exp(-BOOSTED_TRACK / tau)
        sampled = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / total)
        rows.append({
            "case": name,
            "unit_ff": unit * 1e15,
            "unit_sigma_pct": sigma * 100,
            "mismatch_mv_rms": mismatch_error(sigma) * LSB * 1e3,
            "tau_ns": tau * 1e9,
            "sampling_mv": residue * 1e3,
            "ktc_mv_rms": sampled * 1e3,
            "noise_mv_rms": math.hypot(sampled, COMPARATOR_NOISE) * 1e3,
            "cp_ratio_pct": TOP_PLATE_PARASITIC / total * 100,
        })
    out = Path(args.tables, "budget.csv")
    with open(out, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows({key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()} for row in rows)
    print(f"quantization noise {QUANTIZATION_NOISE * 1e3:.3f} mV rms, LSB {LSB * 1e3:.3f} mV")
    print(" | ".join(rows[0]))
    for row in rows:
        print(" | ".join(f"{value:.4g}" if isinstance(value, float) else value for value in row.values()))
    worst = max(max(row["mismatch_mv_rms"], row["sampling_mv"], row["noise_mv_rms"]) for row in rows)
    print(f"largest term {worst:.3f} mV against {QUANTIZATION_NOISE * 1e3:.3f} mV")
    return 0 if worst < QUANTIZATION_NOISE * 1e3 else 1


if __name__ == "__main__":
    sys.exit(main())
