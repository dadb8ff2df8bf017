// -----------------------------------------------------------------------------
// seq_reset_tb.sv: reset test of the sequencer in Icarus
// -----------------------------------------------------------------------------
// RST_N is asserted asynchronously at arbitrary instants (fixed seed): from power-up with EN
// unknown, in each state of the sequence (BIAS, CM, SETTLE, READY, SHUTDOWN), right on a clock
// edge, as a pulse shorter than a clock period, and after EN has gone unknown in READY (the state
// turns unknown too). While RST_N is low every output must be known (never x or z) and low: it is
// checked 10 ps after the assertion, at every clock edge during the reset and at a random instant
// within it, and through the two cycles of the reset synchroniser after release. At the end the
// sequencer must still wake up (ready within the expected cycles), so a block stuck in reset fails.
// Prints unknown_outputs = N (output bits seen x or z, summed over the checks) and failures = N
// (checks that saw an output not low, plus functional misses).
`timescale 1ns / 1ps

module seq_reset_tb;

  localparam int BIAS_CYCLES = 6, CM_CYCLES = 8, SETTLE_CYCLES = 60, SHUTDOWN_CYCLES = 40;
  localparam real TCLK = 1000.0;  // 1 MHz

  logic clk = 1'b0, rst_n, en;
  logic bias_en, cm_en, diff_rel, ready;
  wire [3:0] outs = {ready, diff_rel, cm_en, bias_en};

  int unknown_outputs = 0;
  int failures = 0;
  int checks = 0;
  int seed = 20240611;

  odepot_seq #(
      .BIAS_CYCLES(BIAS_CYCLES),
      .CM_CYCLES(CM_CYCLES),
      .SETTLE_CYCLES(SETTLE_CYCLES),
      .SHUTDOWN_CYCLES(SHUTDOWN_CYCLES)
  ) dut (
      .clk(clk), .rst_n(rst_n), .en(en),
      .bias_en(bias_en), .cm_en(cm_en), .diff_rel(diff_rel), .ready(ready)
  );

  always #(TCLK / 2) clk = ~clk;

  // Every output bit known and low.
  task automatic check_low(input string where);
    checks++;
    for (int i = 0; i < 4; i++) begin
      if ($isunknown(outs[i])) unknown_outputs++;
    end
    if (outs !== 4'b0000) begin
      failures++;
      $display("FAIL %s at %0t: outputs {ready,diff_rel,cm_en,bias_en} = %b", where,
               $realtime, outs);
    end
  endtask

  // A random delay in ps-resolution, from 0 to max_ns (the benches' shared function).
  `include "rand_ns.svh"

  // Assert reset now, check at once, hold it for `cycles` clock edges with `en_during` on EN
  // (checked at each edge and at one random instant), then release with EN at `en_after` at an
  // arbitrary instant and check through the reset synchroniser's two edges.
  task automatic reset_pulse(input string where, input int cycles, input logic en_during,
                             input logic en_after);
    rst_n = 1'b0;
    #0.01 check_low({where, ": at assertion"});
    en = en_during;
    fork
      begin
        repeat (cycles) begin
          @(posedge clk);
          #1 check_low({where, ": clock edge in reset"});
        end
      end
      begin
        #(rand_ns(cycles * 1000));
        check_low({where, ": random instant in reset"});
      end
    join
    #(rand_ns(900));
    en = en_after;
    rst_n = 1'b1;
    #0.01 check_low({where, ": at release"});
    @(posedge clk);
    #1 check_low({where, ": first edge after release"});
    @(posedge clk);
    #1 check_low({where, ": second edge after release"});
  endtask

  // Waits on a level, with a cycle limit; a miss is a failure.
  task automatic wait_high(input int which, input int max_cycles, input string what);
    int n;
    n = 0;
    while (outs[which] !== 1'b1 && n < max_cycles) begin
      @(posedge clk);
      #1 n++;
    end
    if (outs[which] !== 1'b1) begin
      failures++;
      $display("FAIL %s not reached within %0d cycles (outputs %b)", what, max_cycles, outs);
    end
  endtask

  task automatic wait_low(input int which, input int max_cycles, input string what);
    int n;
    n = 0;
    while (outs[which] !== 1'b0 && n < max_cycles) begin
      @(posedge clk);
      #1 n++;
    end
    if (outs[which] !== 1'b0) begin
      failures++;
      $display("FAIL %s not reached within %0d cycles (outputs %b)", what, max_cycles, outs);
    end
  endtask

  localparam int WAKE_MAX = 2 + 2 + 2 + BIAS_CYCLES + CM_CYCLES + SETTLE_CYCLES;

  // Reset at an arbitrary instant within `max_cycles` cycles from now.
  task automatic after_random(input int max_cycles);
    repeat ($unsigned($random(seed)) % (max_cycles + 1)) @(posedge clk);
    #(rand_ns(999));
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    // Power-up: EN unknown, reset asserted before the first clock edge (no edge has cleaned
    // anything yet), then a second time after three edges with EN still unknown.
    en = 1'bx;
    rst_n = 1'b1;
    #(123.456);
    reset_pulse("power-up before any clock edge, EN unknown", 2, 1'bx, 1'bx);
    #(2 * TCLK + 300.123);
    reset_pulse("power-up, EN unknown", 3, 1'bx, 1'b0);

    // In BIAS
    #(rand_ns(2000)) en = 1'b1;
    wait_high(0, WAKE_MAX, "bias_en");
    after_random(BIAS_CYCLES - 2);
    reset_pulse("in BIAS", 2, 1'b1, 1'b1);

    // In CM (EN stayed high: the sequence starts again)
    wait_high(1, WAKE_MAX, "cm_en");
    after_random(CM_CYCLES - 2);
    reset_pulse("in CM, EN unknown in reset", 3, 1'bx, 1'b1);

    // In SETTLE, asserted right on a clock edge
    wait_high(2, WAKE_MAX, "diff_rel");
    repeat (10) @(posedge clk);
    reset_pulse("in SETTLE, on a clock edge", 1, 1'b0, 1'b1);

    // In READY, a pulse shorter than a clock period (between two edges)
    wait_high(3, WAKE_MAX, "ready");
    after_random(5);
    @(negedge clk);
    #(rand_ns(300));
    rst_n = 1'b0;
    #0.01 check_low("in READY, short pulse: at assertion");
    #(100.0 + rand_ns(50)) check_low("in READY, short pulse: inside");
    rst_n = 1'b1;
    #0.01 check_low("in READY, short pulse: at release");
    @(posedge clk);
    #1 check_low("in READY, short pulse: first edge after release");
    @(posedge clk);
    #1 check_low("in READY, short pulse: second edge after release");

    // In SHUTDOWN
    wait_high(3, WAKE_MAX, "ready");
    #(rand_ns(700)) en = 1'b0;
    wait_low(2, 5, "diff_rel falling");
    after_random(SHUTDOWN_CYCLES - 2);
    reset_pulse("in SHUTDOWN", 2, 1'b1, 1'b1);

    // EN unknown while READY: the state goes unknown, then reset must clear it
    wait_high(3, WAKE_MAX, "ready");
    #(rand_ns(500)) en = 1'bx;
    repeat (5) @(posedge clk);
    #(rand_ns(999));
    reset_pulse("after EN unknown in READY", 4, 1'bx, 1'b0);

    // Still alive: a full wake-up and shutdown after all of the above
    #(rand_ns(3000)) en = 1'b1;
    wait_high(3, WAKE_MAX, "ready after the resets");
    if ($isunknown(outs)) begin
      unknown_outputs++;
      failures++;
    end
    en = 1'b0;
    wait_low(0, SHUTDOWN_CYCLES + 6, "bias_en falling at the end");

    $display("reset checks: %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung bench must not run forever.
  initial begin
    #(5000 * TCLK);
    $display("FAIL timeout");
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
