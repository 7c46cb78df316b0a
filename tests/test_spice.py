import pytest

from boxtune import spice

LOG = "fc_lo_khz = 0.52\nnote = ok\nFC_HI_KHZ = 16.9\ngm_ns = 24.3\ngm_ns = 995\n"


def test_printed_keeps_every_value_in_order():
    assert spice.printed(LOG, ["gm_ns", "fc_hi_khz", "idd_ua"]) == {"gm_ns": [24.3, 995.0], "fc_hi_khz": [16.9],
                                                                      "idd_ua": []}


def test_values_takes_exactly_one_of_each():
    assert spice.values(LOG, ["fc_lo_khz", "fc_hi_khz"]) == {"fc_lo_khz": 0.52, "fc_hi_khz": 16.9}
    with pytest.raises(spice.SpiceError, match="no value of idd_ua"):
        spice.values(LOG, ["idd_ua"])
    with pytest.raises(spice.SpiceError, match="gm_ns 2 times"):
        spice.values(LOG, ["gm_ns"])


@pytest.mark.parametrize("line, message", [("gm_ns = 24.3x", "not a number"), ("gm_ns = nan", "not finite")])
def test_garbled_value_fails(line, message):
    with pytest.raises(spice.SpiceError, match=message):
        spice.printed(line, ["gm_ns"])
    assert spice.printed(line, ["fc_lo_khz"]) == {"fc_lo_khz": []}
