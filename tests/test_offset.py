import math
import re
from pathlib import Path

import pytest

from boxtune import offset, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
LOG = (ROOT / "tests" / "cases" / "offset_log.txt").read_text()
GROUPS = {"MA": {"model": "nfet_01v8_lvt", "w": 9, "l": 8, "units": 2},
          "MSA": {"model": "pfet_01v8_lvt", "w": 18.8, "l": 20, "units": 1, "stack": 2},
          "M7": {"model": "pfet_01v8_lvt", "w": 6, "l": 4, "units": 2}}


# parser on a hand-written log

def test_contributors_by_hand():
    found = offset.contributors(LOG, GROUPS, "1khz", 7.4958e-9)
    terms = {term.device: term for term in found.terms}

    # Gm = 50 pA / 1 mV, and i(vout) of -50 pA is -1 mV at the input
    assert found.gm == pytest.approx(50e-9)
    assert found.offset == pytest.approx(-1e-3)
    assert found.vsd_diff == pytest.approx(4.33e-10)
    assert found.vsd_mean == pytest.approx(13.2e-3)
    assert found.measured == pytest.approx(7.6e-9)

    # MA moves i(vout) by 700 pA, MSA by -550 pA, M7 by 210 pA
    assert terms["MA"].to_vsd == pytest.approx(1.0) and terms["MA"].to_input == pytest.approx(14.0)
    assert terms["MSA"].to_vsd == pytest.approx(-0.8) and terms["MSA"].to_input == pytest.approx(-11.0)
    assert terms["M7"].to_vsd == pytest.approx(0.0, abs=1e-9) and terms["M7"].to_input == pytest.approx(4.2)
    assert terms["MA"].input == pytest.approx(14.0 * 0.45467e-3, rel=1e-4)
    assert terms["MSA"].vsd == pytest.approx(-0.8 * 0.39712e-3, rel=1e-4)
    assert terms["M7"].input == pytest.approx(4.2 * 1.57184e-3, rel=1e-4)
    assert found.input_sigma == pytest.approx(math.hypot(6.36538e-3, 4.36832e-3, 6.60173e-3), rel=1e-4)
    assert found.vsd_sigma == pytest.approx(math.hypot(0.45467e-3, 0.31770e-3), rel=1e-4)


@pytest.mark.parametrize("damage", ["truncated", "garbled", "blank", "repeated", "unknown device"])
def test_broken_log_fails(damage):
    text, groups = LOG, dict(GROUPS)
    if damage == "truncated":
        text = LOG[:LOG.index("iout_m7")]
    if damage == "garbled":
        text = LOG.replace("iout_ma = 6.500000000e-10", "iout_ma = 6.5000x0e-10")
    if damage == "blank":
        text = LOG.replace("dvsd_input = -3.4500000000e-07", "dvsd_input =")
    if damage == "repeated":
        text = LOG + "iout_msa = -6.000000000e-10\n"
    if damage == "unknown device":
        groups["MB"] = GROUPS["MA"]
    with pytest.raises(offset.OffsetError):
        offset.contributors(text, groups)


def test_pelgrom_weighting_by_hand():
    assert offset.sigma_vt(GROUPS["MA"]) * 1e3 == pytest.approx(5.456 / math.sqrt(144), abs=1e-4)
    assert offset.sigma_vt(GROUPS["MA"]) * 1e3 == pytest.approx(0.4547, abs=1e-4)
    assert offset.sigma_vt(GROUPS["MSA"]) * 1e3 == pytest.approx(10.89 / math.sqrt(752))


# deck

@pytest.fixture(scope="module")
def committed():
    return sizing.load(SIZING)


@pytest.fixture(scope="module")
def deck(committed):
    return offset.deck(committed, SIZING, sizing.corner_of(LIMITS, "tt"), 7.4958e-9)


def test_deck_has_one_source_a_mos_group(committed, deck):
    cell = committed["gm_ota"]
    groups = offset.devices(committed)
    assert {"RT", "CC1", "CC2"} & set(groups) == set() and "CS" in groups and "MA" in groups
    sources = re.findall(r"^vs_(\w+) gs_(\w+) (\w+) 0$", deck, re.M)
    assert sorted(name for name, _, _ in sources) == sorted(name.lower() for name in groups)
    assert all(name == node for name, node, _ in sources)
    body = deck[deck.index(".subckt gm_ota "):deck.index(".ends gm_ota")]
    for name in groups:
        units = re.findall(rf"^x{name.lower()}_\d+(?:_\d+)? \S+ (\S+) ", body, re.M)
        assert len(units) == cell[name]["units"] * cell[name].get("stack", 1)
        assert set(units) == {f"gs_{name.lower()}"}
        assert f"alter v.xdut.vs_{name.lower()} dc = 1m" in deck
    for name in ("rt", "cc1", "cc2"):
        assert f"vs_{name} " not in deck
    assert re.search(r"^xma_0 xa gs_ma t vss sky130_fd_pr__nfet_01v8_lvt w=9 l=8 nf=1$", deck, re.M)
    assert re.search(r"^vs_ma gs_ma d1 0$", deck, re.M)

    # the bias cell keeps its own gates
    assert re.search(r"^xmip_0 enb en vdd vdd ", deck, re.M)
    assert re.search(r"^\.lib \S+/sky130A/libs\.tech/combined/sky130\.lib\.spice tt$", deck, re.M)
    assert re.search(r"^\.temp 27(\.0)?$", deck, re.M) and re.search(r"^vdd vdd 0 1\.4$", deck, re.M)
    assert re.search(r"^vout out cm 0$", deck, re.M)
    assert f"vcm cm 0 {committed['filter']['vcm']:g}" in deck


def test_runner_fails_without_ngspice_or_in_time(monkeypatch, tmp_path, deck):
    with pytest.raises(offset.OffsetError, match="longer than"):
        offset.execute(deck, tmp_path / "slow", timeout=0.2)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(offset.OffsetError, match="not on PATH"):
        offset.execute(deck, tmp_path / "none")


# one run on the schematic, about 8 s

def test_schematic_at_1khz(committed, tmp_path):
    _, _, runs = offset.run(SIZING, LIMITS, tmp_path, points=("1khz",))
    terms = {term.device: term for term in runs[0].terms}
    assert abs(runs[0].gm) == pytest.approx(committed["filter"]["gm_1khz_ns"] * 1e-9, rel=0.2)
    assert 8 <= abs(terms["MA"].to_input) <= 20
    assert terms["MA"].to_input * terms["MB"].to_input < 0
