# ------------------------------------------------------------------------------
# test_model.py: tests of the model bench's code and the model
# ------------------------------------------------------------------------------
"""Tests of the model bench's measurement code (benches/post/model_compare.py, model_params.py)
and of model/odepot_model.sv's DC answer and parameter reading (Icarus)."""
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import model_compare as mc  # noqa: E402
import model_params as mpar  # noqa: E402
from meas import MeasError  # noqa: E402

PARAMS = {
    "dda_gain": 4.0, "dda_offset_v": -1.5e-3, "iout_hi_v": 1.6, "iout_lo_v": -1.6,
    "rsense_ohm": 20e3, "loop_gain": 1.0, "loop_offset_v": 0.2e-3, "re_offset_v": 1e-3,
    "tau_ramp_s": 6e-6, "f_loop_hz": 40e3, "zeta_loop": 0.6, "tau_slow_s": 16e-6,
    "slow_frac": -0.04,
    "t_bias_s": 0.2e-6, "r_park_ohm": 11e3,
}


def write_params(path, params=PARAMS, skip=()):
    with open(path, "w") as fh:
        fh.write("# test parameters\n")
        for k, v in params.items():
            if k not in skip:
                fh.write(f"{k} = {v!r}\n")
    return str(path)


def write_circuit(path, z=80e3, off=-1.5e-3, agnd=1.65, vcmd=None):
    vcmd = np.linspace(-1, 1, 11) if vcmd is None else vcmd
    icell = vcmd / 100e3
    with open(path, "w") as fh:
        fh.write("v-sweep vcmd we re icell iout agnd iagnd\n")
        for v, i in zip(vcmd, icell):
            fh.write(f"{v:.9e} {v:.9e} {agnd + v:.9e} {agnd:.9e} {i:.9e} "
                     f"{agnd + z * i + off:.9e} {agnd:.9e} 0\n")
    return str(path)


def write_model(path, z=80e3, off=-1.5e-3, agnd=1.65, vcmd=None, shift=0.0):
    vcmd = np.linspace(-1, 1, 11) if vcmd is None else vcmd
    with open(path, "w") as fh:
        fh.write("vcmd iout we re ce agnd\n")
        for v in vcmd:
            i = v / 100e3
            fh.write(f"{v:.9e} {agnd + z * i + off + shift:.9e} {agnd + v:.9e} {agnd:.9e} "
                     f"{agnd - 10e3 * i:.9e} {agnd:.9e}\n")
    return str(path)


# ------------------------------------------------------------------ model_compare
def test_compare_known_answer(tmp_path):
    c = write_circuit(tmp_path / "c.txt")
    # the model reads 8 mV high everywhere: 8 mV / 80 kOhm = 100 nA = 1 % of 10 uA
    m = write_model(tmp_path / "m.txt", shift=8e-3)
    p = write_params(tmp_path / "p.txt")
    fig, _ = mc.compare(c, m, p)
    assert fig["readout_dev_pct_fs"] == pytest.approx(1.0, rel=1e-6)
    assert fig["transimpedance_kohm"] == pytest.approx(80.0, rel=1e-6)
    assert fig["z_model_kohm"] == pytest.approx(80.0)


def test_compare_agreeing_model_reads_zero(tmp_path):
    fig, _ = mc.compare(write_circuit(tmp_path / "c.txt"), write_model(tmp_path / "m.txt"),
                        write_params(tmp_path / "p.txt"))
    assert fig["readout_dev_pct_fs"] < 1e-6


def test_compare_catches_factor_of_two(tmp_path):
    p = write_params(tmp_path / "p.txt")
    # the circuit's transimpedance half the model's: 400 mV apart at 10 uA = 50 % FS
    c = write_circuit(tmp_path / "c.txt", z=40e3)
    fig, _ = mc.compare(c, write_model(tmp_path / "m.txt"), p)
    assert fig["readout_dev_pct_fs"] == pytest.approx(50.0, rel=1e-6)
    assert fig["transimpedance_kohm"] == pytest.approx(40.0, rel=1e-6)
    # and the other way round: twice the model's
    c = write_circuit(tmp_path / "c2.txt", z=160e3)
    fig, _ = mc.compare(c, write_model(tmp_path / "m.txt"), p)
    assert fig["readout_dev_pct_fs"] == pytest.approx(100.0, rel=1e-6)


def test_compare_worst_point_either_order(tmp_path):
    v = np.linspace(-1, 1, 5)
    c = write_circuit(tmp_path / "c.txt", vcmd=v)
    p = write_params(tmp_path / "p.txt")
    # a model that deviates at one end only, then at the other: the largest is found both times
    for k, sign in ((0, 1.0), (4, -1.0)):
        m = tmp_path / f"m{k}.txt"
        write_model(m, vcmd=v)
        lines = m.read_text().splitlines()
        f = lines[k + 1].split()
        f[1] = f"{float(f[1]) + sign * 4e-3:.9e}"
        lines[k + 1] = " ".join(f)
        m.write_text("\n".join(lines) + "\n")
        fig, _ = mc.compare(c, str(m), p)
        assert fig["readout_dev_pct_fs"] == pytest.approx(0.5, rel=1e-6)
        assert fig["readout_dev_vcmd_v"] == pytest.approx(v[k])


def test_compare_missing_or_garbled_inputs_fail(tmp_path):
    c = write_circuit(tmp_path / "c.txt")
    m = write_model(tmp_path / "m.txt")
    p = write_params(tmp_path / "p.txt")
    with pytest.raises(MeasError):
        mc.compare(str(tmp_path / "none.txt"), m, p)
    with pytest.raises(MeasError):
        mc.compare(c, m, str(tmp_path / "none.txt"))
    # a parameter missing
    with pytest.raises(MeasError):
        mc.compare(c, m, write_params(tmp_path / "p2.txt", skip=("rsense_ohm",)))
    # a garbled parameter line
    (tmp_path / "p3.txt").write_text("dda_gain = 4\nrsense_ohm = twenty\n")
    with pytest.raises(MeasError):
        mc.compare(c, m, str(tmp_path / "p3.txt"))
    # a garbled table line
    bad = tmp_path / "m4.txt"
    bad.write_text(open(m).read().replace("e+00", "e+0x", 1))
    with pytest.raises(MeasError):
        mc.compare(c, str(bad), p)
    # the model's sweep with other commands, or fewer points
    with pytest.raises(MeasError):
        mc.compare(c, write_model(tmp_path / "m5.txt", vcmd=np.linspace(-1, 1, 11) + 0.01), p)
    with pytest.raises(MeasError):
        mc.compare(c, write_model(tmp_path / "m6.txt", vcmd=np.linspace(-1, 1, 10)), p)


def test_compare_cli_exit_codes(tmp_path, capsys):
    c = write_circuit(tmp_path / "c.txt")
    m = write_model(tmp_path / "m.txt")
    p = write_params(tmp_path / "p.txt")
    assert mc.main([c, m, p]) == 0
    assert "readout_dev_pct_fs = " in capsys.readouterr().out
    assert mc.main([c, m, str(tmp_path / "none.txt")]) == 2
    assert capsys.readouterr().out == ""
    assert mc.main(["--hold-us", p]) == 0
    # 15 x the longest of 6 us, 1 / (0.6 x 2 pi 40 kHz) = 6.63 us and 16 us
    assert float(capsys.readouterr().out) == pytest.approx(15 * 16.0)


# ------------------------------------------------------------------ model_params
def test_line_fit_and_ramp_known_answers():
    x = np.linspace(-0.2, 0.2, 41)
    a, b, r = mpar.line_fit(x, 3.99 * x - 2e-3)
    assert (a, b) == (pytest.approx(3.99), pytest.approx(-2e-3))
    t = np.linspace(0, 80e-6, 8001)
    v = np.where(t < 2e-6, 0.0, 0.5 * (1 - np.exp(-(t - 2e-6) / 6e-6)))
    assert mpar.ramp_tau(t, v, 2e-6) == pytest.approx(6e-6, rel=1e-3)
    # a record cut before it settles is refused
    with pytest.raises(MeasError):
        mpar.ramp_tau(t[t < 10e-6], v[t < 10e-6], 2e-6)


def test_second_order_phi_against_the_closed_form():
    # d(t) of d'' + 2 zeta w0 d' + w0^2 d = 0 from d = 1, d' = 0, stepped 100 times
    w0, zeta, dt = 2 * np.pi * 40e3, 0.3, 0.1e-6
    f11, f12, f21, f22 = mpar.second_order_phi(np.array([w0]), zeta, dt)
    d, v = 1.0, 0.0
    for _ in range(100):
        d, v = f11[0] * d + f12[0] * v, f21[0] * d + f22[0] * v
    t = 100 * dt
    sg, wd = zeta * w0, w0 * np.sqrt(1 - zeta ** 2)
    ref = np.exp(-sg * t) * (np.cos(wd * t) + sg / wd * np.sin(wd * t))
    assert d == pytest.approx(ref, abs=1e-9)


def test_fit_step_recovers_its_own_equations():
    dt = mpar.FIT_DT_S
    tt = np.arange(0.0, 300e-6, dt)
    h2, h3 = mpar.loop_responses(tt, 6e-6, np.array([2 * np.pi * 40e3]), np.array([0.45]),
                                 60e-6, dt)
    y = 0.5 * (1.02 * h2[0] - 0.02 * h3[0])
    t = np.concatenate([[0.0, 1e-6], tt + 2e-6])
    cell = np.concatenate([[0.0, 0.0], y])
    f0, zeta, tau_s, frac, e_tail, _ = mpar.fit_step(t, cell, 2e-6, 6e-6)
    assert f0 == pytest.approx(40e3, rel=0.08)
    assert zeta == pytest.approx(0.45, abs=0.05)
    assert frac == pytest.approx(-0.02, abs=0.01)
    assert e_tail < 1.5e-3   # the grid (12 % steps of f0, 0.04 of zeta) limits the tail to about 1 mV
    # a record whose potential does not move is refused
    with pytest.raises(MeasError):
        mpar.fit_step(t, np.zeros_like(t), 2e-6, 6e-6)


def test_figure_from_log(tmp_path):
    log = tmp_path / "a.log"
    log.write_text("noise\nt_start_us = 0.25\n")
    assert mpar.figure_from_log(str(log), "t_start_us") == 0.25
    log.write_text("noise\n")
    with pytest.raises(MeasError):
        mpar.figure_from_log(str(log), "t_start_us")
    log.write_text("t_start_us = nan\n")
    with pytest.raises(MeasError):
        mpar.figure_from_log(str(log), "t_start_us")


# ------------------------------------------------------------------ the model in Icarus
needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="iverilog/vvp not installed")


def run_sweep(tmp_path, params_path, points, hold_us=400):
    vvp = tmp_path / "sweep.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "model_sweep_tb", "-o", str(vvp),
                    os.path.join(ROOT, "model", "odepot_model.sv"),
                    os.path.join(ROOT, "benches", "model", "model_sweep_tb.sv")], check=True)
    (tmp_path / "pts.txt").write_text("".join(f"{v}\n" for v in points))
    out = tmp_path / "out.txt"
    r = subprocess.run(["vvp", "-n", str(vvp), f"+odepot_params={params_path}",
                        f"+points={tmp_path / 'pts.txt'}", f"+out={out}", "+vdd=3.3",
                        f"+hold_us={hold_us}"], capture_output=True, text=True)
    return r, out


@needs_icarus
def test_model_dc_known_answer(tmp_path):
    # IOUT = AGND + G R (loop_gain vcmd + loop_offset) / 100 kOhm + dda_offset, resistive cell
    p = write_params(tmp_path / "p.txt")
    r, out = run_sweep(tmp_path, p, [-1.0, 0.0, 0.5, 1.0])
    assert r.returncode == 0, r.stdout + r.stderr
    d = np.loadtxt(out, skiprows=1)
    for v, iout, we, re_, ce, agnd in d:
        e = v + 0.2e-3
        # settled to 1 uV (400 us holds, 25 of the slowest time constant)
        assert we - re_ == pytest.approx(e, abs=1e-6)
        assert re_ == pytest.approx(1.65 + 1e-3, abs=1e-12)
        assert iout == pytest.approx(1.65 + 80e3 * e / 100e3 - 1.5e-3, abs=1e-6)
        assert ce == pytest.approx(re_ - 10e3 * e / 100e3, abs=1e-6)


@needs_icarus
def test_model_clips_at_the_swing(tmp_path):
    par = dict(PARAMS, iout_hi_v=0.5, iout_lo_v=-0.3)
    p = write_params(tmp_path / "p.txt", par)
    r, out = run_sweep(tmp_path, p, [-1.0, 0.0, 1.0])
    assert r.returncode == 0, r.stdout + r.stderr
    d = np.loadtxt(out, skiprows=1)
    assert d[0, 1] == pytest.approx(1.65 - 0.3)
    assert d[2, 1] == pytest.approx(1.65 + 0.5)


@needs_icarus
def test_model_stops_on_a_missing_or_bad_parameter(tmp_path):
    r, _ = run_sweep(tmp_path, write_params(tmp_path / "p.txt", skip=("t_bias_s",)), [0.0, 0.5, 1.0])
    assert r.returncode != 0 and "missing" in r.stdout + r.stderr
    bad = tmp_path / "p2.txt"
    bad.write_text(open(write_params(tmp_path / "p3.txt")).read() + "dda_gain = 4\n")
    r, _ = run_sweep(tmp_path, str(bad), [0.0, 0.5, 1.0])
    assert r.returncode != 0 and "twice" in r.stdout + r.stderr
    r, _ = run_sweep(tmp_path, str(tmp_path / "none.txt"), [0.0, 0.5, 1.0])
    assert r.returncode != 0 and "cannot open" in r.stdout + r.stderr
