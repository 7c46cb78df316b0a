"""Rows, stacks and bands of a leaf cell: common-centroid order, the builder that turns a floorplan into rows of
devices with their dummies, the placement that spaces rows, wells and the resistor, and the terminals that rails,
bars and bridges already join."""

from dataclasses import dataclass, field

from .devices import (
    DIFF_EXTENSION, GATE_TO_CONTACT, GRID, LayoutError, MIM_CAPM_BOTTOM, MIM_CLEARANCE, MIM_GAP, MIM_MODEL, MIM_SHIFT,
    Mim, Mos, NWELL_SURROUND, SHORTEST_GATE, SNAKE_MODEL, Snake, units,
)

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
    """Two rows in mirror order, so that every device has its centroid at the array's centre; without an end
    device each row ends in a dummy at both sides."""
    if end is None:
        sequence = centroid(slots)
        return [["dummy"] + sequence + ["dummy"], ["dummy"] + sequence[::-1] + ["dummy"]]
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
        for name in names + [end] * (end is not None):
            total = len(self.instances.get(name, [])) or self.spec(name)["units"]
            if total % 2:
                raise LayoutError(f"the two-row array needs an even number of {name} devices, not {total}")
            slots[name] = total // 2
        if end is not None and slots.pop(end) != 1:
            raise LayoutError(f"{end} must have one device in each row of the array")
        orders = array_rows(slots, end)

        # each row takes alternate devices, so a stack of two stands one level in each row
        ends = {end: 1} if end is not None else {}
        devices = {name: self.take(name, 2 * count) for name, count in {**slots, **ends}.items()}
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
