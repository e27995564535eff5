import math
import re
from pathlib import Path

import pytest

from gortunesizer import budgets, corners, form_choice, forms, gmid, simulate, sizer
from gortunesizer.netlist import render
from gortunesizer.sizes import SizesError, load as load_sizes
from gortunesizer.spec import SpecError, load as load_spec

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
SIZES_PATH = ROOT / "design/sky130/sizes.json"
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
WITHIN = 0.020    # V between a node of the stack and the schematic


@pytest.fixture(scope="module")
def sky130():
    return forms.study("sky130")


# SCHEMATICS OF THE OTHER FORMS
def template(sizes):
    return render(sizes, "design/sky130/sizes.json")


def split_cell(sizes, folder):
    """The folded template with the units of M11 moved, the first half onto s1 and the rest onto s2."""
    half = sizes["devices"]["M11"]["count"] // 2
    lines = []
    for line in template(sizes).splitlines():
        match = re.match(r"XM11_(\d+) c1 ", line)
        if match:
            line = line.replace(" c1 ", " s1 " if int(match[1]) <= half else " s2 ", 1)
        lines.append(line)
    path = folder / "split_cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def series_cell(sizes, folder):
    path = folder / "series_cell.spice"
    path.write_text(render(sizes, "gortunesizer.forms.sizes_of(sky130, series)"))
    return path


def against_schematic(result, form, netlist, bench, folder):
    item = result["forms"][form]
    stack = item["stacks"]["ss_cold"]
    figures = simulate.run("sky130", bench, "ss_cold", folder, netlists=[netlist],
                           extra=f".param vin_cm={item['sizes']['vicm']:g} code={forms.CODE}")
    misses = []
    for node, value in stack["nodes"].items():
        if node in ("inp", "outp"):
            continue
        error = value - figures[node]
        print(f"{form} {node}: stack {value:.4f} V, schematic {figures[node]:.4f} V, {1000 * error:+.1f} mV")
        if abs(error) > WITHIN:
            misses.append(node)
    assert not misses, f"{form}: nodes more than {1000 * WITHIN:.0f} mV off: {', '.join(misses)}"


# (a) EACH FORM'S STACK AGAINST A SKY130 SCHEMATIC OF IT AT SS_COLD
def test_folded_stack_against_the_schematic(sky130, tmp_path):
    assert sky130["forms"]["folded"]["sizes"]["source"] == "design/sky130/sizes.json"
    against_schematic(sky130, "folded", SCHEMATIC, CASES / "forms_folded.sp", tmp_path)


def test_split_stack_against_the_schematic(sky130, tmp_path):
    sizes = sky130["forms"]["split"]["sizes"]
    base = load_sizes(SIZES_PATH, "sky130")
    assert sizes["devices"] == base["devices"]
    against_schematic(sky130, "split", split_cell(base, tmp_path), CASES / "forms_folded.sp", tmp_path)


def test_series_stack_against_the_schematic(sky130, tmp_path):
    sizes = sky130["forms"]["series"]["sizes"]
    base = load_sizes(SIZES_PATH, "sky130")
    for name in ("M3", "M5", "M7", "M9", "M12", "MB2", "MC1", "MC2"):
        assert sizes["devices"][name] == base["devices"][name]
    assert "R2" not in sizes["devices"]
    against_schematic(sky130, "series", series_cell(sizes, tmp_path), CASES / "forms_series.sp", tmp_path)


def test_folded_stack_is_the_budgets_operating_point(sky130):
    point = budgets.operating_point(load_sizes(SIZES_PATH, "sky130"), "sky130", "ss_cold", forms.CODE)
    stack = sky130["forms"]["folded"]["stacks"]["ss_cold"]
    for node in ("c1", "s1", "n3", "t1", "t2", "d5", "ibc", "nbc"):
        assert stack["nodes"][node] == pytest.approx(point["nodes"][node], abs=2e-3), node
    noise = sky130["forms"]["folded"]["noise"][1]
    _, total = budgets.noise(budgets.operating_point(load_sizes(SIZES_PATH, "sky130"), "sky130", "ss_hot", 8))
    assert noise == pytest.approx(total, rel=0.01)


# (b) THE SPLIT FORM'S TAIL NOISE BY HAND
def test_split_tail_noise_by_hand(sky130):
    # A tail half's drain noise current i_n enters s1. With R1 = R1a + R1b between s1 and s2 it changes the
    # difference of the pair's currents by i_n R1a / (R1a + 1/gm1), where an input v changes it by
    # v / (R1a + 1/gm1), so it refers to the input as i_n R1a, R1a being one side's half of R1.
    point = sky130["forms"]["split"]["stacks"]["ss_hot"]
    tail = point["devices"]["M11a"]
    size = tail.size
    width = size["w"] * size["nf"] * tail.count
    table = gmid.lookup("sky130", "ss_hot", "pfet_01v8", size["l"], tail.vds, 0.0,
                        id_w=tail.current / (width * 1e-6))
    kelvin = 70 + 273.15
    thermal = 4 * gmid.BOLTZMANN * kelvin * table["gamma"] * table["gm_id"] * tail.current
    hand = math.sqrt(thermal) * point["r1"] * 1e9
    rows = {row["device"]: row for row in sky130["forms"]["split"]["noise"][0]}
    for name in ("M11a", "M11b"):
        budget = math.sqrt(rows[name]["thermal"]) / point["gm"] * 1e9
        print(f"{name} thermal: budget {budget:.2f} nV/rtHz, hand {hand:.2f} nV/rtHz (i_n {math.sqrt(thermal) * 1e12:.2f} "
              f"pA/rtHz, R1a {point['r1'] / 1e3:.2f} kOhm)")
        assert budget == pytest.approx(hand, rel=0.03)
    assert "M11a" not in {row["device"] for row in sky130["forms"]["folded"]["noise"][0]}


def test_split_offset_counts_both_tail_halves(sky130):
    split = {row["pair"]: row["mv"] for row in sky130["forms"]["split"]["offset"]}
    folded = {row["pair"]: row["mv"] for row in sky130["forms"]["folded"]["offset"]}
    point = sky130["forms"]["split"]["stacks"]["ss_hot"]
    # a current dI between the halves refers to the input as dI R1a; design review DR-13 puts 1 % at about 2 mV
    assert split["tail 1 halves current, 1 %"] == pytest.approx(0.01 * point["i0"] * point["r1"] * 1e3)
    assert 1.5 < split["tail 1 halves current, 1 %"] < 2.5
    assert split["tail 1 halves threshold, 1 mV"] == pytest.approx(point["devices"]["M11a"].gm * point["r1"])
    assert split["R1a, R1b, 1 %"] == 0.0
    assert folded["tail 1 halves current, 1 %"] == 0.0 and folded["tail 1 halves threshold, 1 mV"] == 0.0
    assert folded["R1a, R1b, 1 %"] > 0.0


# WINDOWS AND MARGIN
def flat(**bounds):
    """A slack of devices each one for one in v: ('top', x) keeps its margin below x, ('bottom', x) above it."""
    return lambda v: {name: (x - v if side == "top" else v - x) for name, (side, x) in bounds.items()}


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_window_takes_the_lowest_top_in_either_order(order):
    bounds = {"A": ("top", 0.50), "B": ("top", 0.62), "C": ("bottom", 0.20)}
    result = forms.window(flat(**{name: bounds[name] for name in order + ("C",)}), 0.1, 1.6)
    assert result["high"] == pytest.approx(0.50, abs=1e-4) and result["high_by"] == "A"
    assert result["low"] == pytest.approx(0.20, abs=1e-4) and result["low_by"] == "C"


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_window_takes_the_highest_bottom_in_either_order(order):
    bounds = {"A": ("bottom", 0.30), "B": ("bottom", 0.25)}
    result = forms.window(flat(**{name: bounds[name] for name in order}), 0.1, 1.6)
    assert result["low"] == pytest.approx(0.30, abs=1e-4) and result["low_by"] == "A"


@pytest.mark.parametrize("edge, by", [(1.601, "rail"), (1.599, "A")])
def test_window_bound_just_past_and_just_inside_the_rail(edge, by):
    result = forms.window(flat(A=("top", edge)), 0.1, 1.6)
    assert result["high_by"] == by
    assert result["high"] == pytest.approx(min(edge, 1.6), abs=1e-4)
    assert result["limits"]["A"][1] == pytest.approx(edge, abs=1e-4)


def test_window_empty_where_the_limits_cross():
    result = forms.window(flat(A=("top", 0.30), B=("bottom", 0.45)), 0.1, 1.6)
    assert result["empty"] and result["low"] > result["high"]


def test_window_device_that_never_keeps_its_margin():
    result = forms.window(lambda v: {"A": -0.01}, 0.1, 1.6)
    assert result["empty"] and result["limits"]["A"][0] == "never"
    assert forms.cascade_margin(result, forms.window(flat(A=("top", 1.0)), 0.1, 1.6)) is None


def test_window_past_a_stack_without_operating_point():
    def slack(v):
        if v < 0.05:
            raise forms.FormError("no operating point")
        return {"A": v - 0.40}
    result = forms.window(slack, 0.1, 1.6)
    assert result["low"] == pytest.approx(0.40, abs=1e-4) and result["low_by"] == "A"


def test_window_fails_without_any_operating_point():
    def slack(v):
        raise forms.FormError("no operating point")
    with pytest.raises(forms.FormError, match="no operating point between"):
        forms.window(slack, 0.1, 1.6)


@pytest.mark.parametrize("inputs, outputs, margin", [
    ((0.1, 0.33), (0.70, 1.47), 0.33 - 0.70),
    ((0.70, 1.47), (0.1, 0.33), 0.33 - 0.70),
    ((0.2, 1.0), (0.5, 1.2), 1.0 - 0.5),
    ((0.5, 1.2), (0.2, 1.0), 1.0 - 0.5),
])
def test_cascade_margin_in_both_orders(inputs, outputs, margin):
    def window(low, high):
        return {"low": low, "high": high, "limits": {}}
    assert forms.cascade_margin(window(*inputs), window(*outputs)) == pytest.approx(margin)


@pytest.mark.parametrize("lows, highs, vicm", [
    ((0.20, 0.25), (0.40, 0.35), 0.35),       # vcm above both tops: the lower top
    ((0.20, 0.95), (1.30, 1.20), 0.95),       # vcm under one bottom: that bottom
    ((0.20, 0.30), (1.30, 1.20), 0.90),       # inside: vcm itself
    ((0.50, 0.20), (0.30, 0.40), 0.40),       # no overlap: the middle of the gap
    ((1.84, 1.76), (1.61, 1.61), 1.61),       # gap past the rail: held at the rail
])
def test_nominal_vicm(lows, highs, vicm):
    windows = [{"low": low, "high": high} for low, high in zip(lows, highs)]
    assert forms.nominal_vicm(windows, 0.9, (0.1, 1.61)) == pytest.approx(vicm)


# BAD INPUT
def test_unknown_kit_names_it(capsys):
    assert budgets.main(["nokit", "--forms"]) == 1
    assert "nokit" in capsys.readouterr().err
    with pytest.raises(forms.FormError, match="'nokit'"):
        forms.study("nokit")


def test_missing_spec_key_names_it(tmp_path):
    text = (ROOT / "specs/sg13g2.toml").read_text()
    path = tmp_path / "sg13g2.toml"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("gm_us")) + "\n")
    with pytest.raises(SpecError, match=r"'gain\.gm_us' is missing"):
        forms.study("sg13g2", spec_path=path)
    assert forms.main(["sg13g2", "--spec", str(path)]) == 1


def test_missing_table_names_it(tmp_path, monkeypatch):
    real = gmid.table_path

    def moved(kit, corner):
        return tmp_path / f"{corner}.npz" if corner == "ff_hot" else real(kit, corner)

    monkeypatch.setattr(gmid, "table_path", moved)
    with pytest.raises(gmid.TableError, match=r"ff_hot\.npz: table is missing"):
        forms.study("sg13g2")


def test_garbled_sizes_name_the_file(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(SIZES_PATH.read_text()[:200])
    with pytest.raises(SizesError, match="sizes.json"):
        forms.study("sky130", path)
    with pytest.raises(SizesError, match="missing"):
        forms.study("sky130", tmp_path / "absent.json")


# THE CHOICE OF FORM
def bounds(low, high, low_by="M1", high_by="M11"):
    return {"low": low, "high": high, "low_by": low_by, "high_by": high_by, "limits": {}, "empty": low > high}


def stacks(vicm=0.50, vcm=0.60, inputs=(0.40, 0.60), outputs=(0.50, 0.70), cascade=(0.01, 0.01, 0.01),
           noise=None, corner=None, at_corner=None):
    """A study of one form with the same windows at every corner, except at_corner's vicm window at corner."""
    item = {"sizes": {"vicm": vicm, "vcm": vcm},
            "inputs": {name: bounds(*inputs) for name in forms.CORNERS},
            "outputs": {name: bounds(*outputs, "M7", "M9") for name in forms.CORNERS},
            "cascade": dict(zip(forms.CORNERS, cascade))}
    if corner:
        item["inputs"][corner] = bounds(*at_corner)
    if noise is not None:
        item["noise"] = ([], noise)
    return item


def fake_spec(form="series", noise=45.0):
    return {"kit": "sg13g2", "form": form, "path": "specs/sg13g2.toml", "noise": {"input_nv": noise}}


def survey(spec, items):
    asked = []

    def evaluate(form):
        asked.append(form)
        item = items[form]
        if isinstance(item, Exception):
            raise item
        return item
    return form_choice.survey(spec, evaluate, 0.0), asked


def test_spec_form_chosen_on_sky130():
    choice = form_choice.for_spec(load_spec("sky130"))
    assert choice["form"] == "folded" and choice["reason"] == "spec"
    assert list(choice["items"]) == ["folded"]
    assert form_choice.line(choice).startswith("form: folded (from sky130.toml), which fits")


# listed in signoff/pending as misses:sky130_choice_without_sizes
@pytest.mark.xfail(strict=True, reason="the forms' first cut of SKY130 finds no length of M1 for the R1 share")
def test_spec_form_chosen_on_sky130_from_the_spec_and_tables_alone(monkeypatch):
    # the sizer sizes from the spec and the tables, so its choice must not need the sizes it wrote last
    monkeypatch.setattr(forms, "base_sizes", lambda kit, sizes_path=None: None)
    choice = form_choice.for_spec(load_spec("sky130"))
    print(choice["misfits"])
    assert choice["form"] == "folded" and choice["reason"] == "spec"


def test_spec_form_chosen_on_sg13g2():
    choice = form_choice.for_spec(load_spec("sg13g2"))
    print(choice["misfits"])
    assert choice["form"] == "series" and choice["reason"] == "spec"


def test_sg13g2_vcm_in_the_middle_of_its_windows():
    spec = load_spec("sg13g2")
    item = forms.evaluate(spec, "series", None)
    low = max(window["low"] for window in item["outputs"].values())
    high = min(window["high"] for window in item["outputs"].values())
    print(f"vcm {item['sizes']['vcm']:.2f} V in {low:.3f} to {high:.3f} V")
    assert low < high and item["sizes"]["vcm"] == pytest.approx(round((low + high) / 2, 2), abs=1e-9)
    assert form_choice.misfit("series", item) is None


def test_sg13g2_vcm_at_half_the_supply_misses_the_series_windows(monkeypatch):
    # the kit rule taken away: vcm 0.60 V lies under the series form's vcm window at the hot corners
    monkeypatch.setattr(sizer, "VCM_IN_WINDOW", ())
    item = forms.evaluate(load_spec("sg13g2"), "series", None)
    assert item["sizes"]["vcm"] == pytest.approx(0.60)
    assert form_choice.misfit("series", item).startswith("series at ss_hot: vcm 0.600 V under its window")


@pytest.mark.parametrize("inputs, fits", [((0.501, 0.500), False), ((0.500, 0.500), True)])
def test_window_empty_by_one_millivolt(inputs, fits):
    item = stacks(vicm=0.50, corner="ss_hot", at_corner=inputs)
    misfit = form_choice.misfit("series", item)
    if fits:
        assert misfit is None
    else:
        assert misfit == "series at ss_hot: vicm window empty, 0.501 V (M1) over 0.500 V (M11)"


@pytest.mark.parametrize("vcm, text", [(0.499, "vcm 0.499 V under its window, 0.500 V (M7) to 0.700 V (M9)"),
                                       (0.701, "vcm 0.701 V over its window, 0.500 V (M7) to 0.700 V (M9)"),
                                       (0.500, None), (0.700, None)])
def test_vcm_just_outside_and_on_its_window(vcm, text):
    misfit = form_choice.misfit("folded", stacks(vcm=vcm))
    assert misfit == (text and f"folded at ss_cold: {text}")


def test_first_failing_corner_is_named():
    item = stacks(corner="ff_hot", at_corner=(0.55, 0.45))
    item["outputs"]["ss_hot"] = bounds(0.65, 0.70, "M7", "M9")
    assert form_choice.misfit("split", item).startswith("split at ss_hot: vcm 0.600 V under")


def test_device_short_over_the_whole_reach():
    item = stacks(corner="ss_cold", at_corner=(1.0, 0.1))
    item["inputs"]["ss_cold"].update(low_by="M11", high_by="M11", limits={"M11": ("never", math.nan)})
    assert "vicm window empty, M11 short over the whole reach" in form_choice.misfit("series", item)


def test_spec_form_that_fits_is_the_only_one_evaluated():
    choice, asked = survey(fake_spec(), {"series": stacks(cascade=(-0.1, -0.1, -0.1)), "folded": stacks(),
                                         "split": stacks()})
    assert choice["form"] == "series" and asked == ["series"]


@pytest.mark.parametrize("order", [("folded", "split"), ("split", "folded")])
def test_most_rows_met_in_either_order(order):
    more, fewer = order
    items = {"series": stacks(vcm=0.40), more: stacks(cascade=(0.01, 0.01, 0.01), noise=40.0),
             fewer: stacks(cascade=(-0.02, 0.01, 0.01), noise=40.0)}
    choice, asked = survey(fake_spec(), items)
    assert choice["form"] == more and choice["reason"] == "rows"
    assert asked == ["series", "folded", "split"]
    assert [met for _, met in choice["rows"][more]] == [True] * 4
    assert form_choice.line(choice).startswith(f"form: {more}, which meets 4 of the 4 rows")


@pytest.mark.parametrize("order", [("folded", "split"), ("split", "folded")])
def test_least_shortfall_breaks_a_tie_in_either_order(order):
    less, more = order
    items = {"series": forms.FormError("no operating point"), less: stacks(cascade=(-0.010, -0.030, 0.01)),
             more: stacks(cascade=(-0.031, -0.010, 0.01))}
    choice, _ = survey(fake_spec(), items)
    assert choice["form"] == less
    assert choice["shortfall"][less] == pytest.approx(30.0) and choice["shortfall"][more] == pytest.approx(31.0)
    assert choice["misfits"]["series"] == "series: no operating point"


def test_noise_row_counts_only_where_the_study_has_one():
    item = stacks(noise=45.1)
    assert [row for row, _ in form_choice.rows(item, fake_spec(), 0.0)][-1] == "noise at ss_hot"
    assert not form_choice.rows(item, fake_spec(), 0.0)[-1][1]
    assert form_choice.rows(stacks(noise=45.0), fake_spec(), 0.0)[-1][1]
    assert len(form_choice.rows(stacks(), fake_spec(), 0.0)) == 3


def test_no_form_fits_names_every_form_and_stack():
    items = {"series": stacks(vcm=0.40), "folded": stacks(corner="ss_cold", at_corner=(0.37, 0.29)),
             "split": forms.FormError("M1 at ss_cold: its source voltage does not settle")}
    choice, _ = survey(fake_spec(), items)
    assert choice["form"] is None
    text = form_choice.unfit(choice)
    assert "series at ss_cold: vcm 0.400 V under its window, 0.500 V (M7)" in text
    assert "folded at ss_cold: vicm window empty, 0.370 V (M1) over 0.290 V (M11)" in text
    assert "split: M1 at ss_cold: its source voltage does not settle" in text


def test_cascade_row_read_from_the_limits():
    assert form_choice.least_cascade_mv("sg13g2") == 0.0
    with pytest.raises(forms.FormError, match="'nokit'"):
        form_choice.least_cascade_mv("nokit")


@pytest.mark.parametrize("text, error", [("[[spec]]\nname = \"noise\"\nmax = 1\n", "no row cascade_margin"),
                                         ("[[spec]]\nname = \"cascade_margin\"\nmin = \"zero\"\n", "no numeric min"),
                                         ("[[spec]\n", "can't read")])
def test_garbled_cascade_row_fails(tmp_path, monkeypatch, text, error):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    monkeypatch.setitem(corners.LIMITS, "sg13g2", str(path))
    with pytest.raises(forms.FormError, match=error):
        form_choice.least_cascade_mv("sg13g2")
