"""The routing grid and its routers: the leaf cell's router on met2, met3 and met4, and the block's router over
the same search."""

import bisect
import heapq
import math
from dataclasses import dataclass

from .devices import LayoutError, MIM_TO_METAL3
from .place import RAIL_HEIGHT, pieces, rows_of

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
