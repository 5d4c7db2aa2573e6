// Laurel-Balance model testbench

`timescale 1ns / 1ps

module model_tb;

  localparam real OMEGA_N = 4430.0;
  localparam real GAP = 5e-6;
  localparam real HALF_PERIOD_NS = 500.0;
  localparam real TRACE_STEP_NS = 10000.0;

  logic clk, clock_runs, a, b;
  logic mechanics, difference_readout_on, stop_in_c, at_stop;
  real x_fixed, x_loop, x_mass, acceleration;
  real vout, loop_charge_a, loop_charge_b, difference_charge_a, difference_charge_b;
  real mass_charge_a, mass_charge_b;
  real x_start, x_peak, ramp_us, hold_us, wait_after_us;
  string test, readout, stop_in, trace_path;
  int samples, trace;

  laurel_loop loop (.a(a), .b(b), .x(x_loop), .vout(vout), .charge_a(loop_charge_a), .charge_b(loop_charge_b));
  difference_readout difference (.x(x_mass), .charge_a(difference_charge_a), .charge_b(difference_charge_b));
  sensor_mechanics mass (.acceleration(acceleration), .charge_a(mass_charge_a), .charge_b(mass_charge_b),
                         .x(x_mass), .at_stop(at_stop));

  // route displacement and gap charges for the case
  always @* begin
    x_loop = mechanics ? x_mass : x_fixed;
    mass_charge_a = difference_readout_on ? difference_charge_a : loop_charge_a;
    mass_charge_b = difference_readout_on ? difference_charge_b : loop_charge_b;
  end

  // Gray count as the phase generator makes it: A = not B while clk is high, B = A while clk is low
  initial begin
    clk = 1;
    a = 1;
    b = 0;
    forever begin
      #(HALF_PERIOD_NS);
      if (clock_runs) begin
        clk = !clk;
        if (clk) a = !b;
        else b = a;
      end
    end
  end

  // write time, mass position and acceleration every 10 us when a trace is asked for
  // Each sample is taken 1 ps after its mark, so the ramp's update at the mark is
  // always in it, and it falls between steps of the mechanics.
  initial begin
    trace = 0;
    if ($value$plusargs("trace=%s", trace_path)) begin
      trace = $fopen(trace_path, "w");
      if (trace == 0) begin
        $display("model_tb: cannot write %0s", trace_path);
        $fatal(1);
      end
      $fdisplay(trace, "time_us,x,acceleration_m_s2");
      #0.001;
      forever begin
        $fdisplay(trace, "%.3f,%.6f,%.6e", $realtime / 1000.0, x_mass, acceleration);
        #(TRACE_STEP_NS);
      end
    end
  end

  // acceleration that holds the mass at x with no electrostatic force
  function automatic real holding(input real x);
    return OMEGA_N * OMEGA_N * x * GAP;
  endfunction

  task automatic pause(input real duration_us);
    for (int step = 1; step <= int'(duration_us); step++) begin
      #1000;
      if (x_mass > x_peak) x_peak = x_mass;
    end
  endtask

  // move the acceleration from one level to another along a raised cosine
  task automatic ramp(input real from, input real to, input real duration_us);
    for (int step = 1; step <= int'(duration_us); step++) begin
      #1000;
      acceleration = from + (to - from) * (1.0 - $cos(3.14159265358979 * step / int'(duration_us))) / 2.0;
      if (x_mass > x_peak) x_peak = x_mass;
    end
  endtask

  // take the mass from its acceleration to x = 0.8, let it go, and look for it at a stop
  task automatic release_from_wide(input real from);
    ramp(from, holding(0.8), ramp_us);
    pause(hold_us);
    $display("held %.6f", x_mass);
    acceleration = 0.0;
    pause(wait_after_us);
    $display("peak %.6f", x_peak);
    $display("final %.6f", x_mass);
    $display("stuck %0d", at_stop);
  endtask

  initial begin
    clock_runs = 1;
    mechanics = 0;
    acceleration = 0.0;
    x_peak = 0.0;
    if (!$value$plusargs("test=%s", test)) test = "static";
    if (!$value$plusargs("x=%f", x_fixed)) x_fixed = 0.0;
    if (!$value$plusargs("samples=%d", samples)) samples = 40;
    if (!$value$plusargs("readout=%s", readout)) readout = "balanced";
    if (!$value$plusargs("stop_in=%s", stop_in)) stop_in = "c";
    if (!$value$plusargs("x_start=%f", x_start)) x_start = 0.4;
    if (!$value$plusargs("ramp_us=%f", ramp_us)) ramp_us = 1000;
    if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 500;
    if (!$value$plusargs("wait_us=%f", wait_after_us)) wait_after_us = 1000;
    difference_readout_on = readout == "difference";
    stop_in_c = stop_in == "c";

    // print Vout at the end of every sub-phase i, just before the edge into a
    if (test == "static") begin
      for (int sample = 1; sample <= samples; sample++) begin
        #(4 * HALF_PERIOD_NS);
        $display("sample %0d %.9f", sample, vout);
      end
    end

    // start from rest at x = 0
    else if (test == "stiction") begin
      mechanics = 1;
      release_from_wide(0.0);
    end

    // start from rest at x_start, settle the loop, then stop the clock
    // The mass is placed before the model's first step, which presets H for it.
    else if (test == "freeze") begin
      #1;
      mass.position = x_start * GAP;
      mass.x = x_start;
      mechanics = 1;
      acceleration = holding(x_start);
      #(100 * 4 * HALF_PERIOD_NS - 1);
      $display("before %.6f %.9f", x_mass, vout);

      // stop on the edge into sub-phase c (clk high) or i (clk low)
      wait (a == 0 && b == stop_in_c);
      clock_runs = 0;
      pause(20);
      $display("stopped in %0s, forced %0d", stop_in, loop.force_a);
      release_from_wide(holding(x_start));
    end

    else begin
      $display("model_tb: unknown test %0s", test);
      $fatal(1);
    end
    if (trace != 0) $fclose(trace);
    $finish;
  end

endmodule
