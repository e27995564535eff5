import shutil
import struct
from pathlib import Path

import pytest

from gortunesizer import noise_split, simulate
from gortunesizer.topology import FOLDED, FOLDED_RESISTORS
from gortunesizer.noise_split import SplitError, generators, map_cell, read_netlist, read_raw, split
from gortunesizer.sizes import load

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches/sky130/noise.sp"
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
EXTRACTED = ROOT / "tests/cases/noise_split_extracted.spice"
SIZES = load(ROOT / "design/sky130/sizes.json", "sky130")


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise_tt")
    figures = simulate.run("sky130", BENCH, "tt", folder, netlists=[SCHEMATIC])
    return folder, figures


@pytest.fixture(scope="module")
def result(run):
    return split(run[0])


def copy_run(run, folder):
    shutil.copytree(run[0], folder)
    return folder


# NOISE AGAINST ITS PARTS
def test_generators_add_up_to_onoise(result):
    print(f"tt schematic: onoise {result['onoise_pa']:.4f} pA/rtHz, "
          f"generators {result['rss_pa']:.4f} pA/rtHz")
    assert result["rss_pa"] == pytest.approx(result["onoise_pa"], rel=0.01)
    assert sum(row["share_pct"] for row in result["groups"]) == pytest.approx(100, rel=0.01)


def test_bench_figures_are_the_split_totals(run, result):
    assert run[1]["vn_1mhz_nv"] == pytest.approx(result["total_nv"], rel=1e-6)
    assert run[1]["in_1mhz_pa"] == pytest.approx(result["onoise_pa"], rel=1e-6)


def test_groups_and_unit_counts(result):
    units = {row["device"]: row["units"] for row in result["groups"]}
    expected = {name: SIZES["devices"][name]["count"] for name in FOLDED}
    expected |= {name: SIZES["devices"][name]["segments"] for name in FOLDED_RESISTORS}
    expected["Rb"] = 1
    assert units == expected


def test_parts_of_the_diodes(result):
    row = next(row for row in result["groups"] if row["device"] == "M3")
    parts = row["thermal_nv"] ** 2 + row["flicker_nv"] ** 2 + row["gate_nv"] ** 2
    assert parts == pytest.approx(row["vn_nv"] ** 2, rel=1e-3)


def test_command_prints_table(run, capsys):
    assert noise_split.main([str(run[0])]) == 0
    out = capsys.readouterr().out
    assert "root-sum-square of generators" in out
    assert any(line.split()[:2] == ["M12", "16"] for line in out.splitlines())


# BROKEN RUNS
def test_missing_raw_fails(run, tmp_path):
    folder = copy_run(run, tmp_path / "run")
    (folder / "noise.raw").unlink()
    with pytest.raises(SplitError, match="raw file is missing"):
        split(folder)


def test_garbled_raw_fails(run, tmp_path):
    folder = copy_run(run, tmp_path / "run")
    raw = folder / "noise.raw"
    data = raw.read_bytes()
    raw.write_bytes(data.replace(b"No. Variables: ", b"No. Variables: x", 1))
    with pytest.raises(SplitError, match="garbled"):
        split(folder)
    raw.write_bytes(b"\x00\x17" * 500)
    with pytest.raises(SplitError, match="not an ngspice raw file"):
        split(folder)


def test_truncated_raw_fails(run, tmp_path):
    folder = copy_run(run, tmp_path / "run")
    raw = folder / "noise.raw"
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(SplitError, match="truncated"):
        split(folder)


def test_raw_without_1mhz_fails(run, tmp_path):
    folder = copy_run(run, tmp_path / "run")
    raw = folder / "noise.raw"
    names, rows = read_raw(raw)
    data = bytearray(raw.read_bytes())
    start = data.index(b"Binary:\n") + len("Binary:\n")
    column = names.index("frequency")
    point = next(index for index, row in enumerate(rows) if abs(row[column] / 1e6 - 1) < 1e-6)
    offset = start + 8 * (point * len(names) + column)
    data[offset:offset + 8] = struct.pack("d", 1.001e6)
    raw.write_bytes(bytes(data))
    with pytest.raises(SplitError, match="no point at 1 MHz"):
        split(folder)


def test_missing_netlist_fails(run, tmp_path, capsys):
    with pytest.raises(SplitError, match="netlist is missing"):
        split(run[0], tmp_path / "absent.spice")
    assert noise_split.main([str(run[0]), "--netlist", str(tmp_path / "absent.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_unmappable_device_fails(run, tmp_path):
    netlist = tmp_path / "moved.spice"
    text = SCHEMATIC.read_text()
    assert "xM3_1\n+ n3 n3 t1 vss" in text
    netlist.write_text(text.replace("xM3_1\n+ n3 n3 t1 vss", "xM3_1\n+ n3 n3 t2 vss"))
    with pytest.raises(SplitError, match="cannot map xM3_1"):
        split(run[0], netlist)


def test_generator_without_element_fails(run, tmp_path):
    netlist = tmp_path / "renamed.spice"
    netlist.write_text(SCHEMATIC.read_text().replace("xM3_1\n", "xM3_9\n"))
    with pytest.raises(SplitError, match="xm3_1"):
        split(run[0], netlist)


# GENERATOR NAMES
def test_unknown_part_is_not_a_generator():
    total = "onoise.m.xdut.xm1_1.msky130_fd_pr__pfet_01v8"
    assert set(generators([total, total + ".id", total + ".1overf"])[total]) == {
        total + ".id", total + ".1overf"}
    with pytest.raises(SplitError, match="neither a known part"):
        generators([total, total + ".id", total + ".shot"])


def test_part_without_total_fails():
    with pytest.raises(SplitError, match="has no total"):
        generators(["onoise_r.xdut.rw0_thermal"])


# EXTRACTED NAMES
def extracted(text=None):
    path = EXTRACTED
    if text is not None:
        path = Path(text[0]) / "cell.spice"
        path.write_text(text[1])
    _, subcircuits = read_netlist(path, path.parent)
    return map_cell(subcircuits["gm_cell"]["elements"], subcircuits["gm_cell"]["pins"], SIZES)


def test_extracted_map():
    assert extracted() == {
        "x0": "M1", "x1": "M2", "x2": "M3", "x3": "M5", "x4": "dummies",
        "x5": "R1a", "x6": "R1a", "x7": "R1a", "x8": "R2", "x9": "R2", "x10": "dummies",
        "rw0": "wiring", "rw1": "wiring", "rw2": "wiring", "rw3": "wiring"}


def test_plain_resistor_across_nets_fails(tmp_path):
    text = EXTRACTED.read_text().replace("Rw0 ibc__label9xn22 ibc__label9xt0", "Rw0 ibc__label9xn22 vdd")
    with pytest.raises(SplitError, match="cannot map Rw0"):
        extracted((tmp_path, text))


def test_open_resistor_chain_fails(tmp_path):
    # X7 loses its end on s1, so the chain of X5 to X7 ends on c1 alone
    text = EXTRACTED.read_text().replace("s1__a_952_15988t0 vss__label11xt27", "net_99 vss__label11xt27")
    with pytest.raises(SplitError, match="cannot map resistor X5 X6 X7"):
        extracted((tmp_path, text))
