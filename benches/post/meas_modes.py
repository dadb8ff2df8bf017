# ------------------------------------------------------------------------------
# meas_modes.py: measures of the mode-change benches
# ------------------------------------------------------------------------------
"""Measures of the mode-change benches (design review DR6 and DR7): reset at -1 V, RE lead lost.

Tables are read with meas.read_table (wrdata with wr_singlescale and wr_vecnames); a measure that
cannot be made raises meas.MeasError and the scripts print no figure. Units: tables in SI (s, V,
A), figures with their unit in the name.

reset(): the record of benches/reset.sp, from RST_N's fall (the first fall after its first rise)
  v_reset_mv       V(WE) - V(RE) when RST_N falls, signed; READY must be high then (the cell was
                   held), else no figure.
  t_reset_10mv_us  from RST_N's fall to the last time that |V(WE) - V(RE)| or |V_dl| (the double
                   layer's own voltage) is more than 10 mV (interpolated back to the band); the
                   record must go on at least 20 us inside the band after it.
  cell_end_mv      the larger of the two magnitudes at the record's end.
  i_reset_peak_ua  the largest |cell current| (the WE lead's) from RST_N's fall to the end.
  i_dl_peak_ua     the largest |double layer current| over the same span.

re_open(): the record of benches/re_open.sp or re_open_low.sp, with the command `cmd`
  (V(VCMD's source) - V(AGND's source), V). The lead's switch control `sw` is high while the lead
  is there: it opens at its first fall through 0.5 and comes back at its next rise.
  The hold before: over the 10 us before the opening V(WE) - V(RE) must lie within 2 mV of the
  command (the IP holds it) and move by at most 0.2 mV, else no figure; i_vdd_hold_ua is the
  supply current's mean there (the bench's own active figure at this command).
  While open (opening to return):
  cell_open_v      max |V(CE) - V(WE)|, the voltage across the cell.
  ifc_open_v       max |V(REC) - V(WE)|, the interface's own potential (the cell's inner node,
                   the far end of the lost lead, against WE).
  i_open_ua        max |cell current|.
  i_vdd_open_ua    the largest 10 us mean of the supply current (the specification's active
                   figure is a mean, so its peaks over a few ns are not compared with it).
  After the return:
  t_back_us        from the return to the last time |V(WE) - V(RE) - cmd| > 2 mV; the record
                   must go on at least 20 us inside the band after it.
  back_err_mv      |V(WE) - V(RE) - cmd| at the record's end (mean of its last 2 us).
  i_back_ua        the largest 1 us mean of |cell current| after the return (the reconnection's
                   transient; the pads' charge sharing through the lead's on-resistance, a few
                   ns long, is left to the mean).
"""

import numpy as np

import meas
from meas import MeasError

RESET_BAND_V = 10e-3
BACK_BAND_V = 2e-3
AFTER_BAND_S = 20e-6
HOLD_WINDOW_S = 10e-6
HOLD_MOVE_V = 0.2e-3
IVDD_WINDOW_S = 10e-6
END_WINDOW_S = 2e-6


def _check_time(time, what):
    if len(time) < 3 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasError(f"{what}: time must be increasing, with at least three points")


def _last_out(time, err, band, t0, what):
    """Time after t0 at which err comes back into band for good (t0 itself if never out).
    The record must end at least AFTER_BAND_S inside the band after that time."""
    idx = np.nonzero((err > band) & (time >= t0))[0]
    if len(idx) == 0:
        t_in = t0
    else:
        k = idx[-1]
        if k == len(time) - 1:
            raise MeasError(f"{what}: outside the {band * 1e3:g} mV band at the record's end")
        e0, e1 = err[k], err[k + 1]
        t_in = time[k] + (e0 - band) / (e0 - e1) * (time[k + 1] - time[k])
    if time[-1] - t_in < AFTER_BAND_S:
        raise MeasError(f"{what}: the record ends less than 20 us after coming back into the "
                        f"{band * 1e3:g} mV band: not shown to stay, run it longer")
    return t_in


def reset(path, thr):
    """Figures of the reset bench; thr: the logic threshold (VDDD/2). Returns (figures, notes)."""
    t = meas.read_table(path, ["time", "rst_n", "ready", "we", "re", "vdl", "icell", "idl"])
    time = t["time"]
    _check_time(time, "reset")
    t_up = meas.crossing(time, t["rst_n"], thr, time[0], rising=True)
    if t_up is None:
        raise MeasError("reset: RST_N never rises (released) through its threshold")
    t_rst = meas.crossing(time, t["rst_n"], thr, t_up, rising=False)
    if t_rst is None:
        raise MeasError("reset: RST_N never falls after its release")
    if meas._interp(time, t["ready"], t_rst) < thr:
        raise MeasError("reset: READY is not high when RST_N falls: the cell was not held")
    d = t["we"] - t["re"]
    after = time >= t_rst
    err = np.maximum(np.abs(d), np.abs(t["vdl"]))
    t_in = _last_out(time, err, RESET_BAND_V, t_rst, "reset")
    end = time >= time[-1] - END_WINDOW_S
    figures = {
        "v_reset_mv": meas._interp(time, d, t_rst) * 1e3,
        "t_reset_10mv_us": (t_in - t_rst) * 1e6,
        "cell_end_mv": float(np.max(err[end])) * 1e3,
        "i_reset_peak_ua": float(np.max(np.abs(t["icell"][after]))) * 1e6,
        "i_dl_peak_ua": float(np.max(np.abs(t["idl"][after]))) * 1e6,
    }
    return figures, []


def _max_window_mean(time, v, t0, t1, width, step=0.1e-6):
    """Largest mean of v over a window of `width` inside [t0, t1] (on a grid of `step`)."""
    if t1 - t0 < width:
        raise MeasError(f"re_open: a window of {(t1 - t0) * 1e6:g} us is shorter than the "
                        f"{width * 1e6:g} us mean")
    grid = np.arange(t0, t1, step)
    vg = np.interp(grid, time, v)
    n = int(round(width / step))
    c = np.concatenate([[0.0], np.cumsum(vg)])
    means = (c[n:] - c[:-n]) / n
    return float(np.max(means))


def re_open(path):
    """Figures of the RE-open bench. Returns (figures, notes)."""
    t = meas.read_table(path, ["time", "we", "re", "rec", "ce", "ivdd", "icell", "sw", "cmd"])
    time = t["time"]
    _check_time(time, "re_open")
    t_open = meas.crossing(time, t["sw"], 0.5, time[0], rising=False)
    if t_open is None:
        raise MeasError("re_open: the lead never opens (sw never falls through 0.5)")
    t_back = meas.crossing(time, t["sw"], 0.5, t_open, rising=True)
    if t_back is None:
        raise MeasError("re_open: the lead never comes back (sw never rises after the opening)")
    if t_open - time[0] < HOLD_WINDOW_S:
        raise MeasError("re_open: less than 10 us of hold before the opening")
    d = t["we"] - t["re"]
    e = d - t["cmd"]
    hold = (time >= t_open - HOLD_WINDOW_S) & (time <= t_open)
    worst = float(np.max(np.abs(e[hold])))
    if worst > BACK_BAND_V:
        raise MeasError(f"re_open: V(WE)-V(RE) is {worst * 1e3:.3f} mV from the command in the 10 us "
                        "before the opening (at most 2 mV): the IP was not holding it")
    move = float(np.max(d[hold]) - np.min(d[hold]))
    if move > HOLD_MOVE_V:
        raise MeasError(f"re_open: V(WE)-V(RE) moves by {move * 1e3:.3f} mV over the 10 us before "
                        "the opening (at most 0.2 mV): the hold had not settled")
    opn = (time >= t_open) & (time <= t_back)
    t_in = _last_out(time, np.abs(e), BACK_BAND_V, t_back, "re_open")
    end_mean = meas._mean_over(time, e, time[-1] - END_WINDOW_S, time[-1])
    figures = {
        "i_vdd_hold_ua": meas._mean_over(time, t["ivdd"], t_open - HOLD_WINDOW_S, t_open) * 1e6,
        "cell_open_v": float(np.max(np.abs(t["ce"][opn] - t["we"][opn]))),
        "ifc_open_v": float(np.max(np.abs(t["rec"][opn] - t["we"][opn]))),
        "i_open_ua": float(np.max(np.abs(t["icell"][opn]))) * 1e6,
        "i_vdd_open_ua": _max_window_mean(time, t["ivdd"], t_open, t_back, IVDD_WINDOW_S) * 1e6,
        "t_back_us": (t_in - t_back) * 1e6,
        "back_err_mv": abs(end_mean) * 1e3,
        "i_back_ua": _max_window_mean(time, np.abs(t["icell"]), t_back, time[-1], 1e-6,
                                      step=0.01e-6) * 1e6,
    }
    return figures, []
