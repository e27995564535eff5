"""Runs a bench deck on the schematic netlist at one corner, outside signoff."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

from .corners import ROOT, header, spiceinit

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def circuit_of(bench):
    """A bench's circuit, everything ahead of its .control section."""
    path = Path(bench)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SimulationError(f"{path}: bench file is missing") from None
    circuit, found, _ = text.partition("\n.control\n")
    if not found:
        raise SimulationError(f"{path}: no .control section to replace")
    return circuit


def deck(kit, bench, corner, netlists, extra="", mismatch=False, seed=1):
    try:
        lines = Path(bench).read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{bench}: bench file is missing") from None
    title, body = lines[0], lines[1:]
    cells = "".join(Path(path).read_text() for path in netlists)
    return "\n".join([title, header(kit, corner, mismatch, seed), cells, extra, *body]) + "\n"


def run(kit, bench, corner, folder, netlists=None, extra="", timeout=600, mismatch=False, seed=1):
    """Runs the deck in its own folder and returns the figures it printed."""
    netlists = netlists or [ROOT / f"design/{kit}/gm_cell.spice"]
    folder = Path(folder)
    text = deck(kit, bench, corner, netlists, extra, mismatch, seed)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit) + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    path = folder / f"{Path(bench).stem}_{corner}.sp"
    path.write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=_environment(folder))
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from None
    log = result.stdout + result.stderr
    (folder / f"{path.stem}.out").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        raise SimulationError(f"{path}: ngspice failed, see {path.stem}.out")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return figures


def _environment(folder):
    import os
    environment = dict(os.environ)
    environment["SPICE_USERINIT_DIR"] = str(folder)
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer-simulate")
    parser.add_argument("kit")
    parser.add_argument("bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--param", action="append", default=[], metavar="NAME=VALUE")
    args = parser.parse_args(argv)
    folder = ROOT / "build/sim" / f"{Path(args.bench).stem}_{args.corner}"
    extra = "\n".join(f".param {item}" for item in args.param)
    try:
        figures = run(args.kit, args.bench, args.corner, folder, extra=extra)
    except (SimulationError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
