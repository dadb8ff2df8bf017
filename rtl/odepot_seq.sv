// -----------------------------------------------------------------------------
// odepot_seq.sv: wake-up sequencer, 1 MHz clock, VDDD domain
// -----------------------------------------------------------------------------
// Wake-up (EN high, after a two-stage synchroniser):
//   bias_en                              for BIAS_CYCLES    (bias start-up)
//   bias_en, cm_en                       for CM_CYCLES      (common-mode loop closes, CMD at AGND)
//   bias_en, cm_en, diff_rel             for SETTLE_CYCLES  (command released, differential loop settles)
//   bias_en, cm_en, diff_rel, ready      until EN falls
// Shutdown (EN low): ready and diff_rel fall at once; cm_en stays for SHUTDOWN_CYCLES so that the
// loops bring the cell back to 0 V; bias_en falls one cycle after cm_en.
// EN toggling restarts from the state reached: EN rising in SHUTDOWN returns to the common-mode slot
// (CM) with a full CM_CYCLES count before diff_rel rises again; EN falling in BIAS (nothing but the
// bias on) goes straight to OFF.
// RST_N asserts asynchronously (every output low at once) and releases synchronously through a
// two-stage reset synchroniser. Every output is a register: no decode glitch reaches the level
// shifters. Every slot must be at least 1 cycle.

`timescale 1ns / 1ps

module odepot_seq #(
    parameter int BIAS_CYCLES     = 6,   // bias start-up slot (target 4 us at 1 MHz)
    parameter int CM_CYCLES       = 8,   // common-mode slot
    parameter int SETTLE_CYCLES   = 80,  // differential settle before ready: the slowest corner's settle from diff_rel plus 20% (bench wake, schematic: fast, 82.5 us from EN, 66.3 us from diff_rel at 16.2 us; 1.2 x 66.3 = 79.6), so READY rises about 96 us after EN
    parameter int SHUTDOWN_CYCLES = 40   // cm_en held after EN falls (cell back to 0 V at slow)
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic cm_en,
    output logic diff_rel,
    output logic ready
);

  localparam int MAXC = (BIAS_CYCLES > CM_CYCLES ? BIAS_CYCLES : CM_CYCLES) >
                        (SETTLE_CYCLES > SHUTDOWN_CYCLES ? SETTLE_CYCLES : SHUTDOWN_CYCLES) ?
                        (BIAS_CYCLES > CM_CYCLES ? BIAS_CYCLES : CM_CYCLES) :
                        (SETTLE_CYCLES > SHUTDOWN_CYCLES ? SETTLE_CYCLES : SHUTDOWN_CYCLES);
  localparam int CW = $clog2(MAXC + 1);

  typedef enum logic [2:0] {
    S_OFF      = 3'd0,
    S_BIAS     = 3'd1,
    S_CM       = 3'd2,
    S_SETTLE   = 3'd3,
    S_READY    = 3'd4,
    S_SHUTDOWN = 3'd5
  } state_t;

  // Reset synchroniser: asserts with rst_n, releases two clock edges after it.
  logic [1:0] rst_sync;
  logic       rst_n_i;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_n_i = rst_sync[1];

  // EN synchroniser, two stages.
  logic [1:0] en_sync;
  logic       en_s;

  always_ff @(posedge clk or negedge rst_n_i) begin
    if (!rst_n_i) en_sync <= 2'b00;
    else          en_sync <= {en_sync[0], en};
  end
  assign en_s = en_sync[1];

  state_t        state, state_d;
  logic [CW-1:0] cnt, cnt_d;

  // Next state and count.
  always_comb begin
    state_d = state;
    cnt_d   = (cnt != '0) ? cnt - 1'b1 : cnt;
    case (state)
      S_OFF: begin
        if (en_s) begin
          state_d = S_BIAS;
          cnt_d   = CW'(BIAS_CYCLES - 1);
        end
      end
      S_BIAS: begin
        if (!en_s) begin
          state_d = S_OFF;                      // only the bias was on
          cnt_d   = '0;
        end else if (cnt == '0) begin
          state_d = S_CM;
          cnt_d   = CW'(CM_CYCLES - 1);
        end
      end
      S_CM: begin
        if (!en_s) begin
          state_d = S_SHUTDOWN;
          cnt_d   = CW'(SHUTDOWN_CYCLES);
        end else if (cnt == '0) begin
          state_d = S_SETTLE;
          cnt_d   = CW'(SETTLE_CYCLES - 1);
        end
      end
      S_SETTLE: begin
        if (!en_s) begin
          state_d = S_SHUTDOWN;
          cnt_d   = CW'(SHUTDOWN_CYCLES);
        end else if (cnt == '0) begin
          state_d = S_READY;
          cnt_d   = '0;
        end
      end
      S_READY: begin
        cnt_d = '0;
        if (!en_s) begin
          state_d = S_SHUTDOWN;
          cnt_d   = CW'(SHUTDOWN_CYCLES);
        end
      end
      S_SHUTDOWN: begin
        // cnt = SHUTDOWN_CYCLES .. 1: cm_en and bias_en on; cnt = 0: bias_en alone, then OFF.
        if (en_s) begin
          state_d = S_CM;                       // back up the sequence, through the CM slot
          cnt_d   = CW'(CM_CYCLES - 1);
        end else if (cnt == '0) begin
          state_d = S_OFF;
        end
      end
      default: begin
        state_d = S_OFF;
        cnt_d   = '0;
      end
    endcase
  end

  // State, count and the outputs, all registers; the outputs decode the next state so that
  // they change on the same edge as the state.
  always_ff @(posedge clk or negedge rst_n_i) begin
    if (!rst_n_i) begin
      state    <= S_OFF;
      cnt      <= '0;
      bias_en  <= 1'b0;
      cm_en    <= 1'b0;
      diff_rel <= 1'b0;
      ready    <= 1'b0;
    end else begin
      state    <= state_d;
      cnt      <= cnt_d;
      bias_en  <= (state_d != S_OFF);
      cm_en    <= (state_d == S_CM) || (state_d == S_SETTLE) || (state_d == S_READY) ||
                  ((state_d == S_SHUTDOWN) && (cnt_d != '0));
      diff_rel <= (state_d == S_SETTLE) || (state_d == S_READY);
      ready    <= (state_d == S_READY);
    end
  end

endmodule
