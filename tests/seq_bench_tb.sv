// -----------------------------------------------------------------------------
// seq_bench_tb.sv: the sequencer's self-checking bench around the model
// -----------------------------------------------------------------------------
// The sequencer's self-checking bench, around rtl/odepot_seq.sv (its own default
// slot counts, as the product has them) and the IP's real-number model (model/odepot_model.sv,
// dummy cell, its parameters from the model bench's block simulations: benches/seq_bench.sh).
//
// Runs, in this order:
//   wake        power-down to READY with a +0.5 V command, held 300 us, then EN low to OFF
//   en_drop     EN dropped in each state: BIAS, CM, SETTLE, READY, and raised again in SHUTDOWN
//   toggle      EN toggled faster than a slot (random pulses of 0.2 to 5 cycles, fixed seed), then
//               held high to READY and low to OFF
//   reset       RST_N asserted mid-sequence (SETTLE), and at -1 V in READY; EN toggling while RST_N
//               is low; after the release a full wake-up
// Checked all along (the monitors below), whatever the run:
//   order       ready implies diff_rel implies cm_en implies bias_en, at every clock edge
//   edges       an output changes only just after a clock edge, or at RST_N's fall (no glitch)
//   known       no output bit x or z after the first reset
//   slots       cm_en rises only after bias_en has been high BIAS_CYCLES edges; diff_rel only after
//               CM_CYCLES edges of cm_en without diff_rel; ready exactly SETTLE_CYCLES edges after
//               diff_rel; after diff_rel falls with EN low, cm_en falls SHUTDOWN_CYCLES edges later
//               and bias_en one edge after it
//   reset       every output low 10 ps after RST_N falls and at every edge while it is low
//   settled     from READY's rise on, the model's V(WE) - V(RE) stays within 2 mV of the value it
//               holds 300 us later (READY only after the model has settled), and that value within
//               3 mV of the command (the specification's function row)
//   parked      after a reset or a shutdown, the model's WE and CE at AGND within 1 mV
// And, in the directed runs, each slot's exact length and EN's two-stage latency (EN seen at the
// third clock edge after it changes).
// Prints one line per failure (FAIL ...), then checks = N and failures = N.
`timescale 1ns / 1ps

module seq_bench_tb;

  localparam real TCLK = 1000.0;   // 1 MHz, ns
  localparam real TSTEP = 100.0;   // the settle monitor's sampling, ns

  // The product's own slot counts, read from the instance below at time 0.
  int BIAS_CYCLES, CM_CYCLES, SETTLE_CYCLES, SHUTDOWN_CYCLES, WAKE_MAX;
  initial begin
    BIAS_CYCLES = dut.BIAS_CYCLES;
    CM_CYCLES = dut.CM_CYCLES;
    SETTLE_CYCLES = dut.SETTLE_CYCLES;
    SHUTDOWN_CYCLES = dut.SHUTDOWN_CYCLES;
    WAKE_MAX = 3 + 2 + BIAS_CYCLES + CM_CYCLES + SETTLE_CYCLES + 2;
  end

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic bias_en, cm_en, diff_rel, ready;
  wire [3:0] outs = {ready, diff_rel, cm_en, bias_en};

  // Supplies and the command, as the chip gives them (volts).
  real vdd = 3.3, vss = 0.0, vddd = 1.2, agnd = 1.65, vcmd = 1.65;
  real we, re, ce, iout;
  real i_ext = 0.0;

  int failures = 0;
  int checks = 0;
  int seed = 20261224;
  string phase = "power-up";

  odepot_seq dut (
      .clk(clk), .rst_n(rst_n), .en(en),
      .bias_en(bias_en), .cm_en(cm_en), .diff_rel(diff_rel), .ready(ready)
  );

  odepot_model #(.CELL("dummy")) ip (
      .VDD(vdd), .VSS(vss), .VDDD(vddd), .AGND(agnd), .VCMD(vcmd),
      .BIAS_EN(bias_en), .CM_EN(cm_en), .DIFF_REL(diff_rel),
      .WE(we), .RE(re), .CE(ce), .IOUT(iout), .I_EXT(i_ext)
  );

  always #(TCLK / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL [%s] at %t: %s (outputs {ready,diff_rel,cm_en,bias_en} = %b)", phase,
             $realtime, what, outs);
  endtask

  task automatic check(input logic ok, input string what);
    checks++;
    if (!ok) fail(what);
  endtask

  `include "rand_ns.svh"

  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ------------------------------------------------------------------ monitors
  realtime last_edge = 0;
  logic started = 1'b0;        // after the first reset has been released
  // edges for which each has been high (cmslot: cm_en without diff_rel)
  int age_bias = 0, age_cmslot = 0, age_diff = 0;
  // edges since diff_rel and cm_en fell in a shutdown with EN low all along (-1: none)
  int since_diff_fall = -1, since_cm_fall = -1;
  logic en_at_edge;
  logic [3:0] prev = 4'b0000;

  always @(posedge clk) begin
    last_edge = $realtime;
    en_at_edge = en;
  end

  // edges: an output moves only within 1 ns of a clock edge, or at RST_N's fall
  always @(outs) begin
    if (started && rst_n === 1'b1 && $realtime - last_edge > 1.0)
      fail("an output changed away from a clock edge (glitch)");
  end

  // reset: outputs low 10 ps after RST_N falls
  always @(negedge rst_n) begin
    #0.01;
    check(outs === 4'b0000, "outputs not all low 10 ps after RST_N fell");
  end

  always @(posedge clk) begin
    #1;
    if (rst_n !== 1'b1) begin
      check(outs === 4'b0000, "an output high while RST_N is low");
      since_diff_fall = -1;
      since_cm_fall = -1;
    end else if (started) begin
      check(!$isunknown(outs), "an output unknown");
      check(!(ready && !diff_rel) && !(diff_rel && !cm_en) && !(cm_en && !bias_en),
            "order: ready => diff_rel => cm_en => bias_en broken");
      // rises
      if (cm_en && !prev[1])
        check(age_bias >= BIAS_CYCLES,
              $sformatf("cm_en rose after %0d edges of bias_en (BIAS_CYCLES %0d)", age_bias, BIAS_CYCLES));
      if (diff_rel && !prev[2])
        check(age_cmslot >= CM_CYCLES,
              $sformatf("diff_rel rose after %0d edges of the common-mode slot (CM_CYCLES %0d)",
                        age_cmslot, CM_CYCLES));
      if (ready && !prev[3])
        check(age_diff == SETTLE_CYCLES,
              $sformatf("ready rose %0d edges after diff_rel (SETTLE_CYCLES %0d)", age_diff, SETTLE_CYCLES));
      // the shutdown count: cm_en falls SHUTDOWN_CYCLES edges after diff_rel, bias_en one after,
      // judged while EN has stayed low at every edge since diff_rel fell
      if (en_at_edge !== 1'b0 || diff_rel) begin
        since_diff_fall = -1;
        since_cm_fall = -1;
      end
      if (!diff_rel && prev[2] && en_at_edge === 1'b0) since_diff_fall = 0;
      else if (since_diff_fall >= 0) since_diff_fall++;
      if (!cm_en && prev[1] && since_diff_fall >= 0) begin
        check(since_diff_fall == SHUTDOWN_CYCLES,
              $sformatf("cm_en fell %0d edges after diff_rel (SHUTDOWN_CYCLES %0d)", since_diff_fall,
                        SHUTDOWN_CYCLES));
        since_cm_fall = 0;
      end else if (since_cm_fall >= 0) since_cm_fall++;
      if (!bias_en && prev[0] && since_cm_fall >= 0)
        check(since_cm_fall == 1, $sformatf("bias_en fell %0d edges after cm_en (1 expected)", since_cm_fall));
    end
    age_bias   = bias_en === 1'b1 ? age_bias + 1 : 0;
    age_cmslot = (cm_en === 1'b1 && diff_rel !== 1'b1) ? age_cmslot + 1 : 0;
    age_diff   = diff_rel === 1'b1 ? age_diff + 1 : 0;
    prev = outs;
  end

  // settled: from READY's rise the model's potential stays within 2 mV of the value 300 us later
  real dev_max;
  task automatic check_settled(input real cmd, input string where);
    real e[$];
    real e_end, d;
    realtime t0;
    t0 = $realtime;
    while ($realtime - t0 < 300000.0) begin
      if (ready !== 1'b1) begin
        fail({where, ": READY fell during the 300 us hold"});
        return;
      end
      e.push_back(we - re);
      #(TSTEP);
    end
    e_end = we - re;
    dev_max = 0.0;
    foreach (e[i]) begin
      d = absr(e[i] - e_end);
      if (d > dev_max) dev_max = d;
    end
    check(dev_max <= 2.0e-3,
          $sformatf("%s: V(WE)-V(RE) moved %.3f mV after READY (2 mV allowed): READY before the model settled",
                    where, dev_max * 1e3));
    check(absr(e_end - cmd) <= 3.0e-3,
          $sformatf("%s: V(WE)-V(RE) = %.4f V against the command %.4f V", where, e_end, cmd));
    $display("%s: READY at %t; V(WE)-V(RE) after READY within %.3f mV of its value 300 us later (%.4f V, command %.4f V)",
             where, t0, dev_max * 1e3, e_end, cmd);
  endtask

  task automatic check_parked(input string where);
    check(absr(we - agnd) <= 1.0e-3 && absr(ce - agnd) <= 1.0e-3,
          $sformatf("%s: WE %.4f V, CE %.4f V not parked at AGND %.4f V", where, we, ce, agnd));
  endtask

  // ------------------------------------------------------------------ directed helpers
  // Edges from now until output `which` reaches `level`; -1 if not within max_edges.
  task automatic edges_until(input int which, input logic level, input int max_edges, output int n);
    n = 0;
    while (outs[which] !== level) begin
      @(posedge clk);
      #1;
      n++;
      if (n > max_edges) begin
        n = -1;
        return;
      end
    end
  endtask

  task automatic expect_edges(input int which, input logic level, input int want, input string what);
    int n;
    edges_until(which, level, want + 5, n);
    check(n == want, $sformatf("%s after %0d edges (%0d expected)", what, n, want));
  endtask

  // EN set at a random instant between edges (never within 2 ns of one)
  task automatic set_en(input logic v);
    @(posedge clk);
    #(2.0 + rand_ns(995));
    en = v;
  endtask

  task automatic wake_exact(input string where);
    set_en(1'b1);
    expect_edges(0, 1'b1, 3, {where, ": bias_en rose"});
    expect_edges(1, 1'b1, BIAS_CYCLES, {where, ": cm_en rose"});
    expect_edges(2, 1'b1, CM_CYCLES, {where, ": diff_rel rose"});
    expect_edges(3, 1'b1, SETTLE_CYCLES, {where, ": ready rose"});
  endtask

  task automatic shutdown_exact(input string where);
    set_en(1'b0);
    expect_edges(2, 1'b0, 3, {where, ": diff_rel fell"});
    check(ready === 1'b0, {where, ": ready still high with diff_rel low"});
    expect_edges(1, 1'b0, SHUTDOWN_CYCLES, {where, ": cm_en fell"});
    expect_edges(0, 1'b0, 1, {where, ": bias_en fell"});
  endtask

  task automatic release_reset();
    @(negedge clk);
    #(rand_ns(400));
    rst_n = 1'b1;
    started = 1'b1;
  endtask

  // ------------------------------------------------------------------ the runs
  int n;
  initial begin
    $timeformat(-6, 3, " us", 0);
    $display("sequencer slots: BIAS %0d, CM %0d, SETTLE %0d, SHUTDOWN %0d cycles of 1 us",
             BIAS_CYCLES, CM_CYCLES, SETTLE_CYCLES, SHUTDOWN_CYCLES);
    #(3 * TCLK + 211.0);
    release_reset();
    repeat (5) @(posedge clk);
    check_parked("power-down");

    // wake from power-down, +0.5 V
    phase = "wake";
    vcmd = agnd + 0.5;
    wake_exact("wake");
    check_settled(0.5, "wake +0.5 V");
    shutdown_exact("wake");
    repeat (200) @(posedge clk);
    check_parked("after shutdown");

    // EN dropped in each state
    phase = "en_drop BIAS";
    set_en(1'b1);
    expect_edges(0, 1'b1, 3, "bias_en rose");
    repeat (2) @(posedge clk);
    set_en(1'b0);
    expect_edges(0, 1'b0, 3, "EN dropped in BIAS: bias_en fell");
    check(cm_en === 1'b0, "EN dropped in BIAS: cm_en rose");
    repeat (10) @(posedge clk);

    phase = "en_drop CM";
    set_en(1'b1);
    expect_edges(1, 1'b1, 3 + BIAS_CYCLES, "cm_en rose");
    repeat (3) @(posedge clk);
    set_en(1'b0);
    repeat (3) @(posedge clk);
    #1;
    check(cm_en === 1'b1 && diff_rel === 1'b0, "EN dropped in CM: not in the shutdown slot");
    expect_edges(1, 1'b0, SHUTDOWN_CYCLES, "EN dropped in CM: cm_en fell");
    expect_edges(0, 1'b0, 1, "EN dropped in CM: bias_en fell");
    repeat (10) @(posedge clk);

    phase = "en_drop SETTLE";
    set_en(1'b1);
    expect_edges(2, 1'b1, 3 + BIAS_CYCLES + CM_CYCLES, "diff_rel rose");
    repeat (20) @(posedge clk);
    shutdown_exact("EN dropped in SETTLE");
    check(ready === 1'b0, "EN dropped in SETTLE: ready rose");
    repeat (10) @(posedge clk);

    phase = "en_drop READY";
    wake_exact("en_drop READY");
    repeat (5) @(posedge clk);
    shutdown_exact("EN dropped in READY");

    phase = "en_rise SHUTDOWN";
    set_en(1'b1);
    edges_until(3, 1'b1, WAKE_MAX, n);
    check(n >= 0, "en_rise SHUTDOWN: no READY");
    set_en(1'b0);
    expect_edges(2, 1'b0, 3, "diff_rel fell");
    repeat (10) @(posedge clk);
    set_en(1'b1);                                     // back up, mid-shutdown
    repeat (3) @(posedge clk);
    #1;
    check(cm_en === 1'b1 && diff_rel === 1'b0, "EN raised in SHUTDOWN: not in the common-mode slot");
    expect_edges(2, 1'b1, CM_CYCLES, "EN raised in SHUTDOWN: diff_rel rose");
    expect_edges(3, 1'b1, SETTLE_CYCLES, "EN raised in SHUTDOWN: ready rose");
    check_settled(0.5, "back from SHUTDOWN");
    shutdown_exact("after the return");
    repeat (10) @(posedge clk);

    // EN toggled faster than a slot
    phase = "toggle";
    repeat (120) begin
      #(200.0 + rand_ns(4800));
      en = ~en;
    end
    en = 1'b1;
    edges_until(3, 1'b1, WAKE_MAX + SHUTDOWN_CYCLES, n);
    check(n >= 0, "toggle: no READY after EN held high");
    check_settled(0.5, "after toggling");
    set_en(1'b0);
    edges_until(0, 1'b0, SHUTDOWN_CYCLES + 6, n);
    check(n >= 0, "toggle: bias_en still high after EN held low");
    repeat (200) @(posedge clk);
    check_parked("after toggling");

    // reset mid-sequence (SETTLE), EN toggling while RST_N is low
    phase = "reset SETTLE";
    set_en(1'b1);
    expect_edges(2, 1'b1, 3 + BIAS_CYCLES + CM_CYCLES, "diff_rel rose");
    repeat (17) @(posedge clk);
    #(rand_ns(900));
    rst_n = 1'b0;
    repeat (30) begin
      #(100.0 + rand_ns(1900));
      en = ~en;
    end
    en = 1'b1;
    // the parking paths discharge the double layer with about 33 us (the model's dummy cell, the
    // parking resistance from the block bench): parked within 1 mV some 300 us into the reset
    repeat (300) @(posedge clk);
    check_parked("300 us into the reset in SETTLE");
    release_reset();
    edges_until(3, 1'b1, WAKE_MAX + 2, n);
    check(n >= 0, "reset SETTLE: no READY after the release");
    check_settled(0.5, "after the reset in SETTLE");

    // reset at -1 V in READY
    phase = "reset -1 V";
    set_en(1'b0);
    edges_until(0, 1'b0, SHUTDOWN_CYCLES + 6, n);
    vcmd = agnd - 1.0;
    wake_exact("reset -1 V");
    check_settled(-1.0, "wake -1 V");
    #(rand_ns(900));
    rst_n = 1'b0;
    repeat (300) @(posedge clk);
    check_parked("300 us into the reset at -1 V");
    $display("reset at -1 V: 300 us into the reset V(WE)-V(RE) = %.3f mV", (we - re) * 1e3);
    release_reset();
    edges_until(3, 1'b1, WAKE_MAX + 2, n);
    check(n >= 0, "reset -1 V: no READY after the release");
    check_settled(-1.0, "after the reset at -1 V");
    shutdown_exact("the end");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(20000 * TCLK);
    fail("time-out: the bench did not end within 20 ms");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
