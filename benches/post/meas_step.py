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
    ts_p = np.arange(t_pk1, t_stop, PENCIL_DT_S)
    ring, f_ring = 0.0, 0.0
    for pole, amp in zip(*pencil(np.interp(ts_p, time, x) - final, PENCIL_DT_S)):
        if abs(pole.imag) > 0 and amp >= RING_AMPLITUDE * abs(pk1):
            dec = float(np.exp(np.pi * pole.real / abs(pole.imag))) * 100.0
            if dec > ring:
                ring, f_ring = dec, abs(pole.imag) / (2 * np.pi)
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
