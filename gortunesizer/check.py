"""gortunesizer check: the predictions held against the project's benches on the tool's schematic netlist.

Each binding row is simulated at tt and at the corner where its prediction binds. A row is within when every
figure of it lands within 15 % of ngspice. The bandwidth row holds the -3 dB frequency, the -1 dB frequency,
the shelf and the excess phase at 10 MHz; a -3 dB point that both put past the sweep's end agrees. The check passes when five of the six rows are within and gm at
codes 0, 8 and 15 at tt is each within on its own (the gm-at-codes item of the architecture).
"""

import concurrent.futures
import os

from . import predict as predictor
from .corners import ROOT
from .simulate import SimulationError, run

WITHIN = 0.15
ROWS_NEEDED = 5
CODES = (0, 8, 15)


class CheckError(ValueError):
    pass


def plan(figures):
    """(row, figure, predicted name, bench, corner, simulated name) for every comparison."""
    items = [("gm at codes", f"gm at code {code}", f"gm_code{code}_tt", "tune", "tt", f"gm_code{code}_us")
             for code in CODES]
    items += [
        ("tuning range", "gm at code 0", "gm_min", "tune", figures["gm_min"]["corner"], "gm_min_us"),
        ("tuning range", "gm at code 15", "gm_max", "tune", figures["gm_max"]["corner"], "gm_max_us"),
        ("tuning range", "span", "gm_ratio", "tune", "tt", "gm_ratio"),
        ("linearity", "equation (10) error", "lin_err_pct", "dc", figures["lin_err_pct"]["corner"], "lin_err_pct"),
        ("noise", "input noise at 1 MHz", "vn_1mhz_nv", "noise", figures["vn_1mhz_nv"]["corner"], "vn_1mhz_nv"),
        ("bandwidth", "-3 dB bandwidth", "bw_mhz", "ac", figures["bw_mhz"]["corner"], "bw_mhz"),
        ("bandwidth", "-1 dB bandwidth", "bw1db_mhz", "ac", figures["bw_mhz"]["corner"], "bw1db_mhz"),
        ("bandwidth", "shelf", "shelf_pct", "ac", figures["bw_mhz"]["corner"], "shelf_pct"),
        ("bandwidth", "excess phase at 10 MHz", "exph_10mhz_deg", "ac", figures["bw_mhz"]["corner"],
         "exph_10mhz_deg"),
        ("supply current", "supply current at code 15", "idd_max_ua", "tune", "ff_cold", "idd_max_ua"),
        ("CMFB phase margin", "phase margin", "pm_deg", "cmfb", figures["pm_deg"]["corner"], "pm_deg"),
    ]
    return items


# a figure that the bench gives only as a bound past its sweep, and the bound it prints instead
BOUNDS = {"bw_mhz": "bw_beyond_mhz"}

ROWS = ("tuning range", "linearity", "noise", "bandwidth", "supply current", "CMFB phase margin")


def simulate(kit, runs, jobs):
    """Each (bench, corner) once, in build/check, one ngspice thread each."""
    netlist = ROOT / f"design/{kit}/gm_cell.spice"
    if not netlist.exists():
        raise CheckError(f"{netlist}: the schematic netlist is missing")

    def one(key):
        bench, corner = key
        deck = ROOT / f"benches/{kit}/{bench}.sp"
        try:
            return key, run(kit, deck, corner, ROOT / f"build/check/{bench}_{corner}", netlists=[netlist])
        except (SimulationError, ValueError) as error:
            return key, error

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, sorted(runs)))


def compare(figures, results, items):
    """One line per comparison, and the verdict. A figure that a bench did not print, or that the predictor
    could not give, is a miss and never a match."""
    lines, rows, codes, missing = [], {row: True for row in ROWS}, {}, []
    for row, label, name, bench, corner, simulated in items:
        figure = figures.get(name)
        result = results.get((bench, corner))
        if isinstance(result, Exception):
            value, text = None, f"the {bench} bench failed at {corner} ({result})"
        elif result is not None and simulated not in result and BOUNDS.get(simulated) in result:
            value, text = None, f"beyond {result[BOUNDS[simulated]]:.4g}, past the sweep"
        elif result is None or simulated not in result:
            value, text = None, f"the {bench} bench printed no {simulated} at {corner}"
        else:
            value, text = result[simulated], ""
        if figure is None and (not text or text.startswith("beyond")):
            text = f"no prediction of {name}"
        ok = False
        predicted_bound = figure is not None and figure.get("beyond")
        if text.startswith("beyond") and predicted_bound:
            # both put the point past the sweep: the prediction agrees with the bench's bound
            ok = result[BOUNDS[simulated]] == figure["value"]
            text = f"both {text}" + ("" if ok else f", predicted beyond {figure['value']:.4g} MISS")
        elif text.startswith("beyond") and figure is not None:
            # a figure known only as a bound is never within, and is no failure of the bench
            text += " MISS"
        elif value is not None and predicted_bound:
            text = f"predicted beyond {figure['value']:.4g}, the bench found it MISS"
        elif value is not None and figure is not None and value != 0:
            error = figure["value"] / value - 1
            ok = abs(error) <= WITHIN
            text = f"{100 * error:+.1f} %" + ("" if ok else " MISS")
        else:
            missing.append(text)
            text += " MISS"
        shown = "-" if figure is None else ">" * bool(figure.get("beyond")) + f"{figure['value']:.4g}"
        measured = "-" if value is None else f"{value:.4g}"
        unit = figure["unit"] if figure else ""
        lines.append(f"{row:18s} {label:28s} {corner:8s} predicted {shown:>9s} {unit:8s} simulated {measured:>9s}  {text}")
        if row == "gm at codes":
            codes[label] = ok
        else:
            rows[row] = rows[row] and ok
    within = sum(rows.values())
    verdict = []
    if within < ROWS_NEEDED:
        verdict.append(f"{within} of {len(ROWS)} rows within {100 * WITHIN:g} %, fewer than {ROWS_NEEDED}")
    for label, ok in codes.items():
        if not ok:
            verdict.append(f"gm at codes: {label} is not within {100 * WITHIN:g} % on its own")
    lines.append(f"rows within {100 * WITHIN:g} %: {within} of {len(ROWS)} "
                 f"({', '.join(row for row, ok in rows.items() if not ok) or 'no miss'} missed)")
    lines.append(f"gm at codes 0, 8 and 15: {'within' if all(codes.values()) and len(codes) == 3 else 'MISS'}")
    return lines, verdict, missing


def check(kit, jobs=None):
    figures = predictor.predict(kit)
    items = plan(figures)
    runs = {(bench, corner) for _, _, _, bench, corner, _ in items}
    results = simulate(kit, runs, jobs or max(1, min(len(runs), len(os.sched_getaffinity(0)))))
    return figures, compare(figures, results, items)
