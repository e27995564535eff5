"""Small-signal Gm of the folded gm_cell against frequency, and the ac bench's four figures of it."""

import math

import numpy as np

# the ac bench's sweep and the points it reads
HERTZ = np.logspace(3, 10, 1401)
PLATEAU_FROM, PLATEAU_TO = 1e5, 1e7
SHELF_TO = 1e9
PHASE_AT = 1e7
LEVELS_DB = {"bw_mhz": -3.0103, "bw1db_mhz": -1.0}


class BandwidthError(ValueError):
    pass


PARTS = {
    "M1": ("count", "gm", "gds", "cgg", "cgd", "cdg", "cdd"),
    "M3": ("count", "gm", "gds", "cgg", "cgd", "cdg", "cdd"),
    "M5": ("count", "gm", "cgg", "cdg", "cdd"),
    "M7": ("gm", "gmbs", "gds", "css"),
}


def _parts(parts):
    for device, names in PARTS.items():
        if device not in parts:
            raise BandwidthError(f"no small-signal figures of {device}")
        for name in names:
            value = parts[device].get(name)
            if value is None or not math.isfinite(value):
                raise BandwidthError(f"{device}: figure '{name}' is missing or not a number")
    if not parts.get("r1", 0) > 0:
        raise BandwidthError("R1 of one side is missing or not positive")


def response(parts, hertz=HERTZ):
    """Shorted-output current of one half against its gate voltage, complex, at each frequency.

    Each device's figures are those of one unit: its gm, gds and its capacitances as charge derivatives
    C_xy = dQx/dVy, overlaps and junctions included, so that cdg and cgd are negative. M1's well is its
    source s1; R1 runs from s1 to c1, and c1, t1 and t2 are held by the other half. n3 carries M1's drain,
    the diode M3 and the gates of M5. d5 is the source of the cascode M7, whose current is the output."""
    _parts(parts)
    m1, m3, m5, m7 = (parts[name] for name in ("M1", "M3", "M5", "M7"))
    s = 2j * math.pi * np.asarray(hertz, float)

    # M1: drain and gate currents as a_g vg + a_n vn + a_1 v1, with s1 and the well together
    a_g = m1["count"] * (m1["gm"] + s * m1["cdg"])
    a_n = m1["count"] * (m1["gds"] + s * m1["cdd"])
    b_g = m1["count"] * s * m1["cgg"]
    b_n = m1["count"] * s * m1["cgd"]
    a_1, b_1 = -(a_g + a_n), -(b_g + b_n)

    diode = m3["cgg"] + m3["cgd"] + m3["cdg"] + m3["cdd"]
    y3 = m3["count"] * (m3["gm"] + m3["gds"] + s * diode) + m5["count"] * s * m5["cgg"]

    # s1: the current into R1 is what the device takes from it; n3: M1's drain current into the diode.
    # The two node equations [[p, q], [u, v]] [v1, vn] = [e, f] at every frequency at once, by Cramer's rule.
    p, q = 1 / parts["r1"] - a_1 - b_1, -(a_n + b_n)
    u, v = a_1, a_n + y3
    e, f = a_g + b_g, -a_g
    vn = (p * f - u * e) / (p * v - q * u)

    drain = m5["count"] * (m5["gm"] + s * m5["cdg"]) * vn
    conductance = m7["gm"] + m7["gmbs"] + m7["gds"]
    load = m5["count"] * m5["cdd"] + m7["css"]
    return drain * (m7["gm"] + m7["gmbs"]) / (conductance + s * load)


def figures(hertz, current):
    """The ac bench's figures of one curve: -3 dB and -1 dB points above the plateau (None where |Gm| stays
    above the level to the end of the sweep), the shelf past the -1 dB point up to 1 GHz in % of the plateau,
    and the phase lag at 10 MHz against the first point."""
    hertz = np.asarray(hertz, float)
    current = np.asarray(current, complex)
    if len(hertz) != len(current) or len(hertz) < 3 or np.any(np.diff(hertz) <= 0):
        raise BandwidthError("the curve needs three or more points at rising frequencies")
    if hertz[0] > PLATEAU_FROM or hertz[-1] < PHASE_AT:
        raise BandwidthError(f"the curve must run from {PLATEAU_FROM:g} Hz or less to {PHASE_AT:g} Hz or more")
    magnitude = np.abs(current)
    band = (hertz >= PLATEAU_FROM) & (hertz <= PLATEAU_TO)
    at = int(np.flatnonzero(band)[np.argmax(magnitude[band])])
    top = magnitude[at]
    if not top > 0:
        raise BandwidthError("the curve has no plateau")

    out = {"plateau": float(top)}
    for name, level_db in LEVELS_DB.items():
        level = top * 10 ** (level_db / 20)
        out[name] = None
        for k in range(at + 1, len(hertz)):
            if magnitude[k] < level:
                ratio = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
                out[name] = float(hertz[k - 1] * (hertz[k] / hertz[k - 1]) ** ratio / 1e6)
                break

    out["shelf_pct"] = None
    if out["bw1db_mhz"] is not None and out["bw1db_mhz"] * 1e6 <= SHELF_TO and hertz[-1] >= SHELF_TO / 1.000001:
        window = (hertz >= out["bw1db_mhz"] * 1e6) & (hertz <= SHELF_TO * 1.000001)
        least = min(magnitude[window].min(), top * 10 ** (-1 / 20)) if window.any() else top * 10 ** (-1 / 20)
        out["shelf_pct"] = float(100 * least / top)

    phase = np.unwrap(np.angle(current))
    lag = np.degrees(phase[0] - phase)
    out["exph_10mhz_deg"] = float(np.interp(math.log(PHASE_AT), np.log(hertz), lag))
    return out


# PARTS FROM THE TABLES
def _unit(table, device, reverse_drain, reverse_source=None):
    """One unit's small-signal figures at the bias of budgets.Device `device`, as response() takes them."""
    point, size = device.point, device.size
    scale = size["w"] * size["nf"] * 1e-6
    cgdo = point["cgdo_w"] * scale
    drain = table.junction(device.model, size["w"] * size["nf"], size["nf"], max(reverse_drain, 0.0), "drain")
    unit = {
        "count": device.count,
        "gm": device.gm / device.count,
        "gds": device.gds / device.count,
        "cgg": point["cgg_w"] * scale,
        "cgd": -point["cgd_w"] * scale,
        "cdg": point["cdg_w"] * scale - cgdo,
        "cdd": point["cdd_w"] * scale + cgdo + drain,
    }
    if reverse_source is not None:
        source = table.junction(device.model, size["w"] * size["nf"], size["nf"], max(reverse_source, 0.0), "source")
        unit["css"] = (-point["csg_w"] + point["cgso_w"]) * scale + source
    return unit


def parts_of(point, sizes, table):
    """The figures that response() takes, from one operating point of budgets.operating_point."""
    if point.get("form") == "series":
        from .budgets import BudgetError
        raise BudgetError("the small-signal network of bandwidth.response is the folded form's (M1 drain on n3, "
                          "R1 to c1) and has no meaning in the series form")
    from .budgets import body_gm
    devices, nodes = point["devices"], point["nodes"]
    m1, m3, m5, m7 = (devices[name] for name in ("M1", "M3", "M5", "M7"))
    parts = {
        "r1": point["r1"],
        # M1's drain junction faces its own well, which sits on s1
        "M1": _unit(table, m1, nodes["s1"] - nodes["n3"]),
        "M3": _unit(table, m3, nodes["n3"]),
        "M5": _unit(table, m5, nodes["d5"]),
    }
    cascode = _unit(table, m7, nodes["outp"], nodes["d5"])
    parts["M7"] = {"gm": m7.gm, "gds": m7.gds, "css": cascode["css"],
                   "gmbs": body_gm(table, m7, m7.vds, nodes["d5"])}
    return parts


def of_point(point, sizes, table):
    """The ac bench's figures of the cell at one operating point of budgets.operating_point."""
    return figures(HERTZ, response(parts_of(point, sizes, table)))


def predict(sizes, kit, corner, code=8):
    """The ac bench's figures of the cell at one corner, from the tables alone."""
    from . import budgets, gmid
    return of_point(budgets.operating_point(sizes, kit, corner, code), sizes, gmid.load(kit, corner))


# OFF THE CLIFF
LINE_PCT = 100 * 10 ** (LEVELS_DB["bw_mhz"] / 20)


def side(shelf_pct, distance_db):
    """'above' or 'below' where the shelf lies at least distance_db from the -3 dB line, else None. A curve
    with no shelf up to 1 GHz (shelf_pct None) stays within 1 dB of its plateau there, so it lies above."""
    if shelf_pct is None:
        return "above"
    if not math.isfinite(shelf_pct):
        raise BandwidthError(f"the shelf {shelf_pct} is not a number")
    if shelf_pct >= LINE_PCT * 10 ** (distance_db / 20):
        return "above"
    if shelf_pct <= LINE_PCT / 10 ** (distance_db / 20):
        return "below"
    return None
