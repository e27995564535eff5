"""The gortunesizer command and its subcommands."""

import argparse
import os
import sys

from . import check as checker
from . import gmid, sizer
from . import predict as predictor
from .budgets import BudgetError
from .corners import KitError
from .sizes import SizesError
from .spec import SpecError

ERRORS = (sizer.SizerError, SpecError, SizesError, BudgetError, KitError, gmid.GmidError, predictor.PredictError,
          checker.CheckError)


def size(args):
    spec, best, results = sizer.size(args.kit, args.spec, jobs=args.jobs)
    lines = sizer.choices(spec, best, results)
    for line in lines:
        print(line)
    if args.dry_run:
        print(f"(dry run: design/{args.kit}/sizes.json and budgets.md left as they are)")
        return 0
    changed = sizer.write(args.kit, best["sizes"], lines)
    for name in ("sizes.json", "budgets.md"):
        print(f"{'wrote' if name in changed else 'unchanged:'} design/{args.kit}/{name}")
    return 0


def predict_command(args):
    figures = predictor.predict(args.kit)
    for name, figure in figures.items():
        print(f"{name} = {figure['value']:.6g} {figure['unit']} at {figure['corner']}: {figure['equation']}")
    written = predictor.write(args.kit, figures)
    print(f"{'wrote' if written else 'unchanged:'} design/{args.kit}/predicted.md")
    return 0


def check_command(args):
    _, (lines, verdict, missing) = checker.check(args.kit, args.jobs)
    for line in lines:
        print(line)
    for text in missing:
        print(f"error: {text}", file=sys.stderr)
    if verdict or missing:
        for text in verdict:
            print(f"check: FAIL: {text}")
        if missing:
            print("check: FAIL: a figure could not be compared")
        return 1
    print("check: PASS")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size gm_cell from specs/KIT.toml and the gm/ID tables")
    sizing.add_argument("kit")
    sizing.add_argument("--spec", help="spec file (default: specs/KIT.toml)")
    sizing.add_argument("--jobs", type=int, default=min(8, len(os.sched_getaffinity(0))),
                        help="worker processes, one inversion level and length of M3 to M6 each")
    sizing.add_argument("--dry-run", action="store_true", help="print the choices and write nothing")
    predicting = commands.add_parser("predict", help="write design/KIT/predicted.md from the sizes and the tables")
    predicting.add_argument("kit")
    checking = commands.add_parser("check", help="hold the predictions against the benches on the schematic")
    checking.add_argument("kit")
    checking.add_argument("--jobs", type=int, default=None, help="ngspice runs at once (default: the cores)")
    args = parser.parse_args(argv)
    if getattr(args, "jobs", None) is not None and args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        return {"size": size, "predict": predict_command, "check": check_command}[args.command](args)
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
