import math
import os
import subprocess
from pathlib import Path

import pytest

from gortunesizer import cmfb_step
from gortunesizer.cmfb_step import StepError, overshoot_pct, step_ratio, two_pole_overshoot_pct

ROOT = Path(__file__).resolve().parent.parent
HERTZ = 50e6
LEVEL = 0.9
STEP = 0.02


def closed_loop_overshoot(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def second_order_step(zeta, step=STEP, end=cmfb_step.FINAL_END, interval=0.2e-9, hertz=HERTZ):
    """Closed-loop step of w^2 / (s^2 + 2 zeta w s + w^2) from LEVEL, sampled from t = 0."""
    omega = 2 * math.pi * hertz
    damped = omega * math.sqrt(1 - zeta ** 2)
    times, values = [], []
    for index in range(round(end / interval) + 1):
        time = index * interval
        after = max(0.0, time - cmfb_step.STEP_TIME)
        response = 1 - math.exp(-zeta * omega * after) / math.sqrt(1 - zeta ** 2) \
            * math.sin(damped * after + math.acos(zeta))
        times.append(time)
        values.append(LEVEL + step * response)
    return times, values


def write_step(path, times, values):
    path.write_text("".join(f" {time:.10e}  {value:.10e} \n" for time, value in zip(times, values)))


def zeta_of(pm_deg):
    radians = math.radians(pm_deg)
    return math.tan(radians) * math.sqrt(math.cos(radians)) / 2


@pytest.fixture
def run(tmp_path):
    for code, margin in ((0, 60.0), (15, 50.0)):
        write_step(tmp_path / f"cmfb_step_code{code}.txt", *second_order_step(zeta_of(margin)))
    (tmp_path / "run.log").write_text(
        "Note: Simulation executed from .control section\n"
        "pm_deg = 5.0000000000e+01\n"
        "pm_code0_deg = 6.0000000000e+01\n"
        "pm_code15_deg = 5.0000000000e+01\n")
    return tmp_path


def figures_of(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


# TWO-POLE LOOP
@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_two_pole_matches_second_order_loop(zeta):
    # Crossover of L(s) = w^2 / (s (s + 2 zeta w)) with w = 1, found by bisection.
    low, high = 0.0, 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if middle * math.hypot(middle, 2 * zeta) < 1:
            low = middle
        else:
            high = middle
    margin = 90 - math.degrees(math.atan(low / (2 * zeta)))
    assert two_pole_overshoot_pct(margin) == pytest.approx(closed_loop_overshoot(zeta), rel=1e-6)


def test_two_pole_figures():
    assert two_pole_overshoot_pct(50) == pytest.approx(18.1, abs=0.1)
    assert two_pole_overshoot_pct(60) == pytest.approx(8.8, abs=0.1)
    assert two_pole_overshoot_pct(60) < two_pole_overshoot_pct(50)


def test_two_pole_critical_damping():
    # zeta reaches 1 at PM = atan(2 / sqrt(sqrt(5) - 2)) = 76.35 deg
    assert two_pole_overshoot_pct(76.3) > 0
    assert two_pole_overshoot_pct(76.4) == 0


@pytest.mark.parametrize("margin", [0, -10, 90, 95, math.nan, math.inf, "sixty"])
def test_two_pole_refuses_margin(margin):
    with pytest.raises(StepError, match=str(margin)):
        two_pole_overshoot_pct(margin)


def test_two_pole_just_inside_limits():
    assert two_pole_overshoot_pct(0.01) == pytest.approx(100, abs=0.1)
    assert two_pole_overshoot_pct(89.99) == 0


# MEASURED STEP
@pytest.mark.parametrize("zeta", [0.3, 0.5])
def test_measures_second_order_step(zeta):
    assert overshoot_pct(*second_order_step(zeta)) == pytest.approx(closed_loop_overshoot(zeta), rel=1e-3)


def test_downward_step():
    times, values = second_order_step(0.5, step=-STEP)
    assert overshoot_pct(times, values) == pytest.approx(closed_loop_overshoot(0.5), rel=1e-3)


def test_step_without_overshoot_is_zero():
    times = [index * 0.2e-9 for index in range(1501)]
    values = [LEVEL + (STEP if time >= 10e-9 else 0.0) for time in times]
    assert overshoot_pct(times, values) == 0


def test_smallest_step():
    with pytest.raises(StepError, match="below 1 mV"):
        overshoot_pct(*second_order_step(0.5, step=0.9e-3))
    assert overshoot_pct(*second_order_step(0.5, step=1.1e-3)) == pytest.approx(16.3, abs=0.1)


def test_window_ending_early():
    with pytest.raises(StepError, match="before the final window ends at 120 ns"):
        overshoot_pct(*second_order_step(0.5, end=119e-9))
    assert overshoot_pct(*second_order_step(0.5, end=120e-9)) == pytest.approx(16.3, abs=0.1)


def flat_step_with_bump(bump_time, bump=5e-3):
    # 0.2 ns steps as index / 5e9, which puts samples exactly on 80 ns and 120 ns
    times = [index / 5e9 for index in range(1001)]
    values = [LEVEL + (STEP if time >= 10e-9 else 0.0) for time in times]
    values[round(bump_time * 5e9)] += bump
    return times, values


def test_final_window_bounds():
    # a bump just before 80 ns is a peak and no part of the final level
    assert overshoot_pct(*flat_step_with_bump(79.8e-9)) == pytest.approx(25, rel=1e-6)

    # from 80 ns to 120 ns it is both
    final = STEP + 5e-3 / 201
    assert overshoot_pct(*flat_step_with_bump(80e-9)) == pytest.approx(100 * (STEP + 5e-3 - final) / final, rel=1e-6)
    assert overshoot_pct(*flat_step_with_bump(120e-9)) == pytest.approx(100 * (STEP + 5e-3 - final) / final, rel=1e-6)

    # past 120 ns it is neither
    assert overshoot_pct(*flat_step_with_bump(120.2e-9)) == 0


def test_broken_samples():
    times, values = second_order_step(0.5)
    with pytest.raises(StepError, match="before the step"):
        overshoot_pct(times[60:], values[60:])
    with pytest.raises(StepError, match="does not increase"):
        overshoot_pct(times[:100] + times[99:], values[:100] + values[99:])
    with pytest.raises(StepError, match="not finite"):
        overshoot_pct(times, values[:100] + [math.nan] + values[101:])
    with pytest.raises(StepError, match="no samples"):
        overshoot_pct([], [])


# RATIO
def test_ratio_picks_worse_code():
    assert step_ratio([(30.0, 10.0), (12.0, 10.0)]) == pytest.approx(3.0)
    assert step_ratio([(12.0, 10.0), (30.0, 10.0)]) == pytest.approx(3.0)


def test_ratio_either_side():
    assert step_ratio([(20.0, 10.0)]) == pytest.approx(2.0)
    assert step_ratio([(5.0, 10.0)]) == pytest.approx(2.0)


@pytest.mark.parametrize("pair", [(0.0, 10.0), (10.0, 0.0)])
def test_ratio_undefined(pair):
    with pytest.raises(StepError, match="undefined"):
        step_ratio([(10.0, 10.0), pair])


# COMMAND
def test_command(run):
    result = subprocess.run(["python3", "-m", "gortunesizer.cmfb_step", str(run)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert list(figures) == ["overshoot_code0_pct", "overshoot_code15_pct", "two_pole_code0_pct",
                             "two_pole_code15_pct", "step_ratio"]
    assert figures["two_pole_code0_pct"] == pytest.approx(8.8, abs=0.1)
    assert figures["overshoot_code15_pct"] == pytest.approx(figures["two_pole_code15_pct"], rel=1e-3)
    assert figures["step_ratio"] == pytest.approx(1, abs=1e-3)


def test_command_worse_code_named(run, capsys):
    write_step(run / "cmfb_step_code15.txt", *second_order_step(zeta_of(50.0) / 2))
    assert cmfb_step.main([str(run)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["step_ratio"] == pytest.approx(
        figures["overshoot_code15_pct"] / figures["two_pole_code15_pct"], rel=1e-5)
    assert figures["step_ratio"] > 2


def test_command_log_and_folder_from_environment(run, capsys, monkeypatch):
    (run / "run.log").rename(run / "cmfb_tt.out")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    assert cmfb_step.main(["--log", "cmfb_tt.out"]) == 0
    assert "step_ratio" in figures_of(capsys.readouterr().out)


def garble(run):
    path = run / "cmfb_step_code0.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:40] + [" 8.0000000000e-09  9.0O00000000e-01 \n"] + lines[41:]))


def three_columns(run):
    path = run / "cmfb_step_code15.txt"
    path.write_text("".join(line.rstrip() + "  1.0000000000e+00\n" for line in path.read_text().splitlines()))


@pytest.mark.parametrize("breakage, message", [
    (lambda run: (run / "cmfb_step_code15.txt").unlink(), "step file is missing"),
    (lambda run: (run / "run.log").write_text("pm_code0_deg = 6.0000000000e+01\n"), "no pm_code15_deg"),
    (lambda run: (run / "run.log").write_text("pm_code0_deg = 6.0e+01\npm_code15_deg = nan\n"), "not a number"),
    (lambda run: (run / "run.log").write_text("pm_code0_deg = 9.5e+01\npm_code15_deg = 5.0e+01\n"), "95"),
    (lambda run: (run / "run.log").unlink(), "log is missing"),
    (garble, "line 41"),
    (three_columns, "line 1 "),
    (lambda run: (run / "cmfb_step_code0.txt").write_text(""), "no samples"),
])
def test_command_fails(run, capsys, breakage, message):
    breakage(run)
    assert cmfb_step.main([str(run)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_command_fails_as_subprocess(run):
    (run / "cmfb_step_code0.txt").write_text("")
    result = subprocess.run(["python3", "-m", "gortunesizer.cmfb_step", str(run)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "no samples" in result.stderr


def test_command_without_folder(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert cmfb_step.main([]) == 1
    assert capsys.readouterr().out == ""
