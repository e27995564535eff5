import math
import re
from pathlib import Path

import pytest

from gortunesizer import gmid, kits, netlist, spec
from gortunesizer.sizes import SizesError, kit_devices, load as load_sizes

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "layout/sky130/gm_cell.tcl"


# READING A FACT
def test_unknown_kit_is_named():
    with pytest.raises(kits.KitError, match=r"unknown kit 'nokit' \(known: sky130, sg13g2\)"):
        kits.fact("nokit", "vdd_v")


def test_unknown_kit_in_the_sizes_check():
    with pytest.raises(SizesError, match="unknown kit 'nokit'"):
        kit_devices("nokit")


@pytest.mark.parametrize("key", ["row_least_um", "r1_width_um", "hold", "head_ohm_um", "sheet_ohm"])
def test_sg13g2_lacks_what_it_has_not_drawn(key):
    with pytest.raises(kits.KitError, match=f"kit sg13g2 has no fact '{key}'"):
        kits.fact("sg13g2", key)


def test_missing_fact_is_named():
    with pytest.raises(kits.KitError, match="kit sky130 has no fact 'nofact'"):
        kits.fact("sky130", "nofact")


def test_sg13g2_resistor_hand_model_fails_rather_than_take_sky130s():
    with pytest.raises(kits.KitError, match="kit sg13g2 has no fact 'head_ohm_um'"):
        netlist.resistor_length("sg13g2", 1.0, 10e3)


def test_resistor_hand_model_round_trip():
    length = netlist.resistor_length("sky130", 1.41, 6000.0)
    assert netlist.resistor_ohms("sky130", 1.41, length) == pytest.approx(6000.0, rel=1e-12)


# AGAINST THE TABLES AND THE SPEC
@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_table_devices_are_gmids(kit):
    devices = gmid.KITS[kit]["devices"]
    polarity = {device["polarity"]: name for name, device in devices.items()}
    assert kits.fact(kit, "nfet_table") == polarity[1]
    assert kits.fact(kit, "pfet_table") == polarity[-1]
    assert kits.fact(kit, "nfet_model") == devices[polarity[1]]["model"]
    assert kits.fact(kit, "pfet_model") == devices[polarity[-1]]["model"]
    assert gmid.KITS[kit]["resistors"] == {kits.fact(kit, "resistor"): kits.fact(kit, "table_resistor_widths")}


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_spec_names_the_same_devices_and_supply(kit):
    assert spec.DEVICES[kit] == {"nmos": (kits.fact(kit, "nfet_table"),), "pmos": (kits.fact(kit, "pfet_table"),),
                                 "resistor": (kits.fact(kit, "resistor"),)}
    assert spec.load(kit)["supply"]["vdd_v"] == kits.fact(kit, "vdd_v")
    assert gmid.corners(kit)["tt"]["vdd"] == kits.fact(kit, "vdd_v")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_size_unit_agrees_with_the_netlist(kit):
    metres = kits.fact(kit, "size_unit") == "m"
    assert kits.fact(kit, "size_unit") in ("um", "m")
    assert ("w={w}u" in netlist.TEMPLATES[kit]["mos"]) == metres


# SKY130 AGAINST ITS LAYOUT AND ITS SIZES
def test_r1_width_is_the_one_the_layout_draws():
    widths = re.findall(r"\[dict get \$entry w\] != (\S+)\}", LAYOUT.read_text())
    assert [float(width) for width in widths] == [kits.fact("sky130", "r1_width_um")]
    assert kits.fact("sky130", "r1_width_um") in kits.fact("sky130", "resistor_widths")


def test_least_unit_holds_seven_tracks_in_the_layout():
    match = re.search(r"set capacity \[expr \{int\(floor\(\(\$w - ([\d.]+)\) / ([\d.]+)\)\) \+ 1\}\]", LAYOUT.read_text())
    assert match, "the layout's track capacity is not where the test reads it"
    edge, pitch = float(match[1]), float(match[2])

    def capacity(width):
        return math.floor((width - edge) / pitch + 1e-9) + 1

    least = kits.fact("sky130", "row_least_um")
    assert capacity(least) == 7
    assert capacity(least - 0.05) == 6


def test_committed_sizes_take_the_kit_facts():
    devices = load_sizes(ROOT / "design/sky130/sizes.json", "sky130")["devices"]
    hold = kits.fact("sky130", "hold")
    for name in ("M25", "M26"):
        assert (devices[name]["w"], devices[name]["l"]) == (hold["w"], hold["l"])
    assert hold["w"] == kits.fact("sky130", "least_w")
    for name in ("R1a", "R1b", "R2"):
        assert devices[name]["type"] == kits.fact("sky130", "resistor")
        assert devices[name]["w"] == kits.fact("sky130", "r1_width_um")
