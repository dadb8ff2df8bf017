# ------------------------------------------------------------------------------
# test_meas.py: tests of benches/post/meas.py and its scripts
# ------------------------------------------------------------------------------
"""Tests of benches/post/meas.py and its command-line scripts.

Each function gets a signal with a known answer (tight enough to catch a factor of 2, a
swapped edge or a swapped sign), unequal values in both orders where it picks a worst,
and a missing and a garbled input, which must fail.
"""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, POST)
import meas  # noqa: E402
from wrdata import figures_of, write_table  # noqa: E402




def run_script(name, *args, env=None):
    full_env = dict(os.environ)
    full_env.pop("SIGNOFF_VDDD", None)
    full_env.pop("SIGNOFF_DIR", None)
    full_env.update(env or {})
    return subprocess.run([sys.executable, os.path.join(POST, name), *map(str, args)],
                          capture_output=True, text=True, env=full_env)


# ------------------------------------------------------------------------------------------
# input checks, shared by every function

def test_missing_file_fails(tmp_path):
    with pytest.raises(meas.MeasError):
        meas.dc(str(tmp_path / "absent.txt"))
    r = run_script("dc.py", tmp_path / "absent.txt")
    assert r.returncode != 0 and r.stdout == ""


def test_garbled_case_file_fails():
    path = os.path.join(CASES, "dc_garbled.txt")
    with pytest.raises(meas.MeasError, match="not a number"):
        meas.dc(path)
    r = run_script("dc.py", path)
    assert r.returncode != 0 and r.stdout == ""


def test_short_line_fails():
    with pytest.raises(meas.MeasError, match="fields"):
        meas.dc(os.path.join(CASES, "dc_short_line.txt"))


def test_nan_fails(tmp_path):
    p = write_table(tmp_path / "t.txt", {"vcmd": [0, 1], "we": [1.65, np.nan],
                                         "re": [1.65, 1.65], "agnd": [1.65, 1.65]})
    with pytest.raises(meas.MeasError, match="NaN"):
        meas.dc(p)
    r = run_script("dc.py", p)
    assert r.returncode != 0 and r.stdout == ""


def test_missing_column_fails(tmp_path):
    p = write_table(tmp_path / "t.txt", {"vcmd": [0, 1], "we": [1.65, 2.65], "re": [1.65, 1.65]})
    with pytest.raises(meas.MeasError, match="agnd"):
        meas.dc(p)


def test_header_without_names_fails(tmp_path):
    p = tmp_path / "t.txt"
    p.write_text(" 0.0 1.65 1.65 1.65\n 1.0 2.65 1.65 1.65\n")
    with pytest.raises(meas.MeasError):
        meas.dc(str(p))


# ------------------------------------------------------------------------------------------
# phase margin

def two_pole(f, a0=1e4, p1=10.0, p2=1e5):
    s = 1j * f
    t = a0 / ((1 + s / p1) * (1 + s / p2))
    return np.abs(t), np.unwrap(np.angle(t)) * 180 / np.pi


def two_pole_answer(a0=1e4, p1=10.0, p2=1e5):
    lo, hi = 1.0, 1e9
    for _ in range(200):   # bisection on |T| = 1 in log frequency
        mid = np.sqrt(lo * hi)
        if two_pole(np.array([mid]), a0, p1, p2)[0][0] > 1:
            lo = mid
        else:
            hi = mid
    fc = np.sqrt(lo * hi)
    ph = -np.degrees(np.arctan(fc / p1) + np.arctan(fc / p2))
    return 180 + ph, fc


def test_phase_margin_two_pole():
    f = np.logspace(0, 8, 801)
    mag, ph = two_pole(f)
    pm, fc = meas.phase_margin(f, mag, ph)
    pm_ref, fc_ref = two_pole_answer()
    # about 52 deg at about 79 kHz: a factor of 2 in either would be far off
    assert pm == pytest.approx(pm_ref, abs=0.2)
    assert fc == pytest.approx(fc_ref, rel=0.005)
    assert 50 < pm_ref < 54


def test_phase_margin_db_and_turns():
    f = np.logspace(0, 8, 801)
    mag, ph = two_pole(f)
    pm_ref, fc_ref = two_pole_answer()
    pm, fc = meas.phase_margin(f, 20 * np.log10(mag), ph - 360.0, db=True)
    assert pm == pytest.approx(pm_ref, abs=0.2)
    assert fc == pytest.approx(fc_ref, rel=0.005)


def test_phase_margin_simple_known():
    # |T| = 1e4 / f crosses at exactly 10 kHz; phase -120 deg there
    f = np.logspace(1, 6, 51)
    mag = 1e4 / f
    ph = -90.0 - 30.0 * np.log10(f) / 4.0   # -120 at 10 kHz
    pm, fc = meas.phase_margin(f, mag, ph)
    assert fc == pytest.approx(1e4, rel=1e-6)
    assert pm == pytest.approx(60.0, abs=1e-6)


def conditional_loop(pm_first, pm_second):
    """|T| crosses unity three times (10 kHz, 100 kHz, 1 MHz, both orders of margin)."""
    f = np.logspace(2, 8, 601)
    lf = np.log10(f)
    # dB: +20 at 1 kHz, 0 at 10 kHz, -10 at 31.6 kHz, 0 at 100 kHz, +10, 0 at 1 MHz, down
    mdb = np.interp(lf, [2, 4, 4.5, 5, 5.5, 6, 8], [40, 0, -10, 0, 10, 0, -40])
    # phase: the margins at the three crossings are pm_first, 90, pm_second
    ph = np.interp(lf, [2, 4, 5, 6, 8], [-10, pm_first - 180, -90, pm_second - 180, -270])
    return f, mdb, ph


@pytest.mark.parametrize("first,second", [(70.0, 40.0), (40.0, 70.0)])
def test_phase_margin_worst_crossing_both_orders(first, second):
    f, mdb, ph = conditional_loop(first, second)
    pm, fc = meas.phase_margin(f, mdb, ph, db=True)
    assert pm == pytest.approx(40.0, abs=1e-6)
    assert fc == pytest.approx(1e4 if first < second else 1e6, rel=1e-6)


def test_phase_margin_turned_round_fails():
    # |T| = 1e4 / f crosses at 10 kHz with a phase of -120 deg, but the phase rises smoothly
    # through +240 deg at 1 kHz below it (T turned once round, as the common-mode loop's T into a
    # 100 nF cell reads): 180 + 240 = 420 deg would pass any row; it must be refused
    f = np.logspace(1, 6, 501)
    mag = 1e4 / f
    ph = np.interp(np.log10(f), [1, 2.5, 3, 3.5, 4, 6], [-10, -45, 240, -100, -120, -150])
    with pytest.raises(meas.MeasError, match="rises to"):
        meas.phase_margin(f, mag, ph)
    # the same loop whose phase stays below +180 deg reads its margin
    ph_ok = np.interp(np.log10(f), [1, 2.5, 3, 3.5, 4, 6], [-10, -45, 170, -100, -120, -150])
    pm, fc = meas.phase_margin(f, mag, ph_ok)
    assert pm == pytest.approx(60.0, abs=1e-6)


def test_phase_margin_no_crossing_fails():
    f = np.logspace(0, 6, 61)
    with pytest.raises(meas.MeasError, match="never crosses"):
        meas.phase_margin(f, np.full_like(f, 0.5), np.full_like(f, -90.0))


def test_phase_margin_wrapped_phase_fails():
    f = np.logspace(0, 6, 61)
    ph = np.where(f > 1e3, 170.0, -170.0)
    with pytest.raises(meas.MeasError, match="continuous"):
        meas.phase_margin(f, 1e3 / f, ph)


def notched(f, fn, crossing_hz=1e4):
    """|T| = crossing_hz / f with a notch at fn whose phase flips by +166 deg in one step."""
    mag = crossing_hz / f
    ph = -90.0 - 30.0 * np.log10(f) / 4.0
    k = np.searchsorted(f, fn)
    mag[k] = mag[k] * 1e-3
    ph[k:] += 166.0
    return mag, ph


def test_phase_margin_notch_above_crossings_read():
    # the differential loop at fast, -1 V: |T| passes near zero at 229 kHz, well above its 30 kHz
    # crossing; the margin is the same as without the notch
    f = np.logspace(1, 7, 3001)
    mag, ph = notched(f, 2.29e5)
    pm, fc = meas.phase_margin(f, mag, ph)
    assert fc == pytest.approx(1e4, rel=1e-3)
    assert pm == pytest.approx(60.0, abs=0.01)


def test_phase_margin_notch_below_crossing_fails():
    # the same notch below the crossing: the phase at the crossing is a turn count away from known
    f = np.logspace(1, 7, 3001)
    mag, ph = notched(f, 2.0e3)
    with pytest.raises(meas.MeasError, match="continuous"):
        meas.phase_margin(f, mag, ph)


def test_dda_loop_cli(tmp_path):
    f = np.logspace(0, 8, 401)
    worst = None
    for k, lp in enumerate(("dda", "fol")):
        for j, lv in enumerate(("lo", "mid", "hi")):
            p2 = 2e5 * (1 + k + j)   # six loops, six margins
            mag, ph = two_pole(f, p2=p2)
            write_table(tmp_path / f"loop_{lp}_{lv}.txt", {"frequency": f, "tmag": mag, "tph": ph})
            pm_ref, _ = two_pole_answer(p2=p2)
            worst = pm_ref if worst is None else min(worst, pm_ref)
    r = run_script("dda_loop.py", env={"SIGNOFF_DIR": str(tmp_path)})
    assert r.returncode == 0, r.stderr
    got = figures_of(r.stdout)
    assert got["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert got["pm_deg"] == pytest.approx(got["pm_dda_lo_deg"])
    os.remove(tmp_path / "loop_fol_hi.txt")
    r = run_script("dda_loop.py", tmp_path)
    assert r.returncode != 0 and r.stdout == ""


# ------------------------------------------------------------------------------------------
# readout linearity

def lin_case(icell=None, pot_err=None, gain=80e3, offset=2e-3, bow=0.8e-3, iagnd=None):
    vcmd = np.linspace(-1.0, 1.0, 41)
    if icell is None:
        icell = vcmd / 100e3                      # 100 kOhm cell: +-10 uA
    x = vcmd                                      # symmetric: x^2 - mean is orthogonal to x
    shape = x ** 2 - np.mean(x ** 2)
    resid = bow * shape / np.max(np.abs(shape))   # max |residual| = bow
    agnd = np.full_like(vcmd, 1.65)
    re = agnd + 0.4e-3
    if pot_err is None:
        pot_err = np.zeros_like(vcmd)
    if iagnd is None:
        iagnd = np.zeros_like(vcmd)
    return {"vcmd": vcmd, "we": re + vcmd + pot_err, "re": re, "icell": icell,
            "iout": agnd + gain * icell + offset + resid, "agnd": agnd, "iagnd": iagnd}


def test_lin_known(tmp_path):
    p = write_table(tmp_path / "lin.txt", lin_case())
    fig, notes = meas.lin(p)
    assert notes == []
    # bow 0.8 mV against 80 kOhm * 10 uA = 0.8 V: 0.1 % of full scale
    assert fig["nl_pct_fs"] == pytest.approx(0.1, rel=0.01)
    assert fig["gain_kohm"] == pytest.approx(80.0, rel=1e-3)
    assert fig["offset_mv"] == pytest.approx(2.0, abs=0.01)
    assert fig["icell_max_ua"] == pytest.approx(10.0)
    assert fig["icell_min_ua"] == pytest.approx(-10.0)


def test_lin_inverted_gain_is_negative(tmp_path):
    p = write_table(tmp_path / "lin.txt", lin_case(gain=-80e3))
    fig, _ = meas.lin(p)
    assert fig["gain_kohm"] == pytest.approx(-80.0, rel=1e-3)
    assert fig["nl_pct_fs"] == pytest.approx(0.1, rel=0.01)


@pytest.mark.parametrize("neg,pos", [(-2.5e-3, 1.5e-3), (1.5e-3, -2.5e-3)])
def test_lin_pot_err_and_agnd_both_ends(tmp_path, neg, pos):
    n = 41
    pot = np.zeros(n)
    pot[0], pot[-1] = neg, pos
    ia = np.zeros(n)
    ia[0], ia[-1] = (-0.07e-6, 0.03e-6) if neg < 0 else (0.03e-6, -0.07e-6)
    p = write_table(tmp_path / "lin.txt", lin_case(pot_err=pot, iagnd=ia))
    fig, notes = meas.lin(p)
    assert fig["pot_err_max_mv"] == pytest.approx(2.5, abs=1e-6)
    assert fig["agnd_pin_ua"] == pytest.approx(0.07, abs=1e-6)
    assert "nl_pct_fs" in fig and notes == []


def test_lin_clipped_gives_no_nl(tmp_path):
    vcmd = np.linspace(-1.0, 1.0, 41)
    icell = np.maximum(vcmd / 100e3, -5e-6)       # the output stage clips at -5 uA
    p = write_table(tmp_path / "lin.txt", lin_case(icell=icell, bow=0.0))
    fig, notes = meas.lin(p)
    assert "nl_pct_fs" not in fig
    assert fig["icell_min_ua"] == pytest.approx(-5.0)
    assert len(notes) == 1 and "=" not in notes[0]
    r = run_script("lin.py", p)
    assert r.returncode == 0
    assert "nl_pct_fs" not in figures_of(r.stdout)
    assert "nl_pct_fs" not in r.stdout
    assert "gain_kohm" in figures_of(r.stdout)


def test_lin_potential_not_following_gives_no_nl(tmp_path):
    n = 41
    pot = np.zeros(n)
    pot[-1] = 4e-3
    p = write_table(tmp_path / "lin.txt", lin_case(pot_err=pot))
    fig, notes = meas.lin(p)
    assert "nl_pct_fs" not in fig and len(notes) == 1
    assert fig["pot_err_max_mv"] == pytest.approx(4.0)


def test_lin_cli_known_and_garbled(tmp_path):
    p = write_table(tmp_path / "lin.txt", lin_case())
    r = run_script("lin.py", p)
    assert r.returncode == 0, r.stderr
    assert figures_of(r.stdout)["nl_pct_fs"] == pytest.approx(0.1, rel=0.01)
    lines = open(p).read().splitlines()
    lines[5] = lines[5].replace("e", "q", 1)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    r = run_script("lin.py", tmp_path / "bad.txt")
    assert r.returncode != 0 and r.stdout == ""


# ------------------------------------------------------------------------------------------
# dc and dc_point

@pytest.mark.parametrize("first,last", [(1.7e-3, -2.2e-3), (-2.2e-3, 1.7e-3)])
def test_dc_both_ends(tmp_path, first, last):
    vcmd = np.linspace(-1, 1, 21)
    err = np.zeros_like(vcmd)
    err[0], err[-1] = first, last
    agnd = np.full_like(vcmd, 1.5)
    re = agnd.copy()
    re[0], re[-1] = (1.5 - 0.9e-3, 1.5 + 0.4e-3) if first > 0 else (1.5 + 0.4e-3, 1.5 - 0.9e-3)
    p = write_table(tmp_path / "dc.txt", {"vcmd": vcmd, "we": re + vcmd + err, "re": re,
                                          "agnd": agnd})
    fig = meas.dc(p)
    assert fig["err_max_mv"] == pytest.approx(2.2, abs=1e-6)
    assert fig["re_err_max_mv"] == pytest.approx(0.9, abs=1e-6)
    r = run_script("dc.py", p)
    assert r.returncode == 0 and figures_of(r.stdout)["err_max_mv"] == pytest.approx(2.2)


def test_dc_point_signed_sigma(tmp_path):
    # three mismatch samples: errors +1.2, -0.8, +0.3 mV at vcmd = 1.0 V
    errs = [1.2, -0.8, 0.3]
    got = []
    for k, e in enumerate(errs):
        p = write_table(tmp_path / f"s{k}.txt", {"vcmd": [1.0], "we": [2.65 + 1.0 + e * 1e-3],
                                                 "re": [2.65]})
        got.append(meas.dc_point(p)["err_mv"])
    assert got == pytest.approx(errs, abs=1e-6)
    sig_signed = np.std(got, ddof=1)
    sig_mag = np.std(np.abs(got), ddof=1)
    assert sig_signed == pytest.approx(1.0017, abs=1e-3)
    assert sig_mag == pytest.approx(0.4509, abs=1e-3)


def test_dc_point_case_file_and_cli():
    path = os.path.join(CASES, "dc_point_sweep.txt")
    assert meas.dc_point(path, vcmd=-1.0)["err_mv"] == pytest.approx(-0.8, abs=1e-6)
    assert meas.dc_point(path, vcmd=1.0)["err_mv"] == pytest.approx(1.2, abs=1e-6)
    with pytest.raises(meas.MeasError):
        meas.dc_point(path)                     # three rows and no command
    with pytest.raises(meas.MeasError):
        meas.dc_point(path, vcmd=0.5)           # no such command
    r = run_script("dc_point.py", path, "--vcmd", "0")
    assert r.returncode == 0 and figures_of(r.stdout)["err_mv"] == pytest.approx(0.3)
    r = run_script("dc_point.py", os.path.join(CASES, "absent.txt"))
    assert r.returncode != 0 and r.stdout == ""


# ------------------------------------------------------------------------------------------
# wake-up

def wake_case(ready=True, settle_tail=True):
    """EN crosses 0.6 V at 10 us (0 to 1.2 V over 9..11 us). V(WE)-V(RE): 0 until 15 us,
    a ramp to the peak 0.5513 V at 25 us, then 0.5013 + 0.05 exp(-(t - 25 us)/5 us).
    Settled within 2 mV at 25 + 5 ln(25) = 41.094 us: t_settle 31.094 us. READY: high
    from 0 to 5 us (reset state, a falling edge), rises at 80 us (0.6 V at 80 us).
    Supply current: 100 uA + 1 uA/us (t - 95 us) from 85 to 105 us (mean 100 uA over
    90..100 us), 200 uA elsewhere."""
    t = np.arange(0, 200.0001, 0.05) * 1e-6
    us = t * 1e6
    en = np.clip((us - 9.0) / 2.0, 0, 1) * 1.2
    d = np.where(us < 15, 0.0, np.where(us < 25, 0.5513 * (us - 15) / 10,
                                        0.5013 + 0.05 * np.exp(-(us - 25) / 5)))
    if not settle_tail:
        d = np.where(us > 199, d + 0.01, d)
    rdy = np.where(us < 5, 1.2, 0.0)
    if ready:
        rdy = np.where(us >= 79.5, np.clip((us - 79.5), 0, 1) * 1.2, rdy)
    ivdd = np.where((us >= 85) & (us <= 105), 100e-6 + 1e-6 * (us - 95), 200e-6)
    re = np.full_like(t, 1.65)
    return {"time": t, "en": en, "ready": rdy, "we": re + d, "re": re, "ivdd": ivdd}


def test_wake_known(tmp_path):
    p = write_table(tmp_path / "wake.txt", wake_case())
    fig, notes = meas.wake(p, cmd=0.5, en_thr=0.6, ready_thr=0.6)
    assert notes == []
    assert fig["t_settle_us"] == pytest.approx(31.094, abs=0.02)
    assert fig["t_ready_us"] == pytest.approx(70.0, abs=1e-6)
    assert fig["hold_err_mv"] == pytest.approx(1.3, abs=1e-3)
    assert fig["i_active_ua"] == pytest.approx(100.0, abs=1e-3)
    assert fig["overshoot_pct"] == pytest.approx(10.26, abs=1e-3)
    # READY rises at 80 us, 55 us into the 5 us tail: 50 mV * exp(-11) from the final value
    assert fig["ready_err_mv"] == pytest.approx(50 * np.exp(-11), abs=1e-4)


def test_wake_thresholds_are_used(tmp_path):
    p = write_table(tmp_path / "wake.txt", wake_case())
    fig, _ = meas.wake(p, cmd=0.5, en_thr=0.3, ready_thr=0.9)
    # EN crosses 0.3 V at 9.5 us, READY crosses 0.9 V at 80.25 us
    assert fig["t_ready_us"] == pytest.approx(70.75, abs=1e-6)
    assert fig["t_settle_us"] == pytest.approx(31.594, abs=0.02)


def test_wake_no_ready(tmp_path):
    p = write_table(tmp_path / "wake.txt", wake_case(ready=False))
    fig, notes = meas.wake(p, cmd=0.5, en_thr=0.6, ready_thr=0.6)
    assert "hold_err_mv" not in fig and "i_active_ua" not in fig and "t_ready_us" not in fig
    assert len(notes) == 1 and "=" not in notes[0]
    assert fig["t_settle_us"] == pytest.approx(31.094, abs=0.02)


def test_wake_unsettled_record_fails(tmp_path):
    p = write_table(tmp_path / "wake.txt", wake_case(settle_tail=False))
    with pytest.raises(meas.MeasError):
        meas.wake(p, cmd=0.5, en_thr=0.6, ready_thr=0.6)


def test_wake_slow_tail_refused(tmp_path):
    # a 40 us tail: 0.5 V + 20 mV exp(-(t - 25 us)/40 us). Against the mean of the last 2 us
    # (0.5003 V) it is within 2 mV from 25 + 40 ln(20/2.27) = 112 us, so the 2 us rule alone
    # gives a figure; over the last 50 us (150..200 us) it still falls by 0.6 mV: refused.
    cols = wake_case()
    us = cols["time"] * 1e6
    d = np.where(us < 25, cols["we"] - cols["re"], 0.5 + 0.02 * np.exp(-(us - 25) / 40))
    cols["we"] = cols["re"] + d
    p = write_table(tmp_path / "wake.txt", cols)
    with pytest.raises(meas.MeasError, match="still moves"):
        meas.wake(p, cmd=0.5, en_thr=0.6, ready_thr=0.6)
    # the same tail 0.1 mV high at most over the last 50 us (a 4 us tail) passes
    d = np.where(us < 25, cols["we"] - cols["re"], 0.5 + 0.02 * np.exp(-(us - 25) / 4))
    cols["we"] = cols["re"] + d
    p = write_table(tmp_path / "wake2.txt", cols)
    fig, _ = meas.wake(p, cmd=0.5, en_thr=0.6, ready_thr=0.6)
    assert fig["t_settle_us"] == pytest.approx(15 + 4 * np.log(10), abs=0.02)


def test_wake_short_record_fails(tmp_path):
    cols = {k: v[:900] for k, v in wake_case().items()}   # ends at 45 us, EN at 10 us
    p = write_table(tmp_path / "wake.txt", cols)
    with pytest.raises(meas.MeasError, match="50 us"):
        meas.wake(p, cmd=0.5, en_thr=0.6, ready_thr=0.6)


def test_wake_cli(tmp_path):
    p = write_table(tmp_path / "wake.txt", wake_case())
    r = run_script("wake.py", p, env={"SIGNOFF_VDDD": "1.2"})
    assert r.returncode == 0, r.stderr
    got = figures_of(r.stdout)
    assert got["hold_err_mv"] == pytest.approx(1.3, abs=1e-3)
    assert got["t_ready_us"] == pytest.approx(70.0, abs=1e-4)
    r = run_script("wake.py", p)                 # no thresholds at all: fails
    assert r.returncode != 0 and r.stdout == ""
    cols = wake_case()
    del cols["ivdd"]
    q = write_table(tmp_path / "noivdd.txt", cols)
    r = run_script("wake.py", q, "--en-thr", "0.6", "--ready-thr", "0.6")
    assert r.returncode != 0 and r.stdout == ""


# ------------------------------------------------------------------------------------------
# the control amplifier's two loops (benches/post/ca_loop.py)

@pytest.mark.parametrize("p_diff,p_cm", [(1e5, 4e5), (4e5, 1e5)])
def test_ca_loop_cli_known_both_orders(tmp_path, p_diff, p_cm):
    f = np.logspace(0, 8, 801)
    for name, p2 in (("diff", p_diff), ("cm", p_cm)):
        mag, ph = two_pole(f, p2=p2)
        write_table(tmp_path / f"loop_{name}.txt", {"frequency": f, "tmag": mag, "tph": ph})
    r = run_script("ca_loop.py", tmp_path, "--suffix", "_res")
    assert r.returncode == 0, r.stderr
    got = figures_of(r.stdout)
    assert set(got) == {"pm_diff_res_deg", "fc_diff_res_khz", "pm_cm_res_deg", "fc_cm_res_khz"}
    for name, p2 in (("diff", p_diff), ("cm", p_cm)):
        pm_ref, fc_ref = two_pole_answer(p2=p2)
        assert got[f"pm_{name}_res_deg"] == pytest.approx(pm_ref, abs=0.2)
        assert got[f"fc_{name}_res_khz"] == pytest.approx(fc_ref / 1e3, rel=0.005)
    # the two margins differ by far more than the tolerance, so a swap of the files would show
    assert abs(got["pm_diff_res_deg"] - got["pm_cm_res_deg"]) > 10


def test_ca_loop_cli_one_table_missing(tmp_path):
    f = np.logspace(0, 8, 801)
    mag, ph = two_pole(f)
    write_table(tmp_path / "loop_diff.txt", {"frequency": f, "tmag": mag, "tph": ph})
    r = run_script("ca_loop.py", tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def test_phase_margin_negative_at_low_frequency_fails():
    # |T| = 1e4 / f, but T is negative (phase 180 deg) at low frequency: no margin to give
    f = np.logspace(1, 6, 51)
    ph = 180.0 - 30.0 * np.log10(f) / 4.0
    with pytest.raises(meas.MeasError, match="lowest frequency"):
        meas.phase_margin(f, 1e4 / f, ph)
