"""Hdl21 generator of gm_cell, run in the Hdl21 venv by `make netlist`."""

import argparse
import io
import sys
from decimal import Decimal
from importlib import import_module, metadata

from .netlist import write_whole
from .sizes import HAND, SIZER, SizesError, kit_devices, load
from .topology import PINS, instances, number

# exit status when Hdl21 or its kit package fails, on which the caller writes the template
HDL21_FAILED = 3

# kit package, its distribution and the primitive of each device type
PRIMITIVES = {
    "sky130": {"package": "sky130_hdl21", "distribution": "sky130-hdl21",
               "nfet": "NMOS_1p8V_STD", "pfet": "PMOS_1p8V_STD", "resistor": "PP_PREC_{width}"},
    "sg13g2": {"package": "ihp_hdl21", "distribution": "ihp-hdl21",
               "nfet": "LV_NMOS", "pfet": "LV_PMOS", "resistor": "RPPD"},
}


class Hdl21Failed(RuntimeError):
    pass


def kit_package(kit):
    kit_devices(kit)
    if kit not in PRIMITIVES:
        raise SizesError(f"kit '{kit}' has no Hdl21 package")
    try:
        hdl21 = import_module("hdl21")
        package = import_module(PRIMITIVES[kit]["package"])
    except ImportError as error:
        raise Hdl21Failed(f"import failed: {error}") from None
    return hdl21, package


def parameters(kit, hdl21, package, instance):
    """The kit package's parameters of one instance. SKY130's models take microns as bare numbers,
    SG13G2's take metres, so its sizes carry the micro prefix."""
    width, length = Decimal(number(instance.width)), Decimal(number(instance.length))
    if kit == "sky130":
        if instance.kind == "resistor":
            return package.Sky130PrecResParams(l=length)
        return package.Sky130MosParams(w=width, l=length, nf=instance.fingers)
    micro = hdl21.prefix.µ
    if instance.kind == "resistor":
        return package.IhpResParams(w=width * micro, l=length * micro)
    return package.IhpMosParams(w=width * micro, l=length * micro, ng=instance.fingers)


def primitive(kit, package, instance):
    name = PRIMITIVES[kit][instance.kind]
    if instance.kind == "resistor":
        name = name.format(width=f"{instance.width:.2f}".replace(".", "p"))
    try:
        return getattr(package.primitives, name)
    except AttributeError:
        raise Hdl21Failed(f"{PRIMITIVES[kit]['package']} has no primitive {name}") from None


def build(kit, sizes):
    hdl21, package = kit_package(kit)
    placed = instances(sizes)
    try:
        module = hdl21.Module(name="gm_cell")
        for pin in PINS.split():
            module.add(hdl21.Port(name=pin))
        inner = sorted({net for instance in placed for net in instance.nets} - set(PINS.split()))
        for net in inner:
            module.add(hdl21.Signal(name=net))
        for instance in placed:
            device = primitive(kit, package, instance)(parameters(kit, hdl21, package, instance))
            ports = ("d", "g", "s", "b") if instance.kind != "resistor" else ("p", "n", "b")
            connections = {port: getattr(module, net) for port, net in zip(ports, instance.nets)}
            module.add(device(**connections), name=instance.name)
        package.compile(module)
        out = io.StringIO()
        hdl21.netlist(module, out, fmt="spice")
    except Hdl21Failed:
        raise
    except Exception as error:
        raise Hdl21Failed(f"{type(error).__name__}: {error}") from None
    return out.getvalue()


def render(kit, sizes, source):
    text = build(kit, sizes)

    # the netlister's own three comment lines give way to ours
    body = text.split("\n")
    while body and body[0].startswith("*"):
        body.pop(0)
    versions = ", ".join(f"{name} {metadata.version(name)}" for name in ("hdl21", PRIMITIVES[kit]["distribution"]))
    head = [f"* gm_cell, written by the Hdl21 generator gortunesizer.generator from {source}; do not edit",
            f"* {versions}, netlisted by vlsirtools"]
    return "\n".join(head + body).rstrip("\n") + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer-generator")
    parser.add_argument("kit")
    parser.add_argument("--sizes")
    parser.add_argument("--out", help="netlist to write (default: printed)")
    args = parser.parse_args(argv)
    try:
        kit_devices(args.kit)
        sizes_path = args.sizes or f"design/{args.kit}/sizes.json"
        text = render(args.kit, load(sizes_path, args.kit, (SIZER, HAND)), sizes_path)
    except SizesError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    except Hdl21Failed as error:
        print(f"Hdl21 failed: {error}", file=sys.stderr)
        return HDL21_FAILED
    if args.out:
        write_whole([(args.out, text)])
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
