# ------------------------------------------------------------------------------
# test_rule_scripts.py: tests of the layout rule scripts
# ------------------------------------------------------------------------------
"""Tests of the project's layout rule scripts (scripts/rules/lu_b.py, scripts/rules/wide_metal.py)
on small layouts written by tests/cases/make_rule_cases.py: each rule's passing case gives 0,
its failing case is caught, and a missing or unreadable GDS fails with no figure.
"""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KLAYOUT = shutil.which("klayout")


def klayout(script, **defs):
    if KLAYOUT is None:
        pytest.fail("klayout is not on PATH: the rule scripts cannot be tried")
    cmd = [KLAYOUT, "-zz"]
    for k, v in defs.items():
        cmd += ["-rd", "%s=%s" % (k, v)]
    cmd += ["-r", os.path.join(ROOT, script)]
    return subprocess.run(cmd, capture_output=True, text=True, cwd=ROOT, timeout=120)


def figures(out):
    return {m.group(1): int(m.group(2)) for m in re.finditer(r"^(\w+) = (\d+)$", out, re.M)}


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    d = tmp_path_factory.mktemp("rule_cases")
    r = klayout("tests/cases/make_rule_cases.py", out=d)
    assert r.returncode == 0, r.stderr
    return d


def run_rule(script, gds):
    r = klayout(script, gds=gds)
    assert r.returncode == 0, r.stderr
    return figures(r.stdout)


def test_lu_b_pass(cases):
    assert run_rule("scripts/rules/lu_b.py", cases / "lu_pass.gds") == {"lu_b_violations": 0}


def test_lu_b_fail(cases):
    assert run_rule("scripts/rules/lu_b.py", cases / "lu_fail.gds") == {"lu_b_violations": 1}


def test_lu_b_diagonal(cases):
    # the reach of a tie is a circle: 19.8 um diagonally passes, 21.2 um fails
    assert run_rule("scripts/rules/lu_b.py", cases / "lu_diag_pass.gds") == {"lu_b_violations": 0}
    assert run_rule("scripts/rules/lu_b.py", cases / "lu_diag_fail.gds") == {"lu_b_violations": 1}


WIDE = ["m1_wide_space_violations", "mn_wide_space_violations", "mn_huge_space_violations",
        "tm2_wide_space_violations"]


def test_wide_pass(cases):
    assert run_rule("scripts/rules/wide_metal.py", cases / "wide_pass.gds") == {k: 0 for k in WIDE}


def test_wide_fail(cases):
    f = run_rule("scripts/rules/wide_metal.py", cases / "wide_fail.gds")
    assert set(f) == set(WIDE)
    # each rule's own line caught; the 12 um Metal4 line at 0.5 um breaks only mn_huge_space
    assert f["m1_wide_space_violations"] == 1
    assert f["mn_wide_space_violations"] == 1
    assert f["mn_huge_space_violations"] == 1
    assert f["tm2_wide_space_violations"] == 1


def test_wide_t_junction(cases):
    f = run_rule("scripts/rules/wide_metal.py", cases / "wide_t_junction.gds")
    assert f["mn_wide_space_violations"] == 0


def test_wide_short_run(cases):
    f = run_rule("scripts/rules/wide_metal.py", cases / "wide_short_run.gds")
    assert f["mn_wide_space_violations"] == 0


@pytest.mark.parametrize("script", ["scripts/rules/lu_b.py", "scripts/rules/wide_metal.py"])
def test_missing_gds_fails(script, tmp_path):
    r = klayout(script, gds=tmp_path / "none.gds")
    assert r.returncode != 0
    assert figures(r.stdout) == {}


@pytest.mark.parametrize("script", ["scripts/rules/lu_b.py", "scripts/rules/wide_metal.py"])
def test_garbled_gds_fails(script, tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a layout at all\n" * 10)
    r = klayout(script, gds=bad)
    assert r.returncode != 0
    assert figures(r.stdout) == {}
