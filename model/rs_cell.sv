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
// Time: the cell samples e_we_re every DT_S seconds, at t = k DT_S (k = 1, 2, ...), and updates its
// outputs at once; a bench changes the potential between samples.
//
// Time step: backward Euler (implicit), because the grid's first cell is 0.5 um: an explicit step
// would need D dt / dx^2 <= 1/2, dt <= 0.16 ms, 750 000 steps for one cycle at 10 mV/s. The
// implicit step is stable at any size and is chosen for accuracy instead: the bench sets DT_S so
// that E moves 0.25 mV a step (about 100 steps per R T / n F), the same count at every scan rate.
//
// Grid: nodes x_0 = 0 ... x_N = L, spacing growing geometrically, h_j = DX0_CM * GRID_RATIO^j.
//   DX0_CM = 0.5 um: the diffusion layer at the fastest rate (250 mV/s), sqrt(D R T / n F v)
//   = sqrt(7.6e-6 cm2/s * 0.103 s) = 8.8 um, spans about 13 nodes.
//   N_GRID = 110, GRID_RATIO = 1.05: L = DX0_CM (1.05^110 - 1) / 0.05 = 2.1 mm, seven diffusion
//   lengths sqrt(D t) of the slowest run (10 mV/s over a 0.6 V window and back plus a hold,
//   t about 130 s: 0.31 mm).
//
// Each step: the tridiagonal system of the implicit step is eliminated from the bulk end, which
// leaves C_O at the first two nodes as straight lines in the surface value s = C_O(0); then the
// interface node, Cdl (E_int - E_int_old) / dt + i_far(s(E_int)) = (E - E_int) / Rs, is solved for
// E_int by bisection (its left side rises with E_int; i_far rises with E_int through the Nernst
// boundary); then the profile is substituted back. With RS_OHM = 0 the interface sits at E.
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
    parameter real    DT_S     = 1e-3,     // time step, s (the bench sets it from the scan rate)
    parameter real    DX0_CM   = 0.5e-4,   // first grid spacing, cm
    parameter real    GRID_RATIO = 1.05,   // growth of the spacing from node to node
    parameter integer N_GRID   = 110       // number of grid intervals
) (
    input  real e_we_re,
    output real i_we,
    output real i_far,
    output real e_int
);
    localparam real F_C   = 96485.332;     // Faraday constant, C/mol
    localparam real R_GAS = 8.314462;      // gas constant, J/(mol K)
    localparam real NF_RT = N_E * F_C / (R_GAS * T_K);   // 1/V
    localparam real C_TOT = C_O_BULK + C_R_BULK;

    real c  [0:N_GRID];                    // C_O at the nodes, mol/cm^3
    real h  [0:N_GRID-1];                  // spacing after node j, cm
    real a  [1:N_GRID-1];                  // implicit coupling to node j-1 (D dt weights)
    real cc [1:N_GRID-1];                  // implicit coupling to node j+1
    real p  [1:N_GRID];                    // elimination: C_O(j) = p(j) + q(j) C_O(j-1)
    real q  [1:N_GRID];
    real g0, g1, g2;                       // dC/dx(0) = g0 C(0) + g1 C(1) + g2 C(2), 2nd order
    integer j;

    // surface concentration of O that the Nernst boundary sets at the interface potential
    function automatic real c_surf(input real e);
        c_surf = C_TOT / (1.0 + $exp(-NF_RT * (e - E0_V)));
    endfunction

    initial begin
        for (j = 0; j < N_GRID; j = j + 1) h[j] = DX0_CM * GRID_RATIO ** j;
        for (j = 1; j < N_GRID; j = j + 1) begin
            a[j]  = 2.0 * D_CM2_S * DT_S / ((h[j-1] + h[j]) * h[j-1]);
            cc[j] = 2.0 * D_CM2_S * DT_S / ((h[j-1] + h[j]) * h[j]);
        end
        // one-sided derivative at x = 0 on the first two spacings (exact for a parabola)
        g0 = -(2.0 * h[0] + h[1]) / (h[0] * (h[0] + h[1]));
        g1 = (h[0] + h[1]) / (h[0] * h[1]);
        g2 = -h[0] / (h[1] * (h[0] + h[1]));
        for (j = 0; j <= N_GRID; j = j + 1) c[j] = C_O_BULK;
        e_int = E_INIT_V;
        i_we  = 0.0;
        i_far = 0.0;
    end

    task automatic step;
        real fa, fb;                       // dC/dx(0) = fa + fb s after elimination
        real lo, hi, mid, e_new, s, ifar, r;
        integer k;
        begin
            // eliminate from the bulk end: C(N) = C_O* ; C(j) = p(j) + q(j) C(j-1)
            p[N_GRID] = C_O_BULK;
            q[N_GRID] = 0.0;
            for (k = N_GRID - 1; k >= 1; k = k - 1) begin
                r    = 1.0 + a[k] + cc[k] - cc[k] * q[k+1];
                p[k] = (c[k] + cc[k] * p[k+1]) / r;
                q[k] = a[k] / r;
            end
            // C(1) = p1 + q1 s, C(2) = p2 + q2 C(1): the surface gradient is a line in s
            fa = g1 * p[1] + g2 * (p[2] + q[2] * p[1]);
            fb = g0 + g1 * q[1] + g2 * q[2] * q[1];
            if (RS_OHM <= 0.0) begin
                e_new = e_we_re;
            end else begin
                // Cdl (x - E_int) / dt + i_far(x) - (E - x) / Rs = 0, rising in x: bisect
                lo = -10.0;
                hi = 10.0;
                for (k = 0; k < 60; k = k + 1) begin
                    mid  = 0.5 * (lo + hi);
                    s    = c_surf(mid);
                    ifar = -N_E * F_C * AREA_CM2 * D_CM2_S * (fa + fb * s);
                    if (CDL_F * (mid - e_int) / DT_S + ifar - (e_we_re - mid) / RS_OHM > 0.0)
                        hi = mid;
                    else
                        lo = mid;
                end
                e_new = 0.5 * (lo + hi);
            end
            s    = c_surf(e_new);
            ifar = -N_E * F_C * AREA_CM2 * D_CM2_S * (fa + fb * s);
            // substitute back: the new profile
            c[0] = s;
            for (k = 1; k <= N_GRID; k = k + 1) c[k] = p[k] + q[k] * c[k-1];
            i_we  = ifar + CDL_F * (e_new - e_int) / DT_S;
            i_far = ifar;
            e_int = e_new;
        end
    endtask

    always begin
        #(DT_S * 1e9);
        step;
    end
endmodule
