# ------------------------------------------------------------------------------
# meas.py: measurement functions of the Odepot benches
# ------------------------------------------------------------------------------
"""Measurement functions of the Odepot benches (Python 3, numpy only).

Every function reads a whitespace table that an ngspice deck wrote with
    set wr_singlescale
    set wr_vecnames
    wrdata FILE vec1 vec2 ...
so the first line holds the names and the first column is the scale (time, frequency or
the swept source). Columns are found by name (case-insensitive).

A measurement that cannot be made raises MeasError: a missing file, a missing column, a
garbled line, a NaN or infinity, too few points. The command-line scripts beside this file
turn that into a message on stderr and a non-zero exit, with no figure printed. Figures are
returned as {name: value} and printed as `name = number` by print_figures().

Units: tables hold SI units (V, A, Hz, s); figures carry their unit in their names
(_mv, _ua, _us, _khz, _deg, _pct, _kohm).
"""

import math
import os
import sys

import numpy as np


class MeasError(Exception):
    """A measurement that cannot be made from its input."""


# ------------------------------------------------------------------------------------------
# input


def logic_threshold(value):
    """A logic threshold: the value given, or else half of $SIGNOFF_VDDD (the corner's VDDD)."""
    if value is not None:
        return value
    vddd = os.environ.get("SIGNOFF_VDDD")
    if vddd is None:
        raise MeasError("no threshold given and SIGNOFF_VDDD is not set")
    try:
        return float(vddd) / 2.0
    except ValueError as exc:
        raise MeasError(f"SIGNOFF_VDDD is not a number: {vddd!r}") from exc


def read_table(path, columns):
    """Read a wrdata table and return {name: np.ndarray} for the named columns.

    The first line holds the column names; every other non-empty line must hold exactly as
    many finite numbers.
    """
    try:
        with open(path) as fh:
            lines = fh.read().splitlines()
    except OSError as exc:
        raise MeasError(f"{path}: cannot read ({exc.strerror})") from exc
    lines = [ln for ln in lines if ln.strip()]
    if len(lines) < 2:
        raise MeasError(f"{path}: no data (need a header line and at least one row)")
    names = [n.lower() for n in lines[0].split()]
    if len(set(names)) != len(names):
        raise MeasError(f"{path}: repeated column name in header {names}")
    for name in names:
        try:
            float(name)
        except ValueError:
            continue
        raise MeasError(f"{path}: the first line holds numbers, not column names "
                        "(set wr_vecnames in the deck)")
    rows = []
    for num, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasError(f"{path}:{num}: {len(fields)} fields, expected {len(names)}")
        try:
            row = [float(f) for f in fields]
        except ValueError as exc:
            raise MeasError(f"{path}:{num}: not a number ({exc})") from exc
        if not all(math.isfinite(v) for v in row):
            raise MeasError(f"{path}:{num}: NaN or infinity")
        rows.append(row)
    data = np.array(rows, dtype=float)
    out = {}
    for col in columns:
        key = col.lower()
        if key not in names:
            raise MeasError(f"{path}: missing column '{col}' (has {' '.join(names)})")
        out[col] = data[:, names.index(key)]
    return out


def format_figures(figures):
    """`name = number` lines for {name: value}; a value that is not finite raises."""
    lines = []
    for name, value in figures.items():
        value = float(value)
        if not math.isfinite(value):
            raise MeasError(f"{name} is not finite")
        lines.append(f"{name} = {value:.6g}\n")
    return "".join(lines)


def run_cli(func):
    """Run func() -> (figures, notes); print the notes (no '=') and the figures, exit 0.

    On MeasError: the message on stderr, nothing on stdout, exit status 2.
    """
    try:
        figures, notes = func()
        if any("=" in note for note in notes):
            raise MeasError("a note may not contain '='")
        text = format_figures(figures)
    except MeasError as exc:
        sys.stderr.write(f"error: {exc}\n")
        return 2
    for note in notes:
        print(note)
    sys.stdout.write(text)
    return 0


# ------------------------------------------------------------------------------------------
# phase margin

def _crossings(freq, mag_db):
    """Unity-gain crossings: list of (index i, fraction) between points i and i+1."""
    out = []
    for i in range(len(freq) - 1):
        a, b = mag_db[i], mag_db[i + 1]
        if a == 0.0:
            out.append((i, 0.0))
        elif (a > 0.0) != (b > 0.0) and b != 0.0:
            out.append((i, a / (a - b)))
    if mag_db[-1] == 0.0:
        out.append((len(freq) - 1, 0.0))
    return out


def phase_margin(freq, mag, phase_deg, db=False):
    """Worst phase margin over every unity-gain crossing of a loop gain T.

    freq: Hz, increasing. mag: |T|, linear (db=False) or in dB (db=True). phase_deg: phase
    of T in degrees, continuous (unwrapped). T is the loop gain with the sign that makes a
    negative-feedback loop read +|T| at low frequency (Middlebrook's T, as dda_loop writes
    it): its phase is shifted by a whole number of turns so that the first point lies
    within +-180 deg, and the margin at a crossing is 180 + phase.
    The crossing frequency and the phase there are interpolated linearly in log frequency
    (magnitude in dB). Returns (pm_deg, fc_hz) of the crossing with the smallest margin.
    A phase beyond +-135 deg at the lowest frequency (T negative there) is refused, and so is a
    phase above +180 deg at or below a crossing (T turned once round: the circuit with the loop
    open is unstable) and a jump of more than 90 deg between two points at or below any crossing; a jump above every
    crossing (a notch, |T| near zero) is left out, since no margin reads the phase there.
    """
    f = np.asarray(freq, dtype=float)
    m = np.asarray(mag, dtype=float)
    p = np.asarray(phase_deg, dtype=float)
    if not (len(f) == len(m) == len(p)) or len(f) < 2:
        raise MeasError("phase margin: need at least two points of frequency, magnitude, phase")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(m)) and np.all(np.isfinite(p))):
        raise MeasError("phase margin: NaN or infinity in the data")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasError("phase margin: frequency must be positive and increasing")
    if db:
        mdb = m
    else:
        if np.any(m <= 0):
            raise MeasError("phase margin: linear magnitude must be positive")
        mdb = 20.0 * np.log10(m)
    jumps = np.nonzero(np.abs(np.diff(p)) > 90.0)[0]
    crossings = _crossings(f, mdb)
    if len(jumps) and any(i >= jumps[0] for i, _ in crossings):
        # a jump at or below a crossing leaves the turn count there unknown. A jump above every
        # crossing (a notch where |T| passes near zero, its phase undefined) enters no margin.
        raise MeasError("phase margin: phase jumps by more than 90 deg between points "
                        "(not continuous: use cph() in the deck)")
    p = p - 360.0 * np.round(p[0] / 360.0)
    if abs(p[0]) > 135.0:
        # T is negative at the lowest frequency: the break does not see a negative-feedback loop
        # there (with it open, the rest of the circuit is not stable by itself), and a single
        # crossing's margin would mean nothing
        raise MeasError(f"phase margin: the phase of T is {p[0]:.0f} deg at the lowest frequency; "
                        "a negative-feedback loop reads within +-135 deg there")
    if crossings:
        last = max(i for i, _ in crossings) + 1
        if np.max(p[:last + 1]) > 180.0:
            # T's phase has turned once around the origin while |T| > 1: the circuit with this
            # loop open is unstable (the other loop alone, into a large double layer), and
            # 180 + phase at a crossing is no margin
            raise MeasError(f"phase margin: the phase of T rises to {np.max(p[:last + 1]):.0f} "
                            "deg below a unity-gain crossing (beyond +180 deg: the loop's "
                            "opening leaves the circuit unstable; no margin can be read)")
    lf = np.log10(f)
    best = None
    for i, frac in crossings:
        if frac == 0.0:
            lfc, ph = lf[i], p[i]
        else:
            lfc = lf[i] + frac * (lf[i + 1] - lf[i])
            ph = p[i] + frac * (p[i + 1] - p[i])
        pm = 180.0 + ph
        if best is None or pm < best[0]:
            best = (pm, 10.0 ** lfc)
    if best is None:
        raise MeasError("phase margin: |T| never crosses unity in the data")
    return best


# ------------------------------------------------------------------------------------------
# readout linearity

FULL_SCALE_A = 10e-6      # the range's end
ICELL_REACH_A = 9.9e-6    # the sweep must reach this current at both ends
POT_FOLLOW_V = 3e-3       # the cell potential must follow the command this closely


def lin(path):
    """Readout nonlinearity over the cell-current sweep.

    Columns: vcmd (V, the sweep), we, re (V), icell (A, positive out of WE), iout, agnd (V),
    iagnd (A, into the AGND pin). Least-squares line of V(IOUT) - V(AGND) against icell.
    Returns (figures, notes). nl_pct_fs is left out, with a note, when V(WE) - V(RE) misses
    the command by more than 3 mV anywhere, or when icell does not reach +-9.9 uA at both
    ends: a clipped stage would otherwise look linear over what it did reach.
    """
    t = read_table(path, ["vcmd", "we", "re", "icell", "iout", "agnd", "iagnd"])
    if len(t["vcmd"]) < 3:
        raise MeasError("lin: need at least three points")
    i = t["icell"]
    y = t["iout"] - t["agnd"]
    if np.ptp(i) <= 0:
        raise MeasError("lin: the cell current does not vary")
    a = np.vstack([i, np.ones_like(i)]).T
    (gain, offset), *_ = np.linalg.lstsq(a, y, rcond=None)
    if gain == 0:
        raise MeasError("lin: zero gain")
    resid = y - (gain * i + offset)
    pot_err = np.max(np.abs(t["we"] - t["re"] - t["vcmd"]))
    figures = {}
    notes = []
    reached = np.max(i) >= ICELL_REACH_A and np.min(i) <= -ICELL_REACH_A
    follows = pot_err <= POT_FOLLOW_V
    if not follows:
        notes.append(f"lin: nonlinearity not measured: the cell potential misses the command by "
                     f"{pot_err * 1e3:.3g} mV (more than 3 mV)")
    if not reached:
        notes.append(f"lin: nonlinearity not measured: the cell current spans {np.min(i) * 1e6:.3g} "
                     f"to {np.max(i) * 1e6:.3g} uA, short of +-9.9 uA")
    if follows and reached:
        figures["nl_pct_fs"] = np.max(np.abs(resid)) / (abs(gain) * FULL_SCALE_A) * 100.0
    figures["gain_kohm"] = gain / 1e3
    figures["offset_mv"] = offset * 1e3
    figures["pot_err_max_mv"] = pot_err * 1e3
    figures["agnd_pin_ua"] = np.max(np.abs(t["iagnd"])) * 1e6
    figures["icell_max_ua"] = np.max(i) * 1e6
    figures["icell_min_ua"] = np.min(i) * 1e6
    return figures, notes


# ------------------------------------------------------------------------------------------
# potential error

def dc(path):
    """err_max_mv = max |V(WE)-V(RE)-vcmd|, re_err_max_mv = max |V(RE)-V(AGND)|, in mV.

    Columns: vcmd, we, re, agnd (V).
    """
    t = read_table(path, ["vcmd", "we", "re", "agnd"])
    return {
        "err_max_mv": np.max(np.abs(t["we"] - t["re"] - t["vcmd"])) * 1e3,
        "re_err_max_mv": np.max(np.abs(t["re"] - t["agnd"])) * 1e3,
    }


def dc_point(path, vcmd=None):
    """The SIGNED error err_mv = (V(WE) - V(RE) - vcmd) * 1000 at the command.

    Columns: vcmd, we, re. One row, or several with vcmd given: the row at that command
    (within 1 uV). Signed, because a mismatch row takes the sigma across samples.
    """
    t = read_table(path, ["vcmd", "we", "re"])
    n = len(t["vcmd"])
    if vcmd is None:
        if n != 1:
            raise MeasError(f"dc_point: {n} rows and no command given")
        k = 0
    else:
        hits = np.nonzero(np.abs(t["vcmd"] - vcmd) <= 1e-6)[0]
        if len(hits) != 1:
            raise MeasError(f"dc_point: {len(hits)} rows at vcmd = {vcmd}")
        k = hits[0]
    return {"err_mv": (t["we"][k] - t["re"][k] - t["vcmd"][k]) * 1e3}


# ------------------------------------------------------------------------------------------
# wake-up

SETTLE_BAND_V = 2e-3
FINAL_WINDOW_S = 2e-6
# a wake record counts as settled only if V(WE)-V(RE) moves by at most 0.2 mV over its last
# 50 us (a slow tail under a 2 us final window would otherwise pass, design review R1)
SETTLED_WINDOW_S = 50e-6
SETTLED_MOVE_V = 0.2e-3


def crossing(time, v, thr, after, rising):
    """Time of the first crossing of thr (upward if rising, else downward) at or after time
    `after` (interpolated); None if there is none."""
    for k in range(len(time) - 1):
        if time[k + 1] < after:
            continue
        a, b = v[k], v[k + 1]
        hit = (a < thr <= b) if rising else (a > thr >= b)
        if hit:
            tc = time[k] + (thr - a) / (b - a) * (time[k + 1] - time[k])
            if tc >= after:
                return tc
    return None


def _first_rise(time, v, thr, after):
    """Time of the first crossing of thr upward at or after time `after` (interpolated)."""
    return crossing(time, v, thr, after, rising=True)


def _interp(time, v, t):
    return float(np.interp(t, time, v))


def _mean_over(time, v, t0, t1):
    """Time-weighted mean of v over [t0, t1] (trapezoids, ends interpolated)."""
    inside = (time > t0) & (time < t1)
    ts = np.concatenate([[t0], time[inside], [t1]])
    vs = np.concatenate([[_interp(time, v, t0)], v[inside], [_interp(time, v, t1)]])
    return float(np.sum((vs[1:] + vs[:-1]) * np.diff(ts)) / 2.0 / (t1 - t0))


def wake(path, cmd=0.5, en_thr=0.6, ready_thr=0.6):
    """Wake-up figures from a transient table.

    Columns: time (s), en, ready, we, re (V), ivdd (A, positive drawn from the supply).
    cmd: the command (V). en_thr, ready_thr: logic thresholds (VDDD/2).
      t_settle_us: EN's rise to the last time |V(WE)-V(RE) - final| > 2 mV, final = the
                   time-mean of V(WE)-V(RE) over the last 2 us of the record. A record
                   whose V(WE)-V(RE) still moves by more than 0.2 mV (max - min) over its
                   last 50 us has not settled: an error, no figure.
      t_ready_us:  EN's rise to READY's rise.
      ready_err_mv: |V(WE)-V(RE) - final| * 1000 at READY's rise.
      hold_err_mv: |V(WE)-V(RE) - cmd| * 1000 at READY's rise + 20 us.
      i_active_ua: mean supply current from READY + 10 us to READY + 20 us.
      overshoot_pct: max(0, largest excursion of V(WE)-V(RE) past the command after EN,
                   in the command's direction) / |cmd| * 100.
    No READY rise, or a record that ends too soon: those figures are left out, with a note.
    Returns (figures, notes).
    """
    if cmd == 0:
        raise MeasError("wake: the command must not be zero")
    t = read_table(path, ["time", "en", "ready", "we", "re", "ivdd"])
    time = t["time"]
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasError("wake: time must be increasing, with at least three points")
    d = t["we"] - t["re"]
    t_end = time[-1]
    if t_end - time[0] < FINAL_WINDOW_S:
        raise MeasError("wake: record shorter than the 2 us final window")
    t_en = _first_rise(time, t["en"], en_thr, time[0])
    if t_en is None:
        raise MeasError("wake: EN never rises through its threshold")
    if t_end - t_en < SETTLED_WINDOW_S:
        raise MeasError("wake: record ends less than 50 us after EN")
    last = d[time >= t_end - SETTLED_WINDOW_S]
    move = float(np.max(last) - np.min(last))
    if move > SETTLED_MOVE_V:
        raise MeasError(f"wake: V(WE)-V(RE) still moves by {move * 1e3:.3f} mV over the last "
                        f"50 us of the record (at most 0.2 mV): not settled, run it longer")
    final = _mean_over(time, d, t_end - FINAL_WINDOW_S, t_end)
    err = np.abs(d - final)
    out_idx = np.nonzero((err > SETTLE_BAND_V) & (time >= t_en))[0]
    figures = {}
    notes = []
    if len(out_idx) == 0:
        figures["t_settle_us"] = 0.0
    else:
        k = out_idx[-1]
        if k == len(time) - 1:
            raise MeasError("wake: V(WE)-V(RE) is outside the 2 mV band at the end of the record")
        # interpolate where |error| comes back to the band between k and k+1
        e0, e1 = err[k], err[k + 1]
        tk = time[k] + (e0 - SETTLE_BAND_V) / (e0 - e1) * (time[k + 1] - time[k])
        figures["t_settle_us"] = (tk - t_en) * 1e6
    sgn = 1.0 if cmd > 0 else -1.0
    after = time >= t_en
    over = np.max(sgn * (d[after] - cmd))
    figures["overshoot_pct"] = max(0.0, over) / abs(cmd) * 100.0
    t_rdy = _first_rise(time, t["ready"], ready_thr, t_en)
    if t_rdy is None:
        notes.append("wake: READY never rises: no t_ready_us, hold_err_mv, i_active_ua")
        return figures, notes
    figures["t_ready_us"] = (t_rdy - t_en) * 1e6
    figures["ready_err_mv"] = abs(_interp(time, d, t_rdy) - final) * 1e3
    if t_rdy + 20e-6 > t_end:
        notes.append("wake: the record ends before READY + 20 us: no hold_err_mv, i_active_ua")
        return figures, notes
    figures["hold_err_mv"] = abs(_interp(time, d, t_rdy + 20e-6) - cmd) * 1e3
    figures["i_active_ua"] = _mean_over(time, t["ivdd"], t_rdy + 10e-6, t_rdy + 20e-6) * 1e6
    return figures, notes
