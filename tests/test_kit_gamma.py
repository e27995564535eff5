import math
import re
from pathlib import Path

import pytest

from gortunesizer import simulate

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests/cases/nfet_drain_noise.sp"
BOLTZMANN = 1.380649e-23

# carried cell at ss_hot on the schematic, from the noise study
STUDY = {"thermal_nv": 74.5, "gm_over_id": 15.9, "i5_ua": 51.6, "r": 1.92, "gm_us": 89.4, "celsius": 70.0}


def positive(figures, name):
    value = figures.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name}: no usable figure ({value!r})")
    return float(value)


def kelvin(celsius):
    return celsius + 273.15


def kit_gamma(figures, celsius):
    noise = positive(figures, "in_100mhz_pa") * 1e-12
    gm = positive(figures, "gm_us") * 1e-6
    return noise ** 2 / (4 * BOLTZMANN * kelvin(celsius) * gm)


def fitted_gamma(study):
    # v^2 = 2 k T gamma (gm/ID) I5 (1 + r) / gm^2, with gm taken through the differential short
    noise = positive(study, "thermal_nv") * 1e-9
    gm = positive(study, "gm_us") * 1e-6
    current = positive(study, "i5_ua") * 1e-6
    kT = BOLTZMANN * kelvin(study["celsius"])
    return noise ** 2 * gm ** 2 / (2 * kT * positive(study, "gm_over_id") * current * (1 + positive(study, "r")))


@pytest.fixture(scope="module")
def device(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nfet_drain_noise")
    figures = simulate.run("sky130", DECK, "tt", folder)
    log = (folder / f"{DECK.stem}_tt.out").read_text()
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log)}
    return figures, temperatures


# ONE-DEVICE RUN
def test_device_runs_at_70_c(device):
    _, temperatures = device
    assert temperatures == {70.0}


def test_device_bias_and_noise(device):
    figures, _ = device
    print(f"id {figures['id_ua']:.3f} uA, gm {figures['gm_us']:.2f} uS, noise {figures['in_100mhz_pa']:.3f} pA/rtHz")
    assert figures["id_ua"] == pytest.approx(8.90, rel=0.03)
    assert figures["gm_us"] == pytest.approx(122.2, rel=0.03)
    assert figures["in_100mhz_pa"] == pytest.approx(2.29, rel=0.03)


# STUDY FIT AGAINST THE KIT
def test_study_gamma_agrees_with_the_kit(device):
    figures, temperatures = device
    (celsius,) = temperatures
    kit = kit_gamma(figures, celsius)
    fit = fitted_gamma(STUDY)
    print(f"gamma: kit {kit:.3f}, study fit {fit:.3f}")
    assert fit == pytest.approx(kit, rel=0.2)


@pytest.mark.parametrize("figures", [
    {"id_ua": 8.9, "gm_us": 122.2},
    {"id_ua": 8.9, "gm_us": 122.2, "in_100mhz_pa": float("nan")},
    {"id_ua": 8.9, "gm_us": "122.2e", "in_100mhz_pa": 2.29},
    {"id_ua": 8.9, "gm_us": 0.0, "in_100mhz_pa": 2.29},
])
def test_gamma_of_a_missing_or_garbled_figure_fails(figures):
    with pytest.raises(ValueError, match="no usable figure"):
        kit_gamma(figures, 70.0)


def test_fit_with_a_figure_missing_fails():
    with pytest.raises(ValueError, match="i5_ua"):
        fitted_gamma({name: value for name, value in STUDY.items() if name != "i5_ua"})
