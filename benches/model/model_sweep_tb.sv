// -----------------------------------------------------------------------------
// model_sweep_tb.sv: the readout sweep run on the model
// -----------------------------------------------------------------------------
// The readout sweep of benches/lin.sp run on the model (model/odepot_model.sv,
// CELL = "resistive", the 100 kOhm cell), for the command bench model (benches/model/model.sh).
// Plusargs: +odepot_params=FILE (the model's parameters), +points=FILE (one command, V, a line:
// the whole circuit's sweep), +out=FILE, +vdd=V (the corner's supply; AGND = vdd/2 as the bench's
// source), +hold_us=T (how long each point is held before it is read).
// The enables go on as in the wake-up (bias, then the common-mode slot, then the release), then
// each command is held for hold_us and the model's pins written: vcmd iout we re ce agnd.
// Ends with $fatal when a plusarg or the points file is missing or garbled.
`timescale 1ns / 1ps
module model_sweep_tb;
  real vdd, vss, vddd, agnd, vcmd, iext;
  logic bias_en, cm_en, diff_rel;
  real we, re, ce, iout;
  odepot_model #(.CELL("resistive")) dut (
      .VDD(vdd), .VSS(vss), .VDDD(vddd), .AGND(agnd), .VCMD(vcmd), .BIAS_EN(bias_en),
      .CM_EN(cm_en), .DIFF_REL(diff_rel), .I_EXT(iext), .WE(we), .RE(re), .CE(ce), .IOUT(iout));
  string pts_path, out_path, line;
  real hold_us, v, pts[$];
  integer fd, fo, n, c, k;
  initial begin
    if (!$value$plusargs("points=%s", pts_path)) $fatal(1, "model_sweep_tb: +points=FILE missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_sweep_tb: +out=FILE missing");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_sweep_tb: +vdd=V missing");
    if (!$value$plusargs("hold_us=%f", hold_us) || hold_us <= 0)
      $fatal(1, "model_sweep_tb: +hold_us=T missing or not positive");
    fd = $fopen(pts_path, "r");
    if (fd == 0) $fatal(1, "model_sweep_tb: cannot open %0s", pts_path);
    while (!$feof(fd)) begin
      line = "";
      c = $fgets(line, fd);
      if (c == 0) break;
      n = $sscanf(line, "%f", v);
      if (n != 1) $fatal(1, "model_sweep_tb: %0s: not a number: %0s", pts_path, line);
      pts.push_back(v);
    end
    $fclose(fd);
    if (pts.size() < 3) $fatal(1, "model_sweep_tb: %0s: fewer than three points", pts_path);
    fo = $fopen(out_path, "w");
    if (fo == 0) $fatal(1, "model_sweep_tb: cannot write %0s", out_path);
    vss = 0.0; vddd = 1.2; agnd = vdd / 2.0; iext = 0.0;
    vcmd = agnd + pts[0];
    bias_en = 1'b0; cm_en = 1'b0; diff_rel = 1'b0;
    #1000 bias_en = 1'b1;
    #10000 cm_en = 1'b1;
    #10000 diff_rel = 1'b1;
    $fwrite(fo, "vcmd iout we re ce agnd\n");
    for (k = 0; k < pts.size(); k = k + 1) begin
      vcmd = agnd + pts[k];
      #(hold_us * 1000.0);
      $fwrite(fo, "%.9e %.9e %.9e %.9e %.9e %.9e\n", pts[k], iout, we, re, ce, agnd);
    end
    $fclose(fo);
    $display("model_sweep_tb: %0d points written to %0s", pts.size(), out_path);
    $finish;
  end
endmodule
