"""Plain-template writer of the gm_cell schematic netlist."""

import argparse
import sys
from pathlib import Path

from .sizes import SizesError, kit_devices, load, resistor_model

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

# end, end, resistor body tap
RESISTORS = {
    "R1a": ("c1", "s1"),
    "R1b": ("c1", "s2"),
    "R2": ("t1", "vss"),
}

REPLICAS = ("M5", "M6", "M7", "M8", "M9", "M10")

GROUPS = (
    ("INPUT PAIR AND TAIL 1", ("MB1", "M11", "M1", "M2")),
    ("DEGENERATION AND LIFT", ("R1a", "R1b", "R2")),
    ("DIODES, OUTER PAIR AND TAIL 2", ("M3", "M4", "M5", "M6", "MB2", "M12")),
    ("CASCODES AND LOADS", ("MC1", "MC2", "M7", "M8", "M9", "M10")),
    ("COMMON-MODE FEEDBACK", ("M13", "M14", "M15", "M16", "M17", "M18", "M19", "M20")),
    ("COMMON-MODE COMPENSATION", ("M21", "M23", "M25", "M22", "M24", "M26")),
)


def transistor_lines(kit, name, size, terminals):
    model = kit_devices(kit)[size["type"]]
    drain, gate, source, bulk = terminals
    width = round(size["w"] * size["nf"], 4)
    lines = []
    for index in range(size["count"]):
        label = name if size["count"] == 1 else f"{name}_{index + 1}"
        lines.append(f"X{label} {drain} {gate} {source} {bulk} {model} W={width:g} L={size['l']:g} nf={size['nf']}")
    return lines


def resistor_lines(kit, name, size, ends):
    model = resistor_model(kit, size["w"])
    nodes = [ends[0]] + [f"{name.lower()}_{index}" for index in range(1, size["segments"])] + [ends[1]]
    return [f"X{name}_{index + 1} {nodes[index]} {nodes[index + 1]} vss {model} L={size['l']:g}"
            for index in range(size["segments"])]


def render(sizes, source="design/sky130/sizes.json"):
    kit = sizes["kit"]
    if sizes["form"] != "folded":
        raise SizesError(f"form '{sizes['form']}' has no template yet")
    out = [f"* gm_cell, written by gortunesizer.netlist from {source}; do not edit",
           f".subckt gm_cell {PINS}"]
    for title, names in GROUPS:
        out.append(f"* {title}")
        for name in names:
            size = sizes["devices"][name]
            if name in RESISTORS:
                out += resistor_lines(kit, name, size, RESISTORS[name])
            else:
                out += transistor_lines(kit, name, size, FOLDED[name])
    out += [".ends gm_cell", ""]
    return "\n".join(out)


# res_high_po head and sheet at typical, from the kit's model cards
HEAD_OHM_UM = 345.8312
SHEET_OHM = 325.0
LENGTH_GROWTH_UM = 0.247


def resistor_ohms(width, length, segments=1):
    head = HEAD_OHM_UM / (width + 0.1558)
    return segments * (head + SHEET_OHM * (length + LENGTH_GROWTH_UM) / width)


def resistor_length(width, ohms):
    head = HEAD_OHM_UM / (width + 0.1558)
    return (ohms - head) * width / SHEET_OHM - LENGTH_GROWTH_UM


def render_operating(sizes, source="design/sky130/sizes.json"):
    references = sizes["references"]
    width = sizes["devices"]["R1a"]["w"]
    rb_ohms = references["vref_v"] / (references["ib1_ua"] * 1e-6)
    values = {
        "vicm": sizes["vicm"],
        "vcm": sizes["vcm"],
        "vref": references["vref_v"],
        "rb_l": round(resistor_length(width, rb_ohms), 3),
        "ib1_copy": 1,
        "ib2_unit": references["ib2_unit_ua"] * 1e-6,
        "ib2_base_units": references["ib2_base_units"],
        "ib2_code0": references["ib2_base_units"] * references["ib2_unit_ua"] * 1e-6,
        "ibc": references["ibc_ua"] * 1e-6,
        "iref": references["iref_ua"] * 1e-6,
    }
    for name in ("M1", "M9", "M11", "M12"):
        values[f"count_{name.lower()}"] = sizes["devices"][name]["count"]
    out = [f"* operating point of gm_cell, written by gortunesizer.netlist from {source}; do not edit"]
    out += [f".param {name}={value:g}" for name, value in values.items()]
    out += [f".csparam {name}_c={{{name}}}" for name in values]

    # one unit of each output-stack device, for the replicas of the cm bench
    for name in REPLICAS:
        size = sizes["devices"][name]
        out.append(f".param {name.lower()}_w={round(size['w'] * size['nf'], 4):g} "
                   f"{name.lower()}_l={size['l']:g} {name.lower()}_nf={size['nf']}")
    return "\n".join(out) + "\n"


def write(kit, sizes_path, out_path, operating_path=None):
    sizes = load(sizes_path, kit)
    text = render(sizes, str(sizes_path))
    operating = render_operating(sizes, str(sizes_path))
    Path(out_path).write_text(text)
    if operating_path:
        Path(operating_path).write_text(operating)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer-netlist")
    parser.add_argument("kit")
    parser.add_argument("--sizes")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    try:
        kit_devices(args.kit)
        sizes_path = args.sizes or f"design/{args.kit}/sizes.json"
        out_path = args.out or f"design/{args.kit}/gm_cell.spice"
        operating_path = str(Path(out_path).with_name("operating.spice"))
        write(args.kit, sizes_path, out_path, operating_path)
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
