# ------------------------------------------------------------------------------
# test_meas_step.py: tests of the step-response measures
# ------------------------------------------------------------------------------
"""Tests of benches/post/meas_step.py and its script disturb.py.

Known answers from synthetic records: a damped ring of known damping (alone, after a jump, on a
slow tail), a factor of 2 and a swapped sign that must show, an over-damped step that reads no
ring, and missing, garbled, unsettled or unmeasurable input that must fail.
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




def run_script(name, *args):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, os.path.join(POST, name), *map(str, args)],
                          capture_output=True, text=True, env=env)


def decrement(zeta):
    """Ratio of successive peaks of a ring of damping ratio zeta."""
    return np.exp(-np.pi * zeta / np.sqrt(1 - zeta ** 2))


def ring(t, t0, amp, f, zeta, phase=0.0):
    """amp exp(-s (t - t0)) sin(w (t - t0) + phase) after t0, zero before; w = 2 pi f."""
    w = 2 * np.pi * f
    s = zeta * w / np.sqrt(1 - zeta ** 2)
    tau = np.maximum(t - t0, 0.0)
    return np.where(t >= t0, amp * np.exp(-s * tau) * np.sin(w * tau + phase), 0.0)


T = np.arange(0, 125e-6 + 1e-12, 10e-9)


# ------------------------------------------------------------------------------------------
# ringing of one window

@pytest.mark.parametrize("zeta", [0.269, 0.478])
def test_ringing_known_damping(zeta):
    # zeta 0.269 and 0.478: a two-pole loop at 30 and 50 deg of margin (41.6 and 18.1%)
    x = 1.65 + ring(T, 5e-6, 10e-3, 1e6, zeta)
    r = meas_step.ringing(T, x, 5e-6, 65e-6)
    assert r["ring_pct"] == pytest.approx(100 * decrement(zeta), abs=0.3)
    # first peak at w t = atan(w / s): A exp(-s t) sin(w t), sin(atan(w / s)) = sqrt(1 - zeta^2)
    assert r["pk1_mv"] == pytest.approx(10e-3 * 1e3 * np.sqrt(1 - zeta ** 2) * np.exp(-np.arctan(
        np.sqrt(1 - zeta ** 2) / zeta) * zeta / np.sqrt(1 - zeta ** 2)), rel=0.01)
    assert r["f_ring_khz"] == pytest.approx(1e3, rel=0.005)
    assert r["pk2_mv"] < 0
    assert r["pk2_mv"] / r["pk1_mv"] == pytest.approx(-decrement(zeta), abs=0.005)


def test_ringing_30_and_50_deg_either_side_of_the_bound():
    low = meas_step.ringing(T, ring(T, 5e-6, 10e-3, 1e6, 0.269), 5e-6, 65e-6)["ring_pct"]
    high = meas_step.ringing(T, ring(T, 5e-6, 10e-3, 1e6, 0.478), 5e-6, 65e-6)["ring_pct"]
    assert low > 30.0 > high


def test_ringing_factor_of_two_in_damping_shows():
    # twice the decay rate squares the decrement: 41.6% becomes about 17%
    a = meas_step.ringing(T, ring(T, 5e-6, 10e-3, 1e6, 0.269), 5e-6, 65e-6)["ring_pct"]
    w = 2 * np.pi * 1e6
    s = 2 * 0.269 * w / np.sqrt(1 - 0.269 ** 2)
    tau = np.maximum(T - 5e-6, 0)
    x = np.where(T >= 5e-6, 10e-3 * np.exp(-s * tau) * np.sin(w * tau), 0.0)
    b = meas_step.ringing(T, x, 5e-6, 65e-6)["ring_pct"]
    assert b == pytest.approx(a ** 2 / 100, abs=0.5)
    assert a - b > 20


def test_ringing_swapped_sign():
    x = ring(T, 5e-6, 10e-3, 1e6, 0.3)
    a = meas_step.ringing(T, x, 5e-6, 65e-6)
    b = meas_step.ringing(T, -x, 5e-6, 65e-6)
    assert a["ring_pct"] == pytest.approx(b["ring_pct"], abs=1e-9)
    assert a["pk1_mv"] > 0 > b["pk1_mv"]
    assert a["pk1_mv"] == pytest.approx(-b["pk1_mv"])


def test_ringing_phase_and_level_do_not_matter():
    ref = 100 * decrement(0.3)
    for phase in (0.0, 0.7, np.pi / 2):
        x = 0.3 + ring(T, 5e-6, 5e-3, 8e5, 0.3, phase)
        # a cosine start is a jump at the step: the ring is still read at its own damping
        assert meas_step.ringing(T, x, 5e-6, 65e-6)["ring_pct"] == pytest.approx(ref, abs=0.5)


def cm_tail(tau_s, amp=20e-3):
    """The common-mode loop's shape: a fast jump (100 ns) and a slow return (tau_s)."""
    tau = np.maximum(T - 5e-6, 0)
    return np.where(T >= 5e-6, amp * (1 - np.exp(-tau / 100e-9)) * np.exp(-tau / tau_s), 0.0)


@pytest.mark.parametrize("tail_s", [8e-6, 20e-6])
@pytest.mark.parametrize("zeta", [0.2, 0.269, 0.478])
@pytest.mark.parametrize("phase", [0.0, np.pi / 2])
def test_ringing_on_a_slow_tail_reads_its_own_damping(tail_s, zeta, phase):
    # a ring riding on a 20 mV tail (the common-mode loop's shape). A ratio of successive
    # swings read these between 0 and 115 % (the tail adds to one half-cycle and takes from the
    # next); the pencil reads the ring's own decrement
    x = cm_tail(tail_s) + ring(T, 5e-6, 6e-3, 7.5e5, zeta, phase)
    r = meas_step.ringing(T, x, 5e-6, 65e-6)
    assert r["ring_pct"] == pytest.approx(100 * decrement(zeta), abs=0.5)
    assert r["f_ring_khz"] == pytest.approx(750, rel=0.01)
    assert r["pk1_mv"] > 0


def test_ringing_tail_alone_reads_no_ring():
    r = meas_step.ringing(T, cm_tail(8e-6), 5e-6, 65e-6)
    assert r["ring_pct"] == 0.0 and r["f_ring_khz"] == 0.0
    # the tail 20 mV exp(-t / 8 us) comes back to 10% of the first peak (some 19.4 mV)
    assert r["t10_us"] == pytest.approx(8.0 * np.log(20.0 / (0.1 * r["pk1_mv"])), rel=0.01)


def test_ringing_small_ring_does_not_count():
    # a ring whose amplitude at the first peak is under 10 % of that peak is not the response's
    x = cm_tail(8e-6) + ring(T, 5e-6, 1e-3, 7.5e5, 0.1, np.pi / 2)
    assert meas_step.ringing(T, x, 5e-6, 65e-6)["ring_pct"] == 0.0
    x = cm_tail(8e-6) + ring(T, 5e-6, 4e-3, 7.5e5, 0.1, np.pi / 2)
    assert meas_step.ringing(T, x, 5e-6, 65e-6)["ring_pct"] == pytest.approx(
        100 * decrement(0.1), abs=0.5)


def test_pencil_known_poles():
    dt = 20e-9
    n = np.arange(1000)
    p_ring = complex(-3e5, 2 * np.pi * 6e5)
    y = 0.2 * np.exp(-n * dt / 5e-6) + 0.05 * np.exp(p_ring.real * n * dt) * np.cos(
        p_ring.imag * n * dt + 0.4)
    poles, amps = meas_step.pencil(y, dt)
    k = np.argmin(np.abs(poles - p_ring))
    assert abs(poles[k] - p_ring) < 1e-3 * abs(p_ring)
    assert amps[k] == pytest.approx(0.05, rel=1e-3)
    j = np.argmin(np.abs(poles + 1 / 5e-6))
    assert poles[j].real == pytest.approx(-1 / 5e-6, rel=1e-4) and amps[j] == pytest.approx(0.2)
    with pytest.raises(meas.MeasError):
        meas_step.pencil(y[:10], dt)
    with pytest.raises(meas.MeasError):
        meas_step.pencil(np.zeros(100), dt)


def test_ringing_overdamped_reads_zero():
    tau = np.maximum(T - 5e-6, 0)
    x = 4e-3 * (np.exp(-tau / 2e-6) - np.exp(-tau / 0.2e-6))
    r = meas_step.ringing(T, x, 5e-6, 65e-6)
    assert r["ring_pct"] == 0.0 and r["pk2_mv"] == 0.0 and r["f_ring_khz"] == 0.0


def test_ringing_t10_known():
    # 10 mV exp(-t/1us) sin(2 pi 1MHz t): |x| last beyond 1 mV near t = ln(10) us, a peak's time
    x = ring(T, 5e-6, 10e-3, 1e6, 0.15)
    r = meas_step.ringing(T, x, 5e-6, 65e-6)
    s = 0.15 * 2 * np.pi * 1e6 / np.sqrt(1 - 0.15 ** 2)
    # the last excursion beyond 10% of pk1 ends within a half-period after exp(-s t) = 0.1 pk1/A
    t_env = np.log(10e-3 / (0.1 * r["pk1_mv"] * 1e-3)) / s * 1e6
    assert t_env - 0.5 < r["t10_us"] < t_env + 0.01


def test_ringing_no_response_fails():
    x = np.full_like(T, 1.65) + 1e-6 * np.sin(2 * np.pi * 1e5 * T)
    with pytest.raises(meas.MeasError, match="no response"):
        meas_step.ringing(T, x, 5e-6, 65e-6)


def test_ringing_no_first_peak_fails():
    # a move to a new level that stays: no peak to measure a ring from
    tau = np.maximum(T - 5e-6, 0)
    x = 5e-3 * (1 - np.exp(-tau / 1e-6))
    with pytest.raises(meas.MeasError, match="no first peak"):
        meas_step.ringing(T, x, 5e-6, 65e-6)


def test_ringing_unsettled_window_fails():
    tau = np.maximum(T - 5e-6, 0)
    x = ring(T, 5e-6, 10e-3, 1e6, 0.3) + np.where(T >= 5e-6, 3e-3 * tau / 60e-6, 0.0)
    with pytest.raises(meas.MeasError, match="not settled"):
        meas_step.ringing(T, x, 5e-6, 65e-6)


def test_ringing_window_outside_record_fails():
    x = ring(T, 5e-6, 10e-3, 1e6, 0.3)
    with pytest.raises(meas.MeasError):
        meas_step.ringing(T, x, 5e-6, 130e-6)
    with pytest.raises(meas.MeasError):
        meas_step.ringing(T, x, 0.5e-6, 60e-6)


# ------------------------------------------------------------------------------------------
# the disturbance bench's script

def disturb_case(zetas=(0.45, 0.45, 0.45, 0.45)):
    """diff and cm: a ring after the WE step at 5 us and after the RE step at 65 us, each with
    its own damping (we_diff, we_cm, re_diff, re_cm) and its own sign."""
    diff = (-1.0 + ring(T, 5e-6, 12e-3, 1.2e6, zetas[0])
            + ring(T, 65e-6, -9e-3, 1.0e6, zetas[2]))
    cm = 0.4e-3 + ring(T, 5e-6, 20e-3, 6e5, zetas[1]) + ring(T, 65e-6, 18e-3, 7e5, zetas[3])
    return {"time": T, "diff": diff, "cm": cm}


@pytest.mark.parametrize("worst", [0, 1, 2, 3])
def test_disturb_worst_of_four(tmp_path, worst):
    zetas = [0.5, 0.45, 0.55, 0.6]
    zetas[worst] = 0.25
    p = write_table(tmp_path / "disturb.txt", disturb_case(zetas))
    fig, notes = meas_step.disturb(p)
    assert notes == []
    names = ["ring_we_diff_pct", "ring_we_cm_pct", "ring_re_diff_pct", "ring_re_cm_pct"]
    for name, z in zip(names, zetas):
        assert fig[name] == pytest.approx(100 * decrement(z), abs=0.5), name
    assert fig["ring_pct"] == pytest.approx(100 * decrement(0.25), abs=0.5)
    assert fig["ring_pct"] == max(fig[n] for n in names)
    assert fig["pk1_re_diff_mv"] < 0 < fig["pk1_we_diff_mv"]
    assert fig["t10_us"] == max(fig[k] for k in fig if k.startswith("t10_") and k != "t10_us")


def test_disturb_cli_known_and_garbled(tmp_path):
    p = write_table(tmp_path / "disturb.txt", disturb_case())
    r = run_script("disturb.py", p)
    assert r.returncode == 0, r.stderr
    got = figures_of(r.stdout)
    assert got["ring_pct"] == pytest.approx(100 * decrement(0.45), abs=0.5)
    assert len(got) == 2 + 4 * 5
    lines = open(p).read().splitlines()
    lines[100] = lines[100].replace("e", "#", 1)
    (tmp_path / "bad.txt").write_text("\n".join(lines) + "\n")
    r = run_script("disturb.py", tmp_path / "bad.txt")
    assert r.returncode != 0 and r.stdout == ""
    r = run_script("disturb.py", tmp_path / "absent.txt")
    assert r.returncode != 0 and r.stdout == ""


def test_disturb_cli_one_step_missing_fails(tmp_path):
    # no step into RE: its window holds no response, so the whole record is refused
    cols = disturb_case()
    cols["diff"] = -1.0 + ring(T, 5e-6, 12e-3, 1.2e6, 0.45)
    cols["cm"] = 0.4e-3 + ring(T, 5e-6, 20e-3, 6e5, 0.45)
    p = write_table(tmp_path / "disturb.txt", cols)
    r = run_script("disturb.py", p)
    assert r.returncode != 0 and r.stdout == ""
    assert "RE" in r.stderr


def test_disturb_cli_short_record_fails(tmp_path):
    cols = {k: v[T <= 100e-6] for k, v in disturb_case().items()}
    p = write_table(tmp_path / "disturb.txt", cols)
    r = run_script("disturb.py", p)
    assert r.returncode != 0 and r.stdout == ""
