"""The form of gm_cell that the sizer takes, from the stacks of gortunesizer.forms."""

import math
import tomllib
from pathlib import Path

from . import corners, forms
from .forms import CORNERS, FORMS, FormError

WINDOWS = (("vicm", "inputs"), ("vcm", "outputs"))
CASCADE_ROW = "cascade_margin"


# FIT
def _edge(window, side):
    by = window[f"{side}_by"]
    if (window["limits"].get(by) or ("",))[0] == "never":
        return f"{by} short over the whole reach"
    return f"{window[side]:.3f} V ({by})"


def _outside(name, window, value):
    """Why value does not lie in window, or None where it does. Both ends belong to the window."""
    low, high = window["low"], window["high"]
    if low > high:
        return f"{name} window empty, {_edge(window, 'low')} over {_edge(window, 'high')}"
    if value < low:
        return f"{name} {value:.3f} V under its window, {_edge(window, 'low')} to {_edge(window, 'high')}"
    if value > high:
        return f"{name} {value:.3f} V over its window, {_edge(window, 'low')} to {_edge(window, 'high')}"
    return None


def misfit(form, item):
    """None where the form fits: at ss_cold, ss_hot and ff_hot the vicm and vcm windows each hold something
    and hold the form's vicm and vcm. Else the first corner and window that fail, with the devices or rails
    that bound it."""
    for corner in CORNERS:
        for name, key in WINDOWS:
            text = _outside(name, item[key][corner], item["sizes"][name])
            if text:
                return f"{form} at {corner}: {text}"
    return None


def slack(item):
    """The least room of vicm and of vcm inside their windows: (volts, corner, edge, device) each."""
    out = {}
    for name, key in WINDOWS:
        value = item["sizes"][name]
        room = []
        for corner in CORNERS:
            window = item[key][corner]
            room.append((value - window["low"], corner, window["low"], window["low_by"]))
            room.append((window["high"] - value, corner, window["high"], window["high_by"]))
        out[name] = min(room, key=lambda entry: entry[0])
    return out


# ROWS
def least_cascade_mv(kit):
    """The min of the cascade margin row in the kit's locked limits file."""
    if kit not in corners.LIMITS:
        raise FormError(f"unknown kit '{kit}' (known: {', '.join(corners.LIMITS)})")
    path = corners.ROOT / corners.LIMITS[kit]
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FormError(f"{path}: can't read the limits ({error})") from None
    for row in table.get("spec", []):
        if row.get("name") == CASCADE_ROW:
            value = row.get("min")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise FormError(f"{path}: row {CASCADE_ROW} has no numeric min ({value!r})")
            return float(value)
    raise FormError(f"{path}: no row {CASCADE_ROW}")


def rows(item, spec, least_mv):
    """The rows the stacks can judge, each as (row, met). The cascade margin row is judged at ss_cold,
    ss_hot and ff_hot, where the stacks take both windows. The noise row is judged only where the study
    gives a noise figure (the folded forms at ss_hot), because the series form has no noise budget yet and
    a row it can't be held to is not counted as met."""
    out = []
    for corner in CORNERS:
        margin = item["cascade"][corner]
        out.append((f"cascade_margin at {corner}", margin is not None and 1000 * margin >= least_mv))
    if "noise" in item:
        out.append((f"noise at {forms.NOISE_CORNER}", item["noise"][1] <= spec["noise"]["input_nv"]))
    return out


def shortfall(item, least_mv):
    """mV by which the worst corner's cascade margin falls under the row; infinite where a device misses
    its margin over the whole reach of a window."""
    margins = [item["cascade"][corner] for corner in CORNERS]
    if any(margin is None for margin in margins):
        return math.inf
    return max(0.0, max(least_mv - 1000 * margin for margin in margins))


# CHOICE
def survey(spec, evaluate, least_mv, every=False):
    """The spec's form where it fits, else the fitting form that meets the most rows, the least cascade
    shortfall breaking a tie; form None where none fits. Only the spec's form is evaluated unless it does
    not fit or every is set. evaluate(form) gives the study of one form and raises FormError where its
    stack has no operating point."""
    items, misfits = {}, {}

    def look(form):
        if form in items:
            return
        try:
            items[form] = evaluate(form)
        except FormError as error:
            items[form], misfits[form] = None, f"{form}: {error}"
            return
        misfits[form] = misfit(form, items[form])

    named = spec["form"]
    look(named)
    if misfits[named] is None and not every:
        return _result(spec, named, "spec", items, misfits, least_mv)
    for form in FORMS:
        look(form)
    if misfits[named] is None:
        return _result(spec, named, "spec", items, misfits, least_mv)
    fitting = [form for form in FORMS if form in items and misfits[form] is None]
    if not fitting:
        return _result(spec, None, "none", items, misfits, least_mv)
    judged = {form: rows(items[form], spec, least_mv) for form in fitting}
    best = max(fitting, key=lambda form: (sum(met for _, met in judged[form]),
                                          -shortfall(items[form], least_mv), -FORMS.index(form)))
    return _result(spec, best, "rows", items, misfits, least_mv)


def unfit(choice):
    """The error of a survey that found no form to fit, naming every form and its failing stack."""
    return (f"{choice['spec_path']}: no form of gm_cell fits its vicm and vcm windows; "
            + "; ".join(choice["misfits"][form] for form in FORMS if form in choice["misfits"]))


def _result(spec, form, reason, items, misfits, least_mv):
    judged = {name: rows(item, spec, least_mv) for name, item in items.items() if misfits[name] is None}
    return {"form": form, "reason": reason, "named": spec["form"], "spec_path": spec["path"], "items": items,
            "misfits": misfits, "rows": judged,
            "shortfall": {name: shortfall(items[name], least_mv) for name in judged}, "least_mv": least_mv}


def for_spec(spec, sizes_path=None, every=False):
    """survey() on the stacks that `python3 -m gortunesizer.budgets KIT --forms` prints."""
    base = forms.base_sizes(spec["kit"], sizes_path)
    return survey(spec, lambda form: forms.evaluate(spec, form, base), least_cascade_mv(spec["kit"]), every)


# REPORT
def line(choice):
    """The sizer's first choice, with the figures that decided it."""
    form = choice["form"]
    item = choice["items"][form]
    room = slack(item)
    figures = " and ".join(
        f"{name} {item['sizes'][name]:.2f} V keeps {1000 * volts:.0f} mV to {edge:.3f} V ({by}) at {corner}"
        for name, (volts, corner, edge, by) in room.items())
    if choice["reason"] == "spec":
        return (f"form: {form} (from {Path(choice['spec_path']).name}), which fits its vicm and vcm windows at "
                f"{', '.join(CORNERS)}: {figures}, the least")
    judged = choice["rows"][form]
    return (f"form: {form}, which meets {sum(met for _, met in judged)} of the {len(judged)} rows the stacks "
            f"judge with a cascade shortfall of {choice['shortfall'][form]:.0f} mV; {choice['named']} of "
            f"{Path(choice['spec_path']).name} does not fit ({choice['misfits'][choice['named']]}); {figures}")
