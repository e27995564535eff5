"""The wiring of gm_cell, which the Hdl21 generator and the template writer both read."""

from typing import NamedTuple

from .sizes import SizesError

PINS = "inp inn outp outn vcm cmfb_o cmfb_i ib1 ib2 ibc vdd vss"

# drain gate source bulk, folded form
# M1 and M2 sit in n-wells of their own, tied to their sources, so that the body effect does
# not take a fifth of the input stage's gain.
FOLDED = {
    "MB1": ("ib1", "ib1", "vdd", "vdd"),
    "M11": ("c1", "ib1", "vdd", "vdd"),
    "M1": ("n3", "inp", "s1", "s1"),
    "M2": ("n4", "inn", "s2", "s2"),
    "M3": ("n3", "n3", "t1", "vss"),
    "M4": ("n4", "n4", "t1", "vss"),
    "M5": ("d5", "n3", "t2", "vss"),
    "M6": ("d6", "n4", "t2", "vss"),
    "MB2": ("ib2", "ib2", "vss", "vss"),
    "M12": ("t2", "ib2", "vss", "vss"),
    "M7": ("outp", "ibc", "d5", "vss"),
    "M8": ("outn", "ibc", "d6", "vss"),
    "MC1": ("ibc", "ibc", "nbc", "vss"),
    "MC2": ("nbc", "nbc", "vss", "vss"),
    "M9": ("outp", "cmfb_i", "vdd", "vdd"),
    "M10": ("outn", "cmfb_i", "vdd", "vdd"),
    "M13": ("x", "outp", "tc1", "vss"),
    "M14": ("cmfb_o", "vcm", "tc1", "vss"),
    "M15": ("x", "outn", "tc2", "vss"),
    "M16": ("cmfb_o", "vcm", "tc2", "vss"),
    "M17": ("tc1", "ib2", "vss", "vss"),
    "M18": ("tc2", "ib2", "vss", "vss"),
    "M19": ("x", "x", "vdd", "vdd"),
    "M20": ("cmfb_o", "cmfb_o", "vdd", "vdd"),
    "M21": ("outp", "ccp", "outp", "outp"),
    "M22": ("outn", "ccn", "outn", "outn"),
    "M23": ("cmfb_i", "ccp", "cmfb_i", "cmfb_i"),
    "M24": ("cmfb_i", "ccn", "cmfb_i", "cmfb_i"),
    "M25": ("ccp", "vss", "vdd", "vdd"),
    "M26": ("ccn", "vss", "vdd", "vdd"),
}

# M21 to M24 are accumulation capacitors in wells of their own, two in series from each output to
# cmfb_i. Their gates sit at vdd through M25 and M26, long devices in triode, so that every plate
# keeps 0.8 V or more of accumulation at every corner, which one capacitor from the output to cmfb_i
# (0.1 to 0.5 V apart) would not.

# end, end; the body of every segment sits on vss
FOLDED_RESISTORS = {
    "R1a": ("c1", "s1"),
    "R1b": ("c1", "s2"),
    "R2": ("t1", "vss"),
}

FOLDED_GROUPS = (
    ("INPUT PAIR AND TAIL 1", ("MB1", "M11", "M1", "M2")),
    ("DEGENERATION AND LIFT", ("R1a", "R1b", "R2")),
    ("DIODES, OUTER PAIR AND TAIL 2", ("M3", "M4", "M5", "M6", "MB2", "M12")),
    ("CASCODES AND LOADS", ("MC1", "MC2", "M7", "M8", "M9", "M10")),
    ("COMMON-MODE FEEDBACK", ("M13", "M14", "M15", "M16", "M17", "M18", "M19", "M20")),
    ("COMMON-MODE COMPENSATION", ("M21", "M23", "M25", "M22", "M24", "M26")),
)

# series form: the folded wiring from M3 on, below NMOS followers and an NMOS tail 1
# A positive input raises the currents of M3 and M5 here, where it lowers them in the folded form,
# so M7 and M8 take swapped outputs to keep the sign of gm.
SERIES = dict(
    FOLDED,
    MB1=("ib1", "ib1", "vss", "vss"),
    M11=("t1", "ib1", "vss", "vss"),
    M1=("vdd", "inp", "s1", "vss"),
    M2=("vdd", "inn", "s2", "vss"),
    M7=("outn", "ibc", "d5", "vss"),
    M8=("outp", "ibc", "d6", "vss"),
)

# the diodes M3 and M4 sit on t1 itself, so there is no R2
SERIES_RESISTORS = {
    "R1a": ("s1", "n3"),
    "R1b": ("s2", "n4"),
}

SERIES_GROUPS = (
    ("FOLLOWERS AND TAIL 1", ("MB1", "M11", "M1", "M2")),
    ("DEGENERATION", ("R1a", "R1b")),
) + FOLDED_GROUPS[2:]


class Form(NamedTuple):
    wiring: dict         # transistor: drain gate source bulk
    resistors: dict      # resistor: end end
    groups: tuple        # netlist sections in order


FORMS = {
    "folded": Form(FOLDED, FOLDED_RESISTORS, FOLDED_GROUPS),
    "series": Form(SERIES, SERIES_RESISTORS, SERIES_GROUPS),
}


def form_of(sizes):
    form = sizes["form"]
    if form not in FORMS:
        raise SizesError(f"form '{form}' has no topology table (known: {', '.join(FORMS)})")
    return FORMS[form]


class Instance:
    """One unit of a transistor or one segment of a resistor, as both writers place it."""

    def __init__(self, name, device, kind, nets, width, length, fingers=1):
        self.name = name              # instance name without the SPICE prefix
        self.device = device          # the device of sizes.json it belongs to
        self.kind = kind              # nfet, pfet or resistor
        self.nets = nets              # d g s b, or end end body
        self.width = width            # um; a transistor's over all its fingers
        self.length = length          # um
        self.fingers = fingers


def instances(sizes):
    """Every instance of the cell in netlist order. Units and segments are separate instances, so
    that LVS and the layout match them one for one."""
    form = form_of(sizes)
    devices = sizes["devices"]
    names = [name for _, group in form.groups for name in group]
    for name in names:
        if name not in devices:
            raise SizesError(f"devices: key '{name}' is missing, which the {sizes['form']} form places")
    for name in devices:
        if name not in names:
            raise SizesError(f"devices: key '{name}' has no place in the {sizes['form']} form")

    placed = []
    for name in names:
        size = devices[name]
        if name in form.resistors:
            ends = form.resistors[name]
            segments = size["segments"]
            nodes = [ends[0]] + [f"{name.lower()}_{index}" for index in range(1, segments)] + [ends[1]]
            placed += [Instance(f"{name}_{index + 1}", name, "resistor", (nodes[index], nodes[index + 1], "vss"),
                                size["w"], size["l"]) for index in range(segments)]
            continue
        count = size["count"]
        width = size["w"] * size["nf"]
        placed += [Instance(name if count == 1 else f"{name}_{index + 1}", name, size["type"], form.wiring[name],
                            width, size["l"], size["nf"]) for index in range(count)]
    return placed


def number(value):
    """A size as both writers print it, to 0.1 nm."""
    return format(round(value, 4), ".10g")
