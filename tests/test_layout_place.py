import pytest

from boxtune.layout import devices, place, route
from layout_common import drawn, segment_of, positions


# common centroid

def test_pair_and_amplifier_inputs_are_common_centroid():
    assert place.centroid({"M1": 2, "M2": 2}) == ["M1", "M2", "M2", "M1"]
    assert place.centroid({"MC": 4, "MA": 2, "MB": 2}) == ["MC", "MA", "MB", "MC", "MC", "MB", "MA", "MC"]


def test_odd_units_stand_in_the_middle():
    order = place.centroid({"MP0": 9, "MPD": 1})
    assert order[:4] == order[-4:] == ["MP0"] * 4
    assert order[4:6] == ["MP0", "MPD"]


def test_odd_units_pair_off_about_the_middle():
    assert place.centroid({"MNDK": 1, "MNTK": 1, "MND": 1, "MNT": 1}) == ["MNDK", "MND", "MNT", "MNTK"]
    assert place.centroid({"MDA": 1, "MDB": 1, "MNA": 1, "MNB": 1}) == ["MDA", "MNA", "MNB", "MDB"]


def test_conveyor_copies_share_the_centroid_of_their_conveyors():
    order = place.centroid({"M3": 3, "M4": 3, "M5": 1, "M6": 1})
    found = positions([devices.Mos(f"x{name.lower()}_{index}", "nfet_01v8", 400, 1200, "", "", "", "")
                       for index, name in enumerate(order)])
    middle = (len(order) - 1) / 2
    assert found["m3"] == found["m5"] == middle - 0.5
    assert found["m4"] == found["m6"] == middle + 0.5


@pytest.mark.parametrize("counts", [{"MA": 2, "MC": 4}, {"MC": 4, "MA": 2}])
def test_the_larger_count_stands_outermost_in_either_order(counts):
    assert place.centroid(counts) == ["MC", "MA", "MC", "MC", "MA", "MC"]


@pytest.mark.parametrize("names", [["MA", "MB", "MC"], ["M1", "M2"], ["M3", "M4", "M5", "M6"], ["MP0", "MPD"],
                                   ["MNT", "MNTK"], ["MDA", "MNA", "MDB", "MNB"], ["M7", "M8"]])
def test_groups_are_drawn_with_end_dummies(drawn, names):
    bands, _ = drawn
    devices = segment_of(bands, names[0]).devices
    group = [index for index, device in enumerate(devices) if device.name.split("_")[0][1:].upper() in names]
    assert devices[group[0] - 1].name.startswith("xdummy_")
    assert devices[group[-1] + 1].name.startswith("xdummy_")
    assert all(not devices[index].name.startswith("xdummy_") for index in range(group[0], group[-1] + 1))


@pytest.mark.parametrize("names", [["MA", "MB", "MC"], ["M1", "M2"], ["MP0", "MPD"]])
def test_drawn_groups_are_common_centroid(drawn, names):
    bands, _ = drawn
    places = {}
    for row in place.rows_of(bands):
        for segment in row.segments:
            for device in segment.devices:
                if device.name.split("_")[0][1:].upper() in names:
                    places.setdefault(device.name.split("_")[0], []).append((device.x, device.gate_y))
    centres = [(sum(x for x, _ in found) / len(found), sum(y for _, y in found) / len(found))
               for found in places.values()]
    assert max(x for x, _ in centres) - min(x for x, _ in centres) < 2
    assert max(y for _, y in centres) - min(y for _, y in centres) < 2


def test_array_without_an_end_device_has_a_dummy_at_both_ends_of_each_row():
    assert place.array_rows({"MC": 2, "MA": 1, "MB": 1}, None) == [
        ["dummy", "MC", "MA", "MB", "MC", "dummy"], ["dummy", "MC", "MB", "MA", "MC", "dummy"]]


def load_array_centres(drawn):
    bands, _ = drawn
    rows = [row for row in place.rows_of(bands) if row.segments[0].devices[1].name.startswith(("xms", "xmpl"))]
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
    plates = [devices.Mim("xcc1_0", "o1", "d1", 2678, 2678), devices.Mim("xcc2_0", "o2", "d2", 2678, 2678)]
    plated = devices.MIM_SHIFT + 2 * 2 * plates[0].half_width + devices.MIM_GAP
    snake = devices.Snake(["xrt_0"], [("s", "r")], 70, devices.SNAKE_FOLDS * (plated + longer))
    stack = place.Stack(resistor=snake, capacitors=plates)
    place.place_stack(stack, 0, 0)
    assert snake.length == stack.width == plated + longer
    assert stack.reach == max(plated, plated + longer)


@pytest.mark.parametrize("lower_well, upper_well, gap", [
    (None, False, place.ROW_SPACE),
    (None, True, place.WELL_TO_DIFF + devices.NWELL_SURROUND),
    (900, False, place.WELL_TO_DIFF + devices.NWELL_SURROUND),
    (900, True, place.WELL_SPACE + devices.NWELL_SURROUND),
    (400, True, place.WELL_TO_DIFF + devices.NWELL_SURROUND),
])
def test_rows_keep_their_well_spacing(lower_well, upper_well, gap):
    """A well top below the row's top (an n segment beside a p one) must not pull the next row down."""
    assert place.row_gap(900, lower_well, upper_well) == 900 + gap


def test_capacitors_sit_over_the_resistor_clear_of_its_ends(drawn):
    bands, _ = drawn
    stack = next(stack for band in bands for stack in band if stack.resistor is not None)
    snake = stack.resistor
    for mim in stack.capacitors:
        x1, y1, x2, y2 = mim.plate
        assert stack.x0 <= x1 and x2 <= stack.x0 + stack.reach
        assert stack.y0 <= y1 and y2 <= stack.y0 + stack.height
        assert mim.capm[0] - devices.MIM_TO_METAL3 - route.NODE_REACH[1] > snake.contact(0)[0] + 80


def test_band_above_the_resistor_keeps_n_diffusion_clear_of_its_implant(drawn):
    # rpm.3 + rpm.6 + nsd.5a: the implant reaches 0.46 um past the poly, and N+ diffusion keeps 0.325 um from it;
    # the n tap of a p row starts at the row's lower edge, which a longer R_T put over the snake's right end
    bands, _ = drawn
    (snake,) = [stack for stack in bands[0] if stack.resistor is not None]
    above = min(stack.y0 for stack in bands[1])
    assert (above - (snake.y0 + snake.height)) * 0.005 >= 0.46 + 0.325
