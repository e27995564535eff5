import math
from pathlib import Path

import numpy as np
import pytest

from gortunesizer import bandwidth, budgets, forms, gmid, predict, simulate
from gortunesizer.netlist import render
from gortunesizer.noise_split import split
from gortunesizer.sizes import load, reference_currents
from gortunesizer.spec import load as load_spec

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
SIZES = load(ROOT / "design/sky130/sizes.json", "sky130")
SERIES_CASE = ROOT / "tests/cases/sg13g2_series_sizes.json"
SERIES_OP = ROOT / "tests/cases/sg13g2_series_op.sp"
SERIES_GM = ROOT / "tests/cases/sg13g2_series_gm.sp"
SG13G2_VCM = 0.83    # V, the vcm of the SG13G2 kit rule (sizer.VCM_IN_WINDOW)
NODE_WITHIN = 0.020  # V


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


# SERIES FORM AT TT, CODE 8
def series_sizes(kit):
    """The first cut of SG13G2 with vcm at its kit rule's 0.83 V, or SKY130's sizes in the series form as
    the forms study gives them, vicm included."""
    if kit == "sg13g2":
        return dict(load(SERIES_CASE, "sg13g2", "first cut"), vcm=SG13G2_VCM)
    sizes = forms.evaluate(load_spec("sky130"), "series", SIZES)["sizes"]
    return {key: sizes[key] for key in ("kit", "form", "vicm", "vcm", "references", "devices")}


@pytest.fixture(scope="module")
def series_runs(tmp_path_factory):
    made = {}

    def run(kit):
        if kit not in made:
            sizes = series_sizes(kit)
            folder = tmp_path_factory.mktemp(f"series_{kit}")
            netlist = folder / "gm_cell.spice"
            netlist.write_text(render(sizes, f"series sizes of {kit}"))
            extra = (f".param vin_cm={sizes['vicm']:g} vcm={sizes['vcm']:g} "
                     + " ".join(f"{name}={value:g}" for name, value in reference_currents(sizes, 8).items()))
            figures = simulate.run(kit, SERIES_OP, "tt", folder / "op", netlists=[netlist], extra=extra)
            figures.update(simulate.run(kit, SERIES_GM, "tt", folder / "gm", netlists=[netlist], extra=extra))
            made[kit] = sizes, budgets.operating_point(sizes, kit, "tt", 8), figures
        return made[kit]
    return run


# listed in signoff/pending as misses:series_op_sg13g2_cascode_bias and misses:series_op_sky130_output_cm
NODE_MISSES = {
    ("sg13g2", "ibc"): "MC1 and MC2 read 30 mV under the schematic from the tables",
    ("sg13g2", "d5"): "d5 follows ibc less VGS7",
    ("sky130", "outp"): "the schematic's common-mode loop leaves the outputs 29 mV over vcm",
    ("sky130", "x"): "x follows the common-mode loop's error",
}
SERIES_NODES = [pytest.param(kit, node, marks=pytest.mark.xfail(strict=True, reason=NODE_MISSES[kit, node]))
                if (kit, node) in NODE_MISSES else (kit, node)
                for kit in ("sg13g2", "sky130")
                for node in ("s1", "n3", "t1", "t2", "d5", "ibc", "nbc", "ib1", "ib2", "outp", "cmfb_i", "tc1", "x")]


@pytest.mark.parametrize("kit, node", SERIES_NODES)
def test_series_node_against_the_schematic(series_runs, kit, node):
    _, point, figures = series_runs(kit)
    error = point["nodes"][node] - figures[f"{node}_v"]
    print(f"{kit} v({node}): budget {point['nodes'][node]:.4f} V, schematic {figures[f'{node}_v']:.4f} V, "
          f"{1000 * error:+.1f} mV")
    assert abs(error) < NODE_WITHIN


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_series_supply_current_against_the_schematic(series_runs, kit):
    # the deck feeds the reference currents directly, so the bias block's iref is not drawn
    _, point, figures = series_runs(kit)
    currents = {name: value for name, value in point["currents"].items() if name != "iref"}
    close(sum(currents.values()) * 1e6, figures["supply_ua"], f"{kit} supply current", within=0.05)


@pytest.mark.parametrize("kit", ["sg13g2", "sky130"])
def test_series_gm_by_hand(series_runs, kit):
    # equation (1) of the series form: each side degenerated by R1 + 1/gm1 + 1/gm3, times gm5 / gm3
    sizes, point, _ = series_runs(kit)
    devices = point["devices"]
    gm1, gm3, gm5 = devices["M1"].gm, devices["M3"].gm, devices["M5"].gm
    m1 = devices["M1"]
    body = 1 + budgets.body_gm(gmid.load(kit, "tt"), m1, m1.vds, point["nodes"]["s1"]) / gm1
    hand = gm5 / gm3 / (2 * body * (point["r1"] + 1 / gm3) + 2 / gm1)
    print(f"{kit} gm at code 8: hand {hand * 1e6:.2f} uS (gm1 {gm1 * 1e6:.1f}, gm3 {gm3 * 1e6:.1f}, "
          f"gm5 {gm5 * 1e6:.1f} uS, R1 {point['r1'] / 1e3:.3f} kOhm), budget {point['gm'] * 1e6:.2f} uS")
    assert point["gm"] == pytest.approx(hand, rel=1e-9)
    assert predict.gm_terms(point)["gm"] == pytest.approx(hand, rel=1e-9)
    assert point["r1_share"] == pytest.approx(body * point["r1"] / (body * (point["r1"] + 1 / gm3) + 1 / gm1),
                                              rel=1e-9)
    assert 1.0 < body < 1.5


# listed in signoff/pending as misses:series_gm_sg13g2_m5_triode
@pytest.mark.parametrize("kit", [
    pytest.param("sg13g2", marks=pytest.mark.xfail(strict=True, reason="M5 keeps 35 mV of VDS in the schematic")),
    "sky130",
])
def test_series_gm_against_the_schematic(series_runs, kit):
    _, point, figures = series_runs(kit)
    close(point["gm"] * 1e6, figures["gm_us"], f"{kit} gm at code 8")


def test_series_gm_without_the_follower_body_effect_misses(series_runs):
    # M1 has its bulk on vss and its source on s1, which moves with the input, so R1 + 1/gm3 under the
    # source count (1 + gmb1/gm1) times; without that factor gm reads over 10 % high on SKY130
    _, point, figures = series_runs("sky130")
    devices = point["devices"]
    m1, m3 = devices["M1"], devices["M3"]
    plain = point["gm_ratio"] / (2 * (point["r1"] + 1 / m3.gm + 1 / m1.gm))
    print(f"gmb1 / gm1 {point['body_factor'] - 1:.3f}: gm {plain * 1e6:.2f} uS without it, "
          f"{point['gm'] * 1e6:.2f} uS with it, schematic {figures['gm_us']:.2f} uS")
    assert plain * 1e6 > 1.10 * figures["gm_us"]


# SERIES FORM, BAD INPUT
def test_garbled_form_is_named():
    sizes = series_sizes("sg13g2")
    with pytest.raises(budgets.BudgetError, match="form 'sereis' has no operating point"):
        budgets.operating_point(dict(sizes, form="sereis"), "sg13g2", "tt", 8)
    with pytest.raises(budgets.BudgetError, match="form 'sereis'"):
        budgets.transfer(dict(sizes, form="sereis"), "sg13g2", "tt", 8, [0.0])


def test_series_figures_without_meaning_are_refused():
    sizes = series_sizes("sg13g2")
    point = budgets.operating_point(sizes, "sg13g2", "tt", 8)
    with pytest.raises(budgets.BudgetError, match="r2 has no meaning in the series form"):
        point["r2"]
    with pytest.raises(budgets.BudgetError, match="c1 has no meaning in the series form"):
        point["nodes"]["c1"]
    with pytest.raises(KeyError):
        point["nodes"]["nonode"]
    with pytest.raises(budgets.BudgetError, match="noise gains of the folded form"):
        budgets.noise(point)
    with pytest.raises(budgets.BudgetError, match="transfer of the series form"):
        budgets.linearity(sizes, "sg13g2", "tt")
    with pytest.raises(budgets.BudgetError, match="folded form's"):
        bandwidth.parts_of(point, sizes, gmid.load("sg13g2", "tt"))


def test_series_mirror_of_unequal_lengths():
    sizes = series_sizes("sg13g2")
    sizes = dict(sizes, devices={**sizes["devices"], "MB1": {**sizes["devices"]["MB1"], "l": 2.0}})
    with pytest.raises(budgets.BudgetError, match="M11 and MB1 are not one mirror"):
        budgets.operating_point(sizes, "sg13g2", "tt", 8)


@pytest.mark.parametrize("change, name", [({"vicm": 0.4}, "M11"), ({"vcm": 0.6}, "M5")])
def test_series_stack_without_an_operating_point(change, name):
    # vicm 0.4 V takes t1 under vss; at the case's own vcm of 0.6 V the tables put d5 under t2
    sizes = dict(series_sizes("sg13g2"), **change)
    with pytest.raises(budgets.BudgetError, match=f"series form at tt, code 8: {name} has -[0-9]+ mV of VDS"):
        budgets.operating_point(sizes, "sg13g2", "tt", 8)


def test_folded_point_names_its_form():
    point = budgets.operating_point(SIZES, "sky130", "tt", 8)
    assert point["form"] == "folded" and point["r2"] > 0 and "c1" in point["nodes"]
