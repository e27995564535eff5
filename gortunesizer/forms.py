"""Stacks, common-mode windows and cascade margin of the three forms of gm_cell, from the gm/ID tables alone."""

import argparse
import copy
import math
import sys
from pathlib import Path

from scipy.optimize import brentq

from . import budgets, gmid, kits, sizer
from .corners import ROOT
from .sizes import SizesError, load as load_sizes
from .spec import KITS, SpecError, load as load_spec

FORMS = ("series", "folded", "split")
FAMILY = {"series": "series", "folded": "folded", "split": "folded"}  # forms that share their input devices
INPUT_TYPE = {"series": "nfet", "folded": "pfet", "split": "pfet"}
CORNERS = ("ss_cold", "ss_hot", "ff_hot")
NOISE_CORNER = "ss_hot"
CODE = 8                  # the cm bench takes both windows at mid-tune
TOP_CODE = 15
RAIL = 0.1                # V: vicm and vcm keep this far inside the rails
REACH = 0.5               # V: a device's own limit is looked for this far past the rails
ROOT_TOLERANCE = 2e-4     # V
ITERATIONS = 40
FIXED_POINT = 12          # plain iterations of a follower before its gate voltage is bracketed
SETTLED = 1e-7            # V
MISMATCH_PCT = 1.0        # current and resistor mismatch of the offset table
MISMATCH_MV = 1.0         # threshold mismatch of the offset table

# M3 to M6 where no sizes file holds them: the knob the SKY130 sizer chose (design/sky130/budgets.md)
CORE_L, CORE_GM_ID = 1.5, 18.0
# least unit or finger width of a rule-sized device: the SKY130 layout's rule, which the sizer keeps;
# SG13G2 has no layout yet, so its kit minimum stands
LEAST_UNIT_UM = {"sky130": kits.fact("sky130", "row_least_um")}

# MARGINS, each the sizer's. side: input (held over the vicm window), output (held over the vcm window)
# or fixed (moves with neither); swing: half the linear range comes off, because the device's drain or
# source follows one input
ROLES = {
    "series": (("M1", "input", sizer.HEADROOM, True), ("M3", "input", sizer.HEADROOM, False),
               ("M11", "input", sizer.HEADROOM, False), ("M12", "input", sizer.TAIL2, False),
               ("M5", "input", sizer.STACK, False), ("M7", "output", sizer.STACK, False),
               ("M9", "output", sizer.STACK, False)),
    "folded": (("M11", "input", sizer.HEADROOM, False), ("M1", "input", sizer.HEADROOM, True),
               ("M3", "input", sizer.HEADROOM, False), ("M12", "fixed", sizer.TAIL2, False),
               ("M5", "fixed", sizer.STACK, False), ("M7", "output", sizer.STACK, False),
               ("M9", "output", sizer.STACK, False)),
    "split": (("M11a", "input", sizer.HEADROOM, True), ("M1", "input", sizer.HEADROOM, True),
              ("M3", "input", sizer.HEADROOM, False), ("M12", "fixed", sizer.TAIL2, False),
              ("M5", "fixed", sizer.STACK, False), ("M7", "output", sizer.STACK, False),
              ("M9", "output", sizer.STACK, False)),
}
NODES = {
    "series": ("inp", "s1", "n3", "t1", "t2", "d5", "ibc", "nbc", "outp"),
    "folded": ("inp", "c1", "s1", "n3", "t1", "t2", "d5", "ibc", "nbc", "outp"),
    "split": ("inp", "c1", "s1", "n3", "t1", "t2", "d5", "ibc", "nbc", "outp"),
}


class FormError(ValueError):
    pass


# DEVICES
class Device:
    """One device of a stack at its drain current. vds is the node difference, which may lie off the tables."""

    def __init__(self, table, model, size, current, vds, vsb, count=None):
        self.count = size["count"] if count is None else count
        self.size = size
        self.width_um = size["w"] * size["nf"] * self.count
        self.current, self.unit_current = current, current / self.count
        self.vds, self.vsb = vds, vsb
        self.point = budgets.table_point(table, model, size["l"], vds, vsb, id_w=current / (self.width_um * 1e-6))
        self.vgs, self.vdsat = self.point["vgs"], self.point["vdsat"]
        self.gm = self.point["gm_id"] * current
        self.gds = self.point["gds_id"] * current

    def drain_noise(self, kelvin):
        """Thermal and flicker drain noise of all units at 1 MHz, in A^2/Hz, as budgets.Device gives it."""
        thermal = 4 * gmid.BOLTZMANN * kelvin * self.point["gamma"] * self.gm
        flicker = self.point["flicker"] * self.unit_current ** 2 * self.count
        return thermal, flicker


def resistance(table, kind, size):
    part = table.resistor(kind, size["w"])
    return (part["sheet_ohm"] * size["l"] / size["w"] + 2 * part["head_ohm"]) * size["segments"]


def segment_length(table, kind, width, ohms):
    part = table.resistor(kind, width)
    return (ohms - 2 * part["head_ohm"]) * width / part["sheet_ohm"]


def models(spec):
    devices = spec["devices"]
    return {"nfet": devices["nmos"], "pfet": devices["pmos"], "resistor": devices["resistor"]}


def rb_size(spec, sizes):
    """Rb of the bias block: vref over Ib1 at tt, one segment of R1's width."""
    references = sizes["references"]
    width = sizes["devices"]["R1a"]["w"]
    ohms = references["vref_v"] / (references["ib1_ua"] * 1e-6)
    length = segment_length(gmid.load(spec["kit"], "tt"), models(spec)["resistor"], width, ohms)
    return {"w": width, "l": length, "segments": 1}


def total_width(size, count=None):
    return size["w"] * size["nf"] * (size["count"] if count is None else count)


# ONE FORM AT ONE CORNER
class Cell:
    """The stacks of one form's sizes at one corner and code: the references solved once, the input and
    output stacks on demand."""

    def __init__(self, spec, sizes, corner, code=CODE):
        self.kit, self.form, self.corner, self.code = spec["kit"], sizes["form"], corner, code
        self.swing = spec["linearity"]["range_mv"] / 2000
        self.table = gmid.load(self.kit, corner)
        self.models = models(spec)
        self.devices = sizes["devices"]
        # the spec's supply, moved by the corner as the tables' supply is
        self.vdd = spec["supply"]["vdd_v"] * self.table.vdd / kits.fact(self.kit, "vdd_v")
        self.kelvin = self.table.meta["sweep"]["celsius"] + 273.15
        references = sizes["references"]
        kind = self.models["resistor"]
        self.last = {}  # each device's last VGS, where its next iteration starts
        self.ib1 = references["vref_v"] / resistance(self.table, kind, rb_size(spec, sizes))
        self.ib2 = (references["ib2_base_units"] + code) * references["ib2_unit_ua"] * 1e-6
        self.ibc = references["ibc_ua"] * 1e-6
        self.r1 = resistance(self.table, kind, self.devices["R1a"])
        self.r2 = resistance(self.table, kind, self.devices["R2"]) if "R2" in self.devices else 0.0
        self.mb1 = self.diode("MB1", self.ib1)
        self.mb2 = self.diode("MB2", self.ib2)
        self.references = {"MB1": self.mb1, "MB2": self.mb2}
        # without MC1 and MC2 of a sizes file the cascode gate is placed so that M5 keeps exactly its margin
        self.placed = "MC1" not in self.devices
        self.nbc = self.vibc = None
        if not self.placed:
            mc2 = self.diode("MC2", self.ibc)
            mc1 = self.diode("MC1", self.ibc, mc2.vgs)
            self.nbc, self.vibc = mc2.vgs, mc2.vgs + mc1.vgs
            self.references.update(MC1=mc1, MC2=mc2)
        self.roles = [(name, "fixed" if self.placed and name == "M5" else side, need, swing)
                      for name, side, need, swing in ROLES[self.form]]

    def device(self, name, current, vds, vsb, count=None):
        size = self.devices[name]
        return Device(self.table, self.models[size["type"]], size, current, vds, vsb, count)

    def diode(self, name, current, vsb=0.0):
        vgs = self.last.get(name, self.vdd / 2)
        for _ in range(ITERATIONS):
            device = self.device(name, current, vgs, vsb)
            if abs(device.vgs - vgs) < SETTLED:
                self.last[name] = device.vgs
                return device
            vgs = device.vgs
        raise FormError(f"{name} at {self.corner}: the diode voltage does not settle")

    def mirror(self, name, vgs, vds, count=None):
        """Drain current of a copy at the gate voltage of its reference and its own VDS."""
        size = self.devices[name]
        vds = min(max(vds, float(self.table.vds[0])), float(self.table.vds[-1]))
        point = self.table.lookup(self.models[size["type"]], size["l"], vds, 0.0, vgs=vgs)
        return point["id_w"] * total_width(size, count) * 1e-6

    def follower(self, name, current, gate, vds_of, vsb_of, sign):
        """A device whose source sits at gate + sign * VGS, with its VDS and VSB taken from that source."""
        vgs = self.last.get(name, self.vdd / 3)
        for _ in range(FIXED_POINT):
            source = gate + sign * vgs
            device = self.device(name, current, vds_of(source), vsb_of(source))
            if abs(device.vgs - vgs) < SETTLED:
                self.last[name] = device.vgs
                return gate + sign * device.vgs, device
            vgs = device.vgs

        # In triode VGS rises steeply as VDS falls, and the plain iteration swings; the gate voltage is
        # then bracketed. A current the device can't carry at that VDS counts as a VGS above the bracket.
        def excess(guess):
            source = gate + sign * guess
            try:
                return self.device(name, current, vds_of(source), vsb_of(source)).vgs - guess
            except gmid.GridError:
                return self.vdd
        try:
            vgs = brentq(excess, 0.0, self.vdd, xtol=SETTLED)
        except ValueError:
            raise FormError(f"{name} at {self.corner}: its source voltage does not settle") from None
        source = gate + sign * vgs
        device = self.device(name, current, vds_of(source), vsb_of(source))
        self.last[name] = device.vgs
        return gate + sign * device.vgs, device

    # INPUT STACK
    def _input_at(self, i0, vicm):
        """Tail 1 current per side that the stack at i0 per side allows, with its nodes and devices."""
        if self.form == "series":
            s1, m1 = self.follower("M1", i0, vicm, lambda s: self.vdd - s, lambda s: s, -1)
            n3 = s1 - i0 * self.r1
            t1, m3 = self.follower("M3", i0, n3, lambda s: n3 - s, lambda s: s, -1)
            tail = self.mirror("M11", self.mb1.vgs, t1)
            return tail / 2, {"s1": s1, "n3": n3, "t1": t1}, {"M1": m1, "M3": m3}, ("M11", t1, None, tail)
        t1 = 2 * i0 * self.r2
        m3 = self.diode("M3", i0, t1)
        n3 = t1 + m3.vgs
        s1, m1 = self.follower("M1", i0, vicm, lambda s: s - n3, lambda s: 0.0, +1)
        nodes, devices = {"s1": s1, "n3": n3, "t1": t1}, {"M1": m1, "M3": m3}
        if self.form == "folded":
            c1 = s1 + i0 * self.r1
            tail = self.mirror("M11", self.mb1.vgs, self.vdd - c1)
            nodes["c1"] = c1
            return tail / 2, nodes, devices, ("M11", self.vdd - c1, None, tail)
        # each half of tail 1 feeds its own source, and c1 is the middle of R1, which carries no DC
        half = self.devices["M11"]["count"] // 2
        tail = self.mirror("M11", self.mb1.vgs, self.vdd - s1, half)
        nodes["c1"] = s1
        return tail, nodes, devices, ("M11a", self.vdd - s1, half, tail)

    def _current(self, balance, ideal, tail, where):
        """The current between 1/20 and 3 times the ideal mirror current at which balance() is zero."""
        try:
            return brentq(balance, ideal / 20, ideal * 3, xtol=ideal * 1e-7, rtol=1e-9)
        except FormError:
            raise
        except gmid.GridError as error:
            raise FormError(f"{self.form} form at {self.corner}, {where}: {error}") from None
        except ValueError:
            raise FormError(f"{self.form} form at {self.corner}: {tail} finds no operating point at {where}") from None

    def input_stack(self, vicm):
        ideal = self.ib1 * total_width(self.devices["M11"]) / total_width(self.devices["MB1"]) / 2
        i0 = self._current(lambda current: self._input_at(current, vicm)[0] - current, ideal, "tail 1",
                           f"vicm {vicm:.3f} V")
        _, nodes, devices, (name, vds, count, tail) = self._input_at(i0, vicm)
        devices[name] = self.device("M11", tail, vds, 0.0, count)
        nodes["inp"] = vicm
        return i0, nodes, devices

    # OUTPUT STACK
    def _output_at(self, i5, n3, vcm):
        if self.placed:
            vds = 2 * sizer.STACK
            for _ in range(ITERATIONS):
                t2, m5 = self.follower("M5", i5, n3, lambda s: vds, lambda s: s, -1)
                if abs(m5.vdsat + sizer.STACK - vds) < SETTLED:
                    break
                vds = m5.vdsat + sizer.STACK
            else:
                raise FormError(f"M5 at {self.corner}: the placed cascode gate does not settle")
            d5 = t2 + vds
            m7 = self.device("M7", i5, vcm - d5, d5)
            vibc = d5 + m7.vgs
        else:
            d5, m7 = self.follower("M7", i5, self.vibc, lambda s: vcm - s, lambda s: s, -1)
            t2, m5 = self.follower("M5", i5, n3, lambda s: d5 - s, lambda s: s, -1)
            vibc = self.vibc
        tail = self.mirror("M12", self.mb2.vgs, t2)
        return tail / 2, {"t2": t2, "d5": d5, "ibc": vibc}, {"M5": m5, "M7": m7}, tail

    def output_stack(self, n3, vcm):
        ideal = self.ib2 * total_width(self.devices["M12"]) / total_width(self.devices["MB2"]) / 2
        i5 = self._current(lambda current: self._output_at(current, n3, vcm)[0] - current, ideal, "tail 2",
                           f"vcm {vcm:.3f} V")
        _, nodes, devices, tail = self._output_at(i5, n3, vcm)
        nodes.update(nbc=self.nbc, outp=vcm)
        devices["M12"] = self.device("M12", tail, nodes["t2"], 0.0)
        devices["M9"] = self.device("M9", i5, self.vdd - vcm, 0.0)
        return i5, nodes, devices

    def margins(self, devices, sides=("input", "output", "fixed")):
        out = {}
        for name, side, need, swing in self.roles:
            if side in sides:
                device = devices[name]
                taken = self.swing if swing else 0.0
                out[name] = {"side": side, "need": need, "swing": taken, "vds": device.vds, "vdsat": device.vdsat,
                             "margin": device.vds - device.vdsat - taken}
        return out

    def stack(self, vicm, vcm):
        i0, nodes, devices = self.input_stack(vicm)
        i5, more, others = self.output_stack(nodes["n3"], vcm)
        nodes.update(more)
        devices.update(others)
        devices.update(self.references)
        m1, m3, m5 = devices["M1"], devices["M3"], devices["M5"]
        ratio = m5.gm / m3.gm
        degeneration = self.r1 + 1 / m1.gm + (1 / m3.gm if self.form == "series" else 0.0)
        return {"form": self.form, "corner": self.corner, "code": self.code, "vdd": self.vdd,
                "celsius": self.kelvin - 273.15, "kelvin": self.kelvin,
                "nodes": {name: nodes[name] for name in NODES[self.form] if nodes[name] is not None},
                "devices": devices, "placed": self.placed,
                "margins": self.margins(devices), "i0": i0, "i5": i5, "ib1": self.ib1, "r1": self.r1, "r2": self.r2,
                "r1_drop": 0.0 if self.form == "split" else i0 * self.r1,
                "gm_ratio": ratio, "gm": ratio / (2 * degeneration), "share": self.r1 / degeneration}

    # WINDOWS
    def input_window(self, vcm):
        """vicm window at one vcm: every device on the input side keeps its margin (the series form's
        M5 and tail 2 follow vicm as well)."""
        outputs = self.form == "series"

        def slack(vicm):
            i0, nodes, devices = self.input_stack(vicm)
            if outputs:
                devices.update(self.output_stack(nodes["n3"], vcm)[2])
            return {name: row["margin"] - row["need"] for name, row in self.margins(devices, ("input",)).items()}

        return window(slack, RAIL, self.vdd - RAIL)

    def output_window(self, n3):
        """vcm window: M7 above the cascode's source sets the bottom, the load M9 the top."""

        def slack(vcm):
            devices = self.output_stack(n3, vcm)[2]
            return {name: row["margin"] - row["need"] for name, row in self.margins(devices, ("output",)).items()}

        return window(slack, RAIL, self.vdd - RAIL)


# WINDOWS AND MARGIN
STEP = 0.05               # V: the second point of each margin's slope
FLAT = 0.05               # a margin that moves by less than this per volt sets no bound


def window(slack, low_rail, high_rail, reach=REACH):
    """Range of v over which every device keeps its margin, within the rails. slack(v) gives each device's
    margin less its need, close to linear in v, and raises FormError where the stack has no operating
    point. Each device's own limit is looked for up to reach past the rails, by secant steps from a point
    between the rails, because far from a limit a starved stack may have no operating point at all.
    Returns the bounds, the device or rail that sets each, and each device's own limit as ("top" or
    "bottom", v), ("never", nan) or None; a window whose low lies above its high is empty."""
    known = {}

    def at(v):
        if v not in known:
            known[v] = slack(v)
        return known[v]

    start, end = low_rail - reach, high_rail + reach
    inside = _inside(at, low_rail, high_rail)
    if inside is None:
        raise FormError(f"no operating point between {low_rail:.3f} and {high_rail:.3f} V")
    other = inside + STEP if inside + STEP <= high_rail else inside - STEP
    other = _toward(at, inside, other)
    low, high, low_by, high_by = low_rail, high_rail, "rail", "rail"
    limits = {}
    for name, first in at(inside).items():
        slope = (at(other)[name] - first) / (other - inside)
        if abs(slope) < FLAT:
            limits[name] = None if first >= 0 else ("never", math.nan)
        else:
            where = _root(lambda v: at(v)[name], inside, other, start, end)
            side = "top" if slope < 0 else "bottom"
            if where is None:
                limits[name] = None if first >= 0 else ("never", math.nan)
            else:
                limits[name] = (side, where)
        limit = limits[name]
        if limit is None:
            continue
        if limit[0] == "never":
            low, high, low_by, high_by = max(low, end), min(high, start), name, name
        elif limit[0] == "top" and limit[1] < high:
            high, high_by = limit[1], name
        elif limit[0] == "bottom" and limit[1] > low:
            low, low_by = limit[1], name
    return {"low": low, "high": high, "low_by": low_by, "high_by": high_by, "limits": limits,
            "empty": low > high}


def _inside(at, low_rail, high_rail, points=11):
    """A point between the rails at which the stack has an operating point, the nearest the middle."""
    step = (high_rail - low_rail) / (points - 1)
    middle = (low_rail + high_rail) / 2
    for v in sorted((low_rail + index * step for index in range(points)), key=lambda v: abs(v - middle)):
        try:
            at(v)
            return v
        except FormError:
            pass
    return None


def _toward(function, good, v, steps=8):
    """v, or the point nearest it on the way from good at which the stack has an operating point."""
    for _ in range(steps):
        try:
            function(v)
            return v
        except FormError:
            v = (good + v) / 2
    function(v)
    return v


def _root(function, a, b, start, end, steps=20):
    """Where function crosses zero, by secant steps from a and b, or None where it does not within start
    to end. A step that leaves that range is checked at its edge and bracketed there."""
    fa, fb = function(a), function(b)
    for _ in range(steps):
        if abs(fb) < 1e-6 or abs(b - a) < ROOT_TOLERANCE / 4:
            break
        if fb == fa:
            return None
        c = b - fb * (b - a) / (fb - fa)
        if not start <= c <= end:
            edge = _toward(function, b, start if c < start else end)
            if function(edge) * fb > 0:
                return None
            return brentq(function, min(b, edge), max(b, edge), xtol=ROOT_TOLERANCE)
        c = _toward(function, b, c)
        a, fa, b, fb = b, fb, c, function(c)
    if abs(fb) > 1e-3:
        raise FormError(f"a window bound does not settle ({1000 * fb:+.1f} mV at {b:.3f} V)")
    return b


def cascade_margin(inputs, outputs):
    """The cm bench's cascade margin: the lower of the two tops less the higher of the two bottoms. None
    where a device misses its margin over the whole reach of either window."""
    if any(limit and limit[0] == "never" for item in (inputs, outputs) for limit in item["limits"].values()):
        return None
    return min(outputs["high"], inputs["high"]) - max(outputs["low"], inputs["low"])


def nominal_vicm(windows, vcm, rails):
    """vicm of a form without a sizes file, on a 10 mV step inside the windows of every corner: the
    nearest vcm, because the target is vicm = vcm. Where the windows do not overlap, the middle of the
    gap, where the worst corner falls shortest, held inside the rails of every corner."""
    windows = list(windows)
    low = max(item["low"] for item in windows)
    high = min(item["high"] for item in windows)
    if low > high:
        return min(max(round((low + high) / 2, 2), rails[0]), math.floor(rails[1] * 100 + 1e-6) / 100)
    if vcm <= low:
        return min(math.ceil(low * 100 - 1e-6) / 100, high)
    if vcm >= high:
        return max(math.floor(high * 100 + 1e-6) / 100, low)
    return round(vcm, 2)


# SIZES FROM THE SPEC
def _least(kit):
    return LEAST_UNIT_UM.get(kit, kits.fact(kit, "least_w"))


def _width(table, model, l_um, vds, vsb, current, gm_id):
    """Total width in um that carries current at gm_id."""
    return current / table.lookup(model, l_um, vds, vsb, gm_id=gm_id)["id_w"] * 1e6


def _units(kind, total, l_um, count, least):
    return {"type": kind, "w": max(least, _round(total / count, 0.05)), "l": l_um, "nf": 1, "count": count}


def _round(value, step):
    return round(round(value / step) * step, 6)


def _even(value, least=2):
    return max(least, 2 * round(value / 2))


def references_from_spec(spec):
    """Ib1 and the DAC from the spec: D at the sizer's first step, the base B from the span with the
    sizer's margin in the weak-inversion law, and Ib1 from what the supply row leaves at ff_cold and
    code 15, where Ib1 = vref / Rb has risen with the low resistance."""
    kit = spec["kit"]
    target = spec["gain"]["gm_us"] * 1e-6 * (1 + sizer.GM_TOP)
    ib2_top = 2 * sizer.D_START * target / sizer.MIRROR
    span = spec["gain"]["tuning_ratio"] * (1 + sizer.SPAN)
    base = min(sizer.BASE_MOST, math.floor(TOP_CODE / (span - 1)))
    # tail 2 with its reference and the two CMFB tails that copy it, cascode bias, iref and the bias allowance
    fixed = (ib2_top * (sizer.MIRROR + 3) + sizer.IBC_UA * 1e-6 + spec["references"]["iref_ua"] * 1e-6
             + spec["current"]["bias_amplifier_ua"] * 1e-6)
    limit = spec["current"]["supply_ua"] * 1e-6 * (1 - sizer.SUPPLY)
    kind = models(spec)["resistor"]
    width = resistor_width(spec)
    rise = (gmid.load(kit, "tt").resistor(kind, width)["sheet_ohm"]
            / gmid.load(kit, "ff_cold").resistor(kind, width)["sheet_ohm"])
    ib1 = (limit - fixed) / (sizer.MIRROR + 1) / rise
    if ib1 <= 0:
        raise FormError(f"{spec['path']}: tail 2 at D {sizer.D_START:g} V and the fixed branches leave no Ib1 "
                        f"under key 'current.supply_ua' ({spec['current']['supply_ua']:g} uA)")
    return {"ib1_ua": math.floor(ib1 * 1e8) / 100, "ib2_unit_ua": _round(ib2_top / (base + TOP_CODE) * 1e6, 0.001),
            "ib2_base_units": base, "ibc_ua": sizer.IBC_UA, "iref_ua": spec["references"]["iref_ua"],
            "vref_v": spec["references"]["vref_v"]}


def resistor_width(spec):
    """R1's width: the sizer's where the kit's resistor table has it, else the nearest width it has."""
    table = gmid.load(spec["kit"], "tt")
    widths = [float(width) for width in table.resistors[models(spec)["resistor"]]["w_um"]]
    drawn = kits.fact("sky130", "r1_width_um")
    return min(widths, key=lambda width: abs(width - drawn))


def _currents(spec, references, corner, code):
    """Ideal i0 and i5 per side at one corner: the tails copy their references 1:MIRROR."""
    kit = spec["kit"]
    table = gmid.load(kit, corner)
    width = resistor_width(spec)
    kind = models(spec)["resistor"]
    ohms = references["vref_v"] / (references["ib1_ua"] * 1e-6)
    length = segment_length(gmid.load(kit, "tt"), kind, width, ohms)
    ib1 = references["vref_v"] / resistance(table, kind, {"w": width, "l": length, "segments": 1})
    ib2 = (references["ib2_base_units"] + code) * references["ib2_unit_ua"] * 1e-6
    return sizer.MIRROR * ib1 / 2, sizer.MIRROR * ib2 / 2


def output_stage(spec, references):
    """M3 to M10 and tail 2 with MB2 by the sizer's rules at tt, code 8. The cascode bias is left out:
    the sizer's MC1, MC2 near gm/ID 21 on 2 uA would put the cascode gate where SKY130's thresholds need
    it, so Cell places the gate for each stack instead."""
    kit, vdd = spec["kit"], spec["supply"]["vdd_v"]
    table = gmid.load(kit, "tt")
    model = models(spec)
    least = _least(kit)
    i0, i5 = _currents(spec, references, "tt", CODE)
    devices = {}
    core = _width(table, model["nfet"], CORE_L, vdd / 2, 0.2, i0, CORE_GM_ID)
    c3 = _even(math.ceil(core / sizer.CORE_UNIT_UM - 1e-9))
    unit = max(least, _round(core / c3, 0.05))
    c5 = _even(c3 * i5 / i0)
    for name, count in (("M3", c3), ("M4", c3), ("M5", c5), ("M6", c5)):
        devices[name] = {"type": "nfet", "w": unit, "l": CORE_L, "nf": 1, "count": count}
    cascode = _width(table, model["nfet"], sizer.L_CASCODE, vdd / 4, 0.3, i5, sizer.CASCODE_GM_ID)
    fingers = _even(cascode / sizer.FINGER_UM)
    finger = max(least, _round(cascode / fingers, 0.05))
    for name in ("M7", "M8"):
        devices[name] = {"type": "nfet", "w": finger, "l": sizer.L_CASCODE, "nf": fingers, "count": 1}
    load = _width(table, model["pfet"], sizer.L_LOAD, vdd / 2, 0.0, i5, sizer.LOAD_GM_ID)
    for name in ("M9", "M10"):
        devices[name] = _units("pfet", load, sizer.L_LOAD, sizer.LOAD_UNITS, least)
    tail = _width(table, model["nfet"], sizer.L_TAIL, 0.2, 0.0, 2 * i5, sizer.TAIL2_GM_ID)
    devices["M12"] = _units("nfet", tail, sizer.L_TAIL, sizer.MIRROR, least)
    devices["MB2"] = dict(devices["M12"], count=1)
    return devices


def input_stage(spec, form, references, devices, notes):
    """M1, M2, tail 1 with MB1, R1a, R1b and (folded forms) R2 by the sizer's rules, with M3 to M6 and
    tail 2 given in devices. R1 gives gm at code 15 of the target plus the sizer's margin at the slower
    of the slow corners with ideal tails, and M1 keeps the R1 share R1 / (R1 + 1/gm1) at every corner."""
    kit, vdd = spec["kit"], spec["supply"]["vdd_v"]
    model = models(spec)
    least = _least(kit)
    kind = INPUT_TYPE[form]
    tt = gmid.load(kit, "tt")
    out = {}

    i0, _ = _currents(spec, references, "tt", CODE)
    gm_id = sizer.TAIL1_GM_ID if kind == "pfet" else sizer.TAIL2_GM_ID
    tail = _width(tt, model[kind], sizer.L_TAIL, vdd / 4, 0.0, 2 * i0, gm_id)
    out["M11"] = _units(kind, tail, sizer.L_TAIL, sizer.MIRROR, least)
    out["MB1"] = dict(out["M11"], count=1)

    # R1 at the slow corners, from the tables' gm of M3 and M5 at their ideal currents
    target = spec["gain"]["gm_us"] * 1e-6 * (1 + sizer.GM_TOP)
    width = resistor_width(spec)
    lengths = []
    for corner in sizer.SLOW:
        table = gmid.load(kit, corner)
        i0, i5 = _currents(spec, references, corner, TOP_CODE)
        m3, m5 = devices["M3"], devices["M5"]
        gm3 = i0 * table.lookup(model["nfet"], m3["l"], vdd / 2, 0.2, id_w=i0 / (total_width(m3) * 1e-6))["gm_id"]
        gm5 = i5 * table.lookup(model["nfet"], m5["l"], vdd / 2, 0.2, id_w=i5 / (total_width(m5) * 1e-6))["gm_id"]
        ohms = sizer.SHARE * (gm5 / gm3 / (2 * target) - (1 / gm3 if form == "series" else 0.0))
        if ohms <= 0:
            raise FormError(f"{form} form: 1/gm3 alone exceeds the degeneration that gm at code 15 allows at {corner}")
        lengths.append(segment_length(table, model["resistor"], width, ohms / sizer.R1_SEGMENTS))
    r1 = {"type": model["resistor"], "w": width, "l": _round(min(lengths), 0.01), "segments": sizer.R1_SEGMENTS}
    out["R1a"], out["R1b"] = r1, dict(r1)

    out["M1"], note = input_pair(spec, form, r1, references)
    out["M2"] = dict(out["M1"])
    notes.extend([note] if note else [])

    if FAMILY[form] == "folded":
        out["R2"] = dict(r1, segments=lift_segments(spec, references, r1, dict(devices, **out)))
    return out


def input_pair(spec, form, r1, references):
    """The sizer's rule for M1: the shortest length with gm/gds of INPUT_GAIN at tt whose width, in units of
    INPUT_FINGERS fingers, keeps the R1 share at every corner. gm/gds is taken at the VDS the form gives
    M1: the sizer's 0.3 V under a folded pair's source, vdd/2 for a follower with its drain on vdd. Where
    no length reaches INPUT_GAIN, the length with the most gm/gds stands, and the note says so."""
    kit, kind = spec["kit"], INPUT_TYPE[form]
    model = models(spec)[kind]
    least = _least(kit)
    vds = 0.3 if FAMILY[form] == "folded" else spec["supply"]["vdd_v"] / 2
    tables = {corner: gmid.load(kit, corner) for corner in sizer.CORNERS}
    currents = {corner: _currents(spec, references, corner, CODE)[0] for corner in sizer.CORNERS}
    ohms = {corner: resistance(tables[corner], r1["type"], r1) for corner in sizer.CORNERS}
    best = None
    for length in tables["tt"].l_um:
        need = 0.0
        try:
            for corner in sizer.CORNERS:
                gm1 = sizer.SHARE / (1 - sizer.SHARE) / ohms[corner]
                need = max(need, _width(tables[corner], model, float(length), 0.3, 0.0, currents[corner],
                                        gm1 / currents[corner]))
        except gmid.GridError:
            continue
        count = _even(math.ceil(need / (sizer.INPUT_FINGERS * sizer.FINGER_UM) - 1e-9))
        if count > sizer.INPUT_UNITS_MOST:
            continue
        finger = round(max(least, math.ceil(need / (count * sizer.INPUT_FINGERS) / 0.05 - 1e-9) * 0.05), 2)
        point = tables["tt"].lookup(model, float(length), vds, 0.0,
                                    id_w=currents["tt"] / (finger * sizer.INPUT_FINGERS * count * 1e-6))
        gain = point["gm_id"] / point["gds_id"]
        size = {"type": kind, "w": finger, "l": float(length), "nf": sizer.INPUT_FINGERS, "count": count}
        if gain >= sizer.INPUT_GAIN:
            return size, None
        if best is None or gain > best[1]:
            best = (size, gain)
    if best is None:
        raise FormError(f"{kit}: no length of M1 ({model}) keeps the R1 share at {sizer.SHARE:g} within "
                        f"{sizer.INPUT_UNITS_MOST} units")
    size, gain = best
    return size, (f"M1 of the {form} form: no length reaches gm/gds {sizer.INPUT_GAIN:g} at VDS {vds:g} V, so L "
                  f"{size['l']:g} um stands with {gain:.1f}")


def lift_segments(spec, references, r1, devices):
    """The sizer's rule for R2: the fewest R1 segments that keep tail 2 TAIL2 above VDSAT at code 15 at the
    slow corners, since t2 = t1 + VGS3 - VGS5; at most twice R1's segments."""
    kit = spec["kit"]
    model = models(spec)["nfet"]
    most = 2 * sizer.R1_SEGMENTS
    need = 1
    for corner in sizer.SLOW:
        table = gmid.load(kit, corner)
        i0, i5 = _currents(spec, references, corner, TOP_CODE)
        segment = resistance(table, r1["type"], dict(r1, segments=1))
        m3, m5, m12 = devices["M3"], devices["M5"], devices["M12"]
        for segments in range(1, most + 1):
            t1 = 2 * i0 * segment * segments
            vgs3 = table.lookup(model, m3["l"], 0.6, t1, id_w=i0 / (total_width(m3) * 1e-6))["vgs"]
            t2 = t1
            for _ in range(ITERATIONS):
                point = budgets.table_point(table, model, m5["l"], 0.3, t2, id_w=i5 / (total_width(m5) * 1e-6))
                t2 = t1 + vgs3 - point["vgs"]
            tail = budgets.table_point(table, model, m12["l"], t2, 0.0, id_w=2 * i5 / (total_width(m12) * 1e-6))
            if t2 - tail["vdsat"] >= sizer.TAIL2 or segments == most:
                need = max(need, segments)
                break
    return need


def sizes_of(spec, form, base=None):
    """The sizes one form's stack assumes, and a line saying where they came from. Where a sizes file
    exists, its currents and every device the form shares with it stand; the rest is sized by rules."""
    kit = spec["kit"]
    vcm = base["vcm"] if base else _round(sizer.VCM_SHARE * spec["supply"]["vdd_v"], 0.01)
    if base is not None and FAMILY[form] == FAMILY[base["form"]]:
        sizes = copy.deepcopy(base)
        sizes["form"], sizes["notes"] = form, []
        if form == base["form"]:
            sizes["source"] = f"design/{kit}/sizes.json"
            return sizes
        sizes["vicm"] = None
        if form == "split":
            half = base["devices"]["M11"]["count"] // 2
            sizes["source"] = (f"design/{kit}/sizes.json, with M11 split into two halves of {half} units, one "
                               "at s1 and one at s2, and R1a, R1b in series between s1 and s2")
        else:
            sizes["source"] = f"design/{kit}/sizes.json"
        return sizes
    if base is not None:
        references, devices = copy.deepcopy(base["references"]), copy.deepcopy(base["devices"])
        source = (f"design/{kit}/sizes.json for its currents and for M3 to M10, tail 2 and MC1, MC2; M1, M2, "
                  "tail 1 and R1 by the rules of gortunesizer.forms")
    else:
        references = references_from_spec(spec)
        devices = output_stage(spec, references)
        source = f"specs/{kit}.toml and the rules of gortunesizer.forms (no sizes file)"
    devices.pop("R2", None)
    notes = []
    devices.update(input_stage(spec, form, references, devices, notes))
    if form == "split" and devices["M11"]["count"] % 2:
        raise FormError("tail 1 of the split form needs an even unit count")
    return {"kit": kit, "form": form, "vicm": None, "vcm": vcm, "references": references, "devices": devices,
            "source": source, "notes": notes}


# THE STUDY
def base_sizes(kit, sizes_path=None):
    """The sizes file the stacks start from: the one given, else design/KIT/sizes.json where it exists."""
    for corner in ("tt", "ff_cold") + CORNERS + tuple(sizer.CORNERS):
        gmid.load(kit, corner)
    default = ROOT / f"design/{kit}/sizes.json"
    if sizes_path or default.exists():
        return load_sizes(Path(sizes_path) if sizes_path else default, kit)
    return None


def evaluate(spec, form, base):
    """Sizes, windows, stacks and cascade margin of one form, with noise and offset for the folded forms.
    Without a sizes file, a kit of sizer.VCM_IN_WINDOW takes vcm in the middle of the vcm windows that half
    the supply gives, where they overlap, and the form is evaluated again there."""
    sizes = sizes_of(spec, form, base)
    item = _evaluate(spec, form, sizes)
    if base is not None or spec["kit"] not in sizer.VCM_IN_WINDOW:
        return item
    low = max(window["low"] for window in item["outputs"].values())
    high = min(window["high"] for window in item["outputs"].values())
    if low > high:
        return item
    sizes = sizes_of(spec, form, base)
    sizes["vcm"] = _round((low + high) / 2, 0.01)
    return _evaluate(spec, form, sizes)


def _evaluate(spec, form, sizes):
    cells = {corner: Cell(spec, sizes, corner) for corner in CORNERS}
    inputs = {corner: cells[corner].input_window(sizes["vcm"]) for corner in CORNERS}
    if sizes["vicm"] is None:
        rails = (RAIL, min(cells[corner].vdd for corner in CORNERS) - RAIL)
        sizes["vicm"] = nominal_vicm(inputs.values(), sizes["vcm"], rails)
    stacks = {corner: cells[corner].stack(sizes["vicm"], sizes["vcm"]) for corner in CORNERS}
    outputs = {corner: cells[corner].output_window(stacks[corner]["nodes"]["n3"]) for corner in CORNERS}
    margins = {corner: cascade_margin(inputs[corner], outputs[corner]) for corner in CORNERS}
    item = {"sizes": sizes, "inputs": inputs, "outputs": outputs, "stacks": stacks, "cascade": margins}
    if FAMILY[form] == "folded":
        item["noise"] = noise(stacks[NOISE_CORNER])
        item["offset"] = offset(stacks[NOISE_CORNER])
    return item


def study(kit, sizes_path=None, spec_path=None):
    """Sizes, windows, stacks, cascade margin, and the noise and offset of the folded and split forms."""
    if kit not in KITS:
        raise FormError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    spec = load_spec(kit, spec_path)
    base = base_sizes(kit, sizes_path)
    return {"kit": kit, "spec": spec, "forms": {form: evaluate(spec, form, base) for form in FORMS}}


# NOISE AND OFFSET
def tail_factor(point):
    """Amplitude from the drain noise current of one half of a split tail 1 to i_out through the short.
    The current enters s1, and R1 / (R1 + 1/gm1) of it returns through M2, so that it refers to the
    input as i_n R1, R1 being one side's R1a."""
    m1 = point["devices"]["M1"]
    return point["gm_ratio"] / 2 * point["r1"] / (point["r1"] + 1 / m1.gm)


def noise(point):
    """budgets.noise of the input pair, R1, the diodes, the outer pair, the cascodes and the loads; in the
    split form each half of tail 1 adds its own row."""
    rows, _ = budgets.noise(point)
    if point["form"] == "split":
        factor = tail_factor(point)
        thermal, flicker = point["devices"]["M11a"].drain_noise(point["kelvin"])
        for name in ("M11a", "M11b"):
            output = (thermal + flicker) * factor ** 2
            rows.append({"device": name, "thermal": thermal * factor ** 2, "flicker": flicker * factor ** 2,
                         "output": output, "input_nv": math.sqrt(output) / point["gm"] * 1e9})
    total = math.sqrt(sum(row["output"] for row in rows)) / point["gm"] * 1e9
    return rows, total


def offset(point):
    """Input offset in mV from one unit of mismatch of each pair that the forms treat apart."""
    i0, r1 = point["i0"], point["r1"]
    split = point["form"] == "split"
    tail = point["devices"]["M11a"] if split else None
    return [
        {"pair": f"M1, M2 threshold, {MISMATCH_MV:g} mV", "mv": MISMATCH_MV},
        {"pair": f"R1a, R1b, {MISMATCH_PCT:g} %", "mv": 0.0 if split else i0 * r1 * MISMATCH_PCT / 100 * 1e3},
        {"pair": f"tail 1 halves current, {MISMATCH_PCT:g} %",
         "mv": i0 * r1 * MISMATCH_PCT / 100 * 1e3 if split else 0.0},
        {"pair": f"tail 1 halves threshold, {MISMATCH_MV:g} mV",
         "mv": tail.gm * r1 * MISMATCH_MV if split else 0.0},
    ]


# REPORT
def _size_text(size):
    if "segments" in size:
        return f"{size['segments']} x {size['w']:g} / {size['l']:g} um"
    fingers = f"{size['nf']} x " if size["nf"] > 1 else ""
    return f"{size['count']} x {fingers}{size['w']:g} / {size['l']:g} um {size['type'][0]}"


def _millivolts(value):
    return "not defined" if value is None else f"{1000 * value:.0f}"


def _volts(value):
    return f"{value:.3f}"


def _bound(item, side):
    value, by = item[side], item[f"{side}_by"]
    if (item["limits"].get(by) or ("",))[0] == "never":
        return f"none ({by})"
    return f"{value:.3f} ({by})"


def report(kit, sizes_path=None, spec_path=None):
    result = study(kit, sizes_path, spec_path)
    spec = result["spec"]
    forms = result["forms"]
    swing = spec["linearity"]["range_mv"] / 2
    lines = [f"# Stacks of every form of gm_cell on {kit}", "",
             f"From `python3 -m gortunesizer.budgets {kit} --forms`: the gm/ID tables and specs/{kit}.toml, no "
             f"simulation. Code {CODE}, inputs and outputs at their common modes. A device keeps VDS - VDSAT of "
             f"{1000 * sizer.HEADROOM:.0f} mV in the input stack, {1000 * sizer.STACK:.0f} mV in M5, M7 and M9 and "
             f"{1000 * sizer.TAIL2:.0f} mV in tail 2, the sizer's margins; {swing:g} mV, half the linear range, "
             "comes off M1 and off each half of a split tail 1. vicm and vcm keep "
             f"{1000 * RAIL:.0f} mV inside the rails. M1 of the folded forms sits in a well tied to its source, "
             "and M1 of the series form has its bulk on vss.", ""]

    # sizes
    lines += ["## Sizes each stack assumes", "", "| | " + " | ".join(FORMS) + " |", "|---" * (len(FORMS) + 1) + "|"]
    lines.append("| source | " + " | ".join(forms[form]["sizes"]["source"] for form in FORMS) + " |")
    rows = [
        ("Ib1 into ib1 (uA)", lambda s, t: f"{s['references']['ib1_ua']:.2f}"),
        ("Ib2, base and unit", lambda s, t: f"{s['references']['ib2_base_units']} + code of "
                                            f"{s['references']['ib2_unit_ua']:.3f} uA"),
        ("I0 per side at ss_cold (uA)", lambda s, t: f"{t['ss_cold']['i0'] * 1e6:.1f}"),
        ("I5 per side at ss_cold (uA)", lambda s, t: f"{t['ss_cold']['i5'] * 1e6:.1f}"),
        ("M1, M2", lambda s, t: _size_text(s["devices"]["M1"])),
        ("R1a, R1b", lambda s, t: f"{_size_text(s['devices']['R1a'])}, {t['ss_cold']['r1'] / 1e3:.2f} kOhm at ss_cold"),
        ("R2", lambda s, t: _size_text(s["devices"]["R2"]) if "R2" in s["devices"] else "none"),
        ("M3, M4", lambda s, t: _size_text(s["devices"]["M3"])),
        ("M5, M6", lambda s, t: _size_text(s["devices"]["M5"])),
        ("M11, MB1 (tail 1)", lambda s, t: _size_text(s["devices"]["M11"])
         + (", two halves" if s["form"] == "split" else "")),
        ("M12, MB2 (tail 2)", lambda s, t: _size_text(s["devices"]["M12"])),
        ("M7, M8", lambda s, t: _size_text(s["devices"]["M7"])),
        ("M9, M10", lambda s, t: _size_text(s["devices"]["M9"])),
        ("MC1, MC2", lambda s, t: _size_text(s["devices"]["MC1"]) if "MC1" in s["devices"]
         else "none, cascode gate placed"),
        ("vicm, vcm (V)", lambda s, t: f"{s['vicm']:.2f}, {s['vcm']:.2f}"),
        ("gm at code 8, ss_cold / ss_hot / ff_hot (uS)",
         lambda s, t: " / ".join(f"{t[corner]['gm'] * 1e6:.1f}" for corner in CORNERS)),
        ("R1 share at ss_hot", lambda s, t: f"{t['ss_hot']['share']:.3f}"),
    ]
    for label, text in rows:
        lines.append(f"| {label} | " + " | ".join(text(forms[form]["sizes"], forms[form]["stacks"]) for form in FORMS)
                     + " |")
    notes = [note for form in FORMS for note in forms[form]["sizes"]["notes"]]
    lines += [""] + [f"- {note}" for note in notes] + ([""] if notes else [])
    lines += ["The R1 share is R1 / (R1 + 1/gm1), and R1 / (R1 + 1/gm1 + 1/gm3) in the series form. Where "
              "vicm is not that of a sizes file, it is the value nearest vcm that the windows of all three "
              "corners allow, or the middle of the gap between the highest bottom and the lowest top where "
              "they do not overlap, held inside the rails. Where no sizes file gives MC1 and MC2, the cascode "
              "gate is placed at each corner so that M5 keeps exactly its margin.", ""]

    # windows
    lines += ["## Windows and cascade margin", "",
              "Each bound names the device that sets it, or the rail. The cascade margin is the lower of the "
              "two tops less the higher of the two bottoms, as the cm bench takes it.", "",
              "| form | corner | vicm low (V) | vicm high (V) | vcm low (V) | vcm high (V) | cascade (mV) | "
              "short at vicm, vcm |", "|---|---|---|---|---|---|---|---|"]
    for form in FORMS:
        item = forms[form]
        for corner in CORNERS:
            inputs, outputs = item["inputs"][corner], item["outputs"][corner]
            short = [f"{name} {1000 * (row['margin'] - row['need']):+.0f}"
                     for name, row in item["stacks"][corner]["margins"].items() if row["margin"] < row["need"] - 1e-4]
            lines.append(f"| {form} | {corner} | {_bound(inputs, 'low')} | {_bound(inputs, 'high')} | "
                         f"{_bound(outputs, 'low')} | {_bound(outputs, 'high')} | "
                         f"{_millivolts(item['cascade'][corner])} | {', '.join(short) or 'none'} |")
    lines += ["", "A short device is listed with its margin less its need (mV) at the form's vicm and vcm.", ""]

    # stacks
    for corner in CORNERS:
        vdd = forms[FORMS[0]]["stacks"][corner]["vdd"]
        lines += [f"## Stack at {corner}, vdd {vdd:.2f} V", "", "| node (V) | " + " | ".join(FORMS) + " |",
                  "|---" * (len(FORMS) + 1) + "|"]
        for node in NODES["folded"]:
            values = [forms[form]["stacks"][corner]["nodes"].get(node) for form in FORMS]
            lines.append(f"| {node} | " + " | ".join("" if value is None else _volts(value) for value in values) + " |")
        lines.append("| R1 drop, I0 R1 | " + " | ".join(_volts(forms[form]["stacks"][corner]["r1_drop"])
                                                       for form in FORMS) + " |")
        lines += ["", "| device, VDS - VDSAT (mV), need | " + " | ".join(FORMS) + " |", "|---" * (len(FORMS) + 1) + "|"]
        for name in ("M11", "M11a", "M1", "M3", "M12", "M5", "M7", "M9"):
            cells = []
            for form in FORMS:
                row = forms[form]["stacks"][corner]["margins"].get(name)
                if row is None:
                    cells.append("")
                    continue
                taken = f", less {1000 * row['swing']:.0f}" if row["swing"] else ""
                cells.append(f"{1000 * row['margin']:.0f} (of {1000 * row['need']:.0f}{taken})")
            if any(cells):
                lines.append(f"| {name} | " + " | ".join(cells) + " |")
        lines.append("")

    # noise and offset
    point = {form: forms[form]["stacks"][NOISE_CORNER] for form in ("folded", "split")}
    lines += [f"## Noise of the folded and split forms at {NOISE_CORNER}, code {CODE}, 1 MHz", "",
              "Input-referred, each device's thermal and flicker noise together, as budgets.noise takes them. In the "
              "split form each half of tail 1 adds i_n R1, R1 being one side's R1a.", "",
              "| device | folded (nV/rtHz) | split (nV/rtHz) |", "|---|---|---|"]
    tables = {form: {row["device"]: row for row in forms[form]["noise"][0]} for form in point}
    for name in tables["split"]:
        folded = tables["folded"].get(name)
        shown = "" if folded is None else f"{folded['input_nv']:.1f}"
        lines.append(f"| {name} | {shown} | {tables['split'][name]['input_nv']:.1f} |")
    lines.append(f"| total | {forms['folded']['noise'][1]:.1f} | {forms['split']['noise'][1]:.1f} |")
    lines += ["", f"## Offset of the folded and split forms at {NOISE_CORNER}", "",
              "Input offset from one unit of mismatch of each pair. A single tail 1 adds common mode only, and R1 "
              "of the split form carries no DC.", "", "| mismatch | folded (mV) | split (mV) |", "|---|---|---|"]
    for folded, split in zip(forms["folded"]["offset"], forms["split"]["offset"]):
        lines.append(f"| {folded['pair']} | {folded['mv']:.2f} | {split['mv']:.2f} |")
    lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gortunesizer.forms")
    parser.add_argument("kit")
    parser.add_argument("--sizes", help="sizes file (default: design/KIT/sizes.json where it exists)")
    parser.add_argument("--spec", help="spec file (default: specs/KIT.toml)")
    args = parser.parse_args(argv)
    try:
        text = report(args.kit, args.sizes, args.spec)
    except (FormError, SizesError, SpecError, gmid.GmidError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
