// odepot_model: real-number model of the Odepot potentiostat front end (hand-written
// SystemVerilog; Icarus 13 with -g2012, Verilator 5).
//
// Ports are the IP's pins (ip/odepot.spice), reals for the analog ones, plus I_EXT, the current
// of an external cell model (A, out of WE into the cell's interface), used when CELL = "external".
//
// Every figure of the IP comes from a parameter file written by block simulations at one corner
// (benches/model/params.sh); the path is the parameter PARAMS or the plusarg +odepot_params=FILE
// (the plusarg wins). It is read at time 0: a missing file, a missing, repeated or unknown name,
// or a line that does not read `name = number` stops the simulation ($fatal). No figure of the
// IP is typed in here; the cells' own elements (the specification's dummy and resistive cells)
// are, as the bench's test loads.
//
// Equations (time t; every first-order part is updated exactly over a step of length dt for an
// input held over it: x <- u + (x - u) exp(-dt / tau)):
//
//  Enables (odepot_ctl chains them: RUN needs BIAS, REL needs RUN):
//    bias_ok = BIAS_EN high for at least t_bias_s                 (benches/bias_start.sp)
//    run     = bias_ok and CM_EN                                  (CA, CM OTA and DDA on, parking open)
//    rel     = run and DIFF_REL                                   (the command reaches the CA)
//  Release ramp (odepot_sw: RC of its rppd and MIM):
//    d cmd_r / dt = (u - cmd_r) / tau_ramp_s,   u = rel ? V(VCMD) - V(AGND) : 0
//  Potential, while run (the CA's two loops; the common-mode loop puts RE at AGND):
//    x_f'' + 2 zeta w0 x_f' + w0^2 x_f = w0^2 loop_gain cmd_r      dominant pole pair,
//                                     w0 = 2 pi f_loop_hz, damping zeta_loop (0 < zeta < 1)
//    d x_s / dt = (x_f - x_s) / tau_slow_s                        slow part behind it
//    E = V(WE) - V(RE) = (1 - slow_frac) x_f + slow_frac x_s + loop_offset_v
//    V(RE) = V(AGND) + re_offset_v,   V(WE) = V(RE) + E
//    (when run rises, x_f = x_s = E - loop_offset_v, x_f' = 0: the loops start where the cell is)
//    The pair is updated exactly for its input held over the step: with d = x_f - target,
//    (d, d') <- PHI (d, d'), PHI = exp(A dt), A = [0 1; -w0^2 -2 zeta w0], in closed form.
//  Cell current I (out of WE into the cell):
//    dummy:     I = E / R_CT + C_DL dE/dt         (CE -10 kOhm- RE -(1 MOhm || 1 nF)- WE),
//               dE/dt = (1 - slow_frac) x_f' + slow_frac (x_f - x_s) / tau_slow_s
//    resistive: I = E / R_RES                     (CE -10 kOhm- RE -100 kOhm- WE)
//    external:  I = I_EXT
//    V(CE) = V(RE) - R_SOL I  (dummy, resistive);  V(CE) = V(RE) (external: that cell model holds
//    its own solution resistance, between its interface and RE)
//  Readout (odepot_dda reading odepot_rsense), while run:
//    IOUT = V(AGND) + clip(dda_gain rsense_ohm I + dda_offset_v, iout_lo_v, iout_hi_v),
//    and within VSS to VDD
//  Power-down (run low): IOUT = VSS (the DDA holds OUT there); WE and CE parked at AGND through
//    r_park_ohm each. Dummy cell: its double layer discharges around the loop
//    WE - park - AGND - park - CE - R_SOL - RE, d E / dt = -E / (C_DL (R_CT || (2 r_park + R_SOL))),
//    i_p = E / (2 r_park + R_SOL), V(WE) = AGND + r_park i_p, V(CE) = AGND - r_park i_p,
//    V(RE) = V(CE) - R_SOL i_p. Resistive and external cells: WE = RE = CE = AGND.
//
// What it leaves out: noise, mismatch (the file is one nominal corner), electrode faults, the
// outputs' current limit (the class-AB bridge's drive), the slew at the start of a large step
// (the step fit follows the settling closely, the first microseconds loosely), the DDA's own
// bandwidth and its small nonlinearity, and the dependence of the loop dynamics on the cell
// (fitted into the dummy cell, used for every cell).
//
// Time: a variable step, taken at every change of an input (VCMD, AGND, VDD, VSS, BIAS_EN, CM_EN,
// DIFF_REL, I_EXT) and, between changes, as long as a state still moves. Each step first advances
// every state exactly over dt, the time since the last step, with the inputs latched at that step
// (held over it); then it latches the inputs and sets the outputs, which hold until the next step.
// The next step comes when the fastest state could have moved REL_STEP of the largest distance of a
// state from where its input takes it, or TOL_V if more: a state's rate is bounded by its distance
// over its time constant (the pole pair's by w0 |d| + |d'|). dt is at least TSTEP_NS and at most
// TSTEP_MAX_NS, and a step falls on the end of the bias start-up wait. Once every distance is under
// TOL_V the model steps only on an input change. TSTEP_NS = 20 ns: under 1/100 of the fastest time
// constant met (1 / (zeta w0), 4 to 8 us at the five corners); REL_STEP = 2 %: an output held
// between steps lags its state by at most that; TOL_V = 1 uV: 1/3000 of the function row's 3 mV.
`timescale 1ns / 1ps
module odepot_model #(
    parameter CELL   = "dummy",   // "dummy", "resistive" or "external"
    parameter PARAMS = ""         // parameter file (benches/model/params.sh writes it)
) (
    input  real  VDD,
    input  real  VSS,
    input  real  VDDD,
    input  real  AGND,
    input  real  VCMD,
    input  logic BIAS_EN,
    input  logic CM_EN,
    input  logic DIFF_REL,
    input  real  I_EXT,
    output real  WE,
    output real  RE,
    output real  CE,
    output real  IOUT
);
  localparam real TSTEP_NS     = 20.0;   // shortest step between input changes, ns
  localparam real TSTEP_MAX_NS = 1.0e6;  // longest step while a state moves, ns
  localparam real REL_STEP     = 0.02;   // a state's move between two steps, of the distance
  localparam real TOL_V        = 1.0e-6; // settled: every distance under it, V
  // the specification's test cells (benches/cells/dummy_cell.spice, res_cell.spice)
  localparam real R_SOL = 10.0e3;   // solution resistance, CE to RE
  localparam real R_CT  = 1.0e6;    // dummy cell: charge-transfer resistance, RE to WE
  localparam real C_DL  = 1.0e-9;   // dummy cell: double layer, RE to WE
  localparam real R_RES = 100.0e3;  // resistive cell, RE to WE

  // ---------------------------------------------------------------- parameters from the file
  localparam integer NPAR = 15;
  real p_dda_gain, p_dda_offset_v, p_iout_hi_v, p_iout_lo_v, p_rsense_ohm;
  real p_loop_gain, p_loop_offset_v, p_re_offset_v;
  real p_tau_ramp_s, p_f_loop_hz, p_zeta_loop, p_tau_slow_s, p_slow_frac, p_t_bias_s, p_r_park_ohm;
  bit [NPAR-1:0] got;

  task automatic set_param(input string key, input real val, input string path);
    integer k;
    if (key == "dda_gain")           begin k = 0; p_dda_gain = val; end
    else if (key == "dda_offset_v")  begin k = 1; p_dda_offset_v = val; end
    else if (key == "iout_hi_v")     begin k = 2; p_iout_hi_v = val; end
    else if (key == "iout_lo_v")     begin k = 3; p_iout_lo_v = val; end
    else if (key == "rsense_ohm")    begin k = 4; p_rsense_ohm = val; end
    else if (key == "loop_gain")     begin k = 5; p_loop_gain = val; end
    else if (key == "loop_offset_v") begin k = 6; p_loop_offset_v = val; end
    else if (key == "re_offset_v")   begin k = 7; p_re_offset_v = val; end
    else if (key == "tau_ramp_s")    begin k = 8; p_tau_ramp_s = val; end
    else if (key == "f_loop_hz")     begin k = 9; p_f_loop_hz = val; end
    else if (key == "zeta_loop")     begin k = 10; p_zeta_loop = val; end
    else if (key == "tau_slow_s")    begin k = 11; p_tau_slow_s = val; end
    else if (key == "slow_frac")     begin k = 12; p_slow_frac = val; end
    else if (key == "t_bias_s")      begin k = 13; p_t_bias_s = val; end
    else if (key == "r_park_ohm")    begin k = 14; p_r_park_ohm = val; end
    else $fatal(1, "odepot_model: %0s: unknown parameter '%0s'", path, key);
    if (got[k]) $fatal(1, "odepot_model: %0s: parameter '%0s' given twice", path, key);
    got[k] = 1'b1;
  endtask

  task automatic read_params;
    string path, line, key, eq;
    integer fd, n, lineno, c;
    real val;
    if (!$value$plusargs("odepot_params=%s", path)) path = PARAMS;
    if (path == "") $fatal(1, "odepot_model: no parameter file (parameter PARAMS or +odepot_params=FILE)");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "odepot_model: cannot open the parameter file '%0s'", path);
    got = '0;
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      c = $fgets(line, fd);
      if (c == 0) break;
      lineno = lineno + 1;
      // blank lines and '#' comments
      n = $sscanf(line, "%s", key);
      if (n != 1 || key.substr(0, 0) == "#") continue;
      n = $sscanf(line, "%s %s %f", key, eq, val);
      if (n != 3 || eq != "=")
        $fatal(1, "odepot_model: %0s:%0d: not 'name = number': %0s", path, lineno, line);
      set_param(key, val, path);
    end
    $fclose(fd);
    if (got != '1) $fatal(1, "odepot_model: %0s: parameters missing (mask %b, bit 0 = dda_gain ... 14 = r_park_ohm)", path, got);
    if (p_tau_ramp_s <= 0 || p_f_loop_hz <= 0 || p_tau_slow_s <= 0 ||
        p_zeta_loop <= 0 || p_zeta_loop >= 1 || p_rsense_ohm <= 0 ||
        p_r_park_ohm <= 0 || p_t_bias_s < 0 || p_iout_hi_v <= p_iout_lo_v)
      $fatal(1, "odepot_model: %0s: a time constant, resistance or swing out of range", path);
    if (CELL != "dummy" && CELL != "resistive" && CELL != "external")
      $fatal(1, "odepot_model: CELL = '%0s' (dummy, resistive or external)", CELL);
  endtask

  // ---------------------------------------------------------------- state
  real    cmd_r, x_f, v_f, x_s, e_cell, i_cell, i_p;
  real    u_l;                      // the ramp's input as latched at the last step, V
  real    t_last, t_bias_on;        // s
  logic   bias_prev, bias_ok, run, rel;
  real    w0, sg, wd;               // the pole pair: w0, zeta w0, w0 sqrt(1 - zeta^2)
  real    tau_park;                 // dummy cell parked: C_DL against R_CT || (2 r_park + R_SOL)
  real    dt_next_ns;               // the next step if no input changes first; < 0: none

  function automatic real clip(input real x, input real lo, input real hi);
    return (x < lo) ? lo : ((x > hi) ? hi : x);
  endfunction

  function automatic real absr(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  task automatic step;
    real now, dt, tgt, d, e, c, s, f11, f12, f21, f22, r_loop, de_dt, dmax, rmax, t_on;
    logic run_now;
    now = $realtime * 1e-9;
    dt = now - t_last;
    t_last = now;
    // 1. advance over dt, the inputs held as latched at the last step
    cmd_r = u_l + (cmd_r - u_l) * $exp(-dt / p_tau_ramp_s);
    if (run) begin
      tgt = p_loop_gain * cmd_r;
      // PHI = exp(A dt) of the pole pair, underdamped (0 < zeta < 1)
      e = $exp(-sg * dt);
      c = $cos(wd * dt);
      s = $sin(wd * dt);
      f11 = e * (c + sg / wd * s);
      f12 = e * s / wd;
      f21 = -w0 * w0 * e * s / wd;
      f22 = e * (c - sg / wd * s);
      d = x_f - tgt;
      x_f = tgt + f11 * d + f12 * v_f;
      v_f = f21 * d + f22 * v_f;
      x_s = x_f + (x_s - x_f) * $exp(-dt / p_tau_slow_s);
      e_cell = (1.0 - p_slow_frac) * x_f + p_slow_frac * x_s + p_loop_offset_v;
    end else if (CELL == "dummy") begin
      e_cell = e_cell * $exp(-dt / tau_park);
    end
    // 2. latch the inputs: enables (bias_ok a wait of t_bias_s after BIAS_EN rises), command
    if (BIAS_EN === 1'b1) begin
      if (bias_prev !== 1'b1) t_bias_on = now;
      bias_ok = (now - t_bias_on) >= p_t_bias_s - 0.5e-12;
    end else bias_ok = 1'b0;
    bias_prev = BIAS_EN;
    run_now = bias_ok && (CM_EN === 1'b1);
    if (run_now && !run) begin
      // the loops start where the cell is
      x_f = e_cell - p_loop_offset_v;
      v_f = 0.0;
      x_s = x_f;
    end
    run = run_now;
    rel = run && (DIFF_REL === 1'b1);
    u_l = rel ? (VCMD - AGND) : 0.0;
    // 3. outputs
    if (run) begin
      de_dt = (1.0 - p_slow_frac) * v_f + p_slow_frac * (x_f - x_s) / p_tau_slow_s;
      case (CELL)
        "dummy":     i_cell = e_cell / R_CT + C_DL * de_dt;
        "resistive": i_cell = e_cell / R_RES;
        default:     i_cell = I_EXT;
      endcase
      RE = AGND + p_re_offset_v;
      WE = RE + e_cell;
      CE = (CELL == "external") ? RE : RE - R_SOL * i_cell;
      IOUT = AGND + clip(p_dda_gain * p_rsense_ohm * i_cell + p_dda_offset_v,
                         p_iout_lo_v, p_iout_hi_v);
      IOUT = clip(IOUT, VSS, VDD);
    end else begin
      IOUT = VSS;
      if (CELL == "dummy") begin
        r_loop = 2.0 * p_r_park_ohm + R_SOL;
        i_p = e_cell / r_loop;
        i_cell = -i_p - e_cell / R_CT;   // out of WE into the cell: against the loop current
        WE = AGND + p_r_park_ohm * i_p;
        CE = AGND - p_r_park_ohm * i_p;
        RE = CE - R_SOL * i_p;
      end else begin
        e_cell = 0.0;
        i_cell = (CELL == "external") ? I_EXT : 0.0;
        WE = AGND;
        RE = AGND;
        CE = AGND;
      end
    end
    // 4. the next step: each state's distance from where its input takes it, and its rate
    dmax = absr(u_l - cmd_r);
    rmax = dmax / p_tau_ramp_s;
    if (run) begin
      d = x_f - p_loop_gain * cmd_r;
      dmax = (absr(d) + absr(v_f) / w0 > dmax) ? absr(d) + absr(v_f) / w0 : dmax;
      rmax = (w0 * absr(d) + absr(v_f) > rmax) ? w0 * absr(d) + absr(v_f) : rmax;
      d = absr(x_f - x_s);
      dmax = (d > dmax) ? d : dmax;
      rmax = (d / p_tau_slow_s > rmax) ? d / p_tau_slow_s : rmax;
    end else if (CELL == "dummy") begin
      dmax = (absr(e_cell) > dmax) ? absr(e_cell) : dmax;
      rmax = (absr(e_cell) / tau_park > rmax) ? absr(e_cell) / tau_park : rmax;
    end
    if (dmax < TOL_V) dt_next_ns = -1.0;
    else dt_next_ns = clip(((REL_STEP * dmax > TOL_V) ? REL_STEP * dmax : TOL_V) / rmax * 1e9,
                           TSTEP_NS, TSTEP_MAX_NS);
    if (BIAS_EN === 1'b1 && !bias_ok) begin
      // step at the end of the bias wait (1 ps at least: the time unit's resolution)
      t_on = (t_bias_on + p_t_bias_s - now) * 1e9;
      t_on = (t_on < 1e-3) ? 1e-3 : t_on;
      dt_next_ns = (dt_next_ns < 0.0 || t_on < dt_next_ns) ? t_on : dt_next_ns;
    end
  endtask

  initial begin
    read_params();
    w0 = 2.0 * 3.14159265358979 * p_f_loop_hz;
    sg = p_zeta_loop * w0;
    wd = w0 * $sqrt(1.0 - p_zeta_loop * p_zeta_loop);
    tau_park = C_DL * (R_CT * (2.0 * p_r_park_ohm + R_SOL)) / (R_CT + 2.0 * p_r_park_ohm + R_SOL);
    cmd_r = 0.0; x_f = 0.0; v_f = 0.0; x_s = 0.0; e_cell = 0.0; i_cell = 0.0; i_p = 0.0; u_l = 0.0;
    t_last = 0.0; t_bias_on = 0.0; bias_prev = 1'b0; bias_ok = 1'b0; run = 1'b0; rel = 1'b0;
    WE = 0.0; RE = 0.0; CE = 0.0; IOUT = 0.0;
    step();
    forever begin
      if (dt_next_ns < 0.0) begin
        @(VCMD or AGND or VDD or VSS or BIAS_EN or CM_EN or DIFF_REL or I_EXT);
      end else begin
        // the next step, or an input change before it
        fork
          #(dt_next_ns);
          @(VCMD or AGND or VDD or VSS or BIAS_EN or CM_EN or DIFF_REL or I_EXT);
        join_any
        disable fork;
      end
      step();
    end
  end
endmodule
