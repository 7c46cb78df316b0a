import math
import shutil
from pathlib import Path

import pytest

from boxtune import kit, relations, sizing
from boxtune.relations import Corner, Core, Geometry

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


class FlatTable:
    """A kit table with one beta, one V_T and one g_ds / I_D in saturation, for hand calculations."""
    vds_grid = [0.002, 0.4]

    def __init__(self, beta_square=40e-6, vt=0.45, gm_id=20.0, vgs_n=0.55, gds_id=0.0):
        self.beta_square, self.vt_value, self.gm_id, self.vgs_n, self.gds_id = beta_square, vt, gm_id, vgs_n, gds_id

    def holds(self, device, w):
        return False

    def beta(self, device, process, temp, l, density, vds, w=None):
        return self.beta_square

    def vgs(self, device, process, temp, l, density, vds, w=None):
        if device == relations.NFET:
            return self.vgs_n
        beta = self.beta_square
        return self.vt_value + density / (2 * beta * vds) + vds / 2

    def vt(self, device, process, temp, l, w=None):
        return self.vt_value

    def gm_id_sat(self, device, process, temp, l, density, w=None):
        return self.gm_id

    def gds_sat(self, device, process, temp, l, density, w=None):
        return self.gds_id


def core(rt_ohm=1e6):
    return Core(pair=Geometry(1.0, 4.0, 2), tail=Geometry(3.0, 8.0, 9), tia_load=Geometry(18.8, 20.0, 1, 2),
                tia_input=Geometry(9.0, 8.0, 2), output_sink=Geometry(3.0, 4.0), tia_tail=Geometry(1.0, 8.0, 4),
                rt_ohm=rt_ohm, tail_ratio=8.0, division=3.0)


def test_gm_and_overdrive_by_hand():
    table = FlatTable()
    point = relations.operating_point(table, Corner("tt", "tt", 1.4, 27), core(), 10e-9)
    beta = 40e-6 * 2 * 1.0 / 4.0
    assert point.vds0 == pytest.approx(0.010)
    assert point.gm == pytest.approx(beta * 0.010 / 3, rel=1e-9)
    assert point.gm == pytest.approx(6.6667e-8, rel=1e-4)
    assert point.vov == pytest.approx(80e-9 / (2 * beta * 0.010) + 0.005, rel=1e-9)
    assert point.vov == pytest.approx(0.205, rel=1e-6)


def test_gm_for_fc_by_hand():
    assert relations.gm_for_fc(1e3, 12e-12, 6e-12) == pytest.approx(53.31e-9, rel=1e-3)


def test_input_window_at_ss_cold_by_hand():
    table = FlatTable(gm_id=25.0)
    corner = Corner("ss_cold", "ss", 1.33, -40, "high", "high")
    point = relations.operating_point(table, corner, core(), 10e-9)
    window = relations.input_window(table, corner, core(), point)
    floor = 3 * relations.thermal_voltage(-40)
    assert floor == pytest.approx(0.0603, abs=2e-4)
    sat = max(2 / 25.0, floor)
    assert window.high_tail == pytest.approx(1.33 - sat - point.vsg)
    assert window.high_tia == pytest.approx(1.33 - sat + 0.45 - point.vsg)
    assert window.low_sink == pytest.approx(sat)
    assert window.low_tia == pytest.approx(0.55 + sat + 0.010 - point.vsg)
    assert window.low_it == pytest.approx(0.55 + sat + 0.010 - point.vsg)
    assert window.high == pytest.approx(min(window.high_tail, window.high_tia))
    assert window.low == pytest.approx(max(window.low_sink, window.low_tia, window.low_it))


def test_it_cascode_bound_takes_the_larger_in_both_orders():
    corner = Corner("sf_cold", "sf", 1.33, -40)
    for vgs_n in (0.30, 0.90):
        table = FlatTable(gm_id=25.0, vgs_n=vgs_n)
        point = relations.operating_point(table, corner, core(), 10e-9)
        window = relations.input_window(table, corner, core(), point)
        assert window.low == max(window.low_sink, window.low_tia, window.low_it)
        assert (window.low > window.low_sink) == (vgs_n > 0.5)


def test_saturation_floor_takes_the_larger_in_both_orders():
    corner = Corner("tt", "tt", 1.4, 27)
    strong = FlatTable(gm_id=5.0)
    weak = FlatTable(gm_id=30.0)
    assert relations.saturation_voltage(strong, relations.PFET, corner, Geometry(1, 1), 1e-9) == pytest.approx(0.4)
    assert relations.saturation_voltage(weak, relations.PFET, corner, Geometry(1, 1), 1e-9) == pytest.approx(
        3 * relations.thermal_voltage(27))


def test_bisection_reaches_the_target():
    table = FlatTable()
    corner = Corner("tt", "tt", 1.4, 27)
    ibias = relations.ibias_for_gm(table, corner, core(), 20e-9, 1e6)
    assert relations.operating_point(table, corner, core(), ibias).gm == pytest.approx(20e-9, rel=1e-6)


def test_unreachable_gm_is_refused_with_the_corner():
    with pytest.raises(relations.ClosureError, match="range.*at tt"):
        relations.ibias_for_gm(FlatTable(), Corner("tt", "tt", 1.4, 27), core(), 1e-3, 1e6)


def test_missing_design_fails():
    with pytest.raises((sizing.DesignError, kit.KitError)):
        sizing.read_design(CASES / "no_such_design.toml")


def test_garbled_design_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text((CASES / "kit_garbled.toml").read_text())
    with pytest.raises((sizing.DesignError, kit.KitError)):
        sizing.read_design(path)


def edited_design(tmp_path, *edits):
    """The design file with each (old, new) edit made, and its limits file found from any folder."""
    text = (ROOT / "designs" / "wurx_lpf.toml").read_text()
    limits = ('limits = "signoff/biquad.limits.toml"', f'limits = "{ROOT / "signoff" / "biquad.limits.toml"}"')
    for old, new in (*edits, limits):
        assert old in text, old
        text = text.replace(old, new)
    path = tmp_path / "design.toml"
    path.write_text(text)
    return path


def test_design_naming_nokit_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        sizing.read_design(edited_design(tmp_path, ('kit = "sky130"', 'kit = "nokit"')))


def test_missing_and_garbled_kit_table_fail(tmp_path):
    with pytest.raises(kit.KitError):
        kit.Table.load(tmp_path / "none.toml")
    (tmp_path / "garbled.toml").write_text("kit = \"sky130\"\n[[device\n")
    with pytest.raises(kit.KitError):
        kit.Table.load(tmp_path / "garbled.toml")


def test_narrow_window_is_refused_naming_the_corner(tmp_path):
    path = edited_design(tmp_path, ("signal_vpp = 0.200", "signal_vpp = 0.400"))
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    with pytest.raises(relations.ClosureError, match="window.*at "):
        sizing.size(sizing.read_design(path), table)


def test_committed_sizing_is_what_the_sizing_writes(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    out, result = sizing.run("designs/wurx_lpf.toml", "kit/sky130.toml", tmp_path / "sizing.toml")
    assert out.read_text() == (ROOT / "designs" / "wurx_lpf.sizing.toml").read_text()
    assert 0.15 * result["vds0_low"] >= sizing.OFFSET_SIGMAS * result["offset_sigma"]


# compensation

def test_fold_pole_and_miller_capacitance_by_hand():
    table = FlatTable(gm_id=25.0)
    corner = Corner("tt", "tt", 1.4, 27)
    fold = Geometry(2.0, 8.0)
    ibias = 10e-9
    gm_fold = 0.25 * ibias * 25.0
    gate = 2 * 0.5 * 8.4e-15 * 16.0
    assert relations.fold_pole(table, corner, core(), fold, ibias) == pytest.approx(gm_fold / (2 * math.pi * gate))
    gm_in = ibias * 25.0
    assert relations.tia_input_gm(table, corner, core(), ibias) == pytest.approx(gm_in)

    # with equal gm/I the Miller capacitor is ratio (I_a / (I_b - I_a)) times the fold gates: 2.5 x 4 x 134 fF
    miller = relations.miller_capacitance(table, corner, core(), fold, ibias, 2.5)
    assert miller == pytest.approx(2.5 * 4 * gate, rel=1e-9)
    assert miller == pytest.approx(1.344e-12, rel=1e-3)


def test_cm_zero_by_hand():
    point = relations.Point(7.5e-9, 0.0139, 0, 0, 53.3e-9, 0, 0, 0)
    assert relations.cm_zero(point, core(), 1.05e-12) == pytest.approx(3 * 53.3e-9 / (2 * math.pi * 1.05e-12))
    assert relations.cm_zero(point, core(), 1.05e-12) == pytest.approx(24.24e3, rel=1e-3)


# the design's own bound on the TIA offset

def offset_design(tmp_path, sigma_mv):
    bound = ("tia_offset_sigma_mv = 0.75", f"tia_offset_sigma_mv = {sigma_mv}")
    return sizing.read_design(edited_design(tmp_path, bound))


def test_offset_bound_is_honoured_just_past_it(tmp_path):
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    committed = sizing.load(ROOT / "designs" / "wurx_lpf.sizing.toml")
    sigma = committed["transconductor"]["tia_offset_sigma_mv"]
    result = sizing.size(offset_design(tmp_path, round(sigma * 1.01, 4)), table)
    assert result["offset_sigma"] * 1e3 == pytest.approx(sigma, rel=1e-4)
    with pytest.raises(relations.ClosureError, match="offset: one sigma.*above the design's"):
        sizing.size(offset_design(tmp_path, round(sigma * 0.99, 4)), table)


def test_design_without_the_offset_bound_fails(tmp_path):
    with pytest.raises(sizing.DesignError, match="tia_offset_sigma_mv"):
        sizing.read_design(edited_design(tmp_path, ("tia_offset_sigma_mv = 0.75\n", "")))


class LeakyTable(FlatTable):
    def __init__(self, error):
        super().__init__()
        self.error = error

    def gm_id_sat(self, device, process, temp, l, density, w=None):
        raise self.error


def test_saturation_below_the_table_is_the_weak_inversion_floor():
    corner = Corner("fs_hot", "fs", 1.33, 85)
    floor = 3 * relations.thermal_voltage(85)
    unreached = LeakyTable(kit.Unreached("below V_GS = 0"))
    assert relations.saturation_voltage(unreached, relations.PFET, corner, Geometry(6, 8), 3e-9) == pytest.approx(floor)
    for error in (kit.KitError("no temperature 84"), kit.KitError("above the grid")):
        with pytest.raises(kit.KitError):
            relations.saturation_voltage(LeakyTable(error), relations.PFET, corner, Geometry(6, 8), 3e-9)


# threshold mismatch of one transconductor

def test_mismatch_contributors_by_hand(tmp_path):
    design = sizing.read_design(edited_design(tmp_path))
    corner = Corner("tt", "tt", 1.4, 27)
    point = relations.operating_point(FlatTable(gm_id=25.0), corner, core(), 10e-9)
    terms = {term.device: term for term in sizing.mismatch_contributors(FlatTable(gm_id=25.0), design, corner,
                                                                          core(), point)}
    gain = (0.205 - 0.010) / 0.010

    # a TIA input maps one to one onto the differential V_SD, the pair turns that into 19.5 times as much input
    assert terms["MA"].sigma_vt == pytest.approx(5.456e-3 / 12.0)
    assert terms["MA"].to_vsd == pytest.approx(1.0)
    assert terms["MA"].input == pytest.approx(19.5 * 0.45467e-3, rel=1e-4)

    # with equal gm/I a load counts 1.25 I_a over I_a, a fold device and a split cascode 0.25
    assert terms["MSB"].to_vsd == pytest.approx(1.25)
    assert terms["MSB"].input == pytest.approx(gain * 1.25 * 10.89e-3 / math.sqrt(752.0))
    assert terms["MNA"].to_vsd == pytest.approx(0.25)
    assert terms["MKC2"].to_vsd == pytest.approx(0.25)

    # a conveyor's current error is gm/I dV_T of I_pair / N = 13.3 nA, over Gm = 66.7 nS
    assert terms["M3"].sigma_vt == pytest.approx(3.356e-3 / math.sqrt(3.0 * 4.0 * 3))
    assert terms["M3"].to_input == pytest.approx(25.0 * 0.2, rel=1e-6)
    assert terms["M8"].to_vsd == 0.0
    assert terms["M1"].sigma_vt == pytest.approx(10.89e-3 / math.sqrt(8.0))
    assert terms["M1"].to_input == 1.0

    vsd, offset = sizing.mismatch_sigmas(list(terms.values()))
    assert vsd == pytest.approx(math.sqrt(sum(term.vsd ** 2 for term in terms.values())))
    assert offset > terms["MA"].input * math.sqrt(2.0)
    assert set(terms) == {"MA", "MB", "MSA", "MSB", "MDA", "MNA", "MDB", "MNB", "MKC1", "MKC2", "M3", "M4", "M5",
                          "M6", "M7", "M8", "M1", "M2"}


def test_pelgrom_coefficients_are_the_kits():
    import os
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/continuous/models_global.spice"
    text = path.read_text()
    for model, value in sizing.AVT_MV_UM.items():
        found = [line for line in text.splitlines() if f"sw_mm_vth0_sky130_fd_pr__{model} =" in line]
        assert len(found) == 1, model
        assert float(found[0].split("=")[1].split(";")[0]) * 1e3 == pytest.approx(value)


WITHOUT_RECORDS = ('out_of_reach = [\n    "1, built, then', 'not_out_of_reach = [\n    "1, built, then')


def worst_room(result):
    return min(min(room.margins(result["vcm"])) for room in result["rooms"].values())


def test_window_without_room_is_refused_unless_three_attempts_are_recorded(tmp_path):
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    result = sizing.size(sizing.read_design(edited_design(tmp_path)), table)
    assert result["window_misses"] and len(result["window_out_of_reach"]) == 4
    worst = worst_room(result)
    assert worst < 0

    with pytest.raises(relations.ClosureError, match="window: at the .* point .* sigma of Vos1 - Vos2.*, at "):
        sizing.size(sizing.read_design(edited_design(tmp_path, WITHOUT_RECORDS)), table)

    # a smaller signal gives the room back: just enough passes without records, just short is refused
    swing = 0.200 + 2.0 * (worst - 0.003) / 0.99
    enough = edited_design(tmp_path, WITHOUT_RECORDS, ("signal_vpp = 0.200", f"signal_vpp = {swing:.4f}"))
    assert worst_room(sizing.size(sizing.read_design(enough), table)) >= 0
    swing = 0.200 + 2.0 * (worst + 0.003) / 0.99
    short = edited_design(tmp_path, WITHOUT_RECORDS, ("signal_vpp = 0.200", f"signal_vpp = {swing:.4f}"))
    with pytest.raises(relations.ClosureError, match="window: at the"):
        sizing.size(sizing.read_design(short), table)


def test_fewer_than_three_attempts_are_refused(tmp_path):
    text = (ROOT / "designs" / "wurx_lpf.toml").read_text()
    start = text.index("out_of_reach = [", text.index("[transconductor.window_budget]"))
    third = text.index('    "3, ', start)
    end = text.index("\n", text.index('    "4, ', third))
    cut = (text[third:end + 1], "")
    with pytest.raises(sizing.DesignError, match="three attempts"):
        sizing.size(sizing.read_design(edited_design(tmp_path, cut)), kit.Table.load(ROOT / "kit" / "sky130.toml"))
    with pytest.raises(sizing.DesignError, match="three attempts"):
        sizing.size(sizing.read_design(edited_design(tmp_path, cut, ('    "1, ', '    " ", "1, '))),
                    kit.Table.load(ROOT / "kit" / "sky130.toml"))


def test_lower_edge_is_the_sink_edge_plus_the_distortion_margin(tmp_path):
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    base = sizing.size(sizing.read_design(edited_design(tmp_path)), table)
    wider = sizing.size(sizing.read_design(edited_design(
        tmp_path, ("sink_thd_margin_mv = 31.0", "sink_thd_margin_mv = 41.0"))), table)
    moved = {key: wider["rooms"][key].low - room.low for key, room in base["rooms"].items()}

    # the hot corners' lower edge is the sink's, so it follows the margin mV for mV; no edge moves down. The level
    # that the margin moves reaches the mirrors of the pair's current, which move each edge by a few microvolts
    assert min(moved.values()) >= -1e-5 and max(moved.values()) == pytest.approx(0.010, abs=1e-5)
    assert [value for key, value in moved.items() if "ff_hot" in str(key)] == pytest.approx(
        [0.010] * sum("ff_hot" in str(key) for key in moved), abs=1e-5)


def test_missing_distortion_margin_is_refused(tmp_path):
    path = edited_design(tmp_path, ("sink_thd_margin_mv = 31.0", ""))
    with pytest.raises(sizing.DesignError, match="sink_thd_margin_mv"):
        sizing.size(sizing.read_design(path), kit.Table.load(ROOT / "kit" / "sky130.toml"))


# supply current

def test_supply_current_by_hand(tmp_path):
    design = sizing.read_design(edited_design(tmp_path))
    corner = Corner("tt", "tt", 1.4, 27)

    # with no drain error the block draws the ratios alone: MP0 9, loads 5, M7 and M8 8/3, MPL 0.5, MPD and MCD
    # 0.25 times ibias in each transconductor, and the tuning current once
    plain = sizing.supply_current(FlatTable(), design, corner, core(), 100e-9)
    assert plain.total == pytest.approx(100e-9 * (1 + 2 * (9 + 5 + 8 / 3 + 0.5 + 0.25 + 0.25)), rel=1e-9)
    assert plain.total == pytest.approx(3.63333e-6, rel=1e-5)

    # with 0.5 / V, each copy's drain sits at 1.4 V less the V_SG of its PMOS diode (0.45 V + density / (2 beta
    # 0.4 V) + 0.2 V), above the NMOS diode's 0.55 V: MNP by 0.19583 V under W 6 L 8, MNL by 0.19169 V under the
    # load's W 18.8 L 40 at 1.25 ibias, MNC by 0.14048 V under W 0.42 L 8
    errors = sizing.supply_current(FlatTable(gds_id=0.5), design, corner, core(), 100e-9)
    tail, load, cascode = 1.0979167, 1.0958444, 1.0702381
    assert errors.branches["MP0"] == pytest.approx(900e-9 * tail, rel=1e-6)
    assert errors.branches["MSA, MSB, MSC"] == pytest.approx(500e-9 * load, rel=1e-6)
    assert errors.branches["M7, M8"] == pytest.approx((900e-9 * tail - 100e-9) / 3, rel=1e-6)
    assert errors.branches["MPL"] == pytest.approx(50e-9 * load, rel=1e-6)
    assert errors.branches["MPD"] == pytest.approx(25e-9 * tail, rel=1e-6)
    assert errors.branches["MCD"] == pytest.approx(25e-9 * cascode, rel=1e-6)
    assert errors.total == pytest.approx(3.98217e-6, rel=1e-5)


def test_worst_supply_in_both_orders():
    low, high = sizing.Supply(100e-9, {"MP0": 1e-6}), sizing.Supply(100e-9, {"MP0": 1.1e-6})
    assert sizing.worst_supply({"a": low, "b": high}) == ("b", high)
    assert sizing.worst_supply({"b": high, "a": low}) == ("b", high)
    assert sizing.worst_supply({"a": low, "c": low})[0] == "a"
    with pytest.raises(relations.ClosureError, match="no corner point"):
        sizing.worst_supply({})


SUPPLY_BUDGET = "budget_ua = 4.75"


def test_supply_over_budget_is_refused_unless_three_attempts_are_recorded(tmp_path):
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    result = sizing.size(sizing.read_design(edited_design(tmp_path)), table)
    (name, tag), worst = sizing.worst_supply(result["supplies"])
    assert (name, tag) == ("fs_hot_lh", "10khz")
    assert not result["supply_misses"] and worst.total <= 4.75e-6 and result["supply_worst_miss"] is None

    # just short of the worst point is refused, naming it; just above it passes
    short = edited_design(tmp_path, (SUPPLY_BUDGET, f"budget_ua = {worst.total * 1e6 - 0.002:.4f}"))
    with pytest.raises(relations.ClosureError, match=r"supply: .* uA at the 10khz point .*, at fs_hot_lh$"):
        sizing.size(sizing.read_design(short), table)
    enough = edited_design(tmp_path, (SUPPLY_BUDGET, f"budget_ua = {worst.total * 1e6 + 0.002:.4f}"))
    assert not sizing.size(sizing.read_design(enough), table)["supply_misses"]

    # three records keep a miss printed as unmet; fewer are refused
    kept = edited_design(tmp_path, (SUPPLY_BUDGET, 'budget_ua = 4.0\nout_of_reach = ["1, a", "2, b", "3, c"]'))
    result = sizing.size(sizing.read_design(kept), table)
    assert result["supply_misses"] and result["supply_worst_miss"].endswith("at fs_hot_lh")
    two = edited_design(tmp_path, (SUPPLY_BUDGET, 'budget_ua = 4.0\nout_of_reach = ["1, a", "2, b"]'))
    with pytest.raises(sizing.DesignError, match="supply.out_of_reach needs three attempts"):
        sizing.size(sizing.read_design(two), table)


@pytest.mark.parametrize("edit", [(SUPPLY_BUDGET, ""), (SUPPLY_BUDGET, "budget_ua = -1.0"),
                                  (SUPPLY_BUDGET, 'budget_ua = "4.75"')])
def test_missing_or_garbled_supply_budget_is_refused(tmp_path, edit):
    with pytest.raises(sizing.DesignError, match="supply.budget_ua"):
        sizing.size(sizing.read_design(edited_design(tmp_path, edit)), kit.Table.load(ROOT / "kit" / "sky130.toml"))


@pytest.mark.parametrize("edit, match", [
    (("vcp = 0.25\n", ""), "needs exactly vbp, vcp, vbl"),
    (("vcp = 0.25\n", "vcp = 0.25\nvbx = 1.0\n"), "needs exactly vbp, vcp, vbl"),
    (("vbp = 0.25", "vbp = 1.5"), "vbp is 1.5, more than the copy"),
    (("vbl = 0.5", "vbl = 1.3"), "vbl is 1.3, more than the copy"),
    (("vcp = 0.25", "vcp = 0.3"), "MNC: 0.3 of W 8 um is neither"),
])
def test_bias_branches_that_cannot_be_drawn_are_refused(tmp_path, edit, match):
    design = sizing.read_design(edited_design(tmp_path, edit))
    with pytest.raises(sizing.DesignError, match=match):
        sizing.devices(design, {"pair_l": 8.0, "rt_segment_l": 10.0, "rt_units": 8, "compensation": {
            "miller_side_um": 10.0, "cs_units": 1}})


def test_a_copy_is_a_stack_of_the_unit_or_a_width_of_the_widest_bin():
    # W 18.8 and 7.52 um both lie in the widest bin; W 6 and 3 um do not, so half of W 6 um is two units in series
    assert sizing.scaled(Geometry(18.8, 20.0, 1, 2), 0.4, "MPL") == Geometry(7.52, 20.0, 1, 2)
    assert sizing.scaled(Geometry(6.0, 8.0), 0.5, "MPD") == Geometry(6.0, 8.0, 1, 2)
    assert sizing.scaled(Geometry(18.8, 20.0, 1, 2), 0.25, "MPL") == Geometry(18.8, 20.0, 1, 8)
    with pytest.raises(sizing.DesignError, match="MPD: 0.4 of W 6 um"):
        sizing.scaled(Geometry(6.0, 8.0), 0.4, "MPD")
