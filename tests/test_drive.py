# ------------------------------------------------------------------------------
# test_drive.py: tests of the drive bench's measures
# ------------------------------------------------------------------------------
"""Tests of the drive bench's measures (benches/post/meas_step.py: drive_reach, recovery, drive)
and its script benches/post/drive.py.

Known answers from synthetic records: a bridge that holds the potential up to a known current on
each side and then clips, a recovery of known time constant and a windup overshoot of known size,
and input that must be refused: a record that has not settled, a sweep that starts off the
command, shunt edges at the wrong times, missing or garbled tables.
"""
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
import meas_step  # noqa: E402

R_CELL = 2e3




def run_script(*args):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, os.path.join(POST, "drive.py"), *map(str, args)],
                          capture_output=True, text=True, env=env)


def clipped_sweep(i_pos, i_neg, agnd=1.65, err0=0.2e-3):
    """A dc sweep of the command into R_CELL: the current follows vcmd / R_CELL until it reaches
    i_pos (positive commands) or i_neg (negative, given > 0), then stays there, and the potential
    falls short by what the current can't carry. err0: a small static error that grows with
    the command. Returns columns vcmd, we, re, iop, ion (ion = -iop: a floating cell)."""
    vcmd = np.round(np.arange(-1.0, 1.0 + 1e-9, 5e-3), 6)
    i = np.clip(vcmd / R_CELL, -i_neg, i_pos)
    d = i * R_CELL - err0 * vcmd
    re = np.full_like(vcmd, agnd)
    return {"vcmd": vcmd, "we": re + d, "re": re, "iop": i, "ion": -i}


# ------------------------------------------------------------------------------------------
# the reach

def test_reach_known_each_side():
    t = clipped_sweep(130e-6, 70e-6)
    reach = {}
    for out in ("p", "n"):
        for name, sign in (("src", 1.0), ("snk", -1.0)):
            reach[out + name], reached = meas_step.drive_reach(
                t["vcmd"], t["we"], t["re"], t[f"io{out}"], sign)
            assert reached
    # OUTP sources on positive commands (130 uA), sinks on negative ones (70 uA); OUTN the reverse.
    # The last point within 3 mV lies 3 mV / R_CELL = 1.5 uA past the clip at most (one 5 mV step)
    assert reach["psrc"] == pytest.approx(130e-6, abs=2.6e-6)
    assert reach["nsnk"] == pytest.approx(130e-6, abs=2.6e-6)
    assert reach["psnk"] == pytest.approx(70e-6, abs=2.6e-6)
    assert reach["nsrc"] == pytest.approx(70e-6, abs=2.6e-6)
    # the clipped current itself is never more than the clip
    assert reach["psrc"] <= 130e-6 + 1e-12


def test_reach_a_factor_of_two_shows():
    a, _ = meas_step.drive_reach(*[clipped_sweep(100e-6, 100e-6)[k]
                                   for k in ("vcmd", "we", "re", "iop")], 1.0)
    b, _ = meas_step.drive_reach(*[clipped_sweep(50e-6, 100e-6)[k]
                                   for k in ("vcmd", "we", "re", "iop")], 1.0)
    assert a == pytest.approx(2 * b, rel=0.05)


def test_reach_stops_at_the_first_miss():
    # past the limit the error comes back under 3 mV at one point (a kink): it must not count
    t = clipped_sweep(60e-6, 60e-6)
    k = int(np.argmin(np.abs(t["vcmd"] - 0.5)))
    t["we"][k] = t["re"][k] + t["vcmd"][k] - 1e-3
    t["iop"][k] = 250e-6
    reach, _ = meas_step.drive_reach(t["vcmd"], t["we"], t["re"], t["iop"], 1.0)
    assert reach == pytest.approx(60e-6, abs=2.6e-6)


def test_reach_to_the_end_is_a_lower_bound_with_a_note(tmp_path):
    t = clipped_sweep(1e-3, 1e-3)
    reach, reached = meas_step.drive_reach(t["vcmd"], t["we"], t["re"], t["iop"], 1.0)
    assert not reached and reach == pytest.approx(500e-6, rel=1e-3)
    dc = write_table(tmp_path / "drive_dc.txt", t)
    tran = write_table(tmp_path / "drive_tran.txt", recovery_case())
    fig, notes = meas_step.drive(dc, tran)
    assert len(notes) == 4 and all("lower bound" in n for n in notes)
    assert fig["i_drive_ua"] == pytest.approx(500, rel=1e-3)


def test_reach_refuses_a_sweep_off_at_zero():
    t = clipped_sweep(100e-6, 100e-6)
    t["we"] = t["we"] + 5e-3
    with pytest.raises(meas.MeasError, match="misses the command"):
        meas_step.drive_reach(t["vcmd"], t["we"], t["re"], t["iop"], 1.0)


def test_reach_refuses_a_sweep_downward():
    t = clipped_sweep(100e-6, 100e-6)
    with pytest.raises(meas.MeasError, match="swept upward"):
        meas_step.drive_reach(t["vcmd"][::-1], t["we"][::-1], t["re"][::-1], t["iop"][::-1], 1.0)


# ------------------------------------------------------------------------------------------
# the recovery

T = np.arange(0, 180e-6 + 1e-12, 10e-9)
CMD = 0.04


def recovery_case(cmd=CMD, tau=2e-6, over=0.0, t_ring=6e-6):
    """Columns of the overload transient: the command cmd, collapsed to 3 mV of its sign while
    the shunt is closed (10 to 30 us), then back to the command with time constant tau, plus a
    windup overshoot past the command of peak `over` (V), shaped s/t_ring exp(1 - s/t_ring)."""
    sgn = 1.0 if cmd > 0 else -1.0
    vcmd = np.full_like(T, cmd)
    d = vcmd.copy()
    held = (T >= 10e-6) & (T < 30e-6)
    d[held] = sgn * 3e-3
    a = T >= 30e-6
    s = T[a] - 30e-6
    d[a] = sgn * (abs(cmd) - (abs(cmd) - 3e-3) * np.exp(-s / tau)
                  + over * s / t_ring * np.exp(1 - s / t_ring))
    sh = np.where(held, 1.0, 0.0)
    iop = np.where(held, sgn * 30e-6, vcmd / R_CELL)
    re = np.full_like(T, 1.65)
    return {"time": T, "vcmd": vcmd, "we": re + d, "re": re, "iop": iop, "sh": sh}


@pytest.mark.parametrize("cmd", [CMD, -CMD])
def test_recovery_known_time_constant(cmd):
    for tau in (2e-6, 5e-6):
        c = recovery_case(cmd, tau=tau)
        t_rec, over = meas_step.recovery(T, c["vcmd"], c["we"] - c["re"], 30e-6, 179e-6)
        assert t_rec == pytest.approx(tau * np.log(37.0 / 2.0), rel=0.01)
        assert over == pytest.approx(0.0, abs=1e-9)


def expected_overshoot(tau, ov, t_ring):
    s = np.arange(0, 150e-6, 1e-9)
    return max(0.0, float(np.max(ov * s / t_ring * np.exp(1 - s / t_ring)
                                 - (CMD - 3e-3) * np.exp(-s / tau))))


@pytest.mark.parametrize("cmd", [CMD, -CMD])
def test_recovery_windup_overshoot_either_sign(cmd):
    c = recovery_case(cmd, tau=1e-6, over=10e-3)
    t_rec, over = meas_step.recovery(T, c["vcmd"], c["we"] - c["re"], 30e-6, 179e-6)
    assert over == pytest.approx(expected_overshoot(1e-6, 10e-3, 6e-6), abs=0.02e-3)
    assert over == pytest.approx(10e-3, abs=0.1e-3)
    # an overshoot beyond 2 mV lengthens the recovery past the plain exponential's
    assert t_rec > 1e-6 * np.log(37.0 / 2.0) + 6e-6
    # twice the overshoot shows
    c = recovery_case(cmd, tau=1e-6, over=20e-3)
    assert meas_step.recovery(T, c["vcmd"], c["we"] - c["re"], 30e-6, 179e-6)[1] == \
        pytest.approx(2 * over, rel=0.02)


def test_recovery_unsettled_refused():
    # a 40 us tail: still 0.9 mV off at 179 us, and moving 0.25 mV over its last 10 us
    c = recovery_case(tau=40e-6)
    d = c["we"] - c["re"]
    with pytest.raises(meas.MeasError, match="not settled"):
        meas_step.recovery(T, c["vcmd"], d, 30e-6, 179e-6)


def test_recovery_off_the_command_refused():
    # settled, but 3 mV from the command: not recovered
    c = recovery_case()
    d = c["we"] - c["re"] - 3e-3
    with pytest.raises(meas.MeasError, match="not back"):
        meas_step.recovery(T, c["vcmd"], d, 30e-6, 179e-6)


# ------------------------------------------------------------------------------------------
# the whole script

def write_case(tmp_path, dc=None, tran=None):
    write_table(tmp_path / "drive_dc.txt", dc or clipped_sweep(130e-6, 70e-6))
    write_table(tmp_path / "drive_tran.txt", tran or recovery_case(-CMD, tau=1e-6, over=6e-3))
    return tmp_path


def test_drive_cli_known(tmp_path):
    r = run_script(write_case(tmp_path))
    assert r.returncode == 0, r.stderr
    got = figures_of(r.stdout)
    assert len(got) == 8
    assert got["i_drive_ua"] == pytest.approx(70, abs=2.6)
    assert got["i_drive_ua"] == min(got[f"i_out{o}_{n}_ua"] for o in "pn" for n in ("src", "snk"))
    assert got["i_over_ua"] == pytest.approx(30, rel=1e-3)
    assert got["over_mv"] == pytest.approx(expected_overshoot(1e-6, 6e-3, 6e-6) * 1e3, abs=0.02)
    assert got["t_rec_us"] > 6.0


def test_drive_cli_shunt_at_the_wrong_time_fails(tmp_path):
    c = recovery_case()
    c["sh"] = np.roll(c["sh"], 100)       # 1 us late
    r = run_script(write_case(tmp_path, tran=c))
    assert r.returncode != 0 and r.stdout == ""
    assert "shunt" in r.stderr


def test_drive_cli_missing_and_garbled(tmp_path):
    r = run_script(tmp_path)
    assert r.returncode != 0 and r.stdout == ""
    write_case(tmp_path)
    lines = (tmp_path / "drive_dc.txt").read_text().splitlines()
    lines[50] = lines[50].replace("e", "#", 1)
    (tmp_path / "drive_dc.txt").write_text("\n".join(lines) + "\n")
    r = run_script(tmp_path)
    assert r.returncode != 0 and r.stdout == ""


def test_drive_cli_unsettled_recovery_fails(tmp_path):
    r = run_script(write_case(tmp_path, tran=recovery_case(tau=40e-6)))
    assert r.returncode != 0 and r.stdout == ""
    assert "not settled" in r.stderr
