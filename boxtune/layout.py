import math
import os
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

CELL = "gm_ota"
PORTS = ["inp", "inn", "out", "ib", "en", "vdd", "vss"]
TEMPLATES = Path(__file__).resolve().parent / "templates"

# every length below is in Magic internal units of 5 nm
GRID = 200

# device generator geometry (sky130A.tcl with nf 1, guard 0, topc 1, botc 0)
GATE_TO_CONTACT = 29
DIFF_EXTENSION = 58
POLY_EXTENSION = 26
POLY_CONTACT = {"n": 55, "p": 64}
STRIPE_HALF = 23
NWELL_SURROUND = 36
RES_LENGTH_DELTA = 32
RES_PITCH = 166
RES_HALF_WIDTH = 35
RES_CONTACT = 432
RES_PAD = (5, 426)
RES_PAD_HALF = 25

# wiring pitches and spacings
COLUMN_PITCH = 100
CENTRE_GATE_L = 2 * COLUMN_PITCH - 2 * GATE_TO_CONTACT
DIFF_SPACE = 56
RAIL_HEIGHT = 82
RAIL_TO_POLY = 60
RAIL_STUB = 50
STUB_HALF = 28
CHANNEL_START = 100
CHANNEL_TO_RAIL = 70
TRACK_PITCH = 128
TRACK_HALF = 34
TRACK_END = 50
TRACK_MIN = 150
TRACK_SPACE = 70
TRUNK_HALF = 34
TRUNK_PITCH = 130
TRUNK_TO_VIA2 = 80
TRUNK_SEARCH = 20000
WELL_SPACE = 300
WELL_TO_DIFF = 100
TAP_REACH = 2800
TAP_GAP = 80
ROW_SPACE = 80
SEGMENT_GAP = {"pp": 360, "pn": 160, "np": 160, "nn": 0, "rn": 200, "nr": 200, "rp": 300, "pr": 300}

# Rows run from the bottom. A segment is a run of devices over one rail and one
# body net, and each group in it is (order, devices, end dummies).
FLOORPLAN = [
    [
        ("r", None, [("resistor", ["RT"], False)]),
        ("n", "vss", [("centroid", ["CS", "CO1", "CO2"], False)]),
    ],
    [
        ("n", "vss", [
            ("centroid", ["MNTAIL", "MND", "MNT", "MNC", "MNL"], True),
            ("plain", ["MIN", "MEN", "MEO1", "MEO2", "MEOUT"], False),
            ("centroid", ["MNA", "MDA", "MDB", "MNB"], True),
        ]),
        ("p", "vdd", [("centroid", ["MP0", "MPD", "MPN"], True)]),
    ],
    [
        ("p", "s", [("centroid", ["M1", "M2"], True)]),
        ("n", "vss", [("centroid", ["MC", "MA", "MB"], True)]),
        ("p", "vdd", [
            ("plain", ["MEP", "MEPL", "MIP"], False),
            ("plain", ["MCD"], False),
            ("centroid", ["M7", "M8"], True),
            ("plain", ["MKA", "MKB", "MKC1", "MKC2"], True),
        ]),
        ("n", "vss", [("centroid", ["M3", "M4", "M5", "M6"], True)]),
    ],
    [
        ("p", "vdd", [("centroid", ["MSC", "MSA", "MSB", "MPL"], True)]),
    ],
]


class LayoutError(Exception):
    pass


def units(value, what):
    scaled = value * GRID
    if abs(scaled - round(scaled)) > 1e-6 or round(scaled) % 2:
        raise LayoutError(f"{what} = {value} um is off the 10 nm grid")
    return round(scaled)


# sizing and schematic

def load_sizing(path):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise LayoutError(f"{path}: can't be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise LayoutError(f"{path}: not valid TOML ({error})") from None
    cell = data.get(CELL)
    if not isinstance(cell, dict) or not cell:
        raise LayoutError(f"{path}: no [{CELL}] section")
    for name, device in cell.items():
        if not isinstance(device, dict):
            raise LayoutError(f"{path}: {CELL}.{name} is not a table")
        for key, kind in (("model", str), ("w", (int, float)), ("l", (int, float)), ("units", int)):
            value = device.get(key)
            if not isinstance(value, kind) or isinstance(value, bool):
                raise LayoutError(f"{path}: {CELL}.{name}.{key} is missing or not a {kind_name(kind)}")
        if device["w"] <= 0 or device["l"] <= 0 or device["units"] < 1:
            raise LayoutError(f"{path}: {CELL}.{name} needs a positive w and l and at least one unit")
    return cell


def kind_name(kind):
    return {str: "string", int: "whole number"}.get(kind, "number")


def schematic(cell, sizing_path):
    """Render the schematic from the sizing and return each device's units with their nets."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    try:
        text = environment.get_template(f"{CELL}.spice.j2").render(cell=cell, sizing_path=str(sizing_path))
    except jinja2.UndefinedError as error:
        raise LayoutError(f"{sizing_path}: a device of the schematic is missing ({error.message})") from None
    keys = {name.lower(): name for name in cell}
    instances = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        stem = fields[0][1:].rsplit("_", 1)[0]
        device = keys.get(stem) or keys[stem.rsplit("_", 1)[0]]
        model = next(index for index, value in enumerate(fields) if value.startswith("sky130_fd_pr__"))
        instances.setdefault(device, []).append((fields[0], fields[1:model]))
    return instances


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
    gate_slot: int | None = None
    stubs: set = field(default_factory=set)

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
    def gate_y(self):
        return self.base + POLY_EXTENSION + self.w // 2

    @property
    def strip_y(self):
        return self.gate_y + self.w // 2 + self.contact

    @property
    def top(self):
        return self.strip_y + 36

    def column(self, terminal):
        offset = self.l // 2 + GATE_TO_CONTACT
        return self.x - offset if terminal == "d" else self.x + offset

    def columns(self):
        found = [self.column("d"), self.column("s")]
        if self.gate_slot is not None and self.gate_slot != self.x:
            found.append(self.gate_slot)
        return found

    def net(self, terminal):
        return getattr(self, terminal)


@dataclass
class Resistor:
    names: list
    nets: list
    w: int
    l: int
    x: int = 0
    y: int = 0

    @property
    def drawn(self):
        return self.l - RES_LENGTH_DELTA

    @property
    def half_length(self):
        return self.drawn // 2 + RES_CONTACT

    @property
    def half_height(self):
        return (len(self.names) - 1) * RES_PITCH // 2 + RES_HALF_WIDTH

    def pad(self, index, side):
        inner, outer = RES_PAD
        end = self.x + side * self.drawn // 2
        x1, x2 = sorted((end + side * inner, end + side * outer))
        y = self.y + index * RES_PITCH - (len(self.names) - 1) * RES_PITCH // 2
        return x1, y - RES_PAD_HALF, x2, y + RES_PAD_HALF

    def jumpers(self):
        """Join the segments in series, alternately at the right and the left end."""
        return [(index, 1 if index % 2 == 0 else -1) for index in range(len(self.names) - 1)]

    def end_side(self, index, end):
        if end == 0:
            return -1
        return 1 if index % 2 == 0 else -1


@dataclass
class Pin:
    net: str
    row: int
    x: int
    y: int


@dataclass
class Segment:
    kind: str
    body: str | None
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
    channel_top: int = 0
    pieces: list = field(default_factory=list)
    stubs: dict = field(default_factory=dict)
    pins: list = field(default_factory=list)
    tracks: list = field(default_factory=list)


# floorplan

def centroid(counts):
    """Mirror the even units about the middle, with the odd ones in the middle."""
    order = sorted(counts, key=lambda name: -counts[name])
    halves = {name: counts[name] // 2 for name in counts}
    left = []
    while any(halves.values()):
        for name in order:
            if halves[name]:
                left.append(name)
                halves[name] -= 1
    middle = [name for name in counts if counts[name] % 2]
    return left + middle + left[::-1]


def build(cell, instances):
    used = {}
    dummies = 0
    rows = []
    for plan in FLOORPLAN:
        segments = []
        for kind, body, groups in plan:
            devices = []
            for order, names, with_dummies in groups:
                for name in names:
                    if name not in cell:
                        raise LayoutError(f"the sizing has no device {name}")
                if order == "resistor":
                    name = names[0]
                    spec = cell[name]
                    used[name] = len(instances[name])
                    devices.append(Resistor(
                        [instance for instance, _ in instances[name]],
                        [nets[:2] for _, nets in instances[name]],
                        units(spec["w"], f"{name}.w"),
                        units(spec["l"], f"{name}.l"),
                    ))
                    continue

                counts = {name: cell[name]["units"] for name in names}
                sequence = centroid(counts) if order == "centroid" else [
                    name for name in names for _ in range(counts[name])]
                group = []
                for name in sequence:
                    spec = cell[name]
                    stack = spec.get("stack", 1)
                    index = used.get(name, 0)
                    used[name] = index + stack
                    for instance, nets in instances[name][index:index + stack]:
                        group.append(Mos(instance, spec["model"], units(spec["w"], f"{name}.w"),
                                         units(spec["l"], f"{name}.l"), *nets))

                # dummies take every terminal to the body net, so LVS drops them as shorted
                if with_dummies:
                    ends = []
                    for like in (group[0], group[-1]):
                        ends.append(Mos(f"xdummy_{dummies}", like.model, like.w, like.l, body, body, body, body))
                        dummies += 1
                    group = [ends[0]] + group + [ends[1]]
                devices.extend(group)
            segments.append(Segment(kind, body, devices))
        rows.append(Row(segments))
    for name, entries in instances.items():
        if used.get(name, 0) != len(entries):
            raise LayoutError(f"device {name} is not in the floorplan")
    return rows


# local wiring inside a row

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
        if isinstance(left, Mos) and isinstance(right, Mos) and left.g == right.g \
                and left.w == right.w and left.polarity == right.polarity:
            yield left, right


def bridge(device):
    if device.g == device.d:
        return "d"
    if device.g == device.s:
        return "s"
    return None


def pieces(row):
    """Terminals of one row that its own rails, bars and bridges join, by net."""
    nodes = Nodes()
    nets = {}
    for index, segment in enumerate(row.segments):
        rail = ("rail", index)
        if segment.body is not None:
            nets[rail] = segment.body
        for device in segment.devices:
            if isinstance(device, Resistor):
                for unit, (first, second) in enumerate(device.nets):
                    nets[(id(device), unit, 0)] = first
                    nets[(id(device), unit, 1)] = second
                    if unit:
                        nodes.join((id(device), unit, 0), (id(device), unit - 1, 1))
                continue
            for terminal in "dgs":
                nets[(id(device), terminal)] = device.net(terminal)
                if terminal != "g" and device.net(terminal) == segment.body:
                    nodes.join((id(device), terminal), rail)
            side = bridge(device)
            if side:
                nodes.join((id(device), "g"), (id(device), side))
        for left, right in bars(segment):
            nodes.join((id(left), "g"), (id(right), "g"))

    found = {}
    for key, net in nets.items():
        piece = found.setdefault(nodes.find(key), (net, []))
        if piece[0] != net:
            raise LayoutError(f"the floorplan shorts {piece[0]} to {net}")
        piece[1].append(key)
    return list(found.values())


def choose_stub(keys, devices):
    """The terminal that carries a piece's stub: its rail, a resistor end, a source or drain, a gate."""
    for key in keys:
        if key[0] == "rail" or isinstance(devices[key[0]], Resistor):
            return key
    terminals = [key for key in keys if key[1] in ("d", "s")]
    if terminals:
        return terminals[len(terminals) // 2]
    gates = [key for key in keys if key[1] == "g"]
    wide = [key for key in gates if devices[key[0]].l >= CENTRE_GATE_L] or gates
    return wide[len(wide) // 2]


# placement

def place_row(row):
    x = 0
    previous = None
    for segment in row.segments:
        if previous is not None:
            x += SEGMENT_GAP[previous.kind + segment.kind]
        segment.x0 = x
        if segment.kind == "r":
            resistor = segment.devices[0]
            resistor.x = x + resistor.half_length
            segment.x1 = x + 2 * resistor.half_length
        else:
            column = x + RAIL_STUB
            diff = x - DIFF_SPACE
            for device in segment.devices:
                device.x = max(column + COLUMN_PITCH + device.l // 2 + GATE_TO_CONTACT,
                               diff + DIFF_SPACE + device.l // 2 + DIFF_EXTENSION)

                # a short gate leaves no room between its columns, so its stub stands right of the source
                if "g" in device.stubs:
                    if device.l >= CENTRE_GATE_L:
                        device.gate_slot = device.x
                    else:
                        device.gate_slot = device.column("s") + COLUMN_PITCH
                column = max(device.columns())
                diff = device.x + device.l // 2 + DIFF_EXTENSION
            segment.x1 = diff + 20
        x = segment.x1
        previous = segment


def place_vertical(row, y0):
    row.y0 = y0
    row.top = y0
    row.well_top = None
    for segment in row.segments:
        for device in segment.devices:
            if isinstance(device, Resistor):
                device.y = y0 + 40 + device.half_height
                row.top = max(row.top, device.y + device.half_height)
                continue
            device.base = y0 + RAIL_HEIGHT + RAIL_TO_POLY
            row.top = max(row.top, device.top)
            if segment.kind == "p":
                row.well_top = max(row.well_top or y0, device.strip_y + NWELL_SURROUND)
        # tall wells take a second tap over the gates
        segment.tap_y = None
        mos = [device for device in segment.devices if isinstance(device, Mos)]
        if segment.kind == "p" and any(device.gate_y + device.w // 2 - y0 > TAP_REACH for device in mos):
            segment.tap_y = max(device.top for device in mos) + TAP_GAP
            row.top = max(row.top, segment.tap_y + RAIL_HEIGHT)
            row.well_top = max(row.well_top, segment.tap_y + RAIL_HEIGHT + NWELL_SURROUND)


# routing

def pins_of(row, row_index, needed):
    devices = {id(device): device for segment in row.segments for device in segment.devices}
    pins = []
    for net, keys in row.pieces:
        if net not in needed:
            continue
        key = row.stubs[id(keys)]
        if key[0] == "rail":
            pins.append(Pin(net, row_index, row.segments[key[1]].x0 + RAIL_STUB, row.y0 + RAIL_HEIGHT // 2))
            continue
        device = devices[key[0]]
        if isinstance(device, Resistor):
            unit, end = key[1], key[2]
            x1, y1, x2, y2 = device.pad(unit, device.end_side(unit, end))

            # both free ends can share the left pads of their segments, so they stand apart in x
            x = x1 + 90 if end == 0 else x2 - 90
            pins.append(Pin(net, row_index, x, (y1 + y2) // 2))
        elif key[1] == "g":
            pins.append(Pin(net, row_index, device.gate_slot, device.strip_y))
        else:
            pins.append(Pin(net, row_index, device.column(key[1]), device.gate_y))
    return pins


def assign_tracks(intervals):
    """Left-edge packing of the channel's horizontal wires."""
    ends = []
    placed = []
    for low, high, net in sorted(intervals):
        for index, end in enumerate(ends):
            if low >= end + TRACK_SPACE:
                ends[index] = high
                placed.append((index, low, high, net))
                break
        else:
            ends.append(high)
            placed.append((len(ends) - 1, low, high, net))
    return len(ends), placed


def place_trunks(rows):
    spans = {}
    stubs = {}
    for row in rows:
        for pin in row.pins:
            low, high = spans.setdefault(pin.net, {}).get(pin.row, (pin.x, pin.x))
            spans[pin.net][pin.row] = (min(low, pin.x), max(high, pin.x))
            stubs.setdefault(pin.net, []).append(pin.x)

    # a trunk stands where the tracks it joins need the least extension
    def extension(net, x):
        return sum(max(0, low - x, x - high) for low, high in spans[net].values())

    wanted = []
    for net, channels in spans.items():
        if len(channels) > 1:
            xs = sorted(stubs[net])
            median = xs[len(xs) // 2]
            wanted.append((min(xs, key=lambda x: (extension(net, x), abs(x - median))), net))

    trunks = {}
    for desired, net in sorted(wanted):
        candidates = sorted(range(desired - TRUNK_SEARCH, desired + TRUNK_SEARCH + 1, 10),
                            key=lambda x: (extension(net, x), abs(x - desired)))
        for x in candidates:
            if x >= 100 and all(abs(x - other) >= TRUNK_PITCH for other in trunks.values()) \
                    and all(abs(x - stub) >= TRUNK_TO_VIA2 for stub in stubs[net]):
                trunks[net] = x
                break
        else:
            raise LayoutError(f"no room for the trunk of {net}")
    return trunks


def route(rows):
    # nets that need wiring between pieces, and every port
    count = {}
    for row in rows:
        row.pieces = pieces(row)
        for net, _ in row.pieces:
            count[net] = count.get(net, 0) + 1
    needed = {net for net, number in count.items() if number > 1} | set(PORTS)

    # the stubs decide the gate slots, so they are chosen before placement
    for row in rows:
        devices = {id(device): device for segment in row.segments for device in segment.devices}
        for net, keys in row.pieces:
            key = choose_stub(keys, devices)
            row.stubs[id(keys)] = key
            if net in needed and key[0] != "rail" and isinstance(devices[key[0]], Mos):
                devices[key[0]].stubs.add(key[1])
        place_row(row)

    # trunks need only the columns, so pins are found on rows at height zero first
    for index, row in enumerate(rows):
        place_vertical(row, 0)
        row.pins = pins_of(row, index, needed)
    trunks = place_trunks(rows)

    # rows stack upwards, each above the channel of the one below
    previous = None
    for row in rows:
        y0 = 0
        if previous is not None:
            has_well = any(segment.kind == "p" for segment in row.segments)
            y0 = previous.channel_top + CHANNEL_TO_RAIL
            if previous.well_top is not None and has_well:
                y0 = max(y0, previous.well_top + WELL_SPACE + NWELL_SURROUND)
            elif previous.well_top is not None or has_well:
                y0 = max(y0, previous.top + WELL_TO_DIFF + NWELL_SURROUND)
            else:
                y0 = max(y0, previous.top + ROW_SPACE)
        place_vertical(row, y0)
        for pin in row.pins:
            pin.y += y0

        by_net = {}
        for pin in row.pins:
            by_net.setdefault(pin.net, []).append(pin.x)
        intervals = []
        for net, xs in by_net.items():
            if net in trunks:
                xs = xs + [trunks[net]]
            low, high = min(xs) - TRACK_END, max(xs) + TRACK_END
            intervals.append((low, max(high, low + TRACK_MIN), net))
        number, placed = assign_tracks(intervals)
        row.tracks = [(row.top + CHANNEL_START + index * TRACK_PITCH, low, high, net)
                      for index, low, high, net in placed]
        row.channel_top = row.top + CHANNEL_START + (number - 1) * TRACK_PITCH + TRACK_HALF if number else row.top
        previous = row
    return trunks


# geometry

class Drawing:
    def __init__(self):
        self.shapes = []
        self.vias = []
        self.cells = {}
        self.instances = []
        self.labels = []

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
        xs = [value for shape in self.shapes for value in (shape[1], shape[3])]
        ys = [value for shape in self.shapes for value in (shape[2], shape[4])]
        return min(xs), min(ys), max(xs), max(ys)


def draw_rail(drawing, segment, y0):
    x0, x1 = segment.x0, segment.x1
    tap, contact = ("nsd", "nsc") if segment.kind == "p" else ("psd", "psc")
    drawing.box(contact, x0 + 24, y0 + 24, x1 - 24, y0 + 58)
    drawing.box(tap, x0, y0, x1, y0 + RAIL_HEIGHT)
    drawing.box("li", x0 + 8, y0 + 24, x1 - 8, y0 + 58)
    drawing.box("mcon", x0 + 24, y0 + 24, x1 - 24, y0 + 58)
    drawing.box("m1", x0, y0, x1, y0 + RAIL_HEIGHT)
    if segment.kind == "p":
        top = max(device.strip_y + NWELL_SURROUND for device in segment.devices)
        if segment.tap_y is not None:
            drawing.box("nsc", x0 + 24, segment.tap_y + 24, x1 - 24, segment.tap_y + 58)
            drawing.box("nsd", x0, segment.tap_y, x1, segment.tap_y + RAIL_HEIGHT)
            drawing.box("li", x0 + 8, segment.tap_y + 24, x1 - 8, segment.tap_y + 58)
            top = segment.tap_y + RAIL_HEIGHT + NWELL_SURROUND
        drawing.box("nwell", x0 - 40, y0 - 40, x1 + 40, top)


def draw_mos(drawing, device, segment, y0):
    parameters = (f"w {device.w / GRID:g} l {device.l / GRID:g} m 1 nf 1 guard 0 topc 1 botc 0 "
                  "viasrc 100 viadrn 100 viagate 100")
    drawing.device(f"sky130::sky130_fd_pr__{device.model}", parameters, device.name,
                   device.x, device.gate_y + device.origin_offset)
    stripe_bottom = device.gate_y - device.w // 2
    stripe_top = device.gate_y + device.w // 2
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
    if device.gate_slot is not None and device.gate_slot != device.x:
        drawing.box("m1", device.x, strip - STRIPE_HALF, device.gate_slot, strip + STRIPE_HALF)


def draw_resistor(drawing, resistor):
    parameters = f"w {resistor.w / GRID:g} l {resistor.l / GRID:g} m 1 nx {len(resistor.names)} guard 0"
    drawing.device("sky130::sky130_fd_pr__res_high_po_0p35", parameters, "xrt", resistor.x, resistor.y, 90)
    for index, side in resistor.jumpers():
        x1, y1, x2, _ = resistor.pad(index, side)
        _, _, _, y2 = resistor.pad(index + 1, side)
        drawing.box("m1", x1, y1, x2, y2)


def draw(rows, trunks):
    drawing = Drawing()
    for row in rows:
        for segment in row.segments:
            if segment.kind == "r":
                draw_resistor(drawing, segment.devices[0])
                continue
            draw_rail(drawing, segment, row.y0)
            for device in segment.devices:
                draw_mos(drawing, device, segment, row.y0)
            for left, right in bars(segment):
                drawing.box("m1", left.x, left.strip_y - STRIPE_HALF, right.x, right.strip_y + STRIPE_HALF)

        # stubs on met2, tracks on met3
        for pin in row.pins:
            y = next(y for y, low, high, net in row.tracks if net == pin.net and low <= pin.x <= high)
            drawing.via(1, pin.x, pin.y)
            drawing.box("m2", pin.x - STUB_HALF, pin.y - 36, pin.x + STUB_HALF, y + 38)
            drawing.via(2, pin.x, y)
        for y, low, high, net in row.tracks:
            drawing.box("m3", low, y - TRACK_HALF, high, y + TRACK_HALF)
            if net in trunks:
                drawing.via(3, trunks[net], y)

    # trunks on met4
    spans = {}
    for row in rows:
        for y, low, high, net in row.tracks:
            if net in trunks:
                spans.setdefault(net, []).append(y)
    for net, ys in spans.items():
        low, high = min(ys) - TRACK_END, max(ys) + TRACK_END
        spans[net] = (low, max(high, low + TRACK_MIN))
        drawing.box("m4", trunks[net] - TRUNK_HALF, spans[net][0], trunks[net] + TRUNK_HALF, spans[net][1])

    # ports on the trunk, or else on the track
    for port in PORTS:
        if port in spans:
            low, high = spans[port]
            drawing.labels.append((port, "m4", trunks[port] - TRUNK_HALF, low, trunks[port] + TRUNK_HALF, high))
            continue
        y, low, high = next((y, low, high) for row in rows for y, low, high, net in row.tracks if net == port)
        drawing.labels.append((port, "m3", low, y - TRACK_HALF, high, y + TRACK_HALF))
    return drawing


# script and run

def script(sizing_path):
    cell = load_sizing(sizing_path)
    rows = build(cell, schematic(cell, sizing_path))
    trunks = route(rows)
    drawing = draw(rows, trunks)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
        lstrip_blocks=True,
    )
    x1, y1, x2, y2 = drawing.bounds()
    return environment.get_template(f"{CELL}.tcl.j2").render(
        cell=CELL,
        sizing_path=str(sizing_path),
        area=(x2 - x1) * (y2 - y1) / GRID**2,
        cells=[(name, generator, parameters) for (generator, parameters), name in drawing.cells.items()],
        instances=drawing.instances,
        shapes=drawing.shapes,
        vias=drawing.vias,
        labels=drawing.labels,
    )


def run(sizing_path, out_dir):
    out_dir = Path(out_dir)
    if "PDK_ROOT" not in os.environ:
        raise LayoutError("PDK_ROOT is not set, so Magic can't find sky130A")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    text = script(sizing_path)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl = out_dir / f"{CELL}.tcl"
    gds = out_dir / f"{CELL}.gds"
    log = out_dir / f"{CELL}.log"
    tcl.write_text(text)
    gds.unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name]
    try:
        result = subprocess.run(command, cwd=out_dir, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LayoutError(f"magic did not run on {tcl}: {error}") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "gds written" not in result.stdout or not gds.is_file():
        raise LayoutError(f"magic failed on {tcl} (exit {result.returncode}); see {log}")
    return gds
