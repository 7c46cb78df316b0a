import math
from pathlib import Path

import numpy as np
import pytest

from boxtune import loops, relations, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
LIMITS = ROOT / "signoff" / "biquad.limits.toml"


def two_poles(frequency, gain, first, second, right_half=False):
    s = 2j * math.pi * frequency
    pole = (1 - s / (2 * math.pi * first)) if right_half else (1 + s / (2 * math.pi * first))
    return gain / (pole * (1 + s / (2 * math.pi * second)))


def solve_crossover(gain, first, second):
    """Unit magnitude of gain / ((1 + jf/first)(1 + jf/second)), by bisection of log f."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if gain / math.sqrt((1 + (middle / first) ** 2) * (1 + (middle / second) ** 2)) > 1:
            low = middle
        else:
            high = middle
    return middle


FREQUENCY = np.logspace(-1, 9, 2001)


# margin against hand calculations

@pytest.mark.parametrize("gain, first, second", [(1000, 1e3, 1e6), (1000, 1e3, 1e5), (100, 1e4, 1e4)])
def test_margin_of_two_poles_by_hand(gain, first, second):
    found = loops.margin(FREQUENCY, two_poles(FREQUENCY, gain, first, second))
    crossover = solve_crossover(gain, first, second)
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(margin, abs=0.5)
    assert found.low_gain == pytest.approx(gain, rel=1e-3)


def test_margin_is_lower_for_the_closer_pole_in_both_orders():
    near = loops.margin(FREQUENCY, two_poles(FREQUENCY, 1000, 1e3, 1e5))
    far = loops.margin(FREQUENCY, two_poles(FREQUENCY, 1000, 1e3, 1e7))
    assert near.phase_margin_deg < far.phase_margin_deg
    swapped = loops.margin(FREQUENCY, two_poles(FREQUENCY, 1000, 1e5, 1e3))
    assert swapped.phase_margin_deg == pytest.approx(near.phase_margin_deg, abs=1e-6)


def test_margin_with_a_right_half_plane_pole():
    # gain / ((1 - s/p1)(1 + s/p2)): the phase rises by atan(f/p1) and falls by atan(f/p2)
    loop = two_poles(FREQUENCY, 1000, 1e3, 1e5, right_half=True)
    found = loops.margin(FREQUENCY, loop)
    crossover = solve_crossover(1000, 1e3, 1e5)
    angle = math.degrees(math.atan(crossover / 1e3) - math.atan(crossover / 1e5))
    assert found.crossover_hz == pytest.approx(crossover, rel=0.01)
    assert found.phase_margin_deg == pytest.approx(angle - 180, abs=0.5)
    assert found.phase_margin_deg < 0


@pytest.mark.parametrize("damage, message", [
    ("negative", "not positive"), ("small", "never crosses"), ("high", "still"), ("nan", "not finite"),
    ("short", "three or more"), ("order", "do not rise"),
])
def test_margin_refuses_a_loop_it_cannot_judge(damage, message):
    frequency, loop = FREQUENCY.copy(), two_poles(FREQUENCY, 1000, 1e3, 1e6)
    if damage == "negative":
        loop = -loop
    if damage == "small":
        loop = loop / 2000
    if damage == "high":
        frequency, loop = frequency[:300], loop[:300]
    if damage == "nan":
        loop[5] = np.nan
    if damage == "short":
        frequency, loop = frequency[:2], loop[:2]
    if damage == "order":
        frequency = frequency[::-1]
    with pytest.raises(loops.LoopError, match=message):
        loops.margin(frequency, loop)


# the deck's injections against a circuit whose loop gain is known

STAND_IN = """.subckt lpf_bias ibias en vbc vbn vdd vss
rib ibias vbc 1
rbc vbc vss 1meg
rbn vbn vss 1meg
.ends lpf_bias
.subckt gm_ota inp inn out vbc vbn en vdd vss
vprobe1 o1 g1 dc 0 ac 0
vprobe2 o2 g2 dc 0 ac 0
iprobe1 vss g1 dc 0 ac 0
iprobe2 vss g2 dc 0 ac 0
rg1 g1 vss 1e12
rg2 g2 vss 1e12
ga1 d1 vss g1 vss 1e-5
ga2 d2 vss g2 vss 1e-5
rd1 d1 vss 1e6
rd2 d2 vss 1e6
cd1 d1 vss 1e-13
cd2 d2 vss 1e-13
gb1 vss o1 d1 vss {gb1}
gb2 vss o2 d2 vss 1e-5
ro1 o1 vss 1e6
ro2 o2 vss 1e6
co1 o1 vss 1e-12
co2 o2 vss 1e-12
.ends gm_ota"""


@pytest.mark.parametrize("mode", ["dm", "cm"])
def test_deck_measures_a_known_loop(tmp_path, mode):
    corner = relations.Corner("tt", "tt", 1.4, 27)
    text = loops.deck(STAND_IN.replace("{gb1}", "1e-5"), corner, 5e-9, mode).replace("{vcm}", "0.2")
    spice.run(text, tmp_path / mode)
    frequency, loop = loops.read_loop(tmp_path / mode / "loop.txt")

    # T = (gm R)^2 / ((1 + s R C_o)(1 + s R C_d)): 100 with poles at 159 kHz and 1.59 MHz
    expected = two_poles(frequency, 100.0, 1 / (2 * math.pi * 1e-6), 1 / (2 * math.pi * 1e-7))
    assert np.allclose(loop, expected, rtol=1e-3)
    found = loops.margin(frequency, loop)
    assert found.crossover_hz == pytest.approx(solve_crossover(100.0, 159155, 1591549), rel=0.01)


def test_deck_separates_the_modes(tmp_path):
    # a coupling from one half into the other adds to the common-mode return ratio and takes from the
    # differential one
    corner = relations.Corner("tt", "tt", 1.4, 27)
    coupled = STAND_IN.replace("{gb1}", "1e-5").replace("gb2 vss o2 d2 vss 1e-5",
                                                         "gb2 vss o2 d2 vss 1e-5\ngx vss o2 d1 vss 5e-6")
    results = {}
    for mode in loops.MODES:
        text = loops.deck(coupled, corner, 5e-9, mode).replace("{vcm}", "0.2")
        spice.run(text, tmp_path / mode)
        frequency, loop = loops.read_loop(tmp_path / mode / "loop.txt")
        results[mode] = abs(loop[0])
    assert results["cm"] > results["dm"]


def test_missing_or_garbled_loop_file_fails(tmp_path):
    with pytest.raises(loops.LoopError, match="wrote no"):
        loops.read_loop(tmp_path / "loop.txt")
    (tmp_path / "loop.txt").write_text("1 2 3\n4 5\n")
    with pytest.raises(loops.LoopError):
        loops.read_loop(tmp_path / "loop.txt")
    with pytest.raises(loops.LoopError, match="mode"):
        loops.deck("", relations.Corner("tt", "tt", 1.4, 27), 5e-9, "both")


# the design at both ends of the tuning range

@pytest.fixture(scope="module")
def design_loops():
    rows = loops.run(SIZING, LIMITS, jobs=2)
    return {(name, end, mode): result for name, end, current, mode, result in rows}


POINTS = [(name, end, mode) for name in loops.CORNERS for end in ("lo", "hi") for mode in loops.MODES]


@pytest.mark.parametrize("name, end, mode", POINTS)
def test_phase_margin(design_loops, name, end, mode):
    assert design_loops[(name, end, mode)].phase_margin_deg >= loops.target(name)


# listed misses: at ibias_lo the differential loop crosses over below 10 fc, because the conveyor's gain
# g_m3 / g_ds of the triode pair is about V_DS0 / (n kT/q), below one there (figures of boxtune loops, tt 3.6,
# ss_cold 4.4, ff_hot 2.9 fc)
CROSSOVER_MISSES = {("tt", "lo", "dm"), ("ss_cold", "lo", "dm"), ("ff_hot", "lo", "dm")}


@pytest.mark.parametrize("name, end, mode", [
    pytest.param(*point, marks=pytest.mark.xfail(strict=True, reason="listed miss: differential crossover below "
                                                                       "10 fc at ibias_lo"))
    if point in CROSSOVER_MISSES else point for point in POINTS])
def test_crossover_is_ten_cutoffs_or_more(design_loops, name, end, mode):
    committed = sizing.load(SIZING)
    fc = committed["corner"][name][f"fc_ibias_{end}_khz"] * 1e3
    assert design_loops[(name, end, mode)].crossover_hz >= 10 * fc
