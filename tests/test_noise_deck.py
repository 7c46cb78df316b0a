import math
from pathlib import Path

import pytest

from boxtune import contributions, noise, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"

# the plan's budget at the 1 kHz point: the triode pair and the TIA, whose noise (V_ov - V_DS0) / V_DS0 multiplies
BUDGET_UVRMS = 350.0

# the model may miss the bench by this much; a factor of 2 lies well outside it
MODEL_TOLERANCE = 0.25


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    """The noise bench on the schematic at tt, with every generator's contribution at both band points."""
    committed = sizing.load(SIZING)
    corner = sizing.corner_of(ROOT / "signoff" / "biquad.limits.toml", "tt")
    return contributions.measure(committed, SIZING, corner, tmp_path_factory.mktemp("noise") / "tt")


def test_output_noise_lies_within_a_factor_of_two_of_the_plan(bench):
    at_1khz, at_10khz = bench
    assert BUDGET_UVRMS / 2 < at_1khz.rms() < 2 * BUDGET_UVRMS
    assert at_10khz.rms() < at_1khz.rms()


def test_the_tia_dominates_the_triode_pair(bench):
    at_1khz = bench[0]
    tia = math.sqrt(sum(at_1khz.rms(group) ** 2 for group in ("TIA inputs", "TIA loads", "TIA folds")))
    output = math.sqrt(sum(at_1khz.rms(group) ** 2 for group in ("conveyors", "output copies")))
    assert tia > 2 * at_1khz.rms("pair") and tia > output

    # contributions add in quadrature to the total
    assert math.sqrt(sum(at_1khz.rms(group) ** 2 for group in at_1khz.groups())) == pytest.approx(at_1khz.rms(),
                                                                                                   rel=1e-6)


def test_the_sizing_predicts_the_bench_at_tt(bench):
    committed = sizing.load(SIZING)
    for measured, tag in zip(bench, ("1khz", "10khz")):
        predicted = committed["corner"]["tt"][f"noise_{tag}_uvrms"]
        assert predicted == pytest.approx(measured.rms(), rel=MODEL_TOLERANCE), tag


def test_the_model_holds_the_tia_inputs_and_the_output_copies(bench):
    committed = sizing.load(SIZING)
    for group in ("TIA inputs", "output copies"):
        thermal, flicker = committed["noise"]["tt_1khz"][group]
        assert math.hypot(thermal, flicker) == pytest.approx(bench[0].rms(group), rel=MODEL_TOLERANCE), group
    assert set(committed["noise"]["tt_1khz"]) == set(noise.GROUPS)
