import subprocess
import sys
from pathlib import Path

import pytest

from gortunesizer import nodeset, simulate

ROOT = Path(__file__).resolve().parent.parent
TUNE = ROOT / "benches/sky130/tune.sp"


def write(folder, kit="sky130"):
    out = Path(folder) / "nodeset.spice"
    result = subprocess.run([sys.executable, "-m", "gortunesizer.nodeset", kit, "--out", str(out),
                             "--work", str(Path(folder) / "run")],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    return result, out


# WHAT IS GUESSED
def tune_nodes():
    return nodeset.probes(nodeset.bench_nets(TUNE.read_text()))


def test_every_free_net_is_guessed():
    nodes = set(tune_nodes().values())
    for net in ("c1", "s1", "s2", "n3", "n4", "t1", "t2", "d5", "d6", "x", "tc1", "tc2", "nbc"):
        assert f"xdut.{net}" in nodes
    assert {"outp", "outn", "cmfb", "ib1", "ib2", "ibc"} <= nodes

    # nets that a source holds, or that only resistors reach, get no guess
    for held in ("inp", "inn", "vcm", "vdd", "vss", "xdut.vdd", "xdut.vss", "xdut.r1a_1", "xdut.r2_1"):
        assert held not in nodes


def test_committed_guesses_are_current(tmp_path):
    result, out = write(tmp_path)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == (ROOT / "design/sky130/nodeset.spice").read_text()


# THE GUESSES DO NOT MOVE THE ANSWER
def test_tune_figures_without_guesses(tmp_path):
    # Newton stops anywhere inside reltol, so the two runs may differ in the fourth digit,
    # but a guess that steered the cell to another state would move gm by far more.
    bare = tmp_path / "tune_bare.sp"
    bare.write_text("".join(line for line in TUNE.read_text().splitlines(keepends=True)
                            if not line.rstrip().endswith("/nodeset.spice")))
    guessed = simulate.run("sky130", TUNE, "ss_cold", tmp_path / "guessed")
    unguessed = simulate.run("sky130", bare, "ss_cold", tmp_path / "bare")
    for name in ("gm_min_us", "gm_max_us", "idd_max_ua"):
        assert guessed[name] == pytest.approx(unguessed[name], rel=1e-3), name
    assert guessed["vocm_err_mv"] == pytest.approx(unguessed["vocm_err_mv"], abs=1.0)


# BAD INPUT
def test_unknown_kit_writes_nothing(tmp_path):
    result, out = write(tmp_path, kit="nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not out.exists()


def test_missing_voltage_refused():
    nodes = tune_nodes()
    voltages = {name: 0.5 for name in nodes}
    del voltages["node_t2"]
    with pytest.raises(nodeset.NodesetError, match="node_t2"):
        nodeset.render("sky130", nodes, voltages)


def test_bench_without_cell_refused():
    with pytest.raises(nodeset.NodesetError, match="Xdut"):
        nodeset.bench_nets("* no cell\nV1 a 0 1\n")
    with pytest.raises(nodeset.NodesetError, match="11 nets"):
        nodeset.bench_nets("Xdut inp inn outp outn vcm cmfb cmfb ib1 ib2 ibc vdd gm_cell\n")


def test_bench_without_control_refused(tmp_path, monkeypatch):
    (tmp_path / "benches/sky130").mkdir(parents=True)
    (tmp_path / "benches/sky130/tune.sp").write_text("* no control section\nV1 a 0 1\n.end\n")
    monkeypatch.setattr(nodeset, "ROOT", tmp_path)
    with pytest.raises(nodeset.NodesetError, match="control"):
        nodeset.deck("sky130")
    (tmp_path / "benches/sky130/tune.sp").unlink()
    with pytest.raises(nodeset.NodesetError, match="missing"):
        nodeset.deck("sky130")
