import os
import re
import shutil
from pathlib import Path

import pytest

from boxtune import layout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
LAYOUT_SIZING = Path(__file__).resolve().parents[1] / "designs" / "wurx_lpf.sizing.toml"


def sizing_with(tmp_path, device, key, value):
    text = SIZING.read_text()
    pattern = re.compile(r"(\[gm_ota\.%s\]\n(?:[^\[\n].*\n)*?%s = )[^\n]*" % (re.escape(device), key))
    text, count = pattern.subn(lambda match: match.group(1) + value, text, count=1)
    assert count == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def generator_lines(text, model):
    return [line for line in text.splitlines() if "gencell_makecell" in line and model in line]


# the script follows the sizing

def test_width_reaches_the_script(tmp_path):
    before = layout.script(SIZING)
    after = layout.script(sizing_with(tmp_path, "M1", "w", "1.5"))
    assert not any("w 1.5 l 8 " in line for line in generator_lines(before, "pfet_01v8_lvt"))
    assert any("w 1.5 l 8 " in line for line in generator_lines(after, "pfet_01v8_lvt"))


def test_resistor_units_reach_the_script(tmp_path):
    text = layout.script(sizing_with(tmp_path, "RT", "units", "5"))
    assert any("nx 5 " in line for line in generator_lines(text, "res_high_po_0p35"))


def test_every_unit_is_placed_once():
    names = re.findall(r"^identify (\S+)$", layout.script(SIZING), re.MULTILINE)
    units = [name for name in names if not name.startswith(("xdummy_", "xrt"))]
    cell = layout.load_sizing(SIZING)
    assert len(units) == len(set(units))
    assert len(units) == sum(device["units"] * device.get("stack", 1) for name, device in cell.items() if name != "RT")


def test_every_port_is_labelled():
    text = layout.script(SIZING)
    labels = re.findall(r"^label (\S+) c (m\d)$", text, re.MULTILINE)
    assert [name for name, _ in labels] == layout.PORTS


# common centroid

def test_pair_and_amplifier_inputs_are_common_centroid():
    assert layout.centroid({"M1": 2, "M2": 2}) == ["M1", "M2", "M2", "M1"]
    assert layout.centroid({"MC": 4, "MA": 2, "MB": 2}) == ["MC", "MA", "MB", "MC", "MC", "MB", "MA", "MC"]


def test_odd_units_stand_in_the_middle():
    order = layout.centroid({"MP0": 9, "MPD": 1})
    assert order[:4] == order[-4:] == ["MP0"] * 4
    assert order[4:6] == ["MP0", "MPD"]


# refused sizings

def test_missing_sizing_is_refused(tmp_path):
    with pytest.raises(layout.LayoutError, match="can't be read"):
        layout.script(tmp_path / "none.toml")


def test_garbled_sizing_is_refused():
    with pytest.raises(layout.LayoutError, match="not valid TOML"):
        layout.script(CASES / "layout_garbled.toml")


@pytest.mark.parametrize("device, key, value, message", [
    ("M1", "w", '"wide"', "M1.w is missing or not a number"),
    ("M1", "units", "0", "at least one unit"),
    ("M1", "w", "1.003", "off the 10 nm grid"),
])
def test_bad_value_is_refused(tmp_path, device, key, value, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.script(sizing_with(tmp_path, device, key, value))


def test_missing_device_is_refused(tmp_path):
    text = SIZING.read_text().replace("[gm_ota.MC]", "[other.MC]")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(layout.LayoutError, match="missing"):
        layout.script(path)


# magic

def test_magic_writes_the_gds(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    gds = layout.run(LAYOUT_SIZING, tmp_path / "layout")
    assert gds == tmp_path / "layout" / "gm_ota.gds"
    assert gds.stat().st_size > 10000
    assert (tmp_path / "layout" / "gm_ota.tcl").is_file()
