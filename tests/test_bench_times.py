# ------------------------------------------------------------------------------------------------
# test_bench_times.py: the bench-time table from two run folders
# ------------------------------------------------------------------------------------------------
"""Tests of scripts/bench_times.py on run folders made here: known wall times from file times,
both runs side by side, and folders with a run missing, which must fail."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import bench_times  # noqa: E402


def make_run(root, bench, folder, start, end, files=("run.sp", "run.log")):
    d = root / "spec" / bench / folder
    d.mkdir(parents=True)
    for name, t in zip(files, (start, end)):
        (d / name).write_text("x")
        os.utime(d / name, (t, t))


def setup(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("b\n.control\ntran 20n 300u 0 20n uic\n.endc\n.end\n")
    cfg = tmp_path / "c.toml"
    cfg.write_text('[[bench]]\nname = "b"\ndeck = "%s"\n[[bench]]\nname = "m"\ncommand = "bash m.sh"\n'
                   % deck)
    x, s = tmp_path / "x", tmp_path / "s"
    for root, times in ((x, (100, 130, 10, 250)), (s, (100, 112, 10, 40))):
        make_run(root, "b", "typ_vcmd_1.0", times[0], times[1])
        make_run(root, "b", "typ_vcmd_-1.0", times[0], times[1] + 7)
        make_run(root, "m", "typ", times[2], times[3], files=("cells.spice", "command.log"))
    return cfg, x, s


def test_table_from_file_times(tmp_path, capsys):
    cfg, x, s = setup(tmp_path)
    bench_times.main([str(cfg), str(x), str(s)])
    out = capsys.readouterr().out
    assert "| b | vcmd 1.0 | tran 300u max step 20n | 12 | 30 |" in out
    assert "| b | vcmd -1.0 | tran 300u max step 20n | 19 | 37 |" in out
    assert "| m | - | command: bash m.sh | 30 | 240 |" in out


def test_doc_marks_replaced(tmp_path):
    cfg, x, s = setup(tmp_path)
    doc = tmp_path / "d.md"
    doc.write_text("a\n<!-- bench times -->\nold\n<!-- end of bench times -->\nb\n")
    bench_times.main([str(cfg), str(x), str(s), "--doc", str(doc), "--note", "commit abc"])
    text = doc.read_text()
    assert "old" not in text and "commit abc" in text and text.endswith("<!-- end of bench times -->\nb\n")


def test_missing_run_fails(tmp_path):
    cfg, x, s = setup(tmp_path)
    os.remove(s / "spec" / "b" / "typ_vcmd_-1.0" / "run.log")
    with pytest.raises(SystemExit):
        bench_times.main([str(cfg), str(x), str(s)])


def test_stopped_extracted_run_fails(tmp_path):
    cfg, x, s = setup(tmp_path)
    (x / "spec" / "b" / "typ_vcmd_1.0" / "run.log").write_text(
        "doAnalyses: TRAN:  Timestep too small; time = 2e-06\n")
    with pytest.raises(SystemExit):
        bench_times.main([str(cfg), str(x), str(s)])


def test_stopped_schematic_run_is_printed_so(tmp_path, capsys):
    cfg, x, s = setup(tmp_path)
    log = s / "spec" / "b" / "typ_vcmd_1.0" / "run.log"
    log.write_text("Note: x\nError: Transient op failed, timestep too small\n")
    os.utime(log, (112, 112))
    bench_times.main([str(cfg), str(x), str(s)])
    out = capsys.readouterr().out
    assert "| b | vcmd 1.0 | tran 300u max step 20n | stopped after 12: Error: Transient op failed, " \
        "timestep too small | 30 |" in out


def test_runs_that_differ_fail(tmp_path):
    cfg, x, s = setup(tmp_path)
    make_run(x, "b", "typ_vcmd_0.0", 100, 120)
    with pytest.raises(SystemExit):
        bench_times.main([str(cfg), str(x), str(s)])


def test_doc_without_marks_fails(tmp_path):
    cfg, x, s = setup(tmp_path)
    doc = tmp_path / "d.md"
    doc.write_text("no marks\n")
    with pytest.raises(SystemExit):
        bench_times.main([str(cfg), str(x), str(s), "--doc", str(doc)])
    assert doc.read_text() == "no marks\n"
