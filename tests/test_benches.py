import math
import re
from pathlib import Path

import pytest

from boxtune import render, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"


def test_tuning_points_are_log_spaced_with_both_ends():
    points = render.tuning_points(4e-9, 120e-9, 5)
    assert points[0] == pytest.approx(4e-9) and points[-1] == pytest.approx(120e-9)
    ratios = [b / a for a, b in zip(points, points[1:])]
    assert ratios == pytest.approx([30 ** 0.25] * 4)
    for low, high, count in ((120e-9, 4e-9, 5), (4e-9, 4e-9, 5), (0.0, 1e-9, 5), (4e-9, 120e-9, 1)):
        with pytest.raises(ValueError):
            render.tuning_points(low, high, count)


@pytest.fixture(scope="module")
def gm_deck(tmp_path_factory):
    out = tmp_path_factory.mktemp("benches")
    paths = {path.name: path for path in render.benches(SIZING, out)}
    assert set(paths) == {"gm.sp", "look.sp", "tune.sp", "thd.sp", "noise.sp", "settle.sp", "powerup.sp", "dc.sp", "rf.sp"}
    return paths["gm.sp"].read_text()


@pytest.fixture(scope="module")
def look_deck(tmp_path_factory):
    out = tmp_path_factory.mktemp("look")
    return {path.name: path for path in render.benches(SIZING, out)}["look.sp"].read_text()


def test_look_deck_loads_the_output_and_spans_the_range(look_deck):
    committed = sizing.load(SIZING)
    assert look_deck.splitlines()[0].startswith("* ")
    assert re.search(r"^cload vout 0 0\.5p$", look_deck, re.M)
    currents = [float(value) for value in re.findall(r"^alter iref dc = (\S+)$", look_deck, re.M)]
    assert currents == pytest.approx([committed["filter"]["ibias_lo_na"] * 1e-9,
                                      committed["filter"]["ibias_hi_na"] * 1e-9], rel=1e-5)
    assert re.search(r"^xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt", look_deck, re.M)
    assert "meas ac gain_lo_db find gain at=10" in look_deck


def test_gm_deck_spans_the_datasheet_range(gm_deck):
    committed = sizing.load(SIZING)
    currents = [float(value) for value in re.findall(r"^alter iref dc = (\S+)$", gm_deck, re.M)]
    points, offset, steps = currents[:render.GM_POINTS], currents[render.GM_POINTS], currents[render.GM_POINTS + 1:]
    assert points[0] == pytest.approx(committed["filter"]["ibias_lo_na"] * 1e-9, rel=1e-5)
    assert points[-1] == pytest.approx(committed["filter"]["ibias_hi_na"] * 1e-9, rel=1e-5)
    assert offset == pytest.approx(committed["corner"]["tt"]["ibias_1khz_na"] * 1e-9, rel=1e-5)
    assert steps == [points[0], points[-1]]


def test_gm_deck_prints_the_offset_point_once(gm_deck):
    committed = sizing.load(SIZING)
    assert gm_deck.count("print iout_1khz_na\n") == 1 and gm_deck.count("print gm_1khz_ns\n") == 1

    # the current from an op, then Gm from the ac at the bench's frequency
    block = re.search(r"^alter iref dc = (\S+)\nop\nlet iout_1khz_na = i\(vout\) \* 1e9\nprint iout_1khz_na\n"
                      r"ac lin 1 (\S+) (\S+)\nlet gm_1khz_ns = real\(i\(vout\)\) \* 1e9\nprint gm_1khz_ns$", gm_deck, re.M)
    assert block, "no op and ac at the 1 kHz point"
    assert float(block[1]) == pytest.approx(committed["corner"]["tt"]["ibias_1khz_na"] * 1e-9, rel=1e-5)
    assert float(block[2]) == float(block[3]) == render.AC_HZ


def test_gm_deck_refuses_a_sizing_without_the_1khz_current():
    committed = sizing.load(SIZING)
    assert float(render.offset_point(committed, "SIZING")) == pytest.approx(
        committed["corner"]["tt"]["ibias_1khz_na"] * 1e-9, rel=1e-5)
    for broken in ({}, {"tt": {}}, {"tt": {"ibias_1khz_na": 0.0}}, {"tt": {"ibias_1khz_na": "x"}}):
        committed["corner"] = broken
        with pytest.raises(sizing.DesignError, match="no 1 kHz current at corner tt"):
            render.offset_point(committed, "SIZING")


def test_gm_deck_is_a_plain_deck_with_a_transistor_source(gm_deck):
    lines = gm_deck.splitlines()
    assert lines[0].startswith("* ")
    assert lines[-1] == ".end"
    assert re.search(r"^vdd vdd 0 \{vdd\}$", gm_deck, re.M)
    assert re.search(r"^xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt", gm_deck, re.M)
    assert not re.search(r"^i\w* \S+ ib\b", gm_deck, re.M), "no ideal source may drive the tuning pin"
    assert not re.search(r"\bm=", gm_deck)
    assert gm_deck.count("wrdata step_") == 2


def test_step_is_the_datasheet_size(gm_deck):
    pulses = re.findall(r"pulse\(0 (\S+)m|\[ 0 (\S+)m", gm_deck)
    assert {float(a or b) for a, b in pulses} == {render.STEP_MV}


@pytest.fixture(scope="module")
def tune_deck(tmp_path_factory):
    out = tmp_path_factory.mktemp("tune")
    return {path.name: path for path in render.benches(SIZING, out)}["tune.sp"].read_text()


def test_tune_deck_is_a_plain_deck_with_a_transistor_source(tune_deck):
    lines = tune_deck.splitlines()
    assert lines[0].startswith("* ") and lines[-1] == ".end"
    assert re.search(r"^vdd vdd 0 \{vdd\}$", tune_deck, re.M)
    assert re.search(r"^cload vout 0 0\.5p$", tune_deck, re.M)
    assert re.search(r"^xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt", tune_deck, re.M)
    assert re.search(r"^vib ibs ibias 0$", tune_deck, re.M)
    assert not re.search(r"^[ib]\w* \S+ ibias\b", tune_deck, re.M), "no ideal source may drive the tuning pin"
    assert not re.search(r"\bm=", tune_deck)


def test_tune_reference_spans_the_datasheet_range(tune_deck):
    committed = sizing.load(SIZING)
    low, high = committed["filter"]["ibias_lo_na"] * 1e-9, committed["filter"]["ibias_hi_na"] * 1e-9
    scale, span = re.search(r"^biref ref 0 i = (\S+) \* exp\(v\(lx\) \* (\S+)\)$", tune_deck, re.M).groups()
    assert float(scale) == pytest.approx(low, rel=1e-5)
    assert float(scale) * math.exp(float(span)) == pytest.approx(high, rel=1e-6)

    # the pin-current sweep brackets both ends, which the deck finds at the pin
    start, stop, step = map(float, re.search(r"^dc vlx (\S+) (\S+) (\S+)$", tune_deck, re.M).groups())
    assert start < 0 < 1 < stop and step > 0
    ends = [float(value) for value in re.findall(r"^meas dc lx_(?:lo|hi) when lnib=(\S+) cross=1$", tune_deck, re.M)]
    assert ends == pytest.approx([math.log(low), math.log(high)], rel=1e-7)


def test_tune_searches_both_band_ends_with_a_fixed_count(tune_deck):
    targets = sorted({float(value) for value in re.findall(r"^let g = \(\$lnfc_(?:lo|hi)\) - (\S+)$", tune_deck, re.M)})
    assert targets == pytest.approx([math.log(1e3), math.log(1e4)], rel=1e-7)
    assert tune_deck.count(f"repeat {render.TUNE['steps']}\n") == 2
    assert re.search(rf"^repeat {render.TUNE['interior']}$", tune_deck, re.M)
    assert re.search(rf"^repeat {render.TUNE['interior'] + 2}$", tune_deck, re.M)
    assert "optran 0 0 0 20u 5m 0" in tune_deck

    # the two range ends, one step of each search and one band point, and the two written responses
    assert tune_deck.count("ac dec 100 1 10meg\n") == 7
    assert tune_deck.count("meas ac g10 find gain at=10\n") == 5


def test_tune_writes_the_response_at_both_band_ends_after_every_print(tune_deck):
    records = re.findall(r"^alter vlx dc = \$lx_(\w+)\nac dec 100 1 10meg\nwrdata (\S+) v\(vout\)$", tune_deck, re.M)
    assert records == [("1k", "response_1k.txt"), ("10k", "response_10k.txt")]
    assert tune_deck.index("wrdata response_1k.txt") > tune_deck.rindex("print ")


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("decks")
    return {path.name: path.read_text() for path in render.benches(SIZING, out)}


@pytest.mark.parametrize("name", ["thd.sp", "noise.sp", "settle.sp", "powerup.sp"])
def test_thd_and_noise_find_the_band_ends_as_the_tune_bench_does(decks, name):
    deck = decks[name]
    assert deck.splitlines()[0].startswith("* ") and deck.splitlines()[-1] == ".end"
    assert re.search(r"^xmpo ibs ref vdd vdd sky130_fd_pr__pfet_01v8_lvt", deck, re.M)
    assert not re.search(r"^[ib]\w* \S+ ibias\b", deck, re.M), "no ideal source may drive the tuning pin"

    # one piece of code renders the search of every bench
    search = decks["tune.sp"][decks["tune.sp"].index("optran"):decks["tune.sp"].index("* band points")]
    assert search.strip() in deck


def test_thd_sine_runs_whole_periods_at_a_fifth_of_each_band_end(decks):
    deck = decks["thd.sp"]
    sines = re.findall(r"^alter @vin\[sin\] = \[ (\S+) (\S+) (\S+) 0 0 0 \]$", deck, re.M)
    committed = sizing.load(SIZING)
    assert [tuple(map(float, sine)) for sine in sines] == [(committed["filter"]["vcm"], 0.1, 200.0),
                                                            (committed["filter"]["vcm"], 0.1, 2000.0)]
    for (step, stop, start, limit), hz in zip(re.findall(r"^tran (\S+) (\S+) (\S+) (\S+)$", deck, re.M), (200, 2000)):
        assert float(stop) * hz == pytest.approx(render.THD["periods"])
        assert float(step) == float(limit) and float(step) * hz == pytest.approx(1 / render.THD["steps_per_period"])
        assert float(stop) - float(start) > 2 * render.THD["window"] / hz
    assert deck.count("wrdata thd_") == 2 and deck.count("fourier ") == 2


def test_noise_runs_from_10_hz_to_ten_times_each_band_end(decks):
    found = re.findall(r"^noise v\(vout\) vin dec (\d+) (\S+) (\S+)$", decks["noise.sp"], re.M)
    assert [(float(start), float(stop)) for _, start, stop in found] == [(10.0, 1e4), (10.0, 1e5)]
    assert decks["noise.sp"].count("print out_uvrms") == 2


def test_tune_deck_refuses_a_sizing_without_a_range():
    committed = sizing.load(SIZING)
    committed["filter"]["ibias_hi_na"] = committed["filter"]["ibias_lo_na"]
    with pytest.raises(sizing.DesignError, match="no tuning range"):
        render.tune_text(committed, "SIZING")


def test_missing_or_garbled_sizing_is_refused(tmp_path):
    with pytest.raises(sizing.DesignError):
        render.benches(tmp_path / "none.toml", tmp_path)
    (tmp_path / "garbled.toml").write_text("[filter\nvcm = 0.2\n")
    with pytest.raises(sizing.DesignError):
        render.benches(tmp_path / "garbled.toml", tmp_path)


def test_settle_deck_raises_en_after_its_hold_at_both_band_points(decks):
    deck = decks["settle.sp"]
    edges = re.findall(r"^alter @ven\[pwl\] = \[ 0 0 (\S+) 0 (\S+) \$level \]$", deck, re.M)
    assert edges == [("50u", "50.1u")] * 2
    assert re.findall(r"^alter vlx dc = \$lx_(\w+)$", deck, re.M)[-3:] == ["10k", "1k", "10k"]
    assert re.findall(r"^wrdata (\S+) v\(vout\)$", deck, re.M) == ["settle.txt", "settle_1k.txt", "disable.txt"]
    assert re.findall(r"^tran (\S+) (\S+) 0 \S+$", deck, re.M) == [("0.5u", "1.5m")] * 2 + [("2n", "20u")]

    # the off current is the second point of a DC sweep, after the lead-in that carries the transient's currents
    off = deck[deck.index("alter @ven[pwl] = [ 0 0 1 0 ]"):]
    assert "dc vlx $&lead $&past 0.05" in off and "let past = $lx_10k + 0.0125" in off
    assert "let idd_off_na = idd[1]" in off

    # en falls last, at the 10 kHz point, from its en-high operating point; the fall is judged against the en-high
    # value of that point
    fall = deck[deck.index("print idd_off_na"):]
    assert re.findall(r"^alter @ven\[pwl\] = \[ 0 \$level (\S+) \$level (\S+) 0 \]$", fall, re.M) == [("2u", "2.1u")]
    assert "alter vlx dc = $lx_10k" in fall and "print t_disable" in fall
    (ten,) = [point for point in render.SETTLE["points"] if point["khz"] == render.SETTLE["fall"]["khz"]]
    assert render.SETTLE["fall"]["vhigh"] == ten["vfinal"] and ten["tag"] == "10k"


def test_powerup_deck_ramps_supply_and_en_together(decks):
    deck = decks["powerup.sp"]
    vdd = re.findall(r"^alter @vdd\[pwl\] = \[ 0 0 (\S+) \$level \]$", deck, re.M)
    en = re.findall(r"^alter @ven\[pwl\] = \[ 0 0 (\S+) \$level \]$", deck, re.M)
    assert vdd == en == ["20u", "2m"]
    assert re.findall(r"^tran \S+ (\S+) 0 \S+$", deck, re.M) == ["1.52m", "3.5m"]

