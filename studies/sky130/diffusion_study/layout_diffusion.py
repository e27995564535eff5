#!/usr/bin/env python3
"""Diffusion areas and perimeters of the schematic against those that Magic extracts from the layout."""
import argparse
import collections
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from gortunesizer import spice  # noqa: E402

SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
EXTRACTED = ROOT / "build/extracted/gm_cell.spice"


def value(text, parameters):
    """A parameter of the kit package, a number or one of its expressions of w and nf."""
    names = {"w": float(parameters["w"]), "nf": float(parameters.get("nf", 1)), "int": int}
    return float(eval(text, {"__builtins__": {}}, names))


def sums(placed, net_of):
    """Area and perimeter on each terminal net, by group: model, finger width, length and gate net."""
    groups = collections.defaultdict(collections.Counter)
    for nodes, model, parameters in placed:
        if "fet" not in model:
            continue
        drain, gate, source, _ = (net_of(node) for node in nodes)
        fingers = float(parameters.get("nf", 1))
        key = (model.rsplit("__", 1)[-1], round(float(parameters["w"]) / fingers, 3), float(parameters["l"]), gate)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            groups[key][net, "area"] += value(parameters[area], parameters)
            groups[key][net, "perimeter"] += value(parameters[perimeter], parameters)
    return groups


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(EXTRACTED), help="from: signoff extract signoff/gm_sky130.toml gm_cell")
    args = parser.parse_args()
    extracted = Path(args.extracted)
    if not extracted.is_file():
        sys.exit(f"{extracted} is missing: run signoff extract signoff/gm_sky130.toml gm_cell first")
    schematic = sums(spice.instances(SCHEMATIC.read_text(), "gm_cell").values(), lambda node: node)
    layout = sums(spice.instances(extracted.read_text(), "gm_cell").values(), lambda node: node.split("__")[0])

    print("| devices (model, finger w, l, gate) | net | schematic area / perimeter | layout area / perimeter |")
    print("|---|---|---|---|")
    differ, dummies = 0, 0
    for key in sorted(set(schematic) | set(layout)):
        if key not in schematic:
            dummies += 1
            print(f"| {key[0]} {key[1]:g} um x {key[2]:g} um, gate {key[3]} | | dummy, which LVS drops | |")
            continue
        nets = sorted({net for net, _ in schematic[key]} | {net for net, _ in layout[key]})
        for net in nets:
            ours = (schematic[key][net, "area"], schematic[key][net, "perimeter"])
            theirs = (layout[key][net, "area"], layout[key][net, "perimeter"])
            same = all(abs(a - b) <= 1e-3 * max(abs(a), abs(b), 1e-9) for a, b in zip(ours, theirs))
            differ += not same
            print(f"| {key[0]} {key[1]:g} um x {key[2]:g} um, gate {key[3]} | {net} | "
                  f"{ours[0]:.4g} um2 / {ours[1]:.4g} um | {theirs[0]:.4g} um2 / {theirs[1]:.4g} um |"
                  + ("" if same else " differ"))
    print(f"\n{differ} nets differ; {dummies} groups of dummies")


if __name__ == "__main__":
    main()
