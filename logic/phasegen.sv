// Laurel-Balance phase generator

module phasegen (
  input  logic clk,
  input  logic rst_n,
  output logic a,
  output logic b
);

  // Every storage node is a cross-coupled pair of kit NAND gates, so each
  // node is driven at all times. The kit's flip-flops stopped the loop bench
  // with a time step too small at clock edges, and cost a third of its run time.

  logic clk_n;
  logic master_set_n, master, master_n;
  logic run_set_n, run, run_n;
  logic a_set_n, a_reset_n, a_n;
  logic b_set_n, b_reset_n, b_n;

  sg13g2_inv_1 u_clk_n (.Y(clk_n), .A(clk));

  // synchronise the release of reset to a rising edge
  // master: set while clk is low once rst_n is high
  sg13g2_nand2_1 u_master_set (.Y(master_set_n), .A(clk_n), .B(rst_n));
  sg13g2_nand2_1 u_master     (.Y(master), .A(master_set_n), .B(master_n));
  sg13g2_nand2_1 u_master_n   (.Y(master_n), .A(master), .B(rst_n));

  // slave: set while clk is high, so run rises on a rising edge
  sg13g2_nand2_1 u_run_set (.Y(run_set_n), .A(clk), .B(master));
  sg13g2_nand2_1 u_run     (.Y(run), .A(run_set_n), .B(run_n));
  sg13g2_nand2_1 u_run_n   (.Y(run_n), .A(run), .B(rst_n));

  // a: latch open while clk is high, takes not b; rst_n sets it at once
  sg13g2_nand2_1 u_a_set   (.Y(a_set_n), .A(clk), .B(b_n));
  sg13g2_nand2_1 u_a_reset (.Y(a_reset_n), .A(clk), .B(b));
  sg13g2_nand3_1 u_a       (.Y(a), .A(a_set_n), .B(a_n), .C(rst_n));
  sg13g2_nand2_1 u_a_n     (.Y(a_n), .A(a_reset_n), .B(a));

  // b: latch open while clk is low, takes a; cleared until run
  // b closes one inverter delay after a opens, and a new a, a_n or run needs
  // two gate delays to reach b's gates, so b never follows a within one edge.
  // This race is the tightest hold check of the phase generator flow.
  sg13g2_nand3_1 u_b_set   (.Y(b_set_n), .A(clk_n), .B(a), .C(run));
  sg13g2_nand2_1 u_b_reset (.Y(b_reset_n), .A(clk_n), .B(a_n));
  sg13g2_nand2_1 u_b       (.Y(b), .A(b_set_n), .B(b_n));
  sg13g2_nand3_1 u_b_n     (.Y(b_n), .A(b_reset_n), .B(b), .C(run));

endmodule
