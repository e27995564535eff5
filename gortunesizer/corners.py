"""Corners of the locked specification and the model cards that load them."""

import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {"sky130": "signoff/gm_sky130.limits.toml"}


class KitError(ValueError):
    pass


def corners(kit):
    if kit not in LIMITS:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(sorted(LIMITS))})")
    table = tomllib.loads((ROOT / LIMITS[kit]).read_text())
    return {entry["name"]: entry for entry in table["corner"]}


def _section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise KitError(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def models(kit, corner, mismatch=False):
    # The kit pairs its resistor and capacitor corners with typical transistors only,
    # so the passive parameter files are swapped into the process section here.
    if kit != "sky130":
        raise KitError(f"unknown kit '{kit}'")
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    if not library.exists():
        raise KitError(f"model library missing: {library}")
    text = "\n".join(_section(library, corner["process"] + ("_mm" if mismatch else "")))
    res = corner.get("res", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{corner['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{corner['cap']}")
    return text.split("\n")


def header(kit, name, mismatch=False, seed=1):
    table = corners(kit)
    if name not in table:
        raise KitError(f"unknown corner '{name}' of kit {kit}")
    corner = table[name]
    lines = models(kit, corner, mismatch)
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"
