import importlib.util
import re
import sys
from pathlib import Path

import pytest

from gortunesizer.netlist import resistor_ohms
from gortunesizer.simulate import SimulationError
from gortunesizer.sizes import HAND, load

ROOT = Path(__file__).resolve().parent.parent
STUDY = ROOT / "studies/sky130/noise_study"

sys.path.insert(0, str(STUDY))
_spec = importlib.util.spec_from_file_location("noise_study", STUDY / "run_study.py")
study = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(study)

CELL = """.subckt gm_cell inp inn outp outn vcm cmfb_o cmfb_i ib1 ib2 ibc vdd vss
XM1_1 n3 inp s1 vdd sky130_fd_pr__pfet_01v8 W=25 L=0.35 nf=5
XM3_1 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1
XM3_2 n3 n3 t1 vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1
XM5_1 d5 n3 t2 vss sky130_fd_pr__nfet_01v8 W=5 L=1 nf=1
.ends gm_cell
"""


def test_carried_variant_is_the_kept_hand_sizes():
    # the study's carried cell is the hand-carried file it keeps; design/sky130/sizes.json is the sizer's
    assert study.variant_sizes(study.VARIANTS["carried"]) == load(STUDY / "carried_sizes.json", "sky130", HAND)


def test_start_sizes_differ_from_the_carried_ones():
    assert study.variant_sizes(study.VARIANTS["baseline"]) != study.variant_sizes(study.VARIANTS["carried"])


# NETLIST EDITS
def test_degeneration_moves_sources_and_adds_resistors():
    text = study.degenerate(CELL, {"M3": (6000.0, 2)})
    assert len(re.findall(r"^XM3_\d n3 n3 s3 vss", text, re.M)) == 2
    assert "XM5_1 d5 n3 t2 vss" in text
    segments = re.findall(r"^XRs3_\d (\S+) (\S+) vss sky130_fd_pr__res_high_po_1p41 L=(\S+)", text, re.M)
    assert [(a, b) for a, b, _ in segments] == [("s3", "rs3_1"), ("rs3_1", "t1")]
    total = sum(resistor_ohms("sky130", 1.41, float(length)) for _, _, length in segments)
    assert total == pytest.approx(6000.0, rel=1e-3)
    assert text.index("XRs3_2") < text.index(".ends")


def test_degeneration_of_a_device_on_another_source_fails():
    with pytest.raises(SimulationError, match="source"):
        study.degenerate(CELL.replace("XM5_1 d5 n3 t2", "XM5_1 d5 n3 t1"), {"M5": (3000.0, 1)})


def test_input_bulk_on_source_and_back():
    moved = study.input_bulk(CELL, True)
    assert "XM1_1 n3 inp s1 s1 " in moved
    assert "XM1_1 n3 inp s1 vdd " in study.input_bulk(moved, False)
    assert "XM3_1 n3 n3 t1 vss " in moved


# WORST CORNER
RESULTS = {"a/tune/tt": {"gm_min_us": 80.0}, "a/tune/ss_hot": {"gm_min_us": 90.0},
           "b/tune/tt": {"gm_min_us": 90.0}, "b/tune/ss_hot": {"gm_min_us": 80.0}}


@pytest.mark.parametrize("name", ["a", "b"])
def test_worst_picks_in_both_orders(name):
    corners = ("tt", "ss_hot")
    high = study.worst(RESULTS, name, "tune.gm_min_us", corners, max)
    low = study.worst(RESULTS, name, "tune.gm_min_us", corners, min)
    assert high[0] == 90.0 and low[0] == 80.0
    assert {high[1], low[1]} == set(corners)


def test_worst_with_a_corner_missing_is_not_measured():
    assert study.worst(RESULTS, "a", "tune.gm_min_us", ("tt", "ss_hot", "ff_cold"), max) is None
    assert study.cell(None, 1) == "not measured"


def test_unknown_variant_fails(capsys):
    assert study.main(["nokit_variant"]) == 1
    assert "unknown variant" in capsys.readouterr().err


# NOISE SPLIT
def test_split_adds_up_to_the_bench_figure(tmp_path):
    from gortunesizer import simulate
    figures = simulate.run("sky130", ROOT / "benches/sky130/noise.sp", "tt", tmp_path,
                           netlists=[ROOT / "design/sky130/gm_cell.spice"])
    groups = study.split(tmp_path)
    total = sum(thermal ** 2 + flicker ** 2 for thermal, flicker in groups.values()) ** 0.5
    print(f"split {total:.3f} nV/rtHz, bench {figures['vn_1mhz_nv']:.3f} nV/rtHz")
    assert total == pytest.approx(figures["vn_1mhz_nv"], rel=1e-3)
    assert groups["M3"] == pytest.approx(groups["M4"], rel=1e-6) and groups["M3"][1] > 0


def test_split_of_a_folder_without_raw_file_fails(tmp_path):
    from gortunesizer.noise_split import SplitError
    with pytest.raises(SplitError, match="missing"):
        study.split(tmp_path)
