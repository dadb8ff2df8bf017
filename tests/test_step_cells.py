# ------------------------------------------------------------------------------
# test_step_cells.py: tests of the command-step measures
# ------------------------------------------------------------------------------
"""Tests of meas_step.command_step and its script step_cells.py (benches/step_cells.sp).

Known answers from synthetic records: a two-pole step response of known damping (its overshoot,
ring and 2 % settling time), at two time scales (a us loop and a ms one); a factor of 2 and a
swapped sign that must show; a monotonic step that reads no overshoot or ring; a record still
moving, which gives no settling time and says so; and missing, garbled or stepless input, or a
potential that does not follow, which must fail.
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

STEP = 0.02
T0 = 10e-6


def two_pole(t, t0, f_n, zeta, step=STEP, edge=1e-6):
    """Step response of a two-pole loop (natural frequency f_n, damping zeta) to a command
    ramped over `edge` from t0: the ideal step response averaged over the ramp."""
    wn = 2 * np.pi * f_n

    def unit(tau):
        tau = np.maximum(tau, 0.0)
        if zeta < 1:
            wd = wn * np.sqrt(1 - zeta ** 2)
            s = zeta * wn
            return 1 - np.exp(-s * tau) * (np.cos(wd * tau) + s / wd * np.sin(wd * tau))
        s1 = wn * (zeta - np.sqrt(zeta ** 2 - 1))
        s2 = wn * (zeta + np.sqrt(zeta ** 2 - 1))
        return 1 - (s2 * np.exp(-s1 * tau) - s1 * np.exp(-s2 * tau)) / (s2 - s1)

    offs = np.linspace(0, edge, 21)
    return step * np.mean([unit(t - t0 - o) for o in offs], axis=0)


def command(t, t0=T0, step=STEP, edge=1e-6):
    return step * np.clip((t - t0) / edge, 0.0, 1.0)


def settle_reference(t, y, final, band):
    out = np.nonzero(np.abs(y - final) > band)[0]
    return t[out[-1]]


@pytest.mark.parametrize("f_n,zeta,t_end,dt", [
    (30e3, 0.3, 400e-6, 20e-9),     # a us loop: 37 % overshoot, 37 % decrement
    (1e3, 0.6, 20e-3, 1e-6),        # a ms loop: 9.5 %
    (1e3, 0.15, 40e-3, 1e-6),       # 62 %
])
def test_known_two_pole(f_n, zeta, t_end, dt):
    t = np.arange(0, t_end + dt / 2, dt)
    x = 0.3e-3 + two_pole(t, T0, f_n, zeta)      # an offset before the step
    fig, notes = meas_step.command_step(t, x, command(t))
    dec = 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))
    # the 1 us ramp lowers the overshoot a little at 30 kHz: take it from the record itself
    os_ref = (np.max(x - 0.3e-3) - STEP) / STEP * 100
    assert fig["overshoot_pct"] == pytest.approx(os_ref, abs=0.05)
    assert fig["overshoot_pct"] == pytest.approx(dec, rel=0.06)
    assert fig["ring_pct"] == pytest.approx(dec, abs=1.0)
    assert fig["f_ring_khz"] == pytest.approx(f_n * np.sqrt(1 - zeta ** 2) / 1e3, rel=0.01)
    t_ref = settle_reference(t, x, 0.3e-3 + STEP, 0.02 * STEP) - T0
    assert fig["t_settle_us"] == pytest.approx(t_ref * 1e6, rel=0.01)
    assert fig["final_err_mv"] == pytest.approx(0.0, abs=1e-3)
    assert notes == []


def test_factor_of_two_and_sign():
    t = np.arange(0, 400e-6, 20e-9)
    x = two_pole(t, T0, 30e3, 0.5)
    ref, _ = meas_step.command_step(t, x, command(t))
    # the potential twice the command: 100 % more than the overshoot of the right one
    fig2, _ = meas_step.command_step(t, 2 * x, command(t))
    assert fig2["overshoot_pct"] > ref["overshoot_pct"] + 90
    # a falling step read as the rising one: the same figures
    neg, _ = meas_step.command_step(t, -x, -command(t))
    for key in ("overshoot_pct", "ring_pct", "t_settle_us"):
        assert neg[key] == pytest.approx(ref[key], rel=1e-6)
    # the potential moving against the command does not follow it: refused
    with pytest.raises(meas.MeasError, match="does not follow"):
        meas_step.command_step(t, -x, command(t))


def test_monotonic_reads_no_overshoot_or_ring():
    t = np.arange(0, 400e-6, 20e-9)
    x = two_pole(t, T0, 30e3, 1.5)
    fig, notes = meas_step.command_step(t, x, command(t))
    assert fig["overshoot_pct"] == 0.0
    assert fig["ring_pct"] == 0.0
    assert fig["t_settle_us"] > 0


def test_unsettled_record_gives_no_settling():
    t = np.arange(0, 400e-6, 20e-9)
    # a 20 % tail of 400 us, as long as the record: still moving at its end
    tail = -0.2 * STEP * np.exp(-np.maximum(t - T0, 0) / 400e-6) * (t > T0)
    x = two_pole(t, T0, 30e3, 0.5) + tail
    fig, notes = meas_step.command_step(t, x, command(t))
    assert "t_settle_us" not in fig and "final_err_mv" not in fig
    assert len(notes) == 1 and "no settling time" in notes[0]
    assert "overshoot_pct" in fig and "ring_pct" in fig


def test_no_step_or_second_step_fails():
    t = np.arange(0, 400e-6, 20e-9)
    x = two_pole(t, T0, 30e3, 0.5)
    with pytest.raises(meas.MeasError, match="does not step"):
        meas_step.command_step(t, x, np.zeros_like(t))
    c = command(t) + command(t, t0=200e-6, step=0.01) - command(t, t0=300e-6, step=0.01)
    with pytest.raises(meas.MeasError, match="moves again"):
        meas_step.command_step(t, x, c)


def test_script(tmp_path):
    t = np.arange(0, 400e-6, 20e-9)
    x = two_pole(t, T0, 30e3, 0.5)
    p = write_table(tmp_path / "step_cells.txt", {"time": t, "diff": x, "cmd": command(t)})
    r = subprocess.run([sys.executable, os.path.join(POST, "step_cells.py"), p],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    fig = figures_of(r.stdout)
    assert fig["overshoot_pct"] == pytest.approx(16.3, abs=0.3)
    assert set(fig) == {"overshoot_pct", "ring_pct", "f_ring_khz", "t_ext_us", "t_settle_us",
                        "final_err_mv"}


def test_script_missing_or_garbled_fails(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(POST, "step_cells.py"),
                        tmp_path / "none.txt"], capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout
    t = np.arange(0, 400e-6, 20e-9)
    p = write_table(tmp_path / "bad.txt", {"time": t, "diff": two_pole(t, T0, 30e3, 0.5),
                                           "cmd": command(t)})
    lines = open(p).read().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    open(p, "w").write("\n".join(lines) + "\n")
    r = subprocess.run([sys.executable, os.path.join(POST, "step_cells.py"), p],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout
    # a table without the command column
    p = write_table(tmp_path / "nocmd.txt", {"time": t, "diff": two_pole(t, T0, 30e3, 0.5)})
    r = subprocess.run([sys.executable, os.path.join(POST, "step_cells.py"), p],
                       capture_output=True, text=True)
    assert r.returncode != 0 and "=" not in r.stdout
