// -----------------------------------------------------------------------------
// rs_cell_tb.sv: Icarus bench of the Randles-Sevcik cell
// -----------------------------------------------------------------------------
// The Randles-Sevcik cell driven directly by an ideal triangle (a bench, so the ideal
// source is allowed), for tests/test_rs_cell.py. One cycle: E_START down to E_VERTEX at RATE_V_S,
// and back, in steps of DE_V (the cell's time step is DE_V / RATE_V_S: tick rises at k DE_V /
// RATE_V_S, k = 1, 2, ...).
// The cell's plusargs (+rs_n=, +rs_area_cm2=, ...) reach it as in any bench.
// Prints one line a step: "k e_v i_we_a i_far_a e_int_v seg" (seg 1 forward, 2 return), after a
// header line "# rs_cell_tb key=value ..." and a "# columns: ..." line, and ends "# end rows=K"
// (the record format that scripts/cv.py reads).
`timescale 1ns / 1ps
module rs_cell_tb;
    parameter real    RATE_V_S = 0.1;      // scan rate, V/s
    parameter real    E_START  = 0.3;      // start and end of the cycle, V (against E0 = E0_V)
    parameter real    E_VERTEX = -0.3;     // turning potential, V
    parameter real    DE_V     = 0.25e-3;  // potential step per time step, V
    parameter integer N_E      = 1;
    parameter real    E0_V     = 0.0;
    parameter real    RS_OHM   = 100.0;
    parameter real    CDL_F    = 0.2e-6;
    localparam real    DT_S = DE_V / RATE_V_S;
    localparam integer KV   = $rtoi((E_START - E_VERTEX) / DE_V + 0.5);   // steps to the vertex

    real e, i_we, i_far, e_int;
    logic tick = 1'b0;
    integer k, seg;

    rs_cell #(.N_E(N_E), .E0_V(E0_V), .RS_OHM(RS_OHM), .CDL_F(CDL_F), .E_INIT_V(E_START))
              u_cell (.tick(tick), .e_we_re(e), .i_we(i_we), .i_far(i_far), .e_int(e_int));

    always begin
        #(DT_S * 1e9 / 2.0) tick = 1'b0;
        #(DT_S * 1e9 / 2.0) tick = 1'b1;
    end

    initial begin
        e = E_START;
        #(DT_S * 1e9 / 2.0);               // sample k's potential is set at (k - 1/2) DT_S
        // the header after time 0: the cell's settings as it uses them (plusargs +rs_... included)
        $display("# rs_cell_tb rate_v_s=%g e_start=%g e_vertex=%g de_v=%g dt_s=%g n=%0d area_cm2=%g c_mol_cm3=%g d_cm2_s=%g e0_v=%g rs_ohm=%g cdl_f=%g",
                 RATE_V_S, E_START, E_VERTEX, DE_V, DT_S, u_cell.n_e, u_cell.area_cm2,
                 u_cell.c_o_bulk, u_cell.d_cm2_s, u_cell.e0_v, u_cell.rs_ohm, u_cell.cdl_f);
        $display("# columns: k e_v i_we_a i_far_a e_int_v seg");
        for (k = 1; k <= 2 * KV; k = k + 1) begin
            if (k <= KV) begin
                e = E_START - k * DE_V;
                seg = 1;
            end else begin
                e = E_VERTEX + (k - KV) * DE_V;
                seg = 2;
            end
            #(DT_S * 1e9 * 0.75);          // the cell steps at k DT_S; read a quarter step later
            $display("%0d %.9e %.9e %.9e %.9e %0d", k, e, i_we, i_far, e_int, seg);
            #(DT_S * 1e9 * 0.25);
        end
        $display("# end rows=%0d", 2 * KV);
        $finish(0);
    end
endmodule
