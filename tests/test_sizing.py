import math
import shutil
from pathlib import Path

import pytest

from boxtune import kit, relations, sizing
from boxtune.relations import Corner, Core, Geometry

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


class FlatTable:
    """A kit table with one beta and one V_T, for hand calculations."""
    vds_grid = [0.002, 0.4]

    def __init__(self, beta_square=40e-6, vt=0.45, gm_id=20.0, vgs_n=0.55):
        self.beta_square, self.vt_value, self.gm_id, self.vgs_n = beta_square, vt, gm_id, vgs_n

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


WITHOUT_RECORDS = ('out_of_reach = [', 'not_out_of_reach = [')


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
    start = text.index("out_of_reach = [")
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
        tmp_path, ("sink_thd_margin_mv = 23.0", "sink_thd_margin_mv = 33.0"))), table)
    moved = {key: wider["rooms"][key].low - room.low for key, room in base["rooms"].items()}

    # the hot corners' lower edge is the sink's, so it follows the margin mV for mV; no edge moves down
    assert min(moved.values()) >= -1e-12 and max(moved.values()) == pytest.approx(0.010, abs=1e-9)
    assert [value for key, value in moved.items() if "ff_hot" in str(key)] == pytest.approx(
        [0.010] * sum("ff_hot" in str(key) for key in moved), abs=1e-9)


def test_missing_distortion_margin_is_refused(tmp_path):
    path = edited_design(tmp_path, ("sink_thd_margin_mv = 23.0", ""))
    with pytest.raises(sizing.DesignError, match="sink_thd_margin_mv"):
        sizing.size(sizing.read_design(path), kit.Table.load(ROOT / "kit" / "sky130.toml"))
