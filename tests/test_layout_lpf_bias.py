import re

import pytest

from boxtune import layout
from boxtune.layout import devices
from layout_common import SIZING, sizing_with, ports_of, generator_lines, script, drawn, bias_script, bias_drawn, segment_of


# bias cell

def test_bias_width_reaches_the_script(tmp_path, bias_script):
    after = layout.script(sizing_with(tmp_path, "MND", "w", "7", cell="lpf_bias"), "lpf_bias")
    assert not any("w 7 l 4 " in line for line in generator_lines(bias_script, "nfet_01v8_lvt"))
    assert any("w 7 l 4 " in line for line in generator_lines(after, "nfet_01v8_lvt"))


def test_every_bias_unit_is_placed_once(bias_script):
    names = re.findall(r"^identify (\S+)$", bias_script, re.MULTILINE)
    drawn = [name for name in names if not name.startswith("xdummy_")]
    cell = devices.load_sizing(SIZING, "lpf_bias")
    assert sorted(drawn) == sorted(f"x{name.lower()}_{index}" for name, device in cell.items()
                                   for index in range(device["units"]))


def test_every_bias_port_is_labelled_at_its_left_edge(bias_script, bias_drawn):
    labels = re.findall(r"^label (\S+) c (m\d)$", bias_script, re.MULTILINE)
    assert labels == [(port, "m3") for port in ["ibias", "en", "vbc", "vbn", "vdd", "vss"]]
    assert [port for port, _ in labels] == ports_of("lpf_bias")
    _, router, _ = bias_drawn
    assert {router.grid.split(node)[:2] for node in router.exits.values()} == {(1, 0)}


def test_bias_diodes_stand_side_by_side_between_dummies(bias_drawn):
    bands, _, _ = bias_drawn
    devices = segment_of(bands, "MND").devices
    names = [device.name for device in devices[:4]]
    assert names[0].startswith("xdummy_") and names[3].startswith("xdummy_")
    assert sorted(names[1:3]) == ["xmnd_0", "xmndk_0"]


def test_bias_cell_is_small(bias_drawn):
    x1, y1, x2, y2 = bias_drawn[2].bounds()
    assert (x2 - x1) * (y2 - y1) / devices.GRID**2 < 500


def test_bias_sizing_without_its_section_is_refused(tmp_path):
    text = SIZING.read_text().replace("[lpf_bias.", "[bias.")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(layout.LayoutError, match=r"no \[lpf_bias\] section"):
        layout.script(path, "lpf_bias")
