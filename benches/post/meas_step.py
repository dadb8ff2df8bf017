# ------------------------------------------------------------------------------
# meas_step.py: step-response measures: ringing, drive, recovery
# ------------------------------------------------------------------------------
"""Step-response measures of the Odepot benches: ringing after a disturbance, drive and recovery.

Tables are read with meas.read_table (wrdata with wr_singlescale and wr_vecnames); a measure
that cannot be made raises meas.MeasError, and the scripts print no figure. Units: tables in
SI (s, V, A), figures with their unit in the name.

Ringing (ringing()): the record of one observable x(t) around one step at t_step, up to t_end.
  final  the time-mean of x over the last 2 us of the window; the window must be settled: x
         moves by at most 10% of the first peak's deviation over its last 10 us.
  peaks  extrema found with a hysteresis of 0.5% of the largest excursion from the level before
         the step: an extremum counts once x has come back from it by that much, so numerical
         ripple is no peak. pk1, pk2: the first two extrema's deviations from final (pk2 = 0
         without a second one).
  ring   the decrement of the least damped oscillation in the response, in %: the ratio of one
         half-cycle's amplitude to the one before it, exp(pi Re(p) / Im(p)) for a pole pair p.
         The poles come from a matrix pencil (Hua and Sarkar, IEEE Trans. ASSP 38 (5), 1990) of
         x resampled every 20 ns from the first extremum over 20 us (or to the window's end):
         x is fitted as a sum of at most 10 damped exponentials and sinusoids, and only the
         oscillations whose amplitude at the first extremum is at least 10% of |pk1| count.
         Unlike a ratio of peaks, it reads a ring riding on a slow tail (the common-mode
         loop's), and one that follows a fast spike of the pads, at its own damping. A two-pole
         loop reads 18% at 50 deg of phase margin (damping ratio 0.48) and 42% at 30 deg
         (0.27); a response with no oscillation of that size reads 0.
  f_ring the frequency of that oscillation (0 with none).
  t10    the time from the step to the last excursion of |x - final| beyond 10% of |pk1|.
A window where x never leaves the level before the step by more than the floor (default 50 uV),
or where no first extremum is found (x moves to a new level and stays), is refused: no figure.

Drive (drive_reach(), from a dc sweep of the command into a low-impedance cell): the largest
current an output sources or sinks while |V(WE) - V(RE) - vcmd| stays within 3 mV, counted from
0 V outward up to the first point beyond. Recovery (recovery(), from a transient): the time from
an overload's end back to within 2 mV of the command for good, and the largest excursion past
the command after it; the record must end settled there.
"""

import numpy as np

import meas
from meas import MeasError

HYSTERESIS = 0.005       # of the largest excursion from the level before the step
PENCIL_DT_S = 20e-9      # the matrix pencil's sampling step
PENCIL_SPAN_S = 20e-6    # and its span from the first extremum
PENCIL_MIN_S = 2e-6      # the least span it is run on
PENCIL_ORDER = 10        # at most this many exponentials
PENCIL_TOL = 1e-6        # singular values below this fraction of the largest are noise
RING_AMPLITUDE = 0.10    # of |pk1|: the least oscillation amplitude that counts
PRE_WINDOW_S = 1e-6      # the level before the step: mean over this much before it
FINAL_WINDOW_S = 2e-6    # the final level: mean over the last this much of the window
SETTLED_WINDOW_S = 10e-6
SETTLED_FRACTION = 0.10  # of |pk1|: the most x may move over the last 10 us of the window
T10_FRACTION = 0.10
FLOOR_V = 50e-6


def _window(time, x, t0, t1):
    sel = (time >= t0) & (time <= t1)
    if np.count_nonzero(sel) < 3:
        raise MeasError(f"fewer than three points between {t0 * 1e6:.4g} and {t1 * 1e6:.4g} us")
    return time[sel], x[sel]


def _mean(time, x, t0, t1):
    tw, xw = _window(time, x, t0, t1)
    return float(np.sum((xw[1:] + xw[:-1]) * np.diff(tw)) / 2.0 / (tw[-1] - tw[0]))


def zigzag(x, h):
    """Indices of the extrema of x with hysteresis h (> 0), in order.

    The direction of the first move is that of the first sample more than h from x[0]. An
    extremum is confirmed once x comes back from it by more than h; the last, unconfirmed
    running extreme is returned apart. Returns (confirmed, last) with last the index of the
    running extreme at the end (None if x never moved by h).
    """
    x = np.asarray(x, dtype=float)
    if not h > 0:
        raise MeasError("zigzag: the hysteresis must be positive")
    moved = np.nonzero(np.abs(x - x[0]) > h)[0]
    if len(moved) == 0:
        return [], None
    k0 = moved[0]
    up = x[k0] > x[0]
    cand = k0
    out = []
    for k in range(k0 + 1, len(x)):
        if up:
            if x[k] > x[cand]:
                cand = k
            elif x[cand] - x[k] > h:
                out.append(cand)
                up, cand = False, k
        else:
            if x[k] < x[cand]:
                cand = k
            elif x[k] - x[cand] > h:
                out.append(cand)
                up, cand = True, k
    return out, cand


def pencil(y, dt, order=PENCIL_ORDER, tol=PENCIL_TOL):
    """Poles and amplitudes of y[n] = sum_i c_i exp(p_i n dt), by the matrix pencil method.

    y: uniformly sampled, dt: its step (s). The Hankel matrix of y (pencil parameter N/2) is cut
    to its singular values above tol times the largest, at most `order` of them; the poles are
    the eigenvalues of the shifted pencil, and the amplitudes a least-squares fit to y.
    Returns (poles in 1/s, amplitudes) with amplitude 2|c| for a complex pole (the peak of its
    real sinusoid at the first sample), |c| for a real one.
    """
    y = np.asarray(y, dtype=float)
    n = len(y)
    if n < 20:
        raise MeasError("pencil: fewer than 20 samples")
    L = n // 2
    hankel = np.lib.stride_tricks.sliding_window_view(y, L + 1)
    _, sv, vh = np.linalg.svd(hankel, full_matrices=False)
    if not sv[0] > 0:
        raise MeasError("pencil: the record is zero")
    m = int(min(order, np.count_nonzero(sv > tol * sv[0])))
    v = vh[:m].T
    z = np.linalg.eigvals(np.linalg.pinv(v[:-1]) @ v[1:]).astype(complex)
    if np.any(z == 0):
        raise MeasError("pencil: a pole at z = 0")
    vander = z[np.newaxis, :] ** np.arange(n)[:, np.newaxis]
    c, *_ = np.linalg.lstsq(vander, y.astype(complex), rcond=None)
    poles = np.log(z) / dt
    amps = np.where(np.abs(poles.imag) > 0, 2.0, 1.0) * np.abs(c)
    return poles, amps


def _least_damped(time, x, final, t_from, t_stop, dt, pk1):
    """The least damped oscillation of x - final from t_from to t_stop, sampled every dt, among
    those whose amplitude at t_from is at least RING_AMPLITUDE of |pk1|: (decrement in %,
    frequency in Hz), (0, 0) with none."""
    ts_p = np.arange(t_from, t_stop, dt)
    ring, f_ring = 0.0, 0.0
    for pole, amp in zip(*pencil(np.interp(ts_p, time, x) - final, dt)):
        if abs(pole.imag) > 0 and amp >= RING_AMPLITUDE * abs(pk1):
            dec = float(np.exp(np.pi * pole.real / abs(pole.imag))) * 100.0
            if dec > ring:
                ring, f_ring = dec, abs(pole.imag) / (2 * np.pi)
    return ring, f_ring


def ringing(time, x, t_step, t_end, floor=FLOOR_V):
    """Ringing figures of x after a step at t_step, the window ending at t_end (see above).

    Returns {"ring_pct", "f_ring_khz", "pk1_mv", "pk2_mv", "t10_us"}.
    """
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    if len(time) != len(x) or len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasError("ringing: time must be increasing, with as many points as the signal")
    if t_step - PRE_WINDOW_S < time[0] or t_end > time[-1] or t_end <= t_step:
        raise MeasError(f"ringing: the record ({time[0] * 1e6:.4g} to {time[-1] * 1e6:.4g} us) "
                        f"does not hold 1 us before the step at {t_step * 1e6:.4g} us and the "
                        f"window to {t_end * 1e6:.4g} us")
    if t_end - t_step < SETTLED_WINDOW_S:
        raise MeasError("ringing: window shorter than the 10 us settled window")
    pre = _mean(time, x, t_step - PRE_WINDOW_S, t_step)
    final = _mean(time, x, t_end - FINAL_WINDOW_S, t_end)
    tw, xw = _window(time, x, t_step, t_end)
    span = float(np.max(np.abs(xw - pre)))
    if span <= floor:
        raise MeasError(f"ringing: no response: the signal stays within {floor * 1e6:.3g} uV of "
                        f"its level before the step at {t_step * 1e6:.4g} us")
    h = HYSTERESIS * span
    ext, _ = zigzag(np.concatenate([[pre], xw]), h)
    ext = [k - 1 for k in ext]
    if not ext:
        raise MeasError(f"ringing: no first peak after the step at {t_step * 1e6:.4g} us (the "
                        "signal moves to a new level and does not come back from it)")
    e1 = ext[0]
    pk1 = xw[e1] - final
    if abs(pk1) <= floor:
        raise MeasError(f"ringing: the first peak after the step at {t_step * 1e6:.4g} us is "
                        f"within {floor * 1e6:.3g} uV of the final level")
    ts, xs = _window(time, x, t_end - SETTLED_WINDOW_S, t_end)
    move = float(np.max(xs) - np.min(xs))
    if move > SETTLED_FRACTION * abs(pk1):
        raise MeasError(f"ringing: not settled: the signal moves by {move * 1e3:.4g} mV over the "
                        f"last 10 us of the window ending at {t_end * 1e6:.4g} us (at most 10% of "
                        f"the first peak, {abs(pk1) * 1e3:.4g} mV)")
    t_pk1 = tw[e1]
    t_stop = min(t_pk1 + PENCIL_SPAN_S, t_end)
    if t_stop - t_pk1 < PENCIL_MIN_S:
        raise MeasError(f"ringing: the first peak at {t_pk1 * 1e6:.4g} us leaves less than 2 us "
                        "of the window to measure the ring on")
    ring, f_ring = _least_damped(time, x, final, t_pk1, t_stop, PENCIL_DT_S, pk1)
    pk2 = xw[ext[1]] - final if len(ext) >= 2 else 0.0
    out = np.nonzero(np.abs(xw - final) > T10_FRACTION * abs(pk1))[0]
    k = out[-1]
    if k == len(xw) - 1:
        raise MeasError("ringing: still beyond 10% of the first peak at the end of the window")
    e0 = abs(xw[k] - final)
    e1_ = abs(xw[k + 1] - final)
    band = T10_FRACTION * abs(pk1)
    tk = tw[k] + (e0 - band) / (e0 - e1_) * (tw[k + 1] - tw[k])
    return {"ring_pct": ring, "f_ring_khz": f_ring / 1e3, "pk1_mv": pk1 * 1e3,
            "pk2_mv": pk2 * 1e3, "t10_us": (tk - t_step) * 1e6}


# ------------------------------------------------------------------------------------------
# the disturbance bench

DISTURB_STEPS = (("we", 5e-6, 65e-6), ("re", 65e-6, 125e-6))   # name, step time, window end
DISTURB_OBS = ("diff", "cm")


def disturb(path, steps=DISTURB_STEPS):
    """Ringing of V(WE)-V(RE) (diff) and V(RE)-V(AGND) (cm) after each step.

    Columns: time, diff, cm (V). Figures ring_<step>_<obs>_pct, f_ring_<step>_<obs>_khz,
    pk1_<step>_<obs>_mv, pk2_<step>_<obs>_mv, t10_<step>_<obs>_us, and ring_pct (the worst of
    the decrements) and t10_us (the longest of the times). Any window that can't be measured
    fails the whole.
    """
    t = meas.read_table(path, ["time"] + list(DISTURB_OBS))
    figures = {}
    rings, t10s = [], []
    for step, t0, t1 in steps:
        for obs in DISTURB_OBS:
            try:
                r = ringing(t["time"], t[obs], t0, t1)
            except MeasError as exc:
                raise MeasError(f"disturb, step into {step.upper()}, {obs}: {exc}") from exc
            for key, val in r.items():
                name, unit = key.rsplit("_", 1)
                figures[f"{name}_{step}_{obs}_{unit}"] = val
            rings.append(r["ring_pct"])
            t10s.append(r["t10_us"])
    figures = {"ring_pct": max(rings), "t10_us": max(t10s), **figures}
    return figures, []


# ------------------------------------------------------------------------------------------
# the drive bench

DRIVE_ERR_V = 3e-3        # the potential may miss the command by this much while it drives
RECOVER_BAND_V = 2e-3     # recovery: back within this much of the command
RECOVER_SETTLED_S = 10e-6  # ...and settled there over the last this much of its window
RECOVER_MOVE_V = 0.2e-3   # moving by at most this much over it


def drive_reach(vcmd, we, re, current, sign):
    """Largest sign * current over the contiguous run of points, from the command nearest 0 V
    outward in the direction where sign * current grows, whose |V(WE) - V(RE) - vcmd| is within
    3 mV. Columns from a dc sweep of the command, in SI. Returns (current in A, >= 0, and
    whether the limit was reached inside the sweep).

    The run stops at the first point beyond 3 mV: a point past the limit that happens to fall
    back within 3 mV does not count. A run that holds to the sweep's end gives the current there,
    a lower bound of the reach (reached = False). No point within 3 mV at the start is an error.
    """
    vcmd = np.asarray(vcmd, dtype=float)
    if len(vcmd) < 3 or np.any(np.diff(vcmd) <= 0):
        raise MeasError("drive: the command must be swept upward, with at least three points")
    err = np.abs(np.asarray(we) - np.asarray(re) - vcmd)
    i = sign * np.asarray(current, dtype=float)
    k0 = int(np.argmin(np.abs(vcmd)))
    if err[k0] > DRIVE_ERR_V:
        raise MeasError(f"drive: the potential misses the command by {err[k0] * 1e3:.3g} mV at "
                        f"vcmd = {vcmd[k0]:.3g} V, where the outputs carry almost nothing")
    # the direction in which sign * current grows
    up = i[-1] - i[k0] >= i[0] - i[k0]
    idx = range(k0, len(vcmd)) if up else range(k0, -1, -1)
    best = 0.0
    for k in idx:
        if err[k] > DRIVE_ERR_V:
            return best, True
        best = max(best, i[k])
    return best, False


def recovery(time, vcmd, d, t_release, t_end):
    """Recovery after an overload released at t_release, the window ending at t_end.

    vcmd: the command, d: V(WE) - V(RE) (V). Returns (t_rec_s, overshoot_v): the time from the
    release to the last time |d - vcmd| > 2 mV (0 if never), and the largest excursion of d past
    the command, in the command's direction, after the release (>= 0). The window must end with
    |d - vcmd| within 2 mV and moving by at most 0.2 mV over its last 10 us.
    """
    time = np.asarray(time, dtype=float)
    sel = (time >= t_release) & (time <= t_end)
    if np.count_nonzero(sel) < 3 or t_end > time[-1] or t_end - t_release < RECOVER_SETTLED_S:
        raise MeasError(f"recovery: the record does not hold the window {t_release * 1e6:.4g} to "
                        f"{t_end * 1e6:.4g} us")
    tw = time[sel]
    cw = np.asarray(vcmd, dtype=float)[sel]
    dw = np.asarray(d, dtype=float)[sel]
    if abs(cw[-1]) < 1e-3:
        raise MeasError("recovery: the command is zero: no direction for the overshoot")
    e = dw - cw
    last = tw >= t_end - RECOVER_SETTLED_S
    move = float(np.max(dw[last]) - np.min(dw[last]))
    if move > RECOVER_MOVE_V:
        raise MeasError(f"recovery: not settled by {t_end * 1e6:.4g} us: V(WE) - V(RE) moves by "
                        f"{move * 1e3:.3g} mV over the last 10 us (at most 0.2 mV) and ends "
                        f"{e[-1] * 1e3:.3g} mV from the command")
    if np.max(np.abs(e[last])) > RECOVER_BAND_V:
        raise MeasError(f"recovery: not back by {t_end * 1e6:.4g} us: V(WE) - V(RE) has settled "
                        f"{e[-1] * 1e3:.3g} mV from the command (at most 2 mV): the outputs can't "
                        "carry the current asked before the overload")
    out = np.nonzero(np.abs(e) > RECOVER_BAND_V)[0]
    if len(out) == 0:
        t_rec = 0.0
    else:
        k = out[-1]
        e0, e1 = abs(e[k]), abs(e[k + 1])
        tk = tw[k] + (e0 - RECOVER_BAND_V) / (e0 - e1) * (tw[k + 1] - tw[k])
        t_rec = tk - t_release
    sgn = 1.0 if cw[-1] > 0 else -1.0
    return t_rec, max(0.0, float(np.max(sgn * e)))


# the overload of benches/drive.sp: shunt closed, opened, end of the recovery window
DRIVE_OVERLOAD = (10e-6, 30e-6, 179e-6)
SHUNT_THRESHOLD_V = 0.5
OVERLOAD_MEAN_S = 2e-6    # the overload current: mean over the last this much before opening


def drive(dc_path, tran_path, overload=DRIVE_OVERLOAD):
    """Figures of the drive bench (benches/drive.sp, see there).

    dc_path: vcmd, we, re, iop, ion (iop, ion: out of OUTP, OUTN, A). tran_path: time, vcmd, we,
    re, iop, sh (the shunt's control, high while closed). The shunt's edges in the record must
    match the overload's times within 0.1 us. Returns (figures, notes).
    """
    t = meas.read_table(dc_path, ["vcmd", "we", "re", "iop", "ion"])
    fig = {}
    notes = []
    for out in ("p", "n"):
        for name, sign in (("src", 1.0), ("snk", -1.0)):
            reach, reached = drive_reach(t["vcmd"], t["we"], t["re"], t[f"io{out}"], sign)
            fig[f"i_out{out}_{name}_ua"] = reach * 1e6
            if not reached:
                notes.append(f"drive: OUT{out.upper()} {name}: the potential holds within 3 mV to "
                             f"the end of the sweep; {reach * 1e6:.4g} uA is a lower bound")
    fig = {"i_drive_ua": min(fig.values()), **fig}
    r = meas.read_table(tran_path, ["time", "vcmd", "we", "re", "iop", "sh"])
    time = r["time"]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasError("drive: time must be increasing, with at least three points")
    t_on, t_off, t_end = overload
    on = r["sh"] > SHUNT_THRESHOLD_V
    t_edges = time[np.nonzero(np.diff(on.astype(int)))[0] + 1]
    if len(t_edges) != 2 or np.any(np.abs(t_edges - np.array([t_on, t_off])) > 0.1e-6):
        raise MeasError(f"drive: the shunt switches at {np.round(t_edges * 1e6, 3).tolist()} us, "
                        f"not at {t_on * 1e6:.4g} and {t_off * 1e6:.4g} us")
    held = (time >= t_off - OVERLOAD_MEAN_S) & (time < t_off)
    fig["i_over_ua"] = abs(float(np.mean(r["iop"][held]))) * 1e6
    t_rec, over = recovery(time, r["vcmd"], r["we"] - r["re"], t_off, t_end)
    fig["t_rec_us"] = t_rec * 1e6
    fig["over_mv"] = over * 1e3
    return fig, notes


# ------------------------------------------------------------------------------------------
# the command step into the cells (benches/step_cells.sp)
#
# The command steps once, from c0 to c1 (the record's first and last values of cmd); the step
# starts where cmd leaves c0 by 1% of the step. pre: x there (the record holds 1 us before it;
# the state before the step is held, and long time steps leave few points to average).
#   overshoot  the largest excursion of x - pre beyond the commanded step, in its direction,
#              in % of the step (against the command, so it needs no final value)
#   ring       as ringing(): the decrement of the least damped oscillation from the first
#              extremum of the response (hysteresis 0.5 % of its largest excursion), from a
#              matrix pencil, but on the response's own time scale: over 40 times the time from
#              the step to that extremum (to the record's end at most), in 1000 samples. The
#              response is taken about the record's final value if it has settled, else about
#              the command. No extremum (a monotonic response), or a first extremum within
#              50 uV of that level, reads 0.
#   settling   the time from the step to the last time |x - final| > 2 % of the step, final
#              being the mean of x over the record's last 5 %; given only if the record has
#              settled: x moves by at most a tenth of that band over the record's last
#              quarter, else no settling time is given and a note says why. (A tail much
#              slower than the record itself can't be told from an offset by any record.)
# A record whose command has no step, or whose x never reaches half the step, is refused.

STEP_EDGE_FRACTION = 0.01
STEP_REACH = 0.5
STEP_BAND = 0.02
STEP_FINAL_FRACTION = 0.05
STEP_SETTLED_FRACTION = 0.25
STEP_SETTLED_MOVE = 0.1      # of the band
STEP_RING_SPAN = 40          # times the time to the first extremum
STEP_RING_SAMPLES = 1000
STEP_MIN_V = 1e-3


def command_step(time, x, cmd):
    """Figures of a command step (see above). time (s), x and cmd (V), one record.

    Returns (figures, notes): overshoot_pct, ring_pct, f_ring_khz, t_ext_us (the first
    extremum after the step, 0 without one), and t_settle_us and final_err_mv (final - pre -
    step) if the record has settled; notes say why the settling time is missing.
    """
    time = np.asarray(time, dtype=float)
    x = np.asarray(x, dtype=float)
    cmd = np.asarray(cmd, dtype=float)
    if len(time) < 3 or len(x) != len(time) or len(cmd) != len(time) \
            or np.any(np.diff(time) <= 0):
        raise MeasError("step: time must be increasing, with as many points as x and cmd")
    c0, c1 = cmd[0], cmd[-1]
    step = c1 - c0
    if abs(step) < STEP_MIN_V:
        raise MeasError(f"step: the command does not step ({step * 1e3:.3g} mV from the "
                        "record's start to its end)")
    moved = np.nonzero(np.abs(cmd - c0) > STEP_EDGE_FRACTION * abs(step))[0]
    t_step = time[moved[0]]
    done = np.nonzero(np.abs(cmd - c0) >= (1 - STEP_EDGE_FRACTION) * abs(step))[0][0]
    if np.max(np.abs(cmd[done:] - c1)) > 2 * STEP_EDGE_FRACTION * abs(step):
        raise MeasError("step: the command moves again after its step")
    if t_step - PRE_WINDOW_S < time[0]:
        raise MeasError("step: the record does not hold 1 us before the step")
    pre = float(np.interp(t_step, time, x))
    sel = time >= t_step
    tw, yw = time[sel], (x[sel] - pre) / step      # 1 = the commanded step, in its direction
    if np.max(yw) < STEP_REACH:
        raise MeasError(f"step: the response reaches {np.max(yw) * 100:.3g} % of the step at "
                        "most: it does not follow the command")
    figures = {"overshoot_pct": max(0.0, float(np.max(yw)) - 1.0) * 100.0}
    notes = []
    t_end = time[-1]
    t_fin = t_end - STEP_FINAL_FRACTION * (t_end - t_step)
    final = _mean(time, x, t_fin, t_end)
    t_last = t_end - STEP_SETTLED_FRACTION * (t_end - t_step)
    _, xl = _window(time, x, t_last, t_end)
    move = float(np.max(xl) - np.min(xl))
    band = STEP_BAND * abs(step)
    settled = move <= STEP_SETTLED_MOVE * band
    level = final if settled else pre + step
    # ring, on the response's time scale
    span = float(np.max(np.abs(yw)))
    ext, _ = zigzag(np.concatenate([[0.0], yw]), HYSTERESIS * span)
    ext = [k - 1 for k in ext]
    ring, f_ring, t_ext = 0.0, 0.0, 0.0
    if ext:
        t_pk1 = tw[ext[0]]
        t_ext = t_pk1 - t_step
        pk1 = x[sel][ext[0]] - level
        if abs(pk1) > FLOOR_V:
            t_stop = min(t_pk1 + STEP_RING_SPAN * t_ext, t_end)
            dt = (t_stop - t_pk1) / STEP_RING_SAMPLES
            if dt > 0:
                ring, f_ring = _least_damped(time, x, level, t_pk1, t_stop, dt, pk1)
    figures.update({"ring_pct": ring, "f_ring_khz": f_ring / 1e3, "t_ext_us": t_ext * 1e6})
    if settled:
        out = np.nonzero(np.abs(x[sel] - final) > band)[0]
        if len(out) == 0:
            t_set = 0.0
        else:
            k = out[-1]
            e0, e1 = abs(x[sel][k] - final), abs(x[sel][k + 1] - final)
            t_set = tw[k] + (e0 - band) / (e0 - e1) * (tw[k + 1] - tw[k]) - t_step
        figures["t_settle_us"] = t_set * 1e6
        figures["final_err_mv"] = (final - pre - step) * 1e3
    else:
        notes.append(f"step: no settling time: V(WE)-V(RE) still moves by {move * 1e3:.3g} mV "
                     f"over the record's last quarter ({(t_end - t_last) * 1e6:.4g} us; at most "
                     f"{STEP_SETTLED_MOVE * band * 1e3:.3g} mV): the record has not settled, "
                     "and its final value is unknown")
    return figures, notes


def step_cells(path):
    """Figures of benches/step_cells.sp: columns time, diff (V(WE) - V(RE)), cmd (V)."""
    t = meas.read_table(path, ["time", "diff", "cmd"])
    return command_step(t["time"], t["diff"], t["cmd"])
