#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[2]
sys.path.insert(0, str(ROOT))

from gortunesizer import form_choice, gmid  # noqa: E402
from gortunesizer.forms import FORMS, FormError  # noqa: E402
from gortunesizer.sizes import SizesError  # noqa: E402
from gortunesizer.spec import KITS, SpecError, load as load_spec  # noqa: E402


def rows(choice):
    lines = ["| form | fits | failing stack, or rows met | cascade shortfall (mV) |", "|---|---|---|---|"]
    for form in FORMS:
        misfit = choice["misfits"][form]
        if misfit:
            lines.append(f"| {form} | no | {misfit.removeprefix(form + ' ').removeprefix(': ')} | |")
            continue
        judged = choice["rows"][form]
        met = [row for row, ok in judged if ok]
        lines.append(f"| {form} | yes | {len(met)} of {len(judged)}: {', '.join(met) or 'none'} | "
                     f"{choice['shortfall'][form]:.0f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description="every form's fit to its windows, its rows met, and the form chosen")
    parser.add_argument("kit", nargs="?", default="sg13g2")
    parser.add_argument("--spec", help="spec file (default: specs/KIT.toml)")
    parser.add_argument("--sizes", help="sizes file (default: design/KIT/sizes.json where it exists)")
    args = parser.parse_args()
    if args.kit not in KITS:
        sys.exit(f"error: unknown kit '{args.kit}' (known: {', '.join(KITS)})")
    try:
        spec = load_spec(args.kit, args.spec)
        choice = form_choice.for_spec(spec, args.sizes, every=True)
    except (FormError, SizesError, SpecError, gmid.GmidError) as error:
        sys.exit(f"error: {error}")

    print("\n".join(rows(choice)))
    print()
    print(form_choice.line(choice) if choice["form"] else f"no form: {form_choice.unfit(choice)}")


if __name__ == "__main__":
    main()
