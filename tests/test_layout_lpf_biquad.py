import re

import pytest

from boxtune import layout
from boxtune.layout import devices, lpf_biquad
from layout_common import CASES, SIZING, sizing_with, ports_of, generator_lines, script, block, block_script


# capacitor array

def centres(order):
    found = {}
    for line, slots in enumerate(order):
        for slot, name in enumerate(slots):
            found.setdefault(name, []).append((line, slot))
    return {name: (sum(x for x, _ in places) / len(places), sum(y for _, y in places) / len(places))
            for name, places in found.items()}


@pytest.mark.parametrize("counts", [{"C1": 24, "C2": 11}, {"C2": 11, "C1": 24}, {"C1": 11, "C2": 24}])
def test_capacitors_share_the_centre_of_the_array_in_either_order(counts):
    order = lpf_biquad.common_centroid(counts, 5, 7)
    assert centres(order) == {name: (2, 3) for name in counts}
    assert sum(slots.count(name) for slots in order for name in counts) == 35

    # the smaller capacitor is spread, the larger takes what is left
    smaller = min(counts, key=counts.get)
    assert order[2][3] == smaller
    assert all(slots.count(smaller) <= 3 for slots in order)


def test_spare_slots_take_dummies_on_the_centroid():
    order = lpf_biquad.common_centroid({"C1": 22, "C2": 11}, 5, 7)
    assert sum(slots.count("dummy") for slots in order) == 2
    assert centres(order)["dummy"] == centres(order)["C1"] == centres(order)["C2"] == (2, 3)


@pytest.mark.parametrize("lines, length, refused", [(5, 7, False), (6, 6, True), (5, 6, True)])
def test_grid_without_a_centre_or_too_small_is_refused(lines, length, refused):
    if refused:
        with pytest.raises(layout.LayoutError):
            lpf_biquad.common_centroid({"C1": 24, "C2": 11}, lines, length)
    else:
        lpf_biquad.common_centroid({"C1": 24, "C2": 11}, lines, length)


@pytest.mark.parametrize("longest, shape", [(7, (5, 7)), (6, (7, 5)), (35, (1, 35))])
def test_array_takes_the_fewest_lines_that_fit(longest, shape):
    order = lpf_biquad.array_shape({"C1": 24, "C2": 11}, longest)
    assert (len(order), len(order[0])) == shape


def test_two_odd_capacitors_are_refused():
    with pytest.raises(layout.LayoutError, match="common centroid"):
        lpf_biquad.array_shape({"C1": 23, "C2": 11}, 7)


# block

def test_block_follows_the_capacitor_units(tmp_path, block_script):
    text = layout.script(sizing_with(tmp_path, "C1", "units", "22", cell="lpf_biquad"), "lpf_biquad")
    assert len(re.findall(r"^identify xc1_\d+$", block_script, re.MULTILINE)) == 24
    assert len(re.findall(r"^identify xc1_\d+$", text, re.MULTILINE)) == 22


def test_block_follows_the_capacitor_size(tmp_path, block_script):
    text = SIZING.read_text()
    for name in ("C1", "C2"):
        for key in ("w", "l"):
            text = sizing_with(tmp_path, name, key, "14", cell="lpf_biquad", text=text).read_text()
    after = layout.script(tmp_path / "sizing.toml", "lpf_biquad")
    assert {line.split(" m 1")[0].split("cap_mim_m3_1 ")[1] for line in generator_lines(block_script, "cap_mim")} \
        == {"w 15.7 l 15.7"}
    assert {line.split(" m 1")[0].split("cap_mim_m3_1 ")[1] for line in generator_lines(after, "cap_mim")} \
        == {"w 14 l 14"}


def test_every_block_unit_and_cell_is_placed_once(block_script):
    names = re.findall(r"^identify (\S+)$", block_script, re.MULTILINE)
    kept = [name for name in names if not name.startswith("xdummy_")]
    cell = devices.load_sizing(SIZING, "lpf_biquad")
    expected = [f"x{name.lower()}_{index}" for name, device in cell.items() for index in range(device["units"])]
    assert sorted(kept) == sorted(expected + ["xbias", "xota1", "xota2"])
    assert len(names) - len(kept) == 10
    assert "gencell_makecell sky130::sky130_fd_pr__nfet" not in block_script


def test_every_block_port_is_labelled(block_script):
    labels = re.findall(r"^label (\S+) c (m\d)$", block_script, re.MULTILINE)
    assert labels == [(port, "m3") for port in ["vin", "vout", "ibias", "en", "vdd", "vss"]]
    assert [port for port, _ in labels] == ports_of("lpf_biquad")


def test_capacitor_centroids_coincide(block):
    _, array, _, _ = block
    places = {}
    for _, _, name, unit in array.units:
        places.setdefault(name, []).append((unit.x, unit.y))
    found = {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
             for name, points in places.items()}
    assert len(places["C1"]) == 24 and len(places["C2"]) == 11
    assert found["C1"] == found["C2"] == found["dummy"]


def test_every_line_of_the_array_ends_in_dummies(block):
    _, array, _, _ = block
    lines = {}
    for line, slot, name, _ in array.units:
        lines.setdefault(line, []).append((slot, name))
    for slots in lines.values():
        names = [name for _, name in sorted(slots)]
        assert names[0] == names[-1] == "dummy"
        assert "dummy" not in names[1:-1]


def test_plates_go_to_their_nets(block):
    _, array, _, _ = block
    for _, _, name, unit in array.units:
        assert (unit.top, unit.bottom) == {"C1": ("n1", "vss"), "C2": ("vout", "vss"), "dummy": ("vss", "vss")}[name]


def test_no_met5_runs_over_plates_of_both_capacitors(block):
    _, array, _, drawing = block
    plates = [(unit.top, unit.top_plate) for _, _, name, unit in array.units if name != "dummy"]
    for layer, x1, y1, x2, y2 in drawing.shapes:
        if layer != "m5":
            continue
        over = {net for net, (px1, py1, px2, py2) in plates if x1 < px2 and px1 < x2 and y1 < py2 and py1 < y2}
        assert len(over) <= 1


def test_every_net_of_the_block_is_joined(block):
    _, _, router, _ = block
    assert sorted(router.terminals) == ["en", "ibias", "n1", "vbc", "vbn", "vdd", "vin", "vout", "vss"]
    for net, groups in router.terminals.items():
        assert all(any(id(pin) in router.chosen[net] for pin in pins) for pins in groups)
    grid = router.grid
    for node, (net, _) in grid.owner.items():
        assert all(other == net for other, _ in grid.near.get(node, ()))


def test_instances_and_array_do_not_overlap(block):
    children, array, _, _ = block
    boxes = [child.box for child in children] + [array.sheet]
    for index, (ax1, ay1, ax2, ay2) in enumerate(boxes):
        for bx1, by1, bx2, by2 in boxes[index + 1:]:
            assert ax2 <= bx1 or bx2 <= ax1 or ay2 <= by1 or by2 <= ay1


def test_block_is_within_its_area(block):
    x1, y1, x2, y2 = block[3].bounds()
    assert (x2 - x1) * (y2 - y1) / devices.GRID**2 <= 50000


@pytest.mark.parametrize("size, refused", [("3.39", False), ("3.38", True)])
def test_unit_just_too_narrow_for_its_via4_is_refused(tmp_path, size, refused):
    text = SIZING.read_text()
    for name in ("C1", "C2"):
        for key in ("w", "l"):
            text = sizing_with(tmp_path, name, key, size, cell="lpf_biquad", text=text).read_text()
    cell = devices.load_sizing(tmp_path / "sizing.toml", "lpf_biquad")
    instances = devices.schematic("lpf_biquad", cell, tmp_path / "sizing.toml").devices
    if refused:
        with pytest.raises(layout.LayoutError, match="no room for a via4"):
            lpf_biquad.capacitor_array(cell, instances, 0, 0, 40000)
    else:
        array = lpf_biquad.capacitor_array(cell, instances, 0, 0, 40000)
        assert len(array.units) == 35 + 2 * len(array.order)


# refused block sizings

def test_missing_block_sizing_is_refused(tmp_path):
    with pytest.raises(layout.LayoutError, match="can't be read"):
        layout.script(tmp_path / "none.toml", "lpf_biquad")


def test_garbled_block_sizing_is_refused():
    with pytest.raises(layout.LayoutError, match="not valid TOML"):
        layout.script(CASES / "layout_garbled.toml", "lpf_biquad")


def test_block_sizing_without_its_section_is_refused(tmp_path):
    text = SIZING.read_text().replace("[lpf_biquad.", "[biquad.")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(layout.LayoutError, match=r"no \[lpf_biquad\] section"):
        layout.script(path, "lpf_biquad")


@pytest.mark.parametrize("device, key, value, message", [
    ("C1", "model", '"cap_mim_m3_2"', "C1 must be cap_mim_m3_1"),
    ("C2", "w", "15.6", "C1 and C2 must be units of one size"),
    ("C1", "l", "15.8", "C1 and C2 must be units of one size"),
    ("C1", "units", "23", "common centroid"),
    ("C2", "units", "0", "at least one unit"),
    ("C2", "w", '"wide"', "C2.w is missing or not a number"),
])
def test_bad_block_value_is_refused(tmp_path, device, key, value, message):
    with pytest.raises(layout.LayoutError, match=message):
        layout.script(sizing_with(tmp_path, device, key, value, cell="lpf_biquad"), "lpf_biquad")
