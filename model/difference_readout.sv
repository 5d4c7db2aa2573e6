// Charge-difference readout of the same sensor

`timescale 1ns / 1ps

module difference_readout (
  input  real x,
  output real charge_a,
  output real charge_b
);

  parameter real VS = 3.3;
  parameter real SENSOR_C0 = 1e-12;

  // hold vs/2 across each gap
  always @(x) begin
    charge_a = SENSOR_C0 / (1.0 - x) * VS / 2.0;
    charge_b = SENSOR_C0 / (1.0 + x) * VS / 2.0;
  end

endmodule
