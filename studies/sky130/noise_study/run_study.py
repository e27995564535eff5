#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from gortunesizer.netlist import render, render_operating, resistor_length, resistor_ohms  # noqa: E402
from gortunesizer.noise_split import generators, instance_path, point_at, read_raw  # noqa: E402
from gortunesizer.simulate import SimulationError, run  # noqa: E402
from gortunesizer.sizes import HAND, check, read  # noqa: E402

from variants import VARIANTS  # noqa: E402

BUILD = ROOT / "build/noise_study"
FORM_STUDY = HERE.parent / "form_study"
# every variant is a change to the cell as it stood when the study began
SIZES = HERE / "start_sizes.json"
# The common-mode compensation came after the study, and every variant now carries it as
# designed, so that a rerun simulates the cell of today. The tables of the study note were
# run without it.
COMPENSATION = ("M21", "M22", "M23", "M24", "M25", "M26")
# the hand-carried cell as the study left it, with its compensation; design/sky130/sizes.json is the
# sizer's since then (doc/sizer.md)
DESIGN = HERE / "carried_sizes.json"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BENCHES = ("tune", "dc", "noise", "ac", "cmfb", "cm")
WORKERS = max(1, len(os.sched_getaffinity(0)))

# source nets of the devices that can take a degeneration resistor
SOURCES = {"M3": "t1", "M4": "t1", "M5": "t2", "M6": "t2", "M9": "vdd", "M10": "vdd"}


# VARIANT VIEWS
def variant_sizes(variant, halved=False):
    table = read(SIZES)
    designed = read(DESIGN)["devices"]
    table["devices"].update({name: designed[name] for name in COMPENSATION})
    sizes = check(table, "sky130", SIZES, HAND)
    for key in ("vicm", "vcm"):
        sizes[key] = variant.get(key, sizes[key])
    sizes["references"].update(variant.get("references", {}))
    for name, change in variant.get("devices", {}).items():
        sizes["devices"][name].update(change)
    if halved:
        for name in ("R1a", "R1b"):
            sizes["devices"][name]["segments"] //= 2
    return sizes


def degenerate(text, degeneration):
    """Moves the source of each named device group onto its own node and joins that node to the
    old source through res_high_po segments of the given total resistance."""
    lines = text.splitlines()
    added = []
    for name, (ohms, segments) in degeneration.items():
        node = f"s{name[1:].lower()}"
        for index, line in enumerate(lines):
            words = line.split()
            if words and re.fullmatch(rf"X{name}(_\d+)?", words[0]):
                if words[3] != SOURCES[name]:
                    raise SimulationError(f"{words[0]} has source {words[3]}, not {SOURCES[name]}")
                words[3] = node
                lines[index] = " ".join(words)
        length = resistor_length("sky130", 1.41, ohms / segments)
        nodes = [node] + [f"rs{name[1:].lower()}_{k}" for k in range(1, segments)] + [SOURCES[name]]
        added += [f"XRs{name[1:]}_{k + 1} {nodes[k]} {nodes[k + 1]} vss sky130_fd_pr__res_high_po_1p41 "
                  f"L={length:.3f}" for k in range(segments)]
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return "\n".join(lines[:end] + ["* SOURCE DEGENERATION"] + added + lines[end:]) + "\n"


def input_bulk(text, on_source):
    """Ties the bulk of each folded input device to its own source, as a separate n-well does,
    or to vdd, as the shared n-well of the first layout did."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and re.fullmatch(r"XM[12](_\d+)?", words[0]) and "pfet" in line:
            words[4] = words[3] if on_source else "vdd"
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n"


def input_stage(text, variant):
    """Puts the series input stage of the form study in place of the folded one, with the variant's
    R1 segment length, and swaps the outputs of M7 and M8 as the series form needs."""
    snippet = (FORM_STUDY / f"{variant['input']}_input.spice").read_text()
    snippet = snippet.replace("L=4.5", f"L={variant['r1_length']:g}")
    start = text.find("* INPUT PAIR AND TAIL 1")
    end = text.find("* DIODES, OUTER PAIR AND TAIL 2")
    lines = (text[:start] + snippet + text[end:]).splitlines()
    swap = {"outp": "outn", "outn": "outp"}
    lines = [" ".join(swap.get(word, word) for word in line.split()) if re.match(r"XM[78]\s", line) else line
             for line in lines]
    return "\n".join(lines) + "\n"


def write_views(name, halved=False):
    variant = VARIANTS[name]
    folder = BUILD / (name + ("_r1_halved" if halved else "")) / "design/sky130"
    folder.mkdir(parents=True, exist_ok=True)
    sizes = variant_sizes(variant, halved)
    source = f"variant {name} of the noise study"
    text = render(sizes, source)
    operating = render_operating(sizes, source)
    standin = (ROOT / "benches/sky130/bias_standin.spice").read_text()
    if variant.get("input"):
        # The series forms halve the segment length, which leaves the head resistance whole.
        if halved:
            variant = {**variant, "r1_length": variant["r1_length"] / 2}
        text = input_stage(text, variant)
        operating = re.sub(r"^\.param vicm=\S+", f".param vicm={variant['vicm_expression']}", operating, flags=re.M)
        # the series forms source ib1 into an NMOS diode
        standin = standin.replace("Fib1 ib1 0", "Fib1 vdd ib1")
    if variant.get("degeneration"):
        text = degenerate(text, variant["degeneration"])
    text = input_bulk(text, variant.get("bulk_on_source", False))
    (folder / "gm_cell.spice").write_text(text)
    (folder / "operating.spice").write_text(operating)
    (folder / "bias_standin.spice").write_text(standin)
    # Starting guesses belong to the committed cell, so the variants start from none.
    (folder / "nodeset.spice").write_text("* no starting guesses for a study variant\n")
    return folder


def redirected(bench, views, folder):
    """A copy of the bench whose design and stand-in includes read the variant's views."""
    text = Path(bench).read_text().replace(".include design/sky130/", f".include {views}/")
    text = text.replace(".include benches/sky130/bias_standin.spice", f".include {views}/bias_standin.spice")
    path = folder / Path(bench).name
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ONE SIMULATION
def simulate(job):
    name, kind, corner = job
    halved = kind == "r1_halved"
    views = BUILD / (name + ("_r1_halved" if halved else "")) / "design/sky130"
    folder = BUILD / name / f"{kind}_{corner}"
    extra = ""
    if kind in BENCHES:
        bench = ROOT / f"benches/sky130/{kind}.sp"
    elif kind == "r1_halved":
        bench = ROOT / "benches/sky130/tune.sp"
    elif kind == "budget":
        bench, extra = HERE / "cell.sp", budget_control(views / "gm_cell.spice", 15)
    elif kind == "stack":
        bench, extra = HERE / "cell.sp", budget_control(views / "gm_cell.spice", 8)
    deck = redirected(bench, views, folder)
    figures = run("sky130", deck, corner, folder, netlists=[views / "gm_cell.spice"], extra=extra)
    if kind == "noise" and corner == "ss_hot":
        figures["split"] = split(folder)
    return job, figures


def first_units(netlist):
    """Copies, first instance and model of every transistor group of a cell netlist."""
    units = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"X(M\w+?)(_\d+)?\s", line)
        if match:
            model = next(word for word in line.split() if word.startswith("sky130_fd_pr__"))
            entry = units.setdefault(match[1], {"count": 0, "unit": line.split()[0].lower(), "model": model})
            entry["count"] += 1
    return units


STACK_NODES = ("inp", "g1", "c1", "s1", "n3", "s3", "t1", "s5", "t2", "d5", "outp")
STACK_DEVICES = ("MP1", "MS1", "M11", "M1", "M3", "M5", "M12", "M7", "M9")
BRANCH_DEVICES = ("M11", "M12", "M9", "M10", "M17", "M18", "M19", "M20", "MB1", "MB2", "MC2", "MBN", "MP1", "MP2")


def budget_control(netlist, code):
    units = first_units(netlist)
    cell = Path(netlist).read_text()
    lines = [".param code=" + str(code), ".control", "op", "let idd_ua = -i(Vdd) * 1e6", "print idd_ua"]
    for node in STACK_NODES:
        if node in ("inp", "outp"):
            lines.append(f"let node_{node} = v({node})")
        elif re.search(rf"\s{node}\s", cell):
            lines.append(f"let node_{node} = v(xdut.{node})")
        else:
            continue
        lines.append(f"print node_{node}")

    def probe(device, parameter):
        unit = units[device]
        return f"@m.xdut.{unit['unit']}.m{unit['model']}[{parameter}]"

    for device in STACK_DEVICES:
        if device in units:
            lines += [f"let margin_{device.lower()} = (abs({probe(device, 'vds')}) - abs({probe(device, 'vdsat')})) * 1e3",
                      f"print margin_{device.lower()}"]
    for device in BRANCH_DEVICES:
        if device in units:
            lines += [f"let branch_{device.lower()} = {units[device]['count']} * abs({probe(device, 'id')}) * 1e6",
                      f"print branch_{device.lower()}"]

    # R1 from its own drop and current, against the inverse gm of every device in series with it
    folded = "M1" in units and "pfet" in units["M1"]["model"]
    top, bottom = ("c1", "s1") if folded else ("s1", "n3")
    series = ("M1",) if folded else ("M1", "M3")
    current = f"({units['M1']['count']} * abs({probe('M1', 'id')}))"
    inverse = " + ".join(f"1 / ({units[device]['count']} * {probe(device, 'gm')})" for device in series)
    lines += [f"let r1_ohm = (v(xdut.{top}) - v(xdut.{bottom})) / {current}",
              f"let r1_share = r1_ohm / (r1_ohm + {inverse})", "print r1_ohm r1_share", ".endc"]
    return "\n".join(lines)


def split(folder):
    """Input-referred noise at 1 MHz by schematic device group, thermal and flicker apart."""
    names, rows = read_raw(folder / "noise.raw")
    point = point_at(names, rows)
    gain = point["onoise_spectrum"] / point["inoise_spectrum"]
    groups = {}
    for total, parts in generators(names).items():
        path = instance_path(total)
        if path[0] != "xdut":
            continue
        device = re.sub(r"_\d+$", "", path[1][1:]).upper().replace("R1A", "R1a").replace("R1B", "R1b")
        if device.startswith("RS"):
            device = "Rs" + device[2:]
        thermal, flicker = groups.get(device, (0.0, 0.0))
        pink = sum(point[part] ** 2 for part, kind in parts.items() if kind == "flicker")
        groups[device] = (thermal + point[total] ** 2 - pink, flicker + pink)
    return {device: [math.sqrt(thermal) / gain * 1e9, math.sqrt(flicker) / gain * 1e9]
            for device, (thermal, flicker) in groups.items()}


# RUNS
def jobs_of(name, corners):
    jobs = [(name, kind, corner) for kind in BENCHES + ("r1_halved", "budget") for corner in corners]
    if "ss_cold" in corners:
        jobs.append((name, "stack", "ss_cold"))
    return jobs


def study(names, corners):
    for name in names:
        write_views(name)
        write_views(name, halved=True)
    jobs = [job for name in names for job in jobs_of(name, corners)]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for future in [pool.submit(simulate, job) for job in jobs]:
            try:
                job, figures = future.result()
                results["/".join(job)] = figures
            except (SimulationError, KeyError, ValueError, OSError) as error:
                failures.append(str(error))
    return results, failures


# TABLES
def worst(results, name, figure, corners, pick):
    values = [(results.get(f"{name}/{figure.split('.')[0]}/{corner}", {}).get(figure.split(".")[1]), corner)
              for corner in corners]
    if any(value is None for value, _ in values):
        return None
    return pick(values, key=lambda item: item[0])


ROWS = (
    ("gm at code 0 (uS), at most 100", "tune.gm_min_us", max, 1),
    ("gm at code 15 (uS), at least 100", "tune.gm_max_us", min, 1),
    ("span at tt, at least 1.4", "tune.gm_ratio", min, 3),
    ("gm rises with every code", "tune.gm_monotonic", min, 0),
    ("linearity error (%), at most 1", "dc.lin_err_pct", max, 3),
    ("noise at 1 MHz (nV/rtHz), at most 45", "noise.vn_1mhz_nv", max, 1),
    ("bandwidth (MHz), at least 50", "ac.bw_mhz", min, 1),
    ("supply current at code 15 (uA), at most 250", "tune.idd_max_ua", max, 1),
    ("CMFB phase margin (deg), at least 50", "cmfb.pm_deg", min, 1),
    ("cascade margin (mV), at least 0", "cm.cascade_mv", min, 0),
    ("r1_halved: gm at code 0 (uS), above 100", "r1_halved.gm_min_us", min, 1),
)


def cell(found, digits):
    if found is None:
        return "not measured"
    value, corner = found
    return f"{value:.{digits}f} {corner}"


def rows_table(results, names, corners):
    out = ["| row, worst corner | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label, figure, pick, digits in ROWS:
        where = ("tt",) if "ratio" in figure else corners
        cells = [cell(worst(results, name, figure, where, pick), digits) for name in names]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    shares = []
    for name in names:
        found = worst(results, name, "budget.r1_share", corners, min)
        shares.append(cell(found, 2))
    out.append("| R1 share of R1 + 1/gm1, least | " + " | ".join(shares) + " |")
    return "\n".join(out)


SUMMARY = (("gm0", "tune.gm_min_us", max, 1), ("gm15", "tune.gm_max_us", min, 1), ("span", "tune.gm_ratio", min, 2),
           ("lin %", "dc.lin_err_pct", max, 2), ("noise", "noise.vn_1mhz_nv", max, 1), ("bw", "ac.bw_mhz", min, 0),
           ("idd", "tune.idd_max_ua", max, 1), ("halved gm0", "r1_halved.gm_min_us", min, 1),
           ("share", "budget.r1_share", min, 3), ("cascade", "cm.cascade_mv", min, 0))


def summary_table(results, names, corners):
    """One line per variant, each figure at its worst corner, the corner left out."""
    out = ["| variant | " + " | ".join(label for label, *_ in SUMMARY) + " |", "|---" * (len(SUMMARY) + 1) + "|"]
    for name in names:
        cells = []
        for _, figure, pick, digits in SUMMARY:
            found = worst(results, name, figure, ("tt",) if "ratio" in figure else corners, pick)
            cells.append("-" if found is None else f"{found[0]:.{digits}f}")
        out.append(f"| {name} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def corner_table(results, name, corners):
    figures = (("gm_min_us", "tune"), ("gm_max_us", "tune"), ("gm_ratio", "tune"), ("lin_err_pct", "dc"),
               ("vn_1mhz_nv", "noise"), ("bw_mhz", "ac"), ("idd_max_ua", "tune"), ("pm_deg", "cmfb"),
               ("cascade_mv", "cm"), ("r1_share", "budget"))
    out = [f"| {name} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for figure, kind in figures:
        values = [results.get(f"{name}/{kind}/{corner}", {}).get(figure) for corner in corners]
        out.append(f"| {kind}.{figure} | " + " | ".join("-" if value is None else f"{value:.4g}"
                                                      for value in values) + " |")
    return "\n".join(out)


PAIRS = {"M4": "M3", "M6": "M5", "M10": "M9", "R1b": "R1a", "M2": "M1", "M8": "M7", "Rs4": "Rs3", "Rs6": "Rs5",
         "MP2": "MP1", "MS2": "MS1"}


def paired(split_):
    """The split with the two halves of each pair joined by root-sum-square, named after both."""
    joined = {}
    for device, (thermal, flicker) in split_.items():
        first = PAIRS.get(device, device)
        label = next((f"{first}, {second}" for second, head in PAIRS.items() if head == first), first)
        old = joined.get(label, (0.0, 0.0))
        joined[label] = (math.hypot(old[0], thermal), math.hypot(old[1], flicker))
    return joined


def split_table(results, names):
    splits = {name: paired(results.get(f"{name}/noise/ss_hot", {}).get("split") or {}) for name in names}
    devices = []
    for split_ in splits.values():
        for device, (thermal, flicker) in sorted(split_.items(), key=lambda item: -math.hypot(*item[1])):
            if math.hypot(thermal, flicker) >= 0.5 and device not in devices:
                devices.append(device)
    out = ["| devices, ss_hot, thermal / flicker (nV/rtHz) | " + " | ".join(names) + " |",
           "|---" * (len(names) + 1) + "|"]
    for device in devices:
        cells = []
        for name in names:
            part = splits[name].get(device)
            cells.append("" if part is None else f"{part[0]:.1f} / {part[1]:.1f}")
        out.append(f"| {device} | " + " | ".join(cells) + " |")
    return "\n".join(out)


BRANCHES = [(f"{device}", f"branch_{device.lower()}") for device in BRANCH_DEVICES] + [("vdd source", "idd_ua")]


def branch_table(results, names):
    out = ["| branch, ff_cold, code 15 (uA) | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label, figure in BRANCHES:
        values = [results.get(f"{name}/budget/ff_cold", {}).get(figure) for name in names]
        if all(value is None for value in values):
            continue
        out.append(f"| {label} | " + " | ".join("-" if value is None else f"{value:.2f}" for value in values) + " |")
    return "\n".join(out)


def stack_table(results, names):
    keys = [f"node_{node}" for node in STACK_NODES] + [f"margin_{device.lower()}" for device in STACK_DEVICES]
    out = ["| ss_cold, code 8 | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for key in keys:
        values = [results.get(f"{name}/stack/ss_cold", {}).get(key) for name in names]
        if all(value is None for value in values):
            continue
        label = f"{key[5:]} (V)" if key.startswith("node_") else f"{key[7:].upper()} VDS - VDSAT (mV)"
        digits = 3 if key.startswith("node_") else 0
        out.append(f"| {label} | " + " | ".join("-" if value is None else f"{value:.{digits}f}"
                                              for value in values) + " |")
    return "\n".join(out)


def sizes_table(names):
    labels = ("M1", "R1a", "M3", "M5", "M9", "M11", "M12")
    out = ["| device | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for label in labels:
        cells = []
        for name in names:
            entry = variant_sizes(VARIANTS[name])["devices"][label]
            if "segments" in entry:
                ohms = resistor_ohms("sky130", entry["w"], entry["l"], entry["segments"])
                cells.append(f"{entry['segments']} x {entry['w']:g}/{entry['l']:g} ({ohms / 1e3:.2f} kOhm)")
            else:
                cells.append(f"{entry['count']} x {entry['w'] * entry['nf']:g}/{entry['l']:g}")
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    for key, label in (("ib1_ua", "ib1 (uA)"), ("ib2_unit_ua", "ib2 unit (uA)"), ("ib2_base_units", "B")):
        values = [variant_sizes(VARIANTS[name])["references"][key] for name in names]
        out.append(f"| {label} | " + " | ".join(f"{value:g}" for value in values) + " |")
    degenerations = []
    for name in names:
        parts = VARIANTS[name].get("degeneration", {})
        degenerations.append(", ".join(f"{device} {ohms / 1e3:g}k" for device, (ohms, _) in parts.items()) or "none")
    out.append("| source degeneration | " + " | ".join(degenerations) + " |")
    return "\n".join(out)


def report(results, names, corners):
    parts = [sizes_table(names), rows_table(results, names, corners), split_table(results, names),
             branch_table(results, names), stack_table(results, names)]
    return "\n\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_study")
    parser.add_argument("variant", nargs="*", help="variants to run (default: all)")
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--report", action="store_true", help="print the tables of the stored runs only")
    parser.add_argument("--corners-of", metavar="VARIANT", help="print one variant's figures at every corner")
    parser.add_argument("--summary", action="store_true", help="print one line per stored variant only")
    args = parser.parse_args(argv)
    names = args.variant or list(VARIANTS)
    unknown = [name for name in names if name not in VARIANTS]
    if unknown:
        print(f"error: unknown variant '{unknown[0]}'", file=sys.stderr)
        return 1
    corners = args.corner or list(CORNERS)
    saved = BUILD / "results.json"
    stored = json.loads(saved.read_text()) if saved.exists() else {}

    if args.corners_of:
        print(corner_table(stored, args.corners_of, corners))
        return 0
    if args.summary:
        print(summary_table(stored, names, corners))
        return 0
    if args.report:
        print(report(stored, names, corners))
        return 0

    began = time.monotonic()
    results, failures = study(names, corners)
    stored = json.loads(saved.read_text()) if saved.exists() else {}
    for key in [key for key in stored if key.split("/")[0] in names]:
        del stored[key]
    stored.update(results)
    BUILD.mkdir(parents=True, exist_ok=True)
    saved.write_text(json.dumps(stored, indent=1))
    print(report(stored, names, corners))
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"{len(results)} runs in {time.monotonic() - began:.0f} s on {WORKERS} workers", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
