import re

import pytest

from boxtune import layout
from boxtune.layout import devices, draw
from layout_common import SIZING, sizing_with, ports_of, generator_lines, parameter, script, drawn


# the script follows the sizing

def test_width_reaches_the_script(tmp_path, script):
    after = layout.script(sizing_with(tmp_path, "M1", "w", "1.5"))
    assert not any("w 1.5 l 9 " in line for line in generator_lines(script, "pfet_01v8_lvt"))
    assert any("w 1.5 l 9 " in line for line in generator_lines(after, "pfet_01v8_lvt"))


def test_resistor_units_reach_the_script(tmp_path):
    cell = devices.load_sizing(SIZING)
    text = layout.script(sizing_with(tmp_path, "RT", "units", "5"))
    [line] = generator_lines(text, "res_high_po_0p35")
    assert parameter(line, "nx") == 5 * devices.SNAKE_FOLDS
    assert parameter(line, "l") * parameter(line, "nx") == pytest.approx(5 * cell["RT"]["l"], abs=0.01)


def test_capacitor_size_reaches_the_script(tmp_path):
    text = layout.script(sizing_with(tmp_path, "CC1", "w", "20"))
    widths = sorted(parameter(line, "w") for line in generator_lines(text, "cap_mim_m3_1"))
    assert widths[0] == 20
    assert widths[1] == devices.load_sizing(SIZING)["CC2"]["w"]


def test_every_unit_is_placed_once(script):
    names = re.findall(r"^identify (\S+)$", script, re.MULTILINE)
    drawn = [name for name in names if not name.startswith(("xdummy_", "xrt_"))]
    cell = devices.load_sizing(SIZING)
    assert len(drawn) == len(set(drawn))
    assert len(drawn) == sum(device["units"] * device.get("stack", 1) for name, device in cell.items() if name != "RT")
    assert [name for name in names if name.startswith("xrt_")] == ["xrt_0"]


def test_resistor_is_one_serpentine_of_every_unit(script):
    cell = devices.load_sizing(SIZING)
    [line] = generator_lines(script, "res_high_po_0p35")
    assert "snake 1" in line
    assert parameter(line, "nx") % 2 == 0
    assert parameter(line, "l") * parameter(line, "nx") == pytest.approx(cell["RT"]["units"] * cell["RT"]["l"], abs=0.01)


def test_every_port_is_labelled(script):
    labels = re.findall(r"^label (\S+) c (m\d)$", script, re.MULTILINE)
    assert labels == [(port, "m3") for port in ["inp", "inn", "out", "vbc", "vbn", "en", "vdd", "vss"]]
    assert [port for port, _ in labels] == ports_of("gm_ota")


def test_ports_leave_the_transconductor_at_its_right_edge(drawn):
    _, router = drawn
    grid = router.grid
    assert sorted(router.exits) == sorted(ports_of("gm_ota"))
    assert {grid.split(node)[:2] for node in router.exits.values()} == {(1, grid.nx - 1)}


def gm_ota_bounds(drawn):
    bands, router = drawn
    x1, y1, x2, y2 = draw.draw(bands, router).bounds()
    return (x2 - x1) / devices.GRID, (y2 - y1) / devices.GRID


def test_block_is_near_square(drawn):
    width, height = gm_ota_bounds(drawn)
    assert max(width, height) / min(width, height) < 1.5


def test_block_is_within_its_area_goal(drawn):
    width, height = gm_ota_bounds(drawn)
    assert width * height <= 12000
