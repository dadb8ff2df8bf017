// cv_tb: cyclic voltammetry on the IP's real-number model (model/odepot_model.sv) driving the
// Randles-Sevcik cell (model/rs_cell.sv). A bench: its triangle and supplies are ideal sources.
//
//   VCMD = AGND + E_cmd(t); the model holds V(WE) - V(RE); the cell takes that potential and its
//   current (out of WE into the cell) goes back to the model's I_EXT (parameter CELL = "external");
//   the model's readout IOUT reports it.
//
// Wake-up: the sequencer (rtl/odepot_seq.sv) runs on a 1 MHz clock from EN, raises bias_en, cm_en,
// diff_rel and ready in its own order and slots; once ready has risen the bench stops the clock,
// so the enables stay as the sequencer leaves them in READY for the rest of the run (a 1 MHz clock
// over 120 s would cost 1.2e8 events and change nothing).
//
// Window: the sweep from 0 V (where the parked cell already sits, so the wake-up reacts nothing:
// at 0 V, 0.3 V positive of the default E0 = -0.3 V, C_R / C_O at the surface is 1e-5; make cv
// keeps E0 at least 0.15 V from either end) down to -0.6 V and back to 0 V, inside the IP's
// +-1 V. One cycle, 0.25 mV a step of the cell, so 4800 steps whatever the
// rate; K0 = 4 steps at 0 V before it.
//
// Run-time settings (plusargs; one build serves every run):
//   +rate_mv_s=R       scan rate, mV/s (required; a missing or non-positive rate stops the run)
//   +out=FILE          the record (required)
//   +odepot_params=F   the model's parameter file (required; the model reads it, the header
//                      names it)
//   +corner=C          the corner that file was made at, for the header (default typ)
//   +rs_n= +rs_area_cm2= +rs_c_mol_cm3= +rs_d_cm2_s= +rs_e0_v= +rs_cdl_f= +rs_rs_ohm=
//                      the cell's (model/rs_cell.sv reads them); without them: n = 1,
//                      A = 0.01 cm^2, C_O* = 1 mM, C_R* = 0, D = 7.6e-6 cm^2/s, E0 = -0.3 V,
//                      Cdl = 0.2 uF, Rs = 100 Ohm (the Randles-Sevcik known case), 25 C
// A refused setting stops the run at time 0, before the record is opened.
//
// Writes (to OUT, opened at the sweep's start) the record that scripts/cv.py reads: a header
// "# cv_tb key=value ..." with the cell's settings as it uses them, a columns line, one line a step
// of the sweep (t_s, vcmd_v = VCMD - AGND, e_v = V(WE) - V(RE), i_we_a, i_far_a, e_int_v, iout_v,
// agnd_v, seg: 1 forward, 2 return), and "# end rows=K".
`timescale 1ns / 1ps
module cv_tb;
    parameter real    VDD_V     = 3.3;           // the corner's supply (typ)
    parameter real    VDDD_V    = 1.2;
    localparam real   E_START   = 0.0;
    localparam real   E_VERTEX  = -0.6;
    localparam real   DE_V      = 0.25e-3;
    localparam integer KV       = $rtoi((E_START - E_VERTEX) / DE_V + 0.5);
    localparam integer K0       = 4;              // cell steps before the sweep

    real vdd, vss, vddd, agnd, vcmd, i_ext;
    real we, re, iout;
    real e_we_re, i_we, i_far, e_int;
    real rate_mv_s, dt_ns;
    string params, corner, out;
    logic clk = 1'b0, clk_on = 1'b1, rst_n = 1'b0, en = 1'b0, tick = 1'b0;
    logic bias_en, cm_en, diff_rel, ready;
    integer k, seg, fd;

    odepot_seq seq (.clk(clk), .rst_n(rst_n), .en(en), .bias_en(bias_en), .cm_en(cm_en),
                    .diff_rel(diff_rel), .ready(ready));

    odepot_model #(.CELL("external")) dut (
        .VDD(vdd), .VSS(vss), .VDDD(vddd), .AGND(agnd), .VCMD(vcmd),
        .BIAS_EN(bias_en), .CM_EN(cm_en), .DIFF_REL(diff_rel),
        .WE(we), .RE(re), .CE(), .IOUT(iout), .I_EXT(i_ext));

    assign e_we_re = we - re;
    assign i_ext   = i_we;

    rs_cell #(.E0_V(-0.3), .E_INIT_V(E_START)) u_rs (.tick(tick), .e_we_re(e_we_re), .i_we(i_we),
                                                     .i_far(i_far), .e_int(e_int));

    initial begin
        if (!$value$plusargs("rate_mv_s=%f", rate_mv_s) || !(rate_mv_s > 0.0) ||
            !(rate_mv_s < 1e12))
            $fatal(1, "cv_tb: +rate_mv_s=R (mV/s, positive) missing or not positive");
        if (!$value$plusargs("out=%s", out)) $fatal(1, "cv_tb: +out=FILE missing");
        if (!$value$plusargs("odepot_params=%s", params))
            $fatal(1, "cv_tb: +odepot_params=FILE missing");
        if (!$value$plusargs("corner=%s", corner)) corner = "typ";
        dt_ns = DE_V / (rate_mv_s * 1e-3) * 1e9;
        // the cell steps at each rising edge of tick, k dt (k = 1, 2, ...)
        forever begin
            #(dt_ns / 2.0) tick = 1'b0;
            #(dt_ns / 2.0) tick = 1'b1;
        end
    end

    initial while (clk_on) #500 clk = ~clk; // 1 MHz until READY, then no more clock events

    initial begin
        vdd = VDD_V; vss = 0.0; vddd = VDDD_V; agnd = VDD_V / 2.0;
        vcmd = agnd + E_START;
        #2000 rst_n = 1'b1;
        #3000 en = 1'b1;
        wait (ready === 1'b1);
        #1000 clk_on = 1'b0;
    end

    initial begin
        #0;
        // the cell takes sample k at k dt; set it at (k - 1/2) dt
        #(K0 * dt_ns + dt_ns / 2.0);
        if (ready !== 1'b1) $fatal(1, "cv_tb: READY has not risen before the sweep");
        fd = $fopen(out, "w");
        if (fd == 0) $fatal(1, "cv_tb: cannot write %0s", out);
        $fdisplay(fd, "# cv_tb rate_mv_s=%.9g n=%0d area_cm2=%.9g c_mol_cm3=%.9g d_cm2_s=%.9g t_k=%.9g e0_v=%.9g e_start_v=%g e_vertex_v=%g de_v=%g rs_ohm=%.9g cdl_f=%.9g params=%0s corner=%0s",
                  rate_mv_s, u_rs.n_e, u_rs.area_cm2, u_rs.c_o_bulk, u_rs.d_cm2_s, u_rs.T_K,
                  u_rs.e0_v, E_START, E_VERTEX, DE_V, u_rs.rs_ohm, u_rs.cdl_f, params, corner);
        $fdisplay(fd, "# columns: t_s vcmd_v e_v i_we_a i_far_a e_int_v iout_v agnd_v seg");
        for (k = 1; k <= 2 * KV; k = k + 1) begin
            if (k <= KV) begin
                vcmd = agnd + E_START - k * DE_V;
                seg = 1;
            end else begin
                vcmd = agnd + E_VERTEX + (k - KV) * DE_V;
                seg = 2;
            end
            #(dt_ns * 0.75);
            $fdisplay(fd, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %0d", $realtime * 1e-9,
                     vcmd - agnd, e_we_re, i_we, i_far, e_int, iout, agnd, seg);
            #(dt_ns * 0.25);
        end
        $fdisplay(fd, "# end rows=%0d", 2 * KV);
        $fclose(fd);
        $finish(0);
    end
endmodule
