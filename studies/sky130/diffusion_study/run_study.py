#!/usr/bin/env python3
import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from gortunesizer.simulate import SimulationError, run  # noqa: E402

BUILD = ROOT / "build/diffusion_study"
SCHEMATIC = ROOT / "design/sky130/gm_cell.spice"
BENCHES = ("tune", "ac", "cmfb", "noise")
FIGURES = (
    ("tune", "gm_code0_us", "gm at code 0 (uS)"),
    ("tune", "gm_code15_us", "gm at code 15 (uS)"),
    ("tune", "idd_max_ua", "supply current (uA)"),
    ("ac", "bw_mhz", "-3 dB bandwidth (MHz)"),
    ("ac", "bw1db_mhz", "-1 dB bandwidth (MHz)"),
    ("ac", "shelf_pct", "shelf past the zero (%)"),
    ("ac", "exph_10mhz_deg", "excess phase at 10 MHz (deg)"),
    ("cmfb", "pm_deg", "CMFB phase margin (deg)"),
    ("cmfb", "ugf_mhz", "CMFB unity-gain frequency (MHz)"),
    ("noise", "vn_1mhz_nv", "input noise at 1 MHz (nV/rtHz)"),
)

# the kit's defaults, which the template wrote before: no junction area or perimeter
DIFFUSION = re.compile(r"\s(ad|As|pd|ps|nrd|nrs)='[^']*'")


def netlists():
    after = SCHEMATIC.read_text()
    before = DIFFUSION.sub("", after)
    if before == after:
        sys.exit(f"{SCHEMATIC} carries no diffusion parameters to take out")
    paths = {}
    for name, text in (("before", before), ("after", after)):
        folder = BUILD / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "gm_cell.spice").write_text(text)
        paths[name] = folder / "gm_cell.spice"
    return paths


def main():
    parser = argparse.ArgumentParser(description="the schematic's figures without and with the diffusion parameters")
    parser.add_argument("--corner", action="append", help="default: ss_hot")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    corners = args.corner or ["ss_hot"]
    paths = netlists()
    runs = [(version, bench, corner) for version in paths for bench in BENCHES for corner in corners]

    def one(key):
        version, bench, corner = key
        folder = BUILD / version / f"{bench}_{corner}"
        try:
            return key, run("sky130", ROOT / f"benches/sky130/{bench}.sp", corner, folder, netlists=[paths[version]])
        except SimulationError as error:
            return key, {"error": str(error)}

    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(one, runs))
    failed = [f"{key}: {figures['error']}" for key, figures in results.items() if "error" in figures]
    if failed:
        sys.exit("\n".join(failed))

    for corner in corners:
        print(f"\n| figure at {corner} | before | after | change |\n|---|---|---|---|")
        for bench, name, label in FIGURES:
            before = results[("before", bench, corner)].get(name)
            after = results[("after", bench, corner)].get(name)
            if before is None or after is None:
                print(f"| {label} | {before} | {after} | not printed |")
                continue
            change = f"{100 * (after - before) / before:+.1f} %" if before else "n/a"
            print(f"| {label} | {before:.4g} | {after:.4g} | {change} |")


if __name__ == "__main__":
    main()
