import bisect
import heapq
import math
import os
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

CELLS = ("lpf_bias", "gm_ota", "lpf_biquad")
LEAVES = ("lpf_bias", "gm_ota")
BLOCK = "lpf_biquad"
TEMPLATES = Path(__file__).resolve().parent / "templates"

# the transconductor's script template serves every leaf cell
LEAF_TEMPLATE = "cell.tcl.j2"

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

# rows and wells
COLUMN_PITCH = 100
DIFF_SPACE = 56
RAIL_HEIGHT = 82
RAIL_TO_POLY = 60
TAP_IMPLANT = 25
WELL_SPACE = 300
WELL_TO_DIFF = 100
TAP_REACH = 2800
TAP_GAP = 80
ROW_SPACE = 80
STACK_GAP = 400

# from the top of the snake's poly to a band above: its implant reaches 0.46 um past the poly, and N+ diffusion,
# the tap of a p row included, keeps 0.325 um from that (rpm.3 + rpm.6 + nsd.5a, 0.525 um from the resistor)
RESISTOR_SPACE = 170
SEGMENT_GAP = {"pp": 360, "pn": 160, "np": 160, "nn": 0}

# routing grid: met2 and met4 run vertically, met3 horizontally
TRACK_PITCH = 128
LINE_PITCH = 100
ROUTE_MARGIN = 40
METAL_HALF = (28, 33, 33)
NODE_REACH = (0, 80, 80)
CONFLICT = ((84, 0), (220, 0), (126, 1))
VIA_COST = 250
LAYER_COST = (1.0, 1.0, 1.3)
SEARCH_LIMIT = 400000
RIP_UP_ROUNDS = 40
PIN_CHOICES = 6

# Bands run from the bottom and hold stacks side by side; a stack holds rows from
# the bottom, or R_T with the MIM capacitors over it. A row holds segments, each a
# run of devices over one rail and body net, and each group in a segment is
# (order, devices, end dummies). An array group fills two rows in mirror order.
GM_OTA = [
    [
        ("resistor", "RT", ["CC1", "CC2"]),
        [
            [("n", "vss", [("plain", ["MNTAIL", "MNL", "MNP"], False), ("plain", ["CS"], False)])],
            [("n", "vss", [("centroid", ["MDA", "MDB", "MNA", "MNB"], True), ("plain", ["MNC"], False)])],
            [("p", "s", [("centroid", ["M1", "M2"], True)])],
        ],
    ],
    [
        [
            [
                ("n", "vss", [
                    ("centroid", ["M3", "M4", "M5", "M6"], True),
                    ("plain", ["M5K", "MIN", "MEO1", "MEO2", "MEOUT"], False),
                ]),
                ("p", "vdd", [
                    ("centroid", ["M7", "M8"], True),
                    ("plain", ["M7K", "M8K", "MCD", "MEP", "MEPL", "MIP"], False),
                ]),
            ],
            [("p", "vdd", [("centroid", ["MP0", "MPD"], True)])],
            [
                ("n", "vss", [("centroid", ["MA", "MB", "MC"], True), ("centroid", ["MNTK", "MNT"], True)]),
                ("p", "vdd", [("plain", ["MKA", "MKB", "MKC1", "MKC2"], False)]),
            ],
            ("array", "p", "vdd", ["MSC", "MSA", "MSB"], "MPL"),
        ],
    ],
]

LPF_BIAS = [
    [
        [
            [
                ("n", "vss", [("centroid", ["MNDK", "MND"], True), ("plain", ["MIN", "MEN", "MEB"], False)]),
                ("p", "vdd", [("plain", ["MIP"], False)]),
            ],
        ],
    ],
]

FLOORPLANS = {"gm_ota": GM_OTA, "lpf_bias": LPF_BIAS}

# every port of a leaf leaves on met3 at the side that faces the block's channel
EXIT_SIDES = {"gm_ota": "right", "lpf_bias": "left"}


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


@dataclass
class Segment:
    kind: str
    body: str
    devices: list
    x0: int = 0
    x1: int = 0
    tap_y: int | None = None


@dataclass
class Row:
    segments: list
    y0: int = 0
    top: int = 0
    well_top: int | None = None
    width: int = 0
    shared_tap: bool = False
    well_from: int | None = None


@dataclass
class Stack:
    rows: list = field(default_factory=list)
    resistor: Snake | None = None
    capacitors: list = field(default_factory=list)
    x0: int = 0
    y0: int = 0
    width: int = 0
    height: int = 0
    reach: int = 0


# floorplan

def centroid(counts):
    """Mirror the even units about the middle; odd units pair off in list order, nested about it."""
    order = sorted(counts, key=lambda name: -counts[name])
    halves = {name: counts[name] // 2 for name in counts}
    left = []
    while any(halves.values()):
        for name in order:
            if halves[name]:
                left.append(name)
                halves[name] -= 1
    odd = [name for name in counts if counts[name] % 2]
    middle = odd[0::2] + odd[1::2][::-1]
    return left + middle + left[::-1]


def array_rows(slots, end):
    """Two rows in mirror order, so that every device has its centroid at the array's centre."""
    sequence = centroid(slots) + [end]
    return [["dummy"] + sequence, sequence[::-1] + ["dummy"]]


class Builder:
    def __init__(self, cell, instances):
        self.cell = cell
        self.instances = instances
        self.used = {}
        self.dummies = 0

    def spec(self, name):
        if name not in self.cell:
            raise LayoutError(f"the sizing has no device {name}")
        if name not in self.instances:
            raise LayoutError(f"the schematic draws no device {name}")
        return self.cell[name]

    def take(self, name, count):
        spec = self.spec(name)
        index = self.used.get(name, 0)
        self.used[name] = index + count
        found = []
        for instance, nets in self.instances[name][index:index + count]:
            if len(nets) != 4:
                raise LayoutError(f"{instance} is not a transistor")
            found.append(Mos(instance, spec["model"], units(spec["w"], f"{name}.w"),
                             units(spec["l"], f"{name}.l"), *nets))
        return found

    def dummy(self, like, body):
        self.dummies += 1
        return Mos(f"xdummy_{self.dummies - 1}", like.model, like.w, like.l, body, body, body, body)

    def with_dummies(self, group, body):
        return [self.dummy(group[0], body)] + group + [self.dummy(group[-1], body)]

    def segment(self, kind, body, groups):
        devices = []
        for order, names, dummies in groups:
            counts = {name: self.spec(name)["units"] for name in names}
            sequence = centroid(counts) if order == "centroid" else [
                name for name in names for _ in range(counts[name])]
            group = []
            for name in sequence:
                group.extend(self.take(name, self.spec(name).get("stack", 1)))
            devices.extend(self.with_dummies(group, body) if dummies else group)
        return Segment(kind, body, devices)

    def array(self, kind, body, names, end):
        slots = {}
        for name in names + [end]:
            total = len(self.instances.get(name, [])) or self.spec(name)["units"]
            if total % 2:
                raise LayoutError(f"the two-row array needs an even number of {name} devices, not {total}")
            slots[name] = total // 2
        end_slots = slots.pop(end)
        if end_slots != 1:
            raise LayoutError(f"{end} must have one device in each row of the array")
        orders = array_rows(slots, end)

        # each row takes alternate devices, so a stack of two stands one level in each row
        devices = {name: self.take(name, 2 * count) for name, count in {**slots, end: 1}.items()}
        rows = []
        for index, order in enumerate(orders):
            taken = {name: iter(found[index::2]) for name, found in devices.items()}
            group = [next(taken[name]) if name != "dummy" else None for name in order]
            for place, device in enumerate(group):
                if device is None:
                    neighbour = group[place + 1] if place == 0 else group[place - 1]
                    group[place] = self.dummy(neighbour, body)
            rows.append(Row([Segment(kind, body, group)]))
        rows[0].shared_tap = True
        return rows

    def resistor(self, name, capacitors):
        spec = self.spec(name)
        if spec["model"] != SNAKE_MODEL:
            raise LayoutError(f"{name} must be {SNAKE_MODEL}, the only resistor the layout folds")
        self.used[name] = len(self.instances[name])
        snake = Snake([instance for instance, _ in self.instances[name]],
                      [nets[:2] for _, nets in self.instances[name]],
                      units(spec["w"], f"{name}.w"), units(spec["l"], f"{name}.l"))
        mims = []
        for cap in capacitors:
            spec = self.spec(cap)
            if spec["model"] != MIM_MODEL:
                raise LayoutError(f"{cap} must be {MIM_MODEL}, the only capacitor the layout places")
            self.used[cap] = len(self.instances[cap])
            for instance, nets in self.instances[cap]:
                mims.append(Mim(instance, nets[0], nets[1], units(spec["w"], f"{cap}.w"), units(spec["l"], f"{cap}.l")))
        return Stack(resistor=snake, capacitors=mims)


def build(cell, instances, floorplan):
    builder = Builder(cell, instances)
    bands = []
    for plan in floorplan:
        band = []
        for item in plan:
            if item[0] == "resistor":
                band.append(builder.resistor(item[1], item[2]))
                continue
            stack = Stack()
            for row in item:
                if row[0] == "array":
                    stack.rows.extend(builder.array(*row[1:]))
                else:
                    stack.rows.append(Row([builder.segment(*segment) for segment in row]))
            band.append(stack)
        bands.append(band)
    for name, entries in instances.items():
        if builder.used.get(name, 0) != len(entries):
            raise LayoutError(f"device {name} is not in the floorplan")
    return bands


def rows_of(bands):
    return [row for band in bands for stack in band for row in stack.rows]


# placement

def place_row(row, x):
    previous = None
    start = x
    for segment in row.segments:
        if previous is not None:
            x += SEGMENT_GAP[previous.kind + segment.kind]
        segment.x0 = x
        column = x - COLUMN_PITCH
        diff = x - DIFF_SPACE
        for device in segment.devices:
            if device.l < SHORTEST_GATE:
                raise LayoutError(f"{device.name}: l = {device.l / GRID:g} um leaves no room for a gate via")
            device.x = max(column + COLUMN_PITCH + device.l // 2 + GATE_TO_CONTACT,
                           diff + DIFF_SPACE + device.l // 2 + DIFF_EXTENSION)
            column = device.column("s")
            diff = device.x + device.l // 2 + DIFF_EXTENSION
        segment.x1 = diff + 20
        x = segment.x1
        previous = segment
    row.width = x - start


def place_vertical(row, y0, tap_above):
    row.y0 = y0
    row.top = y0 + RAIL_HEIGHT
    row.well_top = None
    for segment in row.segments:
        for device in segment.devices:
            device.base = y0 + RAIL_HEIGHT + RAIL_TO_POLY
            row.top = max(row.top, device.top)
            if segment.kind == "p":
                row.well_top = max(row.well_top or y0, device.strip_y + NWELL_SURROUND)

        # tall wells take a second tap over the gates, unless the row above shares the well
        segment.tap_y = None
        if segment.kind == "p" and tap_above and any(
                device.diff_bottom + device.w - y0 > TAP_REACH for device in segment.devices):
            segment.tap_y = max(device.top for device in segment.devices) + TAP_GAP
            row.top = max(row.top, segment.tap_y + RAIL_HEIGHT)
            row.well_top = max(row.well_top, segment.tap_y + RAIL_HEIGHT + NWELL_SURROUND)


def has_well(row):
    return any(segment.kind == "p" for segment in row.segments)


def one_well(row):
    bodies = {(segment.kind, segment.body) for segment in row.segments}
    return bodies if len(bodies) == 1 and next(iter(bodies))[0] == "p" else None


def row_gap(lower_top, lower_well, upper_well):
    """The lowest rail of the upper row over a row that ends at lower_top."""
    if lower_well is None and not upper_well:
        return lower_top + ROW_SPACE
    gap = lower_top + WELL_TO_DIFF + NWELL_SURROUND
    if lower_well is not None and upper_well:
        gap = max(gap, lower_well + WELL_SPACE + NWELL_SURROUND)
    return gap


def place_stack(stack, x0, y0):
    stack.x0, stack.y0 = x0, y0
    if stack.resistor is not None:
        snake = stack.resistor
        plates = MIM_SHIFT + sum(2 * mim.half_width for mim in stack.capacitors) + MIM_GAP * (len(stack.capacitors) - 1)
        height = max([snake.height] + [mim.l + 2 * MIM_CAPM_BOTTOM for mim in stack.capacitors])
        stack.width = snake.length
        stack.reach = max(snake.length, plates)
        stack.height = height
        snake.x = x0
        snake.y = y0 + (height - snake.height) // 2
        # the plates stand clear of the resistor's contacts, so that its ends reach met3 beside them
        x = x0 + MIM_SHIFT
        for mim in stack.capacitors:
            mim.x = x + mim.half_width
            mim.y = y0 + height // 2
            x += 2 * mim.half_width + MIM_GAP
        return

    y = y0
    previous = None
    for index, row in enumerate(stack.rows):
        above = stack.rows[index + 1] if index + 1 < len(stack.rows) else None
        tap_above = not (row.shared_tap and above is not None and one_well(above) == one_well(row))
        row.well_from = None
        if previous is not None:
            if one_well(previous) and one_well(previous) == one_well(row):
                y = previous.top + ROW_SPACE
                row.well_from = previous.well_top - NWELL_SURROUND
            else:
                y = row_gap(previous.top, previous.well_top, has_well(row))
        place_row(row, x0)
        place_vertical(row, y, tap_above)
        previous = row
    stack.width = max(row.width for row in stack.rows)
    stack.reach = stack.width
    stack.height = stack.rows[-1].top - y0


def stack_profile(stack):
    """The top and well top of a placed stack, and whether it holds the resistor, for the spacing of bands."""
    if stack.resistor is not None:
        return stack.y0 + stack.height, None, True
    return stack.rows[-1].top, stack.rows[-1].well_top, False


def place(bands):
    y = 0
    below = None
    for band in bands:
        if below is not None:
            top, well_top, resistor = below
            upper_well = any(has_well(stack.rows[0]) for stack in band if stack.rows)
            upper_resistor = any(stack.resistor is not None for stack in band)
            y = row_gap(top, well_top, upper_well)
            if resistor or upper_resistor:
                y = max(y, top + RESISTOR_SPACE)
        x = 0
        for stack in band:
            place_stack(stack, x, y)

            # the plates may reach over the next stack, but no pin of it may lie in their met3 keep-out
            x = max(x + stack.width + STACK_GAP, x + stack.reach + MIM_CLEARANCE)
        profiles = [stack_profile(stack) for stack in band]
        wells = [profile[1] for profile in profiles if profile[1] is not None]
        below = (max(profile[0] for profile in profiles), max(wells) if wells else None,
                 any(profile[2] for profile in profiles))


# local wiring

class Nodes:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def bars(segment):
    """Neighbours whose gate strips line up and share a net are joined on met1."""
    for left, right in zip(segment.devices, segment.devices[1:]):
        if left.g == right.g and left.w == right.w and left.polarity == right.polarity:
            yield left, right


def bridge(device):
    if device.g == device.d:
        return "d"
    if device.g == device.s:
        return "s"
    return None


def pieces(bands):
    """Terminals that rails, bars, bridges and jumpers already join, by net."""
    nodes = Nodes()
    nets = {}
    for row in rows_of(bands):
        for segment in row.segments:
            rail = ("rail", id(segment))
            nets[rail] = segment.body
            for device in segment.devices:
                for terminal in "dgs":
                    nets[(id(device), terminal)] = device.net(terminal)
                    if terminal != "g" and device.net(terminal) == segment.body:
                        nodes.join((id(device), terminal), rail)
                side = bridge(device)
                if side:
                    nodes.join((id(device), "g"), (id(device), side))
            for left, right in bars(segment):
                nodes.join((id(left), "g"), (id(right), "g"))
    for band in bands:
        for stack in band:
            if stack.resistor is None:
                continue
            snake = stack.resistor
            nets[("snake", 0)] = snake.nets[0][0]
            nets[("snake", 1)] = snake.nets[-1][1]
            for mim in stack.capacitors:
                nets[("top", id(mim))] = mim.top
                nets[("bottom", id(mim))] = mim.bottom

    found = {}
    for key, net in nets.items():
        piece = found.setdefault(nodes.find(key), (net, []))
        if piece[0] != net:
            raise LayoutError(f"the floorplan shorts {piece[0]} to {net}")
        piece[1].append(key)
    return list(found.values())


# routing grid

@dataclass
class Pin:
    """A via1 at (x, y) on a terminal's met1 with a met2 stub to its node, or a met4 stub on a MIM plate."""
    net: str
    layer: int
    entry: int
    nodes: list
    x: int
    y: int
    stub: tuple | None = None


class Grid:
    def __init__(self, xs, ys):
        self.xs = xs
        self.ys = ys
        self.nx = len(xs)
        self.ny = len(ys)
        self.blocked = set()
        self.owner = {}
        self.near = {}
        self.neighbours = []
        for layer in range(3):
            reach, _ = CONFLICT[layer]
            found = []
            for index, x in enumerate(xs):
                low = bisect.bisect_left(xs, x - reach + 1)
                high = bisect.bisect_right(xs, x + reach - 1)
                found.append(range(low, high))
            self.neighbours.append(found)

    def node(self, layer, xi, yi):
        return (layer * self.ny + yi) * self.nx + xi

    def split(self, node):
        rest, xi = divmod(node, self.nx)
        layer, yi = divmod(rest, self.ny)
        return layer, xi, yi

    def conflicts(self, node):
        layer, xi, yi = self.split(node)
        rows = CONFLICT[layer][1]
        for other in range(max(0, yi - rows), min(self.ny, yi + rows + 1)):
            for column in self.neighbours[layer][xi]:
                yield self.node(layer, column, other)

    def claim(self, net, node):
        count = self.owner.get(node)
        if count is not None and count[0] != net:
            raise LayoutError(f"the router put {net} over {count[0]}")
        self.owner[node] = (net, (count[1] if count else 0) + 1)
        if count is None:
            column = self.split(node)[1]
            for other in self.conflicts(node):
                self.near.setdefault(other, []).append((net, column))

    def release(self, net, node):
        owner, count = self.owner[node]
        if count > 1:
            self.owner[node] = (owner, count - 1)
            return
        del self.owner[node]
        column = self.split(node)[1]
        for other in self.conflicts(node):
            self.near[other].remove((net, column))

    def usable(self, net, node):
        if node in self.blocked:
            return False
        layer, xi, _ = self.split(node)
        for other, column in self.near.get(node, ()):
            if other != net:
                return False
            if layer != 1 and column != xi:
                return False
        return True

    def blockers(self, net, node):
        return {other for other, _ in self.near.get(node, ()) if other != net}

    def steps(self, node):
        layer, xi, yi = self.split(node)
        if layer == 1:
            if xi > 0:
                yield node - 1, (self.xs[xi] - self.xs[xi - 1]) * LAYER_COST[1]
            if xi + 1 < self.nx:
                yield node + 1, (self.xs[xi + 1] - self.xs[xi]) * LAYER_COST[1]
        else:
            if yi > 0:
                yield node - self.nx, (self.ys[yi] - self.ys[yi - 1]) * LAYER_COST[layer]
            if yi + 1 < self.ny:
                yield node + self.nx, (self.ys[yi + 1] - self.ys[yi]) * LAYER_COST[layer]
        plane = self.nx * self.ny
        if layer > 0:
            yield node - plane, VIA_COST
        if layer < 2:
            yield node + plane, VIA_COST

    def search(self, net, sources, targets, force=False):
        """A* from any source to any target; with force, other nets' nodes cost much instead of blocking."""
        points = [self.split(node) for node in targets]
        x_low = min(self.xs[xi] for _, xi, _ in points)
        x_high = max(self.xs[xi] for _, xi, _ in points)
        y_low = min(self.ys[yi] for _, _, yi in points)
        y_high = max(self.ys[yi] for _, _, yi in points)

        def estimate(node):
            _, xi, yi = self.split(node)
            x, y = self.xs[xi], self.ys[yi]
            return max(0, x_low - x, x - x_high) + max(0, y_low - y, y - y_high)

        best = {}
        came = {}
        heap = []
        for node in sources:
            best[node] = 0
            came[node] = None
            heapq.heappush(heap, (estimate(node), 0, node))
        expanded = 0
        while heap:
            _, cost, node = heapq.heappop(heap)
            if cost > best.get(node, math.inf):
                continue
            if node in targets:
                path = [node]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            expanded += 1
            if expanded > SEARCH_LIMIT:
                return None
            for step, price in self.steps(node):
                if step in self.blocked:
                    continue
                if not self.usable(net, step):
                    if not force:
                        continue
                    price += 20000
                total = cost + price
                if total < best.get(step, math.inf):
                    best[step] = total
                    came[step] = node
                    heapq.heappush(heap, (total + estimate(step), total, step))
        return None


def spread(values, count):
    if len(values) <= count:
        return list(values)
    return [values[round(index * (len(values) - 1) / (count - 1))] for index in range(count)]


class Routing:
    """Nets joined on a grid by A* with rip-up. A subclass gives the grid, the terminals and the ports."""

    grid = None
    terminals = None
    ports = ()

    def exit_targets(self, net):
        grid = self.grid
        return {grid.node(1, xi, yi) for xi in range(grid.nx) for yi in range(grid.ny)
                if grid.usable(net, grid.node(1, xi, yi))}

    def join(self):
        terminals = self.terminals

        # every pin is reserved before routing, so that no net covers another's terminal
        self.reserved = {net: set() for net in terminals}
        for net, groups in terminals.items():
            for pins in groups:
                pins[:] = [pin for pin in pins if self.reserve(net, pin)]
                if not pins:
                    raise LayoutError(f"the pins of {net} collide with other nets")

        self.paths = {net: [] for net in terminals}
        self.chosen = {net: set() for net in terminals}
        self.exits = {}
        order = sorted(terminals, key=lambda net: (net in ("vdd", "vss"), self.span(net)))
        queue = list(order)
        rounds = 0
        while queue:
            net = queue.pop(0)
            blockers = self.route(net)
            if blockers is None:
                continue
            rounds += 1
            if rounds > RIP_UP_ROUNDS:
                raise LayoutError(f"the router could not join {net}")
            for other in blockers:
                self.rip(other)
            self.rip(net)
            if self.route(net) is not None:
                raise LayoutError(f"the router could not join {net}")
            queue = [other for other in blockers if other not in queue] + queue
        return self

    def reserve(self, net, pin):
        if id(pin) in self.reserved[net]:
            return True
        if not all(self.grid.usable(net, node) for node in pin.nodes):
            return False
        for node in pin.nodes:
            self.grid.claim(net, node)
        self.reserved[net].add(id(pin))
        return True

    def unreserve(self, net, pin):
        if id(pin) in self.reserved[net]:
            for node in pin.nodes:
                self.grid.release(net, node)
            self.reserved[net].discard(id(pin))

    def span(self, net):
        xs = [pin.x for pins in self.terminals[net] for pin in pins]
        ys = [pin.y for pins in self.terminals[net] for pin in pins]
        return max(xs) - min(xs) + max(ys) - min(ys)

    def route(self, net):
        """Join the net's terminals; returns None, or the nets in the way of a terminal that can't be reached."""
        grid = self.grid
        groups = [[pin for pin in pins if id(pin) in self.reserved[net] or self.reserve(net, pin)]
                  for pins in self.terminals[net]]
        if not all(groups):
            return {other for pins in self.terminals[net] for pin in pins for node in pin.nodes
                    for other in grid.blockers(net, node)}
        tree = set()
        first = groups[0]
        for pin in first:
            tree.add(pin.entry)
        linked = [False] * len(groups)
        linked[0] = True
        paths = []

        def reach(targets, message):
            """The path to the targets, claimed; or, where none is free, the nets that block it."""
            path = grid.search(net, tree, targets)
            if path is None:
                forced = grid.search(net, tree, targets, force=True)
                for node in paths_nodes(paths):
                    grid.release(net, node)
                if forced is None:
                    raise LayoutError(message)
                return None, {other for node in forced for other in grid.blockers(net, node)}
            for node in path:
                grid.claim(net, node)
            paths.append(path)
            tree.update(path)
            return path, None

        while not all(linked):
            index = min((index for index, done in enumerate(linked) if not done),
                        key=lambda index: distance(grid, tree, groups[index]))
            _, blocked = reach({pin.entry: pin for pin in groups[index]}, f"no path exists for {net}")
            if blocked is not None:
                return blocked
            linked[index] = True

        # a port needs met3 for its label, at the leaf's side where the block meets it
        if net in self.ports:
            targets = self.exit_targets(net)
            reached = sorted(node for node in tree if node in targets)
            if not reached:
                path, blocked = reach(targets, f"the port {net} can't reach met3")
                if blocked is not None:
                    return blocked
                reached = [path[-1]]
            self.exits[net] = reached[len(reached) // 2]

        self.paths[net] = paths
        used = set(paths_nodes(paths))
        chosen = set()
        for pins in groups:
            for pin in pins:
                if pin.entry in used:
                    chosen.add(id(pin))
        if len(groups) == 1 and not paths:
            chosen.add(id(groups[0][0]))
        self.chosen[net] = chosen

        # pins left unused go back to the other nets
        for pins in groups:
            for pin in pins:
                if id(pin) not in chosen:
                    self.unreserve(net, pin)
        return None

    def rip(self, net):
        for node in paths_nodes(self.paths.get(net, [])):
            self.grid.release(net, node)
        self.paths[net] = []
        self.chosen[net] = set()
        self.exits.pop(net, None)

    def pins(self):
        for net, groups in self.terminals.items():
            for pins in groups:
                for pin in pins:
                    if id(pin) in self.chosen[net]:
                        yield pin


class Router(Routing):
    def __init__(self, bands, ports, side):
        self.bands = bands
        self.ports = ports
        self.side = side
        self.pieces = [(net, keys) for net, keys in pieces(bands)]
        counts = {}
        for net, _ in self.pieces:
            counts[net] = counts.get(net, 0) + 1
        self.needed = {net for net, count in counts.items() if count > 1} | set(ports)
        self.devices = {id(device): (device, segment, row) for row in rows_of(bands)
                        for segment in row.segments for device in segment.devices}
        self.segments = {id(segment): (segment, row) for row in rows_of(bands) for segment in row.segments}
        self.snake = next((stack.resistor for band in bands for stack in band if stack.resistor is not None), None)
        self.mims = {id(mim): mim for band in bands for stack in band for mim in stack.capacitors}
        self.make_grid()

    def exit_targets(self, net):
        grid = self.grid
        column = 0 if self.side == "left" else grid.nx - 1
        return {grid.node(1, column, yi) for yi in range(grid.ny) if grid.usable(net, grid.node(1, column, yi))}

    # the grid's lines follow the terminals

    def make_grid(self):
        xs = set()
        for device, _, _ in self.devices.values():
            xs.update((device.column("d"), device.column("s"), device.x))
        if self.snake is not None:
            for x1, _, x2, _ in (self.snake.contact(0), self.snake.contact(1)):
                xs.update((x1 + 80, x2 - 80))
        for mim in self.mims.values():
            x1, _, x2, _ = mim.strip
            xs.add((x1 + x2) // 2)
        left, bottom, right, top = self.outline()
        xs = sorted(xs)
        filled = []
        for low, high in zip([left + ROUTE_MARGIN - LINE_PITCH] + xs, xs + [right - ROUTE_MARGIN + LINE_PITCH]):
            count = (high - low) // LINE_PITCH - 1
            for index in range(1, count + 1):
                filled.append(low + (high - low) * index // (count + 1))
        xs = sorted(set(xs) | set(filled))
        ys = list(range(bottom + ROUTE_MARGIN, top - ROUTE_MARGIN + 1, TRACK_PITCH))
        self.grid = Grid(xs, ys)
        self.block_capacitors()

    def outline(self):
        xs, ys = [], []
        for band in self.bands:
            for stack in band:
                xs += [stack.x0, stack.x0 + max(stack.width, stack.reach)]
                ys += [stack.y0, stack.y0 + stack.height]
        return min(xs), min(ys), max(xs), max(ys)

    def block_capacitors(self):
        grid = self.grid
        for mim in self.mims.values():
            zones = {
                1: [grow(mim.capm, MIM_TO_METAL3 + NODE_REACH[1], MIM_TO_METAL3 + METAL_HALF[1]),
                    grow(mim.plate, 60 + NODE_REACH[1], 60 + METAL_HALF[1])],
                2: [grow(mim.plate, 60 + METAL_HALF[2], 60 + NODE_REACH[2])],
            }
            for layer, boxes in zones.items():
                for x1, y1, x2, y2 in boxes:
                    for xi in range(bisect.bisect_right(grid.xs, x1), bisect.bisect_left(grid.xs, x2)):
                        for yi in range(bisect.bisect_right(grid.ys, y1), bisect.bisect_left(grid.ys, y2)):
                            grid.blocked.add(grid.node(layer, xi, yi))

    # pins

    def met1_pin(self, net, x, low, high):
        """A via1 at x on met1 that spans low..high in y, joined on met2 to the nearest track."""
        grid = self.grid
        xi = bisect.bisect_left(grid.xs, x)
        if xi >= grid.nx or grid.xs[xi] != x:
            return []
        found = []
        for yi, y in enumerate(grid.ys):
            if y < low - TRACK_PITCH // 2 or y > high + TRACK_PITCH // 2:
                continue
            at = min(max(y, low), high)
            nodes = [grid.node(0, xi, yi)]
            if abs(at - y) > 26:
                other = yi + (1 if at > y else -1)
                if not 0 <= other < grid.ny:
                    continue
                nodes.append(grid.node(0, xi, other))
            found.append(Pin(net, 0, nodes[0], nodes, x, at))
        return found

    def terminal_pins(self, net, key):
        if key[0] == "rail":
            segment, row = self.segments[key[1]]
            y = row.y0 + RAIL_HEIGHT // 2
            xs = [x for x in self.grid.xs if segment.x0 + 60 <= x <= segment.x1 - 60]
            return [pin for x in spaced(xs, 200) for pin in self.met1_pin(net, x, y, y)]
        if key[0] == "snake":
            x1, y1, x2, y2 = self.snake.contact(key[1])
            return [pin for x in (x1 + 80, x2 - 80) for pin in self.met1_pin(net, x, (y1 + y2) // 2, (y1 + y2) // 2)]
        if key[0] in ("top", "bottom"):
            return self.mim_pins(net, self.mims[key[1]], key[0])
        device = self.devices[key[0]][0]
        if key[1] == "g":
            xs = [x for x in self.grid.xs if device.x - device.l // 2 + 40 <= x <= device.x + device.l // 2 - 40]
            return [pin for x in spaced(xs, 200) for pin in self.met1_pin(net, x, device.strip_y, device.strip_y)]
        low = device.diff_bottom + 26
        return self.met1_pin(net, device.column(key[1]), low, max(low, device.diff_bottom + device.w - 26))

    def mim_pins(self, net, mim, plate):
        grid = self.grid
        if plate == "top":
            x1, y1, x2, y2 = mim.top_plate
            xs = [x for x in grid.xs if x1 + 200 <= x <= x2 - 200]
        else:
            x1, y1, x2, y2 = mim.strip
            xs = [(x1 + x2) // 2]
        found = []
        for x in spaced(xs, 400):
            xi = grid.xs.index(x)
            ups = [yi for yi in range(grid.ny) if grid.ys[yi] > y2 and grid.node(2, xi, yi) not in grid.blocked]
            downs = [yi for yi in range(grid.ny) if grid.ys[yi] < y1 and grid.node(2, xi, yi) not in grid.blocked]
            if ups:
                node = grid.node(2, xi, ups[0])
                found.append(Pin(net, 2, node, [node], x, y2, (y2 - 40, grid.ys[ups[0]])))
            if downs:
                node = grid.node(2, xi, downs[-1])
                found.append(Pin(net, 2, node, [node], x, y1, (grid.ys[downs[-1]], y1 + 40)))
        return found

    # nets

    def run(self):
        grid = self.grid
        terminals = {}
        for net, keys in self.pieces:
            if net not in self.needed:
                continue
            pins = []
            for key in keys:
                pins += self.terminal_pins(net, key)
            if not pins:
                raise LayoutError(f"a terminal of {net} has no room for a pin")
            terminals.setdefault(net, []).append(spread_pins(pins, PIN_CHOICES))
        self.terminals = terminals
        return self.join()


def grow(box, dx, dy):
    x1, y1, x2, y2 = box
    return x1 - dx, y1 - dy, x2 + dx, y2 + dy


def spaced(values, step):
    """Values at least step apart, centre first."""
    if not values:
        return []
    middle = values[len(values) // 2]
    kept = [middle]
    for value in sorted(values, key=lambda value: abs(value - middle)):
        if all(abs(value - other) >= step for other in kept):
            kept.append(value)
    return sorted(kept)


def spread_pins(pins, count):
    """A few pins of one terminal, far enough apart that any two of them may be used at once."""
    kept = []
    for pin in spread(sorted(pins, key=lambda pin: (pin.x, pin.y)), count):
        if all(abs(pin.x - other.x) >= CONFLICT[0][0] or abs(pin.y - other.y) >= 2 * TRACK_PITCH for other in kept):
            kept.append(pin)
    return kept


def paths_nodes(paths):
    return [node for path in paths for node in path]


def distance(grid, tree, pins):
    points = [grid.split(node) for node in tree]
    best = math.inf
    for pin in pins:
        for _, xi, yi in points[:: max(1, len(points) // 50)]:
            best = min(best, abs(grid.xs[xi] - pin.x) + abs(grid.ys[yi] - pin.y))
    return best


# geometry

class Drawing:
    def __init__(self):
        self.shapes = []
        self.vias = []
        self.cells = {}
        self.instances = []
        self.children = []
        self.labels = []
        self.extent = []

    def box(self, layer, x1, y1, x2, y2):
        self.shapes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def around(self, layer, x, y, half_x, half_y):
        self.box(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def via(self, level, x, y):
        if level == 1:
            self.around("m1", x, y, 36, 26)
            self.around("m2", x, y, 26, 36)
            self.vias.append(("via1", x - 26, y - 26, x + 26, y + 26))
        elif level == 2:
            self.around("m2", x, y, 28, 38)
            self.around("m3", x, y, 38, 33)
            self.vias.append(("via2", x - 28, y - 28, x + 28, y + 28))
        else:
            self.around("m3", x, y, 42, 32)
            self.around("m4", x, y, 33, 33)
            self.vias.append(("via3", x - 32, y - 32, x + 32, y + 32))

    def device(self, generator, parameters, name, x, y, orientation=0):
        cell = self.cells.setdefault((generator, parameters), f"device{len(self.cells)}")
        self.instances.append((cell, name, x, y, orientation))

    def bounds(self):
        boxes = [shape[1:] for shape in self.shapes] + self.extent
        xs = [value for box in boxes for value in (box[0], box[2])]
        ys = [value for box in boxes for value in (box[1], box[3])]
        return min(xs), min(ys), max(xs), max(ys)


def draw_rail(drawing, segment, y0, well_from=None):
    x0, x1 = segment.x0, segment.x1
    tap, contact = ("nsd", "nsc") if segment.kind == "p" else ("psd", "psc")
    drawing.box(contact, x0 + 24, y0 + 24, x1 - 24, y0 + 58)
    drawing.box(tap, x0, y0, x1, y0 + RAIL_HEIGHT)
    drawing.box("li", x0 + 8, y0 + 24, x1 - 8, y0 + 58)
    drawing.box("mcon", x0 + 24, y0 + 24, x1 - 24, y0 + 58)
    drawing.box("m1", x0, y0, x1, y0 + RAIL_HEIGHT)
    drawing.extent.append(grow((x0, y0, x1, y0 + RAIL_HEIGHT), TAP_IMPLANT, TAP_IMPLANT))
    if segment.kind == "p":
        top = max(device.strip_y + NWELL_SURROUND for device in segment.devices)
        if segment.tap_y is not None:
            drawing.box("nsc", x0 + 24, segment.tap_y + 24, x1 - 24, segment.tap_y + 58)
            drawing.box("nsd", x0, segment.tap_y, x1, segment.tap_y + RAIL_HEIGHT)
            drawing.box("li", x0 + 8, segment.tap_y + 24, x1 - 8, segment.tap_y + 58)
            top = segment.tap_y + RAIL_HEIGHT + NWELL_SURROUND
        drawing.box("nwell", x0 - 40, y0 - 40 if well_from is None else well_from, x1 + 40, top)


def draw_mos(drawing, device, segment, y0):
    parameters = (f"w {device.w / GRID:g} l {device.l / GRID:g} m 1 nf 1 guard 0 topc 1 botc 0 "
                  "viasrc 100 viadrn 100 viagate 100")
    drawing.device(f"sky130::sky130_fd_pr__{device.model}", parameters, device.name,
                   device.x, device.gate_y + device.origin_offset)
    stripe_bottom = device.diff_bottom
    stripe_top = device.diff_bottom + device.w
    strip = device.strip_y
    gate_half = device.l // 2 - 4

    # sources and drains on the body net drop straight to the rail
    for terminal in "ds":
        column = device.column(terminal)
        if device.net(terminal) == segment.body:
            drawing.box("m1", column - STRIPE_HALF, y0 + RAIL_HEIGHT - 10, column + STRIPE_HALF, stripe_bottom + 10)

    side = bridge(device)
    if side == "d":
        column = device.column("d")
        drawing.box("m1", column - STRIPE_HALF, strip - STRIPE_HALF, device.x - gate_half, strip + STRIPE_HALF)
        drawing.box("m1", column - STRIPE_HALF, stripe_top - 10, column + STRIPE_HALF, strip)
    elif side == "s":
        column = device.column("s")
        drawing.box("m1", device.x + gate_half, strip - STRIPE_HALF, column + STRIPE_HALF, strip + STRIPE_HALF)
        drawing.box("m1", column - STRIPE_HALF, stripe_top - 10, column + STRIPE_HALF, strip)


def draw_snake(drawing, snake):
    parameters = f"w {snake.w / GRID:g} l {snake.segment / GRID:g} m 1 nx {snake.folds} snake 1 guard 0"

    # turned a quarter clockwise, the generator's lower end becomes the left end
    drawing.device(f"sky130::sky130_fd_pr__{SNAKE_MODEL}", parameters, snake.names[0],
                   snake.x + snake.segment // 2, snake.y + snake.height // 2, 90)
    for end in (0, 1):
        x1, y1, x2, y2 = snake.contact(end)
        drawing.box("viali", x1 + 17, y1 + 16, x2 - 17, y2 - 16)
        drawing.box("m1", x1 + 5, y1 + 10, x2 - 5, y2 - 10)


def draw_mim(drawing, mim):
    parameters = f"w {mim.w / GRID:g} l {mim.l / GRID:g} m 1 nx 1 ny 1"
    drawing.device(f"sky130::sky130_fd_pr__{MIM_MODEL}", parameters, mim.name, mim.x, mim.y)


def draw_routes(drawing, router):
    grid = router.grid
    for pin in router.pins():
        x, y = pin.x, pin.y
        if pin.layer == 0:
            node_y = grid.ys[grid.split(pin.entry)[2]]
            drawing.via(1, x, y)
            if node_y != y:
                drawing.box("m2", x - METAL_HALF[0], min(y, node_y), x + METAL_HALF[0], max(y, node_y))
        elif pin.layer == 1:
            drawing.around("m3", x, y, NODE_REACH[1], METAL_HALF[1])
        elif pin.stub is not None:
            low, high = pin.stub
            drawing.box("m4", x - METAL_HALF[2], low, x + METAL_HALF[2], high)

    for net, paths in router.paths.items():
        used = set()
        for path in paths:
            for first, second in zip(path, path[1:]):
                layer_a, xa, ya = grid.split(first)
                layer_b, xb, yb = grid.split(second)
                if layer_a != layer_b:
                    drawing.via(max(layer_a, layer_b) + 1, grid.xs[xa], grid.ys[ya])
                    continue
                half = METAL_HALF[layer_a]
                name = ("m2", "m3", "m4")[layer_a]
                if layer_a == 1:
                    drawing.box(name, grid.xs[xa], grid.ys[ya] - half, grid.xs[xb], grid.ys[ya] + half)
                else:
                    drawing.box(name, grid.xs[xa] - half, grid.ys[ya], grid.xs[xa] + half, grid.ys[yb])
            used.update(path)

        # met3 and met4 ends reach out for the minimum area; close gaps of one net on a line
        for layer, name in ((1, "m3"), (2, "m4")):
            nodes = sorted((grid.split(node)[1:] for node in used if grid.split(node)[0] == layer),
                           key=lambda point: (point[1], point[0]) if layer == 1 else point)
            half, reach = METAL_HALF[layer], NODE_REACH[layer]
            for xi, yi in nodes:
                x, y = grid.xs[xi], grid.ys[yi]
                if layer == 1:
                    drawing.around(name, x, y, reach, half)
                else:
                    drawing.around(name, x, y, half, reach)
            for (xa, ya), (xb, yb) in zip(nodes, nodes[1:]):
                if layer == 1 and ya == yb and grid.xs[xb] - grid.xs[xa] < CONFLICT[1][0]:
                    drawing.box(name, grid.xs[xa], grid.ys[ya] - half, grid.xs[xb], grid.ys[ya] + half)
                if layer == 2 and xa == xb and grid.ys[yb] - grid.ys[ya] < CONFLICT[2][0] * 2:
                    drawing.box(name, grid.xs[xa] - half, grid.ys[ya], grid.xs[xa] + half, grid.ys[yb])

        # A path may jog on met3 between two columns closer than the spacing of met2 or met4;
        # the two columns of one net are filled across where both hold it, so no notch is left.
        for layer, name, reach in ((0, "m2", 38), (2, "m4", NODE_REACH[2])):
            rows = {}
            for node in used:
                level, xi, yi = grid.split(node)
                if level == layer:
                    rows.setdefault(xi, set()).add(yi)
            columns = sorted(rows)
            for index, first in enumerate(columns):
                for second in columns[index + 1:]:
                    if grid.xs[second] - grid.xs[first] >= CONFLICT[layer][0]:
                        break
                    for low, high in runs(sorted(rows[first] & rows[second])):
                        drawing.box(name, grid.xs[first], grid.ys[low] - reach, grid.xs[second], grid.ys[high] + reach)


def runs(values):
    """Runs of consecutive whole numbers in a sorted list, as (first, last)."""
    found = []
    for value in values:
        if found and value == found[-1][1] + 1:
            found[-1][1] = value
        else:
            found.append([value, value])
    return [tuple(run) for run in found]


def label_ports(drawing, router):
    grid = router.grid
    for port in router.ports:
        if port not in router.exits:
            raise LayoutError(f"the port {port} has no met3 to carry its label")
        _, xi, yi = grid.split(router.exits[port])
        x, y = grid.xs[xi], grid.ys[yi]
        drawing.labels.append((port, "m3", x - NODE_REACH[1], y - METAL_HALF[1], x + NODE_REACH[1], y + METAL_HALF[1]))


def exit_points(router):
    """Where each port of a leaf leaves it, on met3."""
    grid = router.grid
    points = {}
    for port, node in router.exits.items():
        _, xi, yi = grid.split(node)
        points[port] = (grid.xs[xi], grid.ys[yi])
    return points


def draw(bands, router):
    drawing = Drawing()
    for band in bands:
        for stack in band:
            if stack.resistor is not None:
                draw_snake(drawing, stack.resistor)
                for mim in stack.capacitors:
                    draw_mim(drawing, mim)
                    drawing.extent.append(mim.plate)
                snake = stack.resistor
                drawing.extent.append(grow((snake.x, snake.y, snake.x + snake.length, snake.y + snake.height),
                                           SNAKE_IMPLANT, SNAKE_IMPLANT))
                continue
            for row in stack.rows:
                for segment in row.segments:
                    draw_rail(drawing, segment, row.y0, row.well_from)
                    for device in segment.devices:
                        draw_mos(drawing, device, segment, row.y0)
                    for left, right in bars(segment):
                        drawing.box("m1", left.x, left.strip_y - STRIPE_HALF, right.x, right.strip_y + STRIPE_HALF)
    draw_routes(drawing, router)
    label_ports(drawing, router)
    return drawing



# block

# The transconductors stand one over the other at the left. Right of a vertical channel, the
# capacitor array sits at the bottom with the bias cell over it, and the leaves' ports meet the
# channel on met3.
OTA_GAP = 100
CHANNEL_MARGIN = 200
CHILD_CLEARANCE = 160
ARRAY_MARGIN = 200
BIAS_GAP = 400

# the committed sizing routes with 7 lines; 10 leave room for a change
CHANNEL_LINES = 10

# capacitor array and its met5 straps
CAPM_SPACE = 168
STRAP_WIDTH = 320
VIA4_PAD = 236
PAD_CLEARANCE = (211, 258)
TAB_DROP = 4 * TRACK_PITCH

# a via4 over the top plate cuts a hole in the generator's mimcc, so it stands clear of the edge
# of the mimcc by more than its minimum width (via3.1 + 2 via3.4)
VIA4_INSET = 300


@dataclass
class Child:
    cell: str
    name: str
    nets: dict
    x: int
    y: int
    box: tuple
    exits: dict


@dataclass
class Array:
    order: list
    units: list
    nets: list
    bottom: str
    sheet: tuple
    pitch: tuple


def common_centroid(counts, lines, length):
    """Each capacitor point-symmetric about the centre of lines x length slots; spare slots take dummies."""
    slots = lines * length
    groups = dict(counts)
    spare = slots - sum(groups.values())
    if spare < 0:
        raise LayoutError(f"{lines} lines of {length} can't hold {sum(groups.values())} units")
    if spare:
        groups["dummy"] = spare
    odd = [name for name, count in groups.items() if count % 2]
    if len(odd) > slots % 2:
        raise LayoutError(f"{' and '.join(odd)} can't share one centroid on {lines} lines of {length}")
    order = [[None] * length for _ in range(lines)]
    if odd:
        order[lines // 2][length // 2] = odd[0]

    # the smaller groups spread evenly over the pairs first; the largest takes what is left
    free = list(range(slots // 2))
    ranked = sorted(groups, key=lambda name: (groups[name] // 2, name))
    for name in ranked:
        count = groups[name] // 2
        if name == ranked[-1]:
            picks = free
        else:
            picks = [free[math.floor((index + 0.5) * len(free) / count)] for index in range(count)]
        for index in picks:
            mirror = slots - 1 - index
            order[index // length][index % length] = name
            order[mirror // length][mirror % length] = name
        free = [index for index in free if index not in picks]
    return order


def array_shape(counts, longest):
    """The fewest lines, then the shortest, that hold every unit with one common centroid."""
    total = sum(counts.values())
    if longest < 1:
        raise LayoutError("the capacitor array has no room beside the transconductors")
    for lines in range(math.ceil(total / longest), total + 1):
        for length in range(math.ceil(total / lines), longest + 1):
            try:
                return common_centroid(counts, lines, length)
            except LayoutError:
                continue
    raise LayoutError(f"no array of lines up to {longest} units holds {counts} in common centroid")


def capacitor_array(cell, devices, x0, y0, height):
    """MIM units in lines along y, with a dummy at both ends of every line and their plates on one met3 sheet."""
    names = list(cell)
    if len(names) != 2:
        raise LayoutError(f"the capacitor array takes two capacitors, not {len(names)}")
    for name in names:
        if cell[name]["model"] != MIM_MODEL:
            raise LayoutError(f"{name} must be {MIM_MODEL}, the only capacitor the layout places")
        if name not in devices:
            raise LayoutError(f"the schematic draws no capacitor {name}")
    if len({(cell[name]["w"], cell[name]["l"]) for name in names}) != 1:
        raise LayoutError(f"{' and '.join(names)} must be units of one size")
    w = units(cell[names[0]]["w"], f"{names[0]}.w")
    l = units(cell[names[0]]["l"], f"{names[0]}.l")
    bottoms = {nets[1] for name in names for _, nets in devices[name]}
    if len(bottoms) != 1:
        raise LayoutError(f"the bottom plates of {' and '.join(names)} must share one net, not {sorted(bottoms)}")
    bottom = bottoms.pop()

    # plates abut along x, so that every bottom plate joins one sheet; capm keeps its spacing along y
    probe = Mim("", "", "", w, l)
    x1, _, x2, _ = probe.top_plate
    if x2 - x1 < 2 * VIA4_INSET:
        raise LayoutError(f"units of {w / GRID:g} um leave no room for a via4 clear of the mimcc")
    pitch = (2 * probe.half_width, l + CAPM_SPACE)
    plate_height = l + 2 * MIM_CAPM_BOTTOM
    longest = (height - plate_height) // pitch[1] + 1 - 2
    order = array_shape({name: len(devices[name]) for name in names}, longest)
    lines, length = len(order), len(order[0])

    taken = {name: iter(devices[name]) for name in names}
    dummies = 0
    placed = []
    for line, slots in enumerate(order):
        for slot, name in enumerate(["dummy"] + slots + ["dummy"]):
            if name == "dummy":
                unit = Mim(f"xdummy_{dummies}", bottom, bottom, w, l)
                dummies += 1
            else:
                instance, nets = next(taken[name])
                unit = Mim(instance, nets[0], nets[1], w, l)
            unit.x = x0 + probe.half_width + line * pitch[0]
            unit.y = y0 + plate_height // 2 + slot * pitch[1]
            placed.append((line, slot, name, unit))
    sheet = (x0, y0, x0 + lines * pitch[0], y0 + (length + 1) * pitch[1] + plate_height)
    nets = [next(nets[0] for _, nets in devices[name]) for name in names]
    return Array(order, placed, nets, bottom, sheet, pitch)


def gap_x(array, gap):
    """The middle of the gap left of a line, between its top plates and those of the line before."""
    x1, _, x2, _ = array.units[0][3].top_plate
    return (x1 + x2 + (2 * gap - 1) * array.pitch[0]) // 2


def child_exits(leaf, x, y):
    return {port: (px + x, py + y) for port, (px, py) in exit_points(leaf[1]).items()}


def shifted(box, x, y):
    return box[0] + x, box[1] + y, box[2] + x, box[3] + y


class BlockRouter(Routing):
    def __init__(self, grid, terminals, ports):
        self.grid = grid
        self.terminals = terminals
        self.ports = ports

    def run(self):
        return self.join()


def obstruct(grid, layers, box, keep=()):
    """Block the grid's nodes of some layers inside a box, but those kept."""
    x1, y1, x2, y2 = box
    for xi in range(bisect.bisect_left(grid.xs, x1), bisect.bisect_right(grid.xs, x2)):
        for yi in range(bisect.bisect_left(grid.ys, y1), bisect.bisect_right(grid.ys, y2)):
            for layer in layers:
                node = grid.node(layer, xi, yi)
                if node not in keep:
                    grid.blocked.add(node)


def block_obstacles(grid, children, array, entries):
    for child in children:
        obstruct(grid, (0, 1, 2), grow(child.box, CHILD_CLEARANCE, CHILD_CLEARANCE), entries)

    # met3 keeps capm.11 spacing from every capm; met4 keeps clear of the plates
    capms = [unit.capm for _, _, _, unit in array.units]
    span = (min(box[0] for box in capms), min(box[1] for box in capms),
            max(box[2] for box in capms), max(box[3] for box in capms))
    obstruct(grid, (1,), grow(span, MIM_TO_METAL3 + NODE_REACH[1], MIM_TO_METAL3 + METAL_HALF[1]))
    obstruct(grid, (1,), grow(array.sheet, 60 + NODE_REACH[1], 60 + METAL_HALF[1]))
    obstruct(grid, (2,), grow(array.sheet, 60 + METAL_HALF[2], 60 + NODE_REACH[2]))


def block(sizing_path, leaves=None):
    if leaves is None:
        leaves = {name: layout(sizing_path, name) for name in LEAVES}
    cell = load_sizing(sizing_path, BLOCK)
    sheet = schematic(BLOCK, cell, sizing_path)
    kinds = {}
    for instance, nets, kind in sheet.children:
        if kind not in leaves:
            raise LayoutError(f"{instance} is a {kind}, which boxtune does not draw")
        ports = leaves[kind][1].ports
        if len(nets) != len(ports):
            raise LayoutError(f"{instance} joins {len(nets)} nets to the {len(ports)} ports of {kind}")
        kinds.setdefault(kind, []).append((instance, dict(zip(ports, nets))))
    if len(kinds.get("gm_ota", [])) != 2 or len(kinds.get("lpf_bias", [])) != 1:
        raise LayoutError(f"{BLOCK} must hold two gm_ota and one lpf_bias")

    # transconductors one over the other, their rows on one track grid
    ota, bias = leaves["gm_ota"], leaves["lpf_bias"]
    ox1, oy1, ox2, oy2 = ota[2].bounds()
    bx1, by1, bx2, by2 = bias[2].bounds()
    ota_x = -ox1
    ota_ys = [-oy1, -oy1 + TRACK_PITCH * math.ceil((oy2 - oy1 + OTA_GAP) / TRACK_PITCH)]
    row_base = (ota_ys[0] + ota[1].grid.ys[0]) % TRACK_PITCH
    stack_top = ota_ys[1] + oy2
    children = []
    for (instance, nets), y in zip(kinds["gm_ota"], ota_ys):
        children.append(Child("gm_ota", instance, nets, ota_x, y, shifted((ox1, oy1, ox2, oy2), ota_x, y),
                              child_exits(ota, ota_x, y)))

    # channel, then the array at the bottom and the bias cell over it
    channel = [ota_x + ox2 + CHANNEL_MARGIN + index * LINE_PITCH for index in range(CHANNEL_LINES)]
    sheet_left = channel[-1] + ARRAY_MARGIN
    array = capacitor_array(cell, sheet.devices, sheet_left, 0, stack_top - (by2 - by1) - BIAS_GAP)
    bias_x = sheet_left - bx1
    low = array.sheet[3] + BIAS_GAP - by1
    bias_y = low + (row_base - low - bias[1].grid.ys[0]) % TRACK_PITCH
    [(instance, nets)] = kinds["lpf_bias"]
    children.append(Child("lpf_bias", instance, nets, bias_x, bias_y, shifted((bx1, by1, bx2, by2), bias_x, bias_y),
                          child_exits(bias, bias_x, bias_y)))

    # routing grid over the channel, with the leaves' exit columns
    top = max(child.box[3] for child in children)
    ys = list(range(row_base, top, TRACK_PITCH))
    xs = channel + [x for child in children for x, _ in child.exits.values()]
    grid = Grid(sorted(set(xs)), ys)
    entries = set()
    terminals = {}
    for child in children:
        for port, (x, y) in child.exits.items():
            node = grid.node(1, grid.xs.index(x), ys.index(y))
            entries.add(node)
            terminals.setdefault(child.nets[port], []).append([Pin(child.nets[port], 1, node, [node], x, y)])
    block_obstacles(grid, children, array, entries)

    # the bars of the straps land on met4 at the last line where met3 may pass, and the sheet
    # joins it on a met4 tab; the pads of via4 keep other nets' met4 away
    capm_left = sheet_left + MIM_CAPM_LEFT
    landing = max(x for x in channel if x + NODE_REACH[1] + MIM_TO_METAL3 < capm_left)
    ends = [unit for line, slot, _, unit in array.units if line == 0 and slot in (0, len(array.order[0]) + 1)]
    bars = [(net, min(ys, key=lambda row: abs(row - unit.y))) for net, unit in zip(array.nets, ends)]
    tab_y = bars[0][1] - TAB_DROP
    landings = bars + [(array.bottom, tab_y)]
    column = grid.xs.index(landing)
    for net, y in landings:
        node = grid.node(2, column, ys.index(y))
        nodes = [node]
        if net != array.bottom:
            rows = range(bisect.bisect_right(ys, y - PAD_CLEARANCE[1]), bisect.bisect_left(ys, y + PAD_CLEARANCE[1]))
            nodes += [grid.node(2, column, yi) for yi in rows if grid.node(2, column, yi) != node]
            beside = {grid.node(2, column, yi) for yi in rows}
            obstruct(grid, (2,), (landing - PAD_CLEARANCE[0], y - PAD_CLEARANCE[1],
                                  landing + PAD_CLEARANCE[0], y + PAD_CLEARANCE[1]), beside)
        terminals.setdefault(net, []).append([Pin(net, 2, node, nodes, landing, y)])

    needed = {net: groups for net, groups in terminals.items() if len(groups) > 1 or net in sheet.ports}
    router = BlockRouter(grid, needed, sheet.ports).run()
    drawing = draw_block(children, array, bars, (landing, tab_y), router)
    return children, array, router, drawing


def draw_block(children, array, bars, tab, router):
    drawing = Drawing()
    for child in children:
        drawing.children.append((child.cell, child.name, child.x, child.y))
        drawing.extent.append(child.box)

    # units, one met3 sheet under them, dummies with both plates on the sheet's net
    for _, _, name, unit in array.units:
        draw_mim(drawing, unit)
        if name == "dummy":
            x1, y1, x2, y2 = unit.top_plate
            drawing.box("m4", x2 - 40, y1, unit.strip[0] + 40, y2)
    drawing.box("m3", *array.sheet)
    drawing.extent.append(array.sheet)

    # A met5 strap over a plate of the other capacitor would couple n1 to vout, so the straps run in
    # the gaps between lines, the even gaps for the first capacitor and the odd ones for the second.
    # Each unit reaches the strap beside it on a stub, and each strap ends on a bar over a row of dummies.
    landing, tab_y = tab
    half = STRAP_WIDTH // 2
    for index, (net, bar_y) in enumerate(bars):
        straps = []
        for gap in range(index, len(array.order) + 1, 2):
            served = [(unit, "right" if line == gap - 1 else "left") for line, _, name, unit in array.units
                      if line in (gap - 1, gap) and name != "dummy" and unit.top == net]
            if not served:
                continue
            x = gap_x(array, gap)
            ends = [unit.y for unit, _ in served] + [bar_y]
            drawing.box("m5", x - half, min(ends) - half, x + half, max(ends) + half)
            for unit, side in served:
                x1, _, x2, _ = unit.top_plate
                via = x1 + VIA4_INSET if side == "left" else x2 - VIA4_INSET
                drawing.box("m5", min(x, via) - half, unit.y - half, max(x, via) + half, unit.y + half)
                drawing.vias.append(("via4", *grow((via, unit.y, via, unit.y), VIA4_PAD // 2, VIA4_PAD // 2)))
            straps.append(x)
        drawing.box("m5", landing - half, bar_y - half, max(straps) + half, bar_y + half)
        drawing.vias.append(("via4", *grow((landing, bar_y, landing, bar_y), VIA4_PAD // 2, VIA4_PAD // 2)))

    # the sheet's net on a met4 tab from the bottom dummy of the first line
    first = array.units[0][3]
    drawing.box("m4", landing - METAL_HALF[2], tab_y - METAL_HALF[2], first.top_plate[0] + 40, tab_y + METAL_HALF[2])

    draw_routes(drawing, router)
    label_ports(drawing, router)
    return drawing


# script and run

def layout(sizing_path, name="gm_ota"):
    if name not in FLOORPLANS:
        raise LayoutError(f"{name} is not a leaf cell")
    cell = load_sizing(sizing_path, name)
    sheet = schematic(name, cell, sizing_path)
    bands = build(cell, sheet.devices, FLOORPLANS[name])
    place(bands)
    router = Router(bands, sheet.ports, EXIT_SIDES[name]).run()
    return bands, router, draw(bands, router)


def render(name, sizing_path, drawing):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    x1, y1, x2, y2 = drawing.bounds()
    values = dict(
        cell=name,
        sizing_path=str(sizing_path),
        area=(x2 - x1) * (y2 - y1) / GRID**2,
        cells=[(cell, generator, parameters) for (generator, parameters), cell in drawing.cells.items()],
        shapes=drawing.shapes,
        vias=drawing.vias,
        labels=drawing.labels,
    )
    if name != BLOCK:
        return environment.get_template(LEAF_TEMPLATE).render(instances=drawing.instances, **values)
    instances = [(f"$cells({cell})", instance, x, y) for cell, instance, x, y, _ in drawing.instances]
    instances += [(cell, instance, x, y) for cell, instance, x, y in drawing.children]
    return environment.get_template(f"{BLOCK}.tcl.j2").render(
        instances=instances, reads=[f"{leaf}.gds" for leaf in LEAVES], **values)


def scripts(sizing_path):
    leaves = {name: layout(sizing_path, name) for name in LEAVES}
    texts = {name: render(name, sizing_path, leaves[name][2]) for name in LEAVES}
    texts[BLOCK] = render(BLOCK, sizing_path, block(sizing_path, leaves)[3])
    return texts


def script(sizing_path, name="gm_ota"):
    if name == BLOCK:
        return render(name, sizing_path, block(sizing_path)[3])
    return render(name, sizing_path, layout(sizing_path, name)[2])


def run(sizing_path, out_dir):
    """Write every cell's script and run Magic on each in turn, the leaves first; returns the GDS files."""
    out_dir = Path(out_dir)
    if "PDK_ROOT" not in os.environ:
        raise LayoutError("PDK_ROOT is not set, so Magic can't find sky130A")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    texts = scripts(sizing_path)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in CELLS:
        tcl = out_dir / f"{name}.tcl"
        gds = out_dir / f"{name}.gds"
        log = out_dir / f"{name}.log"
        tcl.write_text(texts[name])
        gds.unlink(missing_ok=True)
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name]
        try:
            result = subprocess.run(command, cwd=out_dir, capture_output=True, text=True)
        except OSError as error:
            raise LayoutError(f"magic did not run on {tcl}: {error}") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "gds written" not in result.stdout or not gds.is_file():
            raise LayoutError(f"magic failed on {tcl} (exit {result.returncode}); see {log}")
        written.append(gds)
    return written
