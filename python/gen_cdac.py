"""Write netlist/sar_cdac.spice: the binary MIM array of both sides and its per-bit switch drivers."""

import math
import sys
from pathlib import Path

# ARRAY
UNITS = {7: 64, 6: 32, 5: 16, 4: 8, 3: 4, 2: 2, 1: 1}
UNIT_SIZE = 1.5  # um, cap_mim_m3_1 w = l
TOP_WIRE_FF = 10.0  # top-plate routing a side
PLATE_FF = 0.8  # bottom plate to substrate a unit
BIT_WIRE_FF = 2.0  # bottom-plate wire from the array to its switches

# SWITCHES, WIDTH A UNIT
VCM_W = 0.4  # lvt nfet
VCM_PW = 0.15  # lvt pfet, for plates pushed above vcm
VCM_MIN_W = 1.3  # narrower lvt nfets lose most of their drive at ss, -40 C
VCM_FINGER_MAX = 8.0
REFN_W = 0.1
REFP_W = 0.3
FINGER_MAX = 4.0
MIN_W = 0.42

# GATE LOADS FOR DRIVER SIZING
CG = 1.5  # fF/um, L 0.15
CG_PLVT = 3.3  # fF/um, L 0.35
FANOUT = 4.0


def fingers(width, most=FINGER_MAX):
    count = max(1, math.ceil(width / most - 1e-9))
    return count, round(width / count, 2)


def junction(each, count=1):
    """Diffusions of a device of count fingers, each this wide: drains on the inner strips, sources on the outer."""
    drains, sources = (count + 1) // 2, count // 2 + 1
    return (f"ad={drains * each * 0.29:.4g} as={sources * each * 0.29:.4g} "
            f"pd={2 * drains * (each + 0.29):.4g} ps={2 * sources * (each + 0.29):.4g}")


def switch(lines, name, drain, gate, source, bulk, model, width, length, note, most=FINGER_MAX):
    count, each = fingers(width, most)
    if note:
        lines.append(f"* {note}")
    # one instance with nf fingers, so the whole-converter decks carry one device a switch
    lines.append(f"x{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} "
                 f"w={each * count:g} l={length:g} nf={count} {junction(each, count)}")


def inverter(lines, name, out, inp, wn):
    wn = max(MIN_W, round(wn, 2))
    wp = max(MIN_W, round(2 * wn, 2))
    lines.append(f"x{name}n {out} {inp} vss vss sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 {junction(wn)}")
    lines.append(f"x{name}p {out} {inp} vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 {junction(wp)}")
    return CG * (wn + wp)


def nand2(lines, name, out, a, b, wn):
    wn = max(MIN_W, round(2 * wn, 2))
    wp = max(MIN_W, round(wn, 2))
    mid = f"{name}_s"
    lines.append(f"x{name}na {out} {a} {mid} vss sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 {junction(wn)}")
    lines.append(f"x{name}nb {mid} {b} vss vss sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 {junction(wn)}")
    lines.append(f"x{name}pa {out} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 {junction(wp)}")
    lines.append(f"x{name}pb {out} {b} vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 {junction(wp)}")
    return CG * (wn + wp)


def nor2(lines, name, out, a, b, wn):
    wn = max(MIN_W, round(wn, 2))
    wp = max(MIN_W, round(4 * wn, 2))
    mid = f"{name}_s"
    lines.append(f"x{name}na {out} {a} vss vss sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 {junction(wn)}")
    lines.append(f"x{name}nb {out} {b} vss vss sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 {junction(wn)}")
    lines.append(f"x{name}pa {mid} {a} vdd vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 {junction(wp)}")
    lines.append(f"x{name}pb {out} {b} {mid} vdd sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 {junction(wp)}")
    return CG * (wn + wp)


def drive(load):
    """nfet width of an inverter that drives load at the set fanout"""
    return load / (FANOUT * CG * 3)


def bit(k):
    units = UNITS[k]
    vcm_w = max(VCM_MIN_W, VCM_W * units)
    vcm_pw = max(MIN_W, VCM_PW * units)
    refn_w = max(MIN_W, REFN_W * units)
    refp_w = max(MIN_W, REFP_W * units)
    plural = "S" if units > 1 else ""
    lines = [f"", f"* BIT {k}, {units} UNIT{plural} A SIDE"]
    first = k == max(UNITS)
    if vcm_w == VCM_MIN_W and VCM_W * (units * 2) > VCM_MIN_W:
        lines.append(f"* From here on the vcm nfet stays at {VCM_MIN_W:g} um, because narrower lvt devices lose")
        lines.append("* most of their drive at ss, -40 C.")

    for side, top in (("p", "topp"), ("n", "topn")):
        plate = f"b{side}{k}"
        for unit in range(units):
            lines.append(f"xc{side}{k}_{unit} {top} {plate} sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIZE:g} l={UNIT_SIZE:g}")
        lines.append(f"cw{side}{k} {plate} vss {PLATE_FF * units + BIT_WIRE_FF:.3g}f")

    # switches: dp moves P to vrefn and N to vrefp, dn the other way round
    switch(lines, f"vcm_p{k}", f"bp{k}", f"en{k}", "vcm", "vss", "nfet_01v8_lvt", vcm_w, 0.15,
           first and f"to vcm, lvt nfet {VCM_W:g} um a unit: 15 to 18 kohm*um at ss, -40 C once 5 um wide (ron table ss, 0.9 V)", VCM_FINGER_MAX)
    switch(lines, f"vcm_n{k}", f"bn{k}", f"en{k}", "vcm", "vss", "nfet_01v8_lvt", vcm_w, 0.15, None, VCM_FINGER_MAX)
    switch(lines, f"vcmp_p{k}", f"bp{k}", f"enb{k}", "vcm", "vdd", "pfet_01v8_lvt", vcm_pw, 0.35,
           first and f"lvt pfet {VCM_PW:g} um a unit pulls back a plate pushed above vcm, where the nfet saturates",
           VCM_FINGER_MAX)
    switch(lines, f"vcmp_n{k}", f"bn{k}", f"enb{k}", "vcm", "vdd", "pfet_01v8_lvt", vcm_pw, 0.35, None, VCM_FINGER_MAX)
    switch(lines, f"refn_p{k}", f"bp{k}", f"gpn{k}", "vrefn", "vss", "nfet_01v8", refn_w, 0.15,
           first and f"to vrefn {REFN_W:g} um a unit: 1.7 kohm*um at ss, 105 C (ron table ss_hot, 0.4 V), so 0.13 ns a unit")
    switch(lines, f"refp_p{k}", f"bp{k}", f"gpp{k}", "vrefp", "vdd", "pfet_01v8", refp_w, 0.15,
           first and f"to vrefp {REFP_W:g} um a unit: 6.6 kohm*um at ss, -40 C (ron table ss, 1.4 V), so 0.16 ns a unit")
    switch(lines, f"refn_n{k}", f"bn{k}", f"gnn{k}", "vrefn", "vss", "nfet_01v8", refn_w, 0.15, None)
    switch(lines, f"refp_n{k}", f"bn{k}", f"gnp{k}", "vrefp", "vdd", "pfet_01v8", refp_w, 0.15, None)

    # drivers from the loads back to the inputs
    wire = 1.0 + 0.03 * units
    if first:
        lines.append(f"* Drivers at fanout {FANOUT:g}. The reference gates wait for en low, and enb rises in step")
        lines.append("* with them but turns the vcm pfet off before they reach the reference nfet threshold.")
    gate_lines = []
    load_pmos = refp_w * CG + wire
    inverter_load = inverter(gate_lines, f"gnp{k}", f"gnp{k}", f"gpn{k}", drive(load_pmos))
    inverter(gate_lines, f"gpp{k}", f"gpp{k}", f"gnn{k}", drive(load_pmos))
    load_nor = refn_w * CG + inverter_load + wire
    nor_input = nor2(gate_lines, f"gpn{k}", f"gpn{k}", f"en{k}", f"dpb{k}", drive(load_nor))
    nor2(gate_lines, f"gnn{k}", f"gnn{k}", f"en{k}", f"dnb{k}", drive(load_nor))
    load_enb = 2 * vcm_pw * CG_PLVT + wire
    enb_input = inverter(gate_lines, f"enb{k}", f"enb{k}", f"en{k}", drive(load_enb))
    load_en = 2 * vcm_w * CG + enb_input + 2 * nor_input + wire
    en_input = inverter(gate_lines, f"en{k}", f"en{k}", f"any{k}", drive(load_en))
    nand_input = nand2(gate_lines, f"any{k}", f"any{k}", f"dpb{k}", f"dnb{k}", drive(en_input))
    load_dpb = nand_input + nor_input + 1.0
    inverter(gate_lines, f"dpb{k}", f"dpb{k}", f"dp{k}", min(drive(load_dpb), 0.6))
    inverter(gate_lines, f"dnb{k}", f"dnb{k}", f"dn{k}", min(drive(load_dpb), 0.6))
    lines += gate_lines
    for net in (f"en{k}", f"enb{k}"):
        lines.append(f"cw{net} {net} vss {wire:.3g}f")
    return lines


def netlist():
    ports = "topp topn " + " ".join(f"dp{k}" for k in UNITS) + " " + " ".join(f"dn{k}" for k in UNITS)
    lines = ["* Generated by python/gen_cdac.py; edit the script and run it again.",
             f".subckt sar_cdac {ports} vrefp vrefn vcm vdd vss",
             "",
             "* TOP PLATES",
             f"* Routing estimate {TOP_WIRE_FF:g} fF a side, so the sampler junction and comparator gate",
             "* leave room in the 27 fF top-plate budget.",
             f"cwtopp topp vss {TOP_WIRE_FF:g}f",
             f"cwtopn topn vss {TOP_WIRE_FF:g}f",
             "",
             "* BOTTOM PLATES",
             f"* Each plate net carries {PLATE_FF:g} fF a unit (metal3 plate to substrate with its share of",
             f"* routing) and {BIT_WIRE_FF:g} fF of wire to its switches.",
             "",
             "* DUMMY UNIT",
             "* Its bottom plate sits on vcm directly, because it never moves.",
             f"xcpd topp vcm sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIZE:g} l={UNIT_SIZE:g}",
             f"xcnd topn vcm sky130_fd_pr__cap_mim_m3_1 w={UNIT_SIZE:g} l={UNIT_SIZE:g}"]
    for k in UNITS:
        lines += bit(k)
    lines += ["", ".ends sar_cdac", ""]
    return "\n".join(lines)


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parents[1] / "netlist" / "sar_cdac.spice"
    out.write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
