import math
import re
from pathlib import Path

import pytest

from gortunesizer.cmfb_hand import CAPACITORS, PLATES, PROBES, HandError, capacitor_tee, loop, operating_point, two_pole_crossing
from gortunesizer.simulate import run

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "design/sky130/gm_cell.spice"
BENCH = ROOT / "benches/sky130/cmfb.sp"
SPREAD = 1.5     # hand against bench, either way

# a loop near the carried cell at tt, code 15
FIGURES = {"gm13": 77e-6, "gm20": 64e-6, "cgg13": 9.4e-15, "cgg9": 21.3e-15, "cgg20": 21.3e-15,
           "capbd7": 2.8e-15, "capbd9": 0.6e-15, "capbd14": 0.66e-15, "capbd16": 0.66e-15,
           "capbd20": 0.54e-15}
MILLER = {"cgg21": 316e-15, "cgg23": 328e-15, "cgg25": 64e-15}


def uncompensated(folder):
    text = NETLIST.read_text()
    text, dropped = re.subn(r"^xM2[1-6]\n(\+.*\n)+\n?", "", text, flags=re.M)
    assert dropped == 6 and not re.search(r"^xM2[1-6]$", text, re.M)
    path = folder / "gm_cell.spice"
    path.write_text(text)
    return path


# HAND FORMULAS
def test_crossing_is_where_the_two_pole_gain_is_one():
    crossing = two_pole_crossing(60e6, 25e6)
    assert 60e6 / crossing / math.sqrt(1 + (crossing / 25e6) ** 2) == pytest.approx(1, rel=1e-9)
    assert two_pole_crossing(10e6, 1e12) == pytest.approx(10e6, rel=1e-6)


def test_without_capacitors_the_loop_is_the_mirror_over_the_output():
    hand = loop(FIGURES, 8, 8)
    c_out = 0.5e-12 + 2.8e-15 + 8 * 0.6e-15 + 9.4e-15
    assert hand["ugf0_mhz"] == pytest.approx(8 * 77e-6 / (2 * math.pi * c_out) / 1e6, rel=1e-9)
    assert hand["pole2_mhz"] == pytest.approx(64e-6 / (2 * math.pi * hand["c_cmfb_ff"] * 1e-15) / 1e6, rel=1e-9)
    assert hand["cc_ff"] == 0


def test_capacitors_split_the_poles():
    plain = loop(FIGURES, 8, 8)
    compensated = loop(FIGURES | MILLER, 8, 8)
    assert compensated["ugf0_mhz"] < plain["ugf0_mhz"] / 4
    assert compensated["pole2_mhz"] > 2 * plain["pole2_mhz"]
    assert compensated["pm_deg"] > plain["pm_deg"] + 30


def test_series_pair_with_its_shunt():
    assert capacitor_tee(300e-15, 300e-15, 0) == pytest.approx((150e-15, 0, 0))
    cc, outer, inner = capacitor_tee(300e-15, 200e-15, 100e-15)
    assert (cc, outer, inner) == pytest.approx((100e-15, 50e-15, 100e-15 / 3))


# BAD INPUT
def test_missing_figure_fails():
    with pytest.raises(HandError, match="gm20"):
        loop({name: value for name, value in FIGURES.items() if name != "gm20"}, 8, 8)


@pytest.mark.parametrize("value", [float("nan"), -1e-15, "21f"])
def test_garbled_figure_fails(value):
    with pytest.raises(HandError, match="cgg9"):
        loop(FIGURES | {"cgg9": value}, 8, 8)


def test_part_of_the_capacitors_fails():
    with pytest.raises(HandError, match="only cgg21"):
        loop(FIGURES | {"cgg21": 316e-15}, 8, 8)


def test_bad_crossing_input_fails():
    with pytest.raises(HandError):
        two_pole_crossing(0, 25e6)


# AGAINST THE BENCH, TT, SCHEMATIC
@pytest.fixture(scope="module")
def benches(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmfb_hand")
    plain = uncompensated(folder)
    return {
        "compensated": (NETLIST, run("sky130", BENCH, "tt", folder / "bench")),
        "uncompensated": (plain, run("sky130", BENCH, "tt", folder / "bench_plain", netlists=[plain])),
    }, folder


@pytest.mark.parametrize("cell", ["compensated", "uncompensated"])
@pytest.mark.parametrize("code", [0, 15])
def test_hand_unity_gain_against_the_bench(benches, cell, code):
    runs, folder = benches
    netlist, bench = runs[cell]
    figures, ratio, units = operating_point("sky130", "tt", code, folder / f"{cell}_{code}", netlist)
    assert set(PROBES) | (set(CAPACITORS) | set(PLATES) if cell == "compensated" else set()) == set(figures)
    hand = loop(figures, ratio, units)
    simulated = bench[f"ugf_code{code}_mhz"]
    print(f"{cell} code {code}: hand {hand['ugf_mhz']:.2f} MHz, {hand['pm_deg']:.1f} deg; "
          f"bench {simulated:.2f} MHz, {bench[f'pm_code{code}_deg']:.1f} deg")
    assert 1 / SPREAD <= hand["ugf_mhz"] / simulated <= SPREAD
