# ------------------------------------------------------------------------------
# test_rs_cell.py: tests of the Randles-Sevcik cell and scripts/cv.py
# ------------------------------------------------------------------------------
"""Tests of the Randles-Sevcik cell (model/rs_cell.sv) and of scripts/cv.py, which reads its
records.

The cell runs in Icarus (iverilog -g2012, vvp) under tests/rs_cell_tb.sv: one cycle from
E0 + 0.3 V to E0 - 0.3 V and back, 0.25 mV a step (2400 steps a sweep, about 2 to 3 s a run;
seven runs). A missing tool, a failed compile or an unparsed line fails. make cv's refusals are
tested through make itself (a bad value: exit status 2, nothing written) and through the CV bench
and the cell in Icarus (a bad plusarg stops them at time 0, before the record is opened).

Known answer (the figures that the test types in): n = 1, A = 0.01 cm^2, C = 1 mM,
D = 7.6e-6 cm^2/s at 100 mV/s and 25 C gives ip = 2.69e5 n^1.5 A C D^0.5 v^0.5 = 2.35 uA
(Randles-Sevcik, Bard and Faulkner, "Electrochemical Methods", 2nd ed., section 6.2.2); the
peak potentials of a reversible couple lie 1.109 R T / n F = 28.5 mV either side of E0 at 25 C
(section 6.2.1), so they are about 57 mV apart for n = 1 and half that for n = 2.

Second known answer, other n, A, C, D (given to the cell as plusargs): n = 2, A = 0.0314 cm^2
(a 2 mm disk), C = 0.5 mM = 5e-7 mol/cm^3, D = 6.5e-6 cm^2/s, v = 50 mV/s, 25 C. From
ip = 0.4463 n F A C (n F v D / R T)^1/2 with F = 96485.332 C/mol, R T = 8.314462 * 298.15
= 2478.957 J/mol:
    n F v D / R T  = 2 * 96485.332 * 0.05 * 6.5e-6 / 2478.957 = 2.52991e-5 cm^2/s^2,
                     its root 5.02982e-3 cm/s
    0.4463 n F A C = 0.4463 * 2 * 96485.332 * 0.0314 * 5e-7 = 1.352128e-3 C/cm
    ip             = 1.352128e-3 * 5.02982e-3 = 6.8010e-6 A = 6.801 uA
(the 25 C form 2.69e5 n^1.5 A C D^0.5 v^0.5 gives 6.810 uA, its constant rounded to 3 figures).
"""
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import cv  # noqa: E402

SOURCES = [os.path.join(ROOT, "model", "rs_cell.sv"), os.path.join(ROOT, "tests", "rs_cell_tb.sv")]
CDL_F = 0.2e-6                  # the bench's double layer (the cell's default), F


def run_cell(tmp_dir, rate_v_s, n=1, rs_ohm=100.0, plusargs=()):
    """Compile and run the cell's bench; return (settings, columns) of its record."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH: the cell's tests cannot run")
    vvp = os.path.join(tmp_dir, f"rs_{rate_v_s}_{n}_{rs_ohm}.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "rs_cell_tb",
                           f"-Prs_cell_tb.RATE_V_S={rate_v_s}", f"-Prs_cell_tb.N_E={n}",
                           f"-Prs_cell_tb.RS_OHM={rs_ohm}", "-o", vvp, *SOURCES],
                          capture_output=True, text=True)
    if comp.returncode != 0 or comp.stderr.strip():
        pytest.fail(f"iverilog failed or warned:\n{comp.stderr}")
    run = subprocess.run(["vvp", "-n", vvp, *plusargs], capture_output=True, text=True,
                         timeout=120)
    if run.returncode != 0:
        pytest.fail(f"vvp failed:\n{run.stderr}")
    return cv.parse_record(run.stdout, source=f"rs_cell_tb at {rate_v_s} V/s")


# the second known answer's cell, set at run time as make cv sets it
KNOWN2 = ("+rs_n=2", "+rs_area_cm2=0.0314", "+rs_c_mol_cm3=5e-7", "+rs_d_cm2_s=6.5e-6")


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    tmp = str(tmp_path_factory.mktemp("rs_cell"))
    return {key: run_cell(tmp, *key) for key in
            [(0.01,), (0.1,), (0.25,), (0.1, 2), (0.1, 1, 0.0), (0.05, 1, 100.0, KNOWN2)]}


# ---- the cell

def test_peak_scales_with_root_of_rate(records):
    ip10 = cv.peaks(records[(0.01,)][1])["ipc"]
    ip250 = cv.peaks(records[(0.25,)][1])["ipc"]
    ratio = ip250 / ip10
    assert abs(ratio / 5.0 - 1.0) <= 0.02, f"ip(250)/ip(10) = {ratio:.4f}, not 5 within 2 %"


def test_known_answer_100mv(records):
    ip_known = 2.69e5 * 1 ** 1.5 * 0.01 * 1e-6 * math.sqrt(7.6e-6) * math.sqrt(0.1)
    assert abs(ip_known - 2.35e-6) < 0.01e-6          # the typed-in case itself
    ipc = cv.peaks(records[(0.1,)][1])["ipc"]          # faradaic, no charging current in it
    assert ipc < 0, "the forward (reducing) sweep's peak must be cathodic, i.e. negative"
    assert abs(-ipc / ip_known - 1.0) <= 0.03, f"ipc = {ipc * 1e6:.4f} uA against 2.35 uA"


def test_known_answer_second_case(records):
    # n = 2, A = 0.0314 cm^2, C = 0.5 mM, D = 6.5e-6 cm^2/s at 50 mV/s: ip = 6.801 uA (docstring)
    ip_known = 6.801e-6
    assert cv.randles_sevcik_ip(2, 0.0314, 5e-7, 6.5e-6, 0.05, 298.15) == pytest.approx(
        ip_known, rel=2e-4)
    settings, cols = records[(0.05, 1, 100.0, KNOWN2)]
    # the cell used the plusargs, not the bench's parameters
    assert (settings["n"], float(settings["area_cm2"]), float(settings["c_mol_cm3"]),
            float(settings["d_cm2_s"])) == ("2", 0.0314, 5e-7, 6.5e-6), settings
    pk = cv.peaks(cols)
    assert abs(-pk["ipc"] / ip_known - 1.0) <= 0.03, f"ipc = {pk['ipc'] * 1e6:.4f} uA, not 6.801"
    # n = 2: the peaks 1.109 R T / 2 F = 14.2 mV either side of E0 = 0, 28.5 mV apart
    assert 0.026 < pk["epa"] - pk["epc"] < 0.034, pk


def test_signs_and_peak_potentials(records):
    _, cols = records[(0.1,)]
    pk = cv.peaks(cols)
    # cathodic forward peak about 28.5 mV below E0 = 0 (plus the 0.2 mV of iR), anodic return
    # peak about as far above it, and of the opposite sign
    assert -0.033 < pk["epc"] < -0.026, pk
    assert 0.026 < pk["epa"] < 0.033, pk
    assert pk["ipa"] > 0 > pk["ipc"]
    assert 0.055 < pk["epa"] - pk["epc"] < 0.062, pk
    # the return peak, read from zero, is smaller than the forward one (the reduction's tail is
    # its baseline), but of the same order
    assert 0.6 < pk["ipa"] / -pk["ipc"] < 0.9, pk


def test_double_layer_current_sign_and_size(records):
    _, cols = records[(0.1,)]
    ic = cols["i_we_a"] - cols["i_far_a"]
    seg = cols["seg"]
    # Cdl dE/dt: -20 nA on the negative-going sweep, +20 nA back (away from the vertex)
    fwd = ic[(seg == 1)][100:-100]
    ret = ic[(seg == 2)][100:-100]
    expect = CDL_F * 0.1
    assert np.allclose(fwd, -expect, rtol=0.02), (fwd.min(), fwd.max())
    assert np.allclose(ret, expect, rtol=0.02), (ret.min(), ret.max())


def test_two_electrons(records):
    p1 = cv.peaks(records[(0.1,)][1])
    p2 = cv.peaks(records[(0.1, 2)][1])
    assert abs(p2["ipc"] / p1["ipc"] / 2 ** 1.5 - 1.0) < 0.02, (p1, p2)
    sep1, sep2 = p1["epa"] - p1["epc"], p2["epa"] - p2["epc"]
    assert abs(sep2 / sep1 - 0.5) < 0.04, (sep1, sep2)


def test_no_solution_resistance(records):
    # RS_OHM = 0: the interface sits at the applied potential; the peak is the same within 0.5 %
    _, cols = records[(0.1, 1, 0.0)]
    assert np.array_equal(cols["e_int_v"], cols["e_v"])
    a, b = cv.peaks(cols)["ipc"], cv.peaks(records[(0.1,)][1])["ipc"]
    assert abs(a / b - 1.0) < 0.005


def test_analytic_formula():
    # 0.4463 F^1.5 / (R T)^0.5 at 25 C is the textbook's 2.69e5
    k = cv.randles_sevcik_ip(1, 1, 1, 1, 1, 298.15)
    assert abs(k / 2.69e5 - 1.0) < 0.002
    assert abs(cv.randles_sevcik_ip(2, 1, 1, 1, 1, 298.15) / k - 2 ** 1.5) < 1e-9
    with pytest.raises(ValueError):
        cv.randles_sevcik_ip(1, 0.01, 1e-6, -7.6e-6, 0.1, 298.15)


# ---- the record reader and the peak finder

GOOD = """# rs_cell_tb rate_v_s=0.1 n=1
# columns: k e_v i_we_a i_far_a e_int_v seg
1 0.2 -1e-9 -1e-9 0.2 1
2 0.1 -2e-9 -2e-9 0.1 1
3 0.0 -5e-9 -5e-9 0.0 1
4 -0.1 -3e-9 -3e-9 -0.1 1
5 -0.2 -2e-9 -2e-9 -0.2 1
6 -0.1 -1e-9 -1e-9 -0.1 2
7 0.0 2e-9 2e-9 0.0 2
8 0.1 4e-9 4e-9 0.1 2
9 0.2 1e-9 1e-9 0.2 2
10 0.3 0.5e-9 0.5e-9 0.3 2
# end rows=10
"""


def test_reader_and_peaks_known():
    settings, cols = cv.parse_record(GOOD)
    assert settings == {"bench": "rs_cell_tb", "rate_v_s": "0.1", "n": "1"}
    pk = cv.peaks(cols)
    assert pk == {"ipc": -5e-9, "epc": 0.0, "ipa": 4e-9, "epa": 0.1}


@pytest.mark.parametrize("first,second", [(-5e-9, -7e-9), (-7e-9, -5e-9)])
def test_peaks_pick_the_larger_in_either_order(first, second):
    text = GOOD.replace("2 0.1 -2e-9 -2e-9", f"2 0.1 {first} {first}").replace(
        "4 -0.1 -3e-9 -3e-9", f"4 -0.1 {second} {second}").replace(
        "3 0.0 -5e-9 -5e-9", "3 0.0 -1e-9 -1e-9")
    pk = cv.peaks(cv.parse_record(text)[1])
    assert pk["ipc"] == -7e-9
    assert pk["epc"] == (0.1 if first < second else -0.1)


@pytest.mark.parametrize("bad", [
    GOOD.replace("3 0.0 -5e-9", "3 O.0 -5e-9"),                 # letter O for a zero
    GOOD.replace("4 -0.1 -3e-9 -3e-9 -0.1 1", "4 -0.1 -3e-9 -3e-9 1"),   # a field missing
    GOOD.replace("# end rows=10\n", ""),                          # run did not finish
    GOOD.replace("rows=10", "rows=11"),                           # count differs
    GOOD.replace("# columns: k e_v i_we_a i_far_a e_int_v seg\n", ""),
    "",
    GOOD.replace("5e-9 0.0 1", "nan 0.0 1"),
])
def test_reader_refuses_garbled(bad):
    with pytest.raises(ValueError):
        cv.parse_record(bad)


def test_peaks_refuse_sign_slip_and_edges():
    # the whole current negated (a sign slip): the forward sweep's extreme low is at its start
    flipped = GOOD
    for a in ("1e-9", "2e-9", "5e-9", "3e-9"):
        flipped = flipped.replace(f"-{a} -{a}", f"{a} {a}")
    with pytest.raises(ValueError, match="no peak"):
        cv.peaks(cv.parse_record(flipped)[1])
    # a dip that stays positive is not a cathodic peak
    dip = GOOD.replace("-1e-9 -1e-9 0.2 1", "5e-9 5e-9 0.2 1").replace(
        "-2e-9 -2e-9 0.1 1", "3e-9 3e-9 0.1 1").replace("-5e-9 -5e-9", "1e-9 1e-9").replace(
        "-3e-9 -3e-9 -0.1 1", "2e-9 2e-9 -0.1 1").replace("-2e-9 -2e-9 -0.2 1", "4e-9 4e-9 -0.2 1")
    with pytest.raises(ValueError, match="not cathodic"):
        cv.peaks(cv.parse_record(dip)[1])
    # still growing at the vertex: no peak
    edge = GOOD.replace("5 -0.2 -2e-9 -2e-9", "5 -0.2 -9e-9 -9e-9")
    with pytest.raises(ValueError, match="no peak"):
        cv.peaks(cv.parse_record(edge)[1])
    with pytest.raises(ValueError, match="no column"):
        cv.peaks(cv.parse_record(GOOD)[1], current="i_read_a")


# ---- make cv's settings: refused values write nothing

BAD_SETTINGS = [
    ("RATE=33x", "RATE"),          # not a number
    ("RATE=0", "RATE"),            # not positive
    ("RATE=5000", "RATE"),         # out of range (1 to 1000 mV/s)
    ("AREA=-0.01", "AREA"),
    ("CONC=nan", "CONC"),
    ("D=1e-3", "D"),
    ("N=1.5", "N"),
    ("E0=0.2", "E0"),
    ("RS=-1", "RS"),
    ("AREA=1", "peak"),            # a 234 uA peak: beyond the IP's range
]


def tree_state(*dirs):
    """Every file under dirs with its size and modification time."""
    out = {}
    for d in dirs:
        for base, _, files in os.walk(d):
            for f in files:
                st = os.lstat(os.path.join(base, f))
                out[os.path.join(base, f)] = (st.st_size, st.st_mtime_ns)
    return out


@pytest.mark.parametrize("bad,name", BAD_SETTINGS)
def test_make_cv_refuses_bad_settings(tmp_path, bad, name):
    if shutil.which("make") is None:
        pytest.fail("make is not on PATH")
    png = tmp_path / "cv.png"
    # what make cv writes: its build folder, its parameter run, the extraction that run needs, docs
    # (not the rest of build/signoff, where CI's sign-off runs write beside the tests)
    watched = [os.path.join(ROOT, "build", d) for d in ("cv", "signoff/cv.params", "extracted", "merged")]
    watched.append(os.path.join(ROOT, "docs"))
    before = tree_state(*watched)
    run = subprocess.run(["make", "-s", "cv", bad, f"CV_PNG={png}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert run.returncode == 2, (run.returncode, run.stderr)
    assert name in run.stderr and "nothing was written" in run.stderr, run.stderr
    assert not png.exists()
    assert tree_state(*watched) == before


def test_cv_args_known():
    import cv_args
    good = ["RATE=10", "N=1", "AREA=0.0314", "CONC=0.5", "D=6.5e-6", "E0=-0.3", "CDL=2e-7",
            "RS=100"]
    values, errors = cv_args.check(good)
    assert errors == []
    plus = cv_args.plusargs(values).split()
    assert "+rate_mv_s=10.0" in plus and "+rs_c_mol_cm3=5e-07" in plus and "+rs_n=1" in plus
    # every bad form is named; a missing one too
    _, errors = cv_args.check(good[:-1] + ["RS=1e5", "RATE=20"])
    assert any(e.startswith("RS=") for e in errors) and any("twice" in e for e in errors)
    _, errors = cv_args.check(good[1:])
    assert errors == ["RATE missing"]
    for bad in ("RATE= 10", "RATE=1_0", "RATE=inf", "RATE=0x10", "N=2.0", "AREA="):
        _, errors = cv_args.check([bad] + [g for g in good if g.split("=")[0] != bad.split("=")[0]])
        assert errors and errors[0].startswith(bad.split("=")[0] + "="), (bad, errors)


# ---- the CV bench and the cell refuse bad plusargs at time 0

def _params_file(tmp_path):
    # a parameter file in the model's format, its numbers only there to be read (the run stops
    # at time 0, before any of them acts)
    params = tmp_path / "params.txt"
    params.write_text("".join(f"{k} = {v}\n" for k, v in (
        ("dda_gain", 4), ("dda_offset_v", 0), ("iout_hi_v", 1), ("iout_lo_v", -1),
        ("rsense_ohm", 2e4), ("loop_gain", 1), ("loop_offset_v", 0), ("re_offset_v", 0),
        ("tau_ramp_s", 5e-6), ("f_loop_hz", 4e4), ("zeta_loop", 0.6), ("tau_slow_s", 2e-5), ("slow_frac", 0),
        ("t_bias_s", 1e-7), ("r_park_ohm", 1e4))))
    return params


@pytest.mark.parametrize("plus,message", [
    (["+rate_mv_s=0"], "rate_mv_s"),
    ([], "rate_mv_s"),
    (["+rate_mv_s=100", "+rs_d_cm2_s=-1e-6"], "rs_cell"),
    (["+rate_mv_s=100", "+rs_n=0"], "rs_cell"),
])
def test_cv_tb_refuses_bad_plusargs(tmp_path, plus, message):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    params = _params_file(tmp_path)
    out = tmp_path / "cv.txt"
    vvp = str(tmp_path / "cv.vvp")
    src = [os.path.join(ROOT, p) for p in ("model/odepot_model.sv", "model/rs_cell.sv",
                                           "model/cv_tb.sv", "rtl/odepot_seq.sv")]
    comp = subprocess.run(["iverilog", "-g2012", "-s", "cv_tb", "-o", vvp, *src],
                          capture_output=True, text=True)
    if comp.returncode != 0:
        pytest.fail(f"iverilog failed:\n{comp.stderr}")
    run = subprocess.run(["vvp", "-n", vvp, *plus, f"+odepot_params={params}", f"+out={out}"],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode != 0
    assert message in run.stdout + run.stderr
    assert not out.exists()
