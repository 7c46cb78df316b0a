"""The drawing of a placed and routed cell, and the Magic Tcl that the templates write from it."""

import jinja2

from .devices import (
    BLOCK, GRID, LEAVES, LayoutError, MIM_MODEL, NWELL_SURROUND, SNAKE_IMPLANT, SNAKE_MODEL, STRIPE_HALF, TEMPLATES,
)
from .place import RAIL_HEIGHT, TAP_IMPLANT, bars, bridge
from .route import CONFLICT, METAL_HALF, NODE_REACH, grow

# the transconductor's script template serves every leaf cell
LEAF_TEMPLATE = "cell.tcl.j2"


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
