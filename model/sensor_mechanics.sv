// Laurel-Balance sensor mechanics

`timescale 1ns / 1ps

module sensor_mechanics (
  input  real  acceleration,
  input  real  charge_a,
  input  real  charge_b,
  output real  x,
  output logic at_stop
);

  parameter real OMEGA_N = 4430.0;
  parameter real QUALITY = 0.707;
  parameter real SPRING = 1.0;
  parameter real GAP = 5e-6;
  parameter real AREA = 5.65e-7;
  parameter real STOP = 0.98;
  parameter real START = 0.0;
  parameter real STEP_NS = 20.0;

  localparam real EPSILON_0 = 8.8541878128e-12;
  localparam real MASS = SPRING / (OMEGA_N * OMEGA_N);
  localparam real DAMPING = MASS * OMEGA_N / QUALITY;
  localparam real DT = STEP_NS * 1e-9;

  real position, velocity, pull;

  // Step a quarter step off the multiples of STEP_NS, away from the loop
  // model's steps, so the two never read each other in the same time slot.
  initial begin
    position = START * GAP;
    velocity = 0.0;
    x = START;
    at_stop = 0;
    #(STEP_NS / 4.0);
    forever begin
      // pull each gap's way with Q^2 / (2 eps0 S)
      pull = (charge_a * charge_a - charge_b * charge_b) / (2.0 * EPSILON_0 * AREA);

      // step velocity, then position
      velocity = velocity + DT * (acceleration + (pull - DAMPING * velocity - SPRING * position) / MASS);
      position = position + DT * velocity;

      // hold the mass at a stop, inelastically
      at_stop = 0;
      if (position >= STOP * GAP) begin
        position = STOP * GAP;
        if (velocity > 0) velocity = 0.0;
        at_stop = 1;
      end else if (position <= -STOP * GAP) begin
        position = -STOP * GAP;
        if (velocity < 0) velocity = 0.0;
        at_stop = 1;
      end
      x = position / GAP;
      #(STEP_NS);
    end
  end

endmodule
