import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxtune.post import settle

ROOT = Path(__file__).resolve().parents[1]
T_ENABLE = 50e-6
RUN = 1.5e-3
T_FALL = 2e-6
FALL_RUN = 20e-6
TAU = 40e-6


def grid(points=6000, corners=()):
    """Rising time from 0 to the end of the run in uneven steps, through the enable edge and any given corners."""
    # steps of 0.4 to 1.6 of the nominal, in a fixed pattern
    widths = 0.4 + 1.2 * (np.arange(points - 1) * 0.618 % 1.0)
    time = np.concatenate([[0.0], np.cumsum(widths)]) * RUN / np.sum(widths)
    return np.union1d(time, [T_ENABLE, *corners])


def first_order(vfinal, start=0.0, tau=TAU):
    time = grid()
    after = np.maximum(time - T_ENABLE, 0.0)
    return time, vfinal + (start - vfinal) * np.exp(-after / tau)


def piecewise(corners):
    """A record that runs straight between the given (time, value) corners, so that its figure is exact."""
    times, values = zip(*corners)
    time = grid(corners=times)
    return time, np.interp(time, times, values)


# first and second order against independent figures

@pytest.mark.parametrize("vfinal, start", [(0.9, 0.0), (0.9, 1.8), (-0.6, 0.0)])
def test_first_order_step_settles_in_tau_ln_100_from_either_side(vfinal, start):
    time, value = first_order(vfinal, start)
    expected = TAU * math.log(100) * 1e6
    assert settle.settle_us(time, value, vfinal, T_ENABLE) == pytest.approx(expected, rel=2e-3)


def test_underdamped_second_order_against_a_fine_grid():
    zeta, omega = 0.3, 2 * math.pi * 20e3
    damped = omega * math.sqrt(1 - zeta ** 2)

    def step(after):
        return 1 - np.exp(-zeta * omega * after) / math.sqrt(1 - zeta ** 2) * np.sin(damped * after + math.acos(zeta))

    fine = np.linspace(0.0, RUN - T_ENABLE, 1_000_001)
    expected = 1e6 * fine[np.abs(step(fine) - 1) > 0.01][-1]

    time = grid()
    value = 0.7 * np.where(time < T_ENABLE, 0.0, step(np.maximum(time - T_ENABLE, 0.0)))
    assert settle.settle_us(time, value, 0.7, T_ENABLE) == pytest.approx(expected, rel=5e-3)


# the last entry into the band

def test_a_later_entry_counts_not_the_first():
    # in at 99.5 us, out again on the bump, and back in at 290 us as it falls through 1.01
    time, value = piecewise([(0.0, 0.0), (T_ENABLE, 0.0), (100e-6, 1.0), (200e-6, 1.0), (250e-6, 1.05),
                             (300e-6, 1.0), (RUN, 1.0)])
    assert settle.settle_us(time, value, 1.0, T_ENABLE) == pytest.approx(240.0, abs=1e-6)


@pytest.mark.parametrize("offset, settles", [(0.0099, True), (0.0101, False)])
def test_final_offset_either_side_of_the_band(offset, settles):
    time, value = first_order(0.9 * (1 + offset))
    figure = settle.settle_us(time, value, 0.9, T_ENABLE)
    if settles:
        assert figure == pytest.approx(TAU * math.log((1 + offset) / (0.01 + offset)) * 1e6, rel=2e-3)
    else:
        assert figure == settle.NEVER_US


@pytest.mark.parametrize("nudge, settles", [(0.0, True), (1.0, False)])
def test_a_sample_on_the_edge_is_inside(nudge, settles):
    vfinal = 0.9
    high = vfinal + settle.BAND * abs(vfinal)
    end = np.nextafter(high, high + nudge) if nudge else high
    time, value = piecewise([(0.0, 0.0), (T_ENABLE, 0.0), (150e-6, high), (RUN, end)])
    figure = settle.settle_us(time, value, vfinal, T_ENABLE)
    if settles:
        assert figure == pytest.approx(100.0 * (vfinal - settle.BAND * vfinal) / high, rel=1e-9)
    else:
        assert figure == settle.NEVER_US


def test_a_record_that_never_leaves_the_band_after_the_edge_gives_zero():
    # what happens before the edge does not count
    time = grid()
    value = np.where(time < T_ENABLE, 0.0, 0.9 * (1 + 0.005 * np.sin(2 * math.pi * 20e3 * time)))
    assert settle.settle_us(time, value, 0.9, T_ENABLE) == 0.0


# refused records

def test_record_limits():
    time, value = first_order(0.9)
    ten = np.linspace(0.0, RUN, 10)
    assert settle.settle_us(ten, np.interp(ten, time, value), 0.9, T_ENABLE) > 0
    with pytest.raises(settle.PostError, match="too short"):
        settle.settle_us(ten[:9], np.interp(ten[:9], time, value), 0.9, T_ENABLE)

    # an edge at the record's first sample takes the flat start into the settling time
    assert settle.settle_us(time, value, 0.9, time[0]) == pytest.approx(50.0 + TAU * math.log(100) * 1e6, rel=2e-3)
    with pytest.raises(settle.PostError, match="starts"):
        settle.settle_us(time, value, 0.9, -1e-9)
    assert settle.settle_us(time, value, 0.9, time[-2]) == 0.0
    with pytest.raises(settle.PostError, match="ends"):
        settle.settle_us(time, value, 0.9, time[-1])


def test_falling_time_and_a_zero_final_value_are_refused():
    time, value = first_order(0.9)
    time[200] = time[199]
    with pytest.raises(settle.PostError, match="does not rise"):
        settle.settle_us(time, value, 0.9, T_ENABLE)
    with pytest.raises(settle.PostError, match="no band"):
        settle.settle_us(*first_order(0.9), 0.0, T_ENABLE)


# the script as signoff runs it

def write_run(folder, damage=None):
    time, value = piecewise([(0.0, 0.0), (T_ENABLE, 0.0), (100e-6, 1.0), (200e-6, 1.0), (250e-6, 1.05),
                             (300e-6, 1.0), (RUN, 1.0)])
    lines = ["vfinal = 1.000000e+00", "t_enable = 5.000000e-05", "vfinal_1k = 1.000000e+00",
             "fc_khz = 1.000040e+01", "fc_khz = 9.99990e-01", "t_disable = 2.000000e-06"]
    if damage == "one cut-off":
        lines = lines[:-2] + lines[-1:]
    if damage == "garbled cut-off":
        lines[-2] = "fc_khz = 1.0q"
    if damage == "no t_disable":
        lines = lines[:-1]
    if damage == "garbled t_disable":
        lines[-1] = "t_disable = 2.0e-6u"

    if damage == "no vfinal":
        lines = lines[1:]
    if damage == "t_enable twice":
        lines.append(lines[1])
    if damage == "vfinal zero":
        lines[0] = "vfinal = 0.000000e+00"
    if damage == "garbled vfinal":
        lines[0] = "vfinal = 1.0x"
    if damage == "time falls":
        time[[300, 301]] = time[[301, 300]]
    if damage == "ends before the edge":
        time, value = time[time < T_ENABLE], value[time < T_ENABLE]
    if damage == "short record":
        time, value = time[::len(time) // 8][:9], value[::len(time) // 8][:9]
    if damage != "no log":
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    if damage != "no record":
        np.savetxt(folder / "settle.txt", np.column_stack([time, value]))
    # the 1 kHz point settles later: the same step, 100 us on
    later = time >= T_ENABLE
    np.savetxt(folder / "settle_1k.txt", np.column_stack([time, np.where(later, np.interp(time - 100e-6, time, value),
                                                                          value)]))
    # en falls at 2 us and vout runs straight to vss in 0.5 us, within 1 % of the en-high value 0.495 us after the edge
    fall_time = np.linspace(0.0, FALL_RUN, 2001)
    fall = np.interp(fall_time, [0.0, T_FALL, T_FALL + 0.5e-6, FALL_RUN], [1.0, 1.0, 0.0, 0.0])
    if damage != "no disable record":
        np.savetxt(folder / "disable.txt", np.column_stack([fall_time, fall]))
    if damage == "garbled line":
        rows = (folder / "settle.txt").read_text().splitlines()
        rows[400] = rows[400][:-3] + "x"
        (folder / "settle.txt").write_text("\n".join(rows) + "\n")


def run_post(folder, bench="settle"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "boxtune.post.settle", *([bench] if bench else [])], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_script_prints_the_settling_time(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "settle_us = 240\nsettle_1khz_us = 340\ndisable_us = 0.495\n"


def test_powerup_script_measures_from_each_supply_ramp(tmp_path):
    # the supply reaches its level at 20 us and at 2 ms; vout then enters the band 30 and 200 us later
    for name, ramp, delay in (("powerup_fast", 20e-6, 30e-6), ("powerup_slow", 2e-3, 200e-6)):
        time, value = piecewise([(0.0, 0.0), (ramp, 0.2), (ramp + delay, 0.99), (ramp + 1.5e-3, 1.0)])
        np.savetxt(tmp_path / f"{name}.txt", np.column_stack([time, value]))
    (tmp_path / "run.log").write_text("fc_khz = 1.000000e+01\nvfinal = 1.000000e+00\nt_fast = 2.000000e-05\n"
                                      "t_slow = 2.000000e-03\n")
    done = run_post(tmp_path, "powerup")
    assert done.returncode == 0, done.stderr
    assert done.stdout == "powerup_fast_us = 30\npowerup_slow_us = 200\n"


@pytest.mark.parametrize("khz, settles", [(10.0 * (1 + 1.9e-3), True), (10.0 * (1 + 2.1e-3), False),
                                          (10.0 * (1 - 2.1e-3), False), (0.0, False)])
def test_a_point_that_the_band_search_did_not_reach_never_settles(tmp_path, khz, settles):
    # a block that passes no signal leaves the search's cut-off at 0 and its final value at its held level
    write_run(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("fc_khz = 1.000040e+01", f"fc_khz = {khz:.6e}")
    (tmp_path / "run.log").write_text(text.replace("vfinal = 1.000000e+00", "vfinal = 0.000000e+00" if not settles
                                                   else "vfinal = 1.000000e+00"))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    # a block that does not reach the 10 kHz point is not judged on its fall either: the record's length stands
    assert done.stdout == (("settle_us = 240\n" if settles else "settle_us = 1500\n") + "settle_1khz_us = 340\n"
                           + ("disable_us = 0.495\n" if settles else "disable_us = 18\n"))


@pytest.mark.parametrize("bench", [None, "nobench"])
def test_script_without_a_known_bench_is_refused(tmp_path, bench):
    write_run(tmp_path)
    done = run_post(tmp_path, bench)
    assert done.returncode == 2 and done.stdout == ""


@pytest.mark.parametrize("damage", ["no log", "no record", "garbled line", "short record", "no vfinal",
                                    "garbled vfinal", "vfinal zero", "t_enable twice", "time falls", "one cut-off",
                                    "garbled cut-off", "no t_disable", "garbled t_disable", "no disable record",
                                    "ends before the edge"])
def test_script_fails_on_missing_or_damaged_input(tmp_path, damage):
    write_run(tmp_path, damage=damage)
    done = run_post(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "boxtune post settle" in done.stderr


# the fall to vss after en falls: the band is 1 % of the en-high value around 0 V

@pytest.mark.parametrize("floor, enters", [(0.0099, True), (0.0101, False), (-0.0099, True), (-0.0101, False)])
def test_a_fall_just_inside_and_just_outside_the_band_around_vss(floor, enters):
    # vout falls from 1 V to a floor that lies just inside or just outside 1 % of 1 V, either side of vss
    time = np.linspace(0.0, FALL_RUN, 2001)
    value = np.interp(time, [0.0, T_FALL, T_FALL + 1e-6, FALL_RUN], [1.0, 1.0, floor, floor])
    never = (FALL_RUN - T_FALL) * 1e6
    figure = settle.settle_us(time, value, 0.0, T_FALL, scale=1.0, never=never)
    if enters:
        # the straight fall from 1 V enters through the band's upper edge, 10 mV, and stays inside on either side
        assert figure == pytest.approx((1.0 - 0.01) / (1.0 - floor), rel=1e-9)
    else:
        assert figure == never


def test_first_order_fall_to_vss_takes_tau_ln_100():
    time = np.linspace(0.0, FALL_RUN, 20001)
    tau = 0.1e-6
    value = np.where(time < T_FALL, 0.25, 0.25 * np.exp(-np.maximum(time - T_FALL, 0.0) / tau))
    figure = settle.settle_us(time, value, 0.0, T_FALL, scale=0.25, never=18.0)
    assert figure == pytest.approx(tau * math.log(100) * 1e6, rel=2e-3)


def test_a_fall_with_no_scale_is_refused():
    time = np.linspace(0.0, FALL_RUN, 2001)
    with pytest.raises(settle.PostError, match="no band"):
        settle.settle_us(time, np.zeros_like(time), 0.0, T_FALL)
