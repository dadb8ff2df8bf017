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
// Window: E0 = -0.3 V, the sweep from 0 V (where the parked cell already sits, so the wake-up
// reacts nothing: at 0 V, 0.3 V positive of E0, C_R / C_O at the surface is 1e-5) down to -0.6 V
// and back to 0 V, inside the IP's +-1 V. One cycle, at RATE_MV_S = 10, 25, 100 or 250 mV/s (any
// other rate stops the run with an error); 0.25 mV a step, so 4800 steps whatever the rate.
// Cell: n = 1, A = 0.01 cm^2, C_O* = 1 mM, C_R* = 0, D = 7.6e-6 cm^2/s, 25 C (the Randles-Sevcik
// known case), Cdl = 0.2 uF, Rs = 100 Ohm.
//
// Writes (to OUT) the record that scripts/cv.py reads: a header "# cv_tb key=value ...", a columns line,
// one line a step of the sweep (t_s, vcmd_v = VCMD - AGND, e_v = V(WE) - V(RE), i_we_a, i_far_a,
// e_int_v, iout_v, agnd_v, seg: 1 forward, 2 return), and "# end rows=K".
`timescale 1ns / 1ps
module cv_tb;
    parameter integer RATE_MV_S = 100;
    parameter         PARAMS    = "params.txt";  // the model's parameter file (model bench)
    parameter         CORNER    = "typ";         // the corner that file was made at (for the header)
    parameter         OUT       = "cv.txt";      // the record
    parameter real    VDD_V     = 3.3;           // the corner's supply (typ)
    parameter real    VDDD_V    = 1.2;
    localparam real   E_START   = 0.0;
    localparam real   E_VERTEX  = -0.6;
    localparam real   E0        = -0.3;
    localparam real   DE_V      = 0.25e-3;
    localparam real   RATE_V_S  = RATE_MV_S * 1e-3;
    localparam real   DT_S      = DE_V / RATE_V_S;
    localparam real   DT_NS     = DT_S * 1e9;
    localparam integer KV       = $rtoi((E_START - E_VERTEX) / DE_V + 0.5);
    localparam integer K0       = 4;              // cell steps before the sweep (>= 4 ms)

    real vdd, vss, vddd, agnd, vcmd, i_ext;
    real we, re, iout;
    real e_we_re, i_we, i_far, e_int;
    logic clk = 1'b0, clk_on = 1'b1, rst_n = 1'b0, en = 1'b0;
    logic bias_en, cm_en, diff_rel, ready;
    integer k, seg, fd;

    odepot_seq seq (.clk(clk), .rst_n(rst_n), .en(en), .bias_en(bias_en), .cm_en(cm_en),
                    .diff_rel(diff_rel), .ready(ready));

    odepot_model #(.CELL("external"), .PARAMS(PARAMS)) dut (
        .VDD(vdd), .VSS(vss), .VDDD(vddd), .AGND(agnd), .VCMD(vcmd),
        .BIAS_EN(bias_en), .CM_EN(cm_en), .DIFF_REL(diff_rel),
        .WE(we), .RE(re), .CE(), .IOUT(iout), .I_EXT(i_ext));

    assign e_we_re = we - re;
    assign i_ext   = i_we;

    rs_cell #(.N_E(1), .AREA_CM2(0.01), .C_O_BULK(1e-6), .C_R_BULK(0.0), .D_CM2_S(7.6e-6),
              .T_K(298.15), .E0_V(E0), .CDL_F(0.2e-6), .RS_OHM(100.0), .E_INIT_V(0.0),
              .DT_S(DT_S)) u_rs (.e_we_re(e_we_re), .i_we(i_we), .i_far(i_far), .e_int(e_int));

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
        if (RATE_MV_S != 10 && RATE_MV_S != 25 && RATE_MV_S != 100 && RATE_MV_S != 250)
            $fatal(1, "cv_tb: RATE_MV_S = %0d; the scan rates are 10, 25, 100 and 250 mV/s",
                   RATE_MV_S);
        fd = $fopen(OUT, "w");
        if (fd == 0) $fatal(1, "cv_tb: cannot write %0s", OUT);
        $fdisplay(fd, "# cv_tb rate_mv_s=%0d n=1 area_cm2=0.01 c_mol_cm3=1e-06 d_cm2_s=7.6e-06 t_k=298.15 e0_v=%g e_start_v=%g e_vertex_v=%g de_v=%g rs_ohm=100 cdl_f=2e-07 params=%0s corner=%0s",
                  RATE_MV_S, E0, E_START, E_VERTEX, DE_V, PARAMS, CORNER);
        $fdisplay(fd, "# columns: t_s vcmd_v e_v i_we_a i_far_a e_int_v iout_v agnd_v seg");
        #(K0 * DT_NS + DT_NS / 2.0);        // the cell takes sample k at k DT; set it at (k - 1/2) DT
        if (ready !== 1'b1) $fatal(1, "cv_tb: READY has not risen before the sweep");
        for (k = 1; k <= 2 * KV; k = k + 1) begin
            if (k <= KV) begin
                vcmd = agnd + E_START - k * DE_V;
                seg = 1;
            end else begin
                vcmd = agnd + E_VERTEX + (k - KV) * DE_V;
                seg = 2;
            end
            #(DT_NS * 0.75);
            $fdisplay(fd, "%.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %0d", $realtime * 1e-9,
                     vcmd - agnd, e_we_re, i_we, i_far, e_int, iout, agnd, seg);
            #(DT_NS * 0.25);
        end
        $fdisplay(fd, "# end rows=%0d", 2 * KV);
        $fclose(fd);
        $finish(0);
    end
endmodule
