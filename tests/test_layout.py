import os
import re
import shutil
from pathlib import Path

import pytest

from boxtune import layout

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"


def sizing_with(tmp_path, device, key, value, cell="gm_ota", text=None):
    text = SIZING.read_text() if text is None else text
    pattern = re.compile(r"(\[%s\.%s\]\n(?:[^\[\n].*\n)*?%s = )[^\n]*" % (cell, re.escape(device), key))
    text, count = pattern.subn(lambda match: match.group(1) + value, text, count=1)
    assert count == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def ports_of(name):
    return layout.schematic(name, layout.load_sizing(SIZING, name), SIZING).ports


def generator_lines(text, model):
    return [line for line in text.splitlines() if "gencell_makecell" in line and model in line]


def parameter(line, name):
    return float(re.search(r"\b%s (\S+)" % name, line).group(1))


@pytest.fixture(scope="module")
def script():
    return layout.script(SIZING)


@pytest.fixture(scope="module")
def drawn():
    bands, router, _ = layout.layout(SIZING)
    return bands, router


@pytest.fixture(scope="module")
def bias_script():
    return layout.script(SIZING, "lpf_bias")


@pytest.fixture(scope="module")
def bias_drawn():
    bands, router, drawing = layout.layout(SIZING, "lpf_bias")
    return bands, router, drawing


@pytest.fixture(scope="module")
def block():
    return layout.block(SIZING)


@pytest.fixture(scope="module")
def block_script(block):
    return layout.render(layout.BLOCK, SIZING, block[3])


def segment_of(bands, name):
    return next(segment for row in layout.rows_of(bands) for segment in row.segments
                if any(device.name.startswith(f"x{name.lower()}_") for device in segment.devices))


def positions(devices):
    found = {}
    for index, device in enumerate(devices):
        if not device.name.startswith("xdummy_"):
            found.setdefault(device.name[1:].rsplit("_", 1)[0].split("_")[0], []).append(index)
    return {name: sum(places) / len(places) for name, places in found.items()}


# the script follows the sizing

def test_width_reaches_the_script(tmp_path, script):
    after = layout.script(sizing_with(tmp_path, "M1", "w", "1.5"))
    assert not any("w 1.5 l 8 " in line for line in generator_lines(script, "pfet_01v8_lvt"))
    assert any("w 1.5 l 8 " in line for line in generator_lines(after, "pfet_01v8_lvt"))


def test_resistor_units_reach_the_script(tmp_path):
    cell = layout.load_sizing(SIZING)
    text = layout.script(sizing_with(tmp_path, "RT", "units", "5"))
    [line] = generator_lines(text, "res_high_po_0p35")
    assert parameter(line, "nx") == 5 * layout.SNAKE_FOLDS
    assert parameter(line, "l") * parameter(line, "nx") == pytest.approx(5 * cell["RT"]["l"], abs=0.01)


def test_capacitor_size_reaches_the_script(tmp_path):
    text = layout.script(sizing_with(tmp_path, "CC1", "w", "20"))
    widths = sorted(parameter(line, "w") for line in generator_lines(text, "cap_mim_m3_1"))
    assert widths[0] == 20
    assert widths[1] == layout.load_sizing(SIZING)["CC2"]["w"]


def test_every_unit_is_placed_once(script):
    names = re.findall(r"^identify (\S+)$", script, re.MULTILINE)
    drawn = [name for name in names if not name.startswith(("xdummy_", "xrt_"))]
    cell = layout.load_sizing(SIZING)
    assert len(drawn) == len(set(drawn))
    assert len(drawn) == sum(device["units"] * device.get("stack", 1) for name, device in cell.items() if name != "RT")
    assert [name for name in names if name.startswith("xrt_")] == ["xrt_0"]


def test_resistor_is_one_serpentine_of_every_unit(script):
    cell = layout.load_sizing(SIZING)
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


# common centroid

def test_pair_and_amplifier_inputs_are_common_centroid():
    assert layout.centroid({"M1": 2, "M2": 2}) == ["M1", "M2", "M2", "M1"]
    assert layout.centroid({"MC": 4, "MA": 2, "MB": 2}) == ["MC", "MA", "MB", "MC", "MC", "MB", "MA", "MC"]


def test_odd_units_stand_in_the_middle():
    order = layout.centroid({"MP0": 9, "MPD": 1})
    assert order[:4] == order[-4:] == ["MP0"] * 4
    assert order[4:6] == ["MP0", "MPD"]


def test_odd_units_pair_off_about_the_middle():
    assert layout.centroid({"MNDK": 1, "MNTK": 1, "MND": 1, "MNT": 1}) == ["MNDK", "MND", "MNT", "MNTK"]
    assert layout.centroid({"MDA": 1, "MDB": 1, "MNA": 1, "MNB": 1}) == ["MDA", "MNA", "MNB", "MDB"]


def test_conveyor_copies_share_the_centroid_of_their_conveyors():
    order = layout.centroid({"M3": 3, "M4": 3, "M5": 1, "M6": 1})
    found = positions([layout.Mos(f"x{name.lower()}_{index}", "nfet_01v8", 400, 1200, "", "", "", "")
                       for index, name in enumerate(order)])
    middle = (len(order) - 1) / 2
    assert found["m3"] == found["m5"] == middle - 0.5
    assert found["m4"] == found["m6"] == middle + 0.5


@pytest.mark.parametrize("counts", [{"MA": 2, "MC": 4}, {"MC": 4, "MA": 2}])
def test_the_larger_count_stands_outermost_in_either_order(counts):
    assert layout.centroid(counts) == ["MC", "MA", "MC", "MC", "MA", "MC"]


@pytest.mark.parametrize("names", [["MA", "MB", "MC"], ["M1", "M2"], ["M3", "M4", "M5", "M6"], ["MP0", "MPD"],
                                   ["MNT", "MNTK"], ["MDA", "MNA", "MDB", "MNB"], ["M7", "M8"]])
def test_groups_are_drawn_with_end_dummies(drawn, names):
    bands, _ = drawn
    devices = segment_of(bands, names[0]).devices
    group = [index for index, device in enumerate(devices) if device.name.split("_")[0][1:].upper() in names]
    assert devices[group[0] - 1].name.startswith("xdummy_")
    assert devices[group[-1] + 1].name.startswith("xdummy_")
    assert all(not devices[index].name.startswith("xdummy_") for index in range(group[0], group[-1] + 1))


@pytest.mark.parametrize("names", [["MA", "MB", "MC"], ["M1", "M2"]])
def test_drawn_groups_are_common_centroid(drawn, names):
    bands, _ = drawn
    devices = [device for device in segment_of(bands, names[0]).devices
               if device.name.split("_")[0][1:].upper() in names]
    xs = {}
    for device in devices:
        xs.setdefault(device.name.split("_")[0], []).append(device.x)
    centres = {name: sum(values) / len(values) for name, values in xs.items()}
    assert max(centres.values()) - min(centres.values()) < 2


def load_array_centres(drawn):
    bands, _ = drawn
    rows = [row for row in layout.rows_of(bands) if row.segments[0].devices[1].name.startswith(("xms", "xmpl"))]
    assert len(rows) == 2
    places = {}
    for row in rows:
        for device in row.segments[0].devices:
            if not device.name.startswith("xdummy_"):
                places.setdefault(device.name.split("_")[0], []).append((device.x, device.gate_y))
    assert sorted(places) == ["xmpl", "xmsa", "xmsb", "xmsc"]
    assert rows[0].segments[0].devices[0].name.startswith("xdummy_")
    assert rows[1].segments[0].devices[-1].name.startswith("xdummy_")
    return {name: (sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
            for name, found in places.items()}


@pytest.mark.xfail(strict=True, reason="listed miss: MPL, drawn at W 7.52 um for a vbl branch of 0.5 ibias (gm_ota, "
                                       "section Supply current), stands on the rail of rows of W 18.8 um devices, so "
                                       "its gates sit 5.64 um below the loads' centre; a gradient there moves all "
                                       "three loads together")
def test_load_array_is_common_centroid_in_both_directions(drawn):
    centres = load_array_centres(drawn).values()
    assert max(x for x, _ in centres) - min(x for x, _ in centres) < 2
    assert max(y for _, y in centres) - min(y for _, y in centres) < 2


def test_loads_share_their_centre_and_the_reference_its_column(drawn):
    centres = load_array_centres(drawn)
    loads = [centres[name] for name in ("xmsa", "xmsb", "xmsc")]
    assert max(x for x, _ in loads) - min(x for x, _ in loads) < 2
    assert max(y for _, y in loads) - min(y for _, y in loads) < 2
    assert abs(centres["xmpl"][0] - loads[0][0]) < 2


# placement

@pytest.mark.parametrize("longer", [-400, 400])
def test_plates_reach_as_far_as_the_wider_of_resistor_and_plates(longer):
    plates = [layout.Mim("xcc1_0", "o1", "d1", 2678, 2678), layout.Mim("xcc2_0", "o2", "d2", 2678, 2678)]
    plated = layout.MIM_SHIFT + 2 * 2 * plates[0].half_width + layout.MIM_GAP
    snake = layout.Snake(["xrt_0"], [("s", "r")], 70, layout.SNAKE_FOLDS * (plated + longer))
    stack = layout.Stack(resistor=snake, capacitors=plates)
    layout.place_stack(stack, 0, 0)
    assert snake.length == stack.width == plated + longer
    assert stack.reach == max(plated, plated + longer)


@pytest.mark.parametrize("lower_well, upper_well, gap", [
    (None, False, layout.ROW_SPACE),
    (None, True, layout.WELL_TO_DIFF + layout.NWELL_SURROUND),
    (900, False, layout.WELL_TO_DIFF + layout.NWELL_SURROUND),
    (900, True, layout.WELL_SPACE + layout.NWELL_SURROUND),
    (400, True, layout.WELL_TO_DIFF + layout.NWELL_SURROUND),
])
def test_rows_keep_their_well_spacing(lower_well, upper_well, gap):
    """A well top below the row's top (an n segment beside a p one) must not pull the next row down."""
    assert layout.row_gap(900, lower_well, upper_well) == 900 + gap


def test_capacitors_sit_over_the_resistor_clear_of_its_ends(drawn):
    bands, _ = drawn
    stack = next(stack for band in bands for stack in band if stack.resistor is not None)
    snake = stack.resistor
    for mim in stack.capacitors:
        x1, y1, x2, y2 = mim.plate
        assert stack.x0 <= x1 and x2 <= stack.x0 + stack.reach
        assert stack.y0 <= y1 and y2 <= stack.y0 + stack.height
        assert mim.capm[0] - layout.MIM_TO_METAL3 - layout.NODE_REACH[1] > snake.contact(0)[0] + 80


def test_band_above_the_resistor_keeps_n_diffusion_clear_of_its_implant(drawn):
    # rpm.3 + rpm.6 + nsd.5a: the implant reaches 0.46 um past the poly, and N+ diffusion keeps 0.325 um from it;
    # the n tap of a p row starts at the row's lower edge, which a longer R_T put over the snake's right end
    bands, _ = drawn
    (snake,) = [stack for stack in bands[0] if stack.resistor is not None]
    above = min(stack.y0 for stack in bands[1])
    assert (above - (snake.y0 + snake.height)) * 0.005 >= 0.46 + 0.325


# routing

@pytest.mark.parametrize("layer, apart, rows, free", [
    (0, 83, 0, False), (0, 84, 0, True),
    (1, 219, 0, False), (1, 220, 0, True),
    (2, 125, 1, False), (2, 126, 1, True), (2, 0, 2, True),
])
def test_nets_keep_their_spacing_on_the_grid(layer, apart, rows, free):
    grid = layout.Grid([0, apart] if apart else [0], [0, 128, 256])
    grid.claim("a", grid.node(layer, 0, 0))
    assert grid.usable("b", grid.node(layer, len(grid.xs) - 1, rows)) == free


def test_a_walled_in_net_finds_the_nets_in_its_way():
    grid = layout.Grid([0, 300, 600], [0])
    grid.blocked.update(grid.node(layer, xi, 0) for layer in (0, 2) for xi in range(3))
    grid.claim("b", grid.node(1, 1, 0))
    start, end = grid.node(1, 0, 0), grid.node(1, 2, 0)
    assert grid.search("a", {start}, {end}) is None
    forced = grid.search("a", {start}, {end}, force=True)
    assert forced == [start, grid.node(1, 1, 0), end]
    assert set().union(*(grid.blockers("a", node) for node in forced)) == {"b"}


def test_routes_of_different_nets_never_come_too_close(drawn):
    _, router = drawn
    grid = router.grid
    for node, (net, _) in grid.owner.items():
        assert all(other == net for other, _ in grid.near.get(node, ()))


def test_no_met3_or_met4_runs_under_a_capacitor(drawn):
    bands, router = drawn
    grid = router.grid
    mims = [mim for band in bands for stack in band for mim in stack.capacitors]
    for node in grid.owner:
        layer, xi, yi = grid.split(node)
        if layer == 0:
            continue
        x, y = grid.xs[xi], grid.ys[yi]
        for mim in mims:
            if layer == 1:
                x1, y1, x2, y2 = layout.grow(mim.capm, layout.MIM_TO_METAL3, layout.MIM_TO_METAL3)
            else:
                x1, y1, x2, y2 = mim.plate
            assert not (x1 <= x <= x2 and y1 <= y <= y2)


def gm_ota_bounds(drawn):
    bands, router = drawn
    x1, y1, x2, y2 = layout.draw(bands, router).bounds()
    return (x2 - x1) / layout.GRID, (y2 - y1) / layout.GRID


def test_block_is_near_square(drawn):
    width, height = gm_ota_bounds(drawn)
    assert max(width, height) / min(width, height) < 1.5


@pytest.mark.xfail(strict=True, reason="listed miss: with the resize for the offset (gm_ota, section Offset and "
                                       "window) and the bias branches of the supply work (section Supply current), "
                                       "gm_ota is drawn at 145.645 x 98.075 um, 14,284 um2, over the 12,000 um2 goal")
def test_block_is_within_its_area_goal(drawn):
    width, height = gm_ota_bounds(drawn)
    assert width * height <= 12000


# limits of the sizing

@pytest.mark.parametrize("value, drawn_units", [(1.01, 202), (1.005, None), (1.003, None)])
def test_sizes_must_lie_on_the_grid(value, drawn_units):
    if drawn_units is None:
        with pytest.raises(layout.LayoutError, match="off the 10 nm grid"):
            layout.units(value, "w")
    else:
        assert layout.units(value, "w") == drawn_units


@pytest.mark.parametrize("length, refused", [("0.72", False), ("0.7", True)])
def test_gate_just_under_the_shortest_is_refused(tmp_path, length, refused):
    path = sizing_with(tmp_path, "MKA", "l", length)
    if refused:
        with pytest.raises(layout.LayoutError, match="no room for a gate via"):
            layout.script(path)
    else:
        assert "w 6 l 0.72 " in layout.script(path)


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
    ("M1", "units", "1.5", "M1.units is missing or not a whole number"),
    ("M1", "w", "1.003", "off the 10 nm grid"),
    ("MSA", "stack", "0", "MSA.stack must be a whole number of at least 1"),
    ("MSA", "stack", "1", "even number of MSA devices"),
    ("RT", "model", '"res_xhigh_po_0p35"', "RT must be res_high_po_0p35"),
    ("CC1", "model", '"cap_mim_m3_2"', "CC1 must be cap_mim_m3_1"),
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


def without(plan, name):
    if isinstance(plan, (list, tuple)):
        kept = [without(item, name) for item in plan if item != name]
        return type(plan)(kept)
    return plan


def test_device_left_out_of_the_floorplan_is_refused(monkeypatch):
    monkeypatch.setitem(layout.FLOORPLANS, "gm_ota", without(layout.FLOORPLANS["gm_ota"], "CS"))
    with pytest.raises(layout.LayoutError, match="device CS is not in the floorplan"):
        layout.script(SIZING)


# magic

def test_magic_writes_every_gds(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = tmp_path / "layout"
    written = layout.run(SIZING, out)
    assert written == [out / f"{name}.gds" for name in ("lpf_bias", "gm_ota", "lpf_biquad")]
    for gds in written:
        assert gds.stat().st_size > 10000
        assert gds.with_suffix(".tcl").is_file()
        assert "gds written" in gds.with_suffix(".log").read_text()

    # the block holds the leaves' own cells, read from their GDS
    data = written[2].read_bytes()
    assert b"gm_ota" in data and b"lpf_bias" in data
    assert (out / "lpf_biquad.tcl").read_text().count("getcell gm_ota ") == 2


# bias cell

def test_bias_width_reaches_the_script(tmp_path, bias_script):
    after = layout.script(sizing_with(tmp_path, "MND", "w", "7", cell="lpf_bias"), "lpf_bias")
    assert not any("w 7 l 4 " in line for line in generator_lines(bias_script, "nfet_01v8_lvt"))
    assert any("w 7 l 4 " in line for line in generator_lines(after, "nfet_01v8_lvt"))


def test_every_bias_unit_is_placed_once(bias_script):
    names = re.findall(r"^identify (\S+)$", bias_script, re.MULTILINE)
    drawn = [name for name in names if not name.startswith("xdummy_")]
    cell = layout.load_sizing(SIZING, "lpf_bias")
    assert sorted(drawn) == sorted(f"x{name.lower()}_{index}" for name, device in cell.items()
                                   for index in range(device["units"]))


def test_every_bias_port_is_labelled_at_its_left_edge(bias_script, bias_drawn):
    labels = re.findall(r"^label (\S+) c (m\d)$", bias_script, re.MULTILINE)
    assert labels == [(port, "m3") for port in ["ibias", "en", "vbn", "vdd", "vss"]]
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
    assert (x2 - x1) * (y2 - y1) / layout.GRID**2 < 500


def test_bias_sizing_without_its_section_is_refused(tmp_path):
    text = SIZING.read_text().replace("[lpf_bias.", "[bias.")
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    with pytest.raises(layout.LayoutError, match=r"no \[lpf_bias\] section"):
        layout.script(path, "lpf_bias")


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
    order = layout.common_centroid(counts, 5, 7)
    assert centres(order) == {name: (2, 3) for name in counts}
    assert sum(slots.count(name) for slots in order for name in counts) == 35

    # the smaller capacitor is spread, the larger takes what is left
    smaller = min(counts, key=counts.get)
    assert order[2][3] == smaller
    assert all(slots.count(smaller) <= 3 for slots in order)


def test_spare_slots_take_dummies_on_the_centroid():
    order = layout.common_centroid({"C1": 22, "C2": 11}, 5, 7)
    assert sum(slots.count("dummy") for slots in order) == 2
    assert centres(order)["dummy"] == centres(order)["C1"] == centres(order)["C2"] == (2, 3)


@pytest.mark.parametrize("lines, length, refused", [(5, 7, False), (6, 6, True), (5, 6, True)])
def test_grid_without_a_centre_or_too_small_is_refused(lines, length, refused):
    if refused:
        with pytest.raises(layout.LayoutError):
            layout.common_centroid({"C1": 24, "C2": 11}, lines, length)
    else:
        layout.common_centroid({"C1": 24, "C2": 11}, lines, length)


@pytest.mark.parametrize("longest, shape", [(7, (5, 7)), (6, (7, 5)), (35, (1, 35))])
def test_array_takes_the_fewest_lines_that_fit(longest, shape):
    order = layout.array_shape({"C1": 24, "C2": 11}, longest)
    assert (len(order), len(order[0])) == shape


def test_two_odd_capacitors_are_refused():
    with pytest.raises(layout.LayoutError, match="common centroid"):
        layout.array_shape({"C1": 23, "C2": 11}, 7)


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
    cell = layout.load_sizing(SIZING, "lpf_biquad")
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
    assert sorted(router.terminals) == ["en", "ibias", "n1", "vbn", "vdd", "vin", "vout", "vss"]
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
    assert (x2 - x1) * (y2 - y1) / layout.GRID**2 <= 50000


@pytest.mark.parametrize("size, refused", [("3.39", False), ("3.38", True)])
def test_unit_just_too_narrow_for_its_via4_is_refused(tmp_path, size, refused):
    text = SIZING.read_text()
    for name in ("C1", "C2"):
        for key in ("w", "l"):
            text = sizing_with(tmp_path, name, key, size, cell="lpf_biquad", text=text).read_text()
    cell = layout.load_sizing(tmp_path / "sizing.toml", "lpf_biquad")
    devices = layout.schematic("lpf_biquad", cell, tmp_path / "sizing.toml").devices
    if refused:
        with pytest.raises(layout.LayoutError, match="no room for a via4"):
            layout.capacitor_array(cell, devices, 0, 0, 40000)
    else:
        array = layout.capacitor_array(cell, devices, 0, 0, 40000)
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
