"""gm/ID tables of the kits' transistors and resistors, from ngspice sweeps with one model load per corner."""

import argparse
import bisect
import concurrent.futures
import functools
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from .corners import ROOT, KitError, corners, header, library, pdk_root, spiceinit
from .simulate import FIGURE

FORMAT = 2
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HERTZ = 1e6
STEP_V = 0.01
WIDTH_UM = 5.0
# dense below 0.6 V, where gds changes fastest as the device leaves triode
VDS_V = (0.05, 0.1, 0.2, 0.3, 0.4, 0.6)
VSB_V = (0.0, 0.2, 0.4, 0.6, 0.8)
RESISTOR_LENGTHS_UM = (5.0, 10.0, 20.0)
RESISTOR_BIAS_V = 0.1
TIMEOUT_S = 900

CHARGES = ("cdg_w", "cdd_w", "csg_w", "cbg_w", "cgso_w", "cgdo_w", "cgbo_w")
QUANTITIES = ("id_w", "gm_id", "gds_id", "cgg_w", "cgd_w", "ft", "vt", "vdsat", "gamma", "flicker") + CHARGES
POINT_NAMES = QUANTITIES + ("vgs", "l_um", "vds", "vsb", "gm_w", "gds_w")  # a lookup's answer, in its order
POINTS_KEPT = 60000   # answers each table keeps before it starts afresh, about 60 MB
UNITS = {"id_w": "A/m", "gm_id": "1/V", "gds_id": "1/V", "cgg_w": "F/m", "cgd_w": "F/m", "ft": "Hz",
         "vt": "V", "vdsat": "V", "gamma": "", "flicker": "1/Hz", **{name: "F/m" for name in CHARGES}}

# Operating-point names of each model. Cgg and Cgd are the intrinsic parts, to which the
# overlap parts are added, because neither model counts the overlap in them. cdg, cdd and csg
# are intrinsic too, and the junctions are reported apart.
BSIM4 = {"gm": "gm", "gds": "gds", "cgg": "cgg", "cgd": "cgd", "overlap_s": "cgso", "overlap_d": "cgdo",
         "vt": "vth", "vdsat": "vdsat", "cdg": "cdg", "cdd": "cdd", "csg": "csg"}
PSP103 = {"gm": "gm", "gds": "gds", "cgg": "cgg", "cgd": "cgd", "overlap_s": "cgsol", "overlap_d": "cgdol",
          "vt": "vth", "vdsat": "vdss", "cdg": "cdg", "cdd": "cdd", "csg": "csg"}
# Each saved vector costs the DC sweep about 1 ms, so cbg is taken from the conservation of the gate's
# charge, cgg + cdg + csg + cbg = 0, and the gate-bulk overlap, which is the same at every bias, is saved
# once for each device and length.
OVERLAP_B = {"sky130": "cgbo", "sg13g2": "lp_cgbov"}

# JUNCTION SWEEP
# The first four geometries fix the four coefficients of the fit and the last one is held against it.
JUNCTION_GEOMETRIES = (  # (W um, fingers, area um2, perimeter um)
    (5.0, 1, 1.45, 10.58),
    (5.0, 1, 5.8, 10.58),
    (5.0, 1, 1.45, 30.0),
    (2.0, 1, 1.45, 10.58),
    (6.0, 3, 1.2, 9.2),
)
JUNCTION_LENGTH_UM = 1.0
JUNCTION_PARTS = ("area", "perimeter", "edge", "finger")
JUNCTION_SIDES = ("drain", "source")
JUNCTION_FIT = 2e-3   # the held-out instance against the fit
GATE_OFF_V = 0.5      # gate beyond the bulk in a junction check, so that the channel is off

# SG13G2's sg13_lv_nmos and sg13_lv_pmos defaults, from which they work out the diffusion of a unit
SG13G2_DIFFUSION = {"z1": 0.34, "z2": 0.38, "wmin": 0.15}

KITS = {
    "sky130": {
        "devices": {
            "nfet_01v8": {"type": "nfet", "model": "sky130_fd_pr__nfet_01v8", "polarity": 1},
            "pfet_01v8": {"type": "pfet", "model": "sky130_fd_pr__pfet_01v8", "polarity": -1},
        },
        "lengths_um": (0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
        "instance": "{model} W={w:g} L={l:g} nf=1",
        "junction_instance": "{model} W={w:g} L={l:g} nf={fingers} ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        "path": "m.{name}.m{model}",
        "outputs": BSIM4,
        "junctions": {"drain": "capbd", "source": "capbs"},
        # BSIM4 reports each off-diagonal capacitance as dQi/dVj, PSP103 as -dQi/dVj
        "coupling_sign": 1,
        "noise_total": "onoise.{path}",
        "flicker_parts": (".1overf",),
        "resistors": {"res_high_po": (0.35, 0.69, 1.41, 2.85, 5.73)},
        "resistor": "sky130_fd_pr__res_high_po_{tag} L={l:g}",
    },
    "sg13g2": {
        "devices": {
            "sg13_lv_nmos": {"type": "nmos", "model": "sg13_lv_nmos", "polarity": 1},
            "sg13_lv_pmos": {"type": "pmos", "model": "sg13_lv_pmos", "polarity": -1},
        },
        "lengths_um": (0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0),
        "instance": "{model} w={w:g}u l={l:g}u ng=1",
        # as above zero takes the subcircuit past its own areas
        "junction_instance": ("{model} w={w:g}u l={l:g}u ng={fingers} ad={area:g}p as={area:g}p pd={perimeter:g}u "
                              "ps={perimeter:g}u"),
        "path": "n.{name}.n{model}",
        "outputs": PSP103,
        "junctions": {"drain": "cjd", "source": "cjs"},
        "coupling_sign": -1,
        "noise_total": "onoise_{path}",
        # PSP103 names its channel and edge flicker sources alike, and both are summed
        "flicker_parts": ("_flicker",),
        "resistors": {"rppd": (0.5, 1.0, 2.0)},
        "resistor": "rppd w={w:g}u l={l:g}u b=0",
    },
}


class GmidError(ValueError):
    pass


class GridError(GmidError):
    pass


class TableError(GmidError):
    pass


def kit_table(kit):
    if kit not in KITS:
        raise GmidError(f"unknown kit '{kit}' (known: {', '.join(sorted(KITS))})")
    return KITS[kit]


def corner_of(kit, name):
    kit_table(kit)
    try:
        table = corners(kit)
    except KitError as error:
        raise GmidError(str(error)) from None
    if name not in table:
        raise GmidError(f"unknown corner '{name}' of kit {kit} (known: {', '.join(table)})")
    return table[name]


def table_path(kit, corner):
    return ROOT / "build/gmid" / kit / f"{corner}.npz"


# SWEEP DEFINITION
@functools.lru_cache
def _vgs_grid(vdd, points):
    # every table load builds the sweep for its key, so the grid is rounded once
    return tuple(round(vdd * index / points, 9) for index in range(points + 1))


def sweep(kit, corner_name):
    """Every number that shapes the deck of one corner, which the cache key also covers."""
    kit_data = kit_table(kit)
    corner = corner_of(kit, corner_name)
    vdd = float(corner["vdd"])
    points = math.ceil(round(vdd / STEP_V, 6))
    return {
        "format": FORMAT,
        "kit": kit,
        "corner": corner_name,
        "celsius": float(corner["temp"]),
        "vdd": vdd,
        "vgs": list(_vgs_grid(vdd, points)),
        "vds": sorted({round(value, 6) for value in (*VDS_V, vdd / 2, vdd) if value <= vdd}),
        "vsb": list(VSB_V),
        "lengths_um": list(kit_data["lengths_um"]),
        "width_um": WIDTH_UM,
        "devices": {name: dict(device) for name, device in kit_data["devices"].items()},
        "resistors": {name: list(widths) for name, widths in kit_data["resistors"].items()},
        "resistor_lengths_um": list(RESISTOR_LENGTHS_UM),
        "resistor_bias_v": RESISTOR_BIAS_V,
        "noise_hertz": HERTZ,
        "junction_geometries": [list(geometry) for geometry in JUNCTION_GEOMETRIES],
        "junction_length_um": JUNCTION_LENGTH_UM,
    }


def instances(definition):
    """(device, L index, VDS index, VSB index, instance name) for every transistor of the deck."""
    out = []
    for letter, device in zip("ab", definition["devices"]):
        for il in range(len(definition["lengths_um"])):
            for iv in range(len(definition["vds"])):
                for ib in range(len(definition["vsb"])):
                    out.append((device, il, iv, ib, f"x{letter}_{il}_{iv}_{ib}"))
    return out


def junction_instances(definition):
    """(device, geometry index, instance name) for every instance of the junction deck."""
    return [(device, index, f"xj{letter}_{index}")
            for letter, device in zip("ab", definition["devices"])
            for index in range(len(definition["junction_geometries"]))]


def resistor_instances(definition):
    out = []
    for kind, widths in definition["resistors"].items():
        for iw in range(len(widths)):
            for il in range(len(definition["resistor_lengths_um"])):
                out.append((kind, iw, il, f"r_{kind}_{iw}_{il}"))
    return out


# MODEL SOURCES AND CACHE KEY
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(?:\s+(\S+))?\s*$", re.I)


def _section_text(path, name):
    text = _read(path)
    match = re.search(rf"^\s*\.lib\s+{re.escape(name)}\s*$(.*?)^\s*\.endl\b", text, re.S | re.M | re.I)
    if not match:
        raise GmidError(f"{path} has no section {name}")
    return match[1]


def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise GmidError(f"model file missing: {path}") from None


def _sources(text, folder, seen):
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if not match:
            continue
        target = Path(match[2].strip("\"'"))
        path = target if target.is_absolute() else folder / target
        section = match[3].strip("\"'") if match[3] and match[1].lower() == "lib" else None
        if (path, section) in seen:
            continue
        seen.add((path, section))
        body = _section_text(path, section) if section else _read(path)
        yield f"{path.name} {section or ''}", body
        yield from _sources(body, path.parent, seen)


def model_sources(kit, corner_name):
    """The model text that one corner's deck loads, with every file it includes, in load order."""
    corner_of(kit, corner_name)
    try:
        lines = header(kit, corner_name).splitlines()
        files = library(kit)
    except KitError as error:
        raise GmidError(str(error)) from None
    parts = [("header", "\n".join(lines))]
    parts += list(_sources("\n".join(lines), files[0].parent, set()))
    parts += [(path.name, hashlib.sha256(path.read_bytes()).hexdigest())
              for path in files if path.suffix == ".osdi"]
    return parts


def table_key(kit, corner_name):
    digest = hashlib.sha256()
    definition = sweep(kit, corner_name)
    digest.update(json.dumps(definition, sort_keys=True).encode())
    # the model text and the deck are hashed without the machine's own PDK_ROOT, so that a moved kit keeps its tables
    root = str(pdk_root())
    for name, text in model_sources(kit, corner_name):
        digest.update(name.encode())
        digest.update(text.replace(root, "$PDK_ROOT").encode())
    digest.update(b"deck")
    digest.update(deck(kit, corner_name).replace(root, "$PDK_ROOT").encode())
    digest.update(b"junction deck")
    digest.update(junction_deck(kit, corner_name).replace(root, "$PDK_ROOT").encode())
    return digest.hexdigest()


# DECK
def noise_file(index):
    return f"noise_{index:03d}.raw"


def deck(kit, corner_name):
    definition = sweep(kit, corner_name)
    kit_data = kit_table(kit)
    vdd = definition["vdd"]
    lines = [f"* gm/ID sweeps of {kit} at {corner_name}, written by gortunesizer.gmid",
             "* MODELS", header(kit, corner_name).rstrip("\n"), "* END OF MODELS", "",
             "* GATE AND BULK DRIVE",
             "* Each device and length has its own gate node, and each device and VSB one bulk source. With every",
             "* gate on one node, reordering the matrix took most of each noise run, and a bulk source per transistor",
             "* lengthened the node list that ngspice walks once for every node it deletes between runs.",
             "Vgn gn 0 0 ac 1"]
    letters = dict(zip(definition["devices"], "ab"))
    for device, letter in letters.items():
        sign = definition["devices"][device]["polarity"]
        lines += [f"Eg{letter}_{il} g{letter}_{il} 0 gn 0 {sign}" for il in range(len(definition["lengths_um"]))]
        lines += [f"Vb{letter}_{ib} b{letter}_{ib} 0 {-sign * vsb:g}" for ib, vsb in enumerate(definition["vsb"])]
    lines += ["", "* TRANSISTORS"]
    saves = []
    for device, il, iv, ib, name in instances(definition):
        data = definition["devices"][device]
        sign = data["polarity"]
        letter = letters[device]
        model = kit_data["instance"].format(model=data["model"], w=WIDTH_UM, l=definition["lengths_um"][il])
        lines += [f"Vd_{name} d_{name} 0 {sign * definition['vds'][iv]:g}",
                  f"{name} d_{name} g{letter}_{il} 0 b{letter}_{ib} {model}",
                  f"F_{name} 0 out Vd_{name} 1"]
        path = kit_data["path"].format(name=name, model=data["model"])
        saves.append(f"i(Vd_{name})")
        saves += [f"@{path}[{kit_data['outputs'][part]}]" for part in kit_data["outputs"]]
        if iv == ib == 0:
            saves.append(f"@{path}[{OVERLAP_B[kit]}]")
    lines += ["* every drain current into one 1 Ohm load, so that each device's noise reaches the output",
              "Rout out 0 1", "", "* RESISTORS"]
    for kind, iw, il, name in resistor_instances(definition):
        width = definition["resistors"][kind][iw]
        model = kit_data["resistor"].format(tag=f"{width:.2f}".replace(".", "p"), w=width,
                                            l=definition["resistor_lengths_um"][il])
        lines += [f"V_{name} n_{name} 0 {RESISTOR_BIAS_V:g}", f"X{name} n_{name} 0 0 {model}"]
        saves.append(f"i(V_{name})")

    # run writes each noise analysis straight into its raw file, so the 12,000 vectors of a
    # noise plot are never built in memory, written and destroyed again
    lines += ["", "* NOISE, run once a gate voltage", f".noise v(out) Vgn lin 1 {HERTZ:g} {HERTZ:g} 1"]
    points = len(definition["vgs"]) - 1
    # ngspice's save takes a limited number of arguments, so the list is cut into short lines
    lines += ["", ".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 12]) for start in range(0, len(saves), 12)]
    lines += [f"dc Vgn 0 {vdd:g} {vdd / points:.9g}", "write dc.raw", "destroy all", "delete all"]
    for index, vgs in enumerate(definition["vgs"]):
        lines += [f"alter Vgn dc = {vgs:.9g}", f"run {noise_file(index)}"]
    lines += ["echo gmid sweeps done", ".endc", ".end", ""]
    return "\n".join(lines)


def junction_deck(kit, corner_name):
    """Gate-off instances of a few diffusion areas, perimeters, widths and fingers, whose bulks follow one
    swept source, so that one DC sweep gives each junction against its reverse bias on the gate grid."""
    definition = sweep(kit, corner_name)
    kit_data = kit_table(kit)
    vdd = definition["vdd"]
    points = len(definition["vgs"]) - 1
    lines = [f"* junction sweeps of {kit} at {corner_name}, written by gortunesizer.gmid",
             "* MODELS", header(kit, corner_name).rstrip("\n"), "* END OF MODELS", "", "* REVERSE BIAS", "Vj j 0 0"]
    letters = dict(zip(definition["devices"], "ab"))
    lines += [f"Ej{letter} j{letter} 0 j 0 {-definition['devices'][device]['polarity']}"
              for device, letter in letters.items()]
    lines += ["", "* JUNCTIONS"]
    saves = []
    for device, index, name in junction_instances(definition):
        data = definition["devices"][device]
        width, fingers, area, perimeter = definition["junction_geometries"][index]
        model = kit_data["junction_instance"].format(model=data["model"], w=width, l=definition["junction_length_um"],
                                                     fingers=fingers, area=area, perimeter=perimeter)
        lines.append(f"{name} 0 0 0 j{letters[device]} {model}")
        path = kit_data["path"].format(name=name, model=data["model"])
        saves += [f"@{path}[{label}]" for label in kit_data["junctions"].values()]
    lines += ["", ".control", "set filetype=binary"]
    lines += ["save " + " ".join(saves[start:start + 12]) for start in range(0, len(saves), 12)]
    lines += [f"dc Vj 0 {vdd:g} {vdd / points:.9g}", "write junction.raw", "echo junction sweeps done",
              ".endc", ".end", ""]
    return "\n".join(lines)


def count_loads(text):
    """Model loads in a deck: its .lib and .include lines, and every block of them."""
    loads = [line for line in text.splitlines() if INCLUDE.match(line)]
    blocks = text.count("* MODELS\n")
    return len(loads), blocks


# RAW FILES
# A build reads 121 to 181 noise files that list the same 12,000 vectors, so each list of
# vector names is parsed once and kept by the bytes of its header.
_NAMES = {}


def _names(block, path, plot):
    names = _NAMES.get(block)
    if names is None:
        rows = [item.split("\t") for item in block.decode("latin-1").split("\n")[1:] if item.strip()]
        if any(len(parts) < 3 for parts in rows):
            raise GmidError(f"{path}: plot {plot} has a garbled list of variables")
        names = [parts[2] for parts in rows]
        if len(_NAMES) >= 4:
            _NAMES.clear()
        _NAMES[block] = names
    return names


def read_plots(path):
    """Every plot of a binary ngspice raw file, as (plot name, vector names, values[point, vector])."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise GmidError(f"{path}: raw file is missing") from None
    plots, offset = [], 0
    while offset < len(data):
        marker = data.find(b"Binary:\n", offset)
        if marker < 0:
            raise GmidError(f"{path}: plot {len(plots) + 1} has no Binary section")
        head = data[offset:marker]
        split = head.find(b"\nVariables:")
        if split < 0:
            raise GmidError(f"{path}: plot {len(plots) + 1} has a garbled header")
        fields = {}
        for line in head[:split].decode("latin-1").split("\n"):
            key, colon, value = line.partition(":")
            if colon:
                fields[key.strip()] = value.strip()
        if "No. Variables" not in fields or "No. Points" not in fields:
            raise GmidError(f"{path}: plot {len(plots) + 1} has a garbled header")
        if fields.get("Flags", "").split()[:1] != ["real"]:
            raise GmidError(f"{path}: plot {len(plots) + 1} is not real")
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = _names(head[split + 1:], path, len(plots) + 1)
        if len(names) != count:
            raise GmidError(f"{path}: plot {len(plots) + 1} lists {len(names)} of {count} variables")
        start = marker + len(b"Binary:\n")
        end = start + count * points * 8
        if end > len(data):
            raise GmidError(f"{path}: truncated in plot {len(plots) + 1}")
        values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
        plots.append((fields.get("Plotname", ""), names, values))
        offset = end
    if not plots:
        raise GmidError(f"{path}: no plot")
    return plots


def _bare(name):
    key = name.lower()
    if key[:2] in ("i(", "v(") and key.endswith(")"):
        key = key[2:-1]
    return key


def columns(names):
    """Index of every vector by its bare lower-case name, the first where a name repeats."""
    index = {}
    for number, name in enumerate(names):
        index.setdefault(_bare(name), number)
    return index


def _column(index, wanted, where):
    key = _bare(wanted)
    if key not in index:
        raise GmidError(f"{where}: vector {wanted} is missing")
    return index[key]


# TABLE FROM ONE RUN
def assemble(kit, corner_name, folder):
    """Builds the table arrays from the raw files of one corner's run."""
    definition = sweep(kit, corner_name)
    kit_data = kit_table(kit)
    outputs = kit_data["outputs"]
    vgs = np.array(definition["vgs"])
    kelvin = definition["celsius"] + 273.15
    shape = (len(definition["lengths_um"]), len(definition["vds"]), len(definition["vsb"]), len(vgs))

    plots = read_plots(Path(folder) / "dc.raw")
    if len(plots) != 1:
        raise GmidError(f"{folder}/dc.raw: {len(plots)} plots, one DC sweep expected")
    _, names, values = plots[0]
    index = columns(names)
    if values.shape[0] != len(vgs):
        raise GmidError(f"{folder}/dc.raw: {values.shape[0]} points, {len(vgs)} expected")
    sweep_column = values[:, _column(index, "v-sweep", f"{folder}/dc.raw")]
    if not np.allclose(sweep_column, vgs, atol=1e-9):
        raise GmidError(f"{folder}/dc.raw: the gate sweep is not the one of the definition")

    noise_names, density = None, []
    for number in range(len(vgs)):
        path = Path(folder) / noise_file(number)
        plots = read_plots(path)
        plot_name, plot_names, plot_values = plots[0]
        if noise_names is None:
            noise_names = plot_names
        if len(plots) != 1 or not plot_name.startswith("Noise Spectral Density") or plot_names != noise_names:
            raise GmidError(f"{path}: not one noise density with the vectors of {noise_file(0)}")
        if plot_values.shape[0] != 1 or abs(plot_values[0, 0] / HERTZ - 1) > 1e-9:
            raise GmidError(f"{path}: not at {HERTZ / 1e6:g} MHz alone")
        density.append(plot_values[0])
    density = np.stack(density)
    parts = {}
    for number, name in enumerate(noise_names):
        parts.setdefault(name.lower(), []).append(number)

    table = {}
    letters = dict(zip(definition["devices"], "ab"))
    for device, data in definition["devices"].items():
        arrays = {name: np.zeros(shape) for name in QUANTITIES}
        for name_device, il, iv, ib, name in instances(definition):
            if name_device != device:
                continue
            where = f"{corner_name} {device} {name}"
            path = kit_data["path"].format(name=name, model=data["model"])
            column = {part: values[:, _column(index, f"@{path}[{label}]", where)] for part, label in outputs.items()}
            current = np.abs(values[:, _column(index, f"i(vd_{name})", where)])
            width = WIDTH_UM * 1e-6
            coupling = kit_data["coupling_sign"]
            cgg = np.abs(column["cgg"]) + np.abs(column["overlap_s"]) + np.abs(column["overlap_d"])
            cgd = -coupling * column["cgd"] + np.abs(column["overlap_d"])
            gm = column["gm"]

            total_name = kit_data["noise_total"].format(path=path).lower()
            if total_name not in parts:
                raise GmidError(f"{where}: noise vector {total_name} is missing")
            total = density[:, parts[total_name][0]] ** 2
            flicker_columns = [number for suffix in kit_data["flicker_parts"] for number in parts.get(total_name + suffix, [])]
            if not flicker_columns:
                raise GmidError(f"{where}: no flicker part of {total_name}")
            flicker = sum(density[:, number] ** 2 for number in flicker_columns)

            cell = (il, iv, ib)
            arrays["id_w"][cell] = current / width
            arrays["gm_id"][cell] = gm / current
            arrays["gds_id"][cell] = column["gds"] / current
            arrays["cgg_w"][cell] = cgg / width
            arrays["cgd_w"][cell] = cgd / width
            arrays["ft"][cell] = gm / (2 * math.pi * cgg)
            arrays["vt"][cell] = np.abs(column["vt"])
            arrays["vdsat"][cell] = np.abs(column["vdsat"])
            # thermal part: the device's whole drain noise less its flicker parts
            arrays["gamma"][cell] = (total - flicker) / (4 * BOLTZMANN * kelvin * gm)
            arrays["flicker"][cell] = flicker / current ** 2
            cdg, csg = coupling * column["cdg"], coupling * column["csg"]
            arrays["cdg_w"][cell] = cdg / width
            arrays["cdd_w"][cell] = column["cdd"] / width
            arrays["csg_w"][cell] = csg / width
            arrays["cbg_w"][cell] = -(np.abs(column["cgg"]) + cdg + csg) / width
            arrays["cgso_w"][cell] = np.abs(column["overlap_s"]) / width
            arrays["cgdo_w"][cell] = np.abs(column["overlap_d"]) / width
            first = kit_data["path"].format(name=f"x{letters[device]}_{il}_0_0", model=data["model"])
            overlap = values[:, _column(index, f"@{first}[{OVERLAP_B[kit]}]", where)]
            arrays["cgbo_w"][cell] = np.abs(overlap) / width
        for quantity, array in arrays.items():
            table[f"{device}.{quantity}"] = array
            if not np.all(np.isfinite(array)):
                raise GmidError(f"{corner_name} {device}: {quantity} has values that are not finite")
        if not np.all(arrays["id_w"] > 0):
            raise GmidError(f"{corner_name} {device}: a drain current is zero")

    for kind, widths in definition["resistors"].items():
        lengths = np.array(definition["resistor_lengths_um"])
        sheet, head = [], []
        for iw, width in enumerate(widths):
            ohms = []
            for name_kind, jw, il, name in resistor_instances(definition):
                if name_kind == kind and jw == iw:
                    current = abs(values[0, _column(index, f"i(v_{name})", f"{corner_name} {name}")])
                    ohms.append(RESISTOR_BIAS_V / current)
            slope, intercept = np.polyfit(lengths, ohms, 1)
            fit = slope * lengths + intercept
            if np.max(np.abs(fit - ohms) / ohms) > 0.005:
                raise GmidError(f"{corner_name} {kind} {width} um: resistance is not linear in length")
            sheet.append(slope * width)
            head.append(intercept / 2)
        table[f"{kind}.w_um"] = np.array(widths, dtype=float)
        table[f"{kind}.sheet_ohm"] = np.array(sheet)
        table[f"{kind}.head_ohm"] = np.array(head)

    plots = read_plots(Path(folder) / "junction.raw")
    if len(plots) != 1:
        raise GmidError(f"{folder}/junction.raw: {len(plots)} plots, one DC sweep expected")
    _, names, values = plots[0]
    index = columns(names)
    if values.shape[0] != len(vgs) or not np.allclose(values[:, _column(index, "v-sweep", f"{folder}/junction.raw")],
                                                      vgs, atol=1e-9):
        raise GmidError(f"{folder}/junction.raw: the reverse-bias sweep is not the one of the definition")
    for device in definition["devices"]:
        table.update(junction_fit(kit, corner_name, device, definition, values, index))

    table["vgs"] = vgs
    table["reverse_v"] = vgs.copy()
    table["vds"] = np.array(definition["vds"])
    table["vsb"] = np.array(definition["vsb"])
    table["l_um"] = np.array(definition["lengths_um"])
    return table


def junction_fit(kit, corner_name, device, definition, values, index):
    """Area, perimeter, gate-edge and finger coefficients of one device's drain and source junctions against
    the reverse bias, from the first four junction instances. The last one is held against the fit."""
    kit_data = kit_table(kit)
    model = definition["devices"][device]["model"]
    geometries = definition["junction_geometries"]
    names = [name for name_device, _, name in junction_instances(definition) if name_device == device]
    design = np.array([[area * 1e-12, perimeter * 1e-6, width * 1e-6, fingers]
                       for width, fingers, area, perimeter in geometries])
    out = {}
    for side, label in kit_data["junctions"].items():
        where = f"{corner_name} {device} {side} junction"
        measured = np.abs(np.stack([values[:, _column(index, f"@{kit_data['path'].format(name=name, model=model)}[{label}]",
                                                       where)] for name in names], axis=1))
        if not np.all(np.isfinite(measured)) or not np.all(measured > 0):
            raise GmidError(f"{where}: a junction capacitance is zero or not finite")
        coefficients = np.linalg.solve(design[:4], measured[:, :4].T)
        held = design[4] @ coefficients
        error = np.max(np.abs(held / measured[:, 4] - 1))
        if error > JUNCTION_FIT:
            raise GmidError(f"{where}: the fit misses the held-out instance by {100 * error:.2f} %")
        for number, part in enumerate(JUNCTION_PARTS):
            out[f"{device}.junction_{side}_{part}"] = coefficients[number]
        out[f"{device}.junction_{side}_held_out"] = np.array(error)
    return out


# BUILD
FAILED = re.compile(r"^\s*Error|too many args|not available or has zero length", re.M | re.I)


def _run(kit, corner_name, folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name, text, done in ((f"gmid_{corner_name}.sp", deck(kit, corner_name), "gmid sweeps done"),
                             (f"junction_{corner_name}.sp", junction_deck(kit, corner_name), "junction sweeps done")):
        (folder / name).write_text(text)
        if done not in _ngspice(kit, folder, name):
            raise GmidError(f"{folder / name}: ngspice stopped before the last sweep, see {Path(name).stem}.log")


def _valid(path, key):
    try:
        return Table(path).meta["key"] == key
    except GmidError:
        return False


def build(kit, corner_name, force=False):
    """Builds one corner's table unless a valid one with the same key exists. Returns (state, seconds)."""
    key = table_key(kit, corner_name)
    target = table_path(kit, corner_name)
    stamp = target.with_suffix(".key")
    if not force and stamp.exists() and stamp.read_text().strip() == key and _valid(target, key):
        return "cached", 0.0
    start = time.perf_counter()
    folder = ROOT / "build/gmid" / kit / f"run_{corner_name}"
    _run(kit, corner_name, folder)
    arrays = assemble(kit, corner_name, folder)
    seconds = time.perf_counter() - start
    meta = {"kit": kit, "corner": corner_name, "key": key, "seconds": round(seconds, 2),
            "deck": str((folder / f"gmid_{corner_name}.sp").relative_to(ROOT)),
            "junction_deck": str((folder / f"junction_{corner_name}.sp").relative_to(ROOT)),
            "noise": "noise analysis at 1 MHz through a 1 Ohm load, per-device parts of ngspice's noise output",
            "sweep": sweep(kit, corner_name)}
    arrays["meta"] = np.array(json.dumps(meta))
    partial = target.with_name(f".{corner_name}.partial.npz")
    np.savez_compressed(partial, **arrays)
    Table(partial, key=key)
    os.replace(partial, target)
    stamp.write_text(key + "\n")
    for path in folder.glob("noise_*.raw"):
        path.unlink()
    return "built", seconds


def workers(jobs=0):
    available = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    return max(1, min(jobs or available, available))


def expected_cost(kit, corner_name):
    """Device points of one corner's sweep, which the time of its build follows."""
    definition = sweep(kit, corner_name)
    return len(instances(definition)) * len(definition["vgs"])


def build_all(requests, force=False, jobs=0, log=print):
    """Builds (kit, corner) tables in parallel, one worker a folder. Returns the failures."""
    for kit, corner_name in requests:
        corner_of(kit, corner_name)
        table_key(kit, corner_name)
    for kit in {kit for kit, _ in requests}:
        (ROOT / "build/gmid" / kit).mkdir(parents=True, exist_ok=True)
    # longest first, so that no SKY130 corner is left to run alone at the end
    requests = sorted(requests, key=lambda request: -expected_cost(*request))
    failures = []
    count = min(workers(jobs), len(requests))
    with concurrent.futures.ThreadPoolExecutor(max_workers=count) as pool:
        futures = {pool.submit(build, kit, corner_name, force): (kit, corner_name) for kit, corner_name in requests}
        for future in concurrent.futures.as_completed(futures):
            kit, corner_name = futures[future]
            try:
                state, seconds = future.result()
            except GmidError as error:
                failures.append((kit, corner_name, str(error)))
                log(f"{kit} {corner_name}: error: {error}")
                continue
            timing = f" in {seconds:.1f} s" if state == "built" else ""
            log(f"{kit} {corner_name}: {state}{timing} -> {table_path(kit, corner_name).relative_to(ROOT)}")
    return failures


# TABLE AND LOOKUP
class Table:
    """One kit and corner, read from its .npz and checked whole before use."""

    def __init__(self, path, key=None):
        self.path = Path(path)
        if not self.path.exists():
            raise TableError(f"{self.path}: table is missing")
        try:
            with np.load(self.path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
            self.meta = json.loads(str(arrays.pop("meta")))
        except Exception as error:
            raise TableError(f"{self.path}: garbled table ({type(error).__name__}: {error})") from None
        if key is not None and self.meta.get("key") != key:
            raise TableError(f"{self.path}: stale, built from other models or another sweep")
        try:
            definition = self.meta["sweep"]
            self.kit, self.corner = self.meta["kit"], self.meta["corner"]
            self.vgs, self.vds, self.vsb, self.l_um = (arrays[name] for name in ("vgs", "vds", "vsb", "l_um"))
            shape = (len(self.l_um), len(self.vds), len(self.vsb), len(self.vgs))
            self.devices = {}
            for device in definition["devices"]:
                self.devices[device] = {quantity: arrays[f"{device}.{quantity}"] for quantity in QUANTITIES}
                for quantity, array in self.devices[device].items():
                    if array.shape != shape or not np.all(np.isfinite(array)):
                        raise TableError(f"{self.path}: {device}.{quantity} is garbled")
            self.resistors = {kind: {part: arrays[f"{kind}.{part}"] for part in ("w_um", "sheet_ohm", "head_ohm")}
                              for kind in definition["resistors"]}
            self.reverse_v = arrays["reverse_v"]
            self.junctions = {}
            for device in definition["devices"]:
                for side in JUNCTION_SIDES:
                    name = f"{device}.junction_{side}"
                    rows = [arrays[f"{name}_{part}"] for part in JUNCTION_PARTS]
                    if any(row.shape != self.reverse_v.shape or not np.all(np.isfinite(row)) for row in rows):
                        raise TableError(f"{self.path}: {name} is garbled")
                    self.junctions[device, side] = np.stack(rows)
        except KeyError as error:
            raise TableError(f"{self.path}: garbled table, {error} is missing") from None
        self.vdd = float(definition["vdd"])
        self._stack = {}
        self._log_l, self._vds, self._vsb = np.log(self.l_um).tolist(), self.vds.tolist(), self.vsb.tolist()
        self._points = {}

    def device(self, device):
        if device not in self.devices:
            raise GmidError(f"{self.path}: no device '{device}' (known: {', '.join(self.devices)})")
        return self.devices[device]

    def curves(self, device, l_um, vds, vsb):
        """Every quantity against VGS at one L, VDS and VSB, linear between grid points (log L, log ID/W)."""
        return dict(zip(QUANTITIES, self._rows(device, l_um, vds, vsb)))

    def _rows(self, device, l_um, vds, vsb):
        arrays = self.device(device)
        axes = [(self._log_l, math.log(_positive(l_um, "L")), "L", l_um, self.l_um, "um"),
                (self._vds, vds, "VDS", vds, self.vds, "V"),
                (self._vsb, vsb, "VSB", vsb, self.vsb, "V")]
        brackets = []
        for grid, value, label, shown, edges, unit in axes:
            if not grid[0] - 1e-9 <= value <= grid[-1] + 1e-9:
                edge = edges[0] if value < grid[0] else edges[-1]
                raise GridError(f"{label} = {shown:g} {unit} is outside the swept grid of {device} at {self.corner} "
                                f"(grid edge {edge:g} {unit}, grid {edges[0]:g} to {edges[-1]:g} {unit})")
            upper = min(max(bisect.bisect_left(grid, value), 1), len(grid) - 1)
            fraction = (value - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
            brackets.append(((upper - 1, 1 - fraction), (upper, fraction)))
        stack = self._stack.get(device)
        if stack is None:
            # every quantity in one array, log ID/W taken once
            stack = np.stack([np.log(arrays[quantity]) if quantity == "id_w" else arrays[quantity]
                              for quantity in QUANTITIES])
            self._stack[device] = stack
        total = np.zeros((len(QUANTITIES), len(self.vgs)))
        for il, wl in brackets[0]:
            for iv, wv in brackets[1]:
                for ib, wb in brackets[2]:
                    weight = wl * wv * wb
                    if weight:
                        total = total + weight * stack[:, il, iv, ib]
        return total

    def lookup(self, device, l_um, vds, vsb, gm_id=None, id_w=None, vgs=None):
        # the sizer asks for the same bias many times over, so each answer is kept; the types are part of
        # the key because 1 and True are equal keys but not equal inputs
        arguments = (l_um, vds, vsb, gm_id, id_w, vgs)
        key = (device, *arguments, *map(type, arguments))
        try:
            known = self._points.get(key)
        except TypeError:
            return self._lookup(device, l_um, vds, vsb, gm_id, id_w, vgs)
        if known is None:
            if len(self._points) >= POINTS_KEPT:
                self._points.clear()
            known = self._points[key] = tuple(self._lookup(device, l_um, vds, vsb, gm_id, id_w, vgs).values())
        return dict(zip(POINT_NAMES, known))

    def _lookup(self, device, l_um, vds, vsb, gm_id, id_w, vgs):
        given = [name for name, value in (("gm_id", gm_id), ("id_w", id_w), ("vgs", vgs)) if value is not None]
        if len(given) != 1:
            raise GmidError(f"give exactly one of gm_id, id_w and vgs (given: {', '.join(given) or 'none'})")
        rows = self._rows(device, l_um, vds, vsb)
        stack = Pchip(self.vgs, rows)
        grid = stack.grid

        def where():
            return f"{device} at {self.corner}, L {l_um:g} um, VDS {vds:g} V, VSB {vsb:g} V"

        if vgs is not None:
            if not grid[0] - 1e-9 <= vgs <= grid[-1] + 1e-9:
                edge = grid[0] if vgs < grid[0] else grid[-1]
                raise GridError(f"VGS = {vgs:g} V is outside the swept grid of {where()} (grid edge {edge:g} V)")
            point = float(vgs)
        elif id_w is not None:
            row = QUANTITIES.index("id_w")
            values = stack.row(row)
            target = math.log(_positive(id_w, "ID/W"))
            start = branch(rows[row], rising=True)
            low, high = values[start], values[-1]
            if not low <= target <= high:
                edge = math.exp(low if target < low else high)
                raise GridError(f"ID/W = {id_w:g} A/m is outside the swept grid of {where()} (grid edge {edge:g} A/m)")
            point = _solve(stack.one(row), values, target, grid, start)
        else:
            # the falling branch of gm/ID only, because leakage and the short pfet_01v8 bend it back below
            row = QUANTITIES.index("gm_id")
            values = stack.row(row)
            start = branch(rows[row], rising=False)
            low, high = values[-1], values[start]
            if not low <= gm_id <= high:
                edge = low if gm_id < low else high
                raise GridError(f"gm/ID = {gm_id:g} /V is outside the swept grid of {where()} (grid edge {edge:g} /V)")
            point = _solve(stack.one(row), values, gm_id, grid, start)
        out = dict(zip(QUANTITIES, stack.at(point)))
        out["id_w"] = math.exp(out["id_w"])
        out.update(vgs=point, l_um=l_um, vds=vds, vsb=vsb, gm_w=out["gm_id"] * out["id_w"],
                   gds_w=out["gds_id"] * out["id_w"])
        return out

    def junction_of(self, device, side, area_um2, perimeter_um, w_um, nf, reverse_v):
        """One junction of given diffusion area, perimeter, gate width and fingers at a reverse bias, in farads.
        The perimeter must be at least the gate width, as on every unit of the kits' own formulas, because
        the models take the gate edge out of it."""
        self.device(device)
        if side not in JUNCTION_SIDES:
            raise GmidError(f"no junction side '{side}' (known: {', '.join(JUNCTION_SIDES)})")
        fingers = _fingers(nf)
        area, perimeter, width = (_positive(area_um2, "area"), _positive(perimeter_um, "perimeter"),
                                  _positive(w_um, "W"))
        if perimeter < width:
            raise GridError(f"perimeter = {perimeter:g} um is below the gate width {width:g} um of the {side} "
                            f"of {device}, where the fit does not hold")
        if isinstance(reverse_v, bool) or not isinstance(reverse_v, (int, float)) or not math.isfinite(reverse_v):
            raise GridError(f"reverse bias = {reverse_v!r} is not a number")
        low, high = float(self.reverse_v[0]), float(self.reverse_v[-1])
        if not low - 1e-9 <= reverse_v <= high + 1e-9:
            edge = low if reverse_v < low else high
            raise GridError(f"reverse bias = {reverse_v:g} V is outside the swept grid of the {side} junction of "
                            f"{device} at {self.corner} (grid edge {edge:g} V, grid {low:g} to {high:g} V)")
        coefficients = [float(np.interp(reverse_v, self.reverse_v, row)) for row in self.junctions[device, side]]
        return float(np.dot(coefficients, (area * 1e-12, perimeter * 1e-6, width * 1e-6, fingers)))

    def junction(self, device, w_um, nf, reverse_v, side="drain"):
        """The drain or source junction of one unit of total width w_um and nf fingers, with the diffusion that
        the kit's own formulas give it, at a reverse bias (V, magnitude), in farads."""
        geometry = diffusion(self.kit, w_um, nf)
        key = "d" if side == "drain" else "s"
        return self.junction_of(device, side, geometry[f"a{key}"], geometry[f"p{key}"], w_um, nf, reverse_v)

    def resistor(self, kind, width_um):
        if kind not in self.resistors:
            raise GmidError(f"{self.path}: no resistor '{kind}' (known: {', '.join(self.resistors)})")
        part = self.resistors[kind]
        matches = np.flatnonzero(np.isclose(part["w_um"], width_um))
        if not len(matches):
            raise GridError(f"{kind} width {width_um:g} um is not in the table (widths: "
                            f"{', '.join(f'{value:g}' for value in part['w_um'])} um)")
        index = int(matches[0])
        return {"sheet_ohm": float(part["sheet_ohm"][index]), "head_ohm": float(part["head_ohm"][index])}


class Pchip:
    """Monotone cubic (Fritsch-Carlson, as scipy's PchipInterpolator) through rows of curves on one grid,
    evaluated at one point. The derivatives are worked out only at the two knots of the grid step that
    holds the point."""

    def __init__(self, x, y):
        self.x, self.y = np.asarray(x, float), np.atleast_2d(np.asarray(y, float))
        # Plain floats, because numpy's overhead on single values was most of a lookup. They give the
        # same doubles as numpy's arithmetic did, so no figure of the sizer moves.
        self.grid = self.x.tolist()
        self.rows, self.steps = {}, {}

    def row(self, index):
        values = self.rows.get(index)
        if values is None:
            values = self.rows[index] = self.y[index].tolist()
        return values

    def _step(self, point):
        return min(max(bisect.bisect_left(self.grid, point) - 1, 0), len(self.grid) - 2)

    def at(self, point):
        """Every row at one point, from the few knots around it."""
        x, k = self.grid, self._step(point)
        low = max(k - 1, 0)
        window = self.y[:, low:min(k + 2, len(x) - 1) + 1].tolist()
        return [_hermite(x, y, k, point, _slope(x, y, k, low), _slope(x, y, k + 1, low), low) for y in window]

    def __call__(self, point):
        return np.array(self.at(point))

    def one(self, row):
        """One row as a function of VGS, its derivatives kept for each grid step it visits."""
        x, y = self.grid, self.row(row)

        def value(point):
            k = self._step(point)
            step = self.steps.get((row, k))
            if step is None:
                step = self.steps[row, k] = (_slope(x, y, k), _slope(x, y, k + 1))
            return _hermite(x, y, k, point, *step)

        return value


def _sign(value):
    # as numpy's sign, NaN included
    return math.nan if value != value else (value > 0) - (value < 0)


def _slope(x, y, i, base=0):
    """Derivative of the monotone cubic at knot i, where y holds the curve from knot base on."""
    last = len(x) - 1
    if i == 0 or i == last:
        a, b, c = (0, 1, 2) if i == 0 else (last, last - 1, last - 2)
        h0, h1 = abs(x[b] - x[a]), abs(x[c] - x[b])
        m0 = (y[b - base] - y[a - base]) / (x[b] - x[a])
        m1 = (y[c - base] - y[b - base]) / (x[c] - x[b])
        d = ((2 * h0 + h1) * m0 - h0 * m1) / (h0 + h1)
        if _sign(d) != _sign(m0):
            d = 0.0
        if _sign(m0) != _sign(m1) and abs(d) > 3 * abs(m0):
            d = 3 * m0
        return d
    h0, h1 = x[i] - x[i - 1], x[i + 1] - x[i]
    m0, m1 = (y[i - base] - y[i - 1 - base]) / h0, (y[i + 1 - base] - y[i - base]) / h1
    # held at zero unless both sides rise or both fall, which a NaN never does
    if not ((m0 > 0 and m1 > 0) or (m0 < 0 and m1 < 0)):
        return 0.0
    w1, w2 = 2 * h1 + h0, h1 + 2 * h0
    return (w1 + w2) / (w1 / m0 + w2 / m1)


def _hermite(x, y, k, point, d0, d1, base=0):
    h = x[k + 1] - x[k]
    t = (point - x[k]) / h
    t2, t3 = t * t, t * t * t
    return ((2 * t3 - 3 * t2 + 1) * y[k - base] + (t3 - 2 * t2 + t) * h * d0
            + (3 * t2 - 2 * t3) * y[k + 1 - base] + (t3 - t2) * h * d1)


def _positive(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise GridError(f"{label} = {value!r} is not a positive number")
    return float(value)


def _fingers(value):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 1:
        raise GridError(f"nf = {value!r} is not a whole number of fingers")
    return int(value)


def diffusion(kit, w_um, nf):
    """Drain and source diffusion of one unit (ad, as in um2, pd, ps in um), by the kit's own formulas. On SKY130
    those are the ones the schematic netlist carries. SG13G2's subcircuits work them out from w and ng."""
    kit_table(kit)
    width, fingers = _positive(w_um, "W"), _fingers(nf)
    finger = width / fingers
    if kit == "sky130":
        drains, sources = (fingers + 1) // 2, (fingers + 2) // 2
        return {"ad": drains * finger * 0.29, "as": sources * finger * 0.29,
                "pd": 2 * drains * (finger + 0.29), "ps": 2 * sources * (finger + 0.29)}
    z1, z2 = SG13G2_DIFFUSION["z1"], SG13G2_DIFFUSION["z2"]
    finger = max(finger, SG13G2_DIFFUSION["wmin"])
    if fingers % 2:
        area = finger * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (finger * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        return {"ad": area, "as": area, "pd": perimeter, "ps": perimeter}
    inner = max(fingers - 2, 0) / 2
    return {"ad": finger * z2 / 2 * fingers, "as": finger * (2 * z1 + inner * z2),
            "pd": (finger + z2) * fingers, "ps": 2 * (finger * (2 + inner) + 2 * z1 + inner * z2)}


def branch(values, rising):
    """First index of the run that rises (or falls) without a break up to the top of the sweep."""
    steps = np.diff(values)
    breaks = np.flatnonzero(steps <= 0 if rising else steps >= 0)
    return int(breaks[-1] + 1) if len(breaks) else 0


def _solve(spline, values, target, grid, start):
    """VGS at which the curve meets the target, in the first grid step of the branch that holds it."""
    for index in range(start, len(grid) - 1):
        low, high = values[index] - target, values[index + 1] - target
        if low == 0:
            return float(grid[index])
        if low * high < 0:
            return float(brentq(lambda vgs: spline(vgs) - target, grid[index], grid[index + 1], xtol=1e-10))
    return float(grid[-1])


_TABLES = {}


def load(kit, corner_name):
    """The table of one kit and corner, refused when missing, garbled or stale for the models here.
    The key is worked out once a process for each kit, corner, PDK_ROOT and sweep definition."""
    where = (kit, corner_name, str(pdk_root()), json.dumps(sweep(kit, corner_name), sort_keys=True),
             str(table_path(kit, corner_name)))
    cached = _TABLES.get(where)
    if cached is None:
        cached = Table(table_path(kit, corner_name), key=table_key(kit, corner_name))
        _TABLES[where] = cached
    return cached


def lookup(kit, corner, device, l_um, vds, vsb, gm_id=None, id_w=None, vgs=None):
    """Every table quantity of one device at one bias, from exactly one of gm/ID, ID/W (A/m) and VGS."""
    return load(kit, corner).lookup(device, l_um, vds, vsb, gm_id=gm_id, id_w=id_w, vgs=vgs)


def junction(kit, corner, device, w_um, nf, reverse_v, side="drain"):
    """The drain or source junction (F) of one unit of total width w_um (um) and nf fingers at a reverse bias (V)."""
    return load(kit, corner).junction(device, w_um, nf, reverse_v, side=side)


# CHECKS
def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


def weak_inversion_bounds(celsius):
    """gm/ID in deep weak inversion lies between 1/(1.8 UT) and 1/UT."""
    ut = thermal_voltage(celsius)
    return 1 / (1.8 * ut), 1 / ut


def strong_inversion_bounds(vgs, vt):
    """gm/ID in strong inversion within 25 % of the square law's 2/(VGS - VT)."""
    if vgs <= vt:
        raise GmidError(f"VGS {vgs:g} V is not above VT {vt:g} V")
    square = 2 / (vgs - vt)
    return 0.75 * square, 1.25 * square


def falling(points, tolerance=5e-3, where="curve"):
    """Fails where gm/ID climbs above its lowest value at any smaller ID/W by more than the tolerance,
    whatever the order of the points. The message gives the largest such rise. The tolerance takes
    the ripple of the weak-inversion plateau, 0.22 % at most on sg13_lv_pmos, as flat."""
    points = [(float(id_w), float(gm_id)) for id_w, gm_id in points]
    if len(points) < 2:
        raise GmidError(f"{where}: fewer than two points to hold gm/ID against ID/W")
    if any(not (math.isfinite(a) and math.isfinite(b)) or a <= 0 or b <= 0 for a, b in points):
        raise GmidError(f"{where}: a point is not a positive finite ID/W with a positive finite gm/ID")
    points.sort()
    worst, lowest = None, points[0]
    for point in points[1:]:
        rise = point[1] / lowest[1] - 1
        if rise > tolerance and (worst is None or rise > worst[0]):
            worst = (rise, lowest, point)
        if point[1] < lowest[1]:
            lowest = point
    if worst:
        rise, (low_id, low_gm), (high_id, high_gm) = worst
        raise GmidError(f"{where}: gm/ID rises {100 * rise:.2f} %, from {low_gm:.4g} to {high_gm:.4g} /V "
                        f"as ID/W goes from {low_id:.4g} to {high_id:.4g} A/m")
    return True


def check_table(table):
    """Holds gm/ID falling with ID/W on every curve above its peak. Returns one line per curve that fails."""
    failures = []
    for device, arrays in table.devices.items():
        for il, length in enumerate(table.l_um):
            for iv, vds in enumerate(table.vds):
                for ib, vsb in enumerate(table.vsb):
                    gm_id, id_w, vt = (arrays[name][il, iv, ib] for name in ("gm_id", "id_w", "vt"))
                    peak = int(np.argmax(gm_id))
                    where = f"{table.corner} {device} L {length:g} um VDS {vds:g} V VSB {vsb:g} V"
                    try:
                        falling(zip(id_w[peak:], gm_id[peak:]), where=where)
                    except GmidError as error:
                        failures.append(str(error))
                    start = branch(gm_id, rising=False)
                    if table.vgs[start] >= vt[start]:
                        failures.append(f"{where}: the falling branch of gm/ID starts at VGS {table.vgs[start]:.3f} V, "
                                        f"above VT {vt[start]:.3f} V")
    return failures


def hand_values(table, device, l_um=1.0, overdrive=0.3):
    """gm/ID at the top of the falling branch and at VT + overdrive, beside their hand bounds."""
    vds = round(table.vdd / 2, 6)
    curves = table.curves(device, l_um, vds, 0.0)
    start = branch(curves["gm_id"], rising=False)
    weak = {"vgs": float(table.vgs[start]), "gm_id": float(curves["gm_id"][start]),
            "bounds": weak_inversion_bounds(table.meta["sweep"]["celsius"])}
    vt = table.lookup(device, l_um, vds, 0.0, vgs=weak["vgs"] + overdrive)["vt"]
    point = table.lookup(device, l_um, vds, 0.0, vgs=vt + overdrive)
    strong = {"vgs": point["vgs"], "gm_id": point["gm_id"], "vt": point["vt"],
              "bounds": strong_inversion_bounds(point["vgs"], point["vt"])}
    for part in (weak, strong):
        low, high = part["bounds"]
        part["ok"] = low <= part["gm_id"] <= high
    return {"weak": weak, "strong": strong, "l_um": l_um, "vds": vds}


# ONE DEVICE
def _one_device_parts(kit, corner_name, device):
    """Kit data, device data, polarity, op path and angular frequency of a one-device check deck."""
    kit_data = kit_table(kit)
    corner_of(kit, corner_name)
    if device not in kit_data["devices"]:
        raise GmidError(f"no device '{device}' in kit {kit}")
    data = kit_data["devices"][device]
    return kit_data, data, data["polarity"], kit_data["path"].format(name="xm", model=data["model"]), 2 * math.pi * HERTZ


def one_device(kit, corner_name, device, l_um, vds, vsb, vgs_values, folder):
    """A deck of one device of the table's width: operating point, gate capacitances by AC at 1 MHz and drain
    noise at 1 MHz through a 1 V/A sense, at each VGS. Returns one dict a point, in amperes, siemens and farads."""
    kit_data, data, sign, path, omega = _one_device_parts(kit, corner_name, device)
    lines = [f"* one {device} of the gm/ID table, {kit} {corner_name}", header(kit, corner_name).rstrip("\n"),
             f"Vd d 0 {sign * vds:g} ac 0", f"Vb b 0 {-sign * vsb:g}", "Vg g 0 0 ac 1",
             f"xm d g 0 b {kit_data['instance'].format(model=data['model'], w=WIDTH_UM, l=l_um)}",
             "Hsense sense 0 Vd 1", ".control"]
    for index, vgs in enumerate(vgs_values):
        lines += [f"alter Vg dc = {sign * vgs:.9g}", "alter Vg ac = 1", "alter Vd ac = 0", "op",
                  f"let id_{index} = abs(i(Vd))", f"let gm_{index} = @{path}[{kit_data['outputs']['gm']}]",
                  f"let gds_{index} = @{path}[{kit_data['outputs']['gds']}]",
                  f"print id_{index} gm_{index} gds_{index}",
                  f"ac lin 1 {HERTZ:g} {HERTZ:g}", f"let cgg_{index} = -imag(i(Vg)) / {omega:.9g}",
                  f"print cgg_{index}", "alter Vg ac = 0", "alter Vd ac = 1", f"ac lin 1 {HERTZ:g} {HERTZ:g}",
                  f"let cgd_{index} = imag(i(Vg)) / {omega:.9g}", f"print cgd_{index}",
                  "alter Vg ac = 1", "alter Vd ac = 0", f"noise v(sense) Vg lin 1 {HERTZ:g} {HERTZ:g} 1",
                  f"let sid_{index} = onoise_spectrum * onoise_spectrum",
                  f"print sid_{index}", "destroy all"]
    lines += [".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"one_{device}_{corner_name}.sp"
    (folder / name).write_text("\n".join(lines))
    log = _ngspice(kit, folder, name)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    out = []
    for index in range(len(vgs_values)):
        try:
            out.append({part: figures[f"{part}_{index}"] for part in ("id", "gm", "gds", "cgg", "cgd", "sid")})
        except KeyError as error:
            raise GmidError(f"{folder / name}: no figure {error} in the log") from None
    return out


def _figures(log, path, count, parts):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    try:
        return [{part: figures[f"{part}_{index}"] for part in parts} for index in range(count)]
    except KeyError as error:
        raise GmidError(f"{path}: no figure {error} in the log") from None


CHARGE_FIGURES = ("cdg", "cdd", "csg", "cbg", "cgso", "cgdo", "cgbo", "junction", "gate_drain", "gate_source",
                  "gate_bulk", "drain_drain")


def one_device_charges(kit, corner_name, device, l_um, points, folder):
    """A deck of one device of the table's width at each (VGS, VDS, VSB): the model's own cdg, cdd, csg, cbg,
    overlaps and drain junction, in the table's convention, and the AC charges at 1 MHz, dQd/dVg, dQs/dVg and
    dQb/dVg with the gate driven and dQd/dVd with the drain driven, each overlap and junction included."""
    kit_data = kit_table(kit)
    corner_of(kit, corner_name)
    if device not in kit_data["devices"]:
        raise GmidError(f"no device '{device}' in kit {kit}")
    data = kit_data["devices"][device]
    sign = data["polarity"]
    coupling = kit_data["coupling_sign"]
    path = kit_data["path"].format(name="xm", model=data["model"])
    outputs = kit_data["outputs"]
    omega = 2 * math.pi * HERTZ
    lines = [f"* charges of one {device} of the gm/ID table, {kit} {corner_name}", header(kit, corner_name).rstrip("\n"),
             "Vd d 0 0 ac 0", "Vg g 0 0 ac 0", "Vs s 0 0 ac 0", "Vb b 0 0 ac 0",
             f"xm d g s b {kit_data['instance'].format(model=data['model'], w=WIDTH_UM, l=l_um)}", ".control"]
    for index, (vgs, vds, vsb) in enumerate(points):
        lines += [f"alter Vg dc = {sign * vgs:.9g}", f"alter Vd dc = {sign * vds:.9g}",
                  f"alter Vb dc = {-sign * vsb:.9g}", "op"]
        lines += [f"let {part}_{index} = {coupling} * @{path}[{outputs[part]}]" for part in ("cdg", "csg")]
        lines += [f"let cbg_{index} = {coupling} * @{path}[cbg]", f"let cdd_{index} = @{path}[{outputs['cdd']}]",
                  f"let cgso_{index} = abs(@{path}[{outputs['overlap_s']}])",
                  f"let cgdo_{index} = abs(@{path}[{outputs['overlap_d']}])",
                  f"let cgbo_{index} = abs(@{path}[{OVERLAP_B[kit]}])",
                  f"let junction_{index} = abs(@{path}[{kit_data['junctions']['drain']}])",
                  f"print cdg_{index} cdd_{index} csg_{index} cbg_{index}",
                  f"print cgso_{index} cgdo_{index} cgbo_{index} junction_{index}",
                  "alter Vg ac = 1", f"ac lin 1 {HERTZ:g} {HERTZ:g}",
                  f"let gate_drain_{index} = -imag(i(Vd)) / {omega:.9g}",
                  f"let gate_source_{index} = -imag(i(Vs)) / {omega:.9g}",
                  f"let gate_bulk_{index} = -imag(i(Vb)) / {omega:.9g}",
                  f"print gate_drain_{index} gate_source_{index} gate_bulk_{index}",
                  "alter Vg ac = 0", "alter Vd ac = 1", f"ac lin 1 {HERTZ:g} {HERTZ:g}",
                  f"let drain_drain_{index} = -imag(i(Vd)) / {omega:.9g}", f"print drain_drain_{index}",
                  "alter Vd ac = 0", "destroy all"]
    lines += [".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"charges_{device}_{corner_name}.sp"
    (folder / name).write_text("\n".join(lines))
    return _figures(_ngspice(kit, folder, name), folder / name, len(points), CHARGE_FIGURES)


def one_unit_junctions(kit, corner_name, device, parameters, drain_v, source_v, folder):
    """A deck of one gate-off unit with the given instance parameters, its drain and source at their own reverse
    biases. Returns each junction twice, in farads: as the AC bulk current at 1 MHz with that terminal alone
    driven, and as the model's own output."""
    kit_data, data, sign, path, omega = _one_device_parts(kit, corner_name, device)
    lines = [f"* junctions of one {device} unit, {kit} {corner_name}", header(kit, corner_name).rstrip("\n"),
             f"Vd d 0 {sign * drain_v:.9g} ac 0", f"Vs s 0 {sign * source_v:.9g} ac 0", "Vb b 0 0 ac 0",
             f"Vg g 0 {-sign * GATE_OFF_V:.9g}", f"xm d g s b {data['model']} {parameters}", ".control", "op",
             f"let drain_model_0 = abs(@{path}[{kit_data['junctions']['drain']}])",
             f"let source_model_0 = abs(@{path}[{kit_data['junctions']['source']}])",
             "print drain_model_0 source_model_0"]
    for terminal, source in (("drain", "Vd"), ("source", "Vs")):
        lines += [f"alter {source} ac = 1", f"ac lin 1 {HERTZ:g} {HERTZ:g}",
                  f"let {terminal}_ac_0 = imag(i(Vb)) / {omega:.9g}", f"print {terminal}_ac_0", f"alter {source} ac = 0"]
    lines += [".endc", ".end", ""]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    name = f"junctions_{device}_{corner_name}.sp"
    (folder / name).write_text("\n".join(lines))
    return _figures(_ngspice(kit, folder, name), folder / name, 1,
                    ("drain_model", "source_model", "drain_ac", "source_ac"))[0]


# BENCHMARK
def bench(kit="sky130", corner_name="tt", points=61, log=print):
    """One grid of points with one model load, then with one load a point. Returns both times."""
    if points < 50:
        raise GmidError("the benchmark needs 50 points or more")
    corner_of(kit, corner_name)
    device, data = next(iter(kit_table(kit)["devices"].items()))
    kit_data = kit_table(kit)
    definition = sweep(kit, corner_name)
    vdd = definition["vdd"]
    values = [round(vdd * index / (points - 1), 9) for index in range(points)]
    path = kit_data["path"].format(name="xa", model=data["model"])
    saves = "save i(Vd) " + " ".join(f"@{path}[{label}]" for label in kit_data["outputs"].values())
    body = ["Vd d 0 {:g}".format(vdd / 2), "Vg g 0 0",
            f"Xa d g 0 0 {kit_data['instance'].format(model=data['model'], w=WIDTH_UM, l=1.0)}"]

    def text(control):
        return "\n".join([f"* gm/ID benchmark, {kit} {corner_name}", header(kit, corner_name).rstrip("\n"),
                          *body, ".control", saves, *control, ".endc", ".end", ""])

    folder = ROOT / "build/gmid" / kit / "bench"
    if folder.exists():
        shutil.rmtree(folder)
    one = folder / "one_load"
    one.mkdir(parents=True)
    (one / "grid.sp").write_text(text([f"dc Vg 0 {vdd:g} {vdd / (points - 1):.9g}", "let id = abs(i(Vd))",
                                       "wrdata grid.txt id"]))
    start = time.perf_counter()
    _ngspice(kit, one, "grid.sp")
    single = time.perf_counter() - start

    each = folder / "load_per_point"
    each.mkdir()
    for index, vgs in enumerate(values):
        (each / f"point_{index:03d}.sp").write_text(text([f"alter Vg dc = {vgs:.9g}", "op",
                                                          "let id = abs(i(Vd))", "print id"]))
    start = time.perf_counter()
    logs = [_ngspice(kit, each, f"point_{index:03d}.sp") for index in range(points)]
    separate = time.perf_counter() - start

    # both runs must give the same currents, or the times compare different work
    grid = [float(line.split()[1]) for line in (one / "grid.txt").read_text().splitlines() if line.strip()]
    single_points = []
    for log_text in logs:
        found = [float(match[2]) for match in map(FIGURE.match, log_text.splitlines()) if match and match[1] == "id"]
        if len(found) != 1:
            raise GmidError(f"{each}: a point printed no drain current")
        single_points.append(found[0])
    if len(grid) != points:
        raise GmidError(f"{one}/grid.txt: {len(grid)} points, {points} expected")
    spread = max(abs(a - b) / max(abs(b), 1e-15) for a, b in zip(grid, single_points) if b > 1e-12)
    log(f"{kit} {corner_name} {device} L 1 um, {points} points of VGS from 0 to {vdd:g} V")
    log(f"one model load for the grid: {single:.2f} s")
    log(f"one model load a point: {separate:.2f} s")
    log(f"ratio: {separate / single:.1f}")
    log(f"largest difference in ID between the two runs, above 1 pA: {100 * spread:.2g} %")
    if spread > 1e-3:
        raise GmidError(f"the two benchmark runs disagree by {100 * spread:.2g} % in ID")
    return single, separate


def _ngspice(kit, folder, name):
    """Runs one deck in its folder, one thread, and returns its log, which it also keeps beside the deck."""
    try:
        (folder / ".spiceinit").write_text(spiceinit(kit))
    except KitError as error:
        raise GmidError(str(error)) from None
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=environment)
    except FileNotFoundError:
        raise GmidError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise GmidError(f"{folder / name}: ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / name).with_suffix(".log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise GmidError(f"{folder / name}: ngspice failed, see {Path(name).stem}.log")
    return log


# SUMMARY AND PLOTS
def summary(kit, corner_names=("tt",), id_w=1.0, l_um=1.0):
    """gm/ID of each device at one ID/W and L, VDS = vdd/2, VSB = 0, as table rows."""
    rows = []
    for corner_name in corner_names:
        table = load(kit, corner_name)
        for device in table.devices:
            point = table.lookup(device, l_um, round(table.vdd / 2, 6), 0.0, id_w=id_w)
            rows.append((corner_name, device, point))
    return rows


def curve_table(kit, corner_name="tt", densities=(0.01, 0.1, 1.0, 10.0)):
    """gm/ID at a few ID/W (uA/um) and lengths, VDS = vdd/2, VSB = 0, as a Markdown table."""
    table = load(kit, corner_name)
    lengths = (table.l_um[0], 0.5, 1.0, 4.0)
    head = " | ".join(f"{density:g} uA/um" for density in densities)
    rows = [f"| device | L (um) | {head} |", "|---|---|" + "---|" * len(densities)]
    for device in table.devices:
        for length in lengths:
            cells = []
            for density in densities:
                try:
                    cells.append(f"{table.lookup(device, length, round(table.vdd / 2, 6), 0.0, id_w=density)['gm_id']:.1f}")
                except GridError:
                    cells.append("off grid")
            rows.append(f"| {device} | {length:g} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def plot(kit, corner_name="tt", folder=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    table = load(kit, corner_name)
    folder = Path(folder or ROOT / "build/gmid" / kit)
    figure, axes = pyplot.subplots(1, len(table.devices), figsize=(11, 4.2), sharey=True)
    iv = int(np.argmin(np.abs(table.vds - table.vdd / 2)))
    for axis, device in zip(np.atleast_1d(axes), table.devices):
        arrays = table.devices[device]
        for il, length in enumerate(table.l_um):
            if length not in (table.l_um[0], 0.25, 0.5, 1.0, 2.0, 4.0):
                continue
            gm_id, id_w = arrays["gm_id"][il, iv, 0], arrays["id_w"][il, iv, 0]
            peak = int(np.argmax(gm_id))
            axis.semilogx(id_w[peak:], gm_id[peak:], label=f"L {length:g} um")
        axis.set_title(f"{device}, {corner_name}, VDS {table.vds[iv]:g} V, VSB 0")
        axis.set_xlabel("ID/W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
    np.atleast_1d(axes)[0].set_ylabel("gm/ID (1/V)")
    np.atleast_1d(axes)[0].legend()
    figure.tight_layout()
    path = folder / f"gmid_{corner_name}.png"
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gortunesizer.gmid",
                                     description="Builds the gm/ID tables of one or more kits.")
    parser.add_argument("kits", nargs="+", metavar="KIT")
    parser.add_argument("--corner", help="one corner only (default: every corner of the limits file)")
    parser.add_argument("--force", action="store_true", help="rebuild even where the cached table is current")
    parser.add_argument("--jobs", type=int, default=0, help="workers (default: the cores available)")
    parser.add_argument("--bench", action="store_true", help="time one load for a grid against one load a point")
    parser.add_argument("--summary", action="store_true", help="print gm/ID at 1 uA/um and L 1 um at tt and ss_hot")
    parser.add_argument("--plot", action="store_true", help="draw gm/ID against ID/W at tt into build/gmid/KIT")
    args = parser.parse_args(argv)
    try:
        for kit in args.kits:
            kit_table(kit)
        if args.bench:
            for kit in args.kits:
                bench(kit)
            return 0
        requests = []
        for kit in args.kits:
            names = [args.corner] if args.corner else list(corners(kit))
            requests += [(kit, name) for name in names]
        failures = build_all(requests, force=args.force, jobs=args.jobs)
        if failures:
            return 1
        if args.summary:
            for kit in args.kits:
                print(curve_table(kit))
                for corner_name, device, point in summary(kit, ("tt", "ss_hot")):
                    print(f"{kit} {corner_name} {device}: gm/ID {point['gm_id']:.2f} /V at ID/W 1 uA/um, L 1 um, "
                          f"VDS {point['vds']:g} V (VGS {point['vgs']:.3f} V, fT {point['ft'] / 1e9:.2f} GHz)")
        if args.plot:
            for kit in args.kits:
                print(f"plot: {plot(kit).relative_to(ROOT)}")
    except (GmidError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
