# ------------------------------------------------------------------------------
# test_modes.py: tests of the mode-change measures
# ------------------------------------------------------------------------------
"""Tests of the mode-change measures (benches/post/meas_modes.py: reset, re_open) and their
scripts benches/post/reset.py and benches/post/re_open.py.

Known answers from synthetic records: a double layer discharged with a known time constant and
peak current, a lead lost with known excursions and a known return, and input that must be
refused: a reset with no READY, a record that ends outside its band or too soon after it, a hold
that had not settled, missing or garbled tables.
"""
import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
POST = os.path.join(ROOT, "benches", "post")
sys.path.insert(0, POST)
import meas  # noqa: E402
from wrdata import figures_of, write_table  # noqa: E402
import meas_modes  # noqa: E402

VDDD = 1.2
AGND = 1.65




def run_script(name, *args, env_extra=None):
    env = dict(os.environ)
    env.pop("SIGNOFF_VDDD", None)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, os.path.join(POST, name), *map(str, args)],
                          capture_output=True, text=True, env=env)


# ------------------------------------------------------------------------------ reset

T_RST = 130e-6
TAU = 33e-6
V0 = -1.0


def reset_record(tau=TAU, v0=V0, t_end=400e-6, i_scale=1.0, ready_high=True):
    """The cell held at v0 until T_RST, then discharged as exp(-t/tau); the cell current is
    C dV/dt of 1 nF (times i_scale), the double layer's the same."""
    time = np.linspace(0.0, t_end, 40001)
    rst = np.where((time > 1.3e-6) & (time < T_RST), VDDD, 0.0)
    ready = np.where((time > 100e-6) & (time < T_RST), VDDD, 0.0) if ready_high \
        else np.zeros_like(time)
    d = np.where(time < T_RST, v0, v0 * np.exp(-(time - T_RST) / tau))
    icell = np.where(time < T_RST, 0.0, -1e-9 * v0 / tau * np.exp(-(time - T_RST) / tau))
    icell = icell * i_scale
    re = np.full_like(time, AGND)
    return {"time": time, "rst_n": rst, "en": np.full_like(time, VDDD), "ready": ready,
            "we": re + d, "re": re, "vdl": d, "icell": icell, "idl": icell}


def test_reset_known_answer(tmp_path):
    f, _ = meas_modes.reset(write_table(tmp_path / "r.txt", reset_record()), VDDD / 2)
    # back within 10 mV of 0: tau ln(1 V / 10 mV)
    assert f["t_reset_10mv_us"] == pytest.approx(TAU * math.log(100) * 1e6, rel=2e-3)
    assert f["v_reset_mv"] == pytest.approx(-1000.0, abs=0.1)
    # peak current: 1 V over the 33 kOhm that tau / 1 nF makes
    assert f["i_reset_peak_ua"] == pytest.approx(1.0 / 33e3 * 1e6, rel=1e-3)
    assert f["i_dl_peak_ua"] == pytest.approx(1.0 / 33e3 * 1e6, rel=1e-3)
    assert f["cell_end_mv"] == pytest.approx(1000 * math.exp(-(398e-6 - T_RST) / TAU), rel=1e-2)


def test_reset_slower_is_longer_and_sign_free(tmp_path):
    fast, _ = meas_modes.reset(write_table(tmp_path / "a.txt", reset_record(tau=20e-6)), 0.6)
    slow, _ = meas_modes.reset(write_table(tmp_path / "b.txt", reset_record(tau=40e-6)), 0.6)
    assert slow["t_reset_10mv_us"] == pytest.approx(2 * fast["t_reset_10mv_us"], rel=1e-2)
    pos, _ = meas_modes.reset(write_table(tmp_path / "c.txt", reset_record(v0=1.0)), 0.6)
    assert pos["t_reset_10mv_us"] == pytest.approx(fast["t_reset_10mv_us"] * 33 / 20, rel=1e-2)
    assert pos["v_reset_mv"] == pytest.approx(1000.0, abs=0.1)
    # a current twice as large reads twice as large
    big, _ = meas_modes.reset(write_table(tmp_path / "d.txt", reset_record(i_scale=2.0)), 0.6)
    assert big["i_reset_peak_ua"] == pytest.approx(2 / 33e3 * 1e6, rel=1e-3)


def test_reset_refuses(tmp_path):
    with pytest.raises(meas.MeasError, match="READY"):
        meas_modes.reset(write_table(tmp_path / "a.txt", reset_record(ready_high=False)), 0.6)
    # still outside 10 mV at the end
    with pytest.raises(meas.MeasError, match="band"):
        meas_modes.reset(write_table(tmp_path / "b.txt", reset_record(tau=200e-6)), 0.6)
    # inside the band only in the last few us: not shown to stay
    t_in = T_RST + TAU * math.log(100)
    with pytest.raises(meas.MeasError, match="20 us"):
        meas_modes.reset(write_table(tmp_path / "c.txt", reset_record(t_end=t_in + 5e-6)), 0.6)


def test_reset_script(tmp_path):
    path = write_table(tmp_path / "r.txt", reset_record())
    ok = run_script("reset.py", path, env_extra={"SIGNOFF_VDDD": str(VDDD)})
    assert ok.returncode == 0, ok.stderr
    assert figures_of(ok.stdout)["t_reset_10mv_us"] == pytest.approx(152.0, rel=1e-2)
    nothr = run_script("reset.py", path)
    assert nothr.returncode != 0 and nothr.stdout == ""
    missing = run_script("reset.py", tmp_path / "none.txt", "--thr", 0.6)
    assert missing.returncode != 0 and missing.stdout == ""
    garbled = tmp_path / "g.txt"
    garbled.write_text(open(path).read().replace("e-06", "e-0x", 1))
    bad = run_script("reset.py", garbled, "--thr", 0.6)
    assert bad.returncode != 0 and bad.stdout == ""


# ------------------------------------------------------------------------------ re_open

T_OPEN = 20e-6
T_BACK = 220e-6
T_END = 420e-6
CMD = 1.0


def re_open_record(ce_excursion=1.5, ifc_excursion=1.4, i_open=30e-6, ivdd_open=140e-6,
                   tau_back=10e-6, hold_ripple=0.0, t_end=T_END):
    """The hold at CMD; while open CE falls linearly by ce_excursion (peak at the return), the
    interface by ifc_excursion, the cell current rises to i_open, the supply current is ivdd_open
    from 50 to 150 us; after the return V(WE)-V(RE) comes back as 0.1 V exp(-t/tau_back)."""
    time = np.linspace(0.0, t_end, 42001)
    opn = (time >= T_OPEN) & (time < T_BACK)
    frac = np.where(opn, (time - T_OPEN) / (T_BACK - T_OPEN), 0.0)
    we = np.full_like(time, AGND + CMD)
    re = np.full_like(time, AGND)
    d_back = np.where(time >= T_BACK, 0.1 * np.exp(-(time - T_BACK) / tau_back), 0.0)
    re = re - d_back + hold_ripple * np.sin(2 * np.pi * time / 2e-6)
    ce = AGND - 0.01 - ce_excursion * frac
    rec = AGND - ifc_excursion * frac
    icell = 1e-6 + (i_open - 1e-6) * frac
    ivdd = np.where((time > 50e-6) & (time < 150e-6), ivdd_open, 118e-6)
    sw = np.where(opn, 0.0, 1.0)
    return {"time": time, "we": we, "re": re, "rec": rec, "ce": ce, "ivdd": ivdd,
            "icell": icell, "sw": sw, "cmd": np.full_like(time, CMD)}


def test_re_open_known_answer(tmp_path):
    f, _ = meas_modes.re_open(write_table(tmp_path / "o.txt", re_open_record()))
    assert f["cell_open_v"] == pytest.approx(CMD + 0.01 + 1.5, rel=1e-3)
    assert f["ifc_open_v"] == pytest.approx(CMD + 1.4, rel=1e-3)
    assert f["i_open_ua"] == pytest.approx(30.0, rel=1e-3)
    assert f["i_vdd_open_ua"] == pytest.approx(140.0, rel=1e-3)
    assert f["i_vdd_hold_ua"] == pytest.approx(118.0, rel=1e-3)
    # 0.1 V back to 2 mV: tau ln 50
    assert f["t_back_us"] == pytest.approx(10 * math.log(50), rel=1e-2)
    assert f["back_err_mv"] < 1e-3


def test_re_open_orders(tmp_path):
    a, _ = meas_modes.re_open(write_table(tmp_path / "a.txt", re_open_record(
        ce_excursion=0.5, ifc_excursion=1.9, tau_back=20e-6)))
    b, _ = meas_modes.re_open(write_table(tmp_path / "b.txt", re_open_record(
        ce_excursion=1.9, ifc_excursion=0.5, tau_back=5e-6)))
    assert a["cell_open_v"] < b["cell_open_v"] and a["ifc_open_v"] > b["ifc_open_v"]
    assert a["t_back_us"] == pytest.approx(4 * b["t_back_us"], rel=1e-2)


def test_re_open_refuses(tmp_path):
    # a hold 3 mV off the command before the opening
    rec = re_open_record()
    rec["cmd"] = rec["cmd"] + 3e-3
    with pytest.raises(meas.MeasError, match="not holding"):
        meas_modes.re_open(write_table(tmp_path / "h.txt", rec))
    # a hold that moves by 1 mV before the opening
    with pytest.raises(meas.MeasError, match="settled"):
        meas_modes.re_open(write_table(tmp_path / "a.txt", re_open_record(hold_ripple=0.5e-3)))
    # not back within 2 mV at the end
    with pytest.raises(meas.MeasError, match="band"):
        meas_modes.re_open(write_table(tmp_path / "b.txt", re_open_record(tau_back=100e-6)))
    # a lead that never opens
    rec = re_open_record()
    rec["sw"] = np.ones_like(rec["time"])
    with pytest.raises(meas.MeasError, match="never opens"):
        meas_modes.re_open(write_table(tmp_path / "c.txt", rec))
    # a lead that never comes back
    rec = re_open_record()
    rec["sw"] = np.where(rec["time"] >= T_OPEN, 0.0, 1.0)
    with pytest.raises(meas.MeasError, match="never comes back"):
        meas_modes.re_open(write_table(tmp_path / "d.txt", rec))


def test_re_open_script(tmp_path):
    path = write_table(tmp_path / "o.txt", re_open_record())
    ok = run_script("re_open.py", path)
    assert ok.returncode == 0, ok.stderr
    assert figures_of(ok.stdout)["cell_open_v"] == pytest.approx(2.51, rel=1e-3)
    missing = run_script("re_open.py", tmp_path / "none.txt")
    assert missing.returncode != 0 and missing.stdout == ""
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(open(path).read().splitlines()[:1000]) + "\n 1.0 2.0\n")
    bad = run_script("re_open.py", cut)
    assert bad.returncode != 0 and bad.stdout == ""
