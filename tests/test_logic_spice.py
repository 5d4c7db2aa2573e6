"""Logic netlist to SPICE tests"""

import json
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_spice  # noqa: E402

KIT = """
.subckt sg13g2_nor2_1 Y A B VDD VSS
.ends
.SUBCKT sg13g2_inv_1 Y A VDD VSS
.ends
"""


def netlist(cells):
    return {
        "modules": {
            "top": {
                "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
                "cells": cells,
                "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}, "$auto$1": {"bits": [4], "hide_name": 1}},
            }
        }
    }


def test_pins_follow_the_kit_order():
    cells = {
        "u1": {"type": "sg13g2_inv_1", "connections": {"A": [2], "Y": [4]}},
        "u2": {"type": "sg13g2_nor2_1", "connections": {"B": [2], "A": [4], "Y": [3]}},
    }
    text = logic_spice.to_spice(netlist(cells), "top", logic_spice.subckt_ports(KIT))
    lines = text.splitlines()
    assert lines[0] == ".subckt top a y vdd_logic vss"
    assert "xu1 auto_1 a vdd_logic vss sg13g2_inv_1" in lines
    assert "xu2 y auto_1 a vdd_logic vss sg13g2_nor2_1" in lines
    assert lines[-1] == ".ends top"


def test_unknown_cell_fails():
    cells = {"u1": {"type": "sg13g2_xor9_1", "connections": {"A": [2], "Y": [3]}}}
    with pytest.raises(ValueError):
        logic_spice.to_spice(netlist(cells), "top", logic_spice.subckt_ports(KIT))


def test_open_pin_and_constant_fail():
    open_pin = {"u1": {"type": "sg13g2_inv_1", "connections": {"Y": [3]}}}
    constant = {"u1": {"type": "sg13g2_inv_1", "connections": {"A": ["1"], "Y": [3]}}}
    for cells in (open_pin, constant):
        with pytest.raises(ValueError):
            logic_spice.to_spice(netlist(cells), "top", logic_spice.subckt_ports(KIT))


def test_missing_module_fails():
    with pytest.raises(ValueError):
        logic_spice.to_spice(netlist({}), "other", logic_spice.subckt_ports(KIT))


def test_garbled_json_fails_the_command(tmp_path):
    garbled = tmp_path / "net.json"
    garbled.write_text("{not json")
    kit = tmp_path / "kit.spice"
    kit.write_text(KIT)
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "logic_spice.py")
    result = subprocess.run([sys.executable, script, str(garbled), str(kit), "--top", "top", "-o", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "logic_spice:" in result.stderr
