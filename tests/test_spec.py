import tomllib
from pathlib import Path

import pytest

from gortunesizer import corners as corners_module, spec
from gortunesizer.corners import corners

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {"sky130": "signoff/gm_sky130.limits.toml", "sg13g2": "signoff/gm_sg13g2.limits.toml"}


def written(tmp_path, kit="sky130", change=None):
    text = (ROOT / f"specs/{kit}.toml").read_text()
    if change:
        old, new = change
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"{kit}.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_spec_reads(kit):
    table = spec.load(kit)
    assert table["kit"] == kit and table["gain"]["gm_us"] == 100.0


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_spec_equals_the_locked_limits(kit):
    table = spec.load(kit)
    rows = {row["name"]: row for row in tomllib.loads((ROOT / LIMITS[kit]).read_text())["spec"]}
    for (section, key), limits in spec.ROWS.items():
        for name, side in limits:
            assert table[section][key] == rows[name][side], f"{section}.{key} against row {name}"


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_supply_equals_the_corners(kit):
    table = spec.load(kit)
    vdd, tolerance = table["supply"]["vdd_v"], table["supply"]["tolerance"]
    for name, corner in corners(kit).items():
        expected = {"tt": vdd, "ss": vdd * (1 - tolerance), "ff": vdd * (1 + tolerance)}[corner["process"]]
        assert corner["vdd"] == pytest.approx(expected), name


def test_corners_follow_the_limits_text(tmp_path, monkeypatch):
    text = (ROOT / LIMITS["sky130"]).read_text()
    path = tmp_path / "limits.toml"
    path.write_text(text)
    monkeypatch.setitem(corners_module.LIMITS, "sky130", str(path))
    assert corners("sky130")["tt"]["temp"] == 27
    corners("sky130")["tt"]["temp"] = 0
    assert corners("sky130")["tt"]["temp"] == 27
    path.write_text(text.replace("temp = 27", "temp = 28", 1))
    assert corners("sky130")["tt"]["temp"] == 28


def test_nokit_is_refused():
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.load("nokit")


def test_missing_file(tmp_path):
    with pytest.raises(spec.SpecError, match="spec file is missing"):
        spec.load("sky130", tmp_path / "none.toml")


def test_garbled_file(tmp_path):
    path = written(tmp_path, change=("[gain]", "[gain"))
    with pytest.raises(spec.SpecError, match=f"{path}: garbled"):
        spec.load("sky130", path)


def test_missing_key(tmp_path):
    path = written(tmp_path, change=("tuning_ratio = 1.4", "# no ratio"))
    with pytest.raises(spec.SpecError, match=r"sky130.toml: key 'gain.tuning_ratio' is missing"):
        spec.load("sky130", path)


def test_key_that_is_not_a_number(tmp_path):
    path = written(tmp_path, change=("input_nv = 45.0", "input_nv = \"45\""))
    with pytest.raises(spec.SpecError, match="'noise.input_nv' is not a number"):
        spec.load("sky130", path)


@pytest.mark.parametrize("change, key", [
    (("tuning_ratio = 1.4", "tuning_ratio = 1.0"), "gain.tuning_ratio"),
    (("vdd_v = 1.8", "vdd_v = -1.8"), "supply.vdd_v"),
    (("phase_margin_deg = 50.0", "phase_margin_deg = 91.0"), "cmfb.phase_margin_deg"),
])
def test_key_out_of_range(tmp_path, change, key):
    with pytest.raises(spec.SpecError, match=f"'{key}' is .*outside"):
        spec.load("sky130", written(tmp_path, change=change))


def test_device_of_another_kit(tmp_path):
    path = written(tmp_path, change=('nmos = "nfet_01v8"', 'nmos = "sg13_lv_nmos"'))
    with pytest.raises(spec.SpecError, match="'devices.nmos' is 'sg13_lv_nmos', not a device of sky130"):
        spec.load("sky130", path)


def test_unknown_key(tmp_path):
    path = written(tmp_path, change=("[gain]", "[gain]\nspare = 1"))
    with pytest.raises(spec.SpecError, match="unknown key 'gain.spare'"):
        spec.load("sky130", path)


def test_form_must_be_known(tmp_path):
    path = written(tmp_path, change=('form = "folded"', 'form = "mirrored"'))
    with pytest.raises(spec.SpecError, match="key 'form'"):
        spec.load("sky130", path)
