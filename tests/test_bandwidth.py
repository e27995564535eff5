import math
from pathlib import Path

import numpy as np
import pytest

from gortunesizer import bandwidth, simulate
from gortunesizer.sizes import load

ROOT = Path(__file__).resolve().parent.parent
SIZES = load(ROOT / "design/sky130/sizes.json", "sky130")


def pole_and_zero(pole, zero):
    s = 2j * math.pi * bandwidth.HERTZ
    return (1 - s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))


# HAND VALUES OF ONE POLE AND ONE RIGHT-HALF-PLANE ZERO
@pytest.mark.parametrize("pole, zero", [(50e6, 100e6), (60e6, 80e6), (80e6, 60e6)])
def test_figures_of_a_pole_and_a_zero(pole, zero):
    found = bandwidth.figures(bandwidth.HERTZ, pole_and_zero(pole, zero))
    ratio = pole / zero
    one_db = 10 ** -0.1
    if 2 * ratio ** 2 < 1:
        assert found["bw_mhz"] == pytest.approx(pole / math.sqrt(1 - 2 * ratio ** 2) / 1e6, rel=1e-3)
    else:
        assert found["bw_mhz"] is None
    if one_db / pole ** 2 > 1 / zero ** 2:
        assert found["bw1db_mhz"] == pytest.approx(math.sqrt((1 - one_db) / (one_db / pole ** 2 - 1 / zero ** 2)) / 1e6,
                                                   rel=1e-3)
        assert found["shelf_pct"] == pytest.approx(100 * ratio, abs=0.5)
    else:
        assert found["bw1db_mhz"] is None and found["shelf_pct"] is None
    lag = math.degrees(math.atan(1e7 / pole) + math.atan(1e7 / zero))
    assert found["exph_10mhz_deg"] == pytest.approx(lag, rel=1e-3)


def test_a_left_half_plane_zero_reads_as_less_lag():
    s = 2j * math.pi * bandwidth.HERTZ
    left = (1 + s / (2 * math.pi * 100e6)) / (1 + s / (2 * math.pi * 50e6))
    found = bandwidth.figures(bandwidth.HERTZ, left)
    assert found["exph_10mhz_deg"] == pytest.approx(math.degrees(math.atan(0.2) - math.atan(0.1)), rel=1e-3)


# BAD INPUT
def test_a_short_or_falling_sweep_fails():
    with pytest.raises(bandwidth.BandwidthError, match="rising"):
        bandwidth.figures([1e3, 1e5], [1, 1])
    with pytest.raises(bandwidth.BandwidthError, match="rising"):
        bandwidth.figures([1e8, 1e6, 1e3], [1, 1, 1])
    with pytest.raises(bandwidth.BandwidthError, match="must run"):
        bandwidth.figures(np.logspace(3, 6, 10), np.ones(10))


def test_a_missing_part_fails():
    parts = {"r1": 1e3, "M1": {}, "M3": {}, "M5": {}, "M7": {}}
    with pytest.raises(bandwidth.BandwidthError, match="M1: figure 'count'"):
        bandwidth.response(parts)
    with pytest.raises(bandwidth.BandwidthError, match="no small-signal figures of M1"):
        bandwidth.response({"r1": 1e3})


# THE MODEL AGAINST THE AC BENCH ON THE SCHEMATIC
@pytest.mark.parametrize("corner", ["tt", "ss_hot"])
def test_model_against_the_ac_bench(corner, tmp_path):
    bench = simulate.run("sky130", ROOT / "benches/sky130/ac.sp", corner, tmp_path)
    model = bandwidth.predict(SIZES, "sky130", corner)
    print(f"{corner}: model {model}, bench {bench}")
    # the -3 dB point: both give one, or neither within the bench's sweep
    assert (model["bw_mhz"] is None) == ("bw_mhz" not in bench)
    if model["bw_mhz"] is not None:
        assert model["bw_mhz"] == pytest.approx(bench["bw_mhz"], rel=0.15)
    for name in ("bw1db_mhz", "shelf_pct", "exph_10mhz_deg"):
        assert model[name] == pytest.approx(bench[name], rel=0.15), name
