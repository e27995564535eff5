"""Reading and checking the spec files, specs/KIT.toml."""

import math
import tomllib
from pathlib import Path

from .corners import ROOT

KITS = ("sky130", "sg13g2")
DEVICES = {
    "sky130": {"nmos": ("nfet_01v8",), "pmos": ("pfet_01v8",), "resistor": ("res_high_po",)},
    "sg13g2": {"nmos": ("sg13_lv_nmos",), "pmos": ("sg13_lv_pmos",), "resistor": ("rppd",)},
}

# section, key, low, high (inclusive)
NUMBERS = (
    ("supply", "vdd_v", 0.8, 5.0),
    ("supply", "tolerance", 0.0, 0.2),
    ("gain", "gm_us", 1.0, 10000.0),
    ("gain", "tuning_ratio", 1.01, 10.0),
    ("linearity", "range_mv", 1.0, 1000.0),
    ("linearity", "error_pct", 0.01, 20.0),
    ("load", "capacitance_pf", 0.01, 100.0),
    ("load", "bandwidth_mhz", 0.1, 10000.0),
    ("noise", "input_nv", 0.1, 10000.0),
    ("current", "supply_ua", 1.0, 100000.0),
    ("current", "bias_amplifier_ua", 0.0, 1000.0),
    ("cmfb", "phase_margin_deg", 1.0, 90.0),
    ("references", "vref_v", 0.01, 2.0),
    ("references", "iref_ua", 0.01, 1000.0),
)

# spec key and the row of the locked limits file that holds the same number
ROWS = {
    ("gain", "gm_us"): (("tune_low_end", "max"), ("tune_high_end", "min")),
    ("gain", "tuning_ratio"): (("tune_span", "min"),),
    ("linearity", "error_pct"): (("linearity", "max"),),
    ("load", "bandwidth_mhz"): (("bandwidth", "min"),),
    ("noise", "input_nv"): (("noise", "max"),),
    ("current", "supply_ua"): (("supply_current", "max"),),
    ("cmfb", "phase_margin_deg"): (("cmfb_phase_margin", "min"),),
}


class SpecError(ValueError):
    pass


def path_of(kit):
    if kit not in KITS:
        raise SpecError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    return ROOT / "specs" / f"{kit}.toml"


def load(kit, path=None):
    path = Path(path) if path else path_of(kit)
    if kit not in KITS:
        raise SpecError(f"unknown kit '{kit}' (known: {', '.join(KITS)})")
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SpecError(f"{path}: spec file is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: garbled ({error})") from None
    return check(table, kit, path)


def check(table, kit, path):
    if table.get("kit") != kit:
        raise SpecError(f"{path}: key 'kit' is {table.get('kit')!r}, not '{kit}'")
    if table.get("form") not in ("folded", "series"):
        raise SpecError(f"{path}: key 'form' must be 'folded' or 'series' ({table.get('form')!r})")
    spec = {"kit": kit, "form": table["form"], "path": str(path)}
    for section, key, low, high in NUMBERS:
        where = f"{path}: key '{section}.{key}'"
        part = table.get(section)
        if not isinstance(part, dict) or key not in part:
            raise SpecError(f"{where} is missing")
        value = part[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SpecError(f"{where} is not a number ({value!r})")
        if not low <= value <= high:
            raise SpecError(f"{where} is {value:g}, outside {low:g} to {high:g}")
        spec.setdefault(section, {})[key] = float(value)
    devices = table.get("devices")
    if not isinstance(devices, dict):
        raise SpecError(f"{path}: key 'devices' is missing")
    spec["devices"] = {}
    for role, allowed in DEVICES[kit].items():
        if role not in devices:
            raise SpecError(f"{path}: key 'devices.{role}' is missing")
        if devices[role] not in allowed:
            raise SpecError(f"{path}: key 'devices.{role}' is {devices[role]!r}, not a device of {kit} "
                            f"({', '.join(allowed)})")
        spec["devices"][role] = devices[role]
    known = {"kit", "form", "devices"} | {section for section, *_ in NUMBERS}
    unknown = sorted(set(table) - known)
    if unknown:
        raise SpecError(f"{path}: unknown key '{unknown[0]}'")
    for section, part in table.items():
        if isinstance(part, dict) and section != "devices":
            extra = sorted(set(part) - {key for name, key, *_ in NUMBERS if name == section})
            if extra:
                raise SpecError(f"{path}: unknown key '{section}.{extra[0]}'")
    return spec
