"""Reading and checking design/KIT/sizes.json."""

import json
import math
from pathlib import Path

from .kits import KitError, fact

TRANSISTORS = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8", "M9", "M10", "M11", "M12",
               "M13", "M14", "M15", "M16", "M17", "M18", "M19", "M20", "M21", "M22", "M23", "M24",
               "M25", "M26", "MB1", "MB2", "MC1", "MC2")
RESISTORS = {"folded": ("R1a", "R1b", "R2"), "series": ("R1a", "R1b")}  # by form
REFERENCES = ("ib1_ua", "ib2_unit_ua", "ib2_base_units", "ibc_ua", "iref_ua", "vref_v")


class SizesError(ValueError):
    pass


def _number(table, key, where, positive=True, whole=False):
    if key not in table:
        raise SizesError(f"{where}: key '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizesError(f"{where}: key '{key}' is not a number ({value!r})")
    if whole and value != int(value):
        raise SizesError(f"{where}: key '{key}' must be a whole number ({value!r})")
    if positive and value <= 0:
        raise SizesError(f"{where}: key '{key}' must be positive ({value!r})")
    return int(value) if whole else float(value)


def kit_devices(kit):
    """Model of each sizes.json type of the kit, and its resistor type."""
    try:
        resistor = fact(kit, "resistor")
        return {"nfet": fact(kit, "nfet_model"), "pfet": fact(kit, "pfet_model"), "resistor": resistor,
                resistor: fact(kit, "resistor_model")}
    except KitError as error:
        raise SizesError(str(error)) from None


def read(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise SizesError(f"{path}: file is missing") from None
    except json.JSONDecodeError as error:
        raise SizesError(f"{path}: not valid JSON ({error})") from None


# what the first key of a sizes file says of its origin
SIZER = "written by gortunesizer size"
HAND = "first cut"


def load(path, kit, origin=SIZER):
    return check(read(path), kit, path, origin)


def check(table, kit, path, origin=SIZER):
    """The sizes of one file. origin is what its status must say: SIZER for design/KIT/sizes.json,
    HAND for the hand-carried sizes that the studies and doc/sizer.md keep, or a tuple of either."""
    devices = kit_devices(kit)
    origins = (origin,) if isinstance(origin, str) else tuple(origin)
    if not isinstance(table, dict) or not table:
        raise SizesError(f"{path}: not a table of sizes")
    status = str(next(iter(table.values())))
    if not str(next(iter(table))).startswith("status") or not any(text in status for text in origins):
        said = "' or '".join(origins)
        raise SizesError(f"{path}: key 'status' must come first and say '{said}'")
    if table.get("kit") != kit:
        raise SizesError(f"{path}: key 'kit' is {table.get('kit')!r}, not '{kit}'")
    if not isinstance(table.get("form"), str) or table["form"] not in RESISTORS:
        raise SizesError(f"{path}: key 'form' is {table.get('form')!r}, not 'folded' or 'series'")
    resistors = RESISTORS[table["form"]]
    sizes = {"kit": kit, "form": table["form"]}
    for key in ("vicm", "vcm"):
        sizes[key] = _number(table, key, str(path))
    references = table.get("references")
    if not isinstance(references, dict):
        raise SizesError(f"{path}: key 'references' is missing")
    sizes["references"] = {key: _number(references, key, "references", whole=key.endswith("units"))
                           for key in REFERENCES}
    parts = table.get("devices")
    if not isinstance(parts, dict):
        raise SizesError(f"{path}: key 'devices' is missing")
    sizes["devices"] = {}
    for name in TRANSISTORS:
        entry = parts.get(name)
        if not isinstance(entry, dict):
            raise SizesError(f"devices: key '{name}' is missing")
        if entry.get("type") not in ("nfet", "pfet"):
            raise SizesError(f"devices.{name}: key 'type' must be nfet or pfet")
        sizes["devices"][name] = {
            "type": entry["type"],
            "w": _number(entry, "w", f"devices.{name}"),
            "l": _number(entry, "l", f"devices.{name}"),
            "nf": _number(entry, "nf", f"devices.{name}", whole=True),
            "count": _number(entry, "count", f"devices.{name}", whole=True),
        }
        if sizes["devices"][name]["w"] < fact(kit, "least_w") or sizes["devices"][name]["l"] < fact(kit, "least_l"):
            raise SizesError(f"devices.{name}: w or l is below the kit's minimum")
    for name in resistors:
        entry = parts.get(name)
        if not isinstance(entry, dict):
            raise SizesError(f"devices: key '{name}' is missing")
        if entry.get("type") != devices["resistor"]:
            raise SizesError(f"devices.{name}: key 'type' must be {devices['resistor']}")
        width = _number(entry, "w", f"devices.{name}")
        widths = fact(kit, "resistor_widths")
        if widths is None:
            if width < fact(kit, "least_resistor_w"):
                raise SizesError(f"devices.{name}: key 'w' is below the kit's minimum {fact(kit, 'least_resistor_w')}")
        elif width not in widths:
            raise SizesError(f"devices.{name}: key 'w' must be one of {widths}")
        sizes["devices"][name] = {
            "type": devices["resistor"], "w": width,
            "l": _number(entry, "l", f"devices.{name}"),
            "segments": _number(entry, "segments", f"devices.{name}", whole=True),
        }
    unknown = sorted(set(parts) - set(TRANSISTORS) - set(resistors))
    if unknown:
        raise SizesError(f"devices: unknown key '{unknown[0]}' for the {table['form']} form")
    return sizes


def resistor_model(kit, width):
    model = kit_devices(kit)[fact(kit, "resistor")]
    if fact(kit, "resistor_widths") is None:
        return model
    return f"{model}_" + f"{width:.2f}".replace(".", "p")


def reference_currents(sizes, code):
    """Reference currents into the cell's pins, in amperes, at one tuning code."""
    references = sizes["references"]
    if not 0 <= code <= 15:
        raise SizesError(f"code {code} is outside 0 to 15")
    return {
        "ib1": references["ib1_ua"] * 1e-6,
        "ib2": (references["ib2_base_units"] + code) * references["ib2_unit_ua"] * 1e-6,
        "ibc": references["ibc_ua"] * 1e-6,
    }
