"""A leaf cell from the committed sizing: its floorplan built, placed, routed and drawn."""

from .devices import LayoutError, load_sizing, schematic
from .place import build, place
from .route import Router
from .draw import draw
from .gm_ota import GM_OTA
from .lpf_bias import LPF_BIAS

FLOORPLANS = {"gm_ota": GM_OTA, "lpf_bias": LPF_BIAS}

# every port of a leaf leaves on met3 at the side that faces the block's channel
EXIT_SIDES = {"gm_ota": "right", "lpf_bias": "left"}


def layout(sizing_path, name="gm_ota"):
    if name not in FLOORPLANS:
        raise LayoutError(f"{name} is not a leaf cell")
    cell = load_sizing(sizing_path, name)
    sheet = schematic(name, cell, sizing_path)
    bands = build(cell, sheet.devices, FLOORPLANS[name])
    place(bands)
    router = Router(bands, sheet.ports, EXIT_SIDES[name]).run()
    return bands, router, draw(bands, router)
