import copy
import math
import subprocess
from pathlib import Path

import pytest

from boxtune import detector, detector_sizing, kit, sizing, spice
from boxtune.relations import Corner, Geometry

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "wurx_lpf.toml"
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"


@pytest.fixture(scope="module")
def sized(monkeypatch_module):
    design = sizing.read_design(DESIGN)
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    return design, table, sizing.size(design, table)


@pytest.fixture(scope="module")
def monkeypatch_module():
    with pytest.MonkeyPatch.context() as patch:
        patch.chdir(ROOT)
        yield patch


def changed(design, **values):
    found = copy.deepcopy(design)
    found["detector"].update(values)
    return found


def test_sizing_matches_the_committed_file(sized):
    design, table, result = sized
    found = detector_sizing.size(design, table, result)
    committed = sizing.load(SIZING)
    assert committed["envdet"]["CIN"]["w"] == found["c_in_side"]
    assert committed["detector"]["c_in_pf"] == pytest.approx(found["c_in"] * 1e12, rel=1e-4)
    hot = found["predictions"][found["hot"]]
    assert hot["conversion_gain"] == pytest.approx(design["detector"]["gain_target_hot"], rel=0.03)


def test_branch_currents_by_hand():
    # ied, MPD, MSD, MSR, two tail copies, three quarter copies, and the top mirror's 2 x (60 - 40) nA
    assert detector_sizing.supply(40e-9) == pytest.approx(310e-9)
    assert detector_sizing.reference_current(40e-9) == pytest.approx(70e-9)


@pytest.mark.parametrize("values, row, corner", [
    ({"gain_target_hot": 120.0}, "conversion_gain", "ff_hot"),
    ({"clip_mv": 56.0}, "overload", "ss_cold"),
    ({"vref_offset_mv": 26.0}, "output_level", "ss_cold"),
    ({"clip_mv": 46.8}, "overload", "ss_cold"),
    ({"ied_na": 66.0}, "detector_current", "tt"),
    ({"cy_side_um": 12.0}, "envelope_bandwidth", None),
])
def test_a_design_that_misses_a_row_is_refused_with_the_row_and_corner(sized, values, row, corner):
    design, table, result = sized
    with pytest.raises(detector_sizing.DetectorError) as error:
        detector_sizing.size(changed(design, **values), table, result)
    assert str(error.value).startswith(row)
    if corner:
        assert str(error.value).endswith(f"at {corner}")


def test_just_inside_the_limits_is_sized(sized):
    design, table, result = sized
    found = detector_sizing.size(changed(design, clip_mv=46.6), table, result)
    assert 49.5 < max(entry["overload_mv"] for entry in found["predictions"].values()) < 50


def test_missing_and_garbled_entries_fail(sized, tmp_path):
    design, table, result = sized
    broken = copy.deepcopy(design)
    del broken["detector"]["clip_mv"]
    with pytest.raises(detector_sizing.DetectorError, match="clip_mv"):
        detector_sizing.size(broken, table, result)
    broken = copy.deepcopy(design)
    broken["detector"]["fixed"]["follower"]["model"] = "nokit_nfet"
    with pytest.raises(detector_sizing.DetectorError, match="unknown model"):
        detector_sizing.size(broken, table, result)
    limits = tmp_path / "limits.toml"
    limits.write_text('kind = "analog"\n[[spec]]\nname = "x"\nfigure = "rf.conversion_gain"\nmin = 150.0\ncell = "envdet"\n')
    with pytest.raises(detector_sizing.DetectorError, match="no envdet row"):
        detector_sizing.size(changed(design, limits=str(limits)), table, result)
    limits.write_text("kind = [")
    with pytest.raises(detector_sizing.DetectorError):
        detector_sizing.size(changed(design, limits=str(limits)), table, result)


@pytest.mark.parametrize("order", [1, -1])
def test_the_window_section_names_the_nearest_point_in_either_order(order):
    rooms = [(("tt", "1khz"), (0.20, 0.05)), (("ff_hot", "10khz"), (0.03, 0.30)), (("ss_cold", "1khz"), (0.1, 0.1))]
    result = {"ied": 40e-9, "c_in": 1e-12, "c_f": 2e-14, "i_ref": 7e-8, "hot": "ff_hot", "predictions": {},
              "windows": dict(rooms[::order])}
    text = "\n".join(detector_sizing.render(result))
    assert 'nearest = "ff_hot, 10khz"' in text and "room_mv = [30, 300]" in text


def test_detector_slope_against_a_one_device_run(tmp_path):
    """The follower's shift at 1 MHz, where its source sits on 1 pF, against the kit table's square law."""
    table = kit.Table.load(ROOT / "kit" / "sky130.toml")
    corner = Corner("tt", "tt", 1.4, 27)
    geometry = Geometry(8.0, 2.0)
    expected = detector.square_law_gain(detector.detector_slope(table, corner, "pfet_01v8_lvt", geometry, 40e-9))
    period, amplitude = 1e-6, 20e-3
    deck = "\n".join(["* one follower"] + spice.header("tt", 27) + [
        ".option gmin=1e-15 reltol=1e-4", "vdd vdd 0 1.4", "isd vdd sd 40n", "csd sd 0 1p",
        "xmd 0 g sd sd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1",
        f"vg g 0 dc 0.24 sin(0.24 {amplitude} {1 / period:g} {300 * period:g})",
        ".control", "set num_threads=1", f"tran {period / 40:g} {2300 * period:g} 0 {period / 40:g}",
        f"meas tran before avg v(sd) from={200 * period:g} to={300 * period:g}",
        f"meas tran after avg v(sd) from={2200 * period:g} to={2300 * period:g}",
        "let shift_gain = (before - after) / " + f"{amplitude ** 2:g}", "print shift_gain", ".endc", ".end"])
    log = spice.run(deck, tmp_path / "follower", "follower")
    simulated = spice.values(log, ["shift_gain"])["shift_gain"]

    # the exact law lies 2 % under the square law at 20 mV; the table's gm/I_D is taken at the run's density
    assert simulated == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_is_picked_in_either_order(order):
    row = detector_sizing.Row("level", -25.0, 25.0)
    values = dict(list({"tt": 3.0, "ss_cold": -27.0, "ff_hot": 26.0}.items())[::order])
    assert detector_sizing.worst(row, values) == ("ss_cold", -27.0)
    with pytest.raises(detector_sizing.DetectorError, match="at ss_cold$"):
        detector_sizing.refuse(row, values, "mV")
    low = detector_sizing.Row("gain", 150.0, math.inf)
    values = dict(list({"tt": 160.0, "ff_hot": 151.0}.items())[::order])
    assert detector_sizing.worst(low, values) == ("ff_hot", 151.0)
    detector_sizing.refuse(low, values, "V/V2")
