from pathlib import Path

import numpy as np
import pytest

from boxtune import crossings, datasheet, relations, render, sizing, spice
from boxtune.post import tune

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    """The run folder of the tune deck on the schematic at the typical corner."""
    committed = sizing.load(SIZING)
    cells = render.lpf_biquad(committed, SIZING)
    corner = relations.Corner("tt", "tt", 1.40, 27)
    text = crossings.deck(cells, render.tune_text(committed, SIZING), corner)
    path = tmp_path_factory.mktemp("tune") / "tt"
    spice.run(text, path)
    return path


@pytest.fixture(scope="module")
def log(folder):
    return (folder / "deck.log").read_text()


def test_band_reaches_both_ends_within_the_search_tolerance(log):
    found = tune.read_band(log)
    assert found["fc_khz"][0] == pytest.approx(1.0, rel=tune.BAND_TOLERANCE)
    assert found["fc_khz"][-1] == pytest.approx(10.0, rel=tune.BAND_TOLERANCE)
    assert found["fc_khz"] == sorted(found["fc_khz"]) and found["ibias_na"] == sorted(found["ibias_na"])


def test_band_points_are_evenly_spaced_in_log_ibias(log):
    # the points are even in the reference, and the mirror's ratio moves little over one step
    ibias = tune.read_band(log)["ibias_na"]
    steps = [later / earlier for earlier, later in zip(ibias, ibias[1:])]
    assert max(steps) / min(steps) == pytest.approx(1.0, abs=0.01)


def test_figures_of_every_band_point(log):
    values = spice.printed(log, ["gain_db", "idd_ua", "notch_db", "offset_mv", "ibias_1khz_na", "ibias_na"])
    assert all(len(values[name]) == tune.BAND_POINTS for name in ("gain_db", "idd_ua", "notch_db", "offset_mv"))
    assert values["ibias_1khz_na"] == [values["ibias_na"][0]]
    assert all(-0.5 < value < 0 for value in values["gain_db"])
    assert values["idd_ua"] == sorted(values["idd_ua"])

    # the supply draws some tens of times the tuning current, which it includes
    ratios = [idd * 1e3 / ibias for idd, ibias in zip(values["idd_ua"], values["ibias_na"])]
    assert all(20 < ratio < 60 for ratio in ratios)


def test_the_law_and_the_state_check(log):
    ((name, value),) = tune.figures(tune.read_band(log))
    assert name == "linearity_pct" and 0 < value < 10


def test_written_responses_fall_3_db_at_the_printed_band_ends(folder, log):
    fc = tune.read_band(log)["fc_khz"]
    for response, khz in zip(render.RESPONSES, (fc[0], fc[-1])):
        hz, vout = datasheet.read_response(folder / response["record"])
        gain = 20 * np.log10(np.abs(vout))
        assert datasheet.cutoff_hz(hz, gain, float(render.TUNE["gain_hz"])) == pytest.approx(
            khz * 1e3, rel=datasheet.RESPONSE_AGREES)


def test_a_target_outside_the_range_leaves_the_nearer_end_and_fails_the_law(tmp_path):
    # a range cut at 40 nA holds the 1 kHz point but not the 10 kHz one
    committed = sizing.load(SIZING)
    committed["filter"]["ibias_hi_na"] = 40.0
    cells = render.lpf_biquad(committed, SIZING)
    corner = relations.Corner("tt", "tt", 1.40, 27)
    text = spice.run(crossings.deck(cells, render.tune_text(committed, SIZING), corner), tmp_path / "tt")
    found = tune.read_band(text)
    (fc_hi,) = spice.printed(text, ["fc_hi_khz"])["fc_hi_khz"]
    assert fc_hi < 10 and found["fc_khz"][-1] == pytest.approx(fc_hi, rel=1e-5)
    assert found["fc_khz"][0] == pytest.approx(1.0, rel=tune.BAND_TOLERANCE)
    assert tune.figures(found) == [("linearity_pct", tune.UNREACHED_PCT)]
