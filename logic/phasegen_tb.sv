// Phase generator testbench

`timescale 1ns / 1ps

module phasegen_tb;

  localparam real HALF_PERIOD = 500.0;
  localparam real SETTLE = 2.0;

  // Each step of x gets 0.1 ms, the settling bound. The model in the right order
  // ends within 0.9 mV of (1 + x) vs/2 at x = -0.8 to 0.8, and with the sub-phases
  // taken as c, p, a, i it ends 7 to 8 mV off, so Vout is held to 2 mV.
  localparam real LOOP_SETTLE = 100_000.0;
  localparam real VOUT_BOUND = 2e-3;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic clock_on = 1'b0;
  wire a, b;

  int failures = 0;
  int checks = 0;
  int reset_unknowns = 0;
  string phases[4] = '{"a", "p", "c", "i"};
  logic [1:0] codes[4] = '{2'b10, 2'b11, 2'b01, 2'b00};

  real x = 0.0;
  real vout, charge_a, charge_b;

  phasegen dut (.clk(clk), .rst_n(rst_n), .a(a), .b(b));
  laurel_loop loop (.a(a), .b(b), .x(x), .vout(vout), .charge_a(charge_a), .charge_b(charge_b));

  // Print the figures and stop
  task automatic finish_run();
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  endtask

  // Stop a count that oscillates with no time passing
  realtime last_change = -1.0;
  int changes = 0;
  always @(a or b or dut.a_n or dut.b_n or dut.a_set_n or dut.a_reset_n or dut.b_set_n
           or dut.b_reset_n or dut.run or dut.run_n or dut.master or dut.master_n) begin
    if ($realtime != last_change) begin
      last_change = $realtime;
      changes = 0;
    end
    changes++;
    if (changes > 100) begin
      failures++;
      $display("FAIL at %0t: the latches changed %0d times with no time passing", $time, changes);

      // Hold the latch nodes, because $finish waits for the time step to end
      force dut.a = 1'b0;
      force dut.b = 1'b0;
      force dut.a_n = 1'b1;
      force dut.b_n = 1'b1;
      finish_run();
    end
  end

  // 1 MHz clock that a test can stop in either level
  always begin
    #(HALF_PERIOD);
    if (clock_on) clk = ~clk;
  end

  function automatic string phase_name(logic phase_a, logic phase_b);
    case ({phase_a, phase_b})
      2'b10: return "a";
      2'b11: return "p";
      2'b01: return "c";
      2'b00: return "i";
      default: return "unknown";
    endcase
  endfunction

  task automatic expect_phase(logic want_a, logic want_b, string where);
    checks++;
    if (a !== want_a || b !== want_b) begin
      failures++;
      $display("FAIL %s at %0t: sub-phase %s, expected %s", where, $time,
               phase_name(a, b), phase_name(want_a, want_b));
    end
  endtask

  // Gray count: A takes not B on a rising edge, B takes A on a falling edge
  logic checking = 1'b0;
  logic old_a, old_b;
  always @(clk) begin
    if (checking && rst_n) begin
      old_a = a;
      old_b = b;
      #(SETTLE);
      if (clk) expect_phase(~old_b, old_b, "rising edge");
      else expect_phase(old_a, old_a, "falling edge");
    end
  end

  // Wait for a number of clock edges
  task automatic edges(int count);
    repeat (count) @(clk);
    #(SETTLE);
  endtask

  // Wait for the count to enter a sub-phase, then for the middle of it
  task automatic reach(logic want_a, logic want_b);
    int waited = 0;
    while (!(a === want_a && b === want_b)) begin
      @(clk);
      waited++;
      if (waited > 8) begin
        failures++;
        $display("FAIL at %0t: sub-phase %s not reached in 8 edges", $time, phase_name(want_a, want_b));
        finish_run();
      end
    end
    #(HALF_PERIOD / 2);
  endtask

  // Release rst_n and check that sub-phase a lasts to the falling edge after a rising edge
  task automatic release_reset(string where);
    int rising = 0;
    rst_n = 1'b1;
    repeat (2) begin
      if (!rising) begin
        @(clk);
        #(SETTLE);
        rising = clk;
        expect_phase(1'b1, 1'b0, {where, ", before the first rising edge"});
      end
    end
    checking = 1'b1;
    edges(12);
  endtask

  // Assert rst_n in the middle of a sub-phase, and release it a period later
  task automatic reset_in(int index);
    string phase = phases[index];
    reach(codes[index][1], codes[index][0]);
    checking = 1'b0;
    rst_n = 1'b0;
    #(SETTLE);
    expect_phase(1'b1, 1'b0, {"reset asserted in ", phase});

    // rst_n low holds sub-phase a whatever the clock does
    edges(2);
    #(HALF_PERIOD / 2 - SETTLE);
    expect_phase(1'b1, 1'b0, {"reset held from ", phase});
    release_reset({"reset released in ", phase});
  endtask

  // Stop the clock in a level and assert reset with no clock
  task automatic stop_clock(logic level);
    logic held_a, held_b;
    if (clk != level) @(clk);
    #(SETTLE);
    checking = 1'b0;
    clock_on = 1'b0;
    held_a = a;
    held_b = b;
    #(20 * HALF_PERIOD);
    expect_phase(held_a, held_b, level ? "clock stopped high" : "clock stopped low");
    rst_n = 1'b0;
    #(SETTLE);
    expect_phase(1'b1, 1'b0, level ? "reset with the clock stopped high" : "reset with the clock stopped low");
    clock_on = 1'b1;
    #(HALF_PERIOD / 3);
  endtask

  // Step x, then check Vout at the end of i in three samples
  task automatic settle_to(real target);
    real expected;
    x = target;
    #(LOOP_SETTLE);
    expected = (1.0 + x) * loop.vs / 2.0;
    repeat (3) begin
      reach(1'b0, 1'b0);
      #(HALF_PERIOD / 2 - 10.0);
      checks++;
      if (vout > expected + VOUT_BOUND || vout < expected - VOUT_BOUND) begin
        failures++;
        $display("FAIL at %0t: Vout %.4f V at x = %.1f, expected %.4f V", $time, vout, x, expected);
      end
    end
    $display("phasegen_tb: x = %.1f, Vout %.6f V against %.6f V", x, vout, expected);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // reset test: no output may be unknown once rst_n has been low for a moment
    #(10.0);
    reset_unknowns = $countones({$isunknown(a), $isunknown(b)});
    if (reset_unknowns) $display("FAIL after reset: a = %b, b = %b", a, b);
    $display("phasegen_tb: reset checked, %0d unknown outputs", reset_unknowns);

    clock_on = 1'b1;
    #(3 * HALF_PERIOD + HALF_PERIOD / 5);
    release_reset("first release");
    for (int index = 0; index < 4; index++) begin
      reset_in(index);
      $display("phasegen_tb: reset asserted and released in sub-phase %s, %0d checks, %0d failures",
               phases[index], checks, failures);
    end

    stop_clock(1'b1);
    release_reset("release after the clock stopped high");
    stop_clock(1'b0);
    release_reset("release after the clock stopped low");
    $display("phasegen_tb: clock stopped high and low, %0d checks, %0d failures", checks, failures);

    // loop model driven by the count
    settle_to(0.4);
    settle_to(-0.8);
    settle_to(0.8);
    settle_to(0.0);

    finish_run();
  end


endmodule
