import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import detector, kit, sizing
from .detector import RelationError
from .relations import Geometry

SQUARE_SIDE_MIN_UM = 2.0
RES_W_UM = 0.35
NOISE_LOW_HZ = 10.0

# a two-pole Butterworth passes white noise as a brick wall of this many times fc
BUTTERWORTH_ENBW = math.pi / (2 * math.sqrt(2))

# every device of envdet whose size the sizing does not derive, and the role that names its size in the design
MOS_ROLES = {
    "MIP": "inverter_p", "MIN": "switch", "MES": "pin_switch", "MND": "mirror_n", "MEB": "switch",
    "MNP": "mirror_n", "MPD": "mirror_p", "MEP": "switch_p", "MSD": "mirror_p", "MSR": "mirror_p",
    "MT": "mirror_p", "MQ": "mirror_p", "MKD": "sink", "MKE": "switch", "MK": "sink",
    "MD": "detector", "MR": "detector", "PG": "pseudo", "PR": "pseudo", "PM": "pseudo", "PP": "pseudo",
    "S1": "hold_switch", "S1R": "hold_switch", "S2": "hold_switch", "S3": "hold_switch", "SY": "hold_switch",
    "MI": "input_pair", "MFS": "fold_sink", "MSB": "mirror_p", "MSBD": "fold_sink", "MSBE": "switch",
    "MC": "cascode", "MCB": "mirror_p", "MCDT": "cascode", "MCDB": "cascode", "MCBE": "switch",
    "MTP": "top_mirror", "MF": "follower", "CYH": "hold_cap", "CVC": "bypass", "CVR": "bypass_r",
    "MR1": "mirror_p", "MR2": "mirror_p", "MZ1": "switch", "MZ2": "switch",
    "IAP": "slow_inverter", "IAN": "slow_inverter_n", "IBP": "inverter_p", "IBN": "fast_inverter_n",
    "ICP": "inverter_p", "ICN": "fast_inverter_n",
}

# copies of MPD in units of its own current (stacks carry a quarter), and the tail of A1
COPIES = {"MSD": 1, "MSR": 1, "MT": 2}
STACKED = ("MQ", "MSB", "MCB", "MR1", "MR2")
STACK = 4
FOLD_STACK = 6


class DetectorError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    low: float
    high: float


def _need(table, key, kind=float):
    node = table
    for part in key.split("."):
        if not isinstance(node, dict) or part not in node:
            raise DetectorError(f"the design file has no {key}")
        node = node[part]
    try:
        return kind(node)
    except (TypeError, ValueError):
        raise DetectorError(f"{key} is not a {kind.__name__}: {node!r}") from None


def _fixed(design, role):
    entry = _need(design, f"detector.fixed.{role}", dict)
    unknown = set(entry) - {"w", "l", "units", "stack", "model"}
    if unknown:
        raise DetectorError(f"detector.fixed.{role} has unknown keys: {', '.join(sorted(unknown))}")
    try:
        geometry = Geometry(float(entry["w"]), float(entry["l"]), int(entry.get("units", 1)),
                            int(entry.get("stack", 1)))
        model = str(entry["model"])
    except (KeyError, TypeError, ValueError):
        raise DetectorError(f"detector.fixed.{role} needs model, w and l") from None
    if model not in kit.MOS:
        raise DetectorError(f"detector.fixed.{role}: unknown model {model!r}")
    if geometry.w < 0.42 or geometry.l < 0.15:
        raise DetectorError(f"detector.fixed.{role}: w {geometry.w:g} and l {geometry.l:g} um are below the "
                            f"smallest device")
    return model, geometry


def read_rows(limits_path):
    """The detector's rows of the baseband specification, by figure."""
    path = Path(limits_path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DetectorError(f"limits file {path}: {error}") from None
    rows = {}
    for spec in limits.get("spec", []):
        if spec.get("cell") != "envdet" or spec.get("samples") or spec.get("stretch"):
            continue
        rows[spec["figure"]] = Row(spec["name"], float(spec.get("min", -math.inf)), float(spec.get("max", math.inf)))
    for figure in ("rf.conversion_gain", "rf.bandwidth_khz", "rf.overload_mv", "dc.level_mv", "dc.idd_ua"):
        if figure not in rows:
            raise DetectorError(f"limits file {path} has no envdet row of {figure}")
    return rows


def _resistance(table, corner, squares, units):
    sheet, end = table.sheet(corner.res, corner.temp, corner.process)
    return sheet * squares + end * units


def _mim(table, side, corner=None):
    return sizing.mim_value(table, side, corner)


def _mim_side(table, capacitance):
    return max(SQUARE_SIDE_MIN_UM, sizing.mim_side(table, capacitance))


def _squares(lengths, name):
    length, units = lengths[name]
    return length * units / RES_W_UM


def currents(ied):
    """The branch currents of envdet from ied, each copy at its drawn ratio."""
    copy = ied
    branch = {"ied": ied, "MPD": copy, "MSD": copy, "MSR": copy, "MT": 2 * copy,
              "MQ": copy / STACK, "MSB": copy / STACK, "MCB": copy / STACK}
    sink = branch["MSB"] * FOLD_STACK
    branch["MTP"] = 2 * (sink - branch["MT"] / 2)
    if branch["MTP"] <= 0:
        raise DetectorError(f"the fold sinks carry {sink * 1e9:.1f} nA, no more than half the tail")
    return branch


def supply(ied):
    """Current from vdd with en high: ied's own source, every PMOS copy and the top mirror."""
    return sum(currents(ied).values())


def reference_current(ied):
    """Current in the reference resistors: ied and MNP enter at vc, the follower draws the sink's current out."""
    branch = currents(ied)
    return branch["ied"] + branch["MPD"] - branch["MQ"]


def amplifier(table, corner, design, c_in, c_f, ied):
    """Gain, open-loop gain, loop pole and noise gain of A1 at a corner."""
    _, pair = _fixed(design, "input_pair")
    top_model, top = _fixed(design, "top_mirror")
    _, follower = _fixed(design, "follower")
    branch = currents(ied)
    half = branch["MT"] / 2
    try:
        gm1 = half * table.gm_id_sat("pfet_01v8_lvt", corner.process, corner.temp, pair.l, half / pair.squares)
        top_current = branch["MTP"] / 2
        gds = table.gds_sat(top_model, corner.process, corner.temp, top.l, top_current / top.squares) * top_current
        gm_f_id = table.gm_id_sat("nfet_01v8_lvt", corner.process, corner.temp, follower.l,
                                  branch["MQ"] / follower.squares)
    except kit.KitError as error:
        raise DetectorError(f"amplifier at {corner.name}: {error}") from None
    clip = _need(design, "detector.clip_mv") * 1e-3
    follow = detector.follower_gain(1.0 / gm_f_id, corner.temp, clip)
    open_loop = gm1 / gds * follow
    c_p = _need(design, "detector.input_parasitic_ff") * 1e-15
    gain = detector.amplifier_gain(c_in, c_f, c_p, open_loop)
    beta = c_f / (c_in + c_f + c_p)
    c_y = _need(design, "detector.node_parasitic_ff") * 1e-15 + _mim(table, _need(design, "detector.cy_side_um"), corner)
    pole = detector.pole_hz(gm1 * follow * beta, c_y)
    return {"gain": gain, "open_loop": open_loop, "pole_hz": pole, "gm1": gm1, "noise_gain": 1.0 / beta,
            "follower_gain": follow}


def detector_point(table, corner, design, ied):
    model, geometry = _fixed(design, "detector")
    slope = detector.detector_slope(table, corner, model, geometry, ied)
    try:
        gm = ied * table.gm_id_sat(model, corner.process, corner.temp, geometry.l, ied / geometry.squares)
    except kit.KitError as error:
        raise DetectorError(f"detector at {corner.name}: {error}") from None
    coupling = _need(design, "detector.coupling_pf") * 1e-12
    gate = _need(design, "detector.gate_load_ff") * 1e-15
    source = _mim(table, _need(design, "detector.source_bypass_side_um"), corner)

    # the carrier reaches MD's gate through C_c, and its source follows through the gate capacitance onto C_s
    share = detector.attenuation(coupling, gate) * detector.attenuation(source, gate)
    return {"slope": slope, "gain": detector.square_law_gain(slope) * share ** 2, "gm": gm, "share": share}


def worst(row, values):
    """The corner whose value lies farthest outside the row, or nearest its edge when every corner holds it."""
    def outside(item):
        return max(row.low - item[1], item[1] - row.high)
    return max(values.items(), key=outside)


def refuse(row, values, unit):
    corner, value = worst(row, values)
    if not row.low <= value <= row.high:
        bound = f"at least {row.low:g}" if value < row.low else f"at most {row.high:g}"
        raise DetectorError(f"{row.name}: {value:.4g} {unit} ({bound}) at {corner}")


def size(design, table, filter_result):
    """The detector's derived sizes and its predicted figures, refused where a row can't be met."""
    rows = read_rows(_need(design, "detector.limits", str))
    ied = _need(design, "detector.ied_na") * 1e-9
    vcm = float(filter_result["vcm"])
    corners = {corner.name: corner for corner in design["_corners"]}
    hot = max(corners.values(), key=lambda corner: corner.temp)
    typical = next((corner for corner in corners.values() if corner.process == "tt"), None)
    if typical is None:
        raise DetectorError("the limits file has no typical corner")

    # A1's capacitors: C_f fixed, C_in for the conversion gain aimed at the hot corner
    c_f = _mim(table, _need(design, "detector.cf_side_um"))
    target = _need(design, "detector.gain_target_hot")
    hot_detector = detector_point(table, hot, design, ied)
    need = target / hot_detector["gain"]
    c_in = need * c_f
    for _ in range(20):
        found = amplifier(table, hot, design, c_in, c_f, ied)["gain"]
        c_in *= need / found
    c_in_side = _mim_side(table, c_in)
    c_in = _mim(table, c_in_side)

    # reference resistors: vref at vcm at the typical corner, the clip above it
    i_ref = reference_current(ied)
    sheet, end = table.sheet(typical.res, typical.temp, typical.process)
    lengths = {}
    for name, volts, units in (("RR", vcm + _need(design, "detector.vref_offset_mv") * 1e-3, 4),
                               ("RC", _need(design, "detector.clip_mv") * 1e-3, 2)):
        squares = (volts / i_ref - end * units) / sheet
        if squares <= 0:
            raise DetectorError(f"{name}: {volts:g} V at {i_ref * 1e9:.1f} nA needs less than the resistor ends")
        lengths[name] = (round(squares * RES_W_UM / units, 2), units)

    # release delays from copies of a quarter of ied on MIM capacitors
    threshold = _need(design, "detector.threshold_fraction") * _need(design, "filter.vdd")
    delays = {}
    for name, key in (("CT1", "detector.gate_release_us"), ("CT2", "detector.amplifier_release_us")):
        capacitance = _need(design, key) * 1e-6 * currents(ied)["MQ"] / threshold
        delays[name] = _mim_side(table, capacitance)

    predictions = {}
    for name, corner in corners.items():
        point = detector_point(table, corner, design, ied)
        amp = amplifier(table, corner, design, c_in, c_f, ied)
        vref = i_ref * _resistance(table, corner, _squares(lengths, "RR"), lengths["RR"][1])
        clip = i_ref * _resistance(table, corner, _squares(lengths, "RC"), lengths["RC"][1])
        c_source = c_in + _mim(table, _need(design, "detector.source_bypass_side_um"), corner)
        source_pole = detector.pole_hz(point["gm"], c_source)
        bandwidth = detector.two_pole_bandwidth(source_pole, amp["pole_hz"])
        figures = {"conversion_gain": point["gain"] * amp["gain"], "detector_gain": point["gain"],
                   "amplifier_gain": amp["gain"], "open_loop": amp["open_loop"],
                   "source_pole_khz": source_pole / 1e3, "amplifier_pole_khz": amp["pole_hz"] / 1e3,
                   "bandwidth_khz": bandwidth / 1e3, "overload_mv": clip * 1e3, "vref": vref,
                   "level_mv": (vref - vcm) * 1e3, "idd_ua": supply(ied) * 1e6}
        figures["noise"] = noise(table, corner, design, point, amp, ied, c_in, c_f, filter_result)
        predictions[name] = figures

    for figure, key, unit in (("rf.conversion_gain", "conversion_gain", "V/V2"), ("rf.bandwidth_khz", "bandwidth_khz", "kHz"),
                              ("rf.overload_mv", "overload_mv", "mV"), ("dc.level_mv", "level_mv", "mV"),
                              ("dc.idd_ua", "idd_ua", "uA")):
        refuse(rows[figure], {name: entry[key] for name, entry in predictions.items()}, unit)
    windows = window_check(table, design, filter_result, i_ref, lengths)
    cc_side = _mim_side(table, _need(design, "detector.coupling_pf") * 1e-12)
    return {"ied": ied, "cc_side": cc_side, "c_in": c_in, "c_in_side": c_in_side, "c_f": c_f, "i_ref": i_ref, "lengths": lengths,
            "delays": delays, "threshold": threshold, "predictions": predictions, "windows": windows,
            "hot": hot.name}


def noise(table, corner, design, point, amp, ied, c_in, c_f, filter_result):
    """Every source of the noise at the detector's source node: densities in V/rtHz and rms values in V."""
    branch = currents(ied)
    coupling = _need(design, "detector.coupling_pf") * 1e-12
    pseudo = _need(design, "detector.pseudo_resistor_tohm") * 1e12
    half = branch["MT"] / 2
    sink = branch["MSB"] * FOLD_STACK
    referred = amp["noise_gain"] * c_f / c_in
    densities = {
        "detector": detector.voltage_density([ied] * 4, point["gm"]),
        "amplifier": detector.voltage_density([half, half, sink, sink, branch["MTP"] / 2, branch["MTP"] / 2],
                                              amp["gm1"]) * referred}
    gates = math.sqrt(2) * detector.pseudo_resistor_noise(corner.temp, pseudo, coupling, NOISE_LOW_HZ)
    found = {}
    for tag, fc in (("1khz", 1e3), ("10khz", 10e3)):
        width = BUTTERWORTH_ENBW * fc
        entry = {name: detector.band_rms(value, NOISE_LOW_HZ, NOISE_LOW_HZ + width) for name, value in densities.items()}
        entry["gate_pseudo_resistors"] = gates
        filtered = filter_result["noises"].get((corner.name, tag))
        if filtered is None:
            raise DetectorError(f"the filter's sizing has no noise at {corner.name}, {tag}")
        entry["filter"] = filtered.rms() * 1e-6 / amp["gain"]
        found[tag] = entry
    return {"densities": densities, "bands": found}


def window_check(table, design, filter_result, i_ref, lengths):
    """vref and vref plus the clip with the filter's overshoot, against the filter's input window at every
    corner and crossing and both band points."""
    overshoot = _need(design, "detector.filter_overshoot")
    rooms = {}
    for name, (corner, rt, c_scale, ends, extremes) in filter_result["records"].items():
        vref = i_ref * _resistance(table, corner, _squares(lengths, "RR"), lengths["RR"][1])
        top = vref + i_ref * _resistance(table, corner, _squares(lengths, "RC"), lengths["RC"][1]) * (1 + overshoot)
        for tag, entry in ends.items():
            window = entry[2]
            below, above = vref - window.low, window.high - top
            if below < 0 or above < 0:
                raise DetectorError(f"vref: {vref * 1e3:.1f} mV to {top * 1e3:.1f} mV leaves the filter's input "
                                    f"window {window.low * 1e3:.1f} to {window.high * 1e3:.1f} mV at {name}, {tag}")
            rooms[(name, tag)] = (below, above)
    return rooms


def devices(design, result):
    """envdet's device tables for the netlist template."""
    found = {}
    for name, role in MOS_ROLES.items():
        model, geometry = _fixed(design, role)
        if name in COPIES:
            geometry = Geometry(geometry.w, geometry.l, COPIES[name], 1)
        elif name in STACKED:
            geometry = Geometry(geometry.w, geometry.l, 1, STACK)
        elif name == "MSBD":
            geometry = Geometry(geometry.w, geometry.l, 1, FOLD_STACK)
        entry = {"model": model, "w": geometry.w, "l": geometry.l, "units": geometry.units}
        if geometry.stack > 1:
            entry["stack"] = geometry.stack
        found[name] = entry
    sides = {"CC": result["cc_side"], "CGR": result["cc_side"],
             "CSD": _need(design, "detector.source_bypass_side_um"), "CSR": _need(design, "detector.source_bypass_side_um"),
             "CIN": result["c_in_side"], "CF": _need(design, "detector.cf_side_um"),
             "CY": _need(design, "detector.cy_side_um"), "CT1": result["delays"]["CT1"],
             "CT2": result["delays"]["CT2"]}
    for name, side in sides.items():
        found[name] = {"model": "cap_mim_m3_1", "w": side, "l": side, "units": 1}
    for name, (length, units) in result["lengths"].items():
        found[name] = {"model": "res_high_po_0p35", "w": RES_W_UM, "l": length, "units": units}
    return found


def _number(value):
    return f"{float(value):.5g}"


def render(result):
    """The detector's sections of the sizing file."""
    lines = ["# the envelope detector: A1's capacitors, the reference resistors and the release delays",
             "[detector]",
             f"ied_na = {_number(result['ied'] * 1e9)}",
             f"c_in_pf = {_number(result['c_in'] * 1e12)}",
             f"c_f_ff = {_number(result['c_f'] * 1e15)}",
             f"reference_na = {_number(result['i_ref'] * 1e9)}",
             f"sized_at = \"{result['hot']}\"", ""]
    for name, figures in result["predictions"].items():
        lines += [f"[detector.corner.{name}]"]
        lines += [f"{key} = {_number(value)}" for key, value in figures.items() if key != "noise"]
        lines.append("")
        lines += [f"# noise at the detector's source: densities in nV/rtHz, and rms through the filter's noise "
                  f"bandwidth (the gate pseudo-resistors above {NOISE_LOW_HZ:g} Hz) in uV",
                  f"[detector.corner.{name}.noise]"]
        lines += [f"{key}_nv = {_number(value * 1e9)}" for key, value in figures["noise"]["densities"].items()]
        for tag, entry in figures["noise"]["bands"].items():
            lines += [f"{key}_{tag}_uv = {_number(value * 1e6)}" for key, value in entry.items()]
        lines.append("")
    (name, tag), room = min(result["windows"].items(), key=lambda item: min(item[1]))
    lines += ["# vref, and vref plus the clip and the filter's overshoot, against the filter's input window at every "
              "corner and crossing",
              "[detector.window]", f'nearest = "{name}, {tag}"',
              f"room_mv = [{_number(room[0] * 1e3)}, {_number(room[1] * 1e3)}]", ""]
    return lines
