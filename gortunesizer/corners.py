"""Corners of the locked specification and the model cards that load them."""

import copy
import functools
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = {"sky130": "signoff/gm_sky130.limits.toml", "sg13g2": "signoff/gm_sg13g2.limits.toml"}
SG13G2_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
SG13G2_OSDI = ("ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi", "ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi")


class KitError(ValueError):
    pass


def corners(kit):
    if kit not in LIMITS:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(sorted(LIMITS))})")
    table = _parsed((ROOT / LIMITS[kit]).read_text())
    return {entry["name"]: copy.deepcopy(entry) for entry in table["corner"]}


# The sizer asks for the corners thousands of times a run, and parsing the limits file
# each time took a fifth of its time. The text is the key, so an edited file is parsed again.
@functools.lru_cache(maxsize=8)
def _parsed(text):
    return tomllib.loads(text)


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


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    return Path(root)


def library(kit):
    """The kit's model files that a deck names, each checked to exist."""
    if kit == "sky130":
        paths = [pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"]
    elif kit == "sg13g2":
        folder = pdk_root() / SG13G2_MODELS
        paths = [folder / "cornerMOSlv.lib", folder / "cornerRES.lib"]
        paths += [pdk_root() / name for name in SG13G2_OSDI]
    else:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(sorted(LIMITS))})")
    for path in paths:
        if not path.exists():
            raise KitError(f"model file missing: {path}")
    return paths


def models(kit, corner, mismatch=False):
    if kit == "sg13g2":
        mos, res = library(kit)[:2]
        suffix = "_mismatch" if mismatch else ""
        return [f".lib {mos} mos_{corner['process']}{suffix}",
                f".lib {res} res_{corner.get('res', 'typ')}{suffix}"]

    # The kit pairs its resistor and capacitor corners with typical transistors only,
    # so the passive parameter files are swapped into the process section here.
    path = library(kit)[0]
    text = "\n".join(_section(path, corner["process"] + ("_mm" if mismatch else "")))
    res = corner.get("res", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{corner['cap']}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{corner['cap']}")
    return text.split("\n")


def spiceinit(kit):
    """Settings that every deck of the kit runs with, one thread each."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    if kit == "sky130":
        lines.insert(1, "set ngbehavior=hsa")
    elif kit == "sg13g2":
        lines += [f"osdi '{path}'" for path in library(kit)[2:]]
    else:
        raise KitError(f"unknown kit '{kit}' (known: {', '.join(sorted(LIMITS))})")
    return "\n".join(lines) + "\n"


def header(kit, name, mismatch=False, seed=1):
    table = corners(kit)
    if name not in table:
        raise KitError(f"unknown corner '{name}' of kit {kit}")
    corner = table[name]
    lines = models(kit, corner, mismatch)
    lines += [f".option seed={seed}", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"
