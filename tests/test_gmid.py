import math
import os
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from gortunesizer import gmid, kits, netlist
from gortunesizer.sizes import load as load_sizes

ROOT = Path(__file__).resolve().parent.parent
DEVICES = [("sky130", "nfet_01v8"), ("sky130", "pfet_01v8"), ("sg13g2", "sg13_lv_nmos"), ("sg13g2", "sg13_lv_pmos")]
CORNERS = ("tt", "ss_hot")
WIDTH = gmid.WIDTH_UM * 1e-6


def table(kit, corner):
    return gmid.load(kit, corner)


# SECOND SIMULATION
_RUNS = {}


def second_run(kit, corner, device, tmp_path_factory):
    """Three points of the lookup at L 1 um, VDS vdd/2, VSB 0 and one device's own run at the same VGS."""
    if (kit, corner, device) not in _RUNS:
        data = table(kit, corner)
        vds = round(data.vdd / 2, 6)
        hand = gmid.hand_values(data, device)
        peak = hand["weak"]["gm_id"]
        points = {"weak": data.lookup(device, 1.0, vds, 0.0, gm_id=0.9 * peak),
                  "moderate": data.lookup(device, 1.0, vds, 0.0, gm_id=0.5 * peak),
                  "strong": data.lookup(device, 1.0, vds, 0.0, vgs=hand["strong"]["vgs"])}
        folder = tmp_path_factory.mktemp(f"one_{kit}_{corner}_{device}")
        runs = gmid.one_device(kit, corner, device, 1.0, vds, 0.0, [point["vgs"] for point in points.values()], folder)
        _RUNS[(kit, corner, device)] = (data, dict(zip(points, zip(points.values(), runs))))
    return _RUNS[(kit, corner, device)]


def from_table(point, celsius):
    current = point["id_w"] * WIDTH
    gm = point["gm_id"] * current
    return {"id": current, "gm": gm, "gds": point["gds_id"] * current, "cgg": point["cgg_w"] * WIDTH,
            "cgd": point["cgd_w"] * WIDTH,
            "sid": 4 * gmid.BOLTZMANN * (celsius + 273.15) * point["gamma"] * gm + point["flicker"] * current ** 2}


def held_against_one_device(kit, device, corner, parts, tmp_path_factory):
    data, points = second_run(kit, corner, device, tmp_path_factory)
    for level, (point, run) in points.items():
        looked = from_table(point, data.meta["sweep"]["celsius"])
        for part in parts:
            error = looked[part] / run[part] - 1
            print(f"{kit} {corner} {device} {level} VGS {point['vgs']:.4f} V {part}: {100 * error:+.3f} %")
            assert abs(error) < 0.02, f"{level} {part}: table {looked[part]:.4g}, one device {run[part]:.4g}"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit,device", DEVICES)
def test_lookup_against_one_device(kit, device, corner, tmp_path_factory):
    held_against_one_device(kit, device, corner, ("id", "gm", "gds"), tmp_path_factory)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit,device", DEVICES)
def test_capacitance_and_noise_against_one_device(kit, device, corner, tmp_path_factory):
    # the table's Cgg and Cgd come from the model's own outputs and its noise from a shared
    # 1 Ohm load, the second run from AC gate currents and the drain noise of one device alone
    held_against_one_device(kit, device, corner, ("cgg", "cgd", "sid"), tmp_path_factory)


# HAND VALUES
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit,device", DEVICES)
def test_hand_values(kit, device, corner):
    values = gmid.hand_values(table(kit, corner), device)
    for level in ("weak", "strong"):
        part = values[level]
        low, high = part["bounds"]
        print(f"{kit} {corner} {device} {level}: gm/ID {part['gm_id']:.2f} /V at VGS {part['vgs']:.3f} V, "
              f"bounds {low:.2f} to {high:.2f}")
        assert part["ok"]
    assert values["weak"]["vgs"] < values["strong"]["vgs"]


def test_weak_bounds_just_past_each_limit():
    low, high = gmid.weak_inversion_bounds(27.0)
    ut = gmid.thermal_voltage(27.0)
    assert low == pytest.approx(1 / (1.8 * ut)) and high == pytest.approx(1 / ut)
    assert not low <= 0.99 * low <= high
    assert not low <= 1.01 * high <= high
    assert low <= 1.01 * low <= high


def test_strong_bounds_catch_a_factor_of_two():
    low, high = gmid.strong_inversion_bounds(0.9, 0.6)
    square = 2 / 0.3
    assert (low, high) == pytest.approx((0.75 * square, 1.25 * square))
    assert not low <= 0.74 * square <= high
    assert not low <= 1.26 * square <= high
    assert not low <= 2 * 0.9 * square <= high
    assert not low <= 0.5 * 1.1 * square <= high


def test_strong_bounds_refuse_vgs_below_vt():
    # a PMOS read with the wrong sign lands here
    with pytest.raises(gmid.GmidError, match="not above VT"):
        gmid.strong_inversion_bounds(-0.9, 0.6)


# GM/ID FALLS WITH ID/W
def test_falling_pair_passes_in_both_orders():
    assert gmid.falling([(1.0, 20.0), (2.0, 15.0)])
    assert gmid.falling([(2.0, 15.0), (1.0, 20.0)])


def test_rising_pair_fails_in_both_orders():
    for points in ([(1.0, 15.0), (2.0, 20.0)], [(2.0, 20.0), (1.0, 15.0)]):
        with pytest.raises(gmid.GmidError, match="rises"):
            gmid.falling(points)


def test_falling_just_past_the_tolerance():
    assert gmid.falling([(1.0, 20.0), (2.0, 20.0 * 1.0049)])
    with pytest.raises(gmid.GmidError, match="rises 0.51 %"):
        gmid.falling([(1.0, 20.0), (2.0, 20.0 * 1.0051)])


def test_falling_measures_a_slow_climb_from_its_lowest_point():
    # no step is past the tolerance, but the climb from 10 to 10.8 is
    points = [(1.0, 12.0), (2.0, 10.0)] + [(3.0 + index, 10.0 * (1 + 0.004 * (index + 1))) for index in range(2)]
    with pytest.raises(gmid.GmidError, match="rises 0.80 %"):
        gmid.falling(points)


@pytest.mark.parametrize("points", [[], [(1.0, 10.0)], [(1.0, float("nan")), (2.0, 5.0)], [(-1.0, 10.0), (2.0, 5.0)],
                                    [(1.0, 10.0), (2.0, 0.0)]])
def test_falling_refuses_garbled_points(points):
    with pytest.raises(gmid.GmidError):
        gmid.falling(points)


@pytest.mark.parametrize("kit,device", [
    ("sky130", "nfet_01v8"),
    pytest.param("sky130", "pfet_01v8", marks=pytest.mark.xfail(strict=True, reason="listed miss gmid_pfet_second_peak")),
    ("sg13g2", "sg13_lv_nmos"), ("sg13g2", "sg13_lv_pmos")])
def test_table_falls_at_every_length_and_vds(kit, device):
    failures = []
    for corner in gmid.corners(kit):
        failures += [line for line in gmid.check_table(table(kit, corner)) if f" {device} " in line]
    for line in failures[:5]:
        print(line)
    assert not failures, f"{len(failures)} curves of {device}"


def test_table_check_finds_a_swapped_curve():
    data = table("sg13g2", "tt")
    original = data.devices["sg13_lv_nmos"]["gm_id"].copy()
    try:
        data.devices["sg13_lv_nmos"]["gm_id"][3, 2, 0] = original[3, 2, 0][::-1]
        assert any(" L 0.35 um VDS 0.2 V VSB 0 V" in line for line in gmid.check_table(data))
    finally:
        data.devices["sg13_lv_nmos"]["gm_id"][:] = original


def test_branch_of_a_curve_with_two_peaks():
    curve = np.array([21.0, 19.0, 15.0, 15.5, 16.7, 13.0, 8.0])
    assert gmid.branch(curve, rising=False) == 4
    assert gmid.branch(np.array([1.0, 1.0, 2.0, 3.0]), rising=True) == 1
    assert gmid.branch(np.array([3.0, 2.0, 1.0]), rising=False) == 0


# LOOKUP
def test_lookup_round_trip():
    point = gmid.lookup("sky130", "tt", "nfet_01v8", 1.0, 0.9, 0.0, gm_id=15.0)
    assert point["gm_id"] == pytest.approx(15.0, rel=1e-6)
    again = gmid.lookup("sky130", "tt", "nfet_01v8", 1.0, 0.9, 0.0, id_w=point["id_w"])
    assert again["vgs"] == pytest.approx(point["vgs"], abs=1e-6)
    by_vgs = gmid.lookup("sky130", "tt", "nfet_01v8", 1.0, 0.9, 0.0, vgs=point["vgs"])
    assert by_vgs["gm_id"] == pytest.approx(15.0, rel=1e-6)


def test_lookup_serves_the_falling_branch_of_a_short_pfet():
    data = table("sky130", "ff_cold")
    curves = data.curves("pfet_01v8", 0.15, 0.945, 0.0)
    start = gmid.branch(curves["gm_id"], rising=False)
    top = curves["gm_id"][start]
    assert np.argmax(curves["gm_id"]) < start
    point = data.lookup("pfet_01v8", 0.15, 0.945, 0.0, gm_id=0.99 * top)
    assert point["vgs"] >= data.vgs[start]
    with pytest.raises(gmid.GridError, match=r"gm/ID = .*grid edge"):
        data.lookup("pfet_01v8", 0.15, 0.945, 0.0, gm_id=1.01 * top)


@pytest.mark.parametrize("request_, pattern", [
    ({"l_um": 5.0}, r"L = 5 um is outside .*grid edge 4 um"),
    ({"l_um": 0.1}, r"L = 0.1 um is outside .*grid edge 0.15 um"),
    ({"vds": 2.0}, r"VDS = 2 V is outside .*grid edge 1.8 V"),
    ({"vsb": -0.1}, r"VSB = -0.1 V is outside .*grid edge 0 V"),
    ({"gm_id": 80.0}, r"gm/ID = 80 /V is outside .*grid edge"),
    ({"gm_id": 0.5}, r"gm/ID = 0.5 /V is outside .*grid edge"),
    ({"id_w": 1e4}, r"ID/W = 10000 A/m is outside .*grid edge"),
    ({"vgs": 1.9}, r"VGS = 1.9 V is outside .*grid edge 1.8 V"),
])
def test_lookup_outside_the_grid(request_, pattern):
    arguments = {"l_um": 1.0, "vds": 0.9, "vsb": 0.0}
    arguments.update(request_)
    if not {"gm_id", "id_w", "vgs"} & set(request_):
        arguments["gm_id"] = 15.0
    with pytest.raises(gmid.GridError, match=pattern):
        gmid.lookup("sky130", "tt", "nfet_01v8", **arguments)


def test_lookup_wants_exactly_one_of_three():
    with pytest.raises(gmid.GmidError, match="exactly one"):
        gmid.lookup("sky130", "tt", "nfet_01v8", 1.0, 0.9, 0.0, gm_id=15.0, vgs=0.7)
    with pytest.raises(gmid.GmidError, match="exactly one"):
        gmid.lookup("sky130", "tt", "nfet_01v8", 1.0, 0.9, 0.0)


def test_lookup_of_an_unknown_device():
    with pytest.raises(gmid.GmidError, match="no device 'sg13_lv_nmos'"):
        gmid.lookup("sky130", "tt", "sg13_lv_nmos", 1.0, 0.9, 0.0, gm_id=15.0)


@pytest.mark.parametrize("given", [{"gm_id": 15.0}, {"id_w": 3.0}, {"vgs": 0.7}])
def test_kept_answer_equals_a_fresh_table(given):
    kept = table("sky130", "ss_hot")
    first = kept.lookup("nfet_01v8", 1.2, 0.7, 0.1, **given)
    first["gm_id"] = -1.0
    fresh = gmid.Table(gmid.table_path("sky130", "ss_hot")).lookup("nfet_01v8", 1.2, 0.7, 0.1, **given)
    assert kept.lookup("nfet_01v8", 1.2, 0.7, 0.1, **given) == fresh
    assert list(fresh) == list(gmid.POINT_NAMES)


def test_kept_answer_is_not_given_for_true():
    data = table("sky130", "tt")
    data.lookup("nfet_01v8", 1.0, 0.9, 0.0, id_w=1)
    with pytest.raises(gmid.GridError, match="ID/W = True is not a positive number"):
        data.lookup("nfet_01v8", 1.0, 0.9, 0.0, id_w=True)


def test_kept_answers_are_bounded(monkeypatch):
    data = gmid.Table(gmid.table_path("sky130", "tt"))
    monkeypatch.setattr(gmid, "POINTS_KEPT", 2)
    for gm_id in (10.0, 12.0, 14.0):
        data.lookup("nfet_01v8", 1.0, 0.9, 0.0, gm_id=gm_id)
    assert len(data._points) <= 2


# RESISTORS
def test_res_high_po_against_the_hand_model():
    # the hand model of netlist.resistor_ohms takes the head and sheet of the kit's model cards at typical
    part = table("sky130", "tt").resistor("res_high_po", 1.41)
    ohms = part["sheet_ohm"] * 5.9 / 1.41 + 2 * part["head_ohm"]
    assert ohms == pytest.approx(netlist.resistor_ohms("sky130", 1.41, 5.9), rel=0.01)
    assert part["sheet_ohm"] == pytest.approx(kits.fact("sky130", "sheet_ohm"), rel=0.01)


def test_every_resistor_width_of_the_cell_is_in_the_table():
    sizes = load_sizes(ROOT / "design/sky130/sizes.json", "sky130")
    widths = {entry["w"] for entry in sizes["devices"].values() if entry["type"] == "res_high_po"}
    for corner in gmid.corners("sky130"):
        for width in widths:
            table("sky130", corner).resistor("res_high_po", width)


def test_rppd_head_against_its_model_card():
    # the card gives each head as rzspec / w with rzspec = 35 Ohm um
    for width in (0.5, 1.0, 2.0):
        assert table("sg13g2", "tt").resistor("rppd", width)["head_ohm"] == pytest.approx(35.0 / width, rel=0.01)


def test_resistor_width_outside_the_table():
    with pytest.raises(gmid.GridError, match="width 1 um is not in the table"):
        table("sky130", "tt").resistor("res_high_po", 1.0)


def test_resistors_follow_their_corners():
    sheets = {corner: table("sky130", corner).resistor("res_high_po", 1.41)["sheet_ohm"] for corner in ("tt", "ss_cold", "ff_cold")}
    assert sheets["ff_cold"] < sheets["tt"] < sheets["ss_cold"]


# ONE MODEL LOAD A CORNER
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_deck_that_ran_loads_its_models_once(kit):
    meta = table(kit, "tt").meta
    deck = ROOT / meta["deck"]
    text = deck.read_text()
    loads, blocks = gmid.count_loads(text)
    models = text.split("* MODELS\n")[1].split("* END OF MODELS")[0]
    paths = [line.split()[1] for line in models.splitlines() if gmid.INCLUDE.match(line)]
    print(f"{deck.relative_to(ROOT)}: {loads} model lines in {blocks} block")
    assert blocks == 1
    assert loads == len(paths) == len(set(paths)) > 0
    assert not re.search(r"^\s*(source|reset|\.lib|\.include)\b", text.split("* END OF MODELS")[1], re.M | re.I)
    log = deck.with_suffix(".log").read_text()
    assert log.count("Circuit: ") == 1
    points = len(meta["sweep"]["vgs"])
    assert len(re.findall(r"^\s*dc ", text, re.M)) == 1 and len(re.findall(r"^\s*\.noise ", text, re.M)) == 1
    assert len(re.findall(r"^run noise_\d{3}\.raw$", text, re.M)) == points
    assert log.count("Doing analysis at TEMP") == 1 + points


def test_count_loads_counts_a_second_load():
    text = "* MODELS\n.lib /kit/a.lib tt\n* END OF MODELS\n* MODELS\n.lib /kit/a.lib tt\n"
    assert gmid.count_loads(text) == (2, 2)


def test_sweep_definition_covers_the_grid():
    for kit in ("sky130", "sg13g2"):
        for corner, entry in gmid.corners(kit).items():
            definition = gmid.sweep(kit, corner)
            vgs = np.array(definition["vgs"])
            assert vgs[0] == 0 and vgs[-1] == pytest.approx(entry["vdd"]) and np.max(np.diff(vgs)) <= 0.01 + 1e-9
            assert len(definition["lengths_um"]) >= 6 and definition["lengths_um"][-1] == 4.0
            assert round(entry["vdd"] / 2, 6) in definition["vds"] and len(definition["vds"]) >= 3
            assert len(definition["vsb"]) >= 2


# CACHE
def test_key_follows_the_sweep_definition(monkeypatch):
    key = gmid.table_key("sg13g2", "tt")
    assert gmid.table_key("sg13g2", "tt") == key
    monkeypatch.setattr(gmid, "VSB_V", (0.0, 0.3))
    assert gmid.table_key("sg13g2", "tt") != key


def test_key_follows_the_model_text(tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    shutil.copytree(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice", kit / "ihp-sg13g2/libs.tech/ngspice")
    monkeypatch.setenv("PDK_ROOT", str(kit))
    key = gmid.table_key("sg13g2", "tt")
    card = kit / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_parm.lib"
    card.write_text(card.read_text() + "\n* changed\n")
    assert gmid.table_key("sg13g2", "tt") != key


def test_key_follows_the_deck(monkeypatch):
    key = gmid.table_key("sg13g2", "tt")
    written = gmid.deck
    monkeypatch.setattr(gmid, "deck", lambda kit, corner: written(kit, corner).replace("Rout out 0 1", "Rout out 0 2"))
    assert gmid.table_key("sg13g2", "tt") != key


def test_build_keeps_a_current_table_and_rebuilds_a_garbled_one(tmp_path, monkeypatch):
    # The table that make tables wrote is copied in, so that the test builds one corner, not two.
    # It is read before ROOT moves, because load() then looks in the copy.
    committed = table("sg13g2", "ff_hot")
    folder = tmp_path / "build/gmid/sg13g2"
    folder.mkdir(parents=True)
    for suffix in (".npz", ".key"):
        shutil.copy(ROOT / f"build/gmid/sg13g2/ff_hot{suffix}", folder / f"ff_hot{suffix}")
    monkeypatch.setattr(gmid, "ROOT", tmp_path)
    assert gmid.build("sg13g2", "ff_hot") == ("cached", 0.0)

    path = folder / "ff_hot.npz"
    path.write_bytes(path.read_bytes()[:1000])
    state, _ = gmid.build("sg13g2", "ff_hot")
    assert state == "built"
    fresh = gmid.Table(path)
    for quantity in gmid.QUANTITIES:
        assert np.array_equal(fresh.devices["sg13_lv_nmos"][quantity], committed.devices["sg13_lv_nmos"][quantity])
    assert gmid.build("sg13g2", "ff_hot") == ("cached", 0.0)
    assert not list(path.parent.glob(".*partial*"))


def test_longest_corners_start_first(monkeypatch):
    started = []
    monkeypatch.setattr(gmid, "build", lambda kit, corner, force=False: started.append((kit, corner)) or ("cached", 0.0))
    requests = [("sg13g2", "tt"), ("sky130", "tt"), ("sg13g2", "ff_hot"), ("sky130", "ss_cold")]
    assert gmid.build_all(requests, jobs=1, log=lambda line: None) == []
    assert started == [("sky130", "tt"), ("sky130", "ss_cold"), ("sg13g2", "ff_hot"), ("sg13g2", "tt")]


def test_workers_follow_the_cores():
    cores = len(os.sched_getaffinity(0))
    assert gmid.workers() == cores
    assert gmid.workers(cores + 5) == cores
    assert gmid.workers(1) == 1


# BAD INPUT
def test_nokit_writes_nothing(capsys):
    assert gmid.main(["nokit"]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not (ROOT / "build/gmid/nokit").exists()
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.lookup("nokit", "tt", "nfet_01v8", 1.0, 0.9, 0.0, gm_id=15.0)


def test_unknown_corner_writes_nothing(capsys):
    assert gmid.main(["sky130", "--corner", "nocorner"]) == 1
    assert "nocorner" in capsys.readouterr().err
    assert not list((ROOT / "build/gmid/sky130").glob("nocorner*"))


def test_missing_model_file_writes_nothing(tmp_path, monkeypatch, capsys):
    target = gmid.table_path("sg13g2", "tt")
    before = target.stat().st_mtime_ns
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert gmid.main(["sg13g2", "--corner", "tt", "--force"]) == 1
    error = capsys.readouterr().err
    assert "model file missing" in error and str(tmp_path) in error
    assert target.stat().st_mtime_ns == before
    assert not list(target.parent.glob(".*partial*"))


def test_missing_included_model_file(tmp_path, monkeypatch):
    kit = tmp_path / "pdk"
    shutil.copytree(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice", kit / "ihp-sg13g2/libs.tech/ngspice")
    (kit / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib").unlink()
    monkeypatch.setenv("PDK_ROOT", str(kit))
    with pytest.raises(gmid.GmidError, match="model file missing: .*sg13g2_moslv_mod.lib"):
        gmid.build("sg13g2", "tt")


def test_truncated_table(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(gmid.table_path("sky130", "tt").read_bytes()[:5000])
    with pytest.raises(gmid.TableError, match=f"{re.escape(str(path))}: garbled table"):
        gmid.Table(path)


def test_garbled_table(tmp_path):
    path = tmp_path / "tt.npz"
    path.write_bytes(b"not a table" * 100)
    with pytest.raises(gmid.TableError, match="garbled table"):
        gmid.Table(path)


def test_table_with_an_array_left_out(tmp_path):
    with np.load(gmid.table_path("sg13g2", "tt")) as data:
        arrays = {name: data[name] for name in data.files if name != "sg13_lv_pmos.gamma"}
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(gmid.TableError, match="sg13_lv_pmos.gamma"):
        gmid.Table(path)


def test_table_with_a_value_that_is_not_finite(tmp_path):
    with np.load(gmid.table_path("sg13g2", "tt")) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["sg13_lv_nmos.ft"][0, 0, 0, 5] = np.nan
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(gmid.TableError, match="sg13_lv_nmos.ft is garbled"):
        gmid.Table(path)


def test_missing_table(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "ROOT", tmp_path)
    gmid._TABLES.clear()
    with pytest.raises(gmid.TableError, match="table is missing"):
        gmid.lookup("sky130", "tt", "nfet_01v8", 1.0, 0.9, 0.0, gm_id=15.0)
    gmid._TABLES.clear()


def test_stale_table():
    with pytest.raises(gmid.TableError, match="stale"):
        gmid.Table(gmid.table_path("sky130", "tt"), key="0" * 64)


def test_garbled_raw_file(tmp_path):
    source = ROOT / table("sg13g2", "tt").meta["deck"]
    raw = source.parent / "dc.raw"
    data = raw.read_bytes()
    (tmp_path / "dc.raw").write_bytes(data[:len(data) // 2])
    with pytest.raises(gmid.GmidError, match="truncated"):
        gmid.read_plots(tmp_path / "dc.raw")
    (tmp_path / "dc.raw").write_bytes(b"Title: x\nNo. Variables: 2\n")
    with pytest.raises(gmid.GmidError, match="no Binary section"):
        gmid.read_plots(tmp_path / "dc.raw")
    with pytest.raises(gmid.GmidError, match="raw file is missing"):
        gmid.read_plots(tmp_path / "none.raw")


def test_plots_with_other_vectors_keep_their_names(tmp_path):
    def plot(names, values):
        head = f"Title: x\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: {len(names)}\nNo. Points: 1\nVariables:\n"
        head += "".join(f"\t{number}\t{name}\tvoltage-density\n" for number, name in enumerate(names))
        return head.encode() + b"Binary:\n" + np.array(values, dtype="<f8").tobytes()

    (tmp_path / "two.raw").write_bytes(plot(["frequency", "onoise.a"], [1e6, 2.0]) + plot(["frequency", "onoise.b"], [1e6, 3.0]))
    (tmp_path / "one.raw").write_bytes(plot(["frequency", "onoise.a"], [1e6, 4.0]))
    first, second = gmid.read_plots(tmp_path / "two.raw")
    again, = gmid.read_plots(tmp_path / "one.raw")
    assert first[1] == again[1] == ["frequency", "onoise.a"] and second[1] == ["frequency", "onoise.b"]
    assert (first[2][0, 1], second[2][0, 1], again[2][0, 1]) == (2.0, 3.0, 4.0)


# THE LOCAL MONOTONE CUBIC
@pytest.mark.parametrize("seed", [1, 2, 3])
def test_local_pchip_equals_scipy(seed):
    from scipy.interpolate import PchipInterpolator
    rng = np.random.default_rng(seed)
    x = np.sort(rng.uniform(0.0, 1.8, 40))
    y = rng.normal(size=(3, 40))
    y[1] = np.cumsum(np.abs(y[1]))      # rising, as ID/W
    y[2, 10:14] = 1.0                   # a flat run, where the slope is held at zero
    curve = gmid.Pchip(x, y)
    for point in np.concatenate([rng.uniform(x[0], x[-1], 100), x]):
        expected = [float(PchipInterpolator(x, row)(point)) for row in y]
        assert curve(point) == pytest.approx(expected, rel=1e-12, abs=1e-12)
        assert curve.one(1)(point) == pytest.approx(expected[1], rel=1e-12, abs=1e-12)


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_every_row_at_once_equals_each_row(seed):
    rng = np.random.default_rng(seed)
    x = np.sort(rng.uniform(0.0, 1.8, 40))
    y = rng.normal(size=(3, 40))
    y[2, 10:14] = 1.0
    curve = gmid.Pchip(x, y)
    # both ends of the grid, where the derivative takes its three-point form
    for point in np.concatenate([x[:3], x[-3:], (x[:-1] + x[1:]) / 2]):
        assert curve.at(float(point)) == [curve.one(row)(float(point)) for row in range(3)]
