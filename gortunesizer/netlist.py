"""The gm_cell schematic netlist: the Hdl21 generator's where it runs, else the plain template's."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from .kits import fact
from .sizes import HAND, SIZER, SizesError, kit_devices, load, resistor_model
from .topology import PINS, form_of, instances, number

ROOT = Path(__file__).resolve().parent.parent

REPLICAS = ("M5", "M6", "M7", "M8", "M9", "M10")

# The parameters that each kit's Hdl21 package writes, so that the two writers agree device by device.
# SKY130's diffusion areas and perimeters are the package's formulas, which give 0.29 um of contacted
# diffusion a strip, as Magic's device generators draw it. SG13G2's model works them out from w and ng.
TEMPLATES = {
    "sky130": {
        "mos": ("w={w} l={l} nf={nf} ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' "
                "pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' "
                "nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0 mult=1 m=1"),
        "resistor": "l={l} mult=1 m=1",
    },
    "sg13g2": {
        "mos": "w={w}u l={l}u ng={nf} m=1",
        "resistor": "w={w}u l={l}u m=1",
    },
}

HDL21_PYTHON = ROOT / ".venv-hdl21/bin/python"


def instance_line(kit, instance):
    if instance.kind == "resistor":
        model = resistor_model(kit, instance.width)
    else:
        model = kit_devices(kit)[instance.kind]
    values = TEMPLATES[kit]["mos" if instance.kind != "resistor" else "resistor"].format(
        w=number(instance.width), l=number(instance.length), nf=instance.fingers)
    return f"X{instance.name} {' '.join(instance.nets)} {model} {values}"


def render(sizes, source="design/sky130/sizes.json"):
    """The template's netlist."""
    kit = sizes["kit"]
    if kit not in TEMPLATES:
        raise SizesError(f"kit '{kit}' has no template")
    placed = instances(sizes)
    out = [f"* gm_cell, written by the template of gortunesizer.netlist from {source}; do not edit",
           f".subckt gm_cell {PINS}"]
    for title, names in form_of(sizes).groups:
        out.append(f"* {title}")
        out += [instance_line(kit, instance) for instance in placed if instance.device in names]
    out += [".ends gm_cell", ""]
    return "\n".join(out)


# resistance from the head and sheet at typical
def resistor_ohms(kit, width, length, segments=1):
    head = fact(kit, "head_ohm_um") / (width + fact(kit, "head_width_um"))
    return segments * (head + fact(kit, "sheet_ohm") * (length + fact(kit, "length_growth_um")) / width)


def resistor_length(kit, width, ohms):
    head = fact(kit, "head_ohm_um") / (width + fact(kit, "head_width_um"))
    return (ohms - head) * width / fact(kit, "sheet_ohm") - fact(kit, "length_growth_um")


def render_operating(sizes, source="design/sky130/sizes.json"):
    if sizes["kit"] != "sky130":
        raise SizesError(f"the bias stand-in of kit {sizes['kit']} is not built yet")
    references = sizes["references"]
    width = sizes["devices"]["R1a"]["w"]
    rb_ohms = references["vref_v"] / (references["ib1_ua"] * 1e-6)
    values = {
        "vicm": sizes["vicm"],
        "vcm": sizes["vcm"],
        "vref": references["vref_v"],
        "rb_l": round(resistor_length(sizes["kit"], width, rb_ohms), 3),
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


def hdl21_netlist(kit, sizes_path, python):
    """The generator's netlist, or None and the reason why Hdl21 failed. An error of the sizes stops."""
    from .generator import HDL21_FAILED
    environment = dict(os.environ, PYTHONPATH=str(ROOT), PYTHONDONTWRITEBYTECODE="1")
    try:
        result = subprocess.run([str(python), "-m", "gortunesizer.generator", kit, "--sizes", str(sizes_path)],
                                capture_output=True, text=True, env=environment, timeout=300)
    except (FileNotFoundError, PermissionError, NotADirectoryError):
        return None, f"no interpreter at {python}"
    except subprocess.TimeoutExpired:
        return None, "the generator ran past 300 s"
    said = [line for line in result.stderr.splitlines() if line.strip()]
    if result.returncode == 0:
        return result.stdout, None
    if result.returncode == HDL21_FAILED:
        return None, said[-1].removeprefix("Hdl21 failed: ") if said else "no reason given"
    if said and said[-1].startswith("error: "):
        raise SizesError(said[-1].removeprefix("error: "))
    return None, f"the generator ended with status {result.returncode}: {said[-1] if said else 'nothing said'}"


def write_whole(paths_and_texts):
    """Writes every file or none: each goes to a side file first, and all are moved in at the end."""
    partials = []
    for path, text in paths_and_texts:
        partial = Path(path).with_name(f".{Path(path).name}.partial")
        partial.write_text(text)
        partials.append((partial, path))
    for partial, path in partials:
        os.replace(partial, path)


def write(kit, sizes_path, out_path, operating_path=None, python=HDL21_PYTHON):
    """Writes the netlist and the operating point; returns the reason why Hdl21 failed, or None."""
    sizes = load(sizes_path, kit, (SIZER, HAND))
    template = render(sizes, str(sizes_path))
    files = [(operating_path, render_operating(sizes, str(sizes_path)))] if operating_path else []
    text, failed = hdl21_netlist(kit, sizes_path, python)
    write_whole([(out_path, text if text is not None else template)] + files)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer-netlist")
    parser.add_argument("kit")
    parser.add_argument("--sizes")
    parser.add_argument("--out")
    parser.add_argument("--hdl21-python", default=str(HDL21_PYTHON), help="interpreter of the Hdl21 venv")
    args = parser.parse_args(argv)
    try:
        kit_devices(args.kit)
        sizes_path = args.sizes or f"design/{args.kit}/sizes.json"
        out_path = args.out or f"design/{args.kit}/gm_cell.spice"
        operating_path = str(Path(out_path).with_name("operating.spice"))
        failed = write(args.kit, sizes_path, out_path, operating_path, args.hdl21_python)
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if failed:
        print(f"netlist: Hdl21 failed ({failed}), so the template wrote {out_path}", file=sys.stderr)
    else:
        print(f"wrote {out_path} with Hdl21")
    return 0


if __name__ == "__main__":
    sys.exit(main())
