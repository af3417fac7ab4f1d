"""Switched-capacitance count of the comparator and the sequencer in the whole converter.

Each net's capacitance (drawn wiring from the extraction, plus the device terminals on
it, from a charge deck at the same corner) times vdd times the sum of its rising swings
in a transient gives the energy that its driver's supply delivers. The run is the
metered converter of bench power_blocks, so the count stands beside each block's
measured supply power.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from jarasyncsar.levels import POWER_REPORTED, SCHEDULES  # noqa: E402
from jarasyncsar.model_params import ROOT, Corner, SimulationError, deck_text, need, run_deck  # noqa: E402
from jarasyncsar.power import average_power  # noqa: E402
from jarasyncsar.records import RecordError, emit, read_raw  # noqa: E402

RAILS = {"vdd", "vss", "0", "gnd"}
COUNTED = {"xcomp": "comparator", "xseq": "sequencer"}  # instances of the top netlist, and their blocks
METERED = ROOT / "bench" / "metered_adc.spice"

# GROUPS
# First match wins; a net of a counted block that matches none is listed as 'other'.
GROUPS = [
    ("comparator", "input pair and latch", r"^xcomp\.(dip|din|latch[pn]|tail)$"),
    ("comparator", "output buffers", r"^xcomp\.(skew|mid)[pn]$"),
    ("comparator", "ready XOR", r"^xcomp\.rd"),
    ("comparator", "ready, outp and outn lanes", r"^(ready|outp|outn)$"),
    ("sequencer", "ck2, ck3 and their gates", r"^xseq\.(ck[23]b?(hi|lo)|enhi|xck[23](hi|lo)_)"),
    ("sequencer", "token stages", r"^xseq\.(q[b]?\d|xslice\d_xff_|xslice\d_token|xslice\d_xtok_)"),
    ("sequencer", "set gates and bit registers", r"^xseq\.xslice\d_x[pn]_"),
    ("sequencer", "resn and the dp/dn lanes", r"^xseq\.(resn\d|xslice\d_xresn_)|^(dp|dn)\d$"),
    ("sequencer", "track buffer and clear lanes", r"^xseq\.(trackb|clear)$"),
    ("sequencer", "clkc generator and delay lines",
     r"^clkc$|^done$|^xseq\.(clkcb|go|god|trackd|curhi|curlo|doneb|xcur|xgo|xclk|xdacdly|xtrkdly|xdone)"),
]


@dataclass
class Device:
    model: str
    terminals: tuple  # drain, gate, source, bulk
    width: float
    length: float
    area_drain: float
    area_source: float
    perimeter_drain: float
    perimeter_source: float


@dataclass
class Cell:
    ports: list
    devices: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)  # (net, net, farads)
    instances: list = field(default_factory=list)  # (name, nets, cell)


# NETLISTS

def spice_lines(text):
    """Logical lines with continuations joined and comments dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise RecordError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def spice_value(word):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk])?", word)
    if not match:
        raise RecordError(f"not a number: {word!r}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def parse_cells(text):
    """Subcircuits with MOS devices, capacitors and instances; parameters must be numbers."""
    cells = {}
    current = None
    for line in spice_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            current = Cell(ports=[word for word in words[2:] if "=" not in word])
            cells[words[1]] = current
        elif words[0].startswith(".ends"):
            current = None
        elif current is None or words[0].startswith("."):
            continue
        elif words[0][0] == "c":
            current.capacitors.append((words[1], words[2], spice_value(words[3])))
        elif words[0][0] == "x":
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            if "fet_01v8" in model:
                params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
                try:
                    values = {key: spice_value(params.get(key, "0")) for key in ("w", "l", "ad", "as", "pd", "ps")}
                except RecordError as error:
                    raise RecordError(f"{words[0]}: {error} (a device in the count needs numeric sizes)") from None
                current.devices.append(Device(model, tuple(nets), values["w"], values["l"], values["ad"],
                                              values["as"], values["pd"], values["ps"]))
            else:
                current.instances.append((words[0], nets, model))
    return cells


# DEVICE CAPACITANCE

@dataclass(frozen=True)
class Terminals:
    """Effective capacitance of one full swing (F): gate per um of width and per um2, drain per um, um2 and um."""
    gate_overlap: float
    gate_area: float
    drain_overlap: float
    drain_area: float
    drain_perimeter: float

    def gate(self, device):
        return device.width * (self.gate_overlap + self.gate_area * device.length)

    def diffusion(self, device, area, perimeter):
        return self.drain_overlap * device.width + self.drain_area * area + self.drain_perimeter * perimeter


CHARGE_WIDTH = 4.0  # um, every device of bench/device_charge.sp
CHARGE_LENGTHS = (0.15, 0.5)  # um, its two gates
CHARGE_AREA = 4.0  # um2, its second drain
CHARGE_PERIMETER = 8.0  # um, its third drain


def terminal_capacitance(charges, vdd):
    """Terminals of each polarity from the charges (C) of the charge deck's sources."""
    result = {}
    for kind in "np":
        gate = [abs(charges[f"q_vg{kind}{index}"]) / vdd / CHARGE_WIDTH for index in (1, 2)]
        gate_area = (gate[1] - gate[0]) / (CHARGE_LENGTHS[1] - CHARGE_LENGTHS[0])
        base, area, perimeter = (abs(charges[f"q_vd{kind}{index}"]) / vdd for index in (1, 2, 3))
        result[kind] = Terminals(gate_overlap=gate[0] - gate_area * CHARGE_LENGTHS[0], gate_area=gate_area,
                                 drain_overlap=base / CHARGE_WIDTH, drain_area=(area - base) / CHARGE_AREA,
                                 drain_perimeter=(perimeter - base) / CHARGE_PERIMETER)
    return result


# NETS

def top_netlist(path=METERED):
    cells = parse_cells(Path(path).read_text())
    if "sar_adc" not in cells:
        raise RecordError(f"{path}: no sar_adc subcircuit")
    return cells["sar_adc"]


def net_capacitance(cells, top, terminals):
    """Capacitance (F) of every net of the counted instances, by full name, and the block that drives it.

    An internal net is named instance.net, a port net by its name in the top netlist.
    """
    capacitance = defaultdict(float)
    drivers = defaultdict(set)

    def add_cell(prefix, cell, mapping, counted):
        def name(net):
            return mapping.get(net, f"{prefix}.{net}")
        for first, second, farads in cell.capacitors:
            for net in (first, second):
                capacitance[name(net)] += farads
        for device in cell.devices:
            drain, gate, source, _ = (name(net) for net in device.terminals)
            kind = "p" if "pfet" in device.model else "n"
            capacitance[gate] += terminals[kind].gate(device)
            capacitance[drain] += terminals[kind].diffusion(device, device.area_drain, device.perimeter_drain)
            capacitance[source] += terminals[kind].diffusion(device, device.area_source, device.perimeter_source)
            if counted:
                drivers[drain].add(COUNTED[prefix])
                drivers[source].add(COUNTED[prefix])

    for first, second, farads in top.capacitors:
        for net in (first, second):
            capacitance[net] += farads
    for instance, nets, model in top.instances:
        if model not in cells:
            raise RecordError(f"top netlist: {model} of {instance} is not among the cells")
        cell = cells[model]
        if len(nets) != len(cell.ports):
            raise RecordError(f"top netlist: {instance} has {len(nets)} nets for {len(cell.ports)} ports")
        add_cell(instance, cell, dict(zip(cell.ports, nets)), instance in COUNTED)

    counted = {}
    for net, farads in capacitance.items():
        if net in RAILS or net.startswith("vdd_"):
            continue
        blocks = drivers.get(net, set())
        inside = net.split(".")[0] in COUNTED
        if len(blocks) > 1:
            raise RecordError(f"net {net} is driven from both {sorted(blocks)}")
        if blocks:
            counted[net] = (farads, blocks.pop())
        elif inside:
            # a gate-only internal net, such as a floating dummy's gate, has no driver
            counted[net] = (farads, COUNTED[net.split(".")[0]])
    return counted


def group_of(net, block):
    for owner, group, pattern in GROUPS:
        if owner == block and re.search(pattern, net):
            return group
    return "other"


# RECORD

def rising_swing(time, values, start, stop):
    """Sum of the rising steps of a waveform over [start, stop] (V)."""
    window = (time >= start) & (time <= stop)
    steps = np.diff(values[window])
    return float(steps[steps > 0].sum())


def count(counted, time, waves, vdd, window, conversions):
    """Rows of (net, block, group, farads, swings per conversion, joules per conversion)."""
    rows = []
    for net, (farads, block) in counted.items():
        rise = rising_swing(time, waves[net], *window) / conversions
        rows.append((net, block, group_of(net, block), farads, rise / vdd, farads * vdd * rise))
    return rows


def table(rows, rate, measured):
    """The count by group and by block beside the ammeters' powers (uW)."""
    groups = defaultdict(lambda: [0, 0.0, 0.0])
    for net, block, group, farads, swings, joules in rows:
        entry = groups[(block, group)]
        entry[0] += 1
        entry[1] += farads
        entry[2] += joules
    lines = [f"{'block':<11} {'group':<32} {'nets':>4} {'C fF':>8} {'pJ/conv':>8} {'uW':>7}"]
    totals = defaultdict(float)
    for (block, group), (nets, farads, joules) in sorted(groups.items(), key=lambda item: (item[0][0], -item[1][2])):
        power = joules * rate * 1e6
        totals[block] += power
        lines.append(f"{block:<11} {group:<32} {nets:>4} {farads * 1e15:>8.1f} {joules * 1e12:>8.3f} {power:>7.1f}")
    lines.append("")
    lines.append(f"{'block':<11} {'count uW':>9} {'supply uW':>10} {'count/supply':>13}")
    for block in sorted(totals):
        lines.append(f"{block:<11} {totals[block]:>9.1f} {measured[block]:>10.1f} {totals[block] / measured[block]:>13.3f}")
    lines.append("")
    lines.append(f"{'net':<36} {'block':<11} {'C fF':>7} {'swings':>7} {'uW':>7}")
    for net, block, group, farads, swings, joules in sorted(rows, key=lambda row: -row[5])[:40]:
        lines.append(f"{net:<36} {block:<11} {farads * 1e15:>7.2f} {swings:>7.2f} {joules * rate * 1e6:>7.2f}")
    return "\n".join(lines) + "\n", dict(totals)


# RUN

def vector(net, top):
    """The bench's name of a net of the top netlist: its ports keep the names that the harness gives them."""
    return f"v({net})" if net in top.ports else f"v(xadc.{net})"


def energy_deck(corner, folder, vectors):
    harness = (ROOT / "bench" / "whole_converter.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "whole_converter.spice").write_text(harness)
    saves = ["v(vdd) i(vsupply)"] + [f"i(v.xadc.v{block})" for block in sorted(set(COUNTED.values()))]
    saves += sorted(vectors)
    (folder / "saves.spice").write_text("".join(f".save {item}\n" for item in saves))
    return deck_text(corner, ROOT / "bench" / "energy.sp",
                     [folder / "whole_converter.spice", "bench/stimulus_power.spice",
                      METERED, folder / "saves.spice"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        corner = Corner.from_environment()
        charges = need(run_deck(corner.folder, "device_charge",
                                deck_text(corner, ROOT / "bench" / "device_charge.sp")),
                       [f"q_v{terminal}{kind}{index}" for terminal in "gd" for kind in "np" for index in (1, 2, 3)
                        if terminal == "d" or index < 3], "device_charge")
        terminals = terminal_capacitance(charges, corner.vdd)
        cells = parse_cells(corner.netlist.read_text())
        top = top_netlist()
        counted = net_capacitance(cells, top, terminals)
        vectors = {net: vector(net, top) for net in counted}
        run_deck(corner.folder, "energy", energy_deck(corner, corner.folder, vectors.values()))

        schedule = SCHEDULES["stimulus_power"]
        start = (schedule.close_ns(1) - schedule.clock_ns) * 1e-9
        window = (start, start + POWER_REPORTED * schedule.period_ns * 1e-9)
        blocks = sorted(set(COUNTED.values()))
        time, waves = read_raw(corner.folder / "energy.raw",
                               list(vectors.values()) + ["v(vdd)"] + [f"i(v.xadc.v{block})" for block in blocks])
        waves.update({net: waves[name] for net, name in vectors.items()})
        measured = {block: -average_power(time, waves["v(vdd)"], waves[f"i(v.xadc.v{block})"], *window) * 1e6
                    for block in blocks}
        rows = count(counted, time, waves, corner.vdd, window, POWER_REPORTED)
        rate = 1e9 / schedule.period_ns
        text, totals = table(rows, rate, measured)
        (corner.folder / "energy_table.txt").write_text(text)
    except (SimulationError, RecordError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 2
    for block in blocks:
        emit(f"{block}_uw", measured[block])
        emit(f"{block}_count_uw", totals.get(block, math.nan))
        emit(f"{block}_count_ratio", totals.get(block, math.nan) / measured[block])
    return 0


if __name__ == "__main__":
    sys.exit(main())
