from pathlib import Path

import pytest

from boxtune import crossings, kit, render, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
DESIGN = ROOT / "designs" / "wurx_lpf.toml"


LOW_ROW = crossings.Row("tuning_low", "tune.fc_lo_khz", high=1.0)
HIGH_ROW = crossings.Row("tuning_high", "tune.fc_hi_khz", low=10.0)
GAIN_ROW = crossings.Row("dc_gain", "tune.gain_db", low=-0.5, high=0.5)
NOTCH_ROW = crossings.Row("notch_depth", "tune.notch_db", low=40.0, stretch=True)
ROWS = [LOW_ROW, HIGH_ROW, GAIN_ROW, NOTCH_ROW]


def case(name, low=0.5, high=17.0, gain=(-0.3, -0.2), notch=(60.0,)):
    return crossings.Crossing(name, {"tune.fc_lo_khz": [low], "tune.fc_hi_khz": [high], "tune.gain_db": list(gain),
                                     "tune.notch_db": list(notch)})


@pytest.mark.parametrize("low, high, misses", [
    (0.999, 10.01, []),
    (1.001, 10.01, ["tuning_low"]),
    (0.999, 9.99, ["tuning_high"]),
    (1.001, 9.99, ["tuning_low", "tuning_high"]),
])
def test_misses_just_past_each_limit(low, high, misses):
    assert case("sf_cold_hl", low, high).misses(ROWS) == misses


@pytest.mark.parametrize("gain, missed", [((-0.499, 0.2), False), ((-0.501, 0.2), True), ((0.2, 0.501), True),
                                          ((0.501, 0.2), True), ((-0.2, 0.499), False)])
def test_a_row_with_two_limits_judges_every_value(gain, missed):
    assert ("dc_gain" in case("tt", gain=gain).misses(ROWS)) == missed


def test_a_stretch_row_past_its_limit_is_no_miss():
    assert case("tt", notch=(39.0,)).misses(ROWS) == []


@pytest.mark.parametrize("values, worst", [([0.4, 0.9], 0.9), ([0.9, 0.4], 0.9)])
def test_the_worst_value_of_a_row_with_a_max_in_both_orders(values, worst):
    assert LOW_ROW.worst(values) == worst


@pytest.mark.parametrize("values, worst", [([12.0, 10.5], 10.5), ([10.5, 12.0], 10.5)])
def test_the_worst_value_of_a_row_with_a_min_in_both_orders(values, worst):
    assert HIGH_ROW.worst(values) == worst


@pytest.mark.parametrize("values, worst", [([-0.3, 0.45], 0.45), ([0.45, -0.3], 0.45), ([-0.46, 0.45], -0.46)])
def test_the_worst_value_of_a_row_with_two_limits_is_the_nearest_to_either(values, worst):
    assert GAIN_ROW.worst(values) == worst


def test_no_value_to_judge_is_refused():
    with pytest.raises(crossings.CrossingError, match="no value"):
        LOW_ROW.worst([])
    with pytest.raises(crossings.CrossingError, match="holds no value of tune.fc_lo_khz"):
        crossings.Crossing("tt", {}).misses(ROWS)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_nearest_crossing_to_each_limit_in_both_orders(order):
    cases = {"a": case("a", low=0.9, high=17.0), "b": case("b", low=0.5, high=10.2)}
    found = {row.name: (name, margin) for row, name, _, margin in crossings.nearest([cases[key] for key in order],
                                                                                     ROWS)}
    assert found["tuning_low"] == ("a", pytest.approx(0.1))
    assert found["tuning_high"] == ("b", pytest.approx(0.2))


def test_rows_of_the_specification():
    rows = {row.name: row for row in crossings.read_rows(ROOT / "signoff" / "biquad.limits.toml")}
    # the mismatch row of the law runs with samples, which the crossings do not
    assert {"tuning_low", "tuning_high", "tuning_linearity_corners", "dc_gain", "thd", "supply_current",
            "enable_settling"} <= set(rows) and "tuning_linearity" not in rows
    assert rows["tuning_high"].low == 10.0 and rows["tuning_high"].high is None
    assert rows["off_current"].stretch and not rows["enable_settling"].stretch


def test_missing_garbled_or_limitless_rows_are_refused(tmp_path):
    with pytest.raises(crossings.CrossingError, match="no rows"):
        crossings.read_rows(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = 1\n")
    with pytest.raises(crossings.CrossingError, match="no rows"):
        crossings.read_rows(tmp_path / "garbled.toml")
    (tmp_path / "open.toml").write_text('[[spec]]\nname = "thd"\nfigure = "thd.thd_pct"\n')
    with pytest.raises(crossings.CrossingError, match="has no limit"):
        crossings.read_rows(tmp_path / "open.toml")
    (tmp_path / "other.toml").write_text('[[spec]]\nname = "noise"\nfigure = "noise.out_uvrms"\nmax = 1.0\n')
    with pytest.raises(crossings.CrossingError, match="holds no row"):
        crossings.read_rows(tmp_path / "other.toml")


def full_case(name, low=0.5):
    values = {"tune.fc_lo_khz": [low], "tune.fc_hi_khz": [17.0], "tune.ibias_1khz_na": [6.6],
              "tune.ibias_10khz_na": [67.4], "tune.linearity_pct": [2.9], "tune.gain_db": [-0.27, -0.23],
              "tune.idd_ua": [0.27, 2.76], "tune.notch_db": [62.0], "thd.thd_pct": [0.36, 0.27],
              "settle.settle_us": [131.5], "settle.settle_1khz_us": [893.2], "settle.idd_off_na": [0.12],
              "settle.disable_us": [0.48], "gm.error_pct": [4.1, -2.3]}
    return crossings.Crossing(name, values)


def test_report_names_the_run_its_cpu_time_and_every_miss():
    committed = sizing.load(SIZING)
    rows = crossings.read_rows(ROOT / "signoff" / "biquad.limits.toml")
    text = crossings.report([full_case("tt"), full_case("fs_hot_lh", low=1.2)], rows, committed,
                            "boxtune crossings SIZING", "build/extracted/lpf_biquad.spice", cpu=1234.0)
    assert text.splitlines()[0] == ".. generated by boxtune crossings; do not edit"
    assert "``boxtune crossings SIZING``" in text and "build/extracted/lpf_biquad.spice" in text
    assert "20.6 CPU minutes" in text
    assert text.count("     - none") == 1 and "     - tuning_low" in text
    assert "Misses: ``tuning_low`` at ``fs_hot_lh``" in text


def test_report_refuses_a_crossing_without_a_figure():
    committed = sizing.load(SIZING)
    rows = crossings.read_rows(ROOT / "signoff" / "biquad.limits.toml")
    broken = full_case("tt")
    del broken.values["settle.disable_us"]
    with pytest.raises(crossings.CrossingError, match="settle.disable_us"):
        crossings.report([broken], rows, committed, "boxtune crossings SIZING")


def test_a_gm_log_without_its_points_is_refused(tmp_path):
    corner = sizing.read_design(DESIGN)["_corners"][0]
    with pytest.raises(crossings.CrossingError, match="gm in"):
        crossings.gm_figures(tmp_path, "ibias_na = 3.0\n", corner, DESIGN, SIZING)


def test_extracted_leaves_are_read_beside_the_block(tmp_path):
    block = tmp_path / "lpf_biquad.spice"
    block.write_text(".subckt lpf_biquad vin vout ibias en vdd vss\n.ends\n")
    (tmp_path / "lpf_bias.spice").write_text(".subckt lpf_bias ibias en vbc vbn vdd vss\n.ends\n")
    with pytest.raises(crossings.CrossingError, match="gm_ota.spice is missing"):
        crossings.read_leaves(block)
    (tmp_path / "gm_ota.spice").write_text("* garbled\n")
    with pytest.raises(crossings.CrossingError, match="holds no subcircuit gm_ota"):
        crossings.read_leaves(block)
    (tmp_path / "gm_ota.spice").write_text(".subckt gm_ota inp inn out vbc vbn en vdd vss\n.ends\n")
    assert ".subckt lpf_bias " in crossings.read_leaves(block) and ".subckt gm_ota " in crossings.read_leaves(block)


def test_a_log_without_the_bench_figures_is_refused(tmp_path):
    with pytest.raises(crossings.CrossingError, match="tune in"):
        crossings.figures("tune", tmp_path, "fc_lo_khz = 0.5\n")
    with pytest.raises(crossings.CrossingError, match="settle in"):
        crossings.figures("settle", tmp_path, "idd_off_na = 0.1\n")
    with pytest.raises(crossings.CrossingError, match="no bench nobench"):
        crossings.figures("nobench", tmp_path, "")


def test_missing_or_wrong_netlist_unknown_corner_and_bench_fail(tmp_path):
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.run(SIZING, DESIGN, names=["tt"], netlist=tmp_path / "lpf_biquad.spice")
    (tmp_path / "other.spice").write_text(".subckt gm_ota a b\n.ends gm_ota\n")
    with pytest.raises(crossings.CrossingError, match="no subcircuit lpf_biquad"):
        crossings.run(SIZING, DESIGN, names=["tt"], netlist=tmp_path / "other.spice")
    with pytest.raises(crossings.CrossingError, match="nokit_cold"):
        crossings.run(SIZING, DESIGN, names=["nokit_cold"])
    with pytest.raises(crossings.CrossingError, match="no bench look"):
        crossings.run(SIZING, DESIGN, names=["tt"], benches=("look",))


def test_typical_corner_on_the_schematic_holds_every_row(tmp_path):
    rows = crossings.read_rows(ROOT / "signoff" / "biquad.limits.toml")
    (row,), cpu = crossings.run(SIZING, DESIGN, jobs=3, names=["tt"], out=tmp_path)
    assert row.misses(rows) == [] and cpu > 0
    assert all(-0.5 < value < 0 for value in row.values["tune.gain_db"])


# the crossing nearest each binding row's limit in the study on the extracted block (Crossings, section Nearest each
# limit), kept on the schematic; with the pair at L 9 the nearest to thd and to the corners' law moved to fs_hot_lh
# and fs_hot_hl, and the earlier nearest stay as cases

BOUNDS = [
    ("sf_cold_hl", "tune", ["tuning_low"]),
    ("fs_hot_lh", "tune", ["tuning_high", "dc_gain", "supply_current"]),
    ("sf_hot_hl", "tune", ["tuning_linearity_corners"]),
    ("fs_hot_hl", "tune", ["tuning_linearity_corners"]),
    ("sf_cold_hl", "thd", ["thd"]),
    ("fs_hot_lh", "thd", ["thd"]),
    ("ff_hot_hl", "settle", ["enable_settling"]),
    ("sf_cold_hl", "settle", ["enable_settling"]),
    ("fs_hot", "gm", ["gm_prediction"]),
    ("fs_hot_lh", "gm", ["gm_prediction"]),
]


@pytest.mark.parametrize("name, bench, judged", BOUNDS)
def test_crossings_nearest_each_limit_hold_it(tmp_path, name, bench, judged):
    rows = {row.name: row for row in crossings.read_rows(ROOT / "signoff" / "biquad.limits.toml")}
    (found,), _ = crossings.run(SIZING, DESIGN, names=[name], benches=(bench,), out=tmp_path)
    for row in judged:
        worst = found.worst(rows[row])
        assert rows[row].margin(worst) >= 0, f"{row} at {name}: {worst}"


# the tune deck at the hot crossing that needs the most tuning current, about 20 s

@pytest.fixture(scope="module")
def hot_tune(tmp_path_factory):
    committed = sizing.load(SIZING)
    (corner,) = [entry for entry in sizing.read_design(DESIGN)["_crossings"] if entry.name == "fs_hot_lh"]
    deck = crossings.deck(render.lpf_biquad(committed, SIZING), render.tune_text(committed, SIZING), corner)
    log = spice.run(deck, tmp_path_factory.mktemp("tune") / corner.name)
    return spice.printed(log, ["fc_khz", "idd_ua", "ibias_na"])


def test_hot_crossing_tune_deck_reaches_10khz(hot_tune):
    # the deck's search puts its last point at 10 kHz, and the block draws some tens of times the tuning current
    assert hot_tune["fc_khz"][-1] == pytest.approx(10.0, rel=0.001)
    assert 30 < hot_tune["idd_ua"][-1] * 1e3 / hot_tune["ibias_na"][-1] < 60


def test_hot_crossing_supply_at_10khz_is_within_the_row(hot_tune):
    # review finding 17: 5.38 uA before the bias branches were trimmed and the tail ratio raised to 9; the
    # extracted block draws about 5 % more here (gm_ota, section Supply current)
    assert hot_tune["idd_ua"][-1] <= 5.0


def test_supply_relation_against_the_tune_bench(hot_tune):
    # boxtune size's relation at the bench's own tuning current for 10 kHz, and the sizing's figure at the
    # current that it predicts, each within 5 % of the bench's idd_ua
    committed = sizing.load(SIZING)
    design = sizing.read_design(DESIGN)
    (corner,) = [entry for entry in design["_crossings"] if entry.name == "fs_hot_lh"]
    core = sizing._core(design, float(committed["gm_ota"]["M1"]["l"]), committed["transconductor"]["rt_ohm"])
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    bench = hot_tune["idd_ua"][-1]
    relation = sizing.supply_current(table, design, corner, core, hot_tune["ibias_na"][-1] * 1e-9).total * 1e6
    assert relation == pytest.approx(bench, rel=0.05)
    assert committed["crossing"]["fs_hot_lh"]["idd_10khz_ua"] == pytest.approx(bench, rel=0.05)
