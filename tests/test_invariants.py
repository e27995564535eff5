"""The four invariants of the architecture (The sizing tool, Invariants), on the cell that gortunesizer size wrote."""

import copy
from pathlib import Path

import pytest

from gortunesizer import budgets, check, predict, simulate
from gortunesizer.netlist import render
from gortunesizer.sizes import load as load_sizes

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
SIZES = load_sizes(ROOT / "design/sky130/sizes.json", "sky130")
CASE = ROOT / "tests/cases/gm_at_code.sp"
BENCHES = ROOT / "benches/sky130"


def gm_with_r1(folder, scale):
    """gm at code 8 at tt with R1a and R1b drawn with `scale` times their segments; Rb, the bias
    stand-in's resistor, stays as operating.spice gives it."""
    sizes = copy.deepcopy(SIZES)
    for name in ("R1a", "R1b"):
        sizes["devices"][name]["segments"] *= scale
    netlist = folder / f"gm_cell_r1x{scale}.spice"
    netlist.write_text(render(sizes))
    figures = simulate.run("sky130", CASE, "tt", folder / f"r1x{scale}", netlists=[netlist], extra=".param code=8")
    return figures["gm_us"]


@pytest.fixture(scope="module")
def doubled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("r1")
    base, twice = gm_with_r1(folder, 1), gm_with_r1(folder, 2)
    terms = predict.gm_terms(budgets.operating_point(SIZES, "sky130", "tt", 8))
    r1, inverse = terms["r1"], 2 / terms["gm1"]
    # equation (1) with its 2/gm1 term; gm5/gm3 stays, since no current moves
    expected = (r1 + inverse) / (2 * r1 + inverse)
    print(f"gm {base:.2f} uS with R1, {twice:.2f} uS with 2 R1: ratio {twice / base:.4f}, equation (1) "
          f"{expected:.4f}, literal 0.5")
    return twice / base, expected


# 1. gm SCALES AS 1/R1
def test_gm_follows_equation_1_when_r1_doubles(doubled):
    ratio, expected = doubled
    assert ratio == pytest.approx(expected, rel=0.05)


# listed in signoff/pending as misses:r1_literal_half
@pytest.mark.xfail(strict=True, reason="the 2/gm1 term of equation (1) keeps the ratio over 0.55")
def test_gm_halves_when_r1_doubles(doubled):
    ratio, _ = doubled
    assert 0.45 <= ratio <= 0.55


# 2. gm RISES WITH EVERY CODE
@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_gm_rises_with_every_code(tmp_path, corner):
    figures = simulate.run("sky130", BENCHES / "tune.sp", corner, tmp_path, netlists=[SCHEMATIC])
    assert figures["gm_monotonic"] == 1
    assert figures["gm_code0_us"] < figures["gm_code8_us"] < figures["gm_code15_us"]


# 3. THE PREDICTION CHECK PASSES
def test_prediction_check_passes():
    figures, (lines, verdict, missing) = check.check("sky130")
    print("\n".join(lines))
    assert not missing and not verdict


# 4. AC AND DC gm AGREE THROUGH THE SHORT
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_ac_gm_equals_dc_gm(tmp_path, corner):
    ac = simulate.run("sky130", BENCHES / "ac.sp", corner, tmp_path / "ac", netlists=[SCHEMATIC])
    dc = simulate.run("sky130", BENCHES / "dc.sp", corner, tmp_path / "dc", netlists=[SCHEMATIC])
    print(f"{corner}: ac {ac['gm_ac_us']:.4f} uS, dc {dc['gm_dc_us']:.4f} uS")
    assert ac["gm_ac_us"] == pytest.approx(dc["gm_dc_us"], rel=0.02)
