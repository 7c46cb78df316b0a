import math
import re
from collections import defaultdict
from pathlib import Path

import pytest

from boxtune import crossings, relations, render, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"

# the plan's budget at the 1 kHz point: the triode pair and the TIA, whose noise (V_ov - V_DS0) / V_DS0 multiplies
BUDGET_UVRMS = 350.0

GROUPS = {
    "pair": {"xm1", "xm2"},
    "tia": {"xma", "xmb", "xmc", "xmsa", "xmsb", "xmsc", "xmka", "xmkb", "xmkc1", "xmkc2", "xmda", "xmdb", "xmna",
            "xmnb", "xmntail", "xmnl", "xmpl"},
    "conveyors and output": {"xm3", "xm4", "xm5", "xm6", "xm7", "xm8", "xm7k", "xm8k"},
}


@pytest.fixture(scope="module")
def contributions(tmp_path_factory):
    """The noise bench on the schematic at tt, with every device's integrated output noise at the 1 kHz point."""
    committed = sizing.load(SIZING)
    cells = render.lpf_biquad(committed, SIZING)
    text = render.noise_text(committed, SIZING)
    first = re.search(r"^noise v\(vout\) vin dec \d+ \S+ \S+$", text, re.M)[0]
    text = text.replace(first, f"{first} 1\nwrite contributions.raw all", 1)
    folder = tmp_path_factory.mktemp("noise") / "tt"
    log = spice.run(crossings.deck(cells, text, relations.Corner("tt", "tt", 1.40, 27)), folder)
    vectors = spice.read_raw(folder / "contributions.raw")
    grouped = defaultdict(float)
    for name, value in vectors.items():
        match = re.fullmatch(r"v\(onoise_total\.m\.xdut\.\w+\.(x\w+?)_\d+(?:_\d+)?\.msky130_fd_pr__\w+\)", name)
        if match:
            group = next((key for key, members in GROUPS.items() if match[1] in members), "rest")
            grouped[group] += value[0] ** 2
    return (spice.printed(log, ["out_uvrms"])["out_uvrms"],
            {key: math.sqrt(value) * 1e6 for key, value in grouped.items()})


def test_output_noise_lies_within_a_factor_of_two_of_the_plan(contributions):
    (at_1khz, at_10khz), _ = contributions
    assert BUDGET_UVRMS / 2 < at_1khz < 2 * BUDGET_UVRMS
    assert at_10khz < at_1khz


def test_the_tia_dominates_the_triode_pair(contributions):
    (at_1khz, _), grouped = contributions
    assert grouped["tia"] > 2 * grouped["pair"] and grouped["tia"] > grouped["conveyors and output"]

    # contributions add in quadrature to the total
    assert math.sqrt(sum(value ** 2 for value in grouped.values())) == pytest.approx(at_1khz, rel=0.01)
