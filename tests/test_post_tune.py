import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from boxtune.post import tune

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "tune_tt.txt"
BAND = np.logspace(0.0, 1.0, tune.BAND_POINTS)


def band_log(fc_khz, ibias_na, offset_mv=None, state_mv=None):
    """The deck's printed lines: cut-off, gain and notch at each band point, then the DC sweep, then the check."""
    offset_mv = list(offset_mv if offset_mv is not None else np.linspace(19.0, 10.0, len(fc_khz)))
    lines = ["fc_lo_khz = 0.51", "fc_hi_khz = 16.9"]
    for fc in fc_khz:
        lines += [f"fc_khz = {fc:.7e}", "gain_db = -0.25", "notch_db = 60.0"]
    lines += [f"ibias_1khz_na = {ibias_na[0]:.7e}", f"ibias_10khz_na = {ibias_na[-1]:.7e}"]
    for current, offset in zip(ibias_na, offset_mv):
        lines += [f"ibias_na = {current:.7e}", "idd_ua = 1.0", f"offset_mv = {offset:.7e}"]
    lines.append(f"state_offset_mv = {offset_mv[-1] if state_mv is None else state_mv:.7e}")
    return "\n".join(lines) + "\n"


def law(ratios):
    """Band points at exactly 1 to 10 kHz whose fc/ibias takes the given ratios."""
    return list(BAND), list(BAND / np.asarray(ratios, float))


# the figure against hand calculations

def test_hand_case_of_the_plan():
    # r(f) = 1 + 0.26 (1 kHz / f): r_max = 1.26 at 1 kHz and r_min = 1.026 at 10 kHz, so 100 * 0.234 / 2.286
    fc, ibias = law(1.0 + 0.26 / BAND)
    assert tune.linearity_pct(fc, ibias) == pytest.approx(10.2362, abs=1e-3)
    assert tune.figures(tune.read_band(band_log(fc, ibias))) == [("linearity_pct", pytest.approx(10.2362, abs=1e-3))]


@pytest.mark.parametrize("high, expected", [(1.2221, 9.9950), (1.2223, 10.0031)])
def test_either_side_of_ten_percent(high, expected):
    ratios = np.linspace(1.0, high, tune.BAND_POINTS)
    assert tune.linearity_pct(*law(ratios)) == pytest.approx(expected, abs=1e-3)


def test_a_proportional_law_gives_zero():
    assert tune.linearity_pct(*law([0.142] * tune.BAND_POINTS)) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("ratios", [
    [1.3, 1.1, 1.2, 1.15, 1.12, 1.18, 1.11, 1.19, 1.0],
    [1.0, 1.1, 1.2, 1.15, 1.12, 1.18, 1.11, 1.19, 1.3],
    [1.1, 1.2, 1.0, 1.15, 1.12, 1.3, 1.11, 1.19, 1.18],
])
def test_largest_and_least_ratio_in_any_place(ratios):
    assert tune.linearity_pct(*law(ratios)) == pytest.approx(100 * 0.3 / 2.3)


def test_the_committed_run_at_tt():
    found = tune.read_band(CASE.read_text())
    ratios = [f / i for f, i in zip(found["fc_khz"], found["ibias_na"])]
    expected = 100 * (max(ratios) - min(ratios)) / (max(ratios) + min(ratios))
    assert tune.figures(found) == [("linearity_pct", pytest.approx(expected))]
    assert 0 < expected < 10


# a band that was not reached

@pytest.mark.parametrize("end, scale, reached", [(0, 1.0019, True), (0, 1.0021, False), (-1, 0.9981, True),
                                                 (-1, 0.9979, False), (0, 1.2, False)])
def test_band_ends_within_the_search_tolerance(end, scale, reached):
    fc, ibias = law([1.0] * tune.BAND_POINTS)
    fc[end] *= scale
    value = tune.figures(tune.read_band(band_log(fc, ibias)))[0][1]
    assert (value == tune.UNREACHED_PCT) != reached
    assert (value > 10.0) != reached


# the operating-point check

@pytest.mark.parametrize("shift, passes", [(0.9, True), (-0.9, True), (1.1, False), (-1.1, False), (300.0, False)])
def test_state_of_the_sweep_against_its_own_transient(shift, passes):
    fc, ibias = law([1.0] * tune.BAND_POINTS)
    found = tune.read_band(band_log(fc, ibias, state_mv=10.0 + shift))
    if passes:
        assert tune.figures(found)[0][0] == "linearity_pct"
    else:
        with pytest.raises(tune.PostError, match="state"):
            tune.figures(found)


# damaged input

@pytest.mark.parametrize("damage", ["fc point missing", "ibias point missing", "offset missing", "no state",
                                    "garbled fc", "garbled ibias", "empty", "state twice"])
def test_damaged_log_is_refused(damage):
    text = band_log(*law([1.0] * tune.BAND_POINTS))
    lines = text.splitlines()
    if damage == "fc point missing":
        lines.remove(next(line for line in lines if line.startswith("fc_khz")))
    if damage == "ibias point missing":
        lines.remove(next(line for line in lines if line.startswith("ibias_na")))
    if damage == "offset missing":
        lines.remove(next(line for line in lines if line.startswith("offset_mv")))
    if damage == "no state":
        lines = [line for line in lines if not line.startswith("state_offset_mv")]
    if damage == "garbled fc":
        lines[2] = lines[2] + "x"
    if damage == "garbled ibias":
        index = next(k for k, line in enumerate(lines) if line.startswith("ibias_na"))
        lines[index] = "ibias_na = nan"
    if damage == "empty":
        lines = []
    if damage == "state twice":
        lines.append(lines[-1])
    with pytest.raises(tune.PostError):
        tune.read_band("\n".join(lines))


def test_values_that_are_not_positive_are_refused():
    fc, ibias = law([1.0] * tune.BAND_POINTS)
    ibias[3] = 0.0
    with pytest.raises(tune.PostError, match="not positive"):
        tune.linearity_pct(fc, ibias)
    with pytest.raises(tune.PostError):
        tune.linearity_pct(fc[:4], ibias)


# the script as signoff runs it

def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "boxtune.post.tune"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_script_prints_the_law(tmp_path):
    (tmp_path / "run.log").write_text(band_log(*law(1.0 + 0.26 / BAND)))
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "linearity_pct = 10.2362\n"


@pytest.mark.parametrize("damage", ["no log", "empty log", "short log"])
def test_script_fails_on_missing_or_damaged_log(tmp_path, damage):
    text = {"no log": None, "empty log": "", "short log": "fc_khz = 1.0\nibias_na = 7.0\n"}[damage]
    if text is not None:
        (tmp_path / "run.log").write_text(text)
    done = run_post(tmp_path)
    assert done.returncode != 0
    assert "linearity_pct" not in done.stdout
