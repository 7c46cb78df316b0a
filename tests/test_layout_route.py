import pytest

from boxtune.layout import devices, route
from layout_common import drawn


# routing

@pytest.mark.parametrize("layer, apart, rows, free", [
    (0, 83, 0, False), (0, 84, 0, True),
    (1, 219, 0, False), (1, 220, 0, True),
    (2, 125, 1, False), (2, 126, 1, True), (2, 0, 2, True),
])
def test_nets_keep_their_spacing_on_the_grid(layer, apart, rows, free):
    grid = route.Grid([0, apart] if apart else [0], [0, 128, 256])
    grid.claim("a", grid.node(layer, 0, 0))
    assert grid.usable("b", grid.node(layer, len(grid.xs) - 1, rows)) == free


def test_a_walled_in_net_finds_the_nets_in_its_way():
    grid = route.Grid([0, 300, 600], [0])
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
                x1, y1, x2, y2 = route.grow(mim.capm, devices.MIM_TO_METAL3, devices.MIM_TO_METAL3)
            else:
                x1, y1, x2, y2 = mim.plate
            assert not (x1 <= x <= x2 and y1 <= y <= y2)
