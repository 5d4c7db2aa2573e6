// Laurel-Balance phase generator

module phasegen (
  input  logic clk,
  input  logic rst_n,
  output logic z,
  output logic s
);

  // synchronise the release of reset
  logic [1:0] run_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) run_sync <= 2'b00;
    else        run_sync <= {run_sync[0], 1'b1};
  end

  // request phase z while clk is high or reset holds
  // Reset forces z at once, with no clock, and is released on a rising clk edge,
  // where clk already asks for z, so both reset edges leave the phase order intact.
  logic request_z;
  assign request_z = clk | ~run_sync[1];

  // non-overlap pair
  // Kept as kit cells so that synthesis leaves the cross-coupled loop as drawn.
  sg13g2_nor2b_1 u_z (.Y(z), .A(s), .B_N(request_z));
  sg13g2_nor2_1  u_s (.Y(s), .A(request_z), .B(z));

endmodule
