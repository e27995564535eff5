"""The gortunesizer command and its subcommands."""

import argparse
import os
import sys

from . import gmid, sizer
from .budgets import BudgetError
from .corners import KitError
from .sizes import SizesError
from .spec import SpecError

ERRORS = (sizer.SizerError, SpecError, SizesError, BudgetError, KitError, gmid.GmidError)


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


def main(argv=None):
    parser = argparse.ArgumentParser(prog="gortunesizer")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size gm_cell from specs/KIT.toml and the gm/ID tables")
    sizing.add_argument("kit")
    sizing.add_argument("--spec", help="spec file (default: specs/KIT.toml)")
    sizing.add_argument("--jobs", type=int, default=min(8, os.cpu_count() or 1),
                        help="worker processes, one inversion level and length of M3 to M6 each")
    sizing.add_argument("--dry-run", action="store_true", help="print the choices and write nothing")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        return size(args)
    except ERRORS as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
