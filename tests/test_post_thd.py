import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxtune import render
from boxtune.post import thd

ROOT = Path(__file__).resolve().parents[1]
HZ = 200.0


def record(second=0.005, third=0.01, periods=4.25, steps=500, uneven=False, decay=0.0, hz=HZ, phase=0.3):
    """vout about 0.214 V with 100 mV of fundamental and the given harmonics, sampled like ngspice's output."""
    count = int(periods * steps) + 1
    time = np.linspace(0.0, periods / hz, count)
    if uneven:
        # steps of 0.4 to 1.6 of the nominal, in a fixed pattern
        widths = 0.4 + 1.2 * (np.arange(count - 1) * 0.618 % 1.0)
        time = np.concatenate([[0.0], np.cumsum(widths)]) * (periods / hz) / np.sum(widths)
    angle = 2 * math.pi * hz * time + phase
    value = (0.214 + 0.1 * np.sin(angle) + 0.1 * second * np.sin(2 * angle + 0.7)
             + 0.1 * third * np.sin(3 * angle - 1.1) + decay * np.exp(-time * hz))
    return time, value


# the figure against a hand calculation

def test_one_percent_third_and_half_percent_second():
    # sqrt(1 + 0.25) percent
    assert thd.thd_pct(*record(), HZ, 2) == pytest.approx(1.11803, abs=1e-5)


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01)])
def test_harmonics_in_either_order_of_size(second, third):
    assert thd.thd_pct(*record(second=second, third=third), HZ, 2) == pytest.approx(1.11803, abs=1e-5)


def test_a_pure_sine_has_none():
    assert thd.thd_pct(*record(second=0.0, third=0.0), HZ, 2) < 1e-9


def test_uneven_time_steps_are_resampled_to_within_a_hundredth_of_a_percent():
    assert thd.thd_pct(*record(uneven=True), HZ, 2) == pytest.approx(1.11803, abs=1e-2)


def test_window_is_the_end_of_the_record():
    # a start disturbance before the last two periods does not count
    time, value = record()
    value = value + np.where(time < 1.5 / HZ, 0.05 * np.sin(2 * math.pi * 7 * HZ * time), 0.0)
    assert thd.thd_pct(time, value, HZ, 2) == pytest.approx(1.11803, abs=1e-5)


# refused windows and records

@pytest.mark.parametrize("periods", [1.5, 2.25, 0, -2])
def test_a_window_that_is_not_a_whole_number_of_periods_is_refused(periods):
    with pytest.raises(thd.PostError, match="whole number"):
        thd.thd_pct(*record(), HZ, periods)


def test_a_record_shorter_than_the_window_is_refused():
    time, value = record(periods=1.9)
    with pytest.raises(thd.PostError, match="less than 2 periods"):
        thd.thd_pct(time, value, HZ, 2)
    with pytest.raises(thd.PostError, match="too short"):
        thd.thd_pct(time[:20], value[:20], HZ, 2)


def test_a_record_whose_time_does_not_rise_is_refused():
    time, value = record()
    time[100] = time[99]
    with pytest.raises(thd.PostError, match="does not rise"):
        thd.thd_pct(time, value, HZ, 2)


# settling: the window against the one before it

@pytest.mark.parametrize("decay, passes", [(0.0, True), (1e-4, True), (1e-3, False), (0.2, False)])
def test_a_start_transient_still_dying_is_seen(decay, passes):
    # exp(-t f) falls by e^-2 over the last window, so a large one still moves the harmonics: 1e-4 V of it moves
    # them by 0.0023 % of the fundamental, and 1e-3 V by 0.023 %
    time, value = record(decay=decay)
    drift = thd.settled(time, value, HZ, 2)
    assert (drift <= thd.drift_allowed(thd.thd_pct(time, value, HZ, 2))) == passes


@pytest.mark.parametrize("value, drift, passes", [(0.4, 0.0049, True), (0.4, 0.0051, False), (7.0, 0.069, True),
                                                  (7.0, 0.071, False)])
def test_settling_bound_is_a_hundredth_of_the_figure_or_a_floor(value, drift, passes):
    assert (drift <= thd.drift_allowed(value)) == passes


# the script as signoff runs it

def write_run(folder, fourier=("1.11803", "1.11803"), damage=None):
    lines = []
    for sine, second in zip(render.sines(), fourier):
        hz = float(sine["hz"])
        time, vout = record(hz=hz)
        n1 = vout - 0.02
        if damage == "garbled record":
            np.savetxt(folder / f"thd_{sine['tag']}.txt", np.column_stack([time, vout]))
            (folder / f"thd_{sine['tag']}.txt").write_text("0 1 x 2\n")
        elif damage == "short record":
            np.savetxt(folder / f"thd_{sine['tag']}.txt", np.column_stack([time, vout, time, n1])[:30])
        elif damage != "no record":
            np.savetxt(folder / f"thd_{sine['tag']}.txt", np.column_stack([time, vout, time, n1]))
        lines += [f"Fourier analysis for v(vout):",
                  f"  No. Harmonics: 10, THD: {second} %, Gridsize: 200, Interpolation Degree: 1"]
    if damage != "no log":
        (folder / "run.log").write_text("\n".join(lines) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "boxtune.post.thd"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_each_point_with_the_lowest_levels(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = [line.split(" = ") for line in done.stdout.splitlines()]
    assert [name for name, _ in found] == ["thd_pct", "thd_fourier_pct", "vout_min_mv", "n1_min_mv"] * 2
    values = [float(value) for _, value in found]
    assert values[0] == pytest.approx(1.118, abs=1e-3) and values[4] == pytest.approx(1.118, abs=1e-3)

    # the lowest points of the last two periods, n1 written 20 mV below vout
    time, vout = record()
    assert values[2] == pytest.approx(1e3 * vout[time >= time[-1] - 2 / HZ].min(), rel=1e-5)
    assert values[3] == pytest.approx(values[2] - 20.0, rel=1e-5)


@pytest.mark.parametrize("fourier, passes", [(("1.0100", "1.2250"), True), (("1.0050", "1.11803"), False),
                                             (("1.11803", "1.2350"), False)])
def test_both_methods_must_agree_within_ten_percent(tmp_path, fourier, passes):
    write_run(tmp_path, fourier=fourier)
    done = run_post(tmp_path)
    assert (done.returncode == 0) == passes, done.stderr
    if not passes:
        assert "fourier" in done.stderr


@pytest.mark.parametrize("damage", ["no log", "no record", "short record", "garbled record", "no fourier",
                                    "garbled fourier"])
def test_script_fails_on_missing_or_damaged_input(tmp_path, damage):
    write_run(tmp_path, damage=damage)
    if damage == "no fourier":
        (tmp_path / "run.log").write_text("fc_lo_khz = 0.5\n")
    if damage == "garbled fourier":
        write_run(tmp_path, fourier=("1.1x", "1.11803"))
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "thd_pct" not in done.stdout
