import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxtune import kit, relations, sizing
from boxtune.post import gm

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
POINTS_LOG = CASES / "gm_points.txt"
OFFSET_LOG = CASES / "gm_offset.txt"


def whole_log():
    return POINTS_LOG.read_text() + OFFSET_LOG.read_text()


def ringing(zeta, omega, stop, sign=1.0, step_at=10e-6, count=4001):
    """V_SD after a disturbance that a second-order loop of damping zeta removes: one minus its step response,
    whose extremes lie at k pi / omega_d with heights exp(-zeta omega k pi / omega_d)."""
    time = np.linspace(0.0, stop, count)
    root = math.sqrt(1.0 - zeta ** 2)
    damped = omega * root
    after = np.maximum(time - step_at, 0.0)
    shape = np.exp(-zeta * omega * after) * (np.cos(damped * after) + zeta / root * np.sin(damped * after))
    return time, 0.01 + np.where(time >= step_at, sign * 1e-3 * shape, 0.0)


def steps_of(zeta=0.5):
    """Both steps as figures() takes them, with M1 and M2 alike."""
    steps = {}
    for end, omega, stop in (("lo", 2 * math.pi * 2e3, 2e-3), ("hi", 2 * math.pi * 5e5, 2e-4)):
        time, value = ringing(zeta, omega, stop)
        steps[end] = (time, value, value)
    return steps


def flat(points):
    """Predictions equal to the simulated Gm, for tests of the other figures."""
    return [relations.Point(0, 0, 0, 0, point["gm_ns"] * 1e-9, 0, 0, 0) for point in points]


def write_steps(folder, zeta=0.5):
    for end, omega, stop in (("lo", 2 * math.pi * 2e3, 2e-3), ("hi", 2 * math.pi * 5e5, 2e-4)):
        time, value = ringing(zeta, omega, stop)
        np.savetxt(folder / f"step_{end}.txt", np.column_stack([time, value, time, 0.01 + (value - 0.01) / 2]))


# overshoot against the second-order formula

@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_overshoot_matches_the_second_order_formula(zeta):
    time, value = ringing(zeta, 2 * math.pi * 2e3, 4e-3, count=40001)
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert gm.overshoot_pct(time, value) == pytest.approx(expected, rel=0.01)


def test_overshoot_is_the_same_for_either_sense():
    time, up = ringing(0.5, 2 * math.pi * 2e3, 4e-3, sign=1.0)
    _, down = ringing(0.5, 2 * math.pi * 2e3, 4e-3, sign=-1.0)
    assert gm.overshoot_pct(time, up) == pytest.approx(gm.overshoot_pct(time, down), rel=1e-9)
    assert gm.overshoot_pct(time, up) == pytest.approx(16.3, abs=0.2)


def test_a_monotonic_recovery_has_no_overshoot():
    time = np.linspace(0, 1e-3, 2001)
    value = np.where(time >= 10e-6, 1e-3 * np.exp(-(time - 10e-6) / 50e-6), 0.0)
    assert gm.overshoot_pct(time, value) == 0.0


def test_a_disturbance_before_the_step_is_not_counted():
    time, value = ringing(0.5, 2 * math.pi * 2e3, 4e-3)
    value = value.copy()
    value[(time > 2e-6) & (time < 5e-6)] += 5e-3
    assert gm.overshoot_pct(time, value) == pytest.approx(16.3, abs=0.2)


def test_an_unsettled_or_untouched_vsd_cannot_be_judged():
    time, value = ringing(0.05, 2 * math.pi * 2e3, 1e-3)
    with pytest.raises(gm.PostError, match="not settled"):
        gm.overshoot_pct(time, value)
    flat = np.full_like(time, 0.01)
    with pytest.raises(gm.PostError, match="too little"):
        gm.overshoot_pct(time, flat)
    with pytest.raises(gm.PostError, match="too soon"):
        gm.overshoot_pct(time[:5], value[:5])


# prediction error and I_T

def test_error_sense_and_size():
    assert gm.error_pct(55.0, 50.0) == pytest.approx(10.0)
    assert gm.error_pct(50.0, 55.0) == pytest.approx(-9.0909, rel=1e-4)
    assert gm.error_pct(100.0, 50.0) == pytest.approx(100.0)
    with pytest.raises(gm.PostError):
        gm.error_pct(50.0, 0.0)


def test_prediction_by_hand_at_1khz_typical():
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    committed = sizing.load(ROOT / "designs" / "wurx_lpf.sizing.toml")
    corner = relations.Corner("tt", "tt", 1.40, 27)
    current = committed["corner"]["tt"]["ibias_1khz_na"] * 1e-9
    rt_ohm, (point,) = sizing.predicted_points(ROOT / "designs" / "wurx_lpf.toml",
                                               ROOT / "designs" / "wurx_lpf.sizing.toml", table, corner, [current])

    # the sizing put this current at fc = 1 kHz: Gm = 2 pi 1 kHz sqrt(12 pF 6 pF) = 53.3 nS
    assert point.gm == pytest.approx(2 * math.pi * 1e3 * math.sqrt(12e-12 * 6e-12), rel=0.01)

    # and by hand from the table: Gm = beta W/L units V_DS0 / N times the output copies' gain, V_DS0 = R_T ibias,
    # with beta at the current that the mirrors give the pair
    pair = committed["gm_ota"]["M1"]
    squares = pair["units"] * pair["w"] / pair["l"]
    density = point.pair_current / 2 / squares
    vds0 = rt_ohm * current
    beta = table.beta("pfet_01v8_lvt", "tt", 27, pair["l"], density, vds0) * squares
    assert rt_ohm == pytest.approx(committed["transconductor"]["rt_ohm"], rel=1e-3)
    assert point.gm == pytest.approx(beta * vds0 / committed["transconductor"]["division"] * point.copy_gain,
                                     rel=1e-9)

    # the mirrors by hand: MND to the stack MNP with its drain at vdd less MPD's V_SG, MPD to ten units of MP0
    # with their drain at vcm + V_SG of the pair
    vcm, cell = committed["filter"]["vcm"], committed["gm_ota"]
    mnp = cell["MNP"]
    reference = current * mnp["l"] / mnp["w"]
    vsg_mpd = table.vgs("pfet_01v8_lvt", "tt", 27, 8.0, 0.25 * current * 4 * 8.0 / 6.0, 0.4)
    vbp_copy = table.copy_ratio("nfet_01v8_lvt", "tt", 27, 8.0, 4.0, 1, 4, reference, 1.40 - vsg_mpd) \
        * reference * mnp["w"] / (mnp["l"] * 4)
    diode = vbp_copy * 8.0 * 4 / 6.0
    tail = table.copy_ratio("pfet_01v8_lvt", "tt", 27, 6.0, 8.0, 4, 1, diode, 1.40 - vcm - point.vsg) \
        * diode * 10 * 6.0 / 8.0
    assert point.pair_current == pytest.approx(tail - current, rel=2e-3)

    # the output copy against its conveyor, one unit each, at the conveyor's current
    conveyor = point.pair_current / 2 / committed["transconductor"]["division"] * 4.0 / 3.0
    gain = (table.copy_ratio("nfet_01v8", "tt", 27, 3.0, 4.0, 1, 1, conveyor, vcm)
            / table.copy_ratio("nfet_01v8", "tt", 27, 3.0, 4.0, 1, 1, conveyor, vcm + point.vsg - vds0))
    assert point.copy_gain == pytest.approx(gain, rel=1e-9)


def test_it_ratio_and_vds0_error_by_hand():
    points = gm.read_points(POINTS_LOG.read_text())
    predicted = [relations.Point(0, 0, 0, 0, point["gm_ns"] * 1.1e-9, 0, 0, 0) for point in points]
    found = gm.figures(points, predicted, 1.85e6, steps_of(), gm.read_offset_point(whole_log()))
    ratios = [value for key, value in found if key == "it_ratio"]
    assert ratios[0] == pytest.approx(7.4e-3 / (1.85e6 * 4.0e-9), rel=1e-9)
    assert dict(found)["vds0_error_lo_mv"] == pytest.approx(-0.45)
    assert [value for key, value in found if key == "error_pct"] == pytest.approx([10.0] * 5)
    assert [value for key, value in found if key == "vsd_overshoot_pct"] == pytest.approx([16.3] * 2, abs=0.2)


# V_DS0 difference and offset

# V_SD(M1) - V_SD(M2): 7.0 - 7.3 = -0.3 mV at the lowest point and 221.6 - 221.5 = 0.1 mV at the highest, then swapped
@pytest.mark.parametrize("lo, hi, expected", [((7.0, 7.3), (221.6, 221.5), (-0.3, 0.1)),
                                              ((7.3, 7.0), (221.5, 221.6), (0.3, -0.1))])
def test_vds0_difference_by_hand_at_each_end(lo, hi, expected):
    points = gm.read_points(POINTS_LOG.read_text())
    points[0].update(vsd1_mv=lo[0], vsd2_mv=lo[1])
    points[-1].update(vsd1_mv=hi[0], vsd2_mv=hi[1])
    found = dict(gm.figures(points, flat(points), 1.85e6, steps_of(), {"iout_1khz_na": 0.0, "gm_1khz_ns": 50.0}))
    assert (found["vds0_diff_lo_mv"], found["vds0_diff_hi_mv"]) == pytest.approx(expected)


def test_a_matched_pair_prints_no_rounding_residue():
    point = {"vsd1_mv": 5.5967748709, "vsd2_mv": 5.5967748711}
    assert gm.vds0_diff_mv(point) == 0.0 and f"{gm.vds0_diff_mv(point):.6g}" == "0"
    assert gm.vds0_diff_mv({"vsd1_mv": 5.000002, "vsd2_mv": 5.0}) == pytest.approx(2e-6)


def test_offset_by_hand():
    # -0.1 nA out at 50 nS is what inp 2 mV below inn gives
    assert gm.offset_mv(-0.1, 50.0) == pytest.approx(-2.0)
    assert gm.offset_mv(0.1, 50.0) == pytest.approx(2.0)
    points = gm.read_points(POINTS_LOG.read_text())
    found = dict(gm.figures(points, flat(points), 1.85e6, steps_of(), gm.read_offset_point(whole_log())))
    assert found["offset_1khz_mv"] == pytest.approx(-2.0)


def test_offset_follows_a_deliberate_input():
    # inp raised by 5 mV adds 50 nS x 5 mV = 0.25 nA, so the cell reads 5 mV higher
    before = gm.offset_mv(-0.1, 50.0)
    after = gm.offset_mv(-0.1 + 50.0 * 5e-3, 50.0)
    assert after - before == pytest.approx(5.0)


def test_offset_needs_a_positive_gm():
    assert gm.offset_mv(-0.1, 1e-3) == pytest.approx(-1e5)
    for gm_ns in (0.0, -1e-3, -50.0):
        with pytest.raises(gm.PostError, match="not positive"):
            gm.offset_mv(-0.1, gm_ns)


@pytest.mark.parametrize("text, match", [("iout_1khz_na = -0.1\n", "no value of gm_1khz_ns"),
                                         ("gm_1khz_ns = 50.0\n", "no value of iout_1khz_na"),
                                         ("iout_1khz_na = -0.1\ngm_1khz_ns = 5O.0\n", "not a number"),
                                         ("iout_1khz_na = -0.1\ngm_1khz_ns = nan\n", "not finite"),
                                         ("iout_1khz_na = -0.1\ngm_1khz_ns = 50.0\ngm_1khz_ns = 50.0\n", "2 times")])
def test_offset_point_must_be_printed_once(text, match):
    with pytest.raises(gm.PostError, match=match):
        gm.read_offset_point(text)


# the script as signoff runs it

def run_post(folder, corner="tt"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner)
    return subprocess.run([sys.executable, "-m", "boxtune.post.gm"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_every_figure(tmp_path):
    (tmp_path / "run.log").write_text(whole_log())
    write_steps(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    names = [line.split(" = ")[0] for line in done.stdout.splitlines()]
    assert names.count("error_pct") == 5 and names.count("it_ratio") == 5
    assert names.count("vsd_overshoot_pct") == 2 and "vds0_error_hi_mv" in names
    printed = dict(line.split(" = ") for line in done.stdout.splitlines() if "offset" in line or "diff" in line)
    assert printed == {"vds0_diff_lo_mv": "0.1", "vds0_diff_hi_mv": "0.1", "offset_1khz_mv": "-2"}


@pytest.mark.parametrize("damage", ["no log", "garbled log", "short log", "no step", "garbled step", "no corner",
                                    "unknown corner", "no offset point", "garbled offset point", "zero gm"])
def test_script_fails_on_missing_or_garbled_input(tmp_path, damage):
    text = whole_log()
    if damage == "garbled log":
        text = text.replace("gm_ns = 66.0", "gm_ns = 66.0x")
    if damage == "short log":
        text = text.replace("gm_ns = 900.0\n", "")
    if damage == "no offset point":
        text = POINTS_LOG.read_text()
    if damage == "garbled offset point":
        text = text.replace("iout_1khz_na = -0.1", "iout_1khz_na = -0.1na")
    if damage == "zero gm":
        text = text.replace("gm_1khz_ns = 50.0", "gm_1khz_ns = 0.0")
    if damage != "no log":
        (tmp_path / "run.log").write_text(text)
    write_steps(tmp_path)
    if damage == "no step":
        (tmp_path / "step_hi.txt").unlink()
    if damage == "garbled step":
        (tmp_path / "step_lo.txt").write_text("0 1 2\nthree four\n")
    corner = {"no corner": "", "unknown corner": "nokit_corner"}.get(damage, "tt")
    done = run_post(tmp_path, corner)
    assert done.returncode != 0
    assert "error_pct" not in done.stdout and "offset" not in done.stdout
