import pytest

from boxtune import layout
from boxtune.layout import devices, leaf
from layout_common import CASES, SIZING, sizing_with, script


# limits of the sizing

@pytest.mark.parametrize("value, drawn_units", [(1.01, 202), (1.005, None), (1.003, None)])
def test_sizes_must_lie_on_the_grid(value, drawn_units):
    if drawn_units is None:
        with pytest.raises(layout.LayoutError, match="off the 10 nm grid"):
            devices.units(value, "w")
    else:
        assert devices.units(value, "w") == drawn_units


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
    monkeypatch.setitem(leaf.FLOORPLANS, "gm_ota", without(leaf.FLOORPLANS["gm_ota"], "CS"))
    with pytest.raises(layout.LayoutError, match="device CS is not in the floorplan"):
        layout.script(SIZING)
