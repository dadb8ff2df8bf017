# ------------------------------------------------------------------------------
# test_datasheet_tables.py: tests of scripts/datasheet_tables.py
# ------------------------------------------------------------------------------
"""Tests of scripts/datasheet_tables.py: worst per corner in both orders, margins, failures."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import datasheet_tables as dt  # noqa: E402

CONFIG = """
[[spec]]
name = "err"
figure = "dc.err_mv"
max = 3
unit = "mV"

[[spec]]
name = "pm"
figure = "loop.pm_deg"
min = 50
unit = "deg"

[[spec]]
name = "fails"
figure = "b.failures"
max = 0
"""
MD = "head\n%s\nold\n%s\ntail\n" % (dt.BEGIN, dt.END)


def run(tmp_path, csv_text, config=CONFIG):
    (tmp_path / "v.csv").write_text(csv_text)
    (tmp_path / "c.toml").write_text(config)
    (tmp_path / "d.md").write_text(MD)
    rc = dt.main([str(tmp_path / "v.csv"), str(tmp_path / "d.md"), "run X", str(tmp_path / "c.toml")])
    return rc, (tmp_path / "d.md").read_text()


def line(md, name):
    return next(l for l in md.splitlines() if l.startswith("| %s |" % name))


@pytest.mark.parametrize("order", [(1.0, 2.4), (2.4, 1.0)])
def test_worst_of_a_max_row_in_both_orders(tmp_path, order):
    a, b = order
    csv_text = ("row,where,value,unit,netlist\n"
                "err,typ vcmd=-1.0,%g,mV,schematic\nerr,typ vcmd=1.0,%g,mV,schematic\n"
                "err,fast,0.5,mV,schematic\npm,typ,60,deg,schematic\npm,slow,55,deg,schematic\n"
                "pm,slow,70,deg,schematic\nfails,typ,0,,configured\n") % (a, b)
    rc, md = run(tmp_path, csv_text)
    assert rc == 0
    err = line(md, "err").split("|")
    assert err[3].strip() == "2.4" and err[6].strip() == "0.5"       # typ worst, fast
    assert "20 % at typ" in line(md, "err")                          # (3 - 2.4) / 3
    assert "10 % at slow" in line(md, "pm")                          # (55 - 50) / 50, least of slow
    assert line(md, "fails").split("|")[-3].strip() == "met"
    assert "From run X." in md and md.startswith("head\n") and md.endswith("tail\n") and "\nold\n" not in md


def test_a_miss_is_named(tmp_path):
    rc, md = run(tmp_path, "row,where,value,unit,netlist\nerr,slow,3.2,mV,schematic\n")
    assert rc == 0
    assert "missed at slow" in line(md, "err")
    assert "no value" in line(md, "pm")


def test_garbled_value_fails(tmp_path):
    rc, _ = run(tmp_path, "row,where,value,unit,netlist\nerr,typ,abc,mV,schematic\n")
    assert rc == 2


def test_missing_column_or_file_fails(tmp_path):
    rc, _ = run(tmp_path, "row,where,value\nerr,typ,1\n")
    assert rc == 2
    rc = dt.main([str(tmp_path / "none.csv"), str(tmp_path / "d.md"), "r", str(tmp_path / "c.toml")])
    assert rc == 2


def test_missing_markers_fail(tmp_path):
    (tmp_path / "v.csv").write_text("row,where,value,unit,netlist\nerr,typ,1,mV,schematic\n")
    (tmp_path / "c.toml").write_text(CONFIG)
    (tmp_path / "d.md").write_text("no markers\n")
    assert dt.main([str(tmp_path / "v.csv"), str(tmp_path / "d.md"), "r", str(tmp_path / "c.toml")]) == 2


def test_command_line_usage_fails():
    p = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "datasheet_tables.py")],
                       capture_output=True, text=True)
    assert p.returncode == 2
