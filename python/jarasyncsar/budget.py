"""Error budget: capacitor mismatch, sampling error and thermal noise, each against quantization noise."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.linearity import BITS, code_edges, dnl, endpoint_error, worst  # noqa: E402
from jarasyncsar.tables import CORNERS  # noqa: E402

BOLTZMANN = 1.380649e-23
FULL_SCALE = 2.0  # V differential, peak to peak
LSB = FULL_SCALE / 2 ** BITS
QUANTIZATION_NOISE = LSB / math.sqrt(12)

# MIM UNIT
# cap_mim_m3_1 drawn 1.5 x 1.5 um: C = ca * (w + dw) * (l + dw), mismatch 0.47 % um / sqrt(area)
UNIT_DRAWN_UM = 1.5
MIM = {"low": (1.78e-15, 0.055), "typ": (2.0e-15, 0.15), "high": (2.23e-15, 0.245)}
MIM_MISMATCH = 4.7e-3
UNITS = 128  # 64 + 32 + ... + 1 and one dummy a side
SIZES = [64, 32, 16, 8, 4, 2, 1]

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


def mismatch_error(sigma_unit, draws=200, seed=1):
    """Mean over seeded draws of every unit of both sides: rms INL after an endpoint fit and largest |DNL|, in LSB."""
    generator = np.random.default_rng(seed)
    bounds = np.cumsum(SIZES)
    inl, largest = [], []
    for _ in range(draws):
        sides = []
        for _side in range(2):
            units = 1 + sigma_unit * generator.standard_normal(UNITS)
            sides.append(np.array([part.sum() for part in np.split(units, bounds)[:-1]]) / units.sum())
        # each side moves half the differential step, so the weights average over the sides
        weights = (sides[0] + sides[1]) / 2 * 2 ** BITS
        edges = code_edges(list(weights))
        codes = np.arange(len(edges))
        errors, _ = endpoint_error(codes, edges)
        step = (edges[-1] - edges[0]) / (len(edges) - 1)
        inl.append(np.sqrt(np.mean(errors ** 2)) / step)
        largest.append(worst(dnl(edges)))
    return float(np.mean(inl)), float(np.mean(largest))


def switch_resistance(tables, corner, width_um, boost):
    """On resistance of a bootstrapped LVT switch, from the ron table row whose gate drive equals the boost."""
    rows = list(csv.DictReader(open(Path(tables, f"ron_{corner}.csv"))))
    source = CORNERS[corner][1] - boost
    drives = [(abs(float(row["v_signal"]) - source), float(row["ron_w_nfet_01v8_lvt"])) for row in rows]
    return min(drives)[1] / width_um


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--switch-width", type=float, default=5.0, help="sampling switch width, um")
    parser.add_argument("--boost", type=float, default=1.5, help="gate drive of the boosted switch, V")
    parser.add_argument("--vcm-resistance", type=float, default=100.0, help="bottom-plate return, ohm, whole array")
    args = parser.parse_args(argv)
    rows = []
    for name, cap, temp, table in CASES:
        unit, sigma = unit_capacitance(cap)
        total = UNITS * unit
        inl, largest = mismatch_error(sigma)
        switch = switch_resistance(args.tables, table, args.switch_width, args.boost)
        tau = (SOURCE_RESISTANCE + switch + args.vcm_resistance) * (total + TOP_PLATE_PARASITIC)
        residue = FULL_SCALE * math.exp(-BOOSTED_TRACK / tau)
        sampled = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / total)
        rows.append({
            "case": name,
            "unit_ff": unit * 1e15,
            "unit_sigma_pct": sigma * 100,
            "mismatch_mv_rms": inl * LSB * 1e3,
            "mismatch_dnl_lsb": largest,
            "switch_ohm": switch,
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
