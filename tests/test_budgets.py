import math
from pathlib import Path

import numpy as np
import pytest

from gortunesizer import budgets, gmid, simulate
from gortunesizer.noise_split import split
from gortunesizer.sizes import load

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
SIZES = load(ROOT / "design/sky130/sizes.json", "sky130")


def close(budget, schematic, what, within=0.10):
    error = budget / schematic - 1
    print(f"{what}: budget {budget:.4g}, schematic {schematic:.4g}, {100 * error:+.1f} %")
    assert abs(error) < within, what


# SUPPLY CURRENT AT FF_COLD, CODE 15
def test_branch_currents_against_the_schematic(tmp_path):
    figures = simulate.run("sky130", ROOT / "tests/cases/branch_currents.sp", "ff_cold", tmp_path,
                           netlists=[SCHEMATIC], extra=".param code=15")
    point = budgets.operating_point(SIZES, "sky130", "ff_cold", 15)
    currents = {name: value * 1e6 for name, value in point["currents"].items()}
    close(currents["tail 1 (M11)"], figures["ib1_ua"], "tail 1")
    close(currents["tail 2 (M12)"], figures["ib2_ua"], "tail 2")
    close(currents["common-mode tails (M17, M18)"], figures["cmfb_ua"], "common-mode tails")
    close(currents["ib1 diode (MB1)"], figures["ref1_ua"], "ib1 diode")
    close(sum(currents.values()), figures["idd_ua"], "supply current")


# HEADROOM AT SS_COLD, CODE 8
def test_stack_voltages_against_the_schematic(tmp_path):
    figures = simulate.run("sky130", ROOT / "tests/cases/stack_voltages.sp", "ss_cold", tmp_path,
                           netlists=[SCHEMATIC], extra=".param code=8")
    point = budgets.operating_point(SIZES, "sky130", "ss_cold", 8)
    for node in ("s1", "c1", "t1", "n3", "t2", "d5", "ib1", "ib2", "ibc", "nbc", "cmfb_i", "tc1", "x"):
        close(point["nodes"][node], figures[node], f"v({node})")
    devices = point["devices"]
    close(devices["M1"].gm, figures["gm1_unit_us"] * 1e-6 * SIZES["devices"]["M1"]["count"], "gm1")
    close(devices["M3"].gm, figures["gm3_unit_us"] * 1e-6 * SIZES["devices"]["M3"]["count"], "gm3")
    close(devices["M5"].gm, figures["gm5_unit_us"] * 1e-6 * SIZES["devices"]["M5"]["count"], "gm5")


def test_headroom_is_vds_less_vdsat():
    point = budgets.operating_point(SIZES, "sky130", "ss_cold", 8)
    rows = {row["device"]: row for row in budgets.headroom(point)}
    assert rows["M1"]["vds"] == pytest.approx(point["nodes"]["s1"] - point["nodes"]["n3"], abs=2e-3)
    assert rows["M11"]["vds"] == pytest.approx(point["vdd"] - point["nodes"]["c1"], abs=1e-9)
    for row in rows.values():
        assert row["margin"] == pytest.approx(row["vds"] - row["vdsat"])


# NOISE AT SS_HOT, CODE 8
@pytest.fixture(scope="module")
def noise_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_ss_hot")
    figures = simulate.run("sky130", ROOT / "benches/sky130/noise.sp", "ss_hot", folder, netlists=[SCHEMATIC])
    return figures, split(folder)


def test_noise_against_the_schematic(noise_run):
    figures, result = noise_run
    point = budgets.operating_point(SIZES, "sky130", "ss_hot", 8)
    rows, total = budgets.noise(point)
    budget = {row["device"]: row["output"] for row in rows}
    measured = {group["device"]: (group["vn_nv"] * 1e-9 * result["gain_us"] * 1e-6) ** 2 for group in result["groups"]}
    # output noise current of each pair, in A^2/Hz, the budget's own gain left out of it
    for pair in (("M5", "M6"), ("M3", "M4"), ("M9", "M10")):
        close(math.sqrt(sum(budget[name] for name in pair)), math.sqrt(sum(measured[name] for name in pair)),
              f"{pair[0]} and {pair[1]} at the output")
    close(point["gm"] * 1e6, result["gain_us"], "gm at 1 MHz")
    close(total, figures["vn_1mhz_nv"], "input noise")


def test_m5_noise_by_hand():
    # 4 k T gamma gm5 of the ten units, halved in amplitude by the short
    point = budgets.operating_point(SIZES, "sky130", "ss_hot", 8)
    m5 = point["devices"]["M5"]
    rows = {row["device"]: row for row in budgets.noise(point)[0]}
    kT = gmid.BOLTZMANN * (70 + 273.15)
    assert rows["M5"]["thermal"] == pytest.approx(4 * kT * m5.point["gamma"] * m5.gm / 4, rel=1e-9)


# R1 SHARE AND GM
def test_r1_share_and_gm_against_the_schematic(tmp_path):
    figures = simulate.run("sky130", ROOT / "tests/cases/branch_currents.sp", "tt", tmp_path / "branch",
                           netlists=[SCHEMATIC], extra=".param code=15")
    point = budgets.operating_point(SIZES, "sky130", "tt", 15)
    close(point["r1"], figures["r1_ohm"], "R1")
    close(point["r1_share"], figures["r1_share"], "R1 share")
    tune = simulate.run("sky130", ROOT / "benches/sky130/tune.sp", "tt", tmp_path / "tune", netlists=[SCHEMATIC])
    close(budgets.operating_point(SIZES, "sky130", "tt", 0)["gm"] * 1e6, tune["gm_min_us"], "gm at code 0")
    close(point["gm"] * 1e6, tune["gm_max_us"], "gm at code 15")


def test_halved_r1_raises_gm_at_every_corner():
    for corner, value in budgets.r1_halved(SIZES, "sky130", gmid.corners("sky130")).items():
        assert value > budgets.operating_point(SIZES, "sky130", corner, 0)["gm"] * 1.3, corner


# BAD INPUT
def test_report_names_a_missing_sizes_file(tmp_path, capsys):
    assert budgets.main(["sky130", "--sizes", str(tmp_path / "none.json")]) == 1
    assert "none.json: file is missing" in capsys.readouterr().err


def test_nokit(capsys):
    assert budgets.main(["nokit"]) == 1
    assert "nokit" in capsys.readouterr().err


def test_missing_table(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gmid, "ROOT", tmp_path)
    gmid._TABLES.clear()
    assert budgets.main(["sky130"]) == 1
    assert "table is missing" in capsys.readouterr().err
    gmid._TABLES.clear()


def test_mirror_of_unequal_lengths():
    sizes = {**SIZES, "devices": {**SIZES["devices"], "MB1": {**SIZES["devices"]["MB1"], "l": 2.0}}}
    with pytest.raises(budgets.BudgetError, match="M11 and MB1 are not one mirror"):
        budgets.operating_point(sizes, "sky130", "tt", 8)


# LINEARITY
@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_linearity_against_the_dc_bench(corner, tmp_path):
    figures = simulate.run("sky130", ROOT / "benches/sky130/dc.sp", corner, tmp_path, netlists=[SCHEMATIC])
    gm0, error = budgets.linearity(SIZES, "sky130", corner)
    close(gm0 * 1e6, figures["gm_dc_us"], f"gm(0) at {corner}")
    close(error, figures["lin_err_pct"], f"equation (10) at {corner}", within=0.15)


def test_transfer_is_odd_and_rises():
    _, current = budgets.transfer(SIZES, "sky130", "tt", 8, [-0.1, -0.05, 0.0, 0.05, 0.1])
    assert np.all(np.diff(current) > 0)
    assert current[0] == pytest.approx(-current[-1], rel=1e-3)
    assert abs(current[2]) < 1e-12
