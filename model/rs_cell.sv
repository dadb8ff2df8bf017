// rs_cell: a Randles-Sevcik electrochemical cell for the model's cyclic voltammetry (real-number
// SystemVerilog, hand-written; Icarus 13 -g2012).
//
// The cell, from the working electrode (WE) to the reference electrode (RE):
//
//   WE --+-- faradaic interface (O + n e- <-> R, Nernst)  --+-- Rs -- RE
//        +-- double layer Cdl -----------------------------+
//
// Equations (Bard and Faulkner, "Electrochemical Methods", 2nd ed.: section 6.2 for linear sweep
// and cyclic voltammetry of a reversible couple, whose peak current is the Randles-Sevcik
// equation of section 6.2.2, ip = 0.4463 n F A C (n F v D / R T)^1/2, that is
// 2.69e5 n^1.5 A C D^0.5 v^0.5 at 25 C; Fick's second law, section 4.4):
//
//   dC_O/dt = D d2C_O/dx2,  0 < x < L          semi-infinite linear diffusion (Fick's second law)
//   C_O(L) = C_O*,  C_R(L) = C_R*               bulk at the far end, L several diffusion lengths
//   C_O(0) / C_R(0) = exp(n F (E_int - E0) / R T)   Nernst boundary (reversible couple)
//   C_O + C_R = C_O* + C_R*  everywhere          one D for O and R, uniform start (so only C_O
//                                                is solved; R follows)
//   i_far = -n F A D dC_O/dx |x=0                 faradaic current, anodic positive
//   i_we  = i_far + Cdl dE_int/dt = (E - E_int) / Rs   double layer in parallel, Rs in series
//
// Units inside: cm, s, mol/cm^3, V, A (the units of the Randles-Sevcik constant).
//
// Interface and signs:
//   e_we_re  input,  V: the potential the potentiostat imposes, E = V(WE) - V(RE).
//   i_we     output, A: the current the potentiostat's WE carries, positive out of the WE pin into
//            the cell (anodic current positive, IUPAC). A reduction of O (the forward sweep towards
//            negative E) is cathodic and gives i_we < 0; its oxidation on the return gives i_we > 0.
//   i_far    output, A: the faradaic part alone (same sign), for the tests.
//   e_int    output, V: the interface potential across Cdl, E_int = E - i_we Rs.
//
// Settings: the parameters below are the defaults; the plusargs +rs_n=, +rs_area_cm2=,
// +rs_c_mol_cm3=, +rs_d_cm2_s=, +rs_e0_v=, +rs_cdl_f= and +rs_rs_ohm= replace them at run time
// (the plusarg wins; every instance reads them), so one build serves every cell. A value out of
// its kind (n < 1; A, C, D or T not positive; Cdl or Rs negative) stops the run at time 0 ($fatal).
//
// Time: the cell samples e_we_re at each rising edge of tick and advances its state over the time
// dt since the previous edge (or since t = 0), then updates its outputs at once; a bench changes
// the potential between edges. Two edges at one time stop the run ($fatal).
//
// Time step: backward Euler (implicit), stable at any dt: an explicit step would need
// D dt / dx^2 <= 1/2 on the grid's first cell. The benches choose dt for accuracy instead: E
// moves 0.25 mV a step (about 100 steps per R T / n F at n = 1), the same count at every scan
// rate.
//
// Grid: nodes x_0 = 0 ... x_N = L, laid at the first step, spacing growing geometrically,
// h_j = dx0 GRID_RATIO^j, dx0 = DX0_FRAC sqrt(D dt), a quarter of a step's diffusion length.
//   With 0.25 mV a step the diffusion layer sqrt(D R T / n F v) is 10 / sqrt(n) step lengths,
//   40 / sqrt(n) first spacings (23 nodes at n = 1, 14 at n = 4), whatever D and the rate.
//   N_GRID = 120, GRID_RATIO = 1.05: L = dx0 (1.05^120 - 1) / 0.05 = 6960 dx0 = 1740 sqrt(D dt),
//   25 diffusion lengths sqrt(D t) of a run of 4800 steps (t = 4800 dt).
//
// Each step: the tridiagonal system of the implicit step is eliminated from the bulk end, which
// leaves C_O at the first two nodes as straight lines in the surface value s = C_O(0); then the
// interface node, Cdl (E_int - E_int_old) / dt + i_far(s(E_int)) = (E - E_int) / Rs, is solved for
// E_int by bisection (its left side rises with E_int; i_far rises with E_int through the Nernst
// boundary); then the profile is substituted back. With Rs = 0 the interface sits at E.
`timescale 1ns / 1ps
module rs_cell #(
    parameter integer N_E      = 1,        // electrons per molecule, n
    parameter real    AREA_CM2 = 0.01,     // electrode area A, cm^2
    parameter real    C_O_BULK = 1e-6,     // bulk concentration of O, mol/cm^3 (1e-6 = 1 mM)
    parameter real    C_R_BULK = 0.0,      // bulk concentration of R, mol/cm^3
    parameter real    D_CM2_S  = 7.6e-6,   // diffusion coefficient of O and R, cm^2/s
    parameter real    T_K      = 298.15,   // temperature, K
    parameter real    E0_V     = 0.0,      // formal potential E0 against RE, V
    parameter real    CDL_F    = 0.2e-6,   // double layer: 20 uF/cm^2 on 0.01 cm^2
    parameter real    RS_OHM   = 100.0,    // solution resistance from the interface to RE
    parameter real    E_INIT_V = 0.0,      // interface potential at t = 0 (Cdl's charge)
    parameter real    DX0_FRAC = 0.25,     // first grid spacing, in sqrt(D dt) of the first step
    parameter real    GRID_RATIO = 1.05,   // growth of the spacing from node to node
    parameter integer N_GRID   = 120       // number of grid intervals
) (
    input  logic tick,
    input  real  e_we_re,
    output real  i_we,
    output real  i_far,
    output real  e_int
);
    localparam real F_C   = 96485.332;     // Faraday constant, C/mol
    localparam real R_GAS = 8.314462;      // gas constant, J/(mol K)

    // the settings in use (parameters, or the plusargs that replace them)
    integer n_e;
    real area_cm2, c_o_bulk, d_cm2_s, e0_v, cdl_f, rs_ohm;
    real nf_rt, c_tot;                     // n F / R T (1/V); C_O* + C_R*

    real c  [0:N_GRID];                    // C_O at the nodes, mol/cm^3
    real h  [0:N_GRID-1];                  // spacing after node j, cm
    real a  [1:N_GRID-1];                  // implicit coupling to node j-1 (D dt weights)
    real cc [1:N_GRID-1];                  // implicit coupling to node j+1
    real p  [1:N_GRID];                    // elimination: C_O(j) = p(j) + q(j) C_O(j-1)
    real q  [1:N_GRID];
    real g0, g1, g2;                       // dC/dx(0) = g0 C(0) + g1 C(1) + g2 C(2), 2nd order
    real t_last, dt_coef;                  // time of the last step; dt that a, cc are made for
    integer j;

    // surface concentration of O that the Nernst boundary sets at the interface potential
    function automatic real c_surf(input real e);
        c_surf = c_tot / (1.0 + $exp(-nf_rt * (e - e0_v)));
    endfunction

    initial begin
        n_e = N_E; area_cm2 = AREA_CM2; c_o_bulk = C_O_BULK; d_cm2_s = D_CM2_S; e0_v = E0_V;
        cdl_f = CDL_F; rs_ohm = RS_OHM;
        void'($value$plusargs("rs_n=%d", n_e));
        void'($value$plusargs("rs_area_cm2=%f", area_cm2));
        void'($value$plusargs("rs_c_mol_cm3=%f", c_o_bulk));
        void'($value$plusargs("rs_d_cm2_s=%f", d_cm2_s));
        void'($value$plusargs("rs_e0_v=%f", e0_v));
        void'($value$plusargs("rs_cdl_f=%f", cdl_f));
        void'($value$plusargs("rs_rs_ohm=%f", rs_ohm));
        if (n_e < 1 || !(area_cm2 > 0.0) || !(c_o_bulk > 0.0) || C_R_BULK < 0.0 ||
            !(d_cm2_s > 0.0) || !(T_K > 0.0) || !(cdl_f >= 0.0) || !(rs_ohm >= 0.0))
            $fatal(1, "rs_cell: n = %0d, A = %g cm2, C = %g mol/cm3, D = %g cm2/s, T = %g K, Cdl = %g F, Rs = %g Ohm: n must be 1 or more, A, C, D and T positive, Cdl and Rs not negative",
                   n_e, area_cm2, c_o_bulk, d_cm2_s, T_K, cdl_f, rs_ohm);
        nf_rt = n_e * F_C / (R_GAS * T_K);
        c_tot = c_o_bulk + C_R_BULK;
        for (j = 0; j <= N_GRID; j = j + 1) c[j] = c_o_bulk;
        t_last = 0.0;
        dt_coef = -1.0;
        e_int = E_INIT_V;
        i_we  = 0.0;
        i_far = 0.0;
    end

    // the grid, from the first step's diffusion length
    task automatic lay_grid(input real dt);
        real dx0;
        begin
            dx0 = DX0_FRAC * $sqrt(d_cm2_s * dt);
            for (j = 0; j < N_GRID; j = j + 1) h[j] = dx0 * GRID_RATIO ** j;
            // one-sided derivative at x = 0 on the first two spacings (exact for a parabola)
            g0 = -(2.0 * h[0] + h[1]) / (h[0] * (h[0] + h[1]));
            g1 = (h[0] + h[1]) / (h[0] * h[1]);
            g2 = -h[0] / (h[1] * (h[0] + h[1]));
        end
    endtask

    task automatic step(input real dt);
        real fa, fb;                       // dC/dx(0) = fa + fb s after elimination
        real lo, hi, mid, e_new, s, ifar, r;
        integer k;
        begin
            if (dt_coef < 0.0) lay_grid(dt);
            // the same dt within rounding of the time: the same coefficients
            if (dt_coef > 0.0 && dt > dt_coef * (1.0 - 1e-9) && dt < dt_coef * (1.0 + 1e-9))
                dt = dt_coef;
            if (dt != dt_coef) begin
                for (k = 1; k < N_GRID; k = k + 1) begin
                    a[k]  = 2.0 * d_cm2_s * dt / ((h[k-1] + h[k]) * h[k-1]);
                    cc[k] = 2.0 * d_cm2_s * dt / ((h[k-1] + h[k]) * h[k]);
                end
                dt_coef = dt;
            end
            // eliminate from the bulk end: C(N) = C_O* ; C(j) = p(j) + q(j) C(j-1)
            p[N_GRID] = c_o_bulk;
            q[N_GRID] = 0.0;
            for (k = N_GRID - 1; k >= 1; k = k - 1) begin
                r    = 1.0 + a[k] + cc[k] - cc[k] * q[k+1];
                p[k] = (c[k] + cc[k] * p[k+1]) / r;
                q[k] = a[k] / r;
            end
            // C(1) = p1 + q1 s, C(2) = p2 + q2 C(1): the surface gradient is a line in s
            fa = g1 * p[1] + g2 * (p[2] + q[2] * p[1]);
            fb = g0 + g1 * q[1] + g2 * q[2] * q[1];
            if (rs_ohm <= 0.0) begin
                e_new = e_we_re;
            end else begin
                // Cdl (x - E_int) / dt + i_far(x) - (E - x) / Rs = 0, rising in x: bisect
                lo = -10.0;
                hi = 10.0;
                for (k = 0; k < 60; k = k + 1) begin
                    mid  = 0.5 * (lo + hi);
                    s    = c_surf(mid);
                    ifar = -n_e * F_C * area_cm2 * d_cm2_s * (fa + fb * s);
                    if (cdl_f * (mid - e_int) / dt + ifar - (e_we_re - mid) / rs_ohm > 0.0)
                        hi = mid;
                    else
                        lo = mid;
                end
                e_new = 0.5 * (lo + hi);
            end
            s    = c_surf(e_new);
            ifar = -n_e * F_C * area_cm2 * d_cm2_s * (fa + fb * s);
            // substitute back: the new profile
            c[0] = s;
            for (k = 1; k <= N_GRID; k = k + 1) c[k] = p[k] + q[k] * c[k-1];
            i_we  = ifar + cdl_f * (e_new - e_int) / dt;
            i_far = ifar;
            e_int = e_new;
        end
    endtask

    always @(posedge tick) begin
        if (!($realtime * 1e-9 > t_last))
            $fatal(1, "rs_cell: two steps at t = %g s", t_last);
        step($realtime * 1e-9 - t_last);
        t_last = $realtime * 1e-9;
    end
endmodule
