from pathlib import Path

import pytest

from boxtune import crossings, relations, render, sizing, spice
from boxtune.post import settle, tune

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
TT = relations.Corner("tt", "tt", 1.40, 27)

# a stand-in for a block that passes no signal: vout follows vin 100 dB down up to past the sweep, and the pin sinks
# the tuning current through a resistor
DEAD_BLOCK = """.subckt lpf_biquad vin vout ibias en vdd vss
rin vin vout 1g
rout vout vss 10k
rib ibias vss 1meg
ren en vss 1meg
.ends lpf_biquad"""

# the sweeps of the band benches end at 10 MHz, which stands for the cut-off of a block that has none
assert render.TUNE["stop_hz"] == "10meg"
STOP_KHZ = 10e3


def test_a_block_without_a_cut_off_never_settles_and_the_deck_goes_on(tmp_path):
    # the settle deck runs to its end without a failed measure; the search leaves the sweep's end as the cut-off at
    # both points, so neither point is reached and every figure reads as never settling
    committed = sizing.load(SIZING)
    folder = tmp_path / "tt"
    text = spice.run(crossings.deck(DEAD_BLOCK, render.settle_text(committed, SIZING), TT), folder)
    assert spice.printed(text, ["fc_khz"])["fc_khz"] == [pytest.approx(STOP_KHZ)] * 2
    assert settle.figures(folder, text, "settle") == [("settle_us", settle.NEVER_US),
                                                      ("settle_1khz_us", settle.NEVER_US),
                                                      ("disable_us", pytest.approx(18.0))]


@pytest.mark.xfail(strict=True, reason="listed miss of the tune deck: when the search leaves the same end of the "
                   "range for both band points, the deck's DC sweep of the band points has zero width and ngspice "
                   "stops with a syntax error, so a block without a cut-off gives no value in place of the "
                   "band's miss")
def test_the_tune_deck_reads_a_block_without_a_cut_off_as_a_band_not_reached(tmp_path):
    committed = sizing.load(SIZING)
    text = spice.run(crossings.deck(DEAD_BLOCK, render.tune_text(committed, SIZING), TT), tmp_path / "tt")
    assert spice.printed(text, ["fc_lo_khz", "fc_hi_khz"]) == {"fc_lo_khz": [pytest.approx(STOP_KHZ)],
                                                               "fc_hi_khz": [pytest.approx(STOP_KHZ)]}
    assert tune.figures(tune.read_band(text)) == [("linearity_pct", tune.UNREACHED_PCT)]
