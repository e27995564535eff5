import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from gortunesizer import forms, simulate, spice
from gortunesizer.netlist import render
from gortunesizer.sizes import RESISTORS, TRANSISTORS, SizesError, load, reference_currents
from gortunesizer.spec import load as load_spec
from gortunesizer.topology import FOLDED_RESISTORS, FORMS, instances

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design/sky130/sizes.json"
SG13G2_SIZES = ROOT / "tests/cases/sg13g2_sizes.json"
SG13G2_SERIES = ROOT / "tests/cases/sg13g2_series_sizes.json"
HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"
PINS = "inp inn outp outn vcm cmfb_o cmfb_i ib1 ib2 ibc vdd vss".split()
MODELS = {"sky130": re.compile(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po_\w+)"),
          "sg13g2": re.compile(r"sg13_lv_nmos|sg13_lv_pmos|rppd")}


def write_netlist(folder, *options, kit="sky130", python=HDL21_PYTHON):
    out = Path(folder) / "gm_cell.spice"
    command = [sys.executable, "-m", "gortunesizer.netlist", kit, "--out", str(out), "--hdl21-python", str(python)]
    result = subprocess.run(command + list(options), cwd=ROOT, capture_output=True, text=True)
    return result, out


def generate(folder, *options, kit="sky130"):
    out = Path(folder) / "gm_cell.spice"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([str(HDL21_PYTHON), "-m", "gortunesizer.generator", kit, "--out", str(out), *options],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    return result, out


def edited_sizes(folder, change, source=SIZES):
    table = json.loads(source.read_text())
    change(table)
    path = folder / "sizes.json"
    path.write_text(json.dumps(table))
    return path


def refused(folder, sizes, kit="sky130"):
    result, out = write_netlist(folder, "--sizes", str(sizes), kit=kit)
    assert result.returncode != 0
    assert not out.exists()
    assert not out.with_name("operating.spice").exists()
    assert not list(Path(folder).glob(".*.partial"))
    return result.stderr


def placed(path):
    return spice.instances(Path(path).read_text(), "gm_cell")


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    result, out = write_netlist(tmp_path_factory.mktemp("hdl21"))
    assert result.returncode == 0, result.stderr
    assert "with Hdl21" in result.stdout and not result.stderr
    return out


@pytest.fixture(scope="module")
def template(tmp_path_factory):
    folder = tmp_path_factory.mktemp("template")
    result, out = write_netlist(folder, python=folder / "absent/bin/python")
    assert result.returncode == 0, result.stderr
    return result, out


# STRUCTURE
def test_pins_and_generator(written):
    text = written.read_text()
    assert text.splitlines()[0].startswith("* gm_cell, written by the Hdl21 generator gortunesizer.generator "
                                           "from design/sky130/sizes.json")
    assert spice.pins(text, "gm_cell") == PINS


def test_kit_devices_only(written):
    for name, (nodes, model, parameters) in placed(written).items():
        assert MODELS["sky130"].fullmatch(model), name
        # units are instances of their own, never a multiplier
        assert parameters.get("m", "1") == "1" and parameters.get("mult", "1") == "1", name


def test_instance_counts(written):
    devices = load(SIZES, "sky130")["devices"]
    names = [re.sub(r"_\d+$", "", name[1:]) for name in placed(written)]
    assert set(names) == {name.lower() for name in devices}
    for name, size in devices.items():
        expected = size["segments"] if name in FOLDED_RESISTORS else size["count"]
        assert names.count(name.lower()) == expected, name


def test_diffusion_of_every_transistor(written):
    for name, (_, model, parameters) in placed(written).items():
        if "fet" in model:
            assert {"ad", "as", "pd", "ps", "nrd", "nrs"} <= set(parameters), name


@pytest.mark.parametrize("name", ["gm_cell.spice", "operating.spice"])
def test_committed_netlist_is_current(written, name):
    assert (ROOT / "design/sky130" / name).read_text() == written.with_name(name).read_text()


# TEMPLATE FALLBACK
def test_fallback_writes_the_template_and_says_why(template, tmp_path):
    result, out = template
    said = result.stderr.strip().splitlines()
    assert len(said) == 1
    assert said[0].startswith("netlist: Hdl21 failed (no interpreter at ")
    assert said[0].endswith(f"absent/bin/python), so the template wrote {out}")
    assert out.read_text().splitlines()[0].startswith("* gm_cell, written by the template of gortunesizer.netlist")
    assert out.read_text() != (ROOT / "design/sky130/gm_cell.spice").read_text()


def test_fallback_when_hdl21_does_not_import(tmp_path):
    # the main venv has no Hdl21
    result, out = write_netlist(tmp_path, python=sys.executable)
    assert result.returncode == 0, result.stderr
    assert "Hdl21 failed (import failed: No module named 'hdl21')" in result.stderr
    assert "written by the template" in out.read_text().splitlines()[0]


def test_both_writers_agree_device_by_device(written, template):
    hdl21, plain = placed(written), placed(template[1])
    assert list(hdl21) == list(plain)
    for name in hdl21:
        assert hdl21[name] == plain[name], name


def test_both_writers_give_the_same_gm(written, template, tmp_path):
    gm = {}
    for label, netlist in (("hdl21", written), ("template", template[1])):
        gm[label] = simulate.run("sky130", ROOT / "benches/sky130/tune.sp", "tt", tmp_path / label, netlists=[netlist])
    for code in (0, 8, 15):
        figure = f"gm_code{code}_us"
        print(f"{figure}: Hdl21 {gm['hdl21'][figure]:.5f}, template {gm['template'][figure]:.5f}")
        assert gm["template"][figure] == pytest.approx(gm["hdl21"][figure], rel=1e-3)


# BAD INPUT, for the driver and for the generator alone
BAD = [
    (lambda table: table["devices"]["M5"].pop("w"), ["'w'", "M5"]),
    (lambda table: table["devices"].pop("M12"), ["M12"]),
    (lambda table: table["devices"]["M3"].update(l="long"), ["'l'", "M3"]),
    (lambda table: table["devices"]["M7"].update(type="jfet"), ["M7", "type"]),
]
IDS = ["missing key", "missing device", "garbled value", "unknown device type"]


@pytest.mark.parametrize("change, words", BAD, ids=IDS)
def test_bad_sizes_write_nothing(tmp_path, change, words):
    stderr = refused(tmp_path, edited_sizes(tmp_path, change))
    for word in words:
        assert word in stderr


@pytest.mark.parametrize("change, words", BAD, ids=IDS)
def test_generator_stops_on_bad_sizes(tmp_path, change, words):
    result, out = generate(tmp_path, "--sizes", str(edited_sizes(tmp_path, change)))
    assert result.returncode == 1 and not out.exists()
    assert result.stderr.startswith("error: ")
    for word in words:
        assert word in result.stderr


def test_generator_stops_on_nokit(tmp_path):
    result, out = generate(tmp_path, "--sizes", str(SIZES), kit="nokit")
    assert result.returncode == 1 and not out.exists()
    assert "unknown kit 'nokit'" in result.stderr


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


# SG13G2 DEVICES
@pytest.fixture(scope="module")
def sg13g2(tmp_path_factory):
    result, out = generate(tmp_path_factory.mktemp("sg13g2"), "--sizes", str(SG13G2_SIZES), kit="sg13g2")
    assert result.returncode == 0, result.stderr
    return out


def test_sg13g2_netlist_holds_the_kit_devices(sg13g2):
    devices = load(SG13G2_SIZES, "sg13g2", "first cut")["devices"]
    models = {name: model for name, (_, model, _) in placed(sg13g2).items()}
    assert set(models.values()) == {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}
    for name, model in models.items():
        device = devices[next(key for key in devices if re.fullmatch(rf"x{key.lower()}(_\d+)?", name))]
        expected = {"nfet": "sg13_lv_nmos", "pfet": "sg13_lv_pmos", "rppd": "rppd"}[device["type"]]
        assert model == expected, name
    # SG13G2's models take metres
    nodes, model, parameters = placed(sg13g2)["xm1_1"]
    assert (parameters["w"], parameters["l"], parameters["ng"]) == ("4u", "0.5u", "2")


def test_sg13g2_netlist_loads_with_the_kit_models(sg13g2, tmp_path):
    figures = simulate.run("sg13g2", ROOT / "tests/cases/sg13g2_op.sp", "tt", tmp_path, netlists=[sg13g2])
    print(figures)
    # the bias currents alone draw 5 uA; each branch of the cell draws some of its own
    assert 5 < figures["supply_ua"] < 100
    for name in ("outp_v", "outn_v", "s1_v"):
        assert 0 < figures[name] < 1.2, name


def test_sg13g2_template_agrees(sg13g2):
    text = render(load(SG13G2_SIZES, "sg13g2", "first cut"), str(SG13G2_SIZES))
    assert spice.instances(text, "gm_cell") == placed(sg13g2)


# SERIES FORM
def sky130_series_sizes(folder):
    """The series form on SKY130 as gortunesizer.forms gives it: the sizes file's currents and output
    stage, with followers, tail 1 and R1 by the rules of the forms study."""
    base = load(SIZES, "sky130")
    sizes = forms.sizes_of(load_spec("sky130"), "series", base)
    # neither writer reads vicm, so the folded cell's stands in
    table = {"status": "first cut of the series form, from gortunesizer.forms.sizes_of", "kit": "sky130",
             "form": "series", "vicm": base["vicm"], "vcm": sizes["vcm"], "references": sizes["references"],
             "devices": sizes["devices"]}
    path = folder / "sky130_series_sizes.json"
    path.write_text(json.dumps(table))
    return path


@pytest.fixture(scope="module")
def series(tmp_path_factory):
    """The sizes file and the Hdl21 netlist of the series form on one kit, made once per kit."""
    made = {}

    def netlist(kit):
        if kit not in made:
            folder = tmp_path_factory.mktemp(f"series_{kit}")
            path = SG13G2_SERIES if kit == "sg13g2" else sky130_series_sizes(folder)
            result, out = generate(folder, "--sizes", str(path), kit=kit)
            assert result.returncode == 0, result.stderr
            made[kit] = path, out
        return made[kit]
    return netlist


@pytest.mark.parametrize("form", FORMS)
def test_topology_places_what_the_sizes_check_asks_for(form):
    table = FORMS[form]
    names = [name for _, group in table.groups for name in group]
    assert sorted(names) == sorted(TRANSISTORS + RESISTORS[form])
    assert set(table.wiring) == set(TRANSISTORS)
    assert set(table.resistors) == set(RESISTORS[form])


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_series_writers_agree_instance_by_instance(series, kit):
    path, netlist = series(kit)
    hdl21 = placed(netlist)
    plain = spice.instances(render(load(path, kit, "first cut"), str(path)), "gm_cell")
    assert list(hdl21) == list(plain)
    for name in hdl21:
        assert hdl21[name] == plain[name], name
    assert spice.pins(netlist.read_text(), "gm_cell") == PINS


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_series_wiring(series, kit):
    path, netlist = series(kit)
    devices = load(path, kit, "first cut")["devices"]
    nodes = {name: terminals for name, (terminals, _, _) in placed(netlist).items()}
    assert nodes["xmb1"] == ["ib1", "ib1", "vss", "vss"]
    assert nodes["xm11_1"] == ["t1", "ib1", "vss", "vss"]
    assert nodes["xm1_1"] == ["vdd", "inp", "s1", "vss"]
    assert nodes["xm2_1"] == ["vdd", "inn", "s2", "vss"]
    assert nodes["xm3_1"] == ["n3", "n3", "t1", "vss"]
    assert nodes["xm7"] == ["outn", "ibc", "d5", "vss"]
    assert nodes["xm8"] == ["outp", "ibc", "d6", "vss"]
    for name, start, end in (("r1a", "s1", "n3"), ("r1b", "s2", "n4")):
        segments = devices[name.replace("r1", "R1")]["segments"]
        assert nodes[f"x{name}_1"][0] == start and nodes[f"x{name}_{segments}"][1] == end
    assert not [name for name in nodes if name.startswith("xr2")]


def test_series_sizes_pass_the_driver(series, tmp_path):
    path, _ = series("sky130")
    result, out = write_netlist(tmp_path, "--sizes", str(path))
    assert result.returncode == 0, result.stderr
    assert "with Hdl21" in result.stdout
    assert placed(out) == placed(series("sky130")[1])


def test_sg13g2_series_operating_point(series, tmp_path):
    path, netlist = series("sg13g2")
    sizes = load(path, "sg13g2", "first cut")
    currents = reference_currents(sizes, forms.CODE)
    extra = (f".param vin_cm={sizes['vicm']:g} vcm={sizes['vcm']:g} "
             + " ".join(f"{name}={value:g}" for name, value in currents.items()))
    figures = simulate.run("sg13g2", ROOT / "tests/cases/sg13g2_series_op.sp", "tt", tmp_path, netlists=[netlist],
                           extra=extra)

    # the references, tail 1, tail 2 and the CMFB tails as their mirrors set them
    devices = sizes["devices"]

    def ratio(name, reference):
        def width(size):
            return size["w"] * size["nf"] * size["count"]
        return width(devices[name]) / width(devices[reference])
    mirrored = (sum(currents.values()) + currents["ib1"] * ratio("M11", "MB1")
                + currents["ib2"] * (ratio("M12", "MB2") + ratio("M17", "MB2") + ratio("M18", "MB2"))) * 1e6
    common = (figures["outp_v"] + figures["outn_v"]) / 2
    print(f"supply {figures['supply_ua']:.2f} uA against {mirrored:.2f} uA from the mirror ratios; output common "
          f"mode {common:.4f} V against vcm {sizes['vcm']:g} V; " + ", ".join(
              f"{name} {value:.4f}" for name, value in figures.items() if name.endswith("_v")))
    assert 0.85 * mirrored < figures["supply_ua"] < 1.1 * mirrored
    assert abs(common - sizes["vcm"]) < 0.02
    assert abs(figures["outp_v"] - figures["outn_v"]) < 1e-3
    assert figures["t1_v"] < figures["n3_v"] < figures["s1_v"] < sizes["vicm"]


def test_sg13g2_series_case_is_what_forms_gives():
    given = forms.sizes_of(load_spec("sg13g2"), "series")
    case = load(SG13G2_SERIES, "sg13g2", "first cut")
    assert case["references"] == given["references"] and case["vcm"] == given["vcm"]
    for name, size in given["devices"].items():
        assert case["devices"][name] == size, name


# BAD INPUT OF THE FORMS
def test_folded_sizes_without_r2_are_refused(tmp_path):
    stderr = refused(tmp_path, edited_sizes(tmp_path, lambda table: table["devices"].pop("R2")))
    assert "'R2' is missing" in stderr


def test_series_sizes_with_r2_are_refused(tmp_path):
    def add(table):
        table["devices"]["R2"] = dict(table["devices"]["R1a"])
    path = edited_sizes(tmp_path, add, source=SG13G2_SERIES)
    with pytest.raises(SizesError, match="'R2' for the series form"):
        load(path, "sg13g2", "first cut")
    result, out = generate(tmp_path, "--sizes", str(path), kit="sg13g2")
    assert result.returncode == 1 and not out.exists()
    assert "'R2'" in result.stderr


def test_series_sizes_missing_a_device_are_refused(tmp_path):
    path = edited_sizes(tmp_path, lambda table: table["devices"].pop("M11"), source=SG13G2_SERIES)
    result, out = generate(tmp_path, "--sizes", str(path), kit="sg13g2")
    assert result.returncode == 1 and not out.exists()
    assert "'M11' is missing" in result.stderr


def test_form_without_table_is_refused(tmp_path):
    stderr = refused(tmp_path, edited_sizes(tmp_path, lambda table: table.update(form="split")))
    assert "'split'" in stderr
    sizes = load(SIZES, "sky130")
    with pytest.raises(SizesError, match="form 'split' has no topology table"):
        instances(dict(sizes, form="split"))


@pytest.mark.parametrize("form, name", [("folded", "M3"), ("series", "R1b")])
def test_topology_names_a_missing_device(form, name):
    sizes = load(SIZES, "sky130")
    devices = {key: value for key, value in sizes["devices"].items() if key != name}
    with pytest.raises(SizesError, match=f"'{name}' is missing, which the {form} form places"):
        instances(dict(sizes, form=form, devices=devices))


def test_topology_names_a_device_without_place():
    sizes = load(SIZES, "sky130")
    with pytest.raises(SizesError, match="'R2' has no place in the series form"):
        instances(dict(sizes, form="series"))
