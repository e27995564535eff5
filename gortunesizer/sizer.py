"""gortunesizer size: the folded gm_cell of one kit from its spec file and the gm/ID tables alone.

The sizer picks, in this order, the form and vicm, Ib1 and the ratio r, R1, the DAC base and unit, and the
inversion level and length of M3 to M6, then sizes every other group by the rules below. Every figure it
decides by comes from budgets.operating_point and budgets.linearity on the tables, never from a simulation.
"""

import concurrent.futures
import json
import math
import os
from pathlib import Path

from . import bandwidth as bandwidth_model, budgets, cmfb_hand, gmid
from .corners import ROOT
from .kits import fact
from .sizes import RESISTORS, TRANSISTORS, check as check_sizes
from .spec import load as load_spec, path_of

# MARGINS, each the gap between a budget and the RC-extracted cell that the carried cell showed
# (tests/test_budgets.py and the CI run of the carried cell; doc/sizer.md gives the figures). The gaps were
# measured on SKY130, and SG13G2 takes them as they are until a cell of its own has been extracted.
GM_TOP = 0.09        # both kits: gm at code 15 at the slowest corner; SKY130's tables read 4 to 5 % over the
                     # schematic, extraction 2 % under it
GM_BOTTOM = 0.05     # both kits: gm at code 0 at the fastest corner, under the target
SPAN = 0.03          # both kits: tuning span at tt, over the row
SUPPLY = 0.01        # both kits: supply current at ff_cold and code 15, under the row
LINEARITY = 0.9      # both kits: worst predicted equation (10) error, as a share of the row
SHARE = 0.76         # both kits: least R1 share at code 15 (design review DR-4 asks 0.75)
HEADROOM = 0.06      # both kits: V of VDS less VDSAT for tail 1 at ss_cold and for M1 at the hot corners (the
                     # vicm window), M1's at the lower input of a full-range signal
TAIL2 = 0.03         # both kits: V of VDS less VDSAT for tail 2 at code 15 at the slow corners (sets R2)
STACK = 0.05         # both kits: V of VDS less VDSAT for M5 and M7 at every corner
BANDWIDTH = 1.15     # both kits: the -3 dB frequency of the bandwidth model over the row at every corner where |Gm|
                     # crosses the line below 10 GHz; the extracted SKY130 cell's -1 dB point lay down to 0.874
                     # of the schematic's (ff_hot), and 1 / 0.874 is 1.144
SHELF_DB = 1.0       # both kits: dB between the model's shelf of |Gm| and the -3 dB line at every corner, all on one
                     # side, so that the row's figure can't jump across the line (design review DR-14)
PHASE = 15.0         # both kits: deg of hand phase margin of the common-mode loop over the row (SKY130's
                     # extraction cost 5 to 6 deg)

# RULES for the groups that no row decides alone, each the choice of the form and noise studies on SKY130.
# Counts, ratios, widest widths and lengths hold on both kits. A level set by the headroom of the 1.8 V
# supply is SKY130's alone, and SG13G2 at 1.2 V takes its own in the next step.
MIRROR = 16          # both kits: tail units per reference unit, design review DR-9 asks 1:10 or more
L_TAIL = 1.0         # both kits: a length of both kits' tables
TAIL1_GM_ID = 10.5   # SKY130 only: pfet tail 1 at tt, code 8, VDSAT about 0.17 V under the 0.4 V that vdd - c1
                     # leaves at 1.8 V
TAIL2_GM_ID = 14.5   # SKY130 only: nfet tail 2, VDSAT about 0.11 V under the lift of R2, at the foot of the
                     # stack under the 0.9 V of vcm
TAIL_UNIT_UM = 8.0   # both kits: widest unit of a tail
L_CASCODE = 0.5      # both kits: a length of both kits' tables
CASCODE_GM_ID = 15.5 # SKY130 only: M7, M8 at tt, code 8, VDSAT about 0.1 V above d5 in the stack under the
                     # 0.9 V of vcm
FINGER_UM = 5.0      # both kits: widest finger of M1 and M2
IBC_UA = 2.0         # both kits: cascode and CMFB bias reference, a small share of the current row
BIAS_GM_ID = 21.0    # both kits: MC1, MC2 near weak inversion, since d5 sits low above tail 2 on either supply
L_LOAD = 1.0         # both kits: loads at 2 um cost the CMFB loop 50 deg in the noise study
LOAD_GM_ID = 8.7     # SKY130 only: M9, M10 at tt, code 8, strong inversion for their noise in the 0.9 V
                     # between vdd and vcm
LOAD_UNITS = 8       # both kits: M9 units per M20, the CMFB mirror ratio
L_CMFB = 0.5         # both kits: a length of both kits' tables
CMFB_GM_ID = 20.0    # both kits: M13 to M16 at tt, code 8, near weak inversion
L_PLATE = 2.0        # both kits: Miller plates M21 to M24, five fingers each
PLATE_FINGERS = 5    # both kits
INPUT_GAIN = 40.0    # both kits: least gm/gds of M1 at tt, because its drain moves with the signal
INPUT_FINGERS = 5    # both kits
INPUT_UNITS_MOST = 16  # both kits: units of M1 in its array at most, for the area of the input pair
CORE_UNIT_UM = 7.5   # both kits: widest unit of M3 to M6
R1_SEGMENTS = 4      # both kits: R1a and R1b each, for their ABBA array
VCM_SHARE = 0.5      # SKY130 only: vcm at half the supply, which leaves the 1.8 V cell 0.7 to 1.44 V of
                     # output window at every corner
VCM_IN_WINDOW = ("sg13g2",)  # kits whose vcm sits in the middle of the form's vcm windows, on a 10 mV
                     # step: at 1.2 V tail 2, M5 and the cascode M7 need more than half the supply below vcm

# the inversion levels and lengths of M3 to M6 the sizer tries (gm/ID at tt, code 8); both kits, since the
# search and its steps are the same on either
CORE_LENGTHS = (1.0, 1.5, 2.0)
CORE_GM_ID = (18.0, 16.0, 14.0, 12.0)
D_START, D_STEP, D_FINE, D_MAX = 0.5, 0.05, 0.0125, 1.2
PASSES = 2
BASE_MOST = 64
POINTS_KEPT = 1000   # operating points kept before the store starts afresh, about twice a knob's search

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")  # both kits: the five corners of both kits' tables
SLOW, HOT = ("ss_cold", "ss_hot"), ("ss_hot", "ff_hot")


class SizerError(ValueError):
    pass


class Infeasible(Exception):
    """One knob of the search that can't meet a row; row names it as the limits file does."""

    def __init__(self, row, text, stage=0):
        super().__init__(text)
        self.row, self.text, self.stage = row, text, stage


def _round(value, step):
    return round(round(value / step) * step, 6)


def _even(value, least=2):
    return max(least, 2 * round(value / 2))


# TABLE RULES
def _width(kit, corner, device, l_um, vds, vsb, current, gm_id):
    """Total width in um that carries `current` at `gm_id`."""
    return _width_on(gmid.load(kit, corner), kit, device, l_um, vds, vsb, current, gm_id)


def _width_on(table, kit, device, l_um, vds, vsb, current, gm_id):
    point = table.lookup(budgets.MODELS[kit][device], l_um, vds, vsb, gm_id=gm_id)
    return current / point["id_w"] * 1e6


def _fingers(kit, total_um, even=False):
    """w and nf for one unit of total_um: the most fingers (an even count where the row shares the source at
    both ends) that are still as wide as the kit's least unit, on a 0.05 um grid."""
    least = fact(kit, "row_least_um")
    step = 2 if even else 1
    nf = max(step, step * math.floor(total_um / least / step))
    return max(least, _round(total_um / nf, 0.05)), nf


def _unit(kit, total_um, count):
    return max(fact(kit, "row_least_um"), _round(total_um / count, 0.05))


def _resistance(kit, corner, size):
    return budgets._resistor(gmid.load(kit, corner), kit, size)


def _segment_length(kit, ohms):
    """Length of one R1 segment of the kit's R1 width for `ohms` at tt, from the tables' sheet and head."""
    width = fact(kit, "r1_width_um")
    part = gmid.load(kit, "tt").resistor(budgets.MODELS[kit]["res"], width)
    return _round((ohms - 2 * part["head_ohm"]) * width / part["sheet_ohm"], 0.01)


# ASSEMBLY
def assemble(spec, p):
    """sizes.json of one set of choices p, every rule group sized from the tables at tt and code 8."""
    kit, vdd = spec["kit"], spec["supply"]["vdd_v"]
    i0 = MIRROR * p["ib1_ua"] * 1e-6 / 2
    ib2 = (p["base"] + 8) * p["unit_ua"] * 1e-6
    i5 = MIRROR * ib2 / 2
    d = {}

    def put(name, kind, w, l, nf=1, count=1):
        d[name] = {"type": kind, "w": w, "l": l, "nf": nf, "count": count}

    w1, nf1 = p["m1_w"], INPUT_FINGERS
    put("M1", "pfet", w1, p["m1_l"], nf1, p["m1_count"])
    put("M2", "pfet", w1, p["m1_l"], nf1, p["m1_count"])
    for name, count in (("M3", p["c3"]), ("M4", p["c3"]), ("M5", p["c5"]), ("M6", p["c5"])):
        put(name, "nfet", p["w3"], p["l3"], 1, count)
    # the cascode row has room for the source and drain nets of M7 and M8 only with an even finger count
    w7, nf7 = _fingers(kit, _width(kit, "tt", "nfet", L_CASCODE, vdd / 4, 0.3, i5, CASCODE_GM_ID), even=True)
    put("M7", "nfet", w7, L_CASCODE, nf7)
    put("M8", "nfet", w7, L_CASCODE, nf7)
    w9 = _unit(kit, _width(kit, "tt", "pfet", L_LOAD, vdd / 2, 0.0, i5, LOAD_GM_ID), LOAD_UNITS)
    put("M9", "pfet", w9, L_LOAD, 1, LOAD_UNITS)
    put("M10", "pfet", w9, L_LOAD, 1, LOAD_UNITS)
    w11 = _unit(kit, _width(kit, "tt", "pfet", L_TAIL, vdd / 4, 0.0, 2 * i0, TAIL1_GM_ID), MIRROR)
    w12 = _unit(kit, _width(kit, "tt", "nfet", L_TAIL, 0.2, 0.0, 2 * i5, TAIL2_GM_ID), MIRROR)
    for name, w in (("w11", w11), ("w12", w12)):
        if w > TAIL_UNIT_UM:
            raise Infeasible("supply_current", f"a tail unit of {w:.2f} um is wider than {TAIL_UNIT_UM:g} um")
    put("M11", "pfet", w11, L_TAIL, 1, MIRROR)
    put("M12", "nfet", w12, L_TAIL, 1, MIRROR)
    w13 = _unit(kit, _width(kit, "tt", "nfet", L_CMFB, vdd / 4, 0.2, ib2 / 2, CMFB_GM_ID), 1)
    for name in ("M13", "M14", "M15", "M16"):
        put(name, "nfet", w13, L_CMFB)
    for name in ("M17", "M18", "MB2"):
        put(name, "nfet", w12, L_TAIL)
    for name in ("M19", "M20"):
        put(name, "pfet", w9, L_LOAD)
    for name in ("M21", "M22", "M23", "M24"):
        put(name, "pfet", p["plate_w"], L_PLATE, PLATE_FINGERS)
    hold = fact(kit, "hold")
    for name in ("M25", "M26"):
        put(name, "pfet", hold["w"], hold["l"])
    put("MB1", "pfet", w11, L_TAIL)
    # MC1 and MC2 share the cascode row, whose units the layout draws at one finger width
    nc = max(1, round(_width(kit, "tt", "nfet", L_CASCODE, vdd / 4, 0.0, IBC_UA * 1e-6, BIAS_GM_ID) / w7))
    put("MC1", "nfet", w7, L_CASCODE, nc)
    put("MC2", "nfet", w7, L_CASCODE, nc)
    resistor, width = fact(kit, "resistor"), fact(kit, "r1_width_um")
    d["R1a"] = {"type": resistor, "w": width, "l": p["r1_l"], "segments": R1_SEGMENTS}
    d["R1b"] = dict(d["R1a"])
    d["R2"] = {"type": resistor, "w": width, "l": p["r1_l"], "segments": p["r2_segments"]}
    d = {name: d[name] for name in TRANSISTORS + RESISTORS["folded"]}
    return {
        "status": f"written by gortunesizer size {kit} from specs/{kit}.toml and the gm/ID tables; do not edit",
        "kit": kit, "form": "folded", "vicm": p["vicm"], "vcm": _round(VCM_SHARE * vdd, 0.01),
        "references": {"ib1_ua": p["ib1_ua"], "ib2_unit_ua": p["unit_ua"], "ib2_base_units": p["base"],
                       "ibc_ua": IBC_UA, "iref_ua": spec["references"]["iref_ua"],
                       "vref_v": spec["references"]["vref_v"]},
        "devices": d,
    }


_POINTS = {}


def _op(spec, sizes, corner, code, r1_scale=1.0):
    # the steps ask for the same point of the same sizes again and again; the table is part of the key,
    # so a table read afresh is never answered from a point of the old one
    kit = spec["kit"]
    key = (gmid.load(kit, corner), code, r1_scale, json.dumps(sizes, sort_keys=True))
    point = _POINTS.get(key)
    if point is None:
        try:
            point = budgets.operating_point(sizes, kit, corner, code, r1_scale)
        except gmid.GridError as error:
            raise Infeasible("headroom", f"an operating point leaves the tables ({error})") from None
        if len(_POINTS) >= POINTS_KEPT:
            _POINTS.clear()
        _POINTS[key] = point
    return point


def _supply(spec, sizes):
    point = _op(spec, sizes, "ff_cold", 15)
    return budgets.supply(point, spec["current"]["bias_amplifier_ua"])[1]


# THE STEPS
def _ib1(spec, p, figures):
    """Ib1 as large as the current row allows at ff_cold and code 15, with the bias allowance: the budget
    is linear in Ib1, so two points give it."""
    limit = spec["current"]["supply_ua"] * (1 - SUPPLY)
    first = p["ib1_ua"]
    second = _round(first * 1.25, 0.01)
    low = _supply(spec, assemble(spec, dict(p, ib1_ua=first)))
    high = _supply(spec, assemble(spec, dict(p, ib1_ua=second)))
    ib1 = first + (limit - low) * (second - first) / (high - low)
    if ib1 < 0.5:
        raise Infeasible("supply_current", f"tail 2 and the fixed branches leave Ib1 {ib1:.2f} uA at ff_cold, "
                         f"code 15, for the {limit:.1f} uA the row allows")
    ib1 = math.floor(ib1 * 100) / 100
    for _ in range(3):
        total = _supply(spec, assemble(spec, dict(p, ib1_ua=ib1)))
        if total <= limit:
            break
        ib1 = round(ib1 - 0.01, 2)
    p["ib1_ua"] = ib1
    figures["supply_ua"] = total
    figures["supply_limit_ua"] = limit


def _core(spec, p, figures):
    """Counts and unit width of M3 to M6 at one density at mid-tune."""
    kit = spec["kit"]
    i0 = MIRROR * p["ib1_ua"] * 1e-6 / 2
    i5 = MIRROR * (p["base"] + 8) * p["unit_ua"] * 1e-6 / 2
    total = _width(kit, "tt", "nfet", p["l3"], spec["supply"]["vdd_v"] / 2, 0.2, i0, p["gm_id3"])
    least = _even(math.ceil(total / CORE_UNIT_UM - 1e-9), 2)
    least = least if least * CORE_UNIT_UM >= total else least + 2
    most = max(least, 2 * math.floor(total / fact(kit, "row_least_um") / 2))
    ratio = i5 / i0
    best = None
    for c3 in range(least, most + 1, 2):
        c5 = _even(c3 * ratio)
        error = abs(c5 / c3 / ratio - 1)
        if best is None or error < best[2] - 1e-9:
            best = (c3, c5, error)
    c3, c5, error = best
    p["c3"], p["c5"], p["w3"] = c3, c5, _unit(kit, total, c3)
    figures["density_error"] = error
    figures["ratio_8"] = ratio


def _currents(spec, p, figures=None):
    """i0 at code 15 at every corner: Ib1 follows vref over Rb, so it moves with the corner."""
    sizes = assemble(spec, p)
    return {corner: _op(spec, sizes, corner, 15)["i0"] for corner in CORNERS}


def _input(spec, p, figures, currents):
    """M1: the shortest length with gm/gds of INPUT_GAIN at tt, and the width that keeps the R1 share at
    every corner for the present R1. False where no length does, M1 then left as it was."""
    kit = spec["kit"]
    tables = {corner: gmid.load(kit, corner) for corner in CORNERS}
    table = tables["tt"]
    pfet = budgets.MODELS[kit]["pfet"]
    least = fact(kit, "row_least_um")
    r1 = {corner: _resistance(kit, corner, {"w": fact(kit, "r1_width_um"), "l": p["r1_l"], "segments": R1_SEGMENTS})
          for corner in CORNERS}
    for length in table.l_um:
        need = 0.0
        for corner in CORNERS:
            i0 = currents[corner]
            gm1 = SHARE / (1 - SHARE) / r1[corner]
            try:
                need = max(need, _width_on(tables[corner], kit, "pfet", float(length), 0.3, 0.0, i0, gm1 / i0))
            except gmid.GridError:
                need = math.inf
                break
        if not math.isfinite(need):
            continue
        count = _even(math.ceil(need / (INPUT_FINGERS * FINGER_UM) - 1e-9), 2)
        if count > INPUT_UNITS_MOST:
            continue
        w = round(max(least, math.ceil(need / (count * INPUT_FINGERS) / 0.05 - 1e-9) * 0.05), 2)
        point = table.lookup(pfet, float(length), 0.3, 0.0, id_w=currents["tt"] / (w * INPUT_FINGERS * count * 1e-6))
        if point["gm_id"] / point["gds_id"] >= INPUT_GAIN:
            p["m1_l"], p["m1_w"], p["m1_count"] = float(length), w, count
            figures["input_gain"] = point["gm_id"] / point["gds_id"]
            figures["input_gm_id"] = point["gm_id"]
            return True
    return False


def _gm15(spec, sizes):
    values = {corner: _op(spec, sizes, corner, 15)["gm"] for corner in CORNERS}
    slowest = min(values, key=values.get)
    return slowest, values[slowest]


def _r1(spec, p, figures, currents):
    """R1 for gm at code 15 of the target plus GM_TOP at the slowest corner, M1 resized for the share at
    each step. 1/gm is close to linear in the length of R1, so a secant on it settles in a few steps."""
    kit, target = spec["kit"], spec["gain"]["gm_us"] * 1e-6 * (1 + GM_TOP)
    corner = p.get("slowest", "ss_hot")

    def gm_at(length, where):
        q = dict(p, r1_l=length)
        placed = _input(spec, q, figures, currents)
        return _op(spec, assemble(spec, q), where, 15)["gm"], q, placed

    for _ in range(2):
        length = p["r1_l"]
        gm, q, placed = gm_at(length, corner)
        ohms = _resistance(kit, "tt", {"w": fact(kit, "r1_width_um"), "l": length, "segments": R1_SEGMENTS})
        # a first step from equation (5): 1/gm moves by 2 R1 / r
        slope = 2 * ohms / length / max(q["c5"] / q["c3"], 0.5)
        for _ in range(8):
            new = _round(length + (1 / target - 1 / gm) / slope, 0.01)
            if new < 1.0:
                raise Infeasible("tune_high_end", f"gm at code 15 reaches only {gm * 1e6:.1f} uS at {corner} "
                                 "with R1 at its shortest segment")
            if new == length:
                break
            gm_new, q_new, placed = gm_at(new, corner)
            if gm_new != gm:
                slope = (1 / gm_new - 1 / gm) / (new - length)
            length, gm, q = new, gm_new, q_new
        p.update(r1_l=length, m1_l=q["m1_l"], m1_w=q["m1_w"], m1_count=q["m1_count"])
        slowest, least = _gm15(spec, assemble(spec, p))
        if slowest == corner:
            break
        corner = slowest
    # the 0.01 um step rounds gm; keep the longest length that clears the target at every corner
    while least < target:
        p["r1_l"] = _round(p["r1_l"] - 0.01, 0.01)
        if p["r1_l"] < 1.0:
            raise Infeasible("tune_high_end", f"gm at code 15 reaches only {least * 1e6:.1f} uS at {slowest} "
                             "with R1 at its shortest segment")
        placed = _input(spec, p, figures, currents)
        slowest, least = _gm15(spec, assemble(spec, p))
    p["slowest"] = slowest
    figures["gm15_corner"], figures["gm15_us"] = slowest, least * 1e6
    figures["placed"] = placed


def _r2(spec, p, figures):
    """The fewest R2 segments that keep tail 2 TAIL2 above VDSAT at code 15 at the slow corners. The lift
    t1 needed comes from one operating point per corner, since t2 = t1 + VGS3 - VGS5."""
    kit = spec["kit"]
    sizes = assemble(spec, p)
    need = 0.0
    for corner in SLOW:
        point = _op(spec, sizes, corner, 15)
        m3, m5, m12 = (point["devices"][name] for name in ("M3", "M5", "M12"))
        lift = m12.vdsat + TAIL2 - (m3.vgs - m5.vgs)
        segment = _resistance(kit, corner, {"w": fact(kit, "r1_width_um"), "l": p["r1_l"], "segments": 1})
        need = max(need, lift / (2 * point["i0"] * segment))
    segments = max(1, math.ceil(need - 1e-9))
    for _ in range(2 * R1_SEGMENTS):
        sizes = assemble(spec, dict(p, r2_segments=segments))
        margins = {}
        for corner in SLOW:
            m12 = _op(spec, sizes, corner, 15)["devices"]["M12"]
            margins[corner] = m12.vds - m12.vdsat
        worst = min(margins, key=margins.get)
        if margins[worst] >= TAIL2:
            break
        segments += 1
    else:
        raise Infeasible("headroom", f"tail 2 keeps only {1000 * margins[worst]:.0f} mV at code 15 at {worst}")
    if segments > 2 * R1_SEGMENTS:
        raise Infeasible("headroom", f"tail 2 needs {segments} segments of R2")
    p["r2_segments"] = segments
    figures["tail2_margin"], figures["tail2_corner"] = margins[worst], worst


def _window(spec, p, figures):
    """vicm window: tail 1 keeps HEADROOM at ss_cold (top), M1 keeps HEADROOM at the hot corners (bottom).
    Both margins move one for one with vicm, so one point at the present vicm gives the window."""
    sizes = assemble(spec, p)
    vdd = spec["supply"]["vdd_v"]
    top, bottom = math.inf, -math.inf
    for corner, code in (("ss_cold", 15), ("ss_cold", 0)):
        point = _op(spec, sizes, corner, code)
        m11 = point["devices"]["M11"]
        top = min(top, p["vicm"] + (m11.vds - m11.vdsat) - HEADROOM)
    # M1's source follows its input, so the lower input of a full-range signal takes half the range off its VSD
    swing = spec["linearity"]["range_mv"] / 2000
    for corner in HOT:
        for code in (0, 15):
            point = _op(spec, sizes, corner, code)
            m1 = point["devices"]["M1"]
            bottom = max(bottom, p["vicm"] - (m1.vds - m1.vdsat) + HEADROOM + swing)
    rails = (0.1, vdd * (1 - spec["supply"]["tolerance"]) - 0.1)
    low, high = max(bottom, rails[0]), min(top, rails[1])
    figures["window"] = (low, high)
    if high < low:
        raise Infeasible("headroom", f"the input window is empty: {low:.3f} to {high:.3f} V")
    # the target is vicm = vcm, so the top of the window, on a 10 mV step
    p["vicm"] = math.floor(high * 100 + 1e-6) / 100


def _base(spec, p, figures):
    """The largest base B with the span at tt and gm at code 0 at the fastest corner in their margins,
    the current at code 15 held."""
    target = spec["gain"]["gm_us"] * 1e-6
    span_least = spec["gain"]["tuning_ratio"] * (1 + SPAN)
    top_ua = (p["base"] + 15) * p["unit_ua"]

    def trial(base):
        q = dict(p, base=base, unit_ua=_round(top_ua / (base + 15), 0.001))
        sizes = assemble(spec, q)
        gm0 = {corner: _op(spec, sizes, corner, 0)["gm"] for corner in CORNERS}
        span = _op(spec, sizes, "tt", 15)["gm"] / gm0["tt"]
        fastest = max(gm0, key=gm0.get)
        ok = span >= span_least and gm0[fastest] <= target * (1 - GM_BOTTOM)
        return ok, q, span, fastest, gm0[fastest]

    base = p["base"]
    best = trial(base)
    if best[0]:
        while base < BASE_MOST:
            higher = trial(base + 1)
            if not higher[0]:
                break
            base, best = base + 1, higher
    while not best[0]:
        base -= 1
        if base < 1:
            raise Infeasible("tune_span", f"base 1 gives a span of {best[2]:.3f} at tt and {best[4] * 1e6:.1f} uS "
                             f"at code 0 at {best[3]}")
        best = trial(base)
    _, q, span, fastest, gm0 = best
    p["base"], p["unit_ua"] = q["base"], q["unit_ua"]
    figures["span"], figures["gm0_corner"], figures["gm0_us"] = span, fastest, gm0 * 1e6


def _plates(spec, p, figures):
    """Width of the Miller plates M21 to M24 for a hand phase margin of the row plus PHASE at tt, code 15."""
    kit = spec["kit"]
    need = spec["cmfb"]["phase_margin_deg"] + PHASE
    sizes = assemble(spec, p)
    point = _op(spec, sizes, "tt", 15)
    for width in [_round(0.5 * step, 0.05) for step in range(2, 41)]:
        sizes["devices"]["M21"]["w"] = width
        hand = cmfb_loop(spec, sizes, "tt", 15, point)
        if hand["pm_deg"] >= need:
            p["plate_w"] = width
            figures["cmfb"] = hand
            return
    raise Infeasible("cmfb_phase_margin", f"no plate width up to 20 um gives {need:g} deg in the two-pole formulas")


def cmfb_loop(spec, sizes, corner, code, point=None):
    """The hand two-pole figures of doc/cmfb_sky130.md with every gm and capacitance from the tables.
    The tables hold no junction capacitance, so capbd of each device is taken as its gate-drain part."""
    kit = spec["kit"]
    point = point or _op(spec, sizes, corner, code)
    table = gmid.load(kit, corner)
    devices = point["devices"]
    d = sizes["devices"]
    m9 = devices["M9"]
    m13, m19, m7 = devices["M13"], devices["M19"], devices["M7"]

    def unit(device, size):
        return device.point["cgg_w"] * size["w"] * size["nf"] * 1e-6, device.point["cgd_w"] * size["w"] * size["nf"] * 1e-6

    cgg9, cgd9 = unit(m9, d["M9"])
    cgg13, cgd13 = unit(m13, d["M13"])
    cgg20, cgd20 = unit(m19, d["M19"])
    _, cgd7 = unit(m7, d["M7"])
    pfet = budgets.MODELS[kit]["pfet"]
    longest = float(table.l_um[-1])
    # a plate has its source, drain and well joined, so its channel sits at one potential: the least VDS
    # of the tables, in strong inversion, gives the oxide capacitance per area (in saturation it is 2/3)
    strong = table.lookup(pfet, longest, float(table.vds[0]), 0.0, vgs=table.vdd)
    per_area = strong["cgg_w"] / (longest * 1e-6)
    plate = per_area * d["M21"]["w"] * d["M21"]["nf"] * 1e-6 * d["M21"]["l"] * 1e-6
    hold = per_area * d["M25"]["w"] * 1e-6 * d["M25"]["l"] * 1e-6
    figures = {"gm13": m13.gm, "gm20": m19.gm, "cgg13": cgg13, "cgg9": cgg9, "cgg20": cgg20,
               "capbd7": cgd7, "capbd9": cgd9, "capbd14": cgd13, "capbd16": cgd13, "capbd20": cgd20,
               "cgg21": plate, "cgg23": plate, "cgg25": hold}
    return cmfb_hand.loop(figures, d["M9"]["count"], d["M9"]["count"])


def bandwidth(spec, sizes, corner, code=8):
    """The ac bench's four figures of the bandwidth model (gortunesizer/bandwidth.py) at one corner."""
    kit = spec["kit"]
    try:
        return bandwidth_model.of_point(_op(spec, sizes, corner, code), sizes, gmid.load(kit, corner))
    except (bandwidth_model.BandwidthError, gmid.GridError, ValueError) as error:
        raise Infeasible("bandwidth", f"the bandwidth model can't be solved at {corner} ({error})") from None


def _bands(spec, sizes):
    """The model's figures at every corner, with the side and the first miss of bandwidth_rule."""
    bands = {corner: bandwidth(spec, sizes, corner) for corner in CORNERS}
    return (bands, *bandwidth_rule(spec, bands))


def bandwidth_rule(spec, bands):
    """The side of the -3 dB line that every corner's shelf lies on, at least SHELF_DB from it ('above' or
    'below'; None on a miss), and the text of the first miss: a shelf within SHELF_DB of the line, shelves on
    both sides, a -3 dB frequency under BANDWIDTH times the row, or a row past the 1 GHz up to which the
    model reads the shelf."""
    least = spec["load"]["bandwidth_mhz"] * BANDWIDTH
    if least > bandwidth_model.SHELF_TO / 1e6:
        return None, (f"the row times {BANDWIDTH:g}, {least:.0f} MHz, lies past the "
                      f"{bandwidth_model.SHELF_TO / 1e6:.0f} MHz up to which the bandwidth model reads the shelf")
    sides = {}
    for corner in CORNERS:
        shelf = bands[corner]["shelf_pct"]
        try:
            sides[corner] = bandwidth_model.side(shelf, SHELF_DB)
        except bandwidth_model.BandwidthError as error:
            raise Infeasible("bandwidth", f"{corner}: {error}") from None
        if sides[corner] is None:
            return None, (f"shelf {shelf:.2f} % at {corner} lies within {SHELF_DB:g} dB of the -3 dB line "
                          f"({bandwidth_model.LINE_PCT / 10 ** (SHELF_DB / 20):.2f} to "
                          f"{bandwidth_model.LINE_PCT * 10 ** (SHELF_DB / 20):.2f} %)")
    if len(set(sides.values())) > 1:
        above = [corner for corner in CORNERS if sides[corner] == "above"]
        below = [corner for corner in CORNERS if sides[corner] == "below"]
        return None, f"shelf above the -3 dB line at {', '.join(above)} and below it at {', '.join(below)}"
    for corner in CORNERS:
        found = bands[corner]["bw_mhz"]
        if found is not None and found < least - 1e-9:
            return None, f"-3 dB at {found:.2f} MHz at {corner}, under {least:.2f} MHz"
    return sides[CORNERS[0]], None


def _stack(spec, sizes):
    """Least VDS less VDSAT of M5 and M7 over corners and codes."""
    worst = (math.inf, None)
    for corner in CORNERS:
        for code in (0, 15):
            point = _op(spec, sizes, corner, code)
            for name in ("M5", "M7"):
                device = point["devices"][name]
                worst = min(worst, (device.vds - device.vdsat, f"{name} at {corner}, code {code}"),
                            key=lambda item: item[0])
    return worst


def _linearity(spec, sizes):
    peak = spec["linearity"]["range_mv"] / 1000
    errors = {}
    for corner in CORNERS:
        try:
            errors[corner] = budgets.linearity(sizes, spec["kit"], corner, 8, peak)[1]
        except (gmid.GridError, ValueError) as error:
            raise Infeasible("linearity", f"the transfer can't be solved at {corner} ({error})") from None
    worst = max(errors, key=errors.get)
    return worst, errors[worst]


def _solve(spec, knob, d_volts, start=None):
    """Every choice for one inversion level and length of M3 to M6 and one degeneration voltage D, from the
    choices of another D where given."""
    l3, gm_id3 = knob
    target = spec["gain"]["gm_us"] * 1e-6
    i5_top = d_volts * target * (1 + GM_TOP)
    if start is not None:
        return _passes(spec, dict(start, unit_ua=_round(2 * i5_top / (MIRROR * (start["base"] + 15)) * 1e6, 0.001)),
                       d_volts, i5_top)
    # neutral first guesses, each replaced in the first pass
    p = {"l3": l3, "gm_id3": gm_id3, "vicm": 0.2, "base": 20, "r2_segments": 2, "plate_w": 4.0,
         "m1_l": 1.0, "m1_w": FINGER_UM, "m1_count": 2, "c3": 4, "c5": 4, "w3": CORE_UNIT_UM}
    p["unit_ua"] = _round(2 * i5_top / (MIRROR * (p["base"] + 15)) * 1e6, 0.001)
    # a first guess of Ib1 from the row less tail 2 and the allowance, and of R1 from equation (5)
    spare = spec["current"]["supply_ua"] * 1e-6 - 2 * i5_top * (1 + 2 / MIRROR) - 20e-6
    p["ib1_ua"] = _round(max(spare, 20e-6) / (1.2 * (MIRROR + 1)) * 1e6, 0.01)
    i0 = MIRROR * p["ib1_ua"] * 1e-6 / 2
    ratio = i5_top * (p["base"] + 8) / (p["base"] + 15) / i0
    p["r1_l"] = _segment_length(spec["kit"], SHARE * ratio / (2 * target * (1 + GM_TOP)) / R1_SEGMENTS)
    return _passes(spec, p, d_volts, i5_top)


def _passes(spec, p, d_volts, i5_top):
    """PASSES passes of the steps in their order, then R1 and Ib1 once more for the last changes."""
    figures = {}

    def step(stage, function, *args):
        # the stage says how far an attempt came, for the row a spec can't meet
        try:
            return function(spec, p, figures, *args)
        except Infeasible as error:
            error.stage = stage
            raise

    for loop in range(PASSES):
        step(1, _ib1)
        step(1, _core)
        currents = step(2, _currents)
        step(2, _r1, currents)
        step(3, _r2)
        step(4, _window)
        step(5, _base)
    step(1, _ib1)
    step(1, _core)
    step(2, _r1, step(2, _currents))
    if not figures["placed"]:
        raise Infeasible("tune_low_end", f"no length of M1 keeps the R1 share at {SHARE:g} with gm/gds of "
                         f"{INPUT_GAIN:g} (design review DR-4)", 6)
    step(7, _plates)
    sizes = assemble(spec, p)
    figures["d_volts"] = d_volts
    figures["i5_top_ua"] = i5_top * 1e6
    # the last R1 and Ib1 may leave the span, gm at code 0 and the supply current where the rows are
    figures["supply_ua"] = _supply(spec, sizes)
    return p, sizes, figures


def _evaluate(spec, sizes, figures):
    """The rows the sizer holds, from the budgets."""
    figures["lin_corner"], figures["lin_pct"] = _linearity(spec, sizes)
    figures["bands"], figures["side"], figures["bandwidth_miss"] = _bands(spec, sizes)
    figures["stack_margin"], figures["stack_where"] = _stack(spec, sizes)
    noise_point = _op(spec, sizes, "ss_hot", 8)
    figures["noise_rows"], figures["noise_nv"] = budgets.noise(noise_point)
    figures["shares"] = {corner: _op(spec, sizes, corner, 15)["r1_share"] for corner in CORNERS}
    gm0 = {corner: _op(spec, sizes, corner, 0)["gm"] for corner in CORNERS}
    figures["gm0_corner"] = max(gm0, key=gm0.get)
    figures["gm0_us"] = gm0[figures["gm0_corner"]] * 1e6
    figures["span"] = _op(spec, sizes, "tt", 15)["gm"] / gm0["tt"]
    return figures


def _check(spec, figures):
    """The first held row the figures miss, or None."""
    target = spec["gain"]["gm_us"]
    if figures["supply_ua"] > spec["current"]["supply_ua"] * (1 - SUPPLY) + 1e-9:
        return "supply_current", f"{figures['supply_ua']:.1f} uA at ff_cold, code 15"
    if figures["gm15_us"] < target * (1 + GM_TOP) - 1e-9:
        return "tune_high_end", f"gm at code 15 {figures['gm15_us']:.1f} uS at {figures['gm15_corner']}"
    if figures["gm0_us"] > target * (1 - GM_BOTTOM) + 1e-9:
        return "tune_low_end", f"gm at code 0 {figures['gm0_us']:.1f} uS at {figures['gm0_corner']}"
    if figures["span"] < spec["gain"]["tuning_ratio"] * (1 + SPAN) - 1e-9:
        return "tune_span", f"span {figures['span']:.3f} at tt"
    if figures["lin_pct"] > spec["linearity"]["error_pct"] * LINEARITY:
        return "linearity", (f"equation (10) error {figures['lin_pct']:.2f} % at {figures['lin_corner']} over "
                             f"{spec['linearity']['error_pct'] * LINEARITY:.2f} %")
    if figures["bandwidth_miss"]:
        return "bandwidth", figures["bandwidth_miss"]
    if figures["stack_margin"] < STACK:
        return "headroom", f"{figures['stack_where']} keeps {1000 * figures['stack_margin']:.0f} mV"
    least = min(figures["shares"].values())
    if least < SHARE - 0.005:
        return "tune_low_end", f"R1 share {least:.3f} under {SHARE:g}"
    return None


def _attempt(spec, knob, d_volts, start=None):
    try:
        p, sizes, figures = _solve(spec, knob, d_volts, start)
    except Infeasible as error:
        return (error.row, error.text, error.stage), None
    try:
        _evaluate(spec, sizes, figures)
    except Infeasible as error:
        return (error.row, error.text, 8), None
    miss = _check(spec, figures)
    if miss:
        miss = (*miss, 10 + CHECKED.index(miss[0]))
    return miss, (p, sizes, figures)


def _start(result):
    return None if result is None else result[0]


def search_one(kit, spec_path, knob):
    """The least D, on a D_FINE step, that meets every held row for one knob; run in a worker. D rises in
    D_STEP steps from D_START to the first that meets them, and is then bisected down."""
    spec = load_spec(kit, spec_path)
    tried = []
    low, best = None, None
    d_volts = D_START
    last = None
    while d_volts <= D_MAX + 1e-9:
        miss, result = _attempt(spec, knob, d_volts, _start(last))
        last = result or last
        tried.append((d_volts, miss))
        if miss is None:
            best = (d_volts, result)
            break
        if miss[0] == "supply_current" and "leave Ib1" in miss[1]:
            # a larger D only takes more of the current row from Ib1
            break
        low = d_volts
        d_volts = round(d_volts + D_STEP, 4)
    if best is None:
        return {"knob": knob, "miss": tried[-1][1], "tried": tried}
    high = best[0]
    while low is not None and high - low > D_FINE + 1e-9:
        middle = round((low + high) / 2, 4)
        miss, result = _attempt(spec, knob, middle, _start(best[1]))
        tried.append((middle, miss))
        if miss is None:
            high, best = middle, (middle, result)
        else:
            low = middle
    p, sizes, figures = best[1]
    return {"knob": knob, "p": p, "sizes": sizes, "figures": figures, "tried": tried, "miss": None}


# ORDER OF ROWS for the error of a spec that no choice meets, on a tie of stages
ROW_ORDER = ("supply_current", "tune_high_end", "tune_span", "tune_low_end", "linearity", "bandwidth",
             "cmfb_phase_margin", "headroom")
# the rows of _check in the order it holds them
CHECKED = ("supply_current", "tune_high_end", "tune_low_end", "tune_span", "linearity", "bandwidth", "headroom")


def size(kit, spec_path=None, jobs=1):
    """Every knob of M3 to M6, and the one with the least noise at ss_hot among those that meet every held row."""
    spec = load_spec(kit, spec_path)
    known = gmid.corners(kit)
    for corner in CORNERS:
        if corner not in known:
            raise SizerError(f"corner '{corner}' is not a corner of {kit} (corners: {', '.join(known)})")
        gmid.load(kit, corner)

    # form; forms imports this module, so its chooser is imported here
    from . import form_choice, forms
    try:
        choice = form_choice.for_spec(spec)
    except forms.FormError as error:
        raise SizerError(f"{spec['path']}: no form chosen: {error}") from None
    if choice["form"] is None:
        raise SizerError(form_choice.unfit(choice))
    spec["choice"] = choice
    if choice["form"] != "folded":
        raise SizerError(f"{spec['path']}: the sizer draws the folded form only ({form_choice.line(choice)})")
    if kit not in budgets.MODELS:
        raise SizerError(f"kit '{kit}': the sizer sizes {', '.join(budgets.MODELS)} only; the {kit} cell is sized "
                         "when it is drawn")
    knobs = [(length, level) for length in CORE_LENGTHS for level in CORE_GM_ID]
    path = str(spec_path or path_of(kit))
    if jobs > 1:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            results = list(pool.map(search_one, [kit] * len(knobs), [path] * len(knobs), knobs))
    else:
        results = [search_one(kit, path, knob) for knob in knobs]
    return spec, pick(results, spec["path"]), results


def pick(results, where="spec"):
    """The result with the least noise among those that meet every held row. Where none does, the error
    names the row of the attempt that came furthest through the steps (every row before it was met there),
    the first of ROW_ORDER on a tie."""
    met = [result for result in results if result["miss"] is None]
    if not met:
        misses = [miss for result in results for _, miss in result.get("tried", [(None, result["miss"])]) if miss]
        rank = {name: index for index, name in enumerate(ROW_ORDER)}
        row, text, stage = min(misses, key=lambda miss: (-miss[2], rank.get(miss[0], len(ROW_ORDER)), miss[1]))
        raise SizerError(f"{where}: no choice meets row {row} ({text})")
    return min(met, key=lambda result: result["figures"]["noise_nv"])


# REPORT
def choices(spec, best, results):
    """The choices in the issue's order, each with the figure that decided it."""
    from . import form_choice
    p, sizes, f = best["p"], best["sizes"], best["figures"]
    kit = spec["kit"]
    target = spec["gain"]["gm_us"]
    refs = sizes["references"]
    lines = []
    low, high = f["window"]
    lines.append(f"{form_choice.line(spec['choice'])}; M1 and M2 sit in wells tied to their sources, so their body "
                 "factor is 1")
    lines.append(f"vicm: {sizes['vicm']:.2f} V, the top of the input window {low:.3f} to {high:.3f} V (tail 1 keeps "
                 f"{1000 * HEADROOM:.0f} mV at ss_cold, M1 keeps {1000 * HEADROOM:.0f} mV at ss_hot and ff_hot with "
                 f"half the {spec['linearity']['range_mv']:g} mV input range taken off)")
    lines.append(f"Ib1: {refs['ib1_ua']:.2f} uA into ib1, 1:{MIRROR} into tail 1: the supply current at ff_cold and "
                 f"code 15 is {f['supply_ua']:.1f} uA with the {spec['current']['bias_amplifier_ua']:g} uA bias "
                 f"allowance, against {f['supply_limit_ua']:.1f} uA ({100 * SUPPLY:g} % under the row)")
    lines.append(f"r: {f['ratio_8']:.3f} at code 8 (Ib2 / Ib1 into the tails); D = I5 / gm = {f['d_volts']:.3f} V, "
                 f"the least on a {1000 * D_FINE:.1f} mV step with the worst linearity "
                 f"{f['lin_pct']:.2f} % ({f['lin_corner']}) under {spec['linearity']['error_pct'] * LINEARITY:.2f} %")
    shares = f["shares"]
    least = min(shares, key=shares.get)
    r1 = _resistance(kit, "tt", sizes["devices"]["R1a"])
    width = fact(kit, "r1_width_um")
    lines.append(f"R1: {R1_SEGMENTS} segments of {sizes['devices']['R1a']['l']:.2f} um at w {width} um, "
                 f"{r1 / 1e3:.2f} kOhm at tt: gm at code 15 is {f['gm15_us']:.1f} uS at {f['gm15_corner']}, the "
                 f"slowest corner ({100 * GM_TOP:.1f} % over {target:g}); R1 share {shares[least]:.3f} at {least}, "
                 f"the least (DR-4 asks 0.75)")
    lines.append(f"DAC: base {refs['ib2_base_units']} units of {refs['ib2_unit_ua']:.3f} uA: span "
                 f"{f['span']:.3f} at tt (row {spec['gain']['tuning_ratio']:g}, {100 * SPAN:g} % margin), gm at code 0 "
                 f"{f['gm0_us']:.1f} uS at {f['gm0_corner']}, the fastest corner ({100 * GM_BOTTOM:g} % under "
                 f"{target:g}), the largest base that holds both")
    d = sizes["devices"]
    lines.append(f"M3 to M6: L {p['l3']:g} um at gm/ID {p['gm_id3']:g} at tt, code 8; {d['M3']['count']} and "
                 f"{d['M5']['count']} units of {d['M3']['w']:.2f} um (density apart by {100 * f['density_error']:.1f} % "
                 f"at mid-tune): the least noise, {f['noise_nv']:.1f} nV/rtHz at ss_hot, of the "
                 f"{sum(1 for r in results if r['miss'] is None)} of {len(results)} levels and lengths that meet every "
                 "held row")
    for result in results:
        l3, level = result["knob"]
        if result["miss"] is None:
            g = result["figures"]
            lines.append(f"  L {l3:g}, gm/ID {level:g}: {g['noise_nv']:.1f} nV/rtHz, D {g['d_volts']:.3f} V, "
                         f"lin {g['lin_pct']:.2f} %, shelf {_shelves(g['bands'])} ({g['side']})")
        else:
            rows = ", ".join(f"{d:g} V {miss[0]}" for d, miss in result["tried"])
            lines.append(f"  L {l3:g}, gm/ID {level:g}: no D meets every held row ({rows})")
    lines.append(f"M1, M2: L {d['M1']['l']:g} um, the shortest with gm/gds {f['input_gain']:.0f} at tt (at least "
                 f"{INPUT_GAIN:g}); {d['M1']['count']} units of {d['M1']['nf']} x {d['M1']['w']:.2f} um at gm/ID "
                 f"{f['input_gm_id']:.1f} for the R1 share")
    lines.append(f"R2: {d['R2']['segments']} segments of the R1 segment: tail 2 keeps "
                 f"{1000 * f['tail2_margin']:.0f} mV at code 15 at {f['tail2_corner']} (at least {1000 * TAIL2:.0f})")
    lines.append(f"M7, M8: {d['M7']['nf']} x {d['M7']['w']:.2f} / {L_CASCODE:g} um at gm/ID {CASCODE_GM_ID:g}; "
                 f"the least stack margin is {1000 * f['stack_margin']:.0f} mV ({f['stack_where']})")
    lines.append(f"M9, M10: {LOAD_UNITS} units of {d['M9']['w']:.2f} / {L_LOAD:g} um at gm/ID {LOAD_GM_ID:g}; "
                 f"M19, M20 one unit each (CMFB mirror 1:{LOAD_UNITS})")
    lines.append(f"M11, MB1: 1:{MIRROR} of {d['M11']['w']:.2f} / {L_TAIL:g} um at gm/ID {TAIL1_GM_ID:g}; M12, MB2, "
                 f"M17, M18: {d['M12']['w']:.2f} / {L_TAIL:g} um at gm/ID {TAIL2_GM_ID:g}")
    lines.append(f"M13 to M16: {d['M13']['w']:.2f} / {L_CMFB:g} um at gm/ID {CMFB_GM_ID:g}; MC1, MC2: "
                 f"{d['MC1']['nf']} x {d['MC1']['w']:.2f} / {L_CASCODE:g} um (the cascode row's finger) near gm/ID "
                 f"{BIAS_GM_ID:g} on {IBC_UA:g} uA")
    hand, hold = f["cmfb"], fact(kit, "hold")
    lines.append(f"CMFB compensation: M21 to M24 {PLATE_FINGERS} x {d['M21']['w']:.2f} / {L_PLATE:g} um, C_c "
                 f"{hand['cc_ff']:.0f} fF: hand phase margin {hand['pm_deg']:.1f} deg at tt, code 15, crossing "
                 f"{hand['ugf_mhz']:.1f} MHz (row {spec['cmfb']['phase_margin_deg']:g} plus {PHASE:g}); M25, M26 "
                 f"{hold['w']} / {hold['l']:g} um")
    bands = f["bands"]
    line = bandwidth_model.LINE_PCT
    lines.append(f"bandwidth: the model's shelf lies {f['side']} the -3 dB line ({line:.1f} %) by at least "
                 f"{SHELF_DB:g} dB at every corner, code 8; -3 dB at least {BANDWIDTH:g} times the "
                 f"{spec['load']['bandwidth_mhz']:g} MHz row where it falls below 10 GHz:")
    for corner in CORNERS:
        b = bands[corner]
        lines.append(f"  {corner}: -3 dB {_mhz(b['bw_mhz'], 'none below 10 GHz')}, -1 dB "
                     f"{_mhz(b['bw1db_mhz'], 'none below 10 GHz')}, shelf {_pct(b['shelf_pct'])}, excess phase "
                     f"{b['exph_10mhz_deg']:.2f} deg at 10 MHz")
    limit = spec["noise"]["input_nv"]
    if f["noise_nv"] > limit:
        binds = (f"supply current {f['supply_ua']:.1f} of {f['supply_limit_ua']:.1f} uA at ff_cold, code 15, "
                 f"which holds Ib1, and linearity {f['lin_pct']:.2f} % at {f['lin_corner']}, which holds D")
        lines.append(f"UNMET row noise: best predicted {f['noise_nv']:.1f} nV/rtHz at ss_hot, 1 MHz (row {limit:g}); "
                     f"the budgets that bind: {binds}")
    else:
        lines.append(f"noise: {f['noise_nv']:.1f} nV/rtHz at ss_hot, 1 MHz (row {limit:g})")
    return lines


def _mhz(value, none):
    return none if value is None else f"{value:.1f} MHz"


def _pct(value):
    return "none up to 1 GHz" if value is None else f"{value:.1f} %"


def _shelves(bands):
    return " to ".join(_pct(value) for value in _range(bands[corner]["shelf_pct"] for corner in CORNERS))


def _range(values):
    """The least and the greatest, with None (no shelf, the top) as the greatest; one value where they agree."""
    values = list(values)
    known = [value for value in values if value is not None]
    low = min(known) if known else None
    high = None if None in values else max(known)
    return [low] if low == high else [low, high]


def render(sizes):
    """sizes.json with one line to a device, as the layout's readers and the fault patches see it."""
    lines = ["{"]
    keys = list(sizes)
    for index, key in enumerate(keys):
        end = "," if index < len(keys) - 1 else ""
        value = sizes[key]
        if isinstance(value, dict):
            lines.append(f"  {json.dumps(key)}: {{")
            names = list(value)
            for inner, name in enumerate(names):
                lines.append(f"    {json.dumps(name)}: {json.dumps(value[name])}"
                             + ("," if inner < len(names) - 1 else ""))
            lines.append("  }" + end)
        else:
            lines.append(f"  {json.dumps(key)}: {json.dumps(value)}{end}")
    return "\n".join(lines + ["}", ""])


def replace_if_changed(part, final):
    """Moves a written part over its file, unless the file already holds the same text: a file that would
    not change is left alone, so that make keeps what was built from it."""
    if final.exists() and final.read_bytes() == part.read_bytes():
        return False
    os.replace(part, final)
    return True


def write(kit, sizes, lines):
    """sizes.json and budgets.md, each written whole or not at all."""
    check_sizes(json.loads(json.dumps(sizes)), kit, "sizes")
    folder = ROOT / "design" / kit
    temporary, report_part = folder / "sizes.json.part", folder / "budgets.md.part"
    try:
        temporary.write_text(render(sizes))
        report_part.write_text(budgets.report(kit, temporary, choices=lines))
        return [name for part, name in ((temporary, "sizes.json"), (report_part, "budgets.md"))
                if replace_if_changed(part, folder / name)]
    finally:
        for part in (temporary, report_part):
            part.unlink(missing_ok=True)
