# ------------------------------------------------------------------------------
# test_family_table.py: tests of scripts/family_table.py
# ------------------------------------------------------------------------------
"""Tests of scripts/family_table.py: the least margin and the largest step figure of each cell in
both orders of the records, points without a figure counted (a refused point among them); a
missing or garbled record or marker fails and writes nothing."""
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
# (bench, folder, post.log text)
POINTS = [
    ("loop_cells", "typ_cell_1_vcmd_-1.0", "pm_diff_cells_deg = 61.4\npm_cm_cells_deg = 68.6\n"),
    ("loop_cells", "typ_cell_1_vcmd_1.0", "pm_diff_cells_deg = 71.3\n"),
    ("loop_cells", "fast_cell_1_vcmd_-1.0", "pm_diff_cells_deg = 54.6\n"),
    ("loop_cells", "fast_cell_1_vcmd_1.0", "pm_diff_cells_deg = 61.1\npm_cm_cells_deg = 88.5\n"),
    ("loop_cells", "typ_cell_2_vcmd_1.0", "pm_diff_cells_deg = 13.5\n"),
    ("loop_cells", "fast_cell_2_vcmd_1.0", "error: phase margin: refused\n"),
    ("step_cells", "typ_cell_1", "overshoot_pct = 2.9\nring_pct = 6.9\n"),
    ("step_cells", "fast_cell_1", "overshoot_pct = 1.1\n"),
    ("step_cells", "typ_cell_2", "overshoot_pct = 65.8\n"),
    ("step_cells", "fast_cell_2", "overshoot_pct = 68.5\n"),
]
MD = "head\n%s\nold\n%s\ntail\n" % (ft.BEGIN, ft.END)


def make_run(tmp_path, points, md=MD):
    (tmp_path / "c.toml").write_text(CONFIG)
    spec = tmp_path / "run" / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    for bench, name, text in points:
        d = spec / bench / name
        d.mkdir(parents=True, exist_ok=True)
        (d / "post.log").write_text(text)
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
    args = make_run(tmp_path, POINTS[::-1] if reverse else POINTS)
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


def test_missing_records_fails(tmp_path, two_cells):
    args = make_run(tmp_path, [])
    assert ft.main(args) == 2
    assert (tmp_path / "d.md").read_text() == MD


def test_garbled_value_fails(tmp_path, two_cells):
    args = make_run(tmp_path, POINTS + [("loop_cells", "typ_cell_2_vcmd_-1.0", "pm_diff_cells_deg = abc\n")])
    assert ft.main(args) == 2
    assert (tmp_path / "d.md").read_text() == MD


def test_missing_marker_fails(tmp_path, two_cells):
    args = make_run(tmp_path, POINTS, md="no markers\n")
    assert ft.main(args) == 2
    assert (tmp_path / "d.md").read_text() == "no markers\n"


def test_missing_row_in_config_fails(tmp_path, two_cells, monkeypatch):
    monkeypatch.setattr(ft, "COLUMNS", ft.COLUMNS + [("Other", "no_such_row", "max", "x", "y")])
    args = make_run(tmp_path, POINTS)
    assert ft.main(args) == 2
