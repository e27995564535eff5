"""Common-mode loop of gm_cell from hand formulas: unity-gain frequency, second pole and phase margin from an
operating point of the schematic."""

import argparse
import math
import sys
from pathlib import Path

from .corners import ROOT, KitError
from .simulate import SimulationError, circuit_of, run
from .sizes import SizesError, kit_devices, load

BENCH = "benches/{kit}/cmfb.sp"
LOAD = 0.5e-12                      # F per output, as in the cmfb bench
COMPENSATION = ("M21", "M23", "M25")

# one unit of each device on the p side, whose figures stand for both halves
PROBES = {
    "gm13": ("M13", "gm"), "gm20": ("M20", "gm"),
    "cgg13": ("M13", "cgg"), "cgg9": ("M9", "cgg"), "cgg20": ("M20", "cgg"),
    "capbd7": ("M7", "capbd"), "capbd9": ("M9", "capbd"),
    "capbd14": ("M14", "capbd"), "capbd16": ("M16", "capbd"), "capbd20": ("M20", "capbd"),
}
CAPACITORS = {"cgg21": ("M21", "cgg"), "cgg23": ("M23", "cgg"), "cgg25": ("M25", "cgg")}
# node voltages for the bias of the capacitor plates, on the cmfb bench's nets
PLATES = {"v_out": "v(outp)", "v_cmfb_i": "v(ci)", "v_ccp": "v(xdut.ccp)"}


class HandError(ValueError):
    pass


# HAND FORMULAS
def capacitor_tee(outer, inner, shunt):
    """The series pair from the output to cmfb_i with its shunt at the middle, as a transfer
    capacitance and the two capacitances it leaves to ground, at the output and at cmfb_i."""
    total = outer + inner + shunt
    return outer * inner / total, outer * shunt / total, inner * shunt / total


def two_pole_crossing(ugf0, pole):
    """Frequency where a loop of gain ugf0 / f with one more pole at `pole` falls to 1."""
    if ugf0 <= 0 or pole <= 0:
        raise HandError(f"unity-gain frequency {ugf0:g} Hz and pole {pole:g} Hz must be positive")
    square = pole ** 2 / 2 * (math.sqrt(1 + 4 * ugf0 ** 2 / pole ** 2) - 1)
    return math.sqrt(square)


def loop(figures, ratio, units, load=LOAD):
    """Hand figures of the common-mode loop. ratio is the M9 to M20 mirror ratio and units the
    number of M9 units. The two pairs
    M13/M14 and M15/M16 turn an output common-mode step v into -gm13 v at cmfb_o, M20 takes it
    as 1 / gm20, and M9 and M10 return ratio times gm20 each."""
    missing = sorted(set(PROBES) - set(figures))
    if missing:
        raise HandError(f"the operating point gave no {', '.join(missing)}")
    for name, value in figures.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise HandError(f"figure {name} is {value!r}, not a finite value of 0 or more")
    if ratio <= 0 or units < 1:
        raise HandError(f"mirror ratio {ratio!r} and load units {units!r} must be positive")

    cc, out_shunt, inner_shunt = 0.0, 0.0, 0.0
    present = [name for name in CAPACITORS if name in figures]
    if present and len(present) != len(CAPACITORS):
        raise HandError(f"the operating point gave only {', '.join(present)} of the Miller capacitors")
    if present:
        cc, out_shunt, inner_shunt = capacitor_tee(figures["cgg21"], figures["cgg23"], figures["cgg25"])

    c_out = load + figures["capbd7"] + units * figures["capbd9"] + figures["cgg13"] + out_shunt
    c_cmfb = (2 * units * figures["cgg9"] + figures["cgg20"] + figures["capbd14"] + figures["capbd16"]
              + figures["capbd20"] + 2 * inner_shunt)
    g1 = figures["gm20"]
    spread = c_out + (2 * ratio + 1) * cc
    ugf0 = ratio * figures["gm13"] / (2 * math.pi * spread)
    pole = g1 * spread / (2 * math.pi * (c_cmfb * c_out + cc * (c_cmfb + 2 * c_out)))
    ugf = two_pole_crossing(ugf0, pole)
    return {"c_out_ff": c_out * 1e15, "c_cmfb_ff": c_cmfb * 1e15, "cc_ff": cc * 1e15,
            "ugf0_mhz": ugf0 / 1e6, "pole2_mhz": pole / 1e6, "ugf_mhz": ugf / 1e6,
            "pm_deg": 90 - math.degrees(math.atan(ugf / pole))}


# OPERATING POINT
def _vector(device, quantity, sizes):
    size = sizes["devices"][device]
    model = kit_devices(sizes["kit"])[size["type"]]
    label = device if size["count"] == 1 else f"{device}_1"
    return f"@m.xdut.x{label.lower()}.m{model}[{quantity}]"


def deck(kit, code, sizes, compensated):
    """The cmfb bench's circuit with its loop closed and one operating point at the code."""
    circuit = circuit_of(ROOT / BENCH.format(kit=kit))
    probes = dict(PROBES, **(CAPACITORS if compensated else {}))
    control = [".control", f"let ib2 = (ib2_base_units_c + {code}) * ib2_unit_c", "alter Iib2 dc = ib2", "op"]
    vectors = {name: _vector(device, quantity, sizes) for name, (device, quantity) in probes.items()}
    if compensated:
        vectors.update(PLATES)
    for name, vector in vectors.items():
        control += [f"let {name} = {vector}", f"print {name}"]
    return "\n".join([circuit, *control, ".endc", ".end", ""])


def operating_point(kit, corner, code, folder, netlist=None):
    sizes = load(ROOT / f"design/{kit}/sizes.json", kit)
    netlist = Path(netlist or ROOT / f"design/{kit}/gm_cell.spice")
    compensated = any(line.split()[0].upper() == "XM21" for line in netlist.read_text().splitlines() if line.strip())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"cmfb_op_code{code}.sp"
    bench.write_text(deck(kit, code, sizes, compensated))
    figures = run(kit, bench, corner, folder, netlists=[netlist])
    # devices report capacitances as negative transcapacitances, so magnitudes are taken
    figures = {name: abs(value) for name, value in figures.items()}
    return figures, mirror_ratio(sizes), sizes["devices"]["M9"]["count"]


def mirror_ratio(sizes):
    def strength(name):
        size = sizes["devices"][name]
        return size["count"] * size["w"] * size["nf"] / size["l"]
    return strength("M9") / strength("M20")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gortunesizer.cmfb_hand")
    parser.add_argument("kit")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlist", help="gm_cell netlist (default design/KIT/gm_cell.spice)")
    args = parser.parse_args(argv)
    try:
        for code in (0, 15):
            folder = ROOT / "build/cmfb_hand" / f"{args.corner}_code{code}"
            figures, ratio, units = operating_point(args.kit, args.corner, code, folder, args.netlist)
            hand = loop(figures, ratio, units)
            print(f"code {code}: gm13 = {figures['gm13'] * 1e6:.2f} uS, gm20 = {figures['gm20'] * 1e6:.2f} uS, "
                  f"mirror ratio {ratio:g}")
            for name, value in hand.items():
                print(f"  {name} = {value:.4g}")
            if "v_ccp" in figures:
                print(f"  plate bias: output side {figures['v_ccp'] - figures['v_out']:.3f} V, "
                      f"cmfb_i side {figures['v_ccp'] - figures['v_cmfb_i']:.3f} V")
    except (HandError, SimulationError, SizesError, KitError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
