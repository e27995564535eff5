import functools
import json
import os
import random
import shutil
import subprocess
from pathlib import Path

import pytest

from layout_draw import draw as layout_draw

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/sky130/gm_cell.tcl"
CHECK = ROOT / "layout/check_layout.py"
EDITS = ROOT / "tests/cases/gm_cell_edits.py"
FAULTS = ROOT / "tests/faults"
CASES = ROOT / "tests/cases"
ITEMS = 32


@functools.cache
def klayout_python():
    python = os.environ.get("PYTHON_EXE", "python3")
    found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    assert found.returncode == 0, f"{python} has no klayout module, so the layout check cannot run (set PYTHON_EXE)"
    return python


def draw(script, out):
    result = layout_draw(out, script, GM_SIZES=str(ROOT / "design/sky130/sizes.json"))
    assert result.returncode == 0, result.stderr
    return out / "gm_cell.gds"


def check(gds):
    return subprocess.run([klayout_python(), str(CHECK), str(gds)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def edit(name, source, target, *options):
    result = subprocess.run([klayout_python(), str(EDITS), name, str(source), str(target), *options],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    return target


def failed_items(result):
    return [line for line in result.stdout.splitlines() if line.split(":")[0].rstrip().endswith("FAIL")]


def draw_patched(patch, tmp_path):
    script = tmp_path / "layout/sky130/gm_cell.tcl"
    script.parent.mkdir(parents=True)
    shutil.copy(SCRIPT, script)
    assert shutil.which("patch"), "patch is not installed, so the fault cannot be applied"
    patched = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path,
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    return draw(script, tmp_path / "gds")


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    return draw(SCRIPT, tmp_path_factory.mktemp("gm_cell"))


# DRAWN LAYOUT
def test_drawn_layout_passes(drawn):
    result = check(drawn)
    lines = result.stdout.splitlines()
    assert result.returncode == 0, result.stdout + result.stderr
    assert lines[-1] == "layout check: PASS"
    assert len(lines) == ITEMS + 1
    assert all(line.endswith(" pass") for line in lines[:-1])


# JUST PAST EACH LIMIT
M1_UNITS = json.loads((ROOT / "design/sky130/sizes.json").read_text())["devices"]["M1"]["count"]


@pytest.mark.parametrize("steps, passes", [(1 - 1 / M1_UNITS, True), (1, False)])
def test_centroid_limit(drawn, tmp_path, steps, passes):
    # One of the M1 units moved by 5 nm times their count moves the M1 centroid by exactly one 5 nm grid step.
    shift = round(5 * M1_UNITS * steps)
    result = check(edit("shift-m1", drawn, tmp_path / "shifted.gds", "--nm", str(shift)))
    if passes:
        assert result.returncode == 0, result.stdout + result.stderr
    else:
        assert result.returncode == 1, result.stdout + result.stderr
        failed = failed_items(result)
        assert len(failed) == 1 and failed[0].startswith("M1/M2    centroid offset  5.0 nm"), result.stdout
        assert result.stdout.splitlines()[-1] == "layout check: FAIL (1 item)"


# The cascode row is the bottom row: dummy, MC1, M7, M8, MC2, dummy. Moving M7 by 10 nm moves
# the M7/M8 pair off the row's axis by exactly one 5 nm grid step.
@pytest.mark.parametrize("nm, passes", [(5, True), (10, False)])
def test_mirror_limit(drawn, tmp_path, nm, passes):
    result = check(edit("shift-units", drawn, tmp_path / "shifted.gds", "--row", "-1", "--units", "2", "--nm", str(nm)))
    if passes:
        assert result.returncode == 0, result.stdout + result.stderr
    else:
        assert result.returncode == 1, result.stdout + result.stderr
        failed = failed_items(result)
        assert len(failed) == 1 and failed[0].startswith("M7/M8    mirror symmetry  5.0 nm"), result.stdout
        assert "M7 at" in failed[0] and "M8 at" in failed[0]


# The compensation row, second from the top: dummy, M21, M23, M24, M22, dummy.
@pytest.mark.parametrize("m21_nm, m23_nm", [(10, 30), (30, 10)])
def test_mirror_takes_the_worse_pair_in_both_orders(drawn, tmp_path, m21_nm, m23_nm):
    first = edit("shift-units", drawn, tmp_path / "first.gds", "--row", "1", "--units", "1", "--nm", str(m21_nm))
    both = edit("shift-units", first, tmp_path / "both.gds", "--row", "1", "--units", "2", "--nm", str(m23_nm))
    result = check(both)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = failed_items(result)
    worst = max(m21_nm, m23_nm) / 2
    assert len(failed) == 1 and failed[0].startswith(f"M21-M24  mirror symmetry  {worst:.1f} nm"), result.stdout
    assert "M21 at" in failed[0] and "M23 at" in failed[0]


def test_missing_dummy_fails(drawn, tmp_path):
    result = check(edit("drop-dummy", drawn, tmp_path / "no_dummy.gds"))
    assert result.returncode == 1, result.stdout + result.stderr
    failed = failed_items(result)
    assert len(failed) == 1 and failed[0].startswith("M1/M2    end dummies      1 of 2"), result.stdout
    assert "left end: unit of M1" in failed[0]


def test_ring_gap_fails(drawn, tmp_path):
    result = check(edit("ring-gap", drawn, tmp_path / "ring_gap.gds", "--nm", "5"))
    assert result.returncode == 1, result.stdout + result.stderr
    failed = failed_items(result)
    assert len(failed) == 1 and failed[0].startswith("M1/M2    guard ring       open, gap 0.005 um"), result.stdout


# UNREADABLE INPUT
def test_missing_gds_fails(tmp_path):
    result = check(tmp_path / "gm_cell.gds")
    assert result.returncode != 0
    assert "file is missing" in result.stderr
    assert "PASS" not in result.stdout


def test_random_bytes_fail(tmp_path):
    gds = tmp_path / "gm_cell.gds"
    gds.write_bytes(random.Random(1).randbytes(4096))
    result = check(gds)
    assert result.returncode != 0
    assert "not a readable GDS file" in result.stderr
    assert "PASS" not in result.stdout


def test_truncated_gds_fails(drawn, tmp_path):
    gds = tmp_path / "gm_cell.gds"
    gds.write_bytes(drawn.read_bytes()[: drawn.stat().st_size // 2])
    result = check(gds)
    assert result.returncode != 0
    assert "not a readable GDS file" in result.stderr
    assert "PASS" not in result.stdout


def test_missing_top_cell_fails(drawn, tmp_path):
    result = check(edit("rename-top", drawn, tmp_path / "renamed.gds"))
    assert result.returncode != 0
    assert "no cell named gm_cell" in result.stderr
    assert "PASS" not in result.stdout


def test_missing_input_pair_fails(drawn, tmp_path):
    result = check(edit("drop-input-pair", drawn, tmp_path / "no_pair.gds"))
    assert result.returncode != 0
    assert "no M1 found" in result.stderr
    assert "PASS" not in result.stdout


# REVIEW CASE R3-3
def test_moved_m1_unit_fails(tmp_path):
    result = check(draw_patched(FAULTS / "m1_unit_moved.patch", tmp_path))
    assert result.returncode == 1, result.stdout + result.stderr
    failed = failed_items(result)
    assert len(failed) == 1 and failed[0].startswith("M1/M2    centroid offset"), result.stdout


# SWAPPED UNITS
@pytest.mark.parametrize("patch, item", [
    ("r1_segments_swapped.patch", "R1a/R1b  centroid offset  1200.0 nm"),
    # with the committed 10 M3 and 18 M5 units: the two swapped units lie d apart, and M3 and M5 move
    # d/10 and d/18 in opposite directions (1429.3 nm with 12 and 20 units before the re-size)
    ("m3_m5_units_swapped.patch", "M3-M6    centroid offset  1667.6 nm"),
])
def test_swapped_units_fail(tmp_path, patch, item):
    result = check(draw_patched(CASES / patch, tmp_path))
    assert result.returncode == 1, result.stdout + result.stderr
    failed = failed_items(result)
    assert len(failed) == 1 and failed[0].startswith(item), result.stdout
    assert result.stdout.splitlines()[-1] == "layout check: FAIL (1 item)"


# PLANTED INPUTS
# the left dummy of the tail-2 row, which passed DRC, LVS and the earlier layout check, and one
# side of the ring around the common-mode pairs
@pytest.mark.parametrize("patch, items", [
    (FAULTS / "tail2_dummy_dropped.patch",
     [("M12/MB2  mirror symmetry  1090.0 nm", "M17 at"),
      ("M12/MB2  end dummies      1 of 2", "left end: unit of M12, not a dummy")]),
    (CASES / "cmfb_ring_side_dropped.patch",
     [("M13-M16  guard ring       open, gap > 1 um", "no tap ring encloses the array")]),
])
def test_planted_inputs_fail_their_row(tmp_path, patch, items):
    result = check(draw_patched(patch, tmp_path))
    print(result.stdout)
    assert result.returncode == 1, result.stdout + result.stderr
    failed = failed_items(result)
    assert len(failed) == len(items), result.stdout
    for line, (start, detail) in zip(failed, items):
        assert line.startswith(start) and detail in line, result.stdout
    assert result.stdout.splitlines()[-1] == f"layout check: FAIL ({len(items)} item{'s' if len(items) > 1 else ''})"
