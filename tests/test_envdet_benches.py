import re
from pathlib import Path

import pytest

from boxtune import render, sizing

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    out = tmp_path_factory.mktemp("benches")
    return {path.name: path.read_text() for path in render.benches(SIZING, out)}


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("netlist")
    return {path.name: path.read_text() for path in render.netlist(SIZING, out)}["envdet.spice"]


def test_envdet_instances_are_unique_and_stacks_chain(netlist):
    names = re.findall(r"^(x\S+)", netlist, re.M)
    assert len(names) == len(set(names)) > 100
    assert re.search(r"^\.subckt envdet rf out ied en vdd vss$", netlist, re.M)
    stack = [line.split()[1:4] for line in netlist.splitlines() if line.startswith("xmq_0_")]
    assert [s[0] for s in stack] == ["vbk", "mq_0_1", "mq_0_2", "mq_0_3"]
    assert [s[2] for s in stack] == ["mq_0_1", "mq_0_2", "mq_0_3", "vdd"]
    committed = sizing.load(SIZING)["envdet"]
    assert f"xcin_m nm sd sky130_fd_pr__cap_mim_m3_1 w={committed['CIN']['w']} " in netlist


def test_dc_deck_reads_the_level_against_the_sizing(decks):
    committed = sizing.load(SIZING)
    deck = decks["dc.sp"]
    assert deck.splitlines()[0].startswith("* ")
    assert f"let level_mv = (v(out) - {committed['filter']['vcm']}) * 1e3" in deck
    assert re.search(r"^iied vdd ied dc 4e-08$", deck, re.M)
    assert len(re.findall(r"^xload_\d sload out sload sload sky130_fd_pr__pfet_01v8_lvt w=1 l=9", deck, re.M)) == 2


def test_rf_deck_keeps_the_carrier_budget_and_phase(decks):
    deck = decks["rf.sp"]
    period, t_small, t_large, t_stop = render.rf_times()
    assert t_stop / period <= 2e4
    assert (t_large - t_small) / period == pytest.approx(round((t_large - t_small) / period), abs=1e-6)
    small = re.search(r"^vsmall rf mid dc 0 ac 1 sin\(0 (\S+) (\S+) (\S+)\)$", deck, re.M)
    large = re.search(r"^vlarge mid 0 dc 0 sin\(0 (\S+) (\S+) (\S+)\)$", deck, re.M)
    assert float(small[1]) + float(large[1]) == pytest.approx(0.1)
    assert float(small[2]) == float(large[2]) == pytest.approx(433.92e6)
    assert float(small[3]) == pytest.approx(t_small) and float(large[3]) == pytest.approx(t_large)
    step = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
    assert float(step[1]) == float(step[3]) == pytest.approx(period / 16, rel=1e-5)
    assert "print period t_small t_large t_stop a_small a_large" in deck
    assert "wrdata rf.txt v(out)" in deck


def test_decks_need_the_detector(tmp_path):
    committed = sizing.load(SIZING)
    del committed["envdet"]
    with pytest.raises(sizing.DesignError):
        render.dc_text(committed, SIZING)
