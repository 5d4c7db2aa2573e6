"""Co-simulation netlist tests"""

import os
import shutil
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import logic_cosim  # noqa: E402

LIBRARY = """
`timescale 1ns/10ps
module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
	specify
		(posedge A => (Y : A)) = (0.0,0.0);
	endspecify
endmodule

module sg13g2_nand2_1 (Y, A, B);
	output Y;
	input A, B;
	wire int_fwire_0;
	and (int_fwire_0, A, B);
	not (Y, int_fwire_0);
endmodule
"""

NETLIST = """
module top(clk, en, q, qn);
  input clk;
  wire clk;
  input en;
  wire en;
  output q;
  wire q;
  output qn;
  wire qn;
  sg13g2_nand2_1 u_q (
    .A(clk),
    .B(en),
    .Y(qn)
  );
  sg13g2_inv_1 u_qn (
    .A(qn),
    .Y(q)
  );
endmodule
"""


def test_first_port_takes_the_top_bit():
    text, inputs, outputs = logic_cosim.cosim_verilog(NETLIST, "top", LIBRARY, "top_cosim")
    assert inputs == ["clk", "en"] and outputs == ["q", "qn"]
    assert "module top_cosim (input [1:0] in, output [1:0] out);" in text
    assert "top core (.clk(in[1]), .en(in[0]), .q(out[1]), .qn(out[0]));" in text
    assert text.count("module sg13g2_") == 2


def test_unknown_cell_and_module_fail():
    with pytest.raises(ValueError):
        logic_cosim.cosim_verilog(NETLIST.replace("sg13g2_inv_1", "sg13g2_xor9_1"), "top", LIBRARY, "w")
    with pytest.raises(ValueError):
        logic_cosim.cosim_verilog(NETLIST, "other", LIBRARY, "w")


def test_vector_and_undirected_ports_fail():
    vector = NETLIST.replace("input en;", "input [1:0] en;")
    undirected = NETLIST.replace("output qn;", "")
    for netlist in (vector, undirected):
        with pytest.raises(ValueError):
            logic_cosim.cosim_verilog(netlist, "top", LIBRARY, "w")


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_wrapper_runs_in_icarus(tmp_path):
    text, _, _ = logic_cosim.cosim_verilog(NETLIST, "top", LIBRARY, "top_cosim")
    bench = """
module bench;
  reg [1:0] in;
  wire [1:0] out;
  top_cosim dut (.in(in), .out(out));
  initial begin
    in = 2'b11; #1 $display("%b", out);
    in = 2'b01; #1 $display("%b", out);
  end
endmodule
"""
    source = tmp_path / "all.v"
    source.write_text(text + bench)
    program = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-o", str(program), "-s", "bench", str(source)], check=True)
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True)
    # clk and en high: q = 1, qn = 0; clk low: q = 0, qn = 1
    assert run.stdout.split()[:2] == ["10", "01"]
