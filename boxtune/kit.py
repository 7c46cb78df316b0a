import argparse
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import spice

KIT = "sky130"
MOS = {"nfet_01v8": "n", "nfet_01v8_lvt": "n", "pfet_01v8": "p", "pfet_01v8_lvt": "p", "pfet_01v8_hvt": "p"}
RES = {"res_high_po_0p35": 0.35, "res_high_po_0p69": 0.69, "res_high_po_1p41": 1.41,
       "res_high_po_2p85": 2.85, "res_high_po_5p73": 5.73}
CAP = ("cap_mim_m3_1", "cap_mim_m3_2")

# operating grid, densities in A per square
DENSITY = tuple(float(f"{10 ** (step / 3):.5g}") for step in range(-30, -14))
VDS = (0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4)
VGS_MAX = 1.8
VGS_STEP = 0.001
VT_VDS = 0.1
VT_DENSITY = 1e-7
SAT_VDS = 0.6
SAT_DENSITY = DENSITY

# mirrors: a diode of diode_stack units and a copy of copy_stack units, each copy's drain at one |V_DS|
COPY_VDS = (0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.6, 0.8, 1.0, 1.2, 1.5)

# passive benches
RES_LENGTHS = (100.0, 50.0)
RES_VOLTS = 0.1
TEMPCO_TEMPS = (26, 27, 28)
CAP_SIDES = (10.0, 20.0)
CAP_TEMP = 27
FREQUENCY = 1e6

BUILD = Path("build/kit")


class KitError(ValueError):
    pass


class Unreached(KitError):
    """A density below the current that the device carries at V_GS = 0."""


# design

def _need(table, key, kind, where):
    if key not in table:
        raise KitError(f"{where} has no key {key}")
    value = table[key]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"{where}: {key} = {value!r} is not a number")
        return float(value)
    if not isinstance(value, kind):
        raise KitError(f"{where}: {key} = {value!r} is not a {kind.__name__}")
    return value


def _numbers(table, key, where, positive=False):
    values = _need(table, key, list, where)
    if not values:
        raise KitError(f"{where}: {key} is empty")
    numbers = [_need({key: value}, key, float, where) for value in values]
    if len(set(numbers)) != len(numbers):
        raise KitError(f"{where}: {key} repeats a value")
    if positive and min(numbers) <= 0:
        raise KitError(f"{where}: every value of {key} must be above zero")
    return sorted(numbers)


def _only(table, keys, where):
    extra = sorted(set(table) - set(keys))
    if extra:
        raise KitError(f"{where} has unknown keys: {', '.join(extra)}")


def read_design(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise KitError(f"design {path} can't be read: {error.strerror}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"design {path} is not valid TOML: {error}") from None
    if not isinstance(data.get("kit"), dict):
        raise KitError(f"design {path} has no [kit] table")
    block = data["kit"]
    where = f"[kit] of {path}"
    _only(block, ("kit", "processes", "temps", "mos", "copy", "res", "cap"), where)

    kit = _need(block, "kit", str, where)
    if kit != KIT:
        raise KitError(f"{where}: kit {kit!r} is not supported, only {KIT!r}")

    processes = _need(block, "processes", list, where)
    if not processes:
        raise KitError(f"{where}: processes is empty")
    for process in processes:
        if process not in spice.PROCESSES:
            raise KitError(f"{where}: process {process!r} is not one of {', '.join(spice.PROCESSES)}")
    if len(set(processes)) != len(processes):
        raise KitError(f"{where}: processes repeats a process")
    temps = _numbers(block, "temps", where)

    mos = []
    entries = _need(block, "mos", list, where)
    if not entries:
        raise KitError(f"{where}: [[kit.mos]] is empty")
    for index, entry in enumerate(entries):
        place = f"[[kit.mos]] {index + 1} of {path}"
        if not isinstance(entry, dict):
            raise KitError(f"{place} is not a table")
        _only(entry, ("device", "w", "lengths"), place)
        device = _need(entry, "device", str, place)
        if device not in MOS:
            raise KitError(f"{place}: unknown device {device!r}, known: {', '.join(MOS)}")
        w = _need(entry, "w", float, place)
        if w <= 0:
            raise KitError(f"{place}: w must be above zero")
        if any(item["device"] == device and _same(item["w"], w) for item in mos):
            raise KitError(f"{place}: device {device} at w {w:g} is listed twice")
        mos.append({"device": device, "w": w, "lengths": _numbers(entry, "lengths", place, positive=True)})

    copies = []
    for index, entry in enumerate(block.get("copy", [])):
        place = f"[[kit.copy]] {index + 1} of {path}"
        if not isinstance(entry, dict):
            raise KitError(f"{place} is not a table")
        _only(entry, ("device", "w", "l", "diode_stack", "copy_stack"), place)
        copy = _copy_key(entry, place)
        if copy in copies:
            raise KitError(f"{place}: this mirror is listed twice")
        copies.append(copy)

    res = _need(block, "res", dict, where)
    _only(res, ("device",), f"[kit.res] of {path}")
    res_device = _need(res, "device", str, f"[kit.res] of {path}")
    if res_device not in RES:
        raise KitError(f"[kit.res] of {path}: unknown device {res_device!r}, known: {', '.join(RES)}")
    cap = _need(block, "cap", dict, where)
    _only(cap, ("device",), f"[kit.cap] of {path}")
    cap_device = _need(cap, "device", str, f"[kit.cap] of {path}")
    if cap_device not in CAP:
        raise KitError(f"[kit.cap] of {path}: unknown device {cap_device!r}, known: {', '.join(CAP)}")

    ordered = [process for process in spice.PROCESSES if process in processes]
    return {"kit": kit, "processes": ordered, "temps": temps, "mos": mos, "copy": copies, "res": res_device,
            "cap": cap_device}


def _copy_key(entry, place):
    device = _need(entry, "device", str, place)
    if device not in MOS:
        raise KitError(f"{place}: unknown device {device!r}, known: {', '.join(MOS)}")
    w, l = _need(entry, "w", float, place), _need(entry, "l", float, place)
    if w <= 0 or l <= 0:
        raise KitError(f"{place}: w and l must be above zero")
    stacks = []
    for name in ("diode_stack", "copy_stack"):
        value = _need(entry, name, int, place)
        if isinstance(value, bool) or value < 1:
            raise KitError(f"{place}: {name} = {value!r} is not a whole number of 1 or more")
        stacks.append(value)
    return (device, w, l, stacks[0], stacks[1])


# transistor decks

@dataclass(frozen=True)
class Bench:
    index: int
    device: str
    w: float
    l: float
    vds: float

    @property
    def instance(self):
        return f"m.xm{self.index}.msky130_fd_pr__{self.device}"

    @property
    def squares(self):
        return self.w / self.l


def _temp_tag(temp):
    return f"{temp:g}".replace("-", "m").replace(".", "p")


def mos_deck(design, process, temp):
    benches = []
    for mos in design["mos"]:
        for l in mos["lengths"]:
            for vds in VDS + (SAT_VDS,):
                benches.append(Bench(len(benches) + 1, mos["device"], mos["w"], l, vds))

    lines = [f"* boxtune kit: transistors at {process}, {temp:g} C", *spice.header(process, temp), "",
             "vgate gn 0 dc 0", "egate gp 0 gn 0 -1"]
    saves = ["save v(gn)"]
    for bench in benches:
        negative = MOS[bench.device] == "p"
        drain = -bench.vds if negative else bench.vds
        gate = "gp" if negative else "gn"
        lines += [f"vd{bench.index} d{bench.index} 0 dc {drain:g}",
                  f"xm{bench.index} d{bench.index} {gate} 0 0 sky130_fd_pr__{bench.device} w={bench.w:g} l={bench.l:g}"]
        wanted = ["gm"] + ["vth"] * (bench.vds == VT_VDS) + ["gds"] * (bench.vds == SAT_VDS)
        saves.append(" ".join([f"save i(vd{bench.index})"] + [f"@{bench.instance}[{name}]" for name in wanted]))

    for index, (device, w, l, diode_stack, copy_stack) in enumerate(design.get("copy", []), 1):
        negative = MOS[device] == "p"
        gate = "gp" if negative else "gn"
        model = f"sky130_fd_pr__{device} w={w:g} l={l:g}"
        lines += [f"vcd{index} cd{index} {gate} dc 0", *_stack(f"xcd{index}", f"cd{index}", gate, diode_stack, model)]
        saves.append(f"save i(vcd{index})")
        for step, vds in enumerate(COPY_VDS):
            drain = f"cc{index}_{step}"
            lines += [f"vcc{index}_{step} {drain} 0 dc {-vds if negative else vds:g}",
                      *_stack(f"xcc{index}_{step}", drain, gate, copy_stack, model)]
            saves.append(f"save i(vcc{index}_{step})")

    lines += ["", ".control", "set num_threads=1", "set filetype=binary", *saves,
              f"dc vgate 0 {VGS_MAX:g} {VGS_STEP:g}", "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", benches


def _stack(name, drain, gate, units, model):
    """units devices in series from drain to 0, each with its body at 0."""
    nodes = [drain] + [f"{name}_{unit}" for unit in range(1, units)] + ["0"]
    return [f"{name}_{unit} {nodes[unit]} {gate} {nodes[unit + 1]} 0 {model}" for unit in range(units)]


def _curves(raw, bench, where):
    gate = raw.get("v(gn)")
    if gate is None:
        raise spice.SpiceError(f"{where}: the sweep holds no v(gn)")
    keep = gate <= VGS_MAX + 1e-9
    gate = gate[keep]
    if len(gate) < round(VGS_MAX / VGS_STEP) or abs(gate[0]) > 1e-12 or abs(gate[-1] - VGS_MAX) > 1e-6:
        raise spice.SpiceError(f"{where}: the gate sweep runs from {gate[0]:g} to {gate[-1]:g} V in {len(gate)} points")

    curves = {}
    for name, key in (("i", f"i(vd{bench.index})"), ("gm", f"@{bench.instance}[gm]"),
                      ("vth", f"@{bench.instance}[vth]"), ("gds", f"@{bench.instance}[gds]")):
        if key in raw:
            curves[name] = raw[key][keep]
        elif name in ("i", "gm"):
            raise spice.SpiceError(f"{where}: the sweep holds no {key}")

    # the drain source takes an nfet's current and gives a pfet's
    current = curves["i"] * (1 if MOS[bench.device] == "p" else -1)
    if np.any(current <= 0):
        raise spice.SpiceError(f"{where}: the drain current at |V_DS| {bench.vds:g} V is not positive")

    # cold devices sit on the gmin floor (about 1e-12 S across the drain junction) at low gate voltage, where
    # the current is flat to rounding, so only the part of the sweep above the last step that does not rise is used
    flat = np.flatnonzero(np.diff(current) <= 0)
    start = int(flat[-1]) + 1 if len(flat) else 0
    if len(current) - start < len(current) // 2:
        raise spice.SpiceError(f"{where}: the drain current at |V_DS| {bench.vds:g} V rises over less than half "
                               "of the gate sweep")
    curves = {name: values[start:] for name, values in curves.items()}
    curves["i"] = current[start:]
    curves["gate"] = gate[start:]
    return curves


def _at(curves, density, bench, names):
    """Values at a forced density, or None where the gate sweep can't reach it."""
    target = density * bench.squares
    current = curves["i"]
    if not current[0] <= target <= current[-1]:
        return None
    gate = float(np.interp(math.log(target), np.log(current), curves["gate"]))
    found = {"vgs": gate}
    for name in names:
        if name not in curves:
            raise spice.SpiceError(f"the sweep holds no {name} of {bench.instance}")
        found[name] = float(np.interp(gate, curves["gate"], curves[name]))
    return found


def mos_tables(raw, benches, process, temp):
    tables = []
    groups = {}
    for bench in benches:
        groups.setdefault((bench.device, bench.w, bench.l), {})[bench.vds] = bench
    for (device, w, l), by_vds in groups.items():
        where = f"{device} W {w:g} L {l:g} at {process}, {temp:g} C"
        first, beta, vgs = [], [], []
        vt = None
        for vds in VDS:
            bench = by_vds[vds]
            curves = _curves(raw, bench, where)
            points = [_at(curves, density, bench, ["gm"]) for density in DENSITY]
            reached = [index for index, point in enumerate(points) if point is not None]
            if not reached:
                raise KitError(f"{where}: no density of the grid is reachable at |V_DS| {vds:g} V")
            if reached != list(range(reached[0], reached[-1] + 1)):
                raise KitError(f"{where}: the reachable densities at |V_DS| {vds:g} V have a gap")
            row = [points[index] for index in reached]
            for point in row:
                if point["gm"] <= 0:
                    raise KitError(f"{where}: gm is not positive at |V_DS| {vds:g} V")
            first.append(reached[0])
            beta.append([point["gm"] / (vds * bench.squares) for point in row])
            vgs.append([point["vgs"] for point in row])
            if vds == VT_VDS:
                point = _at(curves, VT_DENSITY, bench, ["vth"])
                if point is None:
                    raise KitError(f"{where}: density {VT_DENSITY:g} is not reachable at |V_DS| {vds:g} V for V_T")
                vt = abs(point["vth"])

        bench = by_vds[SAT_VDS]
        curves = _curves(raw, bench, where)
        points = [_at(curves, density, bench, ["gm", "gds"]) for density in SAT_DENSITY]
        reached = [index for index, point in enumerate(points) if point is not None]
        if not reached or reached != list(range(reached[0], reached[-1] + 1)):
            raise KitError(f"{where}: the saturation densities reachable at {SAT_VDS:g} V are none or have a gap")
        sat_first = reached[0]
        gds_sat, gm_id_sat = [], []
        for index in reached:
            current = SAT_DENSITY[index] * bench.squares
            gds_sat.append(points[index]["gds"] / current)
            gm_id_sat.append(points[index]["gm"] / current)
        if min(gds_sat) <= 0 or min(gm_id_sat) <= 0:
            raise KitError(f"{where}: gds or gm is not positive in saturation")

        tables.append({"device": device, "w": w, "process": process, "temp": temp, "l": l, "vt": vt,
                       "sat_first": sat_first,
                       "gds_sat": gds_sat, "gm_id_sat": gm_id_sat, "first": first, "beta": beta, "vgs": vgs})
    return tables


def _positive(raw, key, sign, where):
    if key not in raw:
        raise spice.SpiceError(f"{where}: the sweep holds no {key}")
    return raw[key] * sign


def copy_tables(raw, design, process, temp):
    """The copy's current density over the diode's at each density of the diode and each |V_DS| of the copy.

    Both run from the same gate, so the ratio holds the stacks' body effect and the copy's drain voltage; only
    densities that the diode reaches above its gmin floor, with every copy's current above zero, are kept."""
    tables = []
    gate = raw.get("v(gn)")
    if gate is None:
        raise spice.SpiceError(f"copies at {process}, {temp:g} C: the sweep holds no v(gn)")
    for index, (device, w, l, diode_stack, copy_stack) in enumerate(design.get("copy", []), 1):
        where = f"mirror of {device} W {w:g} L {l:g}, {diode_stack} to {copy_stack} in series, at {process}, {temp:g} C"
        sign = -1 if MOS[device] == "n" else 1
        diode = _positive(raw, f"i(vcd{index})", sign, where)
        copies = [_positive(raw, f"i(vcc{index}_{step})", sign, where) for step in range(len(COPY_VDS))]
        # the gmin floor, as for one device, and the sweep's first point, where a stack may carry less than zero
        flat = np.flatnonzero((np.diff(diode) <= 0) | (diode[:-1] <= 0))
        start = int(flat[-1]) + 1 if len(flat) else 0
        if len(diode) - start < len(diode) // 2:
            raise KitError(f"{where}: the diode's current rises over less than half of the gate sweep")
        diode_squares, copy_squares = w / (l * diode_stack), w / (l * copy_stack)
        reached = []
        for column, density in enumerate(DENSITY):
            target = density * diode_squares
            if diode[start] <= target <= diode[-1]:
                reached.append(column)
        if not reached:
            raise KitError(f"{where}: the diode reaches no density of the grid")
        rows = []
        for copy in copies:
            row = []
            for column in reached:
                target = DENSITY[column] * diode_squares
                at = float(np.interp(math.log(target), np.log(diode[start:]), gate[start:]))
                current = float(np.interp(at, gate, copy))
                if current <= 0:
                    raise KitError(f"{where}: the copy carries no current at density {DENSITY[column]:g}")
                row.append((current / copy_squares) / DENSITY[column])
            rows.append(row)
        tables.append({"device": device, "w": w, "l": l, "diode_stack": diode_stack, "copy_stack": copy_stack,
                       "process": process, "temp": temp, "first": reached[0], "ratio": rows})
    return tables


def run_mos(design, process, temp):
    deck, benches = mos_deck(design, process, temp)
    folder = BUILD / f"{process}_{_temp_tag(temp)}"
    spice.run(deck, folder)
    raw = spice.read_raw(folder / "sweep.raw")
    return mos_tables(raw, benches, process, temp), copy_tables(raw, design, process, temp)


# passive decks

def resistor_fit(lengths, resistances, w):
    """Sheet and end resistance of R = sheet L/W + end, from two lengths in either order."""
    (l1, l2), (r1, r2) = lengths, resistances
    if l1 == l2:
        raise KitError("the resistor fit needs two different lengths")
    sheet = (r1 - r2) / ((l1 - l2) / w)
    end = (r1 + r2 - sheet * (l1 + l2) / w) / 2
    return sheet, end


def mim_fit(sides, capacitances):
    """Area (fF/um^2) and perimeter (fF/um) density of square capacitors, from two sides in either order."""
    (s1, s2), (c1, c2) = sides, capacitances
    if s1 == s2:
        raise KitError("the capacitor fit needs two different sizes")
    matrix = np.array([[s1 * s1, 4 * s1], [s2 * s2, 4 * s2]])
    area, perimeter = np.linalg.solve(matrix, np.array([c1, c2]) * 1e15)
    return float(area), float(perimeter)


def passive_temps(design):
    return sorted(set(design["temps"]) | set(TEMPCO_TEMPS))


def passive_deck(design, corner, process="tt"):
    res_model = f"sky130_fd_pr__{design['res']}"
    cap_model = f"sky130_fd_pr__{design['cap']}"
    lines = [f"* boxtune kit: passives at {process}, res {corner}, cap {corner}",
             *spice.header(process, CAP_TEMP, corner, corner), ""]
    for index, length in enumerate(RES_LENGTHS, 1):
        lines += [f"vr{index} r{index} 0 dc {RES_VOLTS:g}", f"xr{index} r{index} 0 0 {res_model} l={length:g}"]
    for index, side in enumerate(CAP_SIDES, 1):
        lines += [f"vc{index} c{index} 0 dc 0 ac 1", f"xc{index} c{index} 0 {cap_model} w={side:g} l={side:g}"]

    lines += ["", ".control", "set num_threads=1"]
    names = []
    for temp in passive_temps(design):
        lines += [f"option temp={temp:g}", "op"]
        for index in range(1, len(RES_LENGTHS) + 1):
            name = f"r{index}_{_temp_tag(temp)}"
            lines += [f"let {name} = -{RES_VOLTS:g} / i(vr{index})", f"print {name}"]
            names.append(name)
    lines += [f"option temp={CAP_TEMP:g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for index in range(1, len(CAP_SIDES) + 1):
        name = f"c{index}"
        lines += [f"let {name} = -imag(i(vc{index})) / (2 * pi * {FREQUENCY:g})", f"print {name}"]
        names.append(name)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def run_passive(design, corner, process="tt"):
    deck, names = passive_deck(design, corner, process)
    found = spice.values(spice.run(deck, BUILD / f"passive_{process}_{corner}"), names)
    for name, value in found.items():
        if value <= 0:
            raise KitError(f"passives at {process}, {corner}: {name} = {value:g} is not positive")

    w = RES[design["res"]]
    sheet, end = {}, {}
    for temp in passive_temps(design):
        tag = _temp_tag(temp)
        sheet[temp], end[temp] = resistor_fit(RES_LENGTHS, [found[f"r1_{tag}"], found[f"r2_{tag}"]], w)
    low, middle, high = TEMPCO_TEMPS
    tempco = (sheet[high] - sheet[low]) / ((high - low) * sheet[middle])
    area, perimeter = mim_fit(CAP_SIDES, [found["c1"], found["c2"]])
    return {"corner": corner, "process": process, "sheet_ohm": [sheet[temp] for temp in design["temps"]],
            "end_ohm": [end[temp] for temp in design["temps"]], "tempco": tempco,
            "area_ff_um2": area, "perimeter_ff_um": perimeter}


# table writer

def number(value):
    value = float(value)
    if not math.isfinite(value):
        raise KitError(f"{value} can't be written to the table")
    text = f"{value:.5g}"
    if text in ("0", "-0"):
        return "0.0"
    if "." not in text and "e" not in text:
        text += ".0"
    return text


def _temp(value):
    return f"{value:g}" if float(value).is_integer() else number(value)


def _string(text):
    return f'"{text}"'


def _array(values, write=number):
    return "[" + ", ".join(write(value) for value in values) + "]"


def _rows(rows):
    return "[\n" + "".join(f"  {_array(row)},\n" for row in rows) + "]"


def _table_key(table):
    return (table["device"], float(table["w"]), float(table["l"]), int(table["diode_stack"]), int(table["copy_stack"]))


def write_table(design, design_name, mos, passives, copies=()):
    lines = [
        f"# generated by boxtune kit from {design_name} and the sky130A ngspice models; do not edit",
        "# beta is gm / (|V_DS| W/L) in A/V^2 per square and vgs is |V_GS| in V, both at a forced density I_D / (W/L);",
        "# each holds one row per vds, and row r runs from density[first[r]] over every density that",
        "# 0 <= |V_GS| <= 1.8 V reaches; gds_sat and gm_id_sat run from sat_density[sat_first] in the same way;",
        "# the reader interpolates log beta and vgs over log density, then beta vds (gm per square) and vgs over vds;",
        "# a copy's ratio is its current per square over the diode's at the same gate, one row per copy_vds, each row",
        "# from density[first] (the diode's density per square), read log ratio over log density and linear over vds",
        "",
        f'kit = "{KIT}"',
        f"processes = {_array(design['processes'], _string)}",
        f"temps = {_array(design['temps'], _temp)}",
        f"density = {_array(DENSITY)}",
        f"vds = {_array(VDS)}",
        f"vgs_max = {number(VGS_MAX)}",
        f"vt_vds = {number(VT_VDS)}",
        f"vt_density = {number(VT_DENSITY)}",
        f"sat_vds = {number(SAT_VDS)}",
        f"sat_density = {_array(SAT_DENSITY)}",
        f"copy_vds = {_array(COPY_VDS)}",
    ]
    for entry in design["mos"]:
        lines += ["", "[[device]]", f'name = "{entry["device"]}"', f'model = "sky130_fd_pr__{entry["device"]}"',
                  f'polarity = "{MOS[entry["device"]]}"', f"w = {number(entry['w'])}",
                  f"lengths = {_array(entry['lengths'])}"]
    for table in mos:
        lines += ["", "[[mos]]", f'device = "{table["device"]}"', f"w = {number(table['w'])}",
                  f'process = "{table["process"]}"',
                  f"temp = {_temp(table['temp'])}", f"l = {number(table['l'])}", f"vt = {number(table['vt'])}",
                  f"sat_first = {table['sat_first']}", f"gds_sat = {_array(table['gds_sat'])}",
                  f"gm_id_sat = {_array(table['gm_id_sat'])}", f"first = {_array(table['first'], str)}",
                  f"beta = {_rows(table['beta'])}", f"vgs = {_rows(table['vgs'])}"]

    for table in copies:
        lines += ["", "[[copy]]", f'device = "{table["device"]}"', f"w = {number(table['w'])}",
                  f"l = {number(table['l'])}", f"diode_stack = {table['diode_stack']}",
                  f"copy_stack = {table['copy_stack']}", f'process = "{table["process"]}"',
                  f"temp = {_temp(table['temp'])}", f"first = {table['first']}", f"ratio = {_rows(table['ratio'])}"]

    lines += ["", "[res]", f'device = "{design["res"]}"', f'model = "sky130_fd_pr__{design["res"]}"',
              f"w = {number(RES[design['res']])}", f"lengths = {_array(RES_LENGTHS)}",
              f"tempco_temps = {_array(TEMPCO_TEMPS, _temp)}"]
    for corner in passives:
        lines += ["", "[[res.corner]]", f'corner = "{corner["corner"]}"', f'process = "{corner["process"]}"',
                  f"sheet_ohm = {_array(corner['sheet_ohm'])}",
                  f"end_ohm = {_array(corner['end_ohm'])}", f"tempco = {number(corner['tempco'])}"]
    lines += ["", "[cap]", f'device = "{design["cap"]}"', f'model = "sky130_fd_pr__{design["cap"]}"',
              f"sides = {_array(CAP_SIDES)}", f"temp = {_temp(CAP_TEMP)}", f"frequency = {number(FREQUENCY)}"]
    for corner in passives:
        lines += ["", "[[cap.corner]]", f'corner = "{corner["corner"]}"', f'process = "{corner["process"]}"',
                  f"area_ff_um2 = {number(corner['area_ff_um2'])}",
                  f"perimeter_ff_um = {number(corner['perimeter_ff_um'])}"]
    return "\n".join(lines) + "\n"


def _display(path):
    path = Path(path)
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return path.as_posix()


def run(design_path, out_path, jobs=2):
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise KitError(f"jobs = {jobs!r} must be a whole number of 1 or more")
    design = read_design(design_path)

    # one deck per process and temperature, and one per passive corner
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        transistors = [pool.submit(run_mos, design, process, temp)
                       for process in design["processes"] for temp in design["temps"]]
        # the transistor corner files of the combined library move the resistors too, so passives run at each
        passives = [pool.submit(run_passive, design, corner, process)
                    for process in design["processes"] for corner in spice.PASSIVE_CORNERS]
        results = [future.result() for future in transistors]
        mos = [table for found, _ in results for table in found]
        copies = [table for _, found in results for table in found]
        passives = [future.result() for future in passives]

    order = {(entry["device"], entry["w"]): index for index, entry in enumerate(design["mos"])}
    mos.sort(key=lambda table: (order[(table["device"], table["w"])], design["processes"].index(table["process"]),
                                table["temp"], table["l"]))
    copies.sort(key=lambda table: (design["copy"].index(_table_key(table)), design["processes"].index(table["process"]),
                                   table["temp"]))
    text = write_table(design, _display(design_path), mos, passives, copies)

    out_path = Path(out_path)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    out_path.write_text(text)
    Table.load(out_path)
    return out_path


def main_kit(args):
    start = time.monotonic()
    path = run(args.design, getattr(args, "out", None) or "kit/sky130.toml", getattr(args, "jobs", None) or 2)
    print(f"boxtune kit: wrote {path} in {time.monotonic() - start:.1f} s")
    return 0


# table reader

def _bracket(grid, value, what, log=False):
    """(index, weight) pairs of the grid points around value, without zero weights."""
    value = float(value)
    if not math.isfinite(value) or (log and value <= 0):
        raise KitError(f"{what} {value!r} is outside the table's grid")
    scale = np.log10(grid) if log else np.asarray(grid, dtype=float)
    x = math.log10(value) if log else value
    span = max(abs(scale[-1] - scale[0]), 1.0)
    for index, point in enumerate(scale):
        if abs(x - point) <= 1e-9 * span:
            return [(index, 1.0)]
    if not scale[0] < x < scale[-1]:
        raise KitError(f"{what} {value:g} is outside the table's grid, {grid[0]:g} to {grid[-1]:g}")
    upper = int(np.searchsorted(scale, x))
    weight = (x - scale[upper - 1]) / (scale[upper] - scale[upper - 1])
    return [(upper - 1, 1.0 - weight), (upper, weight)]


def _lagrange(xs, ys, x):
    """The polynomial through every given point, at x."""
    total = 0.0
    for index, (xi, yi) in enumerate(zip(xs, ys)):
        term = yi
        for other, xj in enumerate(xs):
            if other != index:
                term *= (x - xj) / (xi - xj)
        total += term
    return total


def _same(a, b):
    return abs(float(a) - float(b)) <= 1e-9 * max(1.0, abs(float(a)))


class Table:
    def __init__(self, data, path):
        self.path = Path(path)
        self.data = data
        self.density = [float(value) for value in data["density"]]
        self.vds_grid = [float(value) for value in data["vds"]]
        self.sat_density = [float(value) for value in data["sat_density"]]
        self.temps = [float(value) for value in data["temps"]]
        self.processes = list(data["processes"])
        self.devices = {}
        for entry in data["device"]:
            self.devices.setdefault(entry["name"], []).append(entry)
        self.mos = {}
        for entry in data["mos"]:
            key = (entry["device"], float(entry["w"]), entry["process"], float(entry["temp"]), float(entry["l"]))
            self.mos[key] = entry
        self.copy_vds = [float(value) for value in data.get("copy_vds", [])]
        self.copies = {}
        for entry in data.get("copy", []):
            key = (entry["device"], float(entry["w"]), float(entry["l"]), int(entry["diode_stack"]),
                   int(entry["copy_stack"]), entry["process"], float(entry["temp"]))
            self.copies[key] = entry
        self.res = {(entry["process"], entry["corner"]): entry for entry in data["res"]["corner"]}
        self.cap = {(entry["process"], entry["corner"]): entry for entry in data["cap"]["corner"]}

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            text = path.read_text()
        except OSError as error:
            raise KitError(f"kit table {path} can't be read: {error.strerror}") from None
        try:
            data = tomllib.loads(text)
        except tomllib.TOMLDecodeError as error:
            raise KitError(f"kit table {path} is not valid TOML: {error}") from None
        if data.get("kit") != KIT:
            raise KitError(f"kit table {path} is for kit {data.get('kit')!r}, not {KIT!r}")
        for key in ("processes", "temps", "density", "vds", "sat_density", "device", "mos", "res", "cap"):
            if key not in data:
                raise KitError(f"kit table {path} has no {key}")
        try:
            table = cls(data, path)
            table._check()
        except (KeyError, TypeError, ValueError) as error:
            if isinstance(error, KitError):
                raise
            raise KitError(f"kit table {path} is garbled: {error!r}") from None
        return table

    def _check(self):
        where = f"kit table {self.path}"
        for name, grid in (("density", self.density), ("vds", self.vds_grid), ("sat_density", self.sat_density),
                           ("temps", self.temps)):
            if not grid or any(b <= a for a, b in zip(grid, grid[1:])) or (name != "temps" and grid[0] <= 0):
                raise KitError(f"{where}: {name} is not a rising list of values")
        for device, entries in self.devices.items():
            for entry in entries:
                for process in self.processes:
                    for temp in self.temps:
                        for l in entry["lengths"]:
                            if (device, float(entry["w"]), process, temp, float(l)) not in self.mos:
                                raise KitError(f"{where} has no {device} W {float(entry['w']):g} at {process}, "
                                               f"{temp:g} C, L {l:g}")
        for key, entry in self.mos.items():
            rows = len(self.vds_grid)
            if not (len(entry["first"]) == len(entry["beta"]) == len(entry["vgs"]) == rows):
                raise KitError(f"{where}: {key} does not hold one row per vds")
            for first, beta, vgs in zip(entry["first"], entry["beta"], entry["vgs"]):
                if len(beta) != len(vgs) or first < 0 or first + len(beta) > len(self.density):
                    raise KitError(f"{where}: a row of {key} does not fit the density grid")
            stored = len(entry["gds_sat"])
            first = entry["sat_first"]
            if len(entry["gm_id_sat"]) != stored or first < 0 or first + stored > len(self.sat_density):
                raise KitError(f"{where}: the saturation values of {key} do not fit sat_density")
            float(entry["vt"])
        if self.copies and (not self.copy_vds or any(b <= a for a, b in zip(self.copy_vds, self.copy_vds[1:]))):
            raise KitError(f"{where}: copy_vds is not a rising list of values")
        mirrors = {key[:5] for key in self.copies}
        for mirror in mirrors:
            for process in self.processes:
                for temp in self.temps:
                    if mirror + (process, temp) not in self.copies:
                        raise KitError(f"{where} has no mirror of {mirror[0]} W {mirror[1]:g} L {mirror[2]:g}, "
                                       f"{mirror[3]} to {mirror[4]} in series, at {process}, {temp:g} C")
        for key, entry in self.copies.items():
            rows = entry["ratio"]
            if len(rows) != len(self.copy_vds) or len({len(row) for row in rows}) != 1:
                raise KitError(f"{where}: the mirror {key} does not hold one row per copy_vds of equal length")
            if entry["first"] < 0 or entry["first"] + len(rows[0]) > len(self.density) or not rows[0]:
                raise KitError(f"{where}: the mirror {key} does not fit the density grid")
            if min(min(row) for row in rows) <= 0:
                raise KitError(f"{where}: the mirror {key} holds a ratio that is not above zero")
        for process in self.processes:
            for corner in spice.PASSIVE_CORNERS:
                key = (process, corner)
                if key not in self.res:
                    raise KitError(f"{where} has no resistor corner {corner} at {process}")
                if key not in self.cap:
                    raise KitError(f"{where} has no capacitor corner {corner} at {process}")
                if not len(self.res[key]["sheet_ohm"]) == len(self.res[key]["end_ohm"]) == len(self.temps):
                    raise KitError(f"{where}: resistor corner {corner} at {process} does not hold one value per "
                                   "temperature")

    def width(self, device, w=None):
        """The tabulated width of a device: the first one listed, or exactly w."""
        if device not in self.devices:
            raise KitError(f"the kit table holds no device {device!r}; it holds {', '.join(self.devices)}")
        entries = self.devices[device]
        if w is None:
            return entries[0]
        for entry in entries:
            if _same(entry["w"], w):
                return entry
        raise KitError(f"the kit table holds no W {w:g} of {device}; it holds "
                       + ", ".join(f"{float(entry['w']):g}" for entry in entries))

    def holds(self, device, w):
        return device in self.devices and any(_same(entry["w"], w) for entry in self.devices[device])

    def _entry(self, device, process, temp, l, w=None):
        entry = self.width(device, w)
        if process not in self.processes:
            raise KitError(f"the kit table holds no process {process!r}; it holds {', '.join(self.processes)}")
        temps = [value for value in self.temps if _same(value, temp)]
        if not temps:
            held = ", ".join(f"{value:g}" for value in self.temps)
            raise KitError(f"the kit table holds no temperature {temp:g} C; it holds {held}")
        lengths = [float(value) for value in entry["lengths"] if _same(value, l)]
        if not lengths:
            raise KitError(f"the kit table holds no L {l:g} of {device} W {float(entry['w']):g}; it holds "
                           + ", ".join(f"{value:g}" for value in entry["lengths"]))
        return self.mos[(device, float(entry["w"]), process, temps[0], lengths[0])]

    def _locate(self, device, process, temp, l, density, vds, w=None):
        entry = self._entry(device, process, temp, l, w)
        return entry, _bracket(self.vds_grid, vds, "|V_DS|"), _bracket(self.density, density, "density", log=True)

    def _blend_beta(self, entry, device, process, temp, l, rows, columns, vds):
        value = 0.0
        for row, row_weight in rows:
            first = entry["first"][row]
            stored = entry["beta"][row]
            across = 0.0
            for column, weight in columns:
                if not first <= column < first + len(stored):
                    raise self._unreached("beta", device, process, temp, l, row, column)
                across += weight * math.log(float(stored[column - first]))

            # beta runs close to 1/vds in weak inversion, so gm per square (beta vds) is blended instead
            value += row_weight * math.exp(across) * self.vds_grid[row]
        return value / float(vds)

    def _unreached(self, name, device, process, temp, l, row, column):
        return KitError(f"{name} of {device} L {l:g} at {process}, {temp:g} C is not in the table at "
                        f"|V_DS| {self.vds_grid[row]:g} V, density {self.density[column]:g} A per square, "
                        f"because |V_GS| from 0 to {self.data['vgs_max']:g} V does not reach it")

    def _smooth_vgs(self, entry, device, process, temp, l, rows, columns, density, vds):
        """|V_GS| by cubic interpolation over log density in each row, then over log |V_DS| across rows.

        V_GS of a triode device runs close to 1 / V_DS, so a linear blend between the rows 10 and 20 mV is
        tens of mV off where a cubic in log V_DS is within a millivolt of the simulation."""
        def along(row):
            first = entry["first"][row]
            stored = entry["vgs"][row]
            for column, _ in columns:
                if not first <= column < first + len(stored):
                    raise self._unreached("vgs", device, process, temp, l, row, column)
            low, high = columns[0][0], columns[-1][0]
            picked = [index for index in range(low - 1, high + 2) if first <= index < first + len(stored)]
            xs = [math.log(self.density[index]) for index in picked]
            ys = [float(stored[index - first]) for index in picked]
            return _lagrange(xs, ys, math.log(density))

        low, high = rows[0][0], rows[-1][0]
        values = [(row, along(row)) for row in (low, high)]
        for row in (low - 1, high + 1):
            if 0 <= row < len(self.vds_grid):
                try:
                    values.append((row, along(row)))
                except KitError:
                    pass
        values = sorted(dict(values).items())
        xs = [math.log(self.vds_grid[row]) for row, _ in values]
        ys = [value for _, value in values]
        return _lagrange(xs, ys, math.log(float(vds)))

    def beta(self, device, process, temp, l, density, vds, w=None):
        """A/V^2 per square; log beta over log density, then beta |V_DS| linear over |V_DS|."""
        entry, rows, columns = self._locate(device, process, temp, l, density, vds, w)
        return self._blend_beta(entry, device, process, temp, l, rows, columns, vds)

    def vgs(self, device, process, temp, l, density, vds, w=None):
        entry, rows, columns = self._locate(device, process, temp, l, density, vds, w)
        return self._smooth_vgs(entry, device, process, temp, l, rows, columns, density, vds)

    def vt(self, device, process, temp, l, w=None):
        return float(self._entry(device, process, temp, l, w)["vt"])

    def _saturation(self, name, device, process, temp, l, density, w=None):
        entry = self._entry(device, process, temp, l, w)
        first, stored = entry["sat_first"], entry[name]
        value = 0.0
        for index, weight in _bracket(self.sat_density, density, "saturation density", log=True):
            if not first <= index < first + len(stored):
                error = Unreached if index < first else KitError
                raise error(f"{name} of {device} L {l:g} at {process}, {temp:g} C is not in the table at density "
                            f"{self.sat_density[index]:g} A per square, because |V_GS| >= 0 does not reach it")
            value += weight * float(stored[index - first])
        return value

    def gds_sat(self, device, process, temp, l, density, w=None):
        return self._saturation("gds_sat", device, process, temp, l, density, w)

    def gm_id_sat(self, device, process, temp, l, density, w=None):
        return self._saturation("gm_id_sat", device, process, temp, l, density, w)

    def gm_id_weak(self, device, process, temp, l, w=None):
        """gm/I_D in saturation at the lowest density that the table holds, the plateau of weak inversion."""
        entry = self._entry(device, process, temp, l, w)
        return float(entry["gm_id_sat"][0])

    def copy_ratio(self, device, process, temp, w, l, diode_stack, copy_stack, density, vds):
        """A copy's current per square over its diode's, both of W and L, at the diode's density per square and the
        copy's |V_DS|: log ratio over log density, linear over |V_DS|."""
        key = (device, float(w), float(l), int(diode_stack), int(copy_stack))
        temps = [value for value in self.temps if _same(value, temp)]
        entry = self.copies.get(key + (process, temps[0] if temps else float(temp)))
        if entry is None:
            raise KitError(f"the kit table holds no mirror of {device} W {w:g} L {l:g}, {diode_stack} to "
                           f"{copy_stack} in series, at {process}, {temp:g} C")
        rows = _bracket(self.copy_vds, vds, "the copy's |V_DS|")
        columns = _bracket(self.density, density, "the diode's density", log=True)
        first, stored = entry["first"], entry["ratio"]
        value = 0.0
        for row, row_weight in rows:
            across = 0.0
            for column, weight in columns:
                if not first <= column < first + len(stored[row]):
                    error = Unreached if column < first else KitError
                    raise error(f"the mirror of {device} W {w:g} L {l:g} at {process}, {temp:g} C holds no ratio at "
                                f"density {self.density[column]:g} A per square")
                across += weight * math.log(float(stored[row][column - first]))
            value += row_weight * across
        return math.exp(value)

    def _res(self, res_corner, process):
        if (process, res_corner) not in self.res:
            raise KitError(f"the kit table holds no resistor corner {res_corner!r} at process {process!r}")
        return self.res[(process, res_corner)]

    def sheet(self, res_corner, temp, process="tt"):
        entry = self._res(res_corner, process)
        for index, value in enumerate(self.temps):
            if _same(value, temp):
                return float(entry["sheet_ohm"][index]), float(entry["end_ohm"][index])
        raise KitError(f"the kit table holds no resistor at {temp:g} C")

    def tempco(self, res_corner, process="tt"):
        return float(self._res(res_corner, process)["tempco"])

    def mim(self, cap_corner, process="tt"):
        if (process, cap_corner) not in self.cap:
            raise KitError(f"the kit table holds no capacitor corner {cap_corner!r} at process {process!r}")
        entry = self.cap[(process, cap_corner)]
        return float(entry["area_ff_um2"]), float(entry["perimeter_ff_um"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boxtune.kit")
    parser.add_argument("design")
    parser.add_argument("-o", "--out", default="kit/sky130.toml")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        return main_kit(args)
    except (KitError, spice.SpiceError) as error:
        print(f"boxtune kit: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
