import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxtune.post import rf

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / 433.92e6
SPAN = rf.WINDOW_PERIODS * PERIOD
T_SMALL = 1e-6
T_LARGE = 2e-6
# four whole windows after t_large and most of a fifth, which is dropped
T_STOP = 4e-6
A_SMALL = 5e-3
A_LARGE = 0.1
V0 = 0.7
RIPPLE = 2e-3
EDGE = 1e-9
BUMP = 100e-9


def log(**changes):
    values = dict(t_small=T_SMALL, t_large=T_LARGE, t_stop=T_STOP, period=PERIOD, a_small=A_SMALL, a_large=A_LARGE)
    values.update(changes)
    return "".join(f"{name} = {value:.10e}\n" for name, value in values.items())


def record(small, large, bumps=(), per_period=20):
    """v(out) stepping by small and then large EDGE after each carrier edge, with a ripple at the carrier on top,
    on an uneven grid. Each bump is a triangle of base BUMP, given by its centre and the shift it adds to the mean
    of a window that holds it."""
    count = int(T_STOP / PERIOD * per_period)
    # steps of 0.4 to 1.6 of the nominal, in a fixed pattern
    widths = 0.4 + 1.2 * (np.arange(count) * 0.618 % 1.0)
    time = np.concatenate([[0.0], np.cumsum(widths)]) * T_STOP / np.sum(widths)
    corners = [(0.0, 0.0), (T_SMALL, 0.0), (T_SMALL + EDGE, small), (T_LARGE, small), (T_LARGE + EDGE, large),
               (T_STOP, large)]
    tips = [point for centre, _ in bumps for point in (centre - BUMP / 2, centre, centre + BUMP / 2)]
    time = np.union1d(time, [corner[0] for corner in corners] + tips)

    value = V0 + np.interp(time, *zip(*corners)) + RIPPLE * np.sin(2 * math.pi * time / PERIOD + 0.4)
    for centre, shift in bumps:
        height = 2 * shift * SPAN / BUMP
        value += height * np.maximum(0.0, 1 - np.abs(time - centre) / (BUMP / 2))
    return time, value


def middle(window):
    return T_LARGE + (window + 0.5) * SPAN


def write_run(folder, time, value, text=None):
    (folder / "run.log").write_text(log() if text is None else text)
    np.savetxt(folder / "rf.txt", np.column_stack([time, value]), fmt="%.15e")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "boxtune.post.rf"], cwd=ROOT, env=environment, capture_output=True,
                          text=True)


def script_figures(folder):
    done = run_post(folder)
    assert done.returncode == 0, done.stderr
    lines = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in lines] == ["conversion_gain", "overload_mv"]
    return {name: float(number) for name, number in lines}


# the figures against a hand calculation

@pytest.mark.parametrize("small, large", [(4.2e-3, 37e-3), (-4.2e-3, -37e-3), (4.2e-3, -37e-3)])
def test_gain_and_overload_against_a_hand_calculation(tmp_path, small, large):
    # 4.2 mV over (5 mV)^2 is 168 V/V^2; the level stands 37 mV off v0 in every whole window but the first
    write_run(tmp_path, *record(small, large))
    found = dict(rf.figures(tmp_path, log()))
    assert found["conversion_gain"] == pytest.approx(168.0, rel=1e-4)
    assert found["overload_mv"] == pytest.approx(37.0, rel=1e-4)


def test_the_mean_is_over_time_not_over_samples():
    # v = t on a grid twenty times denser below 1 than above it, the window's ends between samples
    time = np.concatenate([np.linspace(0.0, 1.0, 4001), np.linspace(1.0, 2.0, 11)[1:]])
    assert rf.window_mean(time, time, 0.49, 1.0 / rf.WINDOW_PERIODS) == pytest.approx(0.99, abs=1e-12)


# either side of the limits, which signoff judges

@pytest.mark.parametrize("gain, overload", [(149.9, 50.1), (150.1, 49.9)])
def test_figures_just_either_side_of_the_limits(tmp_path, gain, overload):
    write_run(tmp_path, *record(gain * A_SMALL ** 2, -overload * 1e-3))
    found = script_figures(tmp_path)
    assert found["conversion_gain"] == pytest.approx(gain, abs=0.01)
    assert found["overload_mv"] == pytest.approx(overload, abs=0.01)


# the greatest whole window counts

@pytest.mark.parametrize("bumps", [[(middle(1), 12e-3), (middle(3), 8e-3)], [(middle(1), 8e-3), (middle(3), 12e-3)]])
def test_overload_takes_the_greatest_window(tmp_path, bumps):
    write_run(tmp_path, *record(4e-3, 20e-3, bumps))
    assert dict(rf.figures(tmp_path, log()))["overload_mv"] == pytest.approx(32.0, rel=1e-4)


def test_the_partial_window_at_the_end_is_dropped(tmp_path):
    tail = (T_LARGE + 4 * SPAN + T_STOP) / 2
    write_run(tmp_path, *record(4e-3, 20e-3, [(middle(2), 5e-3), (tail, 40e-3)]))
    assert dict(rf.figures(tmp_path, log()))["overload_mv"] == pytest.approx(25.0, rel=1e-4)


@pytest.mark.parametrize("per_period, enough", [(8.5, True), (7.5, False)])
def test_samples_per_period_either_side_of_the_least(tmp_path, per_period, enough):
    write_run(tmp_path, *record(4e-3, 20e-3, per_period=per_period))
    if enough:
        assert dict(rf.figures(tmp_path, log()))["conversion_gain"] == pytest.approx(160.0, rel=1e-2)
    else:
        with pytest.raises(rf.PostError, match="samples per period"):
            rf.figures(tmp_path, log())


# the script as signoff runs it

LOG_DAMAGES = {
    **{f"no {name}": "".join(line + "\n" for line in log().splitlines() if line.split()[0] != name)
       for name in rf.NAMES},
    "t_large twice": log() + f"t_large = {T_LARGE:.10e}\n",
    "garbled period": log().replace("period = ", "period = x"),
    "nan amplitude": log(a_small=math.nan),
    "zero period": log(period=0.0),
    "negative amplitude": log(a_large=-0.1),
    "t_large before t_small": log(t_small=T_LARGE, t_large=T_SMALL),
    "t_stop before t_large": log(t_stop=1.5e-6),
    "no room before t_small": log(t_small=0.4e-6),
    "no room before t_large": log(t_large=T_SMALL + 0.4e-6),
    "no room after t_large": log(t_stop=T_LARGE + 0.4e-6),
}

RECORD_DAMAGES = ["no log", "no record", "text record", "garbled line", "nan in record", "time falls", "few samples",
                  "record ends early", "record starts late"]


@pytest.mark.parametrize("damage", RECORD_DAMAGES + list(LOG_DAMAGES))
def test_script_fails_on_missing_or_damaged_input(tmp_path, damage):
    time, value = record(4e-3, 20e-3, per_period=7 if damage == "few samples" else 20)
    if damage == "time falls":
        time[[300, 301]] = time[[301, 300]]
    if damage == "record ends early":
        time, value = time[time < 3.5e-6], value[time < 3.5e-6]
    if damage == "record starts late":
        time, value = time[time > 0.8e-6], value[time > 0.8e-6]
    write_run(tmp_path, time, value, LOG_DAMAGES.get(damage))

    if damage == "no log":
        (tmp_path / "run.log").unlink()
    if damage == "no record":
        (tmp_path / "rf.txt").unlink()
    if damage == "text record":
        (tmp_path / "rf.txt").write_text("Error: no such vector out\n")
    if damage in ("garbled line", "nan in record"):
        rows = (tmp_path / "rf.txt").read_text().splitlines()
        rows[400] = rows[400][:-3] + "x" if damage == "garbled line" else rows[400].split()[0] + " nan"
        (tmp_path / "rf.txt").write_text("\n".join(rows) + "\n")

    done = run_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "boxtune post rf" in done.stderr


def test_an_undamaged_run_passes_the_same_script(tmp_path):
    write_run(tmp_path, *record(4e-3, 20e-3))
    assert script_figures(tmp_path) == pytest.approx({"conversion_gain": 160.0, "overload_mv": 20.0}, rel=1e-4)


def test_an_output_still_rising_before_the_large_carrier_fails(tmp_path):
    """A shift that is still ramping when the large carrier starts must not be read as the gain."""
    period = 1 / 433.92e6
    t_small, t_large, t_stop = 400 * period, 1400 * period, 1800 * period
    time = np.linspace(0, t_stop, int(1800 * 12))
    out = 0.24 + np.where(time > t_small, 4e-3 * (time - t_small) / (t_large - t_small), 0.0)
    np.savetxt(tmp_path / "rf.txt", np.column_stack([time, out]))
    log = "\n".join(f"{name} = {value!r}" for name, value in (
        ("t_small", t_small), ("t_large", t_large), ("t_stop", t_stop), ("period", period),
        ("a_small", 5e-3), ("a_large", 0.1)))
    with pytest.raises(rf.PostError, match="not settled"):
        rf.figures(tmp_path, log)
