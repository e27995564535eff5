"""Splits the noise bench's output noise at 1 MHz by schematic device."""

import argparse
import bisect
import math
import sys
from array import array
from pathlib import Path

from .corners import ROOT
from .spice import logical_lines
from .spice import words as spice_words
from .topology import FOLDED, FOLDED_RESISTORS, PINS
from .sizes import SizesError, kit_devices, load

HERTZ = 1e6
RAW = "noise.raw"
CELL = "gm_cell"
RAILS = ("vdd", "vss")

# BSIM4 parts after a dot, resistor parts after an underscore
MOS_PARTS = {"id": "thermal", "rd": "thermal", "rs": "thermal", "rg": "thermal",
             "rbps": "thermal", "rbpd": "thermal", "rbpb": "thermal", "rbsb": "thermal",
             "rbdb": "thermal", "1overf": "flicker", "igs": "gate", "igd": "gate", "igb": "gate"}
RESISTOR_PARTS = {"thermal": "thermal", "1overf": "flicker"}
KINDS = ("thermal", "flicker", "gate")


class SplitError(ValueError):
    pass


# RAW FILE
def read_raw(path):
    """Returns the vector names and one row of values per point of an ngspice binary raw file."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SplitError(f"{path}: raw file is missing") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        if b"\nValues:" in data:
            raise SplitError(f"{path}: ASCII raw file, the noise bench writes binary")
        raise SplitError(f"{path}: no Binary section, not an ngspice raw file")
    header = data[:marker].decode("latin-1").split("\n")

    fields = {}
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            variables = header[number + 1:]
            break
        key, colon, value = line.partition(":")
        if colon:
            fields[key.strip()] = value.strip()
    else:
        raise SplitError(f"{path}: header has no Variables line")
    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in fields:
            raise SplitError(f"{path}: header has no '{key}' line")
    if not fields["Plotname"].startswith("Noise Spectral Density"):
        raise SplitError(f"{path}: plot is '{fields['Plotname']}', not the noise spectral density")
    if fields["Flags"].split()[0] != "real":
        raise SplitError(f"{path}: flags '{fields['Flags']}', a noise density must be real")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise SplitError(f"{path}: garbled count of variables or points") from None

    names = [line.split("\t") for line in variables if line.strip()]
    if len(names) != count or any(len(parts) < 4 or parts[1] != str(index)
                                  for index, parts in enumerate(names)):
        raise SplitError(f"{path}: garbled variable list ({len(names)} lines for {count} variables)")
    names = [parts[2] for parts in names]

    body = data[marker + len("Binary:\n"):]
    size = count * points * 8
    if len(body) < size:
        raise SplitError(f"{path}: truncated, {len(body)} of {size} data bytes")
    if len(body) > size and not body[size:].startswith(b"Title:"):
        raise SplitError(f"{path}: {len(body) - size} bytes after the data are not a plot")
    values = array("d")
    values.frombytes(body[:size])
    if not all(math.isfinite(value) for value in values):
        raise SplitError(f"{path}: data hold values that are not finite")
    rows = [values[point * count:(point + 1) * count] for point in range(points)]
    return names, rows


def point_at(names, rows, hertz=HERTZ):
    if "frequency" not in names:
        raise SplitError("raw file has no frequency vector")
    column = names.index("frequency")
    for row in rows:
        if abs(row[column] / hertz - 1) < 1e-6:
            return dict(zip(names, row))
    raise SplitError(f"raw file has no point at {hertz / 1e6:g} MHz")


def generators(names):
    """Returns each generator's total vector with its parts, as {total: {part vector: kind}}."""
    totals, parts = {}, []
    for name in names:
        if name == "onoise_spectrum" or not name.startswith("onoise"):
            continue
        head, dot, suffix = name.rpartition(".")
        under_head, under, under_suffix = name.rpartition("_")
        if name.startswith("onoise.") and dot and suffix in MOS_PARTS:
            parts.append((head, name, MOS_PARTS[suffix]))
        elif name.startswith("onoise_") and under and under_suffix in RESISTOR_PARTS:
            parts.append((under_head, name, RESISTOR_PARTS[under_suffix]))
        elif name.startswith(("onoise.", "onoise_")):
            totals[name] = {}
        else:
            raise SplitError(f"vector '{name}' is not a noise generator ngspice writes")
    for total, name, kind in parts:
        if total not in totals:
            raise SplitError(f"part '{name}' has no total '{total}'")
        totals[total][name] = kind

    # A part with an unknown suffix would be read as a generator of its own and counted twice.
    ordered = sorted(totals)
    for total in ordered:
        for separator in "._":
            index = bisect.bisect_left(ordered, total + separator)
            if index < len(ordered) and ordered[index].startswith(total + separator):
                raise SplitError(f"'{ordered[index]}' is neither a known part of '{total}' "
                                 "nor a generator of its own")
    return totals


def instance_path(total):
    """Instance names from the top level down, for a generator total such as
    onoise.m.xdut.xm1_1.msky130_fd_pr__pfet_01v8 or onoise_r.xdut.rw0."""
    words = total[len("onoise") + 1:].split(".")
    if len(words) > 1 and len(words[0]) == 1:
        words = words[1:]
    return words


# NETLISTS
def _logical_lines(path):
    return logical_lines(Path(path).read_text(errors="replace"))


def _include(word, base):
    target = Path(word.strip("\"'"))
    if target.is_absolute():
        return target
    for folder in (base, ROOT):
        if (folder / target).exists():
            return folder / target
    return base / target


def read_netlist(path, folder):
    """Returns (top-level elements, subcircuits) of a deck, following its includes inside the
    run folder and the project. The model libraries of the kit are not read."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: netlist is missing")
    top, subcircuits = {}, {}
    roots = [Path(folder).resolve(), ROOT]

    def walk(file, current, control):
        for line in _logical_lines(file):
            try:
                words = spice_words(line)
            except ValueError as error:
                raise SplitError(f"{file}: {error}") from None
            keyword = words[0].lower()
            if keyword == ".control":
                control = True
            elif keyword == ".endc":
                control = False
            elif control:
                continue
            elif keyword in (".include", ".inc") and len(words) > 1:
                target = _include(words[1], file.parent)
                if not any(target.resolve().is_relative_to(root) for root in roots):
                    continue
                if not target.is_file():
                    raise SplitError(f"{file}: included file {words[1]} is missing")
                current = walk(target, current, control)
            elif keyword == ".subckt" and len(words) > 1:
                current = words[1].lower()
                subcircuits[current] = {"pins": [word.lower() for word in words[2:] if "=" not in word],
                                        "elements": {}}
            elif keyword == ".ends":
                current = None
            elif not keyword.startswith("."):
                (subcircuits[current]["elements"] if current else top)[keyword] = words
        return current

    walk(path, None, False)
    return top, subcircuits


def _nodes(words):
    """Nodes and model of an element line: X has its subcircuit last before the parameters."""
    kind = words[0][0].lower()
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        return [word.lower() for word in plain[:-1]], plain[-1].lower()
    if kind == "r":
        return [word.lower() for word in words[1:3]], "r"
    if kind == "m":
        return [word.lower() for word in words[1:5]], words[5].lower()
    return [word.lower() for word in words[1:3]], kind


def _net(node):
    """Schematic net of an extracted node, which keeps its net name ahead of '__'."""
    return node.split("__")[0]


def _transistor_models(sizes, kit):
    models = kit_devices(kit)
    return {name: models[sizes["devices"][name]["type"]] for name in FOLDED}


def map_cell(elements, pins, sizes, kit="sky130"):
    """Maps every element of the gm_cell netlist to its schematic device, 'dummies' or 'wiring'."""
    if set(pins) != set(PINS.split()):
        raise SplitError(f"{CELL} pins are {' '.join(pins)}, not {PINS}")
    models = _transistor_models(sizes, kit)
    devices_of_kit = kit_devices(kit)
    resistor_prefix = devices_of_kit[devices_of_kit["resistor"]]
    known = set(PINS.split()) | {net for nets in FOLDED.values() for net in nets}
    known |= {net for nets in FOLDED_RESISTORS.values() for net in nets}

    devices, segments = {}, {}
    for key, words in elements.items():
        nodes, model = _nodes(words)
        nets = [_net(node) for node in nodes]
        if key[0] == "c":
            continue
        if key[0] == "r":
            if nets[0] != nets[1]:
                raise SplitError(f"cannot map {words[0]}: a plain resistor between nets "
                                 f"{nets[0]} and {nets[1]} is no extraction wiring")
            devices[key] = "wiring"
        elif key[0] == "x" and model in models.values():
            devices[key] = _transistor(words[0], nets, model, models)
        elif key[0] == "x" and model.startswith(resistor_prefix) and len(nets) == 3:
            if len(set(nets)) == 1 and nets[0] in RAILS:
                devices[key] = "dummies"
            else:
                segments[key] = nets
        else:
            raise SplitError(f"cannot map {words[0]}: no rule for model {model}")
    devices.update(_resistor_chains(segments, elements, known))
    return devices


def _transistor(name, nets, model, models):
    if len(nets) != 4:
        raise SplitError(f"cannot map {name}: {len(nets)} terminals")
    drain, gate, source, bulk = nets
    found = [device for device, (d, g, s, b) in FOLDED.items()
             if models[device] == model and g == gate and b == bulk
             and (d, s) in ((drain, source), (source, drain))]
    if len(found) == 1:
        return found[0]
    if len(set(nets)) == 1 and nets[0] in RAILS:
        return "dummies"
    if found:
        raise SplitError(f"cannot map {name}: matches {' and '.join(found)}")
    raise SplitError(f"cannot map {name}: {model} with d={drain} g={gate} s={source} b={bulk} "
                     "is no device of the schematic")


def _resistor_chains(segments, elements, known):
    # Segments of one resistor meet on inner nets (r1a_1, or net_5_565_41_99 after extraction),
    # so they are joined through every net that the schematic does not name.
    parent = {key: key for key in segments}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    by_net = {}
    for key, nets in segments.items():
        for net in nets[:2]:
            if net not in known:
                by_net.setdefault(net, []).append(key)
    for keys in by_net.values():
        for key in keys[1:]:
            parent[root(key)] = root(keys[0])

    chains = {}
    for key in segments:
        chains.setdefault(root(key), []).append(key)
    mapped = {}
    for keys in chains.values():
        ends = sorted(net for key in keys for net in segments[key][:2] if net in known)
        found = [name for name, pair in FOLDED_RESISTORS.items() if sorted(pair) == ends]
        if len(found) != 1:
            listed = " ".join(elements[key][0] for key in sorted(keys))
            raise SplitError(f"cannot map resistor {listed}: ends {' '.join(ends) or 'none'} "
                             "are those of no schematic resistor")
        mapped.update({key: found[0] for key in keys})
    return mapped


# SPLIT
def deck_of(folder):
    folder = Path(folder)
    if (folder / "run.sp").is_file():
        return folder / "run.sp"
    decks = sorted(folder.glob("*.sp"))
    if len(decks) != 1:
        raise SplitError(f"{folder}: expected one deck, found {len(decks)}")
    return decks[0]


def split(folder, netlist=None, kit="sky130", sizes_path=None):
    """Returns the split at 1 MHz as a dictionary of figures and of groups by device."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SplitError(f"{folder}: run folder is missing")
    names, rows = read_raw(folder / RAW)
    point = point_at(names, rows)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in point:
            raise SplitError(f"raw file has no {name} vector")
    if point["inoise_spectrum"] <= 0 or point["onoise_spectrum"] <= 0:
        raise SplitError("raw file has no positive noise at 1 MHz")
    totals = generators(names)
    if not totals:
        raise SplitError("raw file has no per-device generators")

    deck = deck_of(folder)
    top, _ = read_netlist(deck, folder)
    if netlist is None:
        netlist = folder / "cells.spice" if (folder / "cells.spice").is_file() else deck
    _, subcircuits = read_netlist(netlist, folder)
    if CELL not in subcircuits:
        raise SplitError(f"{netlist}: no subcircuit {CELL}")
    try:
        sizes = load(sizes_path or ROOT / f"design/{kit}/sizes.json", kit)
    except SizesError as error:
        raise SplitError(str(error)) from None
    cell = subcircuits[CELL]
    devices = map_cell(cell["elements"], cell["pins"], sizes, kit)
    instances = [key for key, words in top.items() if key[0] == "x" and _nodes(words)[1] == CELL]
    if len(instances) != 1:
        raise SplitError(f"{deck}: expected one instance of {CELL}, found {len(instances)}")

    gain = point["onoise_spectrum"] / point["inoise_spectrum"]
    groups = {}
    for total, parts in totals.items():
        path = instance_path(total)
        if path[0] == instances[0]:
            if len(path) < 2 or path[1] not in devices:
                raise SplitError(f"cannot map generator {total}: {CELL} holds no element "
                                 f"{path[1] if len(path) > 1 else ''}")
            device, element = devices[path[1]], path[1]
        elif path[0] in top:
            label = top[path[0]][0]
            device, element = (label[1:] if label[0] in "xX" else label), path[0]
        else:
            raise SplitError(f"cannot map generator {total}: the deck holds no element {path[0]}")
        group = groups.setdefault(device, {"elements": set(), "power": 0.0,
                                           "parts": {kind: 0.0 for kind in KINDS}, "whole": True})
        group["elements"].add(element)
        group["power"] += point[total] ** 2
        for name, kind in parts.items():
            group["parts"][kind] += point[name] ** 2
        group["whole"] = group["whole"] and bool(parts)

    total_power = point["onoise_spectrum"] ** 2
    table = []
    for device, group in groups.items():
        row = {"device": device, "units": len(group["elements"]),
               "vn_nv": math.sqrt(group["power"]) / gain * 1e9,
               "share_pct": 100 * group["power"] / total_power}
        for kind in KINDS:
            row[f"{kind}_nv"] = math.sqrt(group["parts"][kind]) / gain * 1e9 if group["whole"] else None
        table.append(row)
    order = list(FOLDED) + list(FOLDED_RESISTORS)
    table.sort(key=lambda row: (-round(row["share_pct"], 3),
                                order.index(row["device"]) if row["device"] in order else len(order),
                                row["device"]))
    rss = math.sqrt(sum(group["power"] for group in groups.values()))
    return {"gain_us": gain * 1e6, "total_nv": point["inoise_spectrum"] * 1e9,
            "rss_nv": rss / gain * 1e9, "onoise_pa": point["onoise_spectrum"] * 1e12,
            "rss_pa": rss * 1e12, "groups": table}


def render(result):
    def number(value, digits):
        return "-" if value is None else f"{value:.{digits}f}"

    lines = [f"noise at 1 MHz, gain {result['gain_us']:.2f} uS (onoise over inoise)",
             f"{'device':<10} {'units':>5} {'vn nV/rtHz':>10} {'share %':>8} "
             f"{'thermal':>8} {'flicker':>8} {'gate':>8}"]
    for row in result["groups"]:
        lines.append(f"{row['device']:<10} {row['units']:>5} {row['vn_nv']:>10.2f} "
                     f"{row['share_pct']:>8.2f} {number(row['thermal_nv'], 2):>8} "
                     f"{number(row['flicker_nv'], 2):>8} {number(row['gate_nv'], 3):>8}")
    lines.append(f"total (inoise_spectrum)        {result['total_nv']:.2f} nV/rtHz")
    lines.append(f"root-sum-square of generators  {result['rss_nv']:.2f} nV/rtHz")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer-noise-split")
    parser.add_argument("folder", help="run folder of the noise bench")
    parser.add_argument("--netlist", help="netlist holding gm_cell (default: cells.spice, else the deck)")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    try:
        result = split(args.folder, args.netlist, args.kit)
    except (SplitError, SizesError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(render(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
