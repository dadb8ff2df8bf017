# ------------------------------------------------------------------------------
# model_params.py: the model's parameter file from block benches
# ------------------------------------------------------------------------------
"""The model's parameter file from the block benches of benches/model/ (one corner).

usage: python3 benches/post/model_params.py --dda blk_dda_lin.txt --swing blk_dda_swing.txt
         --rsense blk_rsense.txt --sw-ramp blk_sw_ramp.txt --sw-log blk_sw.log
         --bias-log bias_start.log --ca-dc ca_dc.txt --ca-step ca_step.txt
         [--t-step 2e-6] [--corner NAME] --out FILE

Every parameter comes from a block simulation at the corner; none from the whole circuit's
readout, which the model is compared on (benches/model/model.sh). The file holds one
`name = value` a line (SI units), with '#' comments saying where each comes from; the model
(model/odepot_model.sv) reads it at time 0 and stops on a missing name.

  dda_gain, dda_offset_v   least-squares line of V(OUT)-V(REF) against V(SP)-V(SN), |vd| <= 0.23 V
                           (odepot_dda alone, blk_dda.sp)
  iout_hi_v, iout_lo_v     the largest and smallest V(OUT)-V(REF) over vd = +-0.8 V: the swing
  rsense_ohm               slope of V(B)-V(A) against the current, +-12 uA (odepot_rsense, blk_rsense.sp)
  loop_gain, loop_offset_v least-squares line of V(WE)-V(RE) against the command over +-1 V, the CA
                           in its loop fixture with the dummy cell (blk_ca.sp)
  re_offset_v              mean of V(RE)-V(AGND) over that sweep (the common-mode loop's offset)
  tau_ramp_s               the switch's release ramp: the area over its step response,
                           tau = integral of (1 - cmd/final) dt, exact for one pole (blk_sw.sp)
  f_loop_hz, zeta_loop,    the fixture's step response of V(WE)-V(RE) to a 0.5 V command step,
  tau_slow_s, slow_frac    fitted as the ramp (tau_ramp_s), the loop's dominant pole pair
                           (natural frequency f_loop_hz, damping zeta_loop), and a slow part
                           (weight slow_frac, tau_slow_s) behind it (fit_step)
  t_bias_s                 benches/bias_start.sp's t_start_us (the bias from power-down)
  r_park_ohm               one parking path, WE pin to AGND, RUN low (blk_sw.sp)
A table or log that is missing, garbled or short, or a fit that fails, is an error (exit 2, no file).
"""
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import meas  # noqa: E402
from meas import MeasError  # noqa: E402

NEAR_FINAL_V = 5e-3       # the step fit weights the samples this close to the final value ...
NEAR_FINAL_WEIGHT = 100.0  # ... this much more (see fit_step)
FIT_DT_S = 0.1e-6         # the step fit's time grid
DDA_FIT_V = 0.23          # |vd| of the gain fit: +-10 uA through 22 kOhm (rppd at wcs) and a margin


def line_fit(x, y):
    """Least-squares line y = a x + b; returns (a, b, largest |residual|)."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if len(x) < 3 or np.ptp(x) <= 0:
        raise MeasError("line fit: need at least three points with x varying")
    a, b = np.polyfit(x, y, 1)
    return float(a), float(b), float(np.max(np.abs(y - (a * x + b))))


def dda(lin_path, swing_path):
    t = meas.read_table(lin_path, ["vd", "vo"])
    keep = np.abs(t["vd"]) <= DDA_FIT_V + 1e-9
    if np.count_nonzero(keep) < 10 or t["vd"].min() > -0.2 or t["vd"].max() < 0.2:
        raise MeasError(f"{lin_path}: the sweep must cover at least +-0.2 V")
    g, off, res = line_fit(t["vd"][keep], t["vo"][keep])
    if not 1.0 < g < 20.0:
        raise MeasError(f"{lin_path}: DDA gain {g:.4g} is no amplifier's (expected about 4)")
    s = meas.read_table(swing_path, ["vd", "vo"])
    hi, lo = float(np.max(s["vo"])), float(np.min(s["vo"]))
    if not lo < off < hi:
        raise MeasError(f"{swing_path}: the swing {lo:.3g} to {hi:.3g} V does not hold the offset")
    return {"dda_gain": g, "dda_offset_v": off, "iout_hi_v": hi, "iout_lo_v": lo}, res


def rsense(path):
    t = meas.read_table(path, ["ir", "vba"])
    r, _, res = line_fit(t["ir"], t["vba"])
    if r <= 0:
        raise MeasError(f"{path}: sense resistance {r:.4g} Ohm is not positive")
    return r, res


def ca_dc(path):
    t = meas.read_table(path, ["vcmd", "we", "re", "agnd"])
    if t["vcmd"].min() > -0.99 or t["vcmd"].max() < 0.99:
        raise MeasError(f"{path}: the command sweep must cover +-1 V")
    g, off, res = line_fit(t["vcmd"], t["we"] - t["re"])
    if not 0.5 < g < 1.5:
        raise MeasError(f"{path}: loop gain {g:.4g} (expected near 1): the loop does not hold")
    return {"loop_gain": g, "loop_offset_v": off,
            "re_offset_v": float(np.mean(t["re"] - t["agnd"]))}, res


def ramp_tau(time, v, t_step):
    """Time constant of a one-pole step response starting at t_step: area over (1 - v/final).

    final = mean of v over the last 10% of the record, which must have settled (within 0.1%
    of final over that window)."""
    time = np.asarray(time, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(time) < 10 or np.any(np.diff(time) < 0):
        raise MeasError("ramp: need an increasing time column and at least ten points")
    t_end = time[-1]
    tail = time >= t_end - 0.1 * (t_end - t_step)
    final = float(np.mean(v[tail]))
    if final == 0 or np.ptp(v[tail]) > 1e-3 * abs(final):
        raise MeasError("ramp: the record has not settled at its end")
    after = time >= t_step
    tt = np.concatenate([[t_step], time[after]])
    vv = np.concatenate([[np.interp(t_step, time, v)], v[after]])
    e = 1.0 - vv / final
    tau = float(np.sum((e[1:] + e[:-1]) * np.diff(tt)) / 2.0)
    if tau <= 0:
        raise MeasError("ramp: no positive time constant")
    return tau


def second_order_phi(w0, zeta, dt):
    """Transition matrix over dt of d'' + 2 zeta w0 d' + w0^2 d = 0, states (d, d'), 0 < zeta < 1:
    the exact update of the loop's pole pair for an input held over the step (the model's)."""
    w0 = np.asarray(w0, dtype=float)
    sig = zeta * w0
    wd = w0 * np.sqrt(1.0 - zeta ** 2)
    e = np.exp(-sig * dt)
    c, s = np.cos(wd * dt), np.sin(wd * dt)
    return (e * (c + sig / wd * s), e * s / wd, -w0 ** 2 * e * s / wd, e * (c - sig / wd * s))


def loop_responses(tt, tau_r, w0, zeta, tau_s, dt):
    """Unit-step responses on the uniform grid tt (0, dt, 2 dt ...) of: the ramp tau_r, then the
    pole pair (w0, zeta) -> h2; then h2 through the slow part tau_s -> h3. w0 and zeta are arrays
    (one response a candidate), updated as the model updates them (input held over each step)."""
    n = len(tt)
    kr = 1.0 - np.exp(-dt / tau_r)
    ks = 1.0 - np.exp(-dt / tau_s)
    f11, f12, f21, f22 = second_order_phi(w0, zeta, dt)
    h2 = np.zeros((len(w0), n))
    h3 = np.zeros((len(w0), n))
    u = 0.0
    p = np.zeros(len(w0))
    v = np.zeros(len(w0))
    x = np.zeros(len(w0))
    for k in range(1, n):
        u = u + (1.0 - u) * kr
        d = p - u
        d, v = f11 * d + f12 * v, f21 * d + f22 * v
        p = u + d
        x = x + (p - x) * ks
        h2[:, k] = p
        h3[:, k] = x
    return h2, h3


def fit_step(time, cell, t_step, tau_r):
    """Fit the loop's step response behind the release ramp tau_r (the model's equations):
        cell(t) = c0 + w_f h2(t) + w_s h3(t)
    h2: the ramp followed by the loop's pole pair (natural frequency f0, damping zeta; the
    ringing that the wake records show at the slow and fast corners), h3: h2 through a slow part
    tau_s. A grid over f0 (2 to 200 kHz), zeta (0.1 to 0.98) and tau_s (5 us to 3 ms), linear least
    squares for w_f and w_s at each point, on a 0.1 us grid, weighted 100 to 1 in favour of the
    samples within 5 mV of the final value, so that the settling into the 2 mV band (what the
    wake-up and READY depend on) is fitted closely, the slew at the start, which no linear
    response follows, loosely.
    Returns (f0_hz, zeta, tau_s, slow_frac = w_s / (w_f + w_s), the largest error once the record
    is within 5 mV of final, the largest error anywhere), in SI units; |slow_frac| must stay
    under 0.5 (a slow part, not a second loop in disguise)."""
    time = np.asarray(time, dtype=float)
    cell = np.asarray(cell, dtype=float)
    before = time < t_step
    if np.count_nonzero(before) < 2 or np.count_nonzero(~before) < 50:
        raise MeasError("step fit: the record needs points before and after the step")
    if np.any(np.diff(time) <= 0):
        raise MeasError("step fit: time must increase")
    c0 = float(np.mean(cell[before]))
    dt = FIT_DT_S
    tt = np.arange(0.0, time[-1] - t_step, dt)
    y = np.interp(tt + t_step, time, cell) - c0
    step = float(np.mean(y[tt >= 0.9 * tt[-1]]))
    if abs(step) < 1e-3:
        raise MeasError("step fit: the cell potential does not move")
    wt = np.where(np.abs(y - step) < NEAR_FINAL_V, NEAR_FINAL_WEIGHT, 1.0)
    f0s, zetas = np.meshgrid(np.geomspace(2e3, 200e3, 40), np.linspace(0.1, 0.98, 23))
    f0s, zetas = f0s.ravel(), zetas.ravel()
    best = None
    for tau_s in np.geomspace(5e-6, 3e-3, 25):
        h2, h3 = loop_responses(tt, tau_r, 2 * np.pi * f0s, zetas, tau_s, dt)
        # weighted normal equations of y = w_f h2 + w_s h3, one 2x2 system a candidate
        a11 = np.sum(wt * h2 * h2, axis=1)
        a12 = np.sum(wt * h2 * h3, axis=1)
        a22 = np.sum(wt * h3 * h3, axis=1)
        b1 = np.sum(wt * h2 * y, axis=1)
        b2 = np.sum(wt * h3 * y, axis=1)
        det = a11 * a22 - a12 * a12
        ok = np.abs(det) > 1e-12 * a11 * a22
        wf = np.where(ok, (b1 * a22 - b2 * a12) / np.where(ok, det, 1.0), 0.0)
        ws = np.where(ok, (a11 * b2 - a12 * b1) / np.where(ok, det, 1.0), 0.0)
        tot = wf + ws
        frac = np.where(tot != 0, ws / np.where(tot != 0, tot, 1.0), 1.0)
        ok &= np.abs(frac) < 0.5
        if not np.any(ok):
            continue
        res = np.sum(wt * (wf[:, None] * h2 + ws[:, None] * h3 - y) ** 2, axis=1)
        res[~ok] = np.inf
        k = int(np.argmin(res))
        if best is None or res[k] < best[0]:
            fit = wf[k] * h2[k] + ws[k] * h3[k]
            best = (res[k], f0s[k], zetas[k], tau_s, frac[k], fit)
    if best is None:
        raise MeasError("step fit: no fit with a slow part under half the step")
    _, f0, zeta, tau_s, frac, fit = best
    near = np.abs(y - step) < NEAR_FINAL_V
    tail = tt >= tt[np.nonzero(~near)[0][-1]] if np.any(~near) else tt >= 0
    return (float(f0), float(zeta), float(tau_s), float(frac),
            float(np.max(np.abs(fit - y)[tail])), float(np.max(np.abs(fit - y))))


def figure_from_log(path, name):
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise MeasError(f"{path}: cannot read ({exc.strerror})") from exc
    hits = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.M)
    if len(hits) != 1:
        raise MeasError(f"{path}: {len(hits)} lines '{name} = ...' (need exactly one)")
    try:
        v = float(hits[0])
    except ValueError as exc:
        raise MeasError(f"{path}: '{name} = {hits[0]}' is not a number") from exc
    if not np.isfinite(v):
        raise MeasError(f"{path}: {name} is not finite")
    return v


def build(a):
    p = {}
    notes = {}
    d, res = dda(a.dda, a.swing)
    p.update(d)
    notes["dda_gain"] = f"odepot_dda, blk_dda.sp (line residual {res * 1e3:.3g} mV at OUT)"
    r, res = rsense(a.rsense)
    p["rsense_ohm"] = r
    notes["rsense_ohm"] = f"odepot_rsense, blk_rsense.sp (line residual {res * 1e6:.3g} uV)"
    c, res = ca_dc(a.ca_dc)
    p.update(c)
    notes["loop_gain"] = f"CA loop fixture, dummy cell, blk_ca.sp (line residual {res * 1e3:.3g} mV)"
    s = meas.read_table(a.sw_ramp, ["time", "cmd"])
    p["tau_ramp_s"] = ramp_tau(s["time"], s["cmd"], a.t_step)
    notes["tau_ramp_s"] = "odepot_sw released, blk_sw.sp"
    st = meas.read_table(a.ca_step, ["time", "cell", "cmd"])
    f0, zeta, tau_s, frac, e_tail, e_all = fit_step(st["time"], st["cell"], a.t_step,
                                                    p["tau_ramp_s"])
    p["f_loop_hz"], p["zeta_loop"], p["tau_slow_s"], p["slow_frac"] = f0, zeta, tau_s, frac
    notes["f_loop_hz"] = (f"CA loop fixture 0.5 V step, blk_ca.sp (fit within {e_tail * 1e3:.3g} mV "
                           f"once within 5 mV of final; {e_all * 1e3:.3g} mV at most in the slew)")
    p["t_bias_s"] = figure_from_log(a.bias_log, "t_start_us") * 1e-6
    notes["t_bias_s"] = "benches/bias_start.sp"
    p["r_park_ohm"] = figure_from_log(a.sw_log, "r_park_ohm")
    notes["r_park_ohm"] = "odepot_sw parked, blk_sw.sp"
    if p["r_park_ohm"] <= 0:
        raise MeasError("r_park_ohm is not positive")
    return p, notes


def write(p, notes, corner, out):
    lines = [f"# Odepot model parameters at corner {corner}, from block simulations only",
             "# (benches/model/params.sh, benches/post/model_params.py; generated, not edited)"]
    for k, v in p.items():
        if not np.isfinite(v):
            raise MeasError(f"{k} is not finite")
        if k in notes:
            lines.append(f"# {k}: {notes[k]}")
        lines.append(f"{k} = {v:.9g}")
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    for opt in ("dda", "swing", "rsense", "sw-ramp", "sw-log", "bias-log", "ca-dc", "ca-step",
                "out"):
        ap.add_argument("--" + opt, required=True)
    ap.add_argument("--t-step", type=float, default=2e-6,
                    help="time of the command step in blk_sw.sp and blk_ca.sp (s)")
    ap.add_argument("--corner", default="unknown")
    a = ap.parse_args(argv)
    try:
        p, notes = build(a)
        write(p, notes, a.corner, a.out)
    except MeasError as exc:
        sys.stderr.write(f"model_params: error: {exc}\n")
        if os.path.exists(a.out):
            os.remove(a.out)
        return 2
    for k, v in p.items():
        print(f"param {k} {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
