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


# CHARGES AGAINST ONE DEVICE
CHARGE_PARTS = ("cdg", "cdd", "csg", "cbg", "cgso", "cgdo", "cgbo")
_CHARGE_RUNS = {}


def charge_run(kit, corner, device, tmp_path_factory):
    """The lookup at the three points of the second simulation and at one in triode (VDS 0.1 V, VSB 0.4 V), and
    one device's own run at the same biases."""
    if (kit, corner, device) not in _CHARGE_RUNS:
        data = table(kit, corner)
        vds = round(data.vdd / 2, 6)
        hand = gmid.hand_values(data, device)
        peak, strong = hand["weak"]["gm_id"], hand["strong"]["vgs"]
        points = {"weak": data.lookup(device, 1.0, vds, 0.0, gm_id=0.9 * peak),
                  "moderate": data.lookup(device, 1.0, vds, 0.0, gm_id=0.5 * peak),
                  "strong": data.lookup(device, 1.0, vds, 0.0, vgs=strong),
                  "triode": data.lookup(device, 1.0, 0.1, 0.4, vgs=strong + 0.1)}
        folder = tmp_path_factory.mktemp(f"charges_{kit}_{corner}_{device}")
        runs = gmid.one_device_charges(kit, corner, device, 1.0,
                                       [(point["vgs"], point["vds"], point["vsb"]) for point in points.values()], folder)
        _CHARGE_RUNS[(kit, corner, device)] = dict(zip(points, zip(points.values(), runs)))
    return _CHARGE_RUNS[(kit, corner, device)]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit,device", DEVICES)
def test_charges_against_one_device(kit, device, corner, tmp_path_factory):
    # the model's own outputs, so that a factor of 2 or a sign on any one part shows, cdd in triode where it is large
    for level, (point, run) in charge_run(kit, corner, device, tmp_path_factory).items():
        for part in CHARGE_PARTS:
            looked = point[f"{part}_w"] * WIDTH
            error = abs(looked - run[part]) / abs(run[part]) if run[part] else abs(looked)
            print(f"{kit} {corner} {device} {level} VGS {point['vgs']:.4f} V {part}: table {looked:.4g} F, "
                  f"off by {error:.2e}")
            assert abs(looked - run[part]) <= 1e-3 * abs(run[part]), f"{level} {part}: one device {run[part]:.4g} F"


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit,device", DEVICES)
def test_terminal_charges_against_ac_currents(kit, device, corner, tmp_path_factory):
    # AC currents at 1 MHz, which carry the overlaps with the opposite sign to the intrinsic couplings,
    # and the drain's own junction, which the table leaves to the junction lookup
    for level, (point, run) in charge_run(kit, corner, device, tmp_path_factory).items():
        part = {name: point[f"{name}_w"] * WIDTH for name in CHARGE_PARTS}
        looked = {"gate_drain": part["cdg"] - part["cgdo"], "gate_source": part["csg"] - part["cgso"],
                  "gate_bulk": part["cbg"] - part["cgbo"], "drain_drain": part["cdd"] + part["cgdo"] + run["junction"]}
        for name, value in looked.items():
            error = value / run[name] - 1
            print(f"{kit} {corner} {device} {level} {name}: {100 * error:+.3f} %")
            assert abs(error) < 0.03, f"{level} {name}: table {value:.4g} F, AC {run[name]:.4g} F"


# JUNCTIONS AGAINST ONE UNIT
UNITS = {"pfet_01v8": (25.25, 0.5, 5), "nfet_01v8": (8.0, 1.5, 4), "sg13_lv_nmos": (6.0, 0.5, 4),
         "sg13_lv_pmos": (25.25, 0.5, 5)}
REVERSE = {"drain": 0.733, "source": 0.251}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kit,device", DEVICES)
def test_junction_against_one_unit(kit, device, corner, tmp_path):
    # the unit carries the schematic netlist's own parameters, so SKY130's areas come from the kit
    # package's expressions in ngspice and SG13G2's from its subcircuit
    width, length, fingers = UNITS[device]
    parameters = netlist.TEMPLATES[kit]["mos"].format(w=width, l=length, nf=fingers)
    run = gmid.one_unit_junctions(kit, corner, device, parameters, REVERSE["drain"], REVERSE["source"], tmp_path)
    for side, reverse in REVERSE.items():
        looked = gmid.junction(kit, corner, device, width, fingers, reverse, side=side)
        model, ac = run[f"{side}_model"], run[f"{side}_ac"]
        print(f"{kit} {corner} {device} {side} at {reverse} V: table {looked:.5g} F, model {100 * (looked / model - 1):+.4f} %, "
              f"AC {100 * (looked / ac - 1):+.3f} %")
        assert abs(looked / model - 1) < 1e-3
        assert abs(looked / ac - 1) < 0.02


def test_junction_fit_of_every_table():
    for kit in ("sky130", "sg13g2"):
        for corner in gmid.corners(kit):
            with np.load(gmid.table_path(kit, corner)) as data:
                for device in table(kit, corner).devices:
                    for side in gmid.JUNCTION_SIDES:
                        miss = float(data[f"{device}.junction_{side}_held_out"])
                        print(f"{kit} {corner} {device} {side}: held-out instance {miss:.2e} off the fit")
                        assert miss < gmid.JUNCTION_FIT


def junction_sweep(capacitances):
    """A DC plot of one sky130 device's junction instances, drain and source alike, at two reverse biases."""
    definition = gmid.sweep("sky130", "tt")
    names, columns = [], []
    for device, _, name in gmid.junction_instances(definition):
        path = gmid.KITS["sky130"]["path"].format(name=name, model=definition["devices"][device]["model"])
        for label in ("capbd", "capbs"):
            names.append(f"@{path}[{label}]")
            columns.append(capacitances[len(columns) // 2 % len(capacitances)])
    return definition, np.array([columns, columns]), gmid.columns(names)


def fitted(missing=1.0):
    # area 1e-3 F/m2, perimeter 1e-10 F/m, edge 2e-10 F/m and 1e-17 F a finger
    made = [(area * 1e-12 * 1e-3 + perimeter * 1e-6 * 1e-10 + width * 1e-6 * 2e-10 + fingers * 1e-17)
            for width, fingers, area, perimeter in gmid.JUNCTION_GEOMETRIES]
    made[-1] *= missing
    return made


def test_junction_fit_finds_its_coefficients():
    definition, values, index = junction_sweep(fitted())
    out = gmid.junction_fit("sky130", "tt", "nfet_01v8", definition, values, index)
    assert [out[f"nfet_01v8.junction_drain_{part}"][0] for part in gmid.JUNCTION_PARTS] == pytest.approx(
        [1e-3, 1e-10, 2e-10, 1e-17], rel=1e-9)


def test_junction_fit_just_past_its_limit():
    definition, values, index = junction_sweep(fitted(1.0019))
    gmid.junction_fit("sky130", "tt", "nfet_01v8", definition, values, index)
    for missing in (1.0021, 0.9979):
        definition, values, index = junction_sweep(fitted(missing))
        with pytest.raises(gmid.GmidError, match="drain junction: the fit misses the held-out instance by 0.21 %"):
            gmid.junction_fit("sky130", "tt", "nfet_01v8", definition, values, index)


def test_junction_fit_refuses_a_zero_and_a_missing_vector():
    definition, values, index = junction_sweep(fitted())
    values[1, 2] = 0.0
    with pytest.raises(gmid.GmidError, match="zero or not finite"):
        gmid.junction_fit("sky130", "tt", "nfet_01v8", definition, values, index)
    definition, values, index = junction_sweep(fitted())
    index.pop(next(name for name in index if name.endswith("[capbs]")))
    with pytest.raises(gmid.GmidError, match=r"capbs\] is missing"):
        gmid.junction_fit("sky130", "tt", "nfet_01v8", definition, values, index)


def test_diffusion_of_the_kits_formulas():
    # SKY130 puts the sources outside, so an even unit has one source strip more than drain strips
    assert gmid.diffusion("sky130", 25.25, 5) == pytest.approx({"ad": 3 * 5.05 * 0.29, "as": 3 * 5.05 * 0.29,
                                                                "pd": 6 * 5.34, "ps": 6 * 5.34})
    assert gmid.diffusion("sky130", 8.0, 4) == pytest.approx({"ad": 2 * 2 * 0.29, "as": 3 * 2 * 0.29,
                                                              "pd": 4 * 2.29, "ps": 6 * 2.29})
    assert gmid.diffusion("sg13g2", 5.0, 1) == pytest.approx({"ad": 5 * 0.34, "as": 5 * 0.34,
                                                              "pd": 2 * 5.34, "ps": 2 * 5.34})
    assert gmid.diffusion("sg13g2", 6.0, 4) == pytest.approx({"ad": 1.5 * 0.38 * 2, "as": 1.5 * (0.68 + 0.38),
                                                              "pd": 4 * 1.88, "ps": 2 * (1.5 * 3 + 0.68 + 0.38)})
    # below the subcircuit's wmin the strips are taken 0.15 um wide
    assert gmid.diffusion("sg13g2", 0.2, 2)["ad"] == pytest.approx(0.15 * 0.38)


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


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_junction_deck_that_ran_loads_its_models_once(kit):
    # the junction sweep runs apart, because any instance added to the table deck moves its SKY130
    # drain currents by the solver's rounding
    meta = table(kit, "tt").meta
    text = (ROOT / meta["junction_deck"]).read_text()
    assert gmid.count_loads(text)[1] == 1
    assert len(re.findall(r"^\s*dc ", text, re.M)) == 1
    assert (ROOT / meta["junction_deck"]).with_suffix(".log").read_text().count("Circuit: ") == 1
    assert not re.search(r"^xj", (ROOT / meta["deck"]).read_text(), re.M)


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


def test_junction_of_nokit():
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.junction("nokit", "tt", "nfet_01v8", 5.0, 1, 0.5)
    with pytest.raises(gmid.GmidError, match="unknown kit 'nokit'"):
        gmid.diffusion("nokit", 5.0, 1)


@pytest.mark.parametrize("kit,device,reverse,pattern", [
    ("sky130", "nfet_01v8", 1.81, r"reverse bias = 1.81 V is outside the swept grid of the drain junction of nfet_01v8 "
                                  r"at tt \(grid edge 1.8 V"),
    ("sky130", "pfet_01v8", -0.01, r"reverse bias = -0.01 V is outside .*grid edge 0 V"),
    ("sg13g2", "sg13_lv_pmos", 1.3, r"reverse bias = 1.3 V is outside .*sg13_lv_pmos at tt \(grid edge 1.2 V"),
    ("sky130", "nfet_01v8", float("nan"), r"reverse bias = nan is not a number"),
])
def test_junction_outside_the_grid(kit, device, reverse, pattern):
    with pytest.raises(gmid.GridError, match=pattern):
        gmid.junction(kit, "tt", device, 5.0, 1, reverse)


@pytest.mark.parametrize("arguments,pattern", [
    ({"nf": 0}, "nf = 0 is not a whole number of fingers"),
    ({"nf": 2.0}, "nf = 2.0 is not a whole number of fingers"),
    ({"nf": True}, "nf = True is not a whole number of fingers"),
    ({"w_um": -1.0}, r"W = -1.0 is not a positive number"),
    ({"side": "gate"}, "no junction side 'gate'"),
    ({"device": "sg13_lv_nmos"}, "no device 'sg13_lv_nmos'"),
])
def test_junction_refuses_bad_input(arguments, pattern):
    request_ = {"device": "nfet_01v8", "w_um": 5.0, "nf": 1, "reverse_v": 0.5, "side": "drain"}
    request_.update(arguments)
    with pytest.raises(gmid.GmidError, match=pattern):
        gmid.junction("sky130", "tt", **request_)


def test_junction_refuses_a_perimeter_below_the_width():
    data = table("sky130", "tt")
    data.junction_of("nfet_01v8", "drain", 1.45, 5.0, 5.0, 1, 0.5)
    with pytest.raises(gmid.GridError, match="perimeter = 4.9 um is below the gate width 5 um"):
        data.junction_of("nfet_01v8", "drain", 1.45, 4.9, 5.0, 1, 0.5)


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


@pytest.mark.parametrize("left_out", ["sg13_lv_pmos.gamma", "sg13_lv_nmos.cdg_w", "sg13_lv_pmos.cgbo_w",
                                      "sg13_lv_nmos.junction_source_edge", "reverse_v"])
def test_table_with_an_array_left_out(tmp_path, left_out):
    # a table of the deck before the charges and junctions lacks these arrays
    with np.load(gmid.table_path("sg13g2", "tt")) as data:
        arrays = {name: data[name] for name in data.files if name != left_out}
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(gmid.TableError, match=f"garbled table, '{re.escape(left_out)}' is missing"):
        gmid.Table(path)


def test_table_of_the_deck_before_the_charges(tmp_path):
    with np.load(gmid.table_path("sky130", "tt")) as data:
        arrays = {name: data[name] for name in data.files
                  if not any(part in name for part in ("junction", "reverse_v", *gmid.CHARGES))}
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(gmid.TableError, match="is missing"):
        gmid.Table(path)


def test_table_with_a_garbled_junction(tmp_path):
    with np.load(gmid.table_path("sg13g2", "tt")) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["sg13_lv_nmos.junction_drain_area"] = arrays["sg13_lv_nmos.junction_drain_area"][:-1]
    path = tmp_path / "tt.npz"
    np.savez(path, **arrays)
    with pytest.raises(gmid.TableError, match="sg13_lv_nmos.junction_drain is garbled"):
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
