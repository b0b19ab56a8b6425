#!/usr/bin/env python3
# ==============================================================================
# wires.py    Writes wires.sp and its load table
# ==============================================================================
"""Estimated wire loads of the macro's block-to-block nets.

Each net is a tree of runs on one layer and width, taken from the floorplan
sketch in the datasheet. A run becomes pi sections of at most MAX_SECTION_UM,
so a long net is a distributed RC and every load taps it at its own place.
Run as `python3 design/wires.py` to rewrite design/wires.sp, or with --table
to print the load table.
"""
import sys
from pathlib import Path

# ------------------------------------------------------------------ rules
# Sheet resistance in ohm per square, typical, from the kit's Magic
# technology file (extract style ngspice).
SHEET_OHM = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "met5": 0.029}
FF_PER_UM = 0.2
MIN_FF = 10.0
MAX_SECTION_UM = 40.0

# Comparator centres along the flash row, 30 um pitch, and the places where
# the other blocks meet their nets (see the sketch).
FLASH_X = {k: 30.0 * k - 15.0 for k in range(1, 8)}


class Net:
    """A tree of runs: (from, to, length_um). The first run starts at the
    driver; every name in ports is a subcircuit port."""

    def __init__(self, name, subckt, layer, width, ports, runs, about):
        self.name, self.subckt, self.layer, self.width = name, subckt, layer, width
        self.ports, self.runs, self.about = ports, runs, about

    @property
    def length(self):
        return sum(length for _, _, length in self.runs)

    @property
    def ohm_per_um(self):
        return SHEET_OHM[self.layer] / self.width

    def scale(self):
        """Capacitance a um, raised so that a short net still carries MIN_FF."""
        return max(FF_PER_UM, MIN_FF / self.length)

    def resistance(self):
        return self.length * self.ohm_per_um

    def capacitance(self):
        return self.length * self.scale()

    def farthest(self):
        """Resistance and length from the driver to the farthest port."""
        reach = {self.runs[0][0]: (0.0, 0.0)}
        for start, end, length in self.runs:
            ohm, um = reach[start]
            reach[end] = (ohm + length * self.ohm_per_um, um + length)
        return max(reach[port] for port in self.ports if port in reach)


def sections(net, prefix):
    """SPICE lines of one net, every run cut into equal pi sections."""
    lines = [f"* {net.name}: {net.layer}, {net.width:g} um, {net.length:.0f} um"]
    count = 0
    for start, end, length in net.runs:
        pieces = max(1, int(-(-length // MAX_SECTION_UM)))
        ohm = length * net.ohm_per_um / pieces
        farad = length * net.scale() / pieces
        nodes = [start] + [f"{prefix}_{start}_{end}_{i}" for i in range(1, pieces)] + [end]
        for a, b in zip(nodes, nodes[1:]):
            count += 1
            lines.append(f"R{prefix}{count:<3d} {a:<14s} {b:<14s} {ohm:.4g}")
            lines.append(f"C{prefix}{count}a {a:<14s} vss {farad / 2:.4g}f")
            lines.append(f"C{prefix}{count}b {b:<14s} vss {farad / 2:.4g}f")
    return lines


# ------------------------------------------------------------------ nets
def row_runs(source, junction, rise, taps, x_junction):
    """A drop from the driver to a trunk along the flash row, then taps at
    each comparator in order of distance from the junction."""
    runs = [(source, junction, rise)]
    left = sorted((k for k in taps if FLASH_X[k] <= x_junction), key=lambda k: -FLASH_X[k])
    right = sorted((k for k in taps if FLASH_X[k] > x_junction), key=lambda k: FLASH_X[k])
    for side in (left, right):
        at, x = junction, x_junction
        for k in side:
            runs.append((at, f"f{k}", max(abs(FLASH_X[k] - x), 5.0)))
            at, x = f"f{k}", FLASH_X[k]
    return runs


FLASH = [f"f{k}" for k in range(1, 8)]

NETS = [
    Net("phi_se", "wire_phi_se", "met3", 2.0, FLASH + ["s"],
        row_runs("phi_se", "trunk", 37.0, range(1, 8), 175.0) + [("phi_se", "s", 25.0)],
        "clkgen to the eight top-plate resets, trunk under the flash row"),
    Net("vcm_t", "wire_vcm", "met3", 3.0, FLASH + ["s"],
        row_runs("vcm_t", "trunk", 13.0, range(1, 8), 105.0) + [("f7", "s", 112.0)],
        "ladder filter to the eight resets, trunk over the flash row"),
    Net("samp", "wire_samp", "met2", 0.28, ["p", "n"],
        [("samp", "n", 30.0), ("n", "p", 55.0)], "clkgen to both samplers"),
    Net("tapc", "wire_tapc", "met2", 0.28, FLASH,
        row_runs("tapc", "trunk", 37.0, range(1, 8), 175.0), "clkgen to the seven tap switches"),
    Net("fire_f", "wire_fire_f", "met2", 0.28, FLASH,
        row_runs("fire_f", "trunk", 37.0, range(1, 8), 175.0), "clkgen to the seven flash latches"),
    Net("fire_s", "wire_fire_s", "met2", 0.28, ["s"], [("fire_s", "s", 30.0)], "clkgen to the SAR latch"),
    Net("vref (DAC)", "wire_vref", "met4", 4.0, ["dac"], [("vref", "dac", 230.0)],
        "decoupled vref to the 22 switches of cdac_drive"),
    Net("top_p", "wire_top", "met5", 1.6, ["sp"], [("ap", "sp", 15.0)], "array edge to the SAR comparator"),
    Net("top_n", "wire_top", "met5", 1.6, ["sn"], [("an", "sn", 15.0)], "array edge to the SAR comparator"),
]

# Tap m serves comparator m (positive plate) and comparator 8 - m (negative
# plate). Tap 4 splits into two stubs, one to each tap switch of comparator 4.
for m in range(1, 8):
    far = 10.0 + abs(FLASH_X[m] - FLASH_X[8 - m])
    NETS.append(Net(f"t{m}", f"wire_tap{m}", "met2", 1.0, ["p", "n"],
                    [(f"t{m}", "p", 10.0), (f"t{m}", "n", far)],
                    f"ladder to comparators {m} (p) and {8 - m} (n)"))

# Each sampler's flash switches sit beside their comparators, so a flash plate
# is a short stub and the boosted gate runs along the row instead. A long
# plate route adds bottom-plate capacitance, which draws more charge from the
# taps at tapc and pulled the outer comparators' untrimmed thresholds past
# half an LSB.
for k in range(1, 8):
    NETS.append(Net(f"plate {k}", "wire_plates", "met3", 0.5, [f"b{k}"],
                    [(f"s{k}", f"b{k}", 15.0)],
                    f"sampler switch to comparator {k}, each side"))

# Decisions run along the row to the kit buffers at the logic's left edge.
for k in range(1, 8):
    NETS.append(Net(f"cf{k}", "wire_decisions", "met1", 0.14, [f"b{k}"],
                    [(f"q{k}", f"b{k}", 225.0 - FLASH_X[k])], f"comparator {k} to its buffer"))
NETS.append(Net("cs", "wire_decisions", "met1", 0.14, ["bs"], [("qs", "bs", 65.0)],
                "SAR comparator to its buffer"))

# The boosted gate is inside the sampler (sampler.sp), listed here for the table.
GATE = Net("gate (sampler)", None, "met2", 0.5, ["flash"],
           [("gate", "dac", 15.0), ("dac", "flash", 210.0)], "boost to the 11 DAC and 7 flash switches")

PORTS = {
    "wire_phi_se": "phi_se f1 f2 f3 f4 f5 f6 f7 s vss",
    "wire_vcm": "vcm_t f1 f2 f3 f4 f5 f6 f7 s vss",
    "wire_samp": "samp p n vss",
    "wire_tapc": "tapc f1 f2 f3 f4 f5 f6 f7 vss",
    "wire_fire_f": "fire_f f1 f2 f3 f4 f5 f6 f7 vss",
    "wire_fire_s": "fire_s s vss",
    "wire_vref": "vref dac vss",
    "wire_top": "ap an sp sn vss",
    "wire_plates": "s1 s2 s3 s4 s5 s6 s7 b1 b2 b3 b4 b5 b6 b7 vss",
    "wire_decisions": "q1 q2 q3 q4 q5 q6 q7 qs b1 b2 b3 b4 b5 b6 b7 bs vss",
    **{f"wire_tap{m}": f"t{m} p n vss" for m in range(1, 8)},
}


def netlist():
    lines = ["* " + "=" * 78,
             "* wires.sp    Wire loads between blocks, written by wires.py",
             "* " + "=" * 78,
             f"* {FF_PER_UM} fF/um and at least {MIN_FF:g} fF a net, typical sheet resistance.",
             "* Edit design/wires.py and rerun it rather than this file."]
    for subckt, ports in PORTS.items():
        lines += ["", f".subckt {subckt} {ports}"]
        members = [net for net in NETS if net.subckt == subckt]
        for index, net in enumerate(members):
            prefix = chr(ord("a") + index) if len(members) > 1 else ""
            lines += sections(net, prefix or "w")
        lines.append(f".ends {subckt}")
    return "\n".join(lines) + "\n"


def table():
    rows = [("Net", "Layer", "Width (um)", "Length (um)", "Far end (ohm)", "Total (ohm)", "C (fF)")]
    for net in NETS + [GATE]:
        ohm, _ = net.farthest()
        rows.append((net.name, net.layer, f"{net.width:g}", f"{net.length:.0f}", f"{ohm:.1f}",
                     f"{net.resistance():.1f}", f"{net.capacitance():.1f}"))
    widths = [max(len(row[i]) for row in rows) for i in range(len(rows[0]))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) for row in rows)


if __name__ == "__main__":
    if "--table" in sys.argv:
        print(table())
    else:
        (Path(__file__).resolve().parent / "wires.sp").write_text(netlist())
