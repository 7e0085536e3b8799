"""Yosys to SPICE writer tests."""
import importlib.util
import json
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("yosys2spice", os.path.join(ROOT, "rtl", "yosys2spice.py"))
y2s = importlib.util.module_from_spec(spec)
spec.loader.exec_module(y2s)

KIT = """* a two-cell stand-in for the kit's SPICE
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X a VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB
+ VPB VPWR Q
.ends
"""


def netlist(cells=None, ports=None, netnames=None):
    """A module `top`: CLK(2) RST_N(3) D(4) -> Q[1:0] (5, 6); internal nets q (7), the flop output."""
    ports = ports or {
        "CLK": {"direction": "input", "bits": [2]},
        "RST_N": {"direction": "input", "bits": [3]},
        "D": {"direction": "input", "bits": [4]},
        "Q": {"direction": "output", "bits": [5, 6]},
    }
    cells = cells or {
        "ff": {"type": "sky130_fd_sc_hd__dfrtp_1",
               "connections": {"CLK": [2], "D": [4], "RESET_B": [3], "Q": [7]}},
        "b0": {"type": "sky130_fd_sc_hd__buf_2", "connections": {"A": [7], "X": [5]}},
        "b1": {"type": "sky130_fd_sc_hd__buf_2", "connections": {"A": [7], "X": [6]}},
    }
    netnames = netnames or {"q": {"bits": [7], "hide_name": 0}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": netnames}}}


PORTS = ["CLK", "RST_N", "D", "Q0", "Q1", "VDD", "VSS"]


def test_known_answer():
    text, n = y2s.convert(netlist(), y2s.kit_pin_orders(KIT), "top", PORTS)
    lines = [l for l in text.splitlines() if not l.startswith("*")]
    assert n == 3
    assert lines == [
        ".subckt top CLK RST_N D Q0 Q1 VDD VSS",
        "Xb0 q VSS VSS VDD VDD Q0 sky130_fd_sc_hd__buf_2",
        "Xb1 q VSS VSS VDD VDD Q1 sky130_fd_sc_hd__buf_2",
        # continuation line joined; pins in the kit's order, not the JSON's
        "Xff CLK D RST_N VSS VSS VDD VDD q sky130_fd_sc_hd__dfrtp_1",
        ".ends top",
    ]
    assert ".include" not in text.lower() and ".lib" not in text.lower()


def test_net_differing_from_a_port_only_in_case_is_renamed():
    # SPICE folds case: an internal net "clk" beside the port "CLK" would short them.
    nl = netlist(netnames={"clk": {"bits": [7], "hide_name": 0}})
    text, _ = y2s.convert(nl, y2s.kit_pin_orders(KIT), "top", PORTS)
    assert "Xb0 clk_1 " in text
    nodes = {w for l in text.splitlines() if l.startswith("X") for w in l.split()[1:-1]}
    assert len({w.lower() for w in nodes}) == len(nodes)


def test_port_order_mismatch_fails():
    with pytest.raises(y2s.NetlistError):
        y2s.convert(netlist(), y2s.kit_pin_orders(KIT), "top", ["CLK", "D", "Q0", "Q1", "VDD", "VSS"])


def test_cell_not_in_kit_fails():
    nl = netlist()
    nl["modules"]["top"]["cells"]["b0"]["type"] = "sky130_fd_sc_hd__buf_16"
    with pytest.raises(y2s.NetlistError, match="not in the kit"):
        y2s.convert(nl, y2s.kit_pin_orders(KIT), "top", PORTS)


def test_unconnected_input_fails():
    nl = netlist()
    del nl["modules"]["top"]["cells"]["ff"]["connections"]["D"]
    with pytest.raises(y2s.NetlistError, match="unconnected"):
        y2s.convert(nl, y2s.kit_pin_orders(KIT), "top", PORTS)


def test_two_ports_on_one_net_fail():
    nl = netlist()
    nl["modules"]["top"]["ports"]["Q"]["bits"] = [5, 5]
    with pytest.raises(y2s.NetlistError, match="same net"):
        y2s.convert(nl, y2s.kit_pin_orders(KIT), "top", PORTS)


def test_missing_and_garbled_inputs_fail(tmp_path):
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    out = tmp_path / "out.sp"
    args = ["top", str(out), "--ports"] + PORTS
    assert y2s.main([str(tmp_path / "absent.json"), str(kit)] + args) == 1
    bad = tmp_path / "bad.json"
    bad.write_text('{"modules": {"top": ')
    assert y2s.main([str(bad), str(kit)] + args) == 1
    empty_kit = tmp_path / "empty.spice"
    empty_kit.write_text("* nothing\n")
    good = tmp_path / "good.json"
    good.write_text(json.dumps(netlist()))
    assert y2s.main([str(good), str(empty_kit)] + args) == 1
    assert not out.exists()
    assert y2s.main([str(good), str(kit)] + args) == 0
    assert out.read_text().count("\nX") == 3
