"""scripts/extracted_config.py: the drawn cells' layout keys go in before [spice]; no [spice], no file."""
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extracted_config.py"


def run(src, dst):
    return subprocess.run([sys.executable, str(SCRIPT), str(src), str(dst)], capture_output=True, text=True)


def test_layout_keys_added(tmp_path):
    src = tmp_path / "a.toml"
    src.write_text('[library]\ncells = ["odepot_ca", "odepot_cmota"]\nschematic = "ip/{cell}.spice"\n\n'
                   '[spice]\noptions = "method=gear"\n')
    dst = tmp_path / "b.toml"
    assert run(src, dst).returncode == 0
    data = tomllib.loads(dst.read_text())
    assert [c["name"] for c in data["cell"]] == ["odepot_ca", "odepot_cmota"]
    assert data["cell"][0]["layout"] == "build/gds/odepot_ca.gds"
    assert data["spice"]["options"] == "method=gear"


def test_no_spice_table_fails(tmp_path):
    src = tmp_path / "a.toml"
    src.write_text('[library]\ncells = ["odepot_ca"]\n')
    dst = tmp_path / "b.toml"
    r = run(src, dst)
    assert r.returncode != 0 and not dst.exists()
