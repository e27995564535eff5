import json
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.json"


def draw(out, **settings):
    assert shutil.which("magic"), "magic is not installed, so the layout script cannot be checked"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the layout script cannot be checked"
    rcfile = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    assert rcfile.exists(), f"{rcfile} is missing, so the layout script cannot be checked"

    # GM_* settings of the caller's shell must not leak into the run
    environment = {name: value for name, value in os.environ.items() if not name.startswith("GM_")}
    environment.update(GM_OUT=str(out), **settings)
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "layout/sky130/gm_cell.tcl"],
                          cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True,
                          text=True, timeout=300)


def test_missing_key_draws_nothing(tmp_path):
    table = json.loads(SIZES.read_text())
    del table["devices"]["M7"]["nf"]
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(table))
    out = tmp_path / "gds"

    result = draw(out, GM_SIZES=str(sizes))
    assert result.returncode != 0
    assert "'nf'" in result.stderr and "M7" in result.stderr
    assert not list(out.rglob("*.gds"))


def test_unknown_kit_draws_nothing(tmp_path):
    out = tmp_path / "gds"
    result = draw(out, GM_KIT="nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not list(out.rglob("*.gds"))


def test_committed_sizes_draw(tmp_path):
    result = draw(tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "gm_cell.gds").stat().st_size > 0
