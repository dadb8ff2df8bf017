# ------------------------------------------------------------------------------
# test_extracted_config.py: tests of scripts/extracted_config.py
# ------------------------------------------------------------------------------
"""scripts/extracted_config.py: the drawn cells' layout keys go in before [spice]; no [spice], no file."""
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "extracted_config.py"
CORE = ('[library]\ncells = ["odepot_core", "odepot_ca", "odepot_cmota"]\n'
        'layout = "build/gds/{cell}.gds"\nschematic = "build/gds/{cell}.spice"\n')


def run(tmp_path, src_text):
    src, core, dst = tmp_path / "a.toml", tmp_path / "core.toml", tmp_path / "b.toml"
    src.write_text(src_text)
    core.write_text(CORE)
    r = subprocess.run([sys.executable, str(SCRIPT), str(src), str(core), str(dst)],
                       capture_output=True, text=True)
    return r, dst


def test_layout_keys_added(tmp_path):
    r, dst = run(tmp_path, '[library]\ncells = ["odepot_ca", "odepot_cmota", "odepot_dda"]\n'
                           'schematic = "ip/{cell}.spice"\n\n[spice]\noptions = "method=gear"\n')
    assert r.returncode == 0
    data = tomllib.loads(dst.read_text())
    assert [c["name"] for c in data["cell"]] == ["odepot_ca", "odepot_cmota"]
    assert data["cell"][0]["layout"] == "build/gds/odepot_ca.gds"
    assert data["cell"][1]["schematic"] == "build/gds/odepot_cmota.spice"
    assert data["spice"]["options"] == "method=gear"


def test_no_spice_table_fails(tmp_path):
    r, dst = run(tmp_path, '[library]\ncells = ["odepot_ca"]\n')
    assert r.returncode != 0 and not dst.exists()
