"""Writes the starting guesses that the benches give ngspice for the operating point of gm_cell."""

import argparse
import sys
from pathlib import Path

from .corners import ROOT, KitError, corners
from .topology import FOLDED, PINS
from .simulate import SimulationError, circuit_of, run

BENCH = "benches/{kit}/tune.sp"
CODE = 8
CORNER = "tt"

# pins whose voltage the cell sets, not a bench source
CELL_DRIVEN = ("outp", "outn", "cmfb_o", "ib1", "ib2", "ibc")


class NodesetError(RuntimeError):
    pass


def bench_nets(circuit):
    """The bench net on each pin of gm_cell, from the bench's Xdut line."""
    for line in circuit.splitlines():
        words = line.split()
        if words and words[0].lower() == "xdut" and words[-1] == "gm_cell":
            pins = PINS.split()
            if len(words) != len(pins) + 2:
                raise NodesetError(f"Xdut has {len(words) - 2} nets, gm_cell has {len(pins)} pins")
            return dict(zip(pins, words[1:-1]))
    raise NodesetError("the bench has no Xdut line instancing gm_cell")


def probes(nets):
    """Bench node names, by the vector name that the deck prints."""
    inner = sorted({net for terminals in FOLDED.values() for net in terminals} - set(PINS.split()))
    nodes = {f"node_{net}": f"xdut.{net}" for net in inner}
    nodes.update({f"pin_{pin}": nets[pin] for pin in CELL_DRIVEN})
    return nodes


def deck(kit):
    """The tune bench's circuit with one operating point at the mid-tune code in place of its sweep,
    and the probes that it prints."""
    try:
        circuit = circuit_of(ROOT / BENCH.format(kit=kit))
    except SimulationError as error:
        raise NodesetError(str(error)) from None

    # the guesses being written must not steer their own operating point
    circuit = "\n".join(line for line in circuit.splitlines() if not line.endswith("/nodeset.spice"))
    control = [".control", f"let ib2 = (ib2_base_units_c + {CODE}) * ib2_unit_c", "alter Iib2 dc = ib2", "op"]
    nodes = probes(bench_nets(circuit))
    for name, node in nodes.items():
        control += [f"let {name} = v({node})", f"print {name}"]
    return "\n".join([circuit, *control, ".endc", ".end", ""]), nodes


def render(kit, nodes, voltages):
    missing = sorted(set(nodes) - set(voltages))
    if missing:
        raise NodesetError(f"the operating point printed no value for {', '.join(missing)}")
    cards = [f"v({node})={voltages[name]:.3f}" for name, node in nodes.items()]
    lines = [f"* starting guesses for the operating point, written by gortunesizer.nodeset from the "
             f"{kit} schematic at {CORNER}, code {CODE}; do not edit"]
    lines += [f".nodeset {card}" for card in cards]
    return "\n".join(lines) + "\n"


def write(kit, out_path, folder=None):
    corners(kit)
    folder = Path(folder or ROOT / "build/nodeset" / kit)
    bench = folder / "operating_point.sp"
    folder.mkdir(parents=True, exist_ok=True)
    text, nodes = deck(kit)
    bench.write_text(text)
    voltages = run(kit, bench, CORNER, folder)
    text = render(kit, nodes, voltages)
    Path(out_path).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer-nodeset")
    parser.add_argument("kit")
    parser.add_argument("--out")
    parser.add_argument("--work", help="run folder (default build/nodeset/KIT)")
    args = parser.parse_args(argv)
    out_path = args.out or f"design/{args.kit}/nodeset.spice"
    try:
        write(args.kit, out_path, args.work)
    except (KitError, NodesetError, SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out_path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
