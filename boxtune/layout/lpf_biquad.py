"""The block lpf_biquad: both transconductors, the bias cell and the common-centroid array of C1 and C2,
joined over a vertical channel on met3, with the plates strapped on met5."""

import bisect
import math
from dataclasses import dataclass

from .devices import (
    BLOCK, GRID, LEAVES, LayoutError, MIM_CAPM_BOTTOM, MIM_CAPM_LEFT, MIM_MODEL, MIM_TO_METAL3, Mim, load_sizing,
    schematic, units,
)
from .route import BlockRouter, Grid, LINE_PITCH, METAL_HALF, NODE_REACH, Pin, TRACK_PITCH, grow, obstruct
from .draw import Drawing, draw_mim, draw_routes, exit_points, label_ports
from .leaf import layout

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
