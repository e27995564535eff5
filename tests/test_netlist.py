import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gortunesizer.netlist import RESISTORS
from gortunesizer.sizes import load

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.json"
PINS = "inp inn outp outn vcm cmfb_o cmfb_i ib1 ib2 ibc vdd vss".split()
MODEL = re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po_\w+)")


def write_netlist(folder, *options, kit="sky130"):
    out = Path(folder) / "gm_cell.spice"
    result = subprocess.run([sys.executable, "-m", "gortunesizer.netlist", kit, "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True)
    return result, out


def edited_sizes(folder, change):
    table = json.loads(SIZES.read_text())
    change(table)
    path = folder / "sizes.json"
    path.write_text(json.dumps(table))
    return path


def instances(path):
    return [line.split() for line in path.read_text().splitlines() if line.startswith("X")]


def refused(folder, sizes, kit="sky130"):
    result, out = write_netlist(folder, "--sizes", str(sizes), kit=kit)
    assert result.returncode != 0
    assert not out.exists()
    assert not out.with_name("operating.spice").exists()
    return result.stderr


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    result, out = write_netlist(tmp_path_factory.mktemp("netlist"))
    assert result.returncode == 0, result.stderr
    return out


# STRUCTURE
def test_pins_and_generator(written):
    lines = written.read_text().splitlines()
    assert "gortunesizer.netlist" in lines[0]
    subckt = next(line.split() for line in lines if line.startswith(".subckt"))
    assert subckt[1] == "gm_cell"
    assert subckt[2:] == PINS


def test_kit_devices_only(written):
    for words in instances(written):
        models = [word for word in words if word.startswith("sky130")]
        assert len(models) == 1 and MODEL.fullmatch(models[0]), words
        assert not any(word.lower().startswith("m=") for word in words), words


def test_instance_counts(written):
    devices = load(SIZES, "sky130")["devices"]
    names = [re.sub(r"_\d+$", "", words[0][1:]) for words in instances(written)]
    assert set(names) == set(devices)
    for name, size in devices.items():
        expected = size["segments"] if name in RESISTORS else size["count"]
        assert names.count(name) == expected, name


@pytest.mark.parametrize("name", ["gm_cell.spice", "operating.spice"])
def test_committed_netlist_is_current(written, name):
    assert (ROOT / "design/sky130" / name).read_text() == written.with_name(name).read_text()


# BAD INPUT
@pytest.mark.parametrize("change, words", [
    (lambda table: table["devices"]["M5"].pop("w"), ["'w'", "M5"]),
    (lambda table: table["devices"].pop("M12"), ["M12"]),
    (lambda table: table["devices"]["M3"].update(l="long"), ["'l'", "M3"]),
], ids=["missing key", "missing device", "garbled value"])
def test_bad_sizes_write_nothing(tmp_path, change, words):
    stderr = refused(tmp_path, edited_sizes(tmp_path, change))
    for word in words:
        assert word in stderr


def test_garbled_file_writes_nothing(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text('{"kit": "sky130", "devices": {')
    assert "JSON" in refused(tmp_path, path)


def test_unknown_kit_writes_nothing(tmp_path):
    assert "nokit" in refused(tmp_path, SIZES, kit="nokit")


# LIMITS
@pytest.mark.parametrize("device, width, passes", [
    ("M5", 0.42, True), ("M5", 0.41, False),
    ("R2", 1.41, True), ("R2", 1.40, False),
])
def test_width_limits(tmp_path, device, width, passes):
    sizes = edited_sizes(tmp_path, lambda table: table["devices"][device].update(w=width))
    result, out = write_netlist(tmp_path, "--sizes", str(sizes))
    assert (result.returncode == 0) == passes, result.stderr
    assert out.exists() == passes
    if not passes:
        assert device in result.stderr
