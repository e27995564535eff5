#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from gortunesizer.netlist import render, resistor_ohms  # noqa: E402
from gortunesizer.sizes import load  # noqa: E402
from gortunesizer.simulate import SimulationError, run  # noqa: E402

BUILD = ROOT / "build/form_study"
BENCH = HERE / "measure.sp"
SIZES = ROOT / "design/sky130/sizes.json"
# The template's netlist of the committed sizes, which equals Hdl21's device by device and keeps one line an
# instance and the group headings that the other forms are spliced in by.
FOLDED = BUILD / "folded_cell.spice"
OPERATING = ROOT / "design/sky130/operating.spice"
CORNERS = ("ss_cold", "ss_hot", "ff_cold", "tt")
PARALLEL = 3
VICM_TOLERANCE = 0.02
VOCM_TOLERANCE = 0.025

# FORMS
FORMS = {
    "series": {
        "input": HERE / "series_input.spice",
        "vin_cm": "{vdd-0.1}",  # highest the rail rule allows
        "ib1": "Fib1 vdd ib1 Vrb {ib1_copy}",
        "nodes": ("inp", "s1", "n3", "t1", "t2"),
        "devices": ("M1", "M3", "M11", "M5", "M12"),
        "r1": ("s1", "n3"),
        "degeneration": ("M1", "M3"),
    },
    "folded": {
        "input": None,
        "vin_cm": "{vicm}",
        "ib1": "Fib1 ib1 0 Vrb {ib1_copy}",
        "nodes": ("inp", "c1", "s1", "n3", "t1", "t2"),
        "devices": ("M11", "M1", "M3", "M5", "M12"),
        "r1": ("c1", "s1"),
        "degeneration": ("M1",),
    },
    "shifted": {
        "input": HERE / "shifted_input.spice",
        "vin_cm": "0.57",  # least gm lost against each corner's own peak
        "ib1": "Fib1 vdd ib1 Vrb {ib1_copy}",
        "nodes": ("inp", "g1", "s1", "n3", "t1", "t2"),
        "devices": ("MP1", "MS1", "M1", "M3", "M11", "M5", "M12"),
        "r1": ("s1", "n3"),
        "degeneration": ("M1", "M3"),
    },
}

NOISE_GROUPS = (
    ("M1, M2", ("m1", "m2")), ("R1a, R1b", ("r1a", "r1b")), ("M3, M4", ("m3", "m4")),
    ("M5, M6", ("m5", "m6")), ("M7, M8", ("m7", "m8")), ("M9, M10", ("m9", "m10")),
    ("M11, R2", ("m11", "r2")), ("M12", ("m12",)), ("MS, MP", ("ms1", "ms2", "mp1", "mp2")),
    ("CMFB", tuple(f"m{number}" for number in range(13, 21))),
)


# CELL NETLISTS
def cell_netlist(name, folder):
    BUILD.mkdir(parents=True, exist_ok=True)
    FOLDED.write_text(render(load(SIZES, "sky130"), str(SIZES.relative_to(ROOT))))
    form = FORMS[name]
    if form["input"] is None:
        return FOLDED
    text = FOLDED.read_text()
    start = text.find("* INPUT PAIR AND TAIL 1")
    end = text.find("* DIODES, OUTER PAIR AND TAIL 2")
    if start < 0 or end < 0:
        raise SimulationError(f"{FOLDED} has no input stage section")
    lines = (text[:start] + form["input"].read_text() + text[end:]).splitlines()

    # A positive input raises M5 in the series form, so M5 drives outn through M7 as in the bipolar cell.
    swap = {"outp": "outn", "outn": "outp"}
    lines = [" ".join(swap.get(word, word) for word in line.split()) if re.match(r"XM[78]\s", line) else line
             for line in lines]
    path = folder / f"{name}_cell.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def instances(netlist):
    """Copies, model and size of every device group in a cell netlist."""
    groups = {}
    for line in Path(netlist).read_text().splitlines():
        match = re.match(r"X(\w+?)(?:_(\d+))?\s+(.*)", line)
        if not match:
            continue
        words = match[3].split()
        model = next(word for word in words if word.startswith("sky130_fd_pr__"))
        values = dict(word.split("=") for word in words if "=" in word)
        group = groups.setdefault(match[1], {"copies": 0, "model": model, "first": None, **values})
        group["copies"] += 1
        group["first"] = group["first"] or ("x" + match[1] + (f"_{match[2]}" if match[2] else "")).lower()
    return groups


# STACK AT MID-TUNE
def stack_block(form, devices):
    lines = [".control", "let ib2 = (ib2_base_units_c + 8) * ib2_unit_c", "alter Iib2 dc = ib2", "op"]
    for node in form["nodes"]:
        probe = "v(inp)" if node == "inp" else f"v(xdut.{node})"
        lines += [f"let node_{node} = {probe}", f"print node_{node}"]
    for label in form["devices"]:
        device = devices[label]
        for parameter in ("vds", "vdsat", "id", "gm"):
            name = f"{parameter}_{label.lower()}"
            lines += [f"let {name} = abs(@m.xdut.{device['first']}.m{device['model']}[{parameter}])", f"print {name}"]
    lines += ["let idd_c8_ua = -i(Vdd) * 1e6", "print idd_c8_ua", ".endc"]
    return "\n".join(lines)


def extra(form, devices):
    return "\n".join([f".param vin_cm={form['vin_cm']}", form["ib1"], stack_block(form, devices)]) + "\n"


# READING THE RESULTS
def columns(path):
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    names = [name.lower() for name in rows[0]]
    return {name: [float(row[index]) for row in rows[1:]] for index, name in enumerate(names)}


def raw_vectors(path):
    text = path.read_text()
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", text.split("\nValues:")[0].split("\nVariables:")[1], re.M)
    numbers = text.split("\nValues:")[1].split()
    width = len(names) + 1
    points = [numbers[index:index + width] for index in range(0, len(numbers), width)]
    return {name: [float(point[position + 1]) for point in points] for position, name in enumerate(names)}


def contiguous(values, good, nominal):
    """Ends of the run of good points around the point nearest the nominal value."""
    centre = min(range(len(values)), key=lambda index: abs(values[index] - nominal))
    if not good[centre]:
        return None
    low = high = centre
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(values) - 1 and good[high + 1]:
        high += 1
    return values[low], values[high], low == 0, high == len(values) - 1


def linearity(folder):
    sweep = columns(folder / "linearity.txt")
    voltage = sweep["v-sweep"]
    current = sweep["i(vshort)"]
    zero = min(range(len(voltage)), key=lambda index: abs(voltage[index]))
    slope = (current[zero + 2] - current[zero - 2]) / (voltage[zero + 2] - voltage[zero - 2])
    worst = 0.0
    for volts, amps in zip(voltage, current):
        if 0.005 - 1e-9 <= abs(volts) <= 0.15 + 1e-9:
            error = (amps - current[zero] - slope * volts) / (slope * volts) * 100
            if abs(error) > abs(worst):
                worst = error
    return worst


def noise_split(folder):
    vectors = raw_vectors(folder / "noise.raw")
    gain = vectors["onoise_spectrum"][0] / vectors["inoise_spectrum"][0]
    groups = {}
    for name, values in vectors.items():
        match = re.fullmatch(r"onoise\.m\.(.+\.msky130_fd_pr__[np]fet_01v8)", name) \
            or re.fullmatch(r"onoise_r\.(.+\.r(?:body|head))", name)
        if not match:
            continue
        flicker = vectors.get(name + (".1overf" if name.startswith("onoise.m.") else "_1overf"), [0.0])[0] ** 2
        path = match[1].split(".")
        key = re.sub(r"_\d+$", "", path[1][1:]) if path[0] == "xdut" else "bench"
        label = next((label for label, members in NOISE_GROUPS if key in members), "other")
        thermal, pink = groups.get(label, (0.0, 0.0))
        groups[label] = (thermal + values[0] ** 2 - flicker, pink + flicker)
    return {label: (math.sqrt(thermal) / gain * 1e9, math.sqrt(pink) / gain * 1e9)
            for label, (thermal, pink) in groups.items()}


def input_range(folder, nominal, reference):
    plus, minus = columns(folder / "vicm_plus.txt"), columns(folder / "vicm_minus.txt")
    vicm = plus["v-sweep"]
    gm = [(high - low) / 0.02 * 1e6 for high, low in zip(plus["i(vshort)"], minus["i(vshort)"])]
    return contiguous(vicm, [abs(value / reference - 1) <= VICM_TOLERANCE for value in gm], nominal)


def output_range(folder, nominal):
    sweep = columns(folder / "vcm.txt")
    vcm = sweep["v-sweep"]
    good = []
    for index, level in enumerate(vcm):
        settled = abs(sweep["v(outp)"][index] - level) <= VOCM_TOLERANCE
        saturated = all(sweep[f"m{number}"][index] > 0 for number in range(5, 11))
        good.append(settled and saturated)
    return contiguous(vcm, good, nominal)


def nominal_vcm():
    return float(re.search(r"^\.param vcm=(\S+)", OPERATING.read_text(), re.M)[1])


# ONE RUN
def study(name, corner):
    form = FORMS[name]
    folder = BUILD / f"{name}_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    netlist = cell_netlist(name, folder)
    devices = instances(netlist)
    figures = run("sky130", BENCH, corner, folder, netlists=[netlist], extra=extra(form, devices))
    result = {"form": name, "corner": corner, "seconds": round(time.monotonic() - began, 1), "figures": figures}
    gm = [figures.get(f"gm{code}_us") for code in range(16)]
    result["gm"] = gm
    result["monotonic"] = all(later > earlier for earlier, later in zip(gm, gm[1:]))
    result["lin_err_pct"] = linearity(folder)
    result["noise_split"] = noise_split(folder)

    vin_cm = figures["node_inp"]
    result["vicm_range"] = input_range(folder, vin_cm, gm[8])
    result["vcm_range"] = output_range(folder, nominal_vcm())
    if result["vicm_range"] and result["vcm_range"]:
        high = min(result["vicm_range"][1], result["vcm_range"][1])
        low = max(result["vicm_range"][0], result["vcm_range"][0])
        result["cascade_mv"] = (high - low) * 1e3

    top, bottom = (figures[f"node_{node}"] for node in form["r1"])
    first = form["degeneration"][0]
    count = {label: devices[label]["copies"] for label in form["devices"]}
    current = figures[f"id_{first.lower()}"] * count[first]
    r1 = (top - bottom) / current
    inverse = sum(1 / (figures[f"gm_{label.lower()}"] * count[label]) for label in form["degeneration"])
    result["r1_kohm"] = r1 / 1e3
    result["i0_ua"] = current * 1e6
    result["r1_share"] = r1 / (r1 + inverse)
    return result


# TABLES
def number(value, digits=1):
    return "not measured" if value is None else f"{value:.{digits}f}"


def range_end(span, index):
    if span is None:
        return "no range"
    edge = span[2 + index]
    return f"{span[index]:.2f}" + (" (window edge)" if edge else "")


def size(group):
    if "res_high_po" in group["model"]:
        width = float(group["model"].rsplit("_", 1)[1].replace("p", "."))
        ohms = resistor_ohms("sky130", width, float(group["L"]), group["copies"])
        return f"{group['copies']} x {width:g}/{group['L']} ({ohms / 1e3:.2f} kOhm typical)"
    kind = "n" if "nfet" in group["model"] else "p"
    return f"{group['copies']} x {group['W']}/{group['L']} {kind}, nf {group['nf']}"


def sizes_table(forms):
    labels = ("MS1", "MP1", "M1", "R1a", "M11", "R2", "M3", "M5", "M12")
    folder = BUILD / "sizes"
    folder.mkdir(parents=True, exist_ok=True)
    groups = {name: instances(cell_netlist(name, folder)) for name in forms}
    out = ["| device | " + " | ".join(forms) + " |", "|---" * (len(forms) + 1) + "|"]
    for label in labels:
        if any(label in groups[name] for name in forms):
            cells = [size(groups[name][label]) if label in groups[name] else "" for name in forms]
            out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def form_table(name, results, corners):
    runs = [results.get((name, corner)) for corner in corners]
    rows = [
        ("input common mode (V)", lambda r: number(r["figures"]["node_inp"], 2)),
        ("gm at code 0 (uS)", lambda r: number(r["gm"][0])),
        ("gm at code 8 (uS)", lambda r: number(r["gm"][8])),
        ("gm at code 15 (uS)", lambda r: number(r["gm"][15])),
        ("span, code 15 over code 0", lambda r: number(r["gm"][15] / r["gm"][0], 2)),
        ("gm rises with every code", lambda r: "yes" if r["monotonic"] else "no"),
        ("linearity error at 150 mV, code 8 (%)", lambda r: number(r["lin_err_pct"], 2)),
        ("input noise at 1 MHz, code 8 (nV/rtHz)", lambda r: number(r["figures"].get("vn_1mhz_nv"))),
        ("supply current at code 15 (uA)", lambda r: number(r["figures"].get("idd_c15_ua"))),
        ("output common mode at code 15 (V)", lambda r: number(r["figures"].get("vocm_c15"), 3)),
        ("R1 share of the degeneration", lambda r: number(r["r1_share"], 2)),
        ("vicm range, low end (V)", lambda r: range_end(r["vicm_range"], 0)),
        ("vicm range, high end (V)", lambda r: range_end(r["vicm_range"], 1)),
        ("vcm range, low end (V)", lambda r: range_end(r["vcm_range"], 0)),
        ("vcm range, high end (V)", lambda r: range_end(r["vcm_range"], 1)),
        ("cascade margin (mV)", lambda r: number(r.get("cascade_mv"), 0)),
    ]
    out = [f"| {name} | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for label, cell in rows:
        out.append(f"| {label} | " + " | ".join("run failed" if r is None else cell(r) for r in runs) + " |")
    return "\n".join(out)


def stack_table(name, result):
    form = FORMS[name]
    figures = result["figures"]
    out = [f"| {name}, {result['corner']} | V | device | VDS - VDSAT (mV) |", "|---|---|---|---|"]
    nodes = list(form["nodes"])
    devices = list(form["devices"])
    for index in range(max(len(nodes), len(devices))):
        node = f"{nodes[index]} | {figures[f'node_{nodes[index]}']:.3f}" if index < len(nodes) else " | "
        if index < len(devices):
            label = devices[index].lower()
            device = f"{devices[index]} | {(figures[f'vds_{label}'] - figures[f'vdsat_{label}']) * 1e3:.0f}"
        else:
            device = " | "
        out.append(f"| {node} | {device} |")
    return "\n".join(out)


def noise_table(results, corner):
    labels = []
    for name in FORMS:
        result = results.get((name, corner))
        for label in (result or {}).get("noise_split", {}):
            if label not in labels:
                labels.append(label)
    out = [f"| device ({corner}, thermal / flicker, nV/rtHz) | " + " | ".join(FORMS) + " |",
           "|---" * (len(FORMS) + 1) + "|"]
    for label in labels:
        splits = [((results.get((name, corner)) or {}).get("noise_split") or {}).get(label) for name in FORMS]
        if all(split is None or math.hypot(*split) < 0.1 for split in splits):
            continue
        cells = ["" if split is None else f"{split[0]:.1f} / {split[1]:.1f}" for split in splits]
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(out)


# BINDING ROWS
# (row, test of one run, corners the row holds at)
ROWS = (
    ("tune_low_end, gm at code 0 <= 100 uS", lambda r: r["gm"][0] <= 100, CORNERS),
    ("tune_high_end, gm at code 15 >= 100 uS", lambda r: r["gm"][15] >= 100, CORNERS),
    ("tune_span >= 1.4", lambda r: r["gm"][15] / r["gm"][0] >= 1.4, ("tt",)),
    ("tune_monotonic", lambda r: r["monotonic"], CORNERS),
    ("linearity <= 1 %", lambda r: abs(r["lin_err_pct"]) <= 1.0, CORNERS),
    ("noise <= 45 nV/rtHz", lambda r: r["figures"]["vn_1mhz_nv"] <= 45, CORNERS),
    ("supply_current <= 250 uA", lambda r: r["figures"]["idd_c15_ua"] <= 250, CORNERS),
)


def rows_table(results, forms, corners):
    out = ["| binding row | " + " | ".join(forms) + " |", "|---" * (len(forms) + 1) + "|"]
    met = {name: 0 for name in forms}
    for label, test, where in ROWS:
        cells = []
        for name in forms:
            runs = [(corner, results.get((name, corner))) for corner in corners if corner in where]
            if not runs or any(run_ is None for _, run_ in runs):
                cells.append("not measured")
                continue
            missed = [corner for corner, run_ in runs if not test(run_)]
            if missed:
                cells.append("missed at " + ", ".join(missed))
            else:
                cells.append("met")
                met[name] += 1
        out.append(f"| {label} | " + " | ".join(cells) + " |")
    out.append("| rows met | " + " | ".join(f"{met[name]} of {len(ROWS)}" for name in forms) + " |")
    return "\n".join(out)


def report(results, forms, corners):
    parts = [sizes_table(forms)]
    parts += [form_table(name, results, corners) for name in forms]
    parts += [stack_table(name, results[(name, "ss_cold")]) for name in forms if (name, "ss_cold") in results]
    if any((name, "ss_hot") in results for name in forms):
        parts.append(noise_table(results, "ss_hot"))
    parts.append(rows_table(results, forms, corners))
    return "\n\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_study")
    parser.add_argument("--form", action="append", choices=sorted(FORMS))
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--report", action="store_true", help="print the tables of the last runs only")
    args = parser.parse_args(argv)
    forms = args.form or list(FORMS)
    corners = args.corner or list(CORNERS)
    saved = BUILD / "results.json"

    if args.report:
        stored = json.loads(saved.read_text())
        results = {(name, corner): stored[f"{name}_{corner}"] for name in forms for corner in corners
                   if f"{name}_{corner}" in stored}
        print(report(results, forms, corners))
        return 0

    began = time.monotonic()
    jobs = [(name, corner) for name in forms for corner in corners]
    results, failures = {}, []
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        futures = {job: pool.submit(study, *job) for job in jobs}
        for job, future in futures.items():
            try:
                results[job] = future.result()
            except (SimulationError, KeyError, ValueError, IndexError, ZeroDivisionError) as error:
                failures.append(f"{job[0]} at {job[1]}: {error}")

    stored = json.loads(saved.read_text()) if saved.exists() else {}
    stored.update({f"{name}_{corner}": result for (name, corner), result in results.items()})
    saved.write_text(json.dumps(stored, indent=1))
    text = report(results, forms, corners)
    (BUILD / "report.md").write_text(text + "\n")
    print(text)
    for failure in failures:
        print(f"failed: {failure}", file=sys.stderr)
    print(f"{len(results)} runs in {time.monotonic() - began:.0f} s", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
