from pathlib import Path

import pytest

from gortunesizer import simulate
from gortunesizer.corners import KitError, header
from gortunesizer.netlist import resistor_ohms
from gortunesizer.sizes import load

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/gm_at_code.sp"
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"


def at_code(folder, code):
    return simulate.run("sky130", DECK, "tt", folder / f"code_{code}", netlists=[SCHEMATIC],
                        extra=f".param code={code}")


def hand_gm_us(sizes, code):
    devices = sizes["devices"]
    references = sizes["references"]

    def width(name):
        return devices[name]["count"] * devices[name]["w"] * devices[name]["nf"]

    r1 = resistor_ohms(sizes["kit"], devices["R1a"]["w"], devices["R1a"]["l"], devices["R1a"]["segments"])
    ib2 = (references["ib2_base_units"] + code) * references["ib2_unit_ua"] * width("M12") / width("MB2")
    ib1 = references["ib1_ua"] * width("M11") / width("MB1")
    return 1e6 / (2 * r1) * ib2 / ib1


# GM AND SUPPLY CURRENT
def test_gm_against_equation_6(tmp_path):
    hand = hand_gm_us(load(ROOT / "design/sky130/sizes.json", "sky130"), 8)
    simulated = at_code(tmp_path, 8)["gm_us"]
    print(f"gm at code 8: hand {hand:.1f} uS, simulated {simulated:.1f} uS, ratio {simulated / hand:.3f}")

    # Equation (6) leaves out 1/gm of the input devices beside R1 and the moderate inversion
    # of M3 to M6. Both lower gm, but R1 is kept at three quarters or more of the
    # degeneration, so a factor of 2 either way would still fall outside this window.
    assert 0.6 <= simulated / hand <= 1.05


def test_idd_rises_with_code(tmp_path):
    idd = [at_code(tmp_path, code)["idd_ua"] for code in (0, 8, 15)]
    assert idd[0] < idd[1] < idd[2], idd


# FIGURES AND FAILED RUNS
def test_figure_parsing():
    match = simulate.FIGURE.match("gm_us = 9.5597195973e+01")
    assert match[1] == "gm_us" and float(match[2]) == pytest.approx(95.597195973)
    assert float(simulate.FIGURE.match("  idd_ua = -1.5e-3")[2]) == -1.5e-3
    for line in ("gm_us = 9.5.5", "gm_us = nan", "gm_us 95.6", "Error: gm_us = 95.6"):
        assert not simulate.FIGURE.match(line), line


def test_ngspice_error_raises(tmp_path):
    bench = tmp_path / "broken.sp"
    bench.write_text("* undefined vector\nV1 a 0 1\nR1 a 0 1k\n"
                     ".control\nop\nlet bad = v(nowhere) * 2\nprint bad\n.endc\n.end\n")
    with pytest.raises(simulate.SimulationError):
        simulate.run("sky130", bench, "tt", tmp_path / "run")


def test_short_sweep_prints_no_figure(tmp_path):
    # a DAC step twice the unit gives 8 codes, which the bench must not read as 16
    bench = tmp_path / "tune_short.sp"
    text = (ROOT / "benches/sky130/tune.sp").read_text()
    assert "let step = ib2_unit_c\n" in text
    bench.write_text(text.replace("let step = ib2_unit_c\n", "let step = 2 * ib2_unit_c\n"))
    figures = simulate.run("sky130", bench, "tt", tmp_path / "run")
    assert not {"gm_min_us", "gm_max_us", "gm_ratio", "idd_max_ua"} & set(figures), figures


def test_missing_bench_raises(tmp_path):
    with pytest.raises(simulate.SimulationError):
        simulate.run("sky130", tmp_path / "absent.sp", "tt", tmp_path / "run")


# CORNERS
def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        header("nokit", "tt")


def test_unknown_corner():
    with pytest.raises(KitError, match="nocorner"):
        header("sky130", "nocorner")


@pytest.mark.parametrize("corner, res, cap", [("ss_cold", "high", "high"), ("ff_cold", "low", "low")])
def test_passive_corner_swap(corner, res, cap):
    text = header("sky130", corner)
    assert f"parameters_res_{res}.spice" in text
    assert f"parameters_cap_{cap}.spice" in text
    assert "parameters_res_nom" not in text and "parameters_cap_nom" not in text


# BRANCH TABLE AND R1 SHARE
def branches(folder, corner, code=15):
    return simulate.run("sky130", ROOT / "tests/cases/branch_currents.sp", corner, folder / corner,
                        netlists=[SCHEMATIC], extra=f".param code={code}")


def test_branches_add_up_to_idd(tmp_path):
    figures = branches(tmp_path, "ff_cold")
    parts = ("ib1_ua", "ib2_ua", "cmfb_ua", "ref1_ua", "ref2_ua", "cascode_bias_ua", "iref_ua")
    total = sum(figures[name] for name in parts)
    print(f"ff_cold, code 15: branches {total:.1f} uA, vdd source {figures['idd_ua']:.1f} uA")
    assert total == pytest.approx(figures["idd_ua"], rel=0.01)
    assert figures["loads_ua"] == pytest.approx(figures["ib2_ua"], rel=0.01)


def test_r1_share_at_hot_corners(tmp_path):
    # the hot corners give the lowest gm1 of the input pair
    for corner in ("ss_hot", "ff_hot"):
        share = branches(tmp_path, corner, code=0)["r1_share"]
        print(f"{corner}: R1 share {share:.3f}")
        assert share >= 0.75
