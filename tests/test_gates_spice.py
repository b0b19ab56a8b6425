# ==============================================================================
# test_gates_spice.py    Tests of the Yosys-to-SPICE netlist converter
# ==============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))

from gates_spice import NetlistError, convert, kit_ports  # noqa: E402

# Port orders as the kit writes them, supplies between inputs and output
KIT = """
* two cells of a kit
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND
+ VNB VPB VPWR Q
X0 Q D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
"""


def netlist(cells, ports=None):
    ports = ports or {
        "clk": {"direction": "input", "bits": [2]},
        "d": {"direction": "input", "bits": [3, 4]},
        "q": {"direction": "output", "bits": [5]},
    }
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {"inner": {"hide_name": 0, "bits": [6]}}}}}


# Pins listed in another order than the kit's, as Yosys writes them
TWO_CELLS = {
    "$abc$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"Y": [6], "B": [4], "A": [3]}},
    "$abc$2": {"type": "sky130_fd_sc_hd__dfxtp_1", "connections": {"Q": [5], "D": [6], "CLK": [2]}},
}


def test_kit_ports_reads_continuation_lines():
    ports = kit_ports(KIT)
    assert ports["sky130_fd_sc_hd__dfxtp_1"] == ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]
    assert ports["sky130_fd_sc_hd__nand2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_two_cells_give_known_text():
    text, counts = convert(netlist(TWO_CELLS), "top", kit_ports(KIT), "top_gates")
    lines = [line for line in text.split("\n") if line and not line.startswith("*")]
    assert lines == [
        ".subckt top_gates",
        "+ clk d0 d1 q vdd vss",
        "x1 d0 d1 vss vss vdd vdd inner sky130_fd_sc_hd__nand2_1",
        "x2 clk inner vss vss vdd vdd q sky130_fd_sc_hd__dfxtp_1",
        ".ends",
    ]
    assert counts == {"sky130_fd_sc_hd__nand2_1": 1, "sky130_fd_sc_hd__dfxtp_1": 1}


def test_pins_follow_names_not_order():
    swapped = {"$abc$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [4], "B": [3], "Y": [6]}}}
    text, _ = convert(netlist(swapped), "top", kit_ports(KIT))
    assert "x1 d1 d0 vss vss vdd vdd inner sky130_fd_sc_hd__nand2_1" in text


def test_missing_cell_raises():
    cells = {"$abc$1": {"type": "sky130_fd_sc_hd__nor2_1", "connections": {"A": [3], "B": [4], "Y": [5]}}}
    with pytest.raises(NetlistError, match="nor2_1"):
        convert(netlist(cells), "top", kit_ports(KIT))


def test_missing_input_pin_raises():
    cells = {"$abc$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [3], "Y": [5]}}}
    with pytest.raises(NetlistError, match="pin B"):
        convert(netlist(cells), "top", kit_ports(KIT))


def test_unknown_pin_raises():
    cells = {"$abc$1": {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [3], "B": [4], "C": [2], "Y": [5]}}}
    with pytest.raises(NetlistError, match="no pin C"):
        convert(netlist(cells), "top", kit_ports(KIT))


def test_two_ports_on_one_net_raise():
    ports = {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [2]}}
    with pytest.raises(NetlistError, match="one net"):
        convert(netlist({}, ports), "top", kit_ports(KIT))


def test_missing_module_raises():
    with pytest.raises(NetlistError, match="no module"):
        convert(netlist(TWO_CELLS), "other", kit_ports(KIT))
