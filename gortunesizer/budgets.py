"""Operating point, noise, current and headroom budgets of gm_cell from the gm/ID tables alone."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import gmid, kits
from .corners import ROOT
from .netlist import resistor_length
from .sizes import SizesError, load as load_sizes
from .spec import SpecError, load as load_spec

HERTZ = 1e6          # both kits: the spec's noise frequency
# sizes.json type to table device of each kit
TABLE_DEVICES = {kit: {"nfet": kits.fact(kit, "nfet_table"), "pfet": kits.fact(kit, "pfet_table"),
                       "res": kits.fact(kit, "resistor")} for kit in ("sky130", "sg13g2")}
# kits the sizer and the predictor take; SG13G2 joins when its cell is sized
MODELS = {kit: TABLE_DEVICES[kit] for kit in ("sky130",)}
FORMS = ("folded", "series")
ITERATIONS = 8       # both kits: solver steps, not a property of the devices
SETTLED = 1e-9       # V, both kits: an iteration that moves no node by more has settled


class BudgetError(ValueError):
    pass


# DEVICES FROM THE TABLES
def table_point(table, model, l_um, vds, vsb, **given):
    """A table point with VDS held on the grid and VSB above zero. The tables end at VSB 0.8 V, under the
    source of a series-form follower on SKY130, so the last grid step is carried on straight there."""
    vds = min(max(vds, float(table.vds[0])), float(table.vds[-1]))
    vsb = max(vsb, 0.0)
    top = float(table.vsb[-1])
    if vsb <= top:
        return table.lookup(model, l_um, vds, vsb, **given)
    below = float(table.vsb[-2])
    low, high = (table.lookup(model, l_um, vds, edge, **given) for edge in (below, top))
    step = (vsb - below) / (top - below)
    return {key: low[key] + step * (high[key] - low[key]) for key in low}


class Device:
    """One schematic device of sizes.json (count units of nf fingers) at one drain current."""

    def __init__(self, table, kit, name, size, current, vds, vsb):
        self.name, self.size = name, size
        self.model = TABLE_DEVICES[kit][size["type"]]
        width_um = size["w"] * size["nf"]
        self.count = size["count"]
        self.unit_current = current / self.count
        self.point = table_point(table, self.model, size["l"], vds, vsb, id_w=self.unit_current / (width_um * 1e-6))
        self.current = current
        self.gm = self.point["gm_id"] * current
        self.gds = self.point["gds_id"] * current
        self.vgs = self.point["vgs"]
        self.vdsat = self.point["vdsat"]
        self.vds = vds
        self.cgg = self.point["cgg_w"] * width_um * 1e-6 * self.count

    def drain_noise(self, kelvin):
        """Drain noise current density of all units, thermal and flicker, in A^2/Hz."""
        thermal = 4 * gmid.BOLTZMANN * kelvin * self.point["gamma"] * self.gm
        flicker = self.point["flicker"] * self.unit_current ** 2 * self.count
        return thermal, flicker


def _resistor(table, kit, size, segments=None):
    part = table.resistor(TABLE_DEVICES[kit]["res"], size["w"])
    segment = part["sheet_ohm"] * size["l"] / size["w"] + 2 * part["head_ohm"]
    return segment * (size["segments"] if segments is None else segments)


def _clamp(value, table):
    return min(max(value, table.vds[0]), table.vds[-1])


class Figures(dict):
    """Figures of one operating point. A figure that only the folded form has raises BudgetError in another
    form, with the reason, where a plain KeyError would hide what went wrong."""

    def __init__(self, values, form, absent):
        super().__init__(values)
        self.form, self.absent = form, absent

    def __missing__(self, key):
        if key in self.absent:
            raise BudgetError(f"{key} has no meaning in the {self.form} form: {self.absent[key]}")
        raise KeyError(key)


def _form(sizes):
    form = sizes.get("form", "folded")
    if form not in FORMS:
        raise BudgetError(f"form '{form}' has no operating point in the budgets (known: {', '.join(FORMS)})")
    return form


def _check_mirrors(devices):
    for copy, reference in (("M11", "MB1"), ("M12", "MB2"), ("M17", "MB2")):
        a, b = devices[copy], devices[reference]
        if a["l"] != b["l"] or a["type"] != b["type"]:
            raise BudgetError(f"{copy} and {reference} are not one mirror (type or length differ)")


def _diode(table, kit, name, size, current, vsb=0.0):
    device = Device(table, kit, name, size, current, table.vdd / 2, vsb)
    for _ in range(ITERATIONS):
        last = device.vgs
        device = Device(table, kit, name, size, current, _clamp(device.vgs, table), vsb)
        if abs(device.vgs - last) < SETTLED:
            break
    return device


def _mirror(table, kit, size, vgs, vds):
    # a copy at its own VDS, which sets how far its current departs from the ratio
    width = size["w"] * size["nf"] * size["count"] * 1e-6
    return table.lookup(TABLE_DEVICES[kit][size["type"]], size["l"], _clamp(vds, table), 0.0, vgs=vgs)["id_w"] * width


# OPERATING POINT
def operating_point(sizes, kit, corner, code, r1_scale=1.0):
    """Node voltages, currents and small-signal figures of the cell at one corner and code."""
    if _form(sizes) == "series":
        return _series_point(sizes, kit, corner, code, r1_scale)
    table = gmid.load(kit, corner)
    vdd = table.vdd
    devices = sizes["devices"]
    references = sizes["references"]
    vicm, vcm = sizes["vicm"], sizes["vcm"]
    _check_mirrors(devices)

    # references
    rb_size = {"w": devices["R1a"]["w"], "l": resistor_length(kit, devices["R1a"]["w"],
                                                            references["vref_v"] / (references["ib1_ua"] * 1e-6)),
               "segments": 1}
    rb = _resistor(table, kit, rb_size)
    ib1_pin = references["vref_v"] / rb
    ib2_pin = (references["ib2_base_units"] + code) * references["ib2_unit_ua"] * 1e-6
    ibc = references["ibc_ua"] * 1e-6
    r1 = _resistor(table, kit, devices["R1a"]) * r1_scale
    r2 = _resistor(table, kit, devices["R2"])

    def diode(name, current, vsb=0.0):
        return _diode(table, kit, name, devices[name], current, vsb)

    def mirror(name, vgs, vds):
        return _mirror(table, kit, devices[name], vgs, vds)

    mb1, mb2, mc2 = diode("MB1", ib1_pin), diode("MB2", ib2_pin), diode("MC2", ibc)
    nbc = mc2.vgs
    mc1 = diode("MC1", ibc, nbc)
    v_ibc = nbc + mc1.vgs

    # input stack: tail 1, M1, R1, the diode M3 on the lift R2, M5 on tail 2, the cascode and the load
    c1, t2, tc = vdd / 2, 0.2, 0.2
    m1 = Device(table, kit, "M1", devices["M1"], 1e-6, vdd / 2, 0.0)
    m5 = Device(table, kit, "M5", devices["M5"], 1e-6, vdd / 2, 0.3)
    m7 = Device(table, kit, "M7", devices["M7"], 1e-6, vdd / 2, 0.5)
    m13 = Device(table, kit, "M13", devices["M13"], 1e-6, vdd / 2, 0.3)
    m19 = diode("M19", 1e-6)
    last = None
    for _ in range(ITERATIONS):
        tail1 = mirror("M11", mb1.vgs, vdd - c1)
        tail2 = mirror("M12", mb2.vgs, t2)
        cmfb_tail = mirror("M17", mb2.vgs, tc)
        i0, i5 = tail1 / 2, tail2 / 2
        t1 = 2 * i0 * r2
        m3 = diode("M3", i0, t1)
        n3 = t1 + m3.vgs
        s1 = vicm + m1.vgs
        m1 = Device(table, kit, "M1", devices["M1"], i0, _clamp(s1 - n3, table), 0.0)
        s1 = vicm + m1.vgs
        c1 = s1 + i0 * r1
        d5 = v_ibc - m7.vgs
        m5 = Device(table, kit, "M5", devices["M5"], i5, _clamp(d5 - t2, table), _clamp(t2, table))
        m7 = Device(table, kit, "M7", devices["M7"], i5, _clamp(vcm - d5, table), _clamp(d5, table))
        t2 = n3 - m5.vgs
        m19 = diode("M19", cmfb_tail)
        m13 = Device(table, kit, "M13", devices["M13"], cmfb_tail / 2, _clamp(vdd - m19.vgs - tc, table), _clamp(tc, table))
        tc = vcm - m13.vgs
        state = (c1, t2, tc, n3, s1, m7.vgs)
        if last is not None and max(abs(a - b) for a, b in zip(state, last)) < SETTLED:
            break
        last = state
    d5 = v_ibc - m7.vgs
    m11 = Device(table, kit, "M11", devices["M11"], tail1, _clamp(vdd - c1, table), 0.0)
    m12 = Device(table, kit, "M12", devices["M12"], tail2, _clamp(t2, table), 0.0)
    m17 = Device(table, kit, "M17", devices["M17"], cmfb_tail, _clamp(tc, table), 0.0)
    m9 = Device(table, kit, "M9", devices["M9"], i5, _clamp(vdd - vcm, table), 0.0)

    named = {device.name: device for device in (mb1, mb2, mc1, mc2, m1, m3, m5, m7, m9, m11, m12, m13, m17, m19)}
    nodes = {"ib1": vdd - mb1.vgs, "ib2": mb2.vgs, "ibc": v_ibc, "nbc": nbc, "s1": s1, "c1": c1, "t1": t1,
             "n3": n3, "t2": t2, "d5": d5, "outp": vcm, "cmfb_i": vdd - m9.vgs, "tc1": tc, "x": vdd - m19.vgs}
    ratio_gm = m5.gm / m3.gm
    gm = ratio_gm / (2 * (r1 + 1 / m1.gm))
    currents = {"tail 1 (M11)": tail1, "ib1 diode (MB1)": ib1_pin, "tail 2 (M12)": tail2, "ib2 diode (MB2)": ib2_pin,
                "common-mode tails (M17, M18)": 2 * cmfb_tail, "cascode bias (MC1, MC2)": ibc,
                "iref": references["iref_ua"] * 1e-6}
    return {"kit": kit, "form": "folded", "corner": corner, "code": code, "vdd": vdd,
            "celsius": table.meta["sweep"]["celsius"], "devices": named, "nodes": nodes, "currents": currents,
            "r1": r1, "r2": r2, "rb": rb, "gm": gm, "gm_ratio": ratio_gm, "i0": i0, "i5": i5,
            "r1_share": r1 / (r1 + 1 / m1.gm)}


SERIES_ABSENT = {
    "r2": "the diodes M3 and M4 sit on tail 1 itself, with no R2",
    "c1": "R1a and R1b run from s1 and s2 to n3 and n4 and share no node",
}


def body_gm(table, device, vds, vsb, step=0.05):
    """Body transconductance of all units, from the tables' current at the device's VGS on either side of VSB."""
    size = device.size
    width = size["w"] * size["nf"] * size["count"] * 1e-6
    low, high = max(vsb - step, table.vsb[0]), min(vsb + step, table.vsb[-1])
    current = [table.lookup(device.model, size["l"], vds, bias, vgs=device.vgs)["id_w"] * width for bias in (low, high)]
    return (current[0] - current[1]) / (high - low)


def _series_point(sizes, kit, corner, code, r1_scale):
    """The series form: NMOS followers M1 and M2, R1 from their sources to the diodes M3 and M4, and an
    NMOS tail 1 on t1. The input and output stacks are solved by forms.Cell with the same I-V laws."""
    from . import forms  # forms reads this module as it loads

    table = gmid.load(kit, corner)
    vdd = table.vdd
    devices = sizes["devices"]
    vicm, vcm = sizes["vicm"], sizes["vcm"]
    _check_mirrors(devices)

    # what forms.Cell reads of a spec, from the kit alone, so that the point depends on the sizes and the
    # tables only; the linear range sets the margins of the windows, which the point does not use
    devices_of = TABLE_DEVICES[kit]
    spec = {"kit": kit, "supply": {"vdd_v": kits.fact(kit, "vdd_v")}, "linearity": {"range_mv": 0.0},
            "devices": {"nmos": devices_of["nfet"], "pmos": devices_of["pfet"], "resistor": devices_of["res"]}}
    try:
        cell = forms.Cell(spec, sizes, corner, code)
        cell.r1 *= r1_scale
        stack = cell.stack(vicm, vcm)
    except forms.FormError as error:
        raise BudgetError(f"series form at {corner}, code {code}: {error}") from None
    nodes, i0, i5, r1 = stack["nodes"], stack["i0"], stack["i5"], cell.r1

    # Cell holds each VDS on the tables' grid, so a drain under its source would pass unseen
    for name in ("M11", "M1", "M3", "M5", "M7", "M12", "M9"):
        vds = stack["devices"][name].vds
        if vds <= 0:
            raise BudgetError(f"series form at {corner}, code {code}: {name} has {1000 * vds:.0f} mV of VDS, so the "
                              f"stack has no operating point at vicm {vicm:g} V, vcm {vcm:g} V")

    # stack devices again as Device objects, at the currents and voltages that the stack solved
    named = {name: Device(table, kit, name, devices[name], device.current, device.vds, device.vsb)
             for name, device in stack["devices"].items()}
    m1, m3, m5, m9 = named["M1"], named["M3"], named["M5"], named["M9"]

    # common-mode loop, as in the folded form
    tc = 0.2
    for _ in range(ITERATIONS):
        cmfb_tail = _mirror(table, kit, devices["M17"], named["MB2"].vgs, tc)
        m19 = _diode(table, kit, "M19", devices["M19"], cmfb_tail)
        m13 = Device(table, kit, "M13", devices["M13"], cmfb_tail / 2, _clamp(vdd - m19.vgs - tc, table),
                     _clamp(tc, table))
        last, tc = tc, vcm - m13.vgs
        if abs(tc - last) < SETTLED:
            break
    named["M13"], named["M19"] = m13, m19
    named["M17"] = Device(table, kit, "M17", devices["M17"], cmfb_tail, _clamp(tc, table), 0.0)

    tail1, tail2 = named["M11"].current, named["M12"].current
    points = {"ib1": named["MB1"].vgs, "ib2": named["MB2"].vgs, "ibc": nodes["ibc"], "nbc": nodes["nbc"],
              "s1": nodes["s1"], "n3": nodes["n3"], "t1": nodes["t1"], "t2": nodes["t2"], "d5": nodes["d5"],
              "outp": vcm, "cmfb_i": vdd - m9.vgs, "tc1": tc, "x": vdd - m19.vgs}
    currents = {"tail 1 (M11)": tail1, "ib1 diode (MB1)": cell.ib1, "tail 2 (M12)": tail2,
                "ib2 diode (MB2)": cell.ib2, "common-mode tails (M17, M18)": 2 * cmfb_tail,
                "cascode bias (MC1, MC2)": cell.ibc, "iref": sizes["references"]["iref_ua"] * 1e-6}

    # equation (5) with (1), where each side's degeneration is R1 + 1/gm3 under the source of M1, counted
    # (1 + gmb1/gm1) times because M1's bulk sits on vss while s1 follows the input, plus 1/gm1
    body = 1 + body_gm(table, m1, m1.vds, nodes["s1"]) / m1.gm
    degeneration = body * (r1 + 1 / m3.gm) + 1 / m1.gm
    ratio_gm = m5.gm / m3.gm
    rb = forms.resistance(table, forms.models(spec)["resistor"], forms.rb_size(spec, sizes))
    return Figures({"kit": kit, "form": "series", "corner": corner, "code": code, "vdd": vdd,
                    "celsius": table.meta["sweep"]["celsius"], "devices": named,
                    "nodes": Figures(points, "series", SERIES_ABSENT), "currents": currents, "r1": r1, "rb": rb,
                    "gm": ratio_gm / (2 * degeneration), "gm_ratio": ratio_gm, "i0": i0, "i5": i5,
                    "body_factor": body, "r1_share": body * r1 / degeneration}, "series", SERIES_ABSENT)


# LARGE-SIGNAL TRANSFER
class Law:
    """VGS against drain current of one device at a fixed VDS and VSB, inverted once on a fine grid."""

    def __init__(self, table, kit, size, vds, vsb):
        model = TABLE_DEVICES[kit][size["type"]]
        curves = table.curves(model, size["l"], _clamp(vds, table), _clamp(vsb, table))
        start = gmid.branch(curves["id_w"], rising=True)
        fine = np.linspace(table.vgs[start], table.vgs[-1], 4000)
        self.log_current = PchipInterpolator(table.vgs, curves["id_w"])(fine) + math.log(
            size["w"] * size["nf"] * size["count"] * 1e-6)
        self.vgs = fine

    def __call__(self, current):
        return np.interp(np.log(current), self.log_current, self.vgs)


def transfer(sizes, kit, corner, code, inputs):
    """Shorted output current against the differential input, from the tables' I-V laws: the degenerated
    input pair on tail 1, the diodes M3 and M4 on their common source, and M5 and M6 on tail 2."""
    if _form(sizes) != "folded":
        raise BudgetError(f"the large-signal transfer of the {sizes['form']} form has no meaning here: it splits "
                          "tail 1 at c1 through M1, M2 and R1 of the folded form")
    point = operating_point(sizes, kit, corner, code)
    table = gmid.load(kit, corner)
    devices, nodes = sizes["devices"], point["nodes"]
    i0, i5, r1 = point["i0"], point["i5"], point["r1"]
    m1 = Law(table, kit, devices["M1"], nodes["s1"] - nodes["n3"], 0.0)
    m3 = Law(table, kit, devices["M3"], nodes["n3"] - nodes["t1"], nodes["t1"])
    m5 = Law(table, kit, devices["M5"], nodes["d5"] - nodes["t2"], nodes["t2"])
    # tail 1 splits so that both halves reach c1: VSG1 + i R1 on each side, apart by vid. Each stage is
    # worked out on a fine grid of its current split and inverted by interpolation.
    grid = np.linspace(-0.999, 0.999, 8001)
    delta = grid * i0
    vid = (m1(i0 - delta) + (i0 - delta) * r1) - (m1(i0 + delta) + (i0 + delta) * r1)
    inputs = np.asarray(inputs, float)
    if np.any(inputs < vid[-1]) or np.any(inputs > vid[0]):
        raise BudgetError(f"an input of {np.max(np.abs(inputs)):g} V steers all of tail 1 at {corner}")
    delta = np.interp(inputs, vid[::-1], delta[::-1])
    # a positive input raises the current of M2 and so the diode M4
    drive = m3(i0 - delta) - m3(i0 + delta)
    split = grid * i5
    reach = m5(i5 + split) - m5(i5 - split)
    if np.any(drive < reach[0]) or np.any(drive > reach[-1]):
        raise BudgetError(f"the diode drive steers all of tail 2 at {corner}")
    return point, np.interp(drive, reach, split)


def linearity(sizes, kit, corner, code=8, peak=0.15):
    """Equation (10) as the dc bench takes it: gm(0) from +-1 mV and the largest error over 5 mV to peak."""
    steps = np.round(np.arange(-peak, peak + 1e-9, 0.005), 6)
    steps = steps[np.abs(steps) >= 0.005 - 1e-9]
    _, out = transfer(sizes, kit, corner, code, np.concatenate([[-0.001, 0.0, 0.001], steps]))
    near, current = out[:3], out[3:]
    gm0 = (near[2] - near[0]) / 0.002
    error = 100 * (current - near[1] - gm0 * steps) / (gm0 * steps)
    return gm0, float(np.max(np.abs(error)))


# BUDGETS
def noise(point):
    """Each device's noise at the short-circuit output and referred to the input, at 1 MHz."""
    if point.get("form") == "series":
        raise BudgetError("the noise gains of the folded form have no meaning in the series form, "
                          "where M1, M3 and R1 share one degeneration of R1 + 1/gm1 + 1/gm3")
    kelvin = point["celsius"] + 273.15
    devices = point["devices"]
    m1, m3, m5, m7 = devices["M1"], devices["M3"], devices["M5"], devices["M7"]
    ratio = point["gm_ratio"]
    degeneration = 1 + m1.gm * point["r1"]
    # amplitude from a drain noise current to i_out through the 0 V short, which halves it
    factors = {
        "M5": 0.5, "M6": 0.5,
        "M3": ratio / 2, "M4": ratio / 2,
        "M1": ratio / (2 * degeneration), "M2": ratio / (2 * degeneration),
        "M9": 0.5, "M10": 0.5,
        "M7": 0.5 / (1 + m7.gm / m5.gds), "M8": 0.5 / (1 + m7.gm / m5.gds),
    }
    sources = {"M1": m1, "M2": m1, "M3": m3, "M4": m3, "M5": m5, "M6": m5, "M7": m7, "M8": m7,
               "M9": devices["M9"], "M10": devices["M9"]}
    rows = []
    for name, factor in factors.items():
        thermal, flicker = sources[name].drain_noise(kelvin)
        rows.append({"device": name, "thermal": thermal * factor ** 2, "flicker": flicker * factor ** 2})
    resistor = 4 * gmid.BOLTZMANN * kelvin / point["r1"]
    factor = ratio * m1.gm * point["r1"] / (2 * degeneration)
    for name in ("R1a", "R1b"):
        rows.append({"device": name, "thermal": resistor * factor ** 2, "flicker": 0.0})
    for row in rows:
        row["output"] = row["thermal"] + row["flicker"]
        row["input_nv"] = math.sqrt(row["output"]) / point["gm"] * 1e9
    total = math.sqrt(sum(row["output"] for row in rows)) / point["gm"] * 1e9
    return rows, total


def headroom(point):
    """VDS less VDSAT of each stacked device, in volts."""
    devices = point["devices"]
    out = []
    for name in ("M11", "M1", "M3", "M5", "M12", "M7", "M9", "M13", "M17"):
        device = devices[name]
        out.append({"device": name, "vds": device.vds, "vdsat": device.vdsat, "margin": device.vds - device.vdsat})
    return out


def supply(point, allowance_ua):
    rows = [{"branch": name, "ua": value * 1e6} for name, value in point["currents"].items()]
    rows.append({"branch": "bias block amplifier (allowance)", "ua": allowance_ua})
    return rows, sum(row["ua"] for row in rows)


def r1_halved(sizes, kit, corners):
    """gm at code 0 with R1a and R1b halved, at every corner: row 1 fails where it is over the target."""
    return {corner: operating_point(sizes, kit, corner, 0, r1_scale=0.5)["gm"] for corner in corners}


# REPORT
def report(kit, sizes_path=None, choices=None):
    """design/KIT/budgets.md as gortunesizer size writes it: its choices, then the budgets of the sizes."""
    lines = [f"<!-- generated by gortunesizer size {kit} from specs/{kit}.toml and the gm/ID tables; do not edit -->",
             "", f"# Sizes and budgets of gm_cell on {kit}", ""]
    if choices:
        lines += ["## Choices of the sizer", "", "Each choice with the figure that decided it, from the tables "
                  "alone, in the order the sizer takes them.", "", "```"] + list(choices) + ["```", ""]
    return "\n".join(lines) + "\n" + budget_tables(kit, sizes_path)


def budget_tables(kit, sizes_path=None):
    """The budgets of one sizes file, as sections of budgets.md."""
    sizes_path = Path(sizes_path or ROOT / f"design/{kit}/sizes.json")
    sizes = load_sizes(sizes_path, kit)
    spec = load_spec(kit)
    names = list(gmid.corners(kit))
    target = spec["gain"]["gm_us"]
    lines = []

    point = operating_point(sizes, kit, "ss_hot", 8)
    rows, total = noise(point)
    lines += ["## Noise at ss_hot, code 8, 1 MHz", "",
              f"gm {point['gm'] * 1e6:.1f} uS from equation (5) with the tables' gm5 / gm3. Thermal noise from the "
              "tables' gamma, flicker from their flicker figure, each device's drain noise carried to the short-circuit "
              "output. The tails, R2, the references and the common-mode loop carry common-mode noise only and are left out.",
              "", "| device | thermal (pA/rtHz at the output) | flicker (pA/rtHz) | input (nV/rtHz) |", "|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['device']} | {math.sqrt(row['thermal']) * 1e12:.2f} | {math.sqrt(row['flicker']) * 1e12:.2f} "
                     f"| {row['input_nv']:.1f} |")
    lines += [f"| total | | | {total:.1f} |", "", f"Row noise asks {spec['noise']['input_nv']:g} nV/rtHz.", ""]

    point = operating_point(sizes, kit, "ff_cold", 15)
    rows, total = supply(point, spec["current"]["bias_amplifier_ua"])
    lines += ["## Supply current at ff_cold, code 15", "", "| branch | uA |", "|---|---|"]
    lines += [f"| {row['branch']} | {row['ua']:.1f} |" for row in rows]
    lines += [f"| total | {total:.1f} |", "", f"Row supply_current asks {spec['current']['supply_ua']:g} uA at most.", ""]

    point = operating_point(sizes, kit, "ss_cold", 8)
    lines += ["## Headroom at ss_cold, code 8", "", "| device | VDS (V) | VDSAT (V) | margin (mV) |", "|---|---|---|---|"]
    lines += [f"| {row['device']} | {row['vds']:.3f} | {row['vdsat']:.3f} | {1000 * row['margin']:.0f} |"
              for row in headroom(point)]
    lines += ["", "| node | V |", "|---|---|"] + [f"| {name} | {value:.3f} |" for name, value in point["nodes"].items()]
    lines.append("")

    lines += ["## Linearity and gm from the large-signal transfer", "",
              f"The input pair, the diodes and the outer pair solved with the tables' I-V laws over +-"
              f"{spec['linearity']['range_mv']:g} mV at code 8, and equation (10) taken as the dc bench takes it.", "",
              "| corner | gm(0) at code 8 (uS) | error (%) |", "|---|---|---|"]
    for corner in names:
        gm0, error = linearity(sizes, kit, corner, 8, spec["linearity"]["range_mv"] / 1000)
        lines.append(f"| {corner} | {gm0 * 1e6:.1f} | {error:.2f} |")
    lines += ["", f"Row linearity asks {spec['linearity']['error_pct']:g} % at most.", ""]

    shares = {corner: operating_point(sizes, kit, corner, 15)["r1_share"] for corner in names}
    halved = r1_halved(sizes, kit, names)
    lines += ["## R1 share and the halved R1", "", "| corner | R1 / (R1 + 1/gm1), code 15 | gm at code 0, R1 halved (uS) |",
              "|---|---|---|"]
    lines += [f"| {corner} | {shares[corner]:.3f} | {halved[corner] * 1e6:.1f} |" for corner in names]
    least = min(halved, key=halved.get)
    lines += ["", f"Row tune_low_end fails with R1 halved wherever gm at code 0 exceeds {target:g} uS. The least margin is "
              f"{halved[least] * 1e6 - target:+.1f} uS at {least}.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gortunesizer.budgets")
    parser.add_argument("kit")
    parser.add_argument("--sizes", help="sizes file (default: design/KIT/sizes.json)")
    parser.add_argument("--forms", action="store_true", help="the stacks of every form instead (gortunesizer.forms)")
    args = parser.parse_args(argv)
    if args.forms:
        from . import forms
        return forms.main([args.kit] + (["--sizes", args.sizes] if args.sizes else []))
    try:
        if args.kit not in MODELS:
            raise BudgetError(f"unknown kit '{args.kit}' (known: {', '.join(MODELS)})")
        text = budget_tables(args.kit, args.sizes)
    except (BudgetError, SizesError, SpecError, gmid.GmidError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
