"""gm/ID, switch resistance and gate delay tables of the SKY130 core devices, from ngspice sweeps."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# CORNERS
# Temperatures are the ends that set each budget: ss is slowest for logic when cold
# and for the switches when hot, so it is tabled at both.
CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss": ("ss", 1.71, -40),
    "ss_hot": ("ss", 1.71, 105),
    "ff": ("ff", 1.89, 105),
}

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8": ("p", [0.15, 0.3, 0.5, 1.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.3, 0.5, 1.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0]),
}

WIDTH = 5.0  # um, wide enough that narrow-width effects stay small
VGS_STEP = 0.025


def library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")


def models(process):
    """The lines of the kit's .lib section for process, its includes made absolute.

    A .lib call into the kit's library costs ngspice about 8 CPU-seconds a deck. The
    section's own files, included directly, give the same models and the same tables in
    well under a second.
    """
    path = library()
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", process]:
            inside = True
        elif words[:2] == [".endl", process]:
            break
        elif inside and words and words[0] == ".include":
            lines.append(f".include {path.parent / words[1]}")
        elif inside and words and words[0] == ".param":
            lines.append(line)
    if not lines:
        raise RuntimeError(f"{path}: no .lib section {process}")
    return lines


def diffusion(width):
    """Junction area and perimeter of a one-finger device, 0.29 um diffusion."""
    return f"ad={width * 0.29:.4g} as={width * 0.29:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def run_deck(text, folder, name):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or "Error" in done.stdout:
        raise RuntimeError(f"ngspice failed on {deck}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def read_columns(path, count):
    """wrdata writes (x, y) pairs, one pair per vector."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


# GM/ID SWEEP

def gmid_table(device, corner, folder):
    polarity, lengths = DEVICES[device]
    process, vdd, temp = CORNERS[corner]
    model = f"sky130_fd_pr__{device}"
    half = vdd / 2
    lines = [f"gm/ID sweep {device} {corner}", *models(process), f".temp {temp}"]
    if polarity == "n":
        lines += [f"vdrain d 0 {half}", "vgate g 0 0", "vsource s 0 0"]
    else:
        lines += [f"vdrain d 0 {half}", f"vgate g 0 {vdd}", f"vsource s 0 {vdd}"]
    vectors = []
    for index, length in enumerate(lengths):
        lines.append(f"xm{index} d g s s {model} w={WIDTH} l={length} {diffusion(WIDTH)}")
        probe = f"@m.xm{index}.m{model}"
        vectors += [f"{probe}[{item}]" for item in ("gm", "id", "gds", "cgg")]
    if polarity == "n":
        sweep = f"dc vgate 0 {vdd} {VGS_STEP}"
    else:
        sweep = f"dc vgate {vdd} 0 -{VGS_STEP}"
    lines += [".control", "set num_threads=1", "save " + " ".join(vectors), sweep,
              "wrdata gmid.txt " + " ".join(vectors), ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder, "gmid")
    gate, columns = read_columns(folder / "gmid.txt", len(vectors))
    rows = []
    for index, length in enumerate(lengths):
        gm, drain, gds, cgg = (np.abs(column) for column in columns[4 * index:4 * index + 4])
        vgs = gate if polarity == "n" else vdd - gate
        for point in range(len(gate)):
            if drain[point] < 1e-9 * WIDTH:
                continue
            rows.append({
                "l_um": length,
                "vgs": round(float(vgs[point]), 4),
                "gm_id": float(gm[point] / drain[point]),
                "id_w_ua_um": float(drain[point] / WIDTH * 1e6),
                "ft_ghz": float(gm[point] / (2 * np.pi * cgg[point]) / 1e9),
                "gds_gm": float(gds[point] / gm[point]),
            })
    return rows


# SWITCH RESISTANCE

def ron_table(corner, folder):
    """On resistance times width (ohm um) of each device as a 5 um switch, gate at the rail, over the signal range.

    Narrow LVT devices are far weaker per micron at the slow corner, so the table holds only for wide switches.
    """
    process, vdd, temp = CORNERS[corner]
    lines = [f"switch resistance {corner}", *models(process), f".temp {temp}",
             "vsignal a 0 0.9", "vsmall b a 10m", f"vhigh h 0 {vdd}"]
    vectors = []
    for index, device in enumerate(DEVICES):
        polarity, lengths = DEVICES[device]
        length = lengths[0]
        gate, bulk = ("h", "0") if polarity == "n" else ("0", "h")
        lines.append(f"xm{index} b{index} {gate} a {bulk} sky130_fd_pr__{device} w={WIDTH} l={length} {diffusion(WIDTH)}")
        lines.append(f"vprobe{index} b b{index} 0")
        vectors.append(f"i(vprobe{index})")
    lines += [".control", "set num_threads=1", "dc vsignal 0.3 1.5 0.05",
              "wrdata ron.txt " + " ".join(vectors), ".endc", ".end"]
    run_deck("\n".join(lines) + "\n", folder, "ron")
    signal, currents = read_columns(folder / "ron.txt", len(vectors))
    rows = []
    for point in range(len(signal)):
        row = {"v_signal": round(float(signal[point]), 3)}
        for device, current in zip(DEVICES, currents):
            conductance = abs(current[point]) / 0.01 / WIDTH
            row[f"ron_w_{device}"] = float(1.0 / conductance) if conductance > 1e-12 else float("inf")
        rows.append(row)
    return rows


# GATE DELAY

def delay_table(corner, folder):
    """Fan-out-of-four inverter delay, each edge, from a chain of five."""
    process, vdd, temp = CORNERS[corner]
    lines = [f"inverter delay {corner}", *models(process), f".temp {temp}",
             f"vsupply vdd 0 {vdd}", f"vin n0 0 pulse(0 {vdd} 0.2n 50p 50p 2n 4n)"]
    for stage in range(5):
        scale = 4 ** stage
        source, sink = f"n{stage}", f"n{stage + 1}"
        lines.append(f"xn{stage} {sink} {source} 0 0 sky130_fd_pr__nfet_01v8 w={0.42 * scale} l=0.15 {diffusion(0.42 * scale)}")
        lines.append(f"xp{stage} {sink} {source} vdd vdd sky130_fd_pr__pfet_01v8 w={1.0 * scale} l=0.15 {diffusion(1.0 * scale)}")
    half = vdd / 2
    lines += [".tran 2p 4n",
              f".meas tran fall_ps trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1",
              f".meas tran rise_ps trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1",
              ".control", "set num_threads=1", "run", ".endc", ".end"]
    log = run_deck("\n".join(lines) + "\n", folder, "delay")
    found = dict(re.findall(r"(?m)^(fall_ps|rise_ps)\s*=\s*(\S+)", log))
    if len(found) != 2:
        raise RuntimeError(f"delay deck at {corner}: a measure failed")
    fall, rise = (float(found[name]) * 1e12 for name in ("fall_ps", "rise_ps"))
    return [{"corner": corner, "vdd": vdd, "temp": temp, "fo4_fall_ps": fall, "fo4_rise_ps": rise}]


def write_csv(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.5g}" if isinstance(value, float) else value) for key, value in row.items()})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)

    def task(kind, *names):
        with tempfile.TemporaryDirectory(prefix="tables_") as scratch:
            folder = Path(scratch)
            if kind == "gmid":
                device, corner = names
                write_csv(out / f"gmid_{device}_{corner}.csv", gmid_table(device, corner, folder))
            elif kind == "ron":
                write_csv(out / f"ron_{names[0]}.csv", ron_table(names[0], folder))
            else:
                write_csv(out / f"delay_{names[0]}.csv", delay_table(names[0], folder))
        return kind, names

    jobs = [("gmid", device, corner) for device in DEVICES for corner in CORNERS]
    jobs += [("ron", corner) for corner in CORNERS] + [("delay", corner) for corner in CORNERS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for kind, names in pool.map(lambda job: task(*job), jobs):
            print(f"{kind} {' '.join(names)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
