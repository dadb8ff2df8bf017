# ------------------------------------------------------------------------------------------------
# test_merge_rppd.py: known answers of the project's own extraction
# ------------------------------------------------------------------------------------------------
"""Tests of scripts/merge_rppd.py on small netlists typed in here: a chain of rppd segments with a
capacitor at a joint, a floating piece removed by the star-mesh transform, a chain cut into
sections, a joint that a MOS touches (kept), and input that must be refused."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import merge_rppd  # noqa: E402

JOINT_L = 2 * merge_rppd.RZSPEC / merge_rppd.RSH_TYP   # m of length a removed joint (0.269 um)


def run(tmp_path, body, ports="A B VSS", most=merge_rppd.MOST):
    src = tmp_path / "in.spice"
    src.write_text("* test\n.subckt blk %s\n%s\n.ends blk\n" % (ports, body))
    dst = tmp_path / "out.spice"
    merge_rppd.merge(str(src), str(dst), most)
    res, caps = {}, {}
    for ln in dst.read_text().split("\n"):
        tok = ln.split()
        if tok and tok[0].startswith("XR"):
            par = dict(p.split("=") for p in tok[5:])
            res[frozenset(tok[1:3])] = merge_rppd.si(par["l"])
        elif tok and tok[0].startswith("Cm"):
            caps[frozenset(tok[1:3])] = float(tok[3])
    return res, caps, dst.read_text()


def test_chain_merged_with_its_joint_capacitance_at_the_ends(tmp_path):
    # A -100u- n1 -100u- n2 -200u- B; 4 fF from n1 to VSS (a quarter of the way from A), 2 fF n2-VSS
    body = "\n".join([
        "X0 A n1 VSS rppd l=100u w=0.5u b=0",
        "X1 n2 n1 VSS rppd l=100u w=0.5u b=0",
        "X2 n2 B VSS rppd l=200u w=0.5u b=0",
        "C0 n1 VSS 4f",
        "C1 VSS n2 2f",
    ])
    res, caps, _ = run(tmp_path, body, most=3)
    assert list(res.values()) == [pytest.approx(400e-6 + 2 * JOINT_L, rel=1e-6)]
    assert set(res) == {frozenset(("A", "B"))}
    # n1 at 1/4, n2 at 1/2: A gets 3 + 1 fF, B gets 1 + 1 fF
    assert caps[frozenset(("A", "VSS"))] == pytest.approx(4e-15)
    assert caps[frozenset(("B", "VSS"))] == pytest.approx(2e-15)


def test_floating_piece_removed_by_star_mesh(tmp_path):
    # body node F: 12 fF to VSS, 4 fF to A, 8 fF to B -> A-B gets 4*8/24, A-VSS 4*12/24, B-VSS 8*12/24
    body = "\n".join([
        "X0 A B VSS rppd l=100u w=0.5u b=0",
        "C0 F VSS 12f",
        "C1 A F 4f",
        "C2 F B 8f",
        "Rfloat0 F 0 1e15",
    ])
    res, caps, text = run(tmp_path, body)
    assert "F " not in text and "Rfloat" not in text
    assert caps[frozenset(("A", "B"))] == pytest.approx(4e-15 * 8e-15 / 24e-15)
    assert caps[frozenset(("A", "VSS"))] == pytest.approx(2e-15)
    assert caps[frozenset(("B", "VSS"))] == pytest.approx(4e-15)
    assert list(res.values()) == [pytest.approx(100e-6)]


def test_tiny_capacitors_left_by_the_transform_are_dropped(tmp_path):
    # F: 1 F to VSS, 1e-20 F to A and to B -> A-B gets 1e-40 F (dropped), A-VSS and B-VSS 1e-20 F
    body = "\n".join([
        "X0 A B VSS rppd l=100u w=0.5u b=0",
        "C0 F VSS 1",
        "C1 A F 1e-20",
        "C2 F B 1e-20",
    ])
    _, caps, _ = run(tmp_path, body)
    assert frozenset(("A", "B")) not in caps
    assert caps[frozenset(("A", "VSS"))] == pytest.approx(1e-20)


def test_chain_cut_into_sections(tmp_path):
    # five 100 um segments, at most two a section: three sections, cut at 0, 2, 3 and 5
    body = "\n".join("X%d n%d n%d VSS rppd l=100u w=0.5u b=0" % (i, i, i + 1) for i in range(5))
    body = body.replace("n0 ", "A ").replace("n5 ", "B ")
    res, _, _ = run(tmp_path, body, most=2)
    assert len(res) == 3
    lengths = sorted(res.values())
    assert lengths[0] == pytest.approx(100e-6)
    assert lengths[1] == lengths[2] == pytest.approx(200e-6 + JOINT_L)
    # the sections join end to end from A to B
    nodes = [n for key in res for n in key]
    assert nodes.count("A") == 1 and nodes.count("B") == 1


def test_joint_touched_by_a_mos_is_kept(tmp_path):
    body = "\n".join([
        "X0 A n1 VSS rppd l=100u w=0.5u b=0",
        "X1 n1 B VSS rppd l=100u w=0.5u b=0",
        "X2 n1 A VSS VSS sg13_hv_nmos w=1u l=1u",
    ])
    res, _, text = run(tmp_path, body)
    assert len(res) == 2
    assert "X2 n1 A VSS VSS sg13_hv_nmos" in text


def test_joint_that_is_a_port_is_kept(tmp_path):
    body = "X0 A M VSS rppd l=100u w=0.5u b=0\nX1 M B VSS rppd l=100u w=0.5u b=0"
    res, _, _ = run(tmp_path, body, ports="A B M VSS")
    assert len(res) == 2


def test_unequal_widths_are_not_merged(tmp_path):
    body = "X0 A n1 VSS rppd l=100u w=0.5u b=0\nX1 n1 B VSS rppd l=100u w=1u b=0"
    res, _, _ = run(tmp_path, body)
    assert len(res) == 2


@pytest.mark.parametrize("body", [
    "X0 A B VSS rppd l=100u w=0.5u b=1",          # bent resistor: not a plain segment
    "C0 A B",                                     # capacitor without a value
    "L0 A B 1n",                                  # an element the script does not know
    "X0 A B VSS rppd l=100u w=0.5u b=0\n+ m=2",    # continuation line
])
def test_garbled_input_fails(tmp_path, body):
    with pytest.raises(SystemExit):
        run(tmp_path, body)


def test_no_subckt_fails(tmp_path):
    src = tmp_path / "in.spice"
    src.write_text("C0 A B 1f\n")
    r = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "merge_rppd.py"), str(src),
                        str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert r.returncode != 0
    assert not (tmp_path / "out.spice").exists()
