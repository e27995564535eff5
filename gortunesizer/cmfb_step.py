import argparse
import math
import os
import re
import sys
from pathlib import Path

CODES = (0, 15)
STEP_TIME = 10e-9
SETTLED = 80e-9  # final window, up to FINAL_END
FINAL_END = 120e-9
SMALLEST_STEP = 1e-3
LOG = "run.log"
STEP_FILE = "cmfb_step_code{code}.txt"
PM_FIGURE = "pm_code{code}_deg"
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class StepError(ValueError):
    pass


# TWO-POLE LOOP
def two_pole_overshoot_pct(pm_deg):
    try:
        margin = float(pm_deg)
    except (TypeError, ValueError):
        raise StepError(f"phase margin {pm_deg!r} is not a number") from None
    if not (math.isfinite(margin) and 0 < margin < 90):
        raise StepError(f"phase margin {pm_deg!r} deg is outside 0 to 90 deg")
    radians = math.radians(margin)
    zeta = math.tan(radians) * math.sqrt(math.cos(radians)) / 2
    if zeta >= 1:
        return 0.0
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


# MEASURED STEP
def _mean(values):
    # taken about the first value, so that a flat window gives its level exactly
    first = values[0]
    return first + math.fsum(value - first for value in values) / len(values)


def overshoot_pct(times, values, step_time=STEP_TIME, settled=SETTLED, final_end=FINAL_END):
    if len(times) != len(values):
        raise StepError(f"{len(times)} time points for {len(values)} values")
    if not times:
        raise StepError("no samples")
    if not all(math.isfinite(number) for number in (*times, *values)):
        raise StepError("samples hold values that are not finite")
    for index in range(1, len(times)):
        if times[index] <= times[index - 1]:
            raise StepError(f"time does not increase at sample {index + 1} "
                            f"({times[index - 1]:g} s, then {times[index]:g} s)")
    if times[-1] < final_end:
        raise StepError(f"samples end at {times[-1] * 1e9:g} ns, "
                        f"before the final window ends at {final_end * 1e9:g} ns")

    before = [value for time, value in zip(times, values) if time < step_time]
    final_window = [value for time, value in zip(times, values) if settled <= time <= final_end]
    if not before:
        raise StepError(f"no samples before the step at {step_time * 1e9:g} ns")
    if not final_window:
        raise StepError(f"no samples from {settled * 1e9:g} ns to {final_end * 1e9:g} ns")
    initial = _mean(before)
    final = _mean(final_window)
    step = final - initial
    if abs(step) < SMALLEST_STEP:
        raise StepError(f"step of {step * 1e3:.3g} mV is below {SMALLEST_STEP * 1e3:g} mV")

    after = [value for time, value in zip(times, values) if step_time <= time <= final_end]
    peak = max(after) if step > 0 else min(after)
    return max(0.0, 100 * (peak - final) / step)


def step_ratio(pairs):
    """Worst max(measured / two-pole, two-pole / measured) over (measured, two-pole) pairs."""
    ratios = []
    for measured, predicted in pairs:
        if measured <= 0 or predicted <= 0:
            raise StepError(f"overshoot of {measured:g} % measured against {predicted:g} % "
                            "for two poles, so the ratio is undefined")
        ratios.append(max(measured / predicted, predicted / measured))
    if not ratios:
        raise StepError("no codes to compare")
    return max(ratios)


# RUN FILES
def read_step(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise StepError(f"{path}: step file is missing") from None
    times, values = [], []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 2 or not all(NUMBER.fullmatch(word) for word in words):
            raise StepError(f"{path}: line {number} is not a 'time value' pair: {line.strip()!r}")
        times.append(float(words[0]))
        values.append(float(words[1]))
    if not times:
        raise StepError(f"{path}: no samples")
    return times, values


def read_figure(path, name):
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise StepError(f"{path}: log is missing") from None
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*?)\s*$", re.M)
    found = set()
    for match in pattern.finditer(text):
        if not NUMBER.fullmatch(match[1]):
            raise StepError(f"{path}: {name} is '{match[1]}', not a number")
        found.add(float(match[1]))
    if not found:
        raise StepError(f"{path}: no {name} figure")
    if len(found) > 1:
        raise StepError(f"{path}: {name} is printed with {len(found)} different values")
    return found.pop()


def figures(folder, log=LOG):
    folder = Path(folder)
    if not folder.is_dir():
        raise StepError(f"{folder}: run folder is missing")
    measured, predicted = {}, {}
    for code in CODES:
        path = folder / STEP_FILE.format(code=code)
        samples = read_step(path)
        try:
            measured[code] = overshoot_pct(*samples)
        except StepError as error:
            raise StepError(f"{path}: {error}") from None
        name = PM_FIGURE.format(code=code)
        margin = read_figure(folder / log, name)
        try:
            predicted[code] = two_pole_overshoot_pct(margin)
        except StepError as error:
            raise StepError(f"{folder / log}: {name}: {error}") from None

    result = {f"overshoot_code{code}_pct": measured[code] for code in CODES}
    result |= {f"two_pole_code{code}_pct": predicted[code] for code in CODES}
    result["step_ratio"] = step_ratio((measured[code], predicted[code]) for code in CODES)
    return result


# COMMAND
class _Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        self.exit(1, f"error: {message}\n")


def main(argv=None):
    parser = _Parser(prog="python3 -m gortunesizer.cmfb_step")
    parser.add_argument("folder", nargs="?", help="run folder of the cmfb bench (default: $SIGNOFF_DIR)")
    parser.add_argument("--log", default=LOG, help=f"ngspice log in the folder (default: {LOG})")
    args = parser.parse_args(argv)
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise StepError("no run folder given and SIGNOFF_DIR is not set")
        result = figures(folder, args.log)
    except (StepError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
