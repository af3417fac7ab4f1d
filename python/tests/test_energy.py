import numpy as np
import pytest

from jarasyncsar.energy import (Terminals, count, net_capacitance, parse_cells, rising_swing,
                                terminal_capacitance)
from jarasyncsar.records import RecordError, read_raw

VDD = 1.8


# SWINGS

def test_rising_swing_counts_rises_only():
    time = np.linspace(0, 4e-9, 401)
    square = np.where((time % 2e-9) < 1e-9, 0.0, VDD)
    assert rising_swing(time, square, 0, 4e-9) == pytest.approx(2 * VDD)


def test_rising_swing_stays_in_its_window():
    time = np.linspace(0, 4e-9, 401)
    square = np.where((time % 2e-9) < 1e-9, 0.0, VDD)
    assert rising_swing(time, square, 1.5e-9, 4e-9) == pytest.approx(VDD)


def test_count_gives_c_v_squared_per_conversion():
    time = np.linspace(0, 4e-9, 401)
    square = np.where((time % 2e-9) < 1e-9, 0.0, VDD)
    rows = count({"xseq.clkcb": (10e-15, "sequencer")}, time, {"xseq.clkcb": square}, VDD, (0, 4e-9), 2)
    net, block, group, farads, swings, joules = rows[0]
    assert swings == pytest.approx(1.0)
    assert joules == pytest.approx(10e-15 * VDD ** 2)


# TERMINALS

def known_charges(gate_overlap, gate_area, drain_overlap, drain_area, drain_perimeter):
    """Charges that the charge deck would print for devices of known terminal capacitance."""
    charges = {}
    for kind in "np":
        for index, length in ((1, 0.15), (2, 0.5)):
            charges[f"q_vg{kind}{index}"] = -4.0 * (gate_overlap + gate_area * length) * VDD
        base = drain_overlap * 4.0
        charges[f"q_vd{kind}1"] = base * VDD
        charges[f"q_vd{kind}2"] = (base + drain_area * 4.0) * VDD
        charges[f"q_vd{kind}3"] = (base + drain_perimeter * 8.0) * VDD
    return charges


def test_terminal_capacitance_recovers_known_terminals():
    terminals = terminal_capacitance(known_charges(0.3e-15, 8e-15, 0.2e-15, 1e-15, 0.1e-15), VDD)
    for kind in "np":
        assert terminals[kind].gate_overlap == pytest.approx(0.3e-15)
        assert terminals[kind].gate_area == pytest.approx(8e-15)
        assert terminals[kind].drain_overlap == pytest.approx(0.2e-15)
        assert terminals[kind].drain_area == pytest.approx(1e-15)
        assert terminals[kind].drain_perimeter == pytest.approx(0.1e-15)


# NETS

CELLS = """
.subckt sar_comparator inp inn clkc outp outn ready vdd vss
xa outp clkc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
c1 outp vss 2f
.ends
.subckt sar_sequencer track ready outp outn clkc done vdd vss
xb clkc outp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
c2 clkc vss 3f
.ends
"""

TOP = """
.subckt sar_adc track done vdd vss
xcomp topp topn clkc outp outn ready vdd vss sar_comparator
xseq track ready outp outn clkc done vdd vss sar_sequencer
cwoutp outp vss 5f
.ends
"""

GATE_ONLY = Terminals(gate_overlap=0.0, gate_area=1e-15, drain_overlap=0.0, drain_area=0.0, drain_perimeter=0.0)


def test_net_capacitance_adds_wiring_gates_and_top_loads():
    cells = parse_cells(CELLS)
    top = parse_cells(TOP)["sar_adc"]
    counted = net_capacitance(cells, top, {"n": GATE_ONLY, "p": GATE_ONLY})
    # outp: 2 fF drawn, 5 fF top-level load, and the sequencer's 2 um x 0.15 um gate
    assert counted["outp"][0] == pytest.approx(7e-15 + 2 * 0.15 * 1e-15)
    assert counted["outp"][1] == "comparator"
    # clkc: 3 fF drawn in the sequencer and the comparator's 1 um x 0.15 um gate
    assert counted["clkc"][0] == pytest.approx(3e-15 + 0.15e-15)
    assert counted["clkc"][1] == "sequencer"


def test_net_driven_from_both_blocks_fails():
    cells = parse_cells(CELLS.replace("xb clkc outp", "xb outp clkc"))
    top = parse_cells(TOP)["sar_adc"]
    with pytest.raises(RecordError):
        net_capacitance(cells, top, {"n": GATE_ONLY, "p": GATE_ONLY})


# RAW FILES

def raw_file(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data)


def test_read_raw_reads_named_vectors(tmp_path):
    path = tmp_path / "energy.raw"
    raw_file(path, ["time", "v(clkc)"], [[0.0, 0.0], [1e-9, 1.8]])
    time, waves = read_raw(path, ["v(clkc)"])
    assert list(time) == [0.0, 1e-9]
    assert list(waves["v(clkc)"]) == [0.0, 1.8]


def test_read_raw_fails_on_a_missing_file(tmp_path):
    with pytest.raises(RecordError):
        read_raw(tmp_path / "energy.raw", ["v(clkc)"])


def test_read_raw_fails_on_a_missing_vector(tmp_path):
    path = tmp_path / "energy.raw"
    raw_file(path, ["time", "v(clkc)"], [[0.0, 0.0], [1e-9, 1.8]])
    with pytest.raises(RecordError):
        read_raw(path, ["v(ready)"])


def test_read_raw_fails_on_a_cut_file(tmp_path):
    path = tmp_path / "energy.raw"
    raw_file(path, ["time", "v(clkc)"], [[0.0, 0.0], [1e-9, 1.8]], points=3)
    with pytest.raises(RecordError):
        read_raw(path, ["v(clkc)"])
