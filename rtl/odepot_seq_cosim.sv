// -----------------------------------------------------------------------------
// odepot_seq_cosim.sv: the sequencer with vector ports for d_cosim
// -----------------------------------------------------------------------------
// The sequencer as ngspice's d_cosim sees it (Icarus, simulation="ivlng").
// One input vector and one output vector, so that the node lists of the d_cosim instance map
// onto known bits (checked in benches/seq_cosim.sp: see the note in
// benches/cells/odepot_seq_cosim.spice on the order of the lists).
//   din  = {en, rst_n, clk}
//   dout = {ready, diff_rel, cm_en, bias_en}
`timescale 1ns / 1ps

module odepot_seq_cosim (
    input  wire [2:0] din,
    output wire [3:0] dout
);

  odepot_seq u_seq (
      .clk     (din[0]),
      .rst_n   (din[1]),
      .en      (din[2]),
      .bias_en (dout[0]),
      .cm_en   (dout[1]),
      .diff_rel(dout[2]),
      .ready   (dout[3])
  );

endmodule
