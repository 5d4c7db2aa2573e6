"""Kit cells to XSPICE gates tests"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_xspice  # noqa: E402

NETLIST = """* written by hand
.subckt phasegen clk rst_n a b vdd_logic vss
xu_n clk_n clk vdd_logic vss sg13g2_inv_1
xu_a a clk_n rst_n vdd_logic vss sg13g2_nand2_1
xu_b b a clk rst_n vdd_logic vss sg13g2_nand3_1
.ends phasegen
"""


def test_gates_keep_the_output_and_input_order():
    text = logic_xspice.digital(logic_xspice.read_cells(NETLIST, "phasegen"), "gates")
    lines = text.splitlines()
    assert lines[0] == ".subckt gates clk rst_n a b vdd_logic vss"
    assert "au_n clk_d clk_n_d gates_d_inverter" in lines
    assert "au_a [clk_n_d rst_n_d] a_d gates_d_nand" in lines
    assert "au_b [a_d clk_d rst_n_d] b_d gates_d_nand" in lines
    assert "ainputs [clk rst_n] [clk_d rst_n_d] gates_in" in lines
    assert "aoutputs [a_d b_d] [a_on b_on] gates_out" in lines
    assert lines[-1] == ".ends gates"


@pytest.mark.parametrize("change", [
    ("sg13g2_nand3_1", "sg13g2_xor9_1"),
    ("xu_b b a clk rst_n vdd_logic vss", "xu_b b a clk vdd_logic vss"),
    ("clk rst_n a b vdd_logic vss\n", "clk a b vdd_logic vss\n"),
    (".subckt phasegen", ".subckt other"),
])
def test_unknown_or_garbled_netlists_fail(change):
    with pytest.raises(ValueError):
        logic_xspice.read_cells(NETLIST.replace(*change), "phasegen")
