"""gortunesizer predict: the cell's figures from its sizes and the gm/ID tables alone, each with the equation
of *Tunable bipolar OTA and OTA-C filter* that it uses and the corner it is taken at. No circuit is simulated.

In the cell's terms, with R1 = R1a + R1b between the sources of M1 and M2 and the short-circuit output
(i5 - i6) / 2 of the specification:
    equation (1)   gm_L = 1 / (R1 + 2 / gm1)         (its 2/gm1 term kept; body factor 1, wells tied)
    equation (5)   gm = gm_L gm5 / gm3
    equation (6)   gm = (1 / R1) (I5 / I0)          the weak-inversion limit, printed beside (5)
    equation (10)  error = (I_out - gm(0) V_in) / (gm(0) V_in)
    equation (12)  DR = 20 log(V_max / v_n), V_max the rms input at 1 % THD, v_n the rms input noise
"""

import math
from pathlib import Path

import numpy as np

from . import bandwidth, budgets, gmid, sizer
from .corners import ROOT
from .sizes import load as load_sizes
from .spec import load as load_spec

CODES = (0, 8, 15)
CORNERS = sizer.CORNERS
LOAD_F = 0.5e-12             # per output, as in the ac bench
NOISE_BAND = (1e3, 20e6)     # Hz, as the dr bench integrates it
THD_LIMIT = 0.01
THD_SAMPLES = 64
THD_STEPS = 30


class PredictError(ValueError):
    pass


# GM BY EQUATIONS (1), (5) AND (6)
def gm_terms(point):
    """Equation (5) with gm_L of equation (1), and equation (6), from the devices of one operating point.
    In the series form the diodes M3 and M4 sit in the degeneration as well, so (1) takes 2/gm3 too, and
    R1 + 2/gm3 count the followers' body factor, since their bulk is on vss."""
    devices = point["devices"]
    m1, m3, m5 = devices["M1"], devices["M3"], devices["M5"]
    r1 = 2 * point["r1"]
    gain = m5.gm / m3.gm
    if point.get("form") == "series":
        gm_l = 1 / (point["body_factor"] * (r1 + 2 / m3.gm) + 2 / m1.gm)
    else:
        gm_l = 1 / (r1 + 2 / m1.gm)
    return {"gm": gain * gm_l, "gm_l": gm_l, "gain": gain, "gm1": m1.gm, "r1": r1,
            "gm_weak": (point["i5"] / point["i0"]) / r1}


# LARGE-SIGNAL FIGURES
def thd(sizes, kit, corner, amplitude, code=8):
    """THD of the shorted output current for a sine of `amplitude` V peak at the input, from the
    tables' transfer of the input pair, the diodes and the outer pair."""
    phase = 2 * math.pi * np.arange(THD_SAMPLES) / THD_SAMPLES
    _, current = budgets.transfer(sizes, kit, corner, code, amplitude * np.sin(phase))
    spectrum = np.abs(np.fft.rfft(current)) / THD_SAMPLES
    fundamental = spectrum[1]
    if fundamental <= 0:
        raise PredictError(f"no fundamental at {corner} for {amplitude:g} V")
    return float(math.sqrt(np.sum(spectrum[2:THD_SAMPLES // 2] ** 2)) / fundamental)


def vmax(sizes, kit, corner, code=8):
    """Input amplitude (V peak) at 1 % THD, by bisection between 1 mV and the input that steers all of tail 1."""
    low, high = 1e-3, 2.0
    try:
        if thd(sizes, kit, corner, low, code) >= THD_LIMIT:
            raise PredictError(f"THD is over 1 % at 1 mV at {corner}")
    except budgets.BudgetError as error:
        raise PredictError(str(error)) from None
    for _ in range(THD_STEPS):
        middle = math.sqrt(low * high)
        try:
            over = thd(sizes, kit, corner, middle, code) >= THD_LIMIT
        except budgets.BudgetError:
            over = True
        low, high = (low, middle) if over else (middle, high)
    return low


def noise_rms(point):
    """Input noise over NOISE_BAND: the white part of each device at its 1 MHz level, its flicker part
    taken as 1/f from its 1 MHz level."""
    rows, _ = budgets.noise(point)
    low, high = NOISE_BAND
    thermal = sum(row["thermal"] for row in rows) * (high - low)
    flicker = sum(row["flicker"] for row in rows) * 1e6 * math.log(high / low)
    return math.sqrt(thermal + flicker) / point["gm"]


# BANDWIDTH
def output_pole(sizes, kit, corner, code=8):
    """The pole of each free output on its 0.5 pF (the output conductance of the cascode and the load), in Hz."""
    devices = budgets.operating_point(sizes, kit, corner, code)["devices"]
    m5, m7, m9 = devices["M5"], devices["M7"], devices["M9"]
    cascode = m7.gds * m5.gds / (m7.gm + m7.gds + m5.gds)
    return (cascode + m9.gds) / (2 * math.pi * LOAD_F)


def bandwidth_corner(bands):
    """The corner that binds the bandwidth row: the least -3 dB frequency; where |Gm| crosses the line at no
    corner below 10 GHz, the least -1 dB frequency, then the least shelf."""
    def key(corner):
        b = bands[corner]
        return tuple(math.inf if b[name] is None else b[name] for name in ("bw_mhz", "bw1db_mhz", "shelf_pct"))
    return min(bands, key=key)


# ALL FIGURES
def predict(kit, sizes_path=None):
    """Every predicted figure: name -> value, unit, corner, equation."""
    if kit not in budgets.MODELS:
        raise PredictError(f"kit '{kit}': gm_cell is sized and predicted on {', '.join(budgets.MODELS)} only")
    sizes_path = Path(sizes_path or ROOT / f"design/{kit}/sizes.json")
    sizes = load_sizes(sizes_path, kit)
    spec = load_spec(kit)
    figures = {}

    def put(name, value, unit, corner, equation):
        figures[name] = {"value": value, "unit": unit, "corner": corner, "equation": equation}

    gm = {}
    for corner in CORNERS:
        for code in CODES:
            point = budgets.operating_point(sizes, kit, corner, code)
            terms = gm_terms(point)
            gm[corner, code] = terms
            put(f"gm_code{code}_{corner}", terms["gm"] * 1e6, "uS", corner,
                f"(5) with (1): gm5/gm3 {terms['gain']:.3f} times 1 / (R1 {terms['r1'] / 1e3:.2f} kOhm + 2/gm1 "
                f"{2 / terms['gm1'] / 1e3:.2f} kOhm); (6) gives {terms['gm_weak'] * 1e6:.1f} uS")
    fastest = max(CORNERS, key=lambda corner: gm[corner, 0]["gm"])
    slowest = min(CORNERS, key=lambda corner: gm[corner, 15]["gm"])
    put("gm_min", gm[fastest, 0]["gm"] * 1e6, "uS", fastest, "(5) with (1) at code 0, the highest over corners")
    put("gm_max", gm[slowest, 15]["gm"] * 1e6, "uS", slowest, "(5) with (1) at code 15, the lowest over corners")
    put("gm_ratio", gm["tt", 15]["gm"] / gm["tt", 0]["gm"], "", "tt", "(5) with (1): gm at code 15 over code 0")

    peak = spec["linearity"]["range_mv"] / 1000
    errors = {corner: budgets.linearity(sizes, kit, corner, 8, peak)[1] for corner in CORNERS}
    worst = max(errors, key=errors.get)
    put("lin_err_pct", errors[worst], "%", worst,
        f"(10) over +-{peak * 1000:g} mV at code 8 from the tables' transfer, the largest over corners")

    noise = {corner: budgets.noise(budgets.operating_point(sizes, kit, corner, 8))[1] for corner in CORNERS}
    worst = max(noise, key=noise.get)
    put("vn_1mhz_nv", noise[worst], "nV/rtHz", worst,
        "every device's thermal (tables' gamma) and flicker noise at the short, over gm of (5), the largest over corners")

    bands = {corner: bandwidth.predict(sizes, kit, corner) for corner in CORNERS}
    corner = bandwidth_corner(bands)
    band = bands[corner]
    model = "the bandwidth model (doc/sizer.md): the half circuit of s1, n3 and d5 from the tables"
    if band["bw_mhz"] is None:
        put("bw_mhz", bandwidth.HERTZ[-1] / 1e6, "MHz", corner,
            f"{model}; the magnitude of Gm stays above the -3 dB line up to the end of the sweep at every corner, so the "
            "figure is a bound")
        figures["bw_mhz"]["beyond"] = True
    else:
        put("bw_mhz", band["bw_mhz"], "MHz", corner,
            f"{model}, the lowest -3 dB frequency over corners; the outputs' pole on 0.5 pF lies at "
            f"{output_pole(sizes, kit, corner) / 1e3:.0f} kHz, under the plateau that the bandwidth is taken from")
    if band["bw1db_mhz"] is not None:
        put("bw1db_mhz", band["bw1db_mhz"], "MHz", corner, f"{model}, at the corner of bw_mhz")
    if band["shelf_pct"] is not None:
        put("shelf_pct", band["shelf_pct"], "%", corner,
            f"{model}: the least magnitude of Gm from the -1 dB point to 1 GHz over the plateau, at the corner of bw_mhz")
    put("exph_10mhz_deg", band["exph_10mhz_deg"], "deg", corner,
        f"{model}: phase lag at 10 MHz against 1 kHz, at the corner of bw_mhz")

    point = budgets.operating_point(sizes, kit, "ff_cold", 15)
    rows, _ = budgets.supply(point, 0.0)
    total = sum(row["ua"] for row in rows)
    put("idd_max_ua", total, "uA", "ff_cold",
        "sum of the branches at code 15 (the bias amplifier's allowance left out, as in the tune bench)")

    margins = {(corner, code): sizer.cmfb_loop(spec, sizes, corner, code)["pm_deg"] for corner in CORNERS
               for code in (0, 15)}
    corner, code = min(margins, key=margins.get)
    put("pm_deg", margins[corner, code], "deg", corner,
        f"two-pole model of the common-mode loop (doc/cmfb_sky130.md) at code {code}, the least over corners and codes")

    ranges = {}
    for corner in CORNERS:
        amplitude = vmax(sizes, kit, corner)
        rms = noise_rms(budgets.operating_point(sizes, kit, corner, 8))
        ranges[corner] = (20 * math.log10(amplitude / math.sqrt(2) / rms), amplitude, rms)
    worst = min(ranges, key=lambda corner: ranges[corner][0])
    db, amplitude, rms = ranges[worst]
    put("dr_db", db, "dB", worst,
        f"(12): {amplitude / math.sqrt(2) * 1e3:.0f} mV rms at 1 % THD over {rms * 1e6:.0f} uV rms from 1 kHz "
        "to 20 MHz, the least over corners")
    return figures


def report(kit, figures):
    lines = [f"<!-- generated by gortunesizer predict {kit} from design/{kit}/sizes.json and the gm/ID tables; "
             "do not edit -->", "", f"# Predicted figures of gm_cell on {kit}", "",
             "Equations of *Tunable bipolar OTA and OTA-C filter* in the cell's terms: (1) gm_L = 1 / (R1 + 2/gm1) "
             "with R1 = R1a + R1b; (5) gm = gm_L gm5 / gm3; (6) gm = (1 / R1)(I5 / I0); (10) the linearity error; "
             "(12) DR = 20 log(V_max / v_n). M1 and M2 sit in wells tied to their sources, so the body factor "
             "of equation (1) is 1. Every figure comes from the sizes and the gm/ID tables; none is simulated.", "", "| figure | corner | predicted | equation |", "|---|---|---|---|"]
    for name, figure in figures.items():
        value = ("beyond " if figure.get("beyond") else "") + f"{figure['value']:.4g} {figure['unit']}"
        lines.append(f"| {name} | {figure['corner']} | {value} | {figure['equation']} |")
    return "\n".join(lines) + "\n"


def write(kit, figures):
    path = ROOT / f"design/{kit}/predicted.md"
    part = path.with_suffix(".md.part")
    try:
        part.write_text(report(kit, figures))
        return sizer.replace_if_changed(part, path)
    finally:
        part.unlink(missing_ok=True)
