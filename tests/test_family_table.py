# ------------------------------------------------------------------------------
# test_family_table.py: tests of scripts/family_table.py
# ------------------------------------------------------------------------------
"""Tests of scripts/family_table.py: the least margin and the largest step figure of each cell in
both orders, points without a figure counted; a missing or garbled input or marker fails and
writes nothing."""
import json
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import family_table as ft  # noqa: E402

CONFIG = """
[[corner]]
name = "typ"
[[corner]]
name = "fast"

[[spec]]
name = "pm_differential_cells"
min = 45
unit = "deg"
at = {cell = [1, 2], vcmd = [-1.0, 1.0]}

[[spec]]
name = "pm_common_mode_cells"
min = 45
unit = "deg"
at = {cell = [1, 2], vcmd = [-1.0, 1.0]}

[[spec]]
name = "step_cells_overshoot"
max = 10
unit = "%"
at = {cell = [1, 2]}

[[spec]]
name = "step_cells_ringing"
max = 20
unit = "%"
at = {cell = [1, 2]}
"""
HEAD = "row,where,value,unit,netlist\n"
LINES = [
    "pm_differential_cells,typ cell=1 vcmd=-1.0,61.4,deg,schematic",
    "pm_differential_cells,typ cell=1 vcmd=1.0,71.3,deg,schematic",
    "pm_differential_cells,fast cell=1 vcmd=-1.0,54.6,deg,schematic",
    "pm_differential_cells,fast cell=1 vcmd=1.0,61.1,deg,schematic",
    "pm_differential_cells,typ cell=2 vcmd=1.0,13.5,deg,schematic",
    "pm_common_mode_cells,typ cell=1 vcmd=-1.0,68.6,deg,schematic",
    "pm_common_mode_cells,fast cell=1 vcmd=1.0,88.5,deg,schematic",
    "step_cells_overshoot,typ cell=1,2.9,%,schematic",
    "step_cells_overshoot,fast cell=1,1.1,%,schematic",
    "step_cells_overshoot,typ cell=2,65.8,%,schematic",
    "step_cells_overshoot,fast cell=2,68.5,%,schematic",
    "step_cells_ringing,typ cell=1,6.9,%,schematic",
]
MD = "head\n%s\nold\n%s\ntail\n" % (ft.BEGIN, ft.END)


def make_run(tmp_path, csv_text, md=MD):
    (tmp_path / "c.toml").write_text(CONFIG)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    if csv_text is not None:
        (spec / "values.csv").write_text(csv_text)
    (tmp_path / "run" / "report.json").write_text(json.dumps(
        {"name": "c", "verdict": "OPEN", "inputs": {str(tmp_path / "c.toml"): "0"}}))
    (tmp_path / "d.md").write_text(md)
    return [str(tmp_path / "run"), str(tmp_path / "d.md"), "--note", "commit X"]


def row(md, start):
    line = next(l for l in md.splitlines() if l.startswith("| " + start))
    return [c.strip() for c in line.split("|")[1:-1]]


@pytest.fixture
def two_cells(monkeypatch):
    monkeypatch.setattr(ft, "CELLS", [(1, "dummy"), (2, "dl100n")])


@pytest.mark.parametrize("reverse", [False, True])
def test_extremes_in_both_orders(tmp_path, two_cells, reverse):
    args = make_run(tmp_path, HEAD + "\n".join(LINES[::-1] if reverse else LINES) + "\n")
    assert ft.main(args) == 0
    md = (tmp_path / "d.md").read_text()
    assert md.startswith("head\n") and md.endswith("tail\n") and "old" not in md
    r = row(md, "dummy")
    assert r[1] == "54.6 deg (fast, -1 V)"        # the least margin, not the first nor the last
    assert r[2] == "68.6 deg (typ, -1 V)"
    assert r[3] == "2.9 % (typ)"                  # the largest overshoot
    assert r[4] == "6.9 % (typ)"
    # 4 + 4 margin points, 2 + 2 step points; missing: cm 2, ringing 1
    assert r[5] == "3 of 12"
    r = row(md, "dl100n")
    assert r[1] == "13.5 deg (typ, +1 V)"
    assert r[2] == "no figure"
    assert r[3] == "68.5 % (fast)"
    assert r[5] == "9 of 12"


def test_missing_values_fails(tmp_path, two_cells):
    args = make_run(tmp_path, None)
    assert ft.main(args) == 2
    assert (tmp_path / "d.md").read_text() == MD


def test_garbled_value_fails(tmp_path, two_cells):
    args = make_run(tmp_path, HEAD + "pm_differential_cells,typ cell=1 vcmd=1.0,abc,deg,schematic\n")
    assert ft.main(args) == 2
    assert (tmp_path / "d.md").read_text() == MD


def test_missing_marker_fails(tmp_path, two_cells):
    args = make_run(tmp_path, HEAD + "\n".join(LINES) + "\n", md="no markers\n")
    assert ft.main(args) == 2
    assert (tmp_path / "d.md").read_text() == "no markers\n"


def test_missing_row_in_config_fails(tmp_path, two_cells, monkeypatch):
    monkeypatch.setattr(ft, "COLUMNS", ft.COLUMNS + [("Other", "no_such_row", "max")])
    args = make_run(tmp_path, HEAD + "\n".join(LINES) + "\n")
    assert ft.main(args) == 2
