"""The cells that boxtune draws, the geometry of the kit's device generators, the committed sizing and the
schematic read for a cell, and the placed devices: MOS, the resistor serpentine and the MIM capacitor."""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

CELLS = ("lpf_bias", "gm_ota", "lpf_biquad")
LEAVES = ("lpf_bias", "gm_ota")
BLOCK = "lpf_biquad"
TEMPLATES = Path(__file__).resolve().parent.parent / "templates"

# every length below is in Magic internal units of 5 nm
GRID = 200

# device generator geometry (sky130A.tcl with nf 1, guard 0, topc 1, botc 0)
GATE_TO_CONTACT = 29
DIFF_EXTENSION = 58
POLY_EXTENSION = 26
POLY_CONTACT = {"n": 55, "p": 64}
STRIPE_HALF = 23
NWELL_SURROUND = 36
SHORTEST_GATE = 144

# res_high_po_0p35 drawn as one serpentine (snake 1) of all units in series; units
# drawn apart would each get their own resistor implant, which Magic joins with notches
SNAKE_MODEL = "res_high_po_0p35"
SNAKE_FOLDS = 4
SNAKE_PITCH = 166
SNAKE_HALF_WIDTH = 35
SNAKE_CONTACT = 432
SNAKE_IMPLANT = 92

# cap_mim_m3_1 geometry around the cell origin, from the generator
MIM_MODEL = "cap_mim_m3_1"
MIM_PLATE_MARGIN = 372
MIM_CAPM_LEFT = 40
MIM_CAPM_BOTTOM = 40
MIM_TOP_INSET = 39
MIM_STRIP = (100, 4)
MIM_STRIP_OVERHANG = 28

# met3 of another net, a neighbouring plate included, keeps 1.34 um from capm (capm.11)
MIM_TO_METAL3 = 268
MIM_GAP = 230
MIM_SHIFT = 400
MIM_CLEARANCE = 160


class LayoutError(Exception):
    pass


def units(value, what):
    scaled = value * GRID
    if abs(scaled - round(scaled)) > 1e-6 or round(scaled) % 2:
        raise LayoutError(f"{what} = {value} um is off the 10 nm grid")
    return round(scaled)


# sizing and schematic

def load_sizing(path, name="gm_ota"):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise LayoutError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: not valid TOML ({error})") from None
    cell = data.get(name)
    if not isinstance(cell, dict) or not cell:
        raise LayoutError(f"{path}: no [{name}] section")
    for device_name, device in cell.items():
        where = f"{path}: {name}.{device_name}"
        if not isinstance(device, dict):
            raise LayoutError(f"{where} is not a table")
        for key, kind in (("model", str), ("w", (int, float)), ("l", (int, float)), ("units", int)):
            value = device.get(key)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise LayoutError(f"{where}.{key} is missing or not a {kind_name(kind)}")
        if device["w"] <= 0 or device["l"] <= 0 or device["units"] < 1:
            raise LayoutError(f"{where} needs a positive w and l and at least one unit")
        stack = device.get("stack", 1)
        if not isinstance(stack, int) or isinstance(stack, bool) or stack < 1:
            raise LayoutError(f"{where}.stack must be a whole number of at least 1")
    return cell


def kind_name(kind):
    return {str: "string", int: "whole number"}.get(kind, "number")


@dataclass
class Schematic:
    ports: list
    devices: dict
    children: list


def schematic(name, cell, sizing_path):
    """Render the cell's schematic from the sizing: its ports, each device's units with their nets, and its subcells."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        text = environment.get_template(f"{name}.spice.j2").render(cell=cell, sizing_path=str(sizing_path), probe=False)
    except jinja2.UndefinedError as error:
        raise LayoutError(f"{sizing_path}: a device of the {name} schematic is missing ({error.message})") from None
    keys = {device.lower(): device for device in cell}
    ports = None
    devices = {}
    children = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            ports = fields[2:]
        if not fields or not fields[0].startswith("x"):
            continue
        model = next((index for index, value in enumerate(fields) if value.startswith("sky130_fd_pr__")), None)
        if model is None:
            children.append((fields[0], fields[1:-1], fields[-1]))
            continue
        stem = fields[0][1:].rsplit("_", 1)[0]
        device = keys.get(stem) or keys.get(stem.rsplit("_", 1)[0])
        if device is None:
            raise LayoutError(f"{sizing_path}: no device of the sizing draws {fields[0]}")
        devices.setdefault(device, []).append((fields[0], fields[1:model]))
    if ports is None:
        raise LayoutError(f"the {name} schematic has no .subckt {name} line")
    return Schematic(ports, devices, children)


# placed objects

@dataclass
class Mos:
    name: str
    model: str
    w: int
    l: int
    d: str
    g: str
    s: str
    b: str
    x: int = 0
    base: int = 0

    @property
    def polarity(self):
        return "p" if self.model.startswith("pfet") else "n"

    @property
    def contact(self):
        return POLY_CONTACT[self.polarity]

    @property
    def origin_offset(self):
        # the generator centres its bounding box, and rounds a half step of the grid upwards
        return math.ceil((self.contact + 7) / 2)

    @property
    def diff_bottom(self):
        return self.base + POLY_EXTENSION

    @property
    def gate_y(self):
        return self.diff_bottom + self.w // 2

    @property
    def strip_y(self):
        return self.diff_bottom + self.w + self.contact

    @property
    def top(self):
        return self.strip_y + 36

    def column(self, terminal):
        offset = self.l // 2 + GATE_TO_CONTACT
        return self.x - offset if terminal == "d" else self.x + offset

    def net(self, terminal):
        return getattr(self, terminal)


@dataclass
class Snake:
    names: list
    nets: list
    w: int
    l: int
    x: int = 0
    y: int = 0

    @property
    def folds(self):
        return SNAKE_FOLDS * len(self.names)

    @property
    def segment(self):
        return 2 * round(len(self.names) * self.l / self.folds / 2)

    @property
    def length(self):
        return self.segment

    @property
    def height(self):
        return (self.folds - 1) * SNAKE_PITCH + 2 * SNAKE_HALF_WIDTH

    def contact(self, end):
        """The contact box of the first (lower) or last end; an even fold count puts both at the left."""
        y = self.y + SNAKE_HALF_WIDTH + (end * (self.folds - 1) * SNAKE_PITCH)
        return self.x, y - SNAKE_HALF_WIDTH, self.x + SNAKE_CONTACT, y + SNAKE_HALF_WIDTH


@dataclass
class Mim:
    name: str
    top: str
    bottom: str
    w: int
    l: int
    x: int = 0
    y: int = 0

    @property
    def half_width(self):
        return (self.w + MIM_PLATE_MARGIN) // 2

    @property
    def plate(self):
        return (self.x - self.half_width, self.y - self.l // 2 - MIM_CAPM_BOTTOM,
                self.x + self.half_width, self.y + self.l // 2 + MIM_CAPM_BOTTOM)

    @property
    def capm(self):
        left = self.x - self.half_width + MIM_CAPM_LEFT
        return left, self.y - self.l // 2, left + self.w, self.y + self.l // 2

    @property
    def top_plate(self):
        x1, y1, x2, y2 = self.capm
        return x1 + MIM_TOP_INSET, y1 + MIM_TOP_INSET, x2 - MIM_TOP_INSET, y2 - MIM_TOP_INSET

    @property
    def strip(self):
        outer, inner = MIM_STRIP
        return (self.x + self.half_width - outer, self.y - self.l // 2 - MIM_STRIP_OVERHANG,
                self.x + self.half_width - inner, self.y + self.l // 2 + MIM_STRIP_OVERHANG)
