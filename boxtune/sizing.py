import dataclasses
import math
import tomllib
from pathlib import Path

from . import detector_sizing, kit, noise, relations
from .detector import RelationError
from .relations import NFET, PFET, ClosureError, Corner, Core, Geometry

FIXED_POINT_STEPS = 40
OFFSET_SIGMAS = 2.5
MISMATCH_SIGMAS = 3.0

# Pelgrom coefficients of threshold mismatch in mV um, sw_mm_vth0_* of the kit's models_global.spice
AVT_MV_UM = {"nfet_01v8_lvt": 5.456, "pfet_01v8_lvt": 10.89, "nfet_01v8": 3.356, "pfet_01v8": 5.856}
SWITCH_N = "nfet_01v8"
SWITCH_P = "pfet_01v8"
TIA_TAIL_UNITS = 4
LOAD_REFERENCE_RATIO = 1.25
DIODE_VDS = 0.4     # the widest |V_DS| row of the kit table
WIDE_BIN_UM = 7.0   # nfet_01v8_lvt and pfet_01v8_lvt each have one width bin from 7 um up


class DesignError(ValueError):
    """A design file that is missing, garbled or incomplete."""


def _read_toml(path, what):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{what} {path} can't be read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{what} {path} is not valid TOML: {error}") from None


def _get(table, dotted, kind=None):
    value = table
    for part in dotted.split("."):
        if not isinstance(value, dict) or part not in value:
            raise DesignError(f"the design has no {dotted}")
        value = value[part]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if kind is not None and not isinstance(value, kind):
        raise DesignError(f"{dotted} must be a {kind.__name__}, not {value!r}")
    if kind is float and not (math.isfinite(value) and value > 0):
        raise DesignError(f"{dotted} must be a positive number, not {value!r}")
    return value


def _model(table, name, default):
    entry = _get(table, f"transconductor.fixed.{name}", dict)
    model = entry.get("model", default)
    if model not in kit.MOS:
        raise DesignError(f"transconductor.fixed.{name}: unknown model {model!r}")
    return model


def _geometry(table, name, default_units=1):
    entry = _get(table, f"transconductor.fixed.{name}", dict)
    if set(entry) - {"w", "l", "units", "stack", "model"}:
        raise DesignError(f"transconductor.fixed.{name} has unknown keys: {', '.join(sorted(set(entry) - {'w', 'l', 'units', 'stack', 'model'}))}")
    try:
        geometry = Geometry(float(entry["w"]), float(entry["l"]), int(entry.get("units", default_units)),
                            int(entry.get("stack", 1)))
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"transconductor.fixed.{name} needs w and l in um") from None
    if geometry.w < 0.42 or geometry.l < 0.35 or geometry.units < 1 or geometry.stack < 1:
        raise DesignError(f"transconductor.fixed.{name}: w {geometry.w:g} um and l {geometry.l:g} um are below "
                          f"the smallest modelled device (w 0.42, l 0.35)")
    return geometry


def _corner(entry, where):
    try:
        corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]), float(entry["temp"]),
                        str(entry.get("res", "typ")), str(entry.get("cap", "typ")))
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{where} needs name, process, vdd and temp") from None
    return corner


def read_design(path):
    design = _read_toml(path, "design file")
    design["_path"] = str(path)
    kit.read_design(path)
    limits_path = Path(_get(design, "limits", str))
    limits = _read_toml(limits_path, "limits file")
    if limits.get("kit") != kit.KIT:
        raise DesignError(f"limits file {limits_path} names kit {limits.get('kit')!r}, not {kit.KIT!r}")
    design["_corners"] = [_corner(entry, f"a corner of {limits_path}") for entry in limits.get("corner", [])]
    if not design["_corners"]:
        raise DesignError(f"limits file {limits_path} holds no corner")
    design["_crossings"] = [_corner(entry, "a crossing") for entry in design.get("crossing", [])]
    for name in ("filter.fc_low_khz", "filter.fc_high_khz", "filter.vdd", "filter.c2_pf", "filter.tuning_margin",
                 "filter.signal_vpp", "filter.cm_gain", "filter.tuning_margin_low", "transconductor.overdrive_target",
                 "transconductor.vds0_1khz_target", "transconductor.offset_fraction_max",
                 "transconductor.tia_offset_sigma_mv", "transconductor.sink_thd_margin_mv",
                 "transconductor.compensation.miller_fold_ratio",
                 "transconductor.compensation.cm_zero_fc_ratio", "transconductor.compensation.cs_unit_pf"):
        _get(design, name, float)
    for name in ("transconductor.division", "transconductor.tail_ratio", "transconductor.rt_units"):
        if _get(design, name, int) < 1:
            raise DesignError(f"{name} must be 1 or more")
    return design


def _core(design, pair_l, rt_ohm, vcm=None):
    pair = _get(design, "transconductor.pair", dict)
    division = _get(design, "transconductor.division", int)
    tail_ratio = _get(design, "transconductor.tail_ratio", int)
    mirror_p, mirror_n = _geometry(design, "mirror_p"), _geometry(design, "mirror_n")
    load = _geometry(design, "tia_load")
    conveyor = _geometry(design, "conveyor")
    vbp = bias_branches(design)["vbp"]
    mirrors = relations.Mirrors(reference=mirror_n, copy=scaled(mirror_n, vbp, "MNP"),
                                diode=scaled(mirror_p, vbp, "MPD"), conveyor=Geometry(conveyor.w, conveyor.l),
                                conveyor_device=_model(design, "conveyor", NFET))
    return Core(
        mirrors=mirrors, vcm=vcm,
        it_mirror=mirror_n,
        pair=Geometry(float(pair["w"]), pair_l, int(pair["units"])),
        tail=Geometry(mirror_p.w, mirror_p.l, tail_ratio + 1),
        tia_load=load,
        tia_input=_geometry(design, "tia_input", 2),
        output_sink=_geometry(design, "conveyor"),
        output_sink_device=_model(design, "conveyor", NFET),
        tia_tail=Geometry(mirror_n.w, mirror_n.l, TIA_TAIL_UNITS),
        rt_ohm=rt_ohm, tail_ratio=float(tail_ratio), division=float(division),
        tia_load_ratio=LOAD_REFERENCE_RATIO, tia_tail_ratio=float(TIA_TAIL_UNITS))


def _typical(design):
    for corner in design["_corners"]:
        if corner.process == "tt":
            return corner
    raise DesignError("the limits file has no typical corner")


def mim_side(table, capacitance):
    """Side of a square MIM unit of the given capacitance at the typical corner, up to 0.1 um."""
    area, perimeter = table.mim("typ")
    side = (-4 * perimeter + math.sqrt(16 * perimeter ** 2 + 4 * area * capacitance * 1e15)) / (2 * area)
    return math.ceil(side * 10 - 1e-9) / 10


def mim_value(table, side, corner=None):
    """A square MIM unit's capacitance, at the typical corner or at the given corner's capacitor corner."""
    area, perimeter = table.mim(corner.cap, corner.process) if corner else table.mim("typ")
    return (area * side * side + 4 * perimeter * side) * 1e-15


def filter_caps(design, table):
    """Equal MIM units for C1 and C2, C2 less the output load that the datasheet names."""
    c2 = _get(design, "filter.c2_pf", float) * 1e-12
    c1, _ = relations.butterworth_caps(c2)
    load = _get(design, "filter.vout_load_pf", float) * 1e-12
    unit = _get(design, "filter.cap_unit_pf", float) * 1e-12
    counts = {}
    for name, value in (("C1", c1), ("C2", c2 - load)):
        count = value / unit
        if value <= 0 or abs(count - round(count)) > 1e-6:
            raise ClosureError(f"capacitors: {name} of {value * 1e12:g} pF is no whole number of "
                               f"{unit * 1e12:g} pF units")
        counts[name] = round(count)
    side = mim_side(table, unit)
    return {"unit_f": mim_value(table, side), "side_um": side, "c1_units": counts["C1"], "c2_units": counts["C2"],
            "load_f": load}


def _cap_scale(table, corner, unit_side_um):
    area, perimeter = table.mim(corner.cap, corner.process)
    typ_area, typ_perimeter = table.mim("typ")
    return ((area * unit_side_um + 4 * perimeter) / (typ_area * unit_side_um + 4 * typ_perimeter))


def solve_rt(table, design, corner, pair_l, gm_high):
    """R_T that gives the target overdrive at the top of the band: V_ov0 = (I_0/I_T) / (2 beta R_T)."""
    target = _get(design, "transconductor.overdrive_target", float)
    tail_ratio = _get(design, "transconductor.tail_ratio", int)
    rt = 1e6
    for _ in range(FIXED_POINT_STEPS):
        # the drawn ratio: R_T sets the overdrive that the design asks of I_0 / I_T
        core = _core(design, pair_l, rt)
        point = relations.operating_point(table, corner, core, relations.ibias_for_gm(table, corner, core, gm_high, rt))
        rt = tail_ratio / (2.0 * point.beta * target)
    return rt


def tia_offset_sigma(table, design, corner, ibias):
    """One-sigma common-mode offset of the TIA at its inputs, from every device that sets a branch current.

    A current error at an output node is referred to the inputs through gm of one input (MA)."""
    core = _core(design, 1.0, 1.0)
    tia_input, load, fold = core.tia_input, core.tia_load, _geometry(design, "fold_mirror")
    fold_device = _model(design, "fold_mirror", NFET)
    input_current = core.tia_tail_ratio * ibias / 4.0
    load_current = core.tia_load_ratio * ibias
    fold_current = load_current - input_current
    if fold_current <= 0:
        raise ClosureError(f"tia: the loads carry {load_current * 1e9:.2f} nA, no more than the inputs, so the fold "
                           f"branches starve, at {corner.name}")
    gm_input = input_current * table.gm_id_sat(NFET, corner.process, corner.temp, tia_input.l,
                                               input_current / tia_input.squares,
                                               relations.width(table, NFET, tia_input))
    load_gm = load_current * table.gm_id_sat(PFET, corner.process, corner.temp, load.l, load_current / load.squares,
                                             relations.width(table, PFET, load))
    fold_gm = fold_current * table.gm_id_sat(fold_device, corner.process, corner.temp, fold.l,
                                             fold_current / fold.squares, relations.width(table, fold_device, fold))

    # A and B against half of C: each term counts one unit pair's worth of mismatch
    terms = {
        "inputs": AVT_MV_UM[NFET] * 1e-3 / math.sqrt(tia_input.area),
        "loads": AVT_MV_UM[PFET] * 1e-3 / math.sqrt(load.area) * load_gm / gm_input,
        "folding mirrors": AVT_MV_UM[fold_device] * 1e-3 / math.sqrt(fold.w * fold.l) * math.sqrt(2.0) * fold_gm / gm_input,
    }
    return math.sqrt(sum(value ** 2 for value in terms.values())), terms


@dataclasses.dataclass(frozen=True)
class Room:
    """The mismatch budget of one corner and band point against its input window."""
    terms: list
    vsd_sigma: float
    input_sigma: float
    need: float      # V each side of the common mode: half the swing and 3 sigma of Vos1 - Vos2
    low: float
    high: float

    def margins(self, vcm):
        """Room left below and above the budget with the input common mode at vcm, in V; negative is short."""
        return vcm - self.need - self.low, self.high - self.need - vcm


@dataclasses.dataclass(frozen=True)
class Contributor:
    """One device's threshold mismatch and what it does to the transconductor."""
    device: str         # the name in the sizing
    sigma_vt: float     # V, one sigma of its threshold, A_VT / sqrt(W L units stack)
    to_vsd: float       # V of V_SD(M1) - V_SD(M2) per V of its threshold
    to_input: float     # V of input-referred offset per V of its threshold

    @property
    def vsd(self):
        return self.sigma_vt * self.to_vsd

    @property
    def input(self):
        return self.sigma_vt * self.to_input


def sigma_vt(model, geometry):
    return AVT_MV_UM[model] * 1e-3 / math.sqrt(geometry.area)


def mismatch_contributors(table, design, corner, core, point):
    """Every device whose threshold moves the differential V_SD of the pair or the output current.

    All devices carry a few nA to a few hundred nA, so a threshold error dV_T of one of them is a current error
    gm dV_T. In the TIA, the inputs MA and MB compare d1 and d2 directly; a current error of a load (MSA, MSB),
    of a fold mirror device (MDA, MNA, MDB, MNB) or of one of the two cascodes that split the third branch
    (MKC1, MKC2) is balanced by MA or MB, so it moves V_SD(M1) - V_SD(M2) by its gm over gm of one input. The
    pair turns that difference into an output current beta (V_ov - V_DS0) times itself, an input offset of
    (V_ov - V_DS0) / V_DS0 times it. A current error of a conveyor, of a 1/N copy or of the output fold is a
    fraction gm/I dV_T of its branch current I_pair/N at the output, an input offset of that over Gm. The
    pair's own thresholds add one to one. Cascodes in series with one branch (MKA, MKB, M5K, M7K, M8K) carry
    their branch's current whatever their threshold and are left out."""
    def gm_per_current(model, geometry, current):
        return relations.gm_per_current(table, corner, model, geometry, current)

    ibias = point.ibias
    tia_input, load = core.tia_input, core.tia_load
    fold, fold_model = _geometry(design, "fold_mirror"), _model(design, "fold_mirror", NFET)
    split, split_model = _geometry(design, "split_cascode"), _model(design, "split_cascode", PFET)
    conveyor, conveyor_model = _geometry(design, "conveyor"), _model(design, "conveyor", NFET)
    output, output_model = _geometry(design, "output_fold"), _model(design, "output_fold", PFET)
    input_current = core.tia_tail_ratio * ibias / 4.0
    load_current = core.tia_load_ratio * ibias
    fold_current = load_current - input_current
    gm_input = input_current * gm_per_current(NFET, tia_input, input_current)
    gain = (point.vov - point.vds0) / point.vds0

    def tia(name, model, geometry, current):
        to_vsd = current * gm_per_current(model, geometry, current) / gm_input
        return Contributor(name, sigma_vt(model, geometry), to_vsd, gain * to_vsd)

    pair_current = core.tail_ratio * ibias / 2.0
    branch = pair_current / core.division
    at_output = branch / point.gm

    def out(name, model, geometry, current):
        return Contributor(name, sigma_vt(model, geometry), 0.0, gm_per_current(model, geometry, current) * at_output)

    main_conveyor = Geometry(conveyor.w, conveyor.l, int(core.division))
    terms = [tia("MA", NFET, tia_input, input_current), tia("MB", NFET, tia_input, input_current),
             tia("MSA", PFET, load, load_current), tia("MSB", PFET, load, load_current)]
    terms += [tia(name, fold_model, fold, fold_current) for name in ("MDA", "MNA", "MDB", "MNB")]
    terms += [tia(name, split_model, split, fold_current) for name in ("MKC1", "MKC2")]
    terms += [out(name, conveyor_model, main_conveyor, pair_current) for name in ("M3", "M4")]
    terms += [out(name, conveyor_model, conveyor, branch) for name in ("M5", "M6")]
    terms += [out(name, output_model, output, branch) for name in ("M7", "M8")]
    terms += [Contributor(name, sigma_vt(PFET, core.pair), 0.0, 1.0) for name in ("M1", "M2")]
    return terms


def mismatch_sigmas(terms):
    """One sigma of the differential V_SD error and of the input-referred offset of one transconductor."""
    return (math.sqrt(sum(term.vsd ** 2 for term in terms)), math.sqrt(sum(term.input ** 2 for term in terms)))


def noise_devices(design, core):
    """Model and geometry of every device whose noise reaches the output, by the names of the sizing."""
    fixed = lambda name, units=1: _geometry(design, name, units)
    conveyor, conveyor_model = fixed("conveyor"), _model(design, "conveyor", NFET)
    fold, fold_model = fixed("fold_mirror"), _model(design, "fold_mirror", NFET)
    split, split_model = fixed("split_cascode"), _model(design, "split_cascode", PFET)
    output, output_model = fixed("output_fold"), _model(design, "output_fold", PFET)
    found = {"MA": (NFET, core.tia_input), "MB": (NFET, core.tia_input), "MSA": (PFET, core.tia_load),
             "MSB": (PFET, core.tia_load), "M1": (PFET, core.pair), "M2": (PFET, core.pair)}
    found.update({name: (fold_model, fold) for name in ("MDA", "MNA", "MDB", "MNB")})
    found.update({name: (split_model, split) for name in ("MKC1", "MKC2")})
    found.update({name: (conveyor_model, Geometry(conveyor.w, conveyor.l, int(core.division), conveyor.stack))
                  for name in ("M3", "M4")})
    found.update({name: (conveyor_model, conveyor) for name in ("M5", "M6")})
    found.update({name: (output_model, output) for name in ("M7", "M8")})
    return found


def predicted_noise(table, design, corner, core, point, fc, c_ratio):
    """The biquad's output noise at one corner and band point, both transconductors alike."""
    try:
        found = noise.sources(table, corner, core, point, noise_devices(design, core))
        return noise.output_noise(found, fc, c_ratio)
    except noise.NoiseError as error:
        raise ClosureError(f"noise: {error}") from None


@dataclasses.dataclass(frozen=True)
class Supply:
    """The block's supply current at one tuning current, in A.

    branches holds what one transconductor draws from vdd, branch by branch. The block holds two of them, and
    lpf_bias passes the tuning current itself to vss, which the benches take from vdd through their PMOS source."""
    ibias: float
    branches: dict

    @property
    def transconductor(self):
        return sum(self.branches.values())

    @property
    def total(self):
        return self.ibias + 2.0 * self.transconductor


def diode_vsg(table, device, corner, geometry, current):
    """|V_GS| of a diode-connected device, read in the kit table's saturation row of |V_DS|."""
    return table.vgs(device, corner.process, corner.temp, geometry.l, current / geometry.squares, DIODE_VDS,
                     relations.width(table, device, geometry))


def drain_error(table, corner, mirror_n, ibias, vds):
    """The factor by which an NMOS copy of ibias that no cascode holds carries more than its ratio.

    The diode MND, which the cascode MNDK holds at its own V_GS, sets the reference, and a copy whose drain
    sits at vds carries 1 + (g_ds / I_D)(vds - V_GS) times its ratio, with g_ds / I_D of the kit table in
    saturation at the unit's current density."""
    density = ibias / mirror_n.squares
    vgs = table.vgs(NFET, corner.process, corner.temp, mirror_n.l, density, DIODE_VDS)
    slope = table.gds_sat(NFET, corner.process, corner.temp, mirror_n.l, density)
    return 1.0 + slope * (vds - vgs)


def supply_current(table, design, corner, core, ibias):
    """The block's supply current at one tuning current, from the ratios of the copies of ibias.

    MP0 carries (tail_ratio + 1) times the current of MNP over vbp; the loads MSA, MSB and MSC together carry
    4 LOAD_REFERENCE_RATIO times that of MNL over vbl; the output fold M7 and M8 each carry a 1/N share of
    half the pair's current. MNP, MNL and MNC hold no cascode, so each carries its drain error, with its drain
    at vdd less the V_SG of the PMOS diode above it. MP0 against MPD and M7, M8 against the conveyors are
    counted at their ratios."""
    bias = bias_branches(design)
    mirror_n, mirror_p = _geometry(design, "mirror_n"), _geometry(design, "mirror_p")
    cascode = _geometry(design, "cascode_bias")

    def copy(geometry, current):
        return drain_error(table, corner, mirror_n, ibias,
                           corner.vdd - diode_vsg(table, PFET, corner, geometry, current))

    tail = copy(mirror_p, ibias)
    load = copy(core.tia_load, core.tia_load_ratio * ibias)
    pair = (core.tail_ratio + 1.0) * ibias * tail - ibias
    branches = {
        "MP0": (core.tail_ratio + 1.0) * ibias * tail,
        "MSA, MSB, MSC": 4.0 * core.tia_load_ratio * ibias * load,
        "M7, M8": pair / core.division,
        "MPL": bias["vbl"] * ibias * load,
        "MPD": bias["vbp"] * ibias * tail,
        "MCD": bias["vcp"] * ibias * copy(cascode, ibias),
    }
    return Supply(ibias, branches)


def supply_miss(key, supply, budget):
    name, tag = key
    return (f"supply: {supply.total * 1e6:.3f} uA at the {tag} point ({supply.ibias * 1e9:.1f} nA, "
            f"{supply.total / supply.ibias:.1f} times ibias), over the budget of {budget * 1e6:g} uA, at {name}")


def greatest(found, what):
    """The key and item of the greatest total, the first of equal ones."""
    worst = None
    for key, item in found.items():
        if worst is None or item.total > worst[1].total:
            worst = (key, item)
    if worst is None:
        raise ClosureError(f"{what}: no corner point to judge")
    return worst


def worst_supply(supplies):
    return greatest(supplies, "supply")


def _point_record(table, corner, core, ibias, c_scale, c1, c2):
    point = relations.operating_point(table, corner, core, ibias)
    window = relations.input_window(table, corner, core, point)
    fc = point.gm / (2.0 * math.pi * math.sqrt(c1 * c2) * c_scale)
    return point, window, fc


def size(design, table):
    """The sizing in two passes: the first with the pair at its drawn tail ratio gives the input level vcm, at
    which the second reads the mirrors that set the pair's current and the output copies' gain."""
    first = _size(design, table, None, provisional=True)
    return _size(design, table, first["vcm"])


def _size(design, table, level, provisional=False):
    """One pass of the sizing at the level vcm (None: the drawn tail ratio); a provisional pass only finds vcm, so
    it refuses no design for the budgets that the second pass judges."""
    c2 = _get(design, "filter.c2_pf", float) * 1e-12
    c1, _ = relations.butterworth_caps(c2)
    fc_low = _get(design, "filter.fc_low_khz", float) * 1e3
    fc_high = _get(design, "filter.fc_high_khz", float) * 1e3
    margin = _get(design, "filter.tuning_margin", float)
    margin_low = _get(design, "filter.tuning_margin_low", float)
    swing = _get(design, "filter.signal_vpp", float) * _get(design, "filter.cm_gain", float)
    vds0_target = _get(design, "transconductor.vds0_1khz_target", float)
    gm_low, gm_high = relations.gm_for_fc(fc_low, c1, c2), relations.gm_for_fc(fc_high, c1, c2)
    typical = _typical(design)
    rt_units = _get(design, "transconductor.rt_units", int)
    caps = filter_caps(design, table)
    unit_side = caps["side_um"]

    # pair length: the one whose V_DS0 at the bottom of the band lies closest to the target
    best = None
    pair_w = float(_get(design, "transconductor.pair", dict)["w"])
    if pair_w < 0.84:
        raise ClosureError(f"pair: W {pair_w:g} um is under 0.84 um, so the halved pair would have no model")
    for pair_l in table.width(PFET)["lengths"]:
        pair_l = float(pair_l)
        if pair_l < 0.35:
            continue
        try:
            rt = solve_rt(table, design, typical, pair_l, gm_high)
            core = _core(design, pair_l, rt, level)
            vds0 = relations.operating_point(
                table, typical, core, relations.ibias_for_gm(table, typical, core, gm_low, rt)).vds0
        except (ClosureError, kit.KitError):
            continue
        score = abs(math.log(vds0 / vds0_target))
        if best is None or score < best[0]:
            best = (score, pair_l, rt, vds0)
    if best is None:
        raise ClosureError(f"pair: no length of the kit table reaches {fc_low / 1e3:g} to {fc_high / 1e3:g} kHz "
                           f"at {typical.name}")
    _, pair_l, rt_typ, vds0_low = best

    # R_T as equal series segments of the typical sheet
    sheet, end = table.sheet("typ", 27)
    # on a 0.04 um step, so that each of the layout's four folds of a segment lies on its 10 nm grid
    segment_l = round(round(((rt_typ / rt_units) - end) / sheet * 0.35 / 0.04) * 0.04, 2)
    rt_squares = rt_units * segment_l / 0.35
    rt_typ = sheet * rt_squares + end * rt_units

    # offset budget at the bottom of the band
    core = _core(design, pair_l, rt_typ, level)
    ibias_low_typ = relations.ibias_for_gm(table, typical, core, gm_low, rt_typ)
    vds0_low = rt_typ * ibias_low_typ
    sigma, sigma_terms = tia_offset_sigma(table, design, typical, ibias_low_typ)
    fraction = _get(design, "transconductor.offset_fraction_max", float)
    budget = fraction * vds0_low
    if OFFSET_SIGMAS * sigma > budget:
        raise ClosureError(f"offset: {OFFSET_SIGMAS:g} sigma of the TIA offset is {OFFSET_SIGMAS * sigma * 1e3:.2f} mV, "
                           f"above {budget * 1e3:.2f} mV ({fraction * 100:g} % of V_DS0) at 1 kHz at {typical.name}")
    sigma_max = _get(design, "transconductor.tia_offset_sigma_mv", float) * 1e-3
    if sigma > sigma_max:
        raise ClosureError(f"offset: one sigma of the TIA offset is {sigma * 1e3:.3f} mV, above the design's "
                           f"{sigma_max * 1e3:g} mV (inputs {sigma_terms['inputs'] * 1e3:.3f}, loads "
                           f"{sigma_terms['loads'] * 1e3:.3f}, folding mirrors {sigma_terms['folding mirrors'] * 1e3:.3f}), "
                           f"at 1 kHz at {typical.name}")

    # tuning range over every corner and crossing
    corners = {}
    for corner in design["_corners"] + design["_crossings"]:
        rt = relations.rt_at(table, corner, rt_typ, rt_squares, rt_units)
        core = _core(design, pair_l, rt, level)
        c_scale = _cap_scale(table, corner, unit_side)
        ends = {}
        for tag, gm in (("1khz", gm_low), ("10khz", gm_high)):
            ibias = relations.ibias_for_gm(table, corner, core, gm * c_scale, rt)
            ends[tag] = (ibias,) + _point_record(table, corner, core, ibias, c_scale, c1, c2)
        corners[corner.name] = (corner, core, rt, c_scale, ends)
    ibias_lo = min(entry[4]["1khz"][0] for entry in corners.values()) / margin_low
    ibias_hi = max(entry[4]["10khz"][0] for entry in corners.values()) * margin

    # headroom at the ends of the datasheet range, and the input window over the band
    records = {}
    for name, (corner, core, rt, c_scale, ends) in corners.items():
        extremes = {}
        for tag, ibias in (("lo", ibias_lo), ("hi", ibias_hi)):
            low, high = relations.ibias_span(table, core, rt)
            if not low <= ibias <= high:
                raise ClosureError(f"range: ibias {ibias * 1e9:.2f} nA puts V_DS0 at {rt * ibias * 1e3:.1f} mV, outside "
                                   f"the kit table, at {name}")
            point, window, fc = _point_record(table, corner, core, ibias, c_scale, c1, c2)
            extremes[tag] = (point, window, fc)

        # the law holds only while the pair is in triode, which the band needs; above the 10 kHz point Gm still
        # rises with ibias, so the top of the range may saturate the pair at a crossing that needs less current
        for tag, entry in ends.items():
            point = entry[1]
            if point.vds0 >= point.vov:
                raise ClosureError(f"range: the pair leaves the triode region at the {tag} point, ibias "
                                   f"{point.ibias * 1e9:.1f} nA (V_DS0 {point.vds0 * 1e3:.0f} mV, V_ov "
                                   f"{point.vov * 1e3:.0f} mV), at {name}")
        records[name] = (corner, rt, c_scale, ends, extremes)

    # n1 sits at vin + Vos1 - Vos2, so the window holds the swing and 3 sigma of that difference on each side; its
    # lower edge is the output sink's V_DS,sat plus the margin that the thd bench asks of it at the hot corners
    thd_margin = _get(design, "transconductor.sink_thd_margin_mv", float) * 1e-3
    rooms = {}
    for name, (corner, rt, c_scale, ends, _) in records.items():
        for tag, (ibias, point, window, fc) in ends.items():
            if window.width < swing:
                raise ClosureError(f"window: the input window at {tag} is {window.width * 1e3:.0f} mV "
                                   f"({window.low:.3f} to {window.high:.3f} V), narrower than the "
                                   f"{swing * 1e3:.0f} mV common-mode swing, at {name}")
            terms = mismatch_contributors(table, design, corner, corners[name][1], point)
            vsd_sigma, input_sigma = mismatch_sigmas(terms)
            spread = MISMATCH_SIGMAS * math.sqrt(2.0) * input_sigma
            low = max(window.low_sink + thd_margin, window.low_tia, window.low_it)
            rooms[(name, tag)] = Room(terms, vsd_sigma, input_sigma, swing / 2 + spread, low, window.high)
    lowest = max(room.low + room.need for room in rooms.values())
    highest = min(room.high - room.need for room in rooms.values())
    vcm = round((lowest + highest) / 2.0, 3)
    misses = []
    for (name, tag), room in rooms.items():
        if min(room.margins(vcm)) < 0:
            misses.append(
                f"window: at the {tag} point the input common mode {vcm:.3f} V needs {swing * 500:.0f} mV of swing "
                f"and {(room.need - swing / 2) * 1e3:.1f} mV for {MISMATCH_SIGMAS:g} sigma of Vos1 - Vos2 (one "
                f"transconductor {room.input_sigma * 1e3:.2f} mV) on each side, inside the window {room.low:.3f} "
                f"to {room.high:.3f} V (sink edge plus {thd_margin * 1e3:g} mV for distortion), at {name}")
    window_reach = out_of_reach(design, "transconductor.window_budget")
    if misses and not window_reach and not provisional:
        raise ClosureError(misses[0])

    # supply current at both band points of every corner and crossing, against the plan's budget
    budget = _get(design, "supply.budget_ua", float) * 1e-6
    supplies = {(name, tag): supply_current(table, design, corner, corners[name][1], ends[tag][0])
                for name, (corner, rt, c_scale, ends, _) in records.items() for tag in ends}
    over = {key: supply for key, supply in supplies.items() if supply.total > budget}
    supply_misses = [supply_miss(key, supply, budget) for key, supply in over.items()]
    supply_worst_miss = supply_miss(*worst_supply(over), budget) if over else None
    supply_out_of_reach = out_of_reach(design, "supply")
    if over and not supply_out_of_reach and not provisional:
        raise ClosureError(supply_worst_miss)

    # output noise at both band points, where the bench finds fc exactly
    noises = {(name, tag): predicted_noise(table, design, corner, corners[name][1], ends[tag][1], fc_target, c1 / c2)
              for name, (corner, rt, c_scale, ends, _) in records.items()
              for tag, fc_target in (("1khz", fc_low), ("10khz", fc_high))}

    compensation = size_compensation(table, design, records, corners, ibias_lo, ibias_hi, typical)

    return {"pair_l": pair_l, "rt_ohm": rt_typ, "rt_segment_l": segment_l, "rt_units": rt_units,
            "compensation": compensation, "caps": caps,
            "ibias_lo": ibias_lo, "ibias_hi": ibias_hi, "vcm": vcm, "c1": c1, "c2": c2,
            "gm_low": gm_low, "gm_high": gm_high, "vds0_low": vds0_low, "offset_sigma": sigma,
            "offset_terms": sigma_terms, "records": records, "typical": typical.name, "rooms": rooms,
            "thd_margin": thd_margin, "window_misses": misses, "window_out_of_reach": window_reach,
            "supplies": supplies, "supply_budget": budget, "supply_misses": supply_misses,
            "supply_worst_miss": supply_worst_miss,
            "supply_out_of_reach": supply_out_of_reach, "noises": noises}


def out_of_reach(design, dotted):
    """The design's record of a budget that three attempts did not reach, or an empty list.

    Like a specification row with out_of_reach, such a budget stays measured and printed as unmet: the sizing
    writes every corner that misses it, and boxtune size says so. Fewer than three records are refused."""
    table = design
    for part in dotted.split("."):
        table = table.get(part, {}) if isinstance(table, dict) else {}
    records = table.get("out_of_reach") if isinstance(table, dict) else None
    if records is None:
        return []
    if (not isinstance(records, list) or len(records) < 3
            or not all(isinstance(record, str) and record.strip() for record in records)):
        raise DesignError(f"{dotted}.out_of_reach needs three attempts or more, each a non-empty record")
    return records


def size_compensation(table, design, records, corners, ibias_lo, ibias_hi, typical):
    """Miller capacitors CC1 and CC2 from the fold-mirror pole, and CS at s from the common-mode zero."""
    ratio = _get(design, "transconductor.compensation.miller_fold_ratio", float)
    fold, fold_model = _geometry(design, "fold_mirror"), _model(design, "fold_mirror", NFET)
    worst = None
    for name, (corner, core, rt, c_scale, ends) in corners.items():
        for ibias in (ibias_lo, ibias_hi):
            value = relations.miller_capacitance(table, corner, core, fold, ibias, ratio, fold_model)
            if worst is None or value > worst[0]:
                worst = (value, name, ibias, corner, core)
    value, name, ibias, corner, core = worst

    side = mim_side(table, value)
    miller = mim_value(table, side)

    # CS as MOS capacitor units, from the zero at the typical 1 kHz point
    zero_ratio = _get(design, "transconductor.compensation.cm_zero_fc_ratio", float)
    unit = _get(design, "transconductor.compensation.cs_unit_pf", float) * 1e-12
    typical_core = corners[typical.name][1]
    point = records[typical.name][3]["1khz"][1]
    fc_low = _get(design, "filter.fc_low_khz", float) * 1e3
    needed = typical_core.division * point.gm / (2.0 * math.pi * zero_ratio * fc_low)
    cs_units = max(1, math.ceil(needed / unit - 1e-9))
    return {"miller_f": miller, "miller_side_um": side, "miller_sized_at": name, "miller_sized_ibias": ibias,
            "miller_crossover_hz": relations.tia_input_gm(table, corner, core, ibias) / (2 * math.pi * miller),
            "fold_pole_hz": relations.fold_pole(table, corner, core, fold, ibias, fold_model),
            "cs_units": cs_units, "cs_f": cs_units * unit,
            "cm_zero_hz": relations.cm_zero(point, typical_core, cs_units * unit)}


def _device(model, geometry, units=None):
    entry = {"model": model, "w": geometry.w, "l": geometry.l, "units": units or geometry.units}
    if geometry.stack > 1:
        entry["stack"] = geometry.stack
    return entry


BIAS_BRANCHES = ("vbp", "vcp", "vbl")


def bias_branches(design):
    """The current of each bias branch of a transconductor as a fraction of ibias: vbp (MNP, MPD),
    vcp (MNC, MCD) and vbl (MNL, MPL, whose loads MSA and MSB each take LOAD_REFERENCE_RATIO / vbl times it)."""
    table = _get(design, "transconductor.bias_branches", dict)
    if set(table) != set(BIAS_BRANCHES):
        raise DesignError(f"transconductor.bias_branches needs exactly {', '.join(BIAS_BRANCHES)}")
    ratios = {name: _get(design, f"transconductor.bias_branches.{name}", float) for name in BIAS_BRANCHES}
    for name, ratio in ratios.items():
        if ratio > (LOAD_REFERENCE_RATIO if name == "vbl" else 1.0):
            raise DesignError(f"transconductor.bias_branches.{name} is {ratio:g}, more than the copy it biases")
    return ratios


def scaled(geometry, ratio, where):
    """A device drawn at ratio times the W/L of geometry, so that it runs at the same current density.

    The kit's low-Vt models are binned by width, so a narrower copy carries the W/L of a different bin: at
    fs_hot_lh a W 3 um diode under W 6 um units put MP0 at 15 times it, not 18. A copy is therefore a narrower
    device only where both widths lie in the widest bin, and otherwise a whole stack of the same unit. The upper
    units of a stack sit above the rail that holds their body, so a stack carries its ratio only within their
    body effect: a two-unit MPD put MP0 at 15.7 times it at ss_cold, ibias,lo, so a branch whose current sets
    the pair's (vbp) keeps one unit in the design."""
    width = round(geometry.w * ratio, 3)
    if geometry.w >= WIDE_BIN_UM and width >= WIDE_BIN_UM and abs(width / 0.005 - round(width / 0.005)) < 1e-6:
        return Geometry(width, geometry.l, geometry.units, geometry.stack)
    stack = geometry.stack / ratio
    if abs(stack - round(stack)) < 1e-9:
        return Geometry(geometry.w, geometry.l, geometry.units, int(round(stack)))
    raise DesignError(f"{where}: {ratio:g} of W {geometry.w:g} um is neither a whole stack of the unit nor a "
                      f"width of the same model bin (both {WIDE_BIN_UM:g} um or wider)")


def devices(design, result):
    fixed = lambda name, units=1: _geometry(design, name, units)
    mirror_p, mirror_n = fixed("mirror_p"), fixed("mirror_n")
    bias = bias_branches(design)
    tail_ratio = _get(design, "transconductor.tail_ratio", int)
    division = _get(design, "transconductor.division", int)
    pair = _get(design, "transconductor.pair", dict)
    pair = Geometry(float(pair["w"]), result["pair_l"], int(pair["units"]))
    tia, cascode, fold = fixed("tia_input", 2), fixed("fold_cascode"), fixed("fold_mirror")
    conveyor, output = fixed("conveyor"), fixed("output_fold")
    conveyor_model = _model(design, "conveyor", NFET)
    fold_model, output_model = _model(design, "fold_mirror", NFET), _model(design, "output_fold", PFET)
    split, split_model = fixed("split_cascode"), _model(design, "split_cascode", PFET)
    copy_cascode, copy_cascode_model = fixed("copy_cascode"), _model(design, "copy_cascode", NFET)
    switch_n, switch_p, inverter_p = fixed("switch_n"), fixed("switch_p"), fixed("inverter_p")
    cs = fixed("compensation_s")
    compensation = result["compensation"]
    side = compensation["miller_side_um"]
    miller = {"model": "cap_mim_m3_1", "w": side, "l": side, "units": 1}
    table = {
        "MNT": _device(NFET, mirror_n), "MNTK": _device(NFET, mirror_n),
        "MNP": _device(NFET, scaled(mirror_n, bias["vbp"], "MNP")),
        "MPD": _device(PFET, scaled(mirror_p, bias["vbp"], "MPD")),
        "MP0": _device(PFET, mirror_p, tail_ratio + 1),
        "MNTAIL": _device(NFET, mirror_n, TIA_TAIL_UNITS), "MNC": _device(NFET, scaled(mirror_n, bias["vcp"], "MNC")),
        "MCD": _device(PFET, scaled(fixed("cascode_bias"), bias["vcp"], "MCD")),
        "MNL": _device(NFET, scaled(mirror_n, bias["vbl"], "MNL")),
        "MPL": _device(PFET, scaled(fixed("tia_load"), bias["vbl"] / LOAD_REFERENCE_RATIO, "MPL")),
        "M1": _device(PFET, pair), "M2": _device(PFET, pair),
        "RT": {"model": "res_high_po_0p35", "w": 0.35, "l": result["rt_segment_l"], "units": result["rt_units"]},
        "MSA": _device(PFET, fixed("tia_load")), "MSB": _device(PFET, fixed("tia_load")),
        "MSC": _device(PFET, fixed("tia_load"), 2),
        "MA": _device(NFET, tia), "MB": _device(NFET, tia), "MC": _device(NFET, tia, 2 * tia.units),
        "MKA": _device(PFET, cascode), "MKB": _device(PFET, cascode),
        "MKC1": _device(split_model, split), "MKC2": _device(split_model, split),
        "MDA": _device(fold_model, fold), "MDB": _device(fold_model, fold),
        "MNA": _device(fold_model, fold), "MNB": _device(fold_model, fold),
        "M3": _device(conveyor_model, conveyor, division), "M4": _device(conveyor_model, conveyor, division),
        "M5": _device(conveyor_model, conveyor), "M5K": _device(copy_cascode_model, copy_cascode),
        "M6": _device(conveyor_model, conveyor),
        "M7": _device(output_model, output), "M8": _device(output_model, output),
        "M7K": _device(PFET, fixed("output_cascode")), "M8K": _device(PFET, fixed("output_cascode")),
        "CC1": dict(miller), "CC2": dict(miller),
        "CS": _device(NFET, cs, compensation["cs_units"]),
        "MIP": _device(SWITCH_P, inverter_p), "MIN": _device(SWITCH_N, switch_n),
        "MEP": _device(SWITCH_P, switch_p), "MEPL": _device(SWITCH_P, switch_p),
        "MEO1": _device(SWITCH_N, switch_n), "MEO2": _device(SWITCH_N, switch_n),
        "MEOUT": _device(SWITCH_N, switch_n), "MEF": _device(SWITCH_N, switch_n),
    }
    return table


def bias_devices(design):
    fixed = lambda name: _geometry(design, name)
    mirror_n, switch_n, switch_p = fixed("mirror_n"), fixed("switch_n"), fixed("switch_p")
    return {
        "MNDK": _device(NFET, mirror_n), "MND": _device(NFET, mirror_n),
        "MIP": _device(SWITCH_P, fixed("inverter_p")), "MIN": _device(SWITCH_N, switch_n),
        "MEN": _device(SWITCH_N, switch_n), "MEB": _device(SWITCH_N, switch_n),
        "MES": _device(SWITCH_P, switch_p),
    }


def biquad_devices(result):
    caps = result["caps"]
    unit = {"model": "cap_mim_m3_1", "w": caps["side_um"], "l": caps["side_um"]}
    return {"C1": dict(unit, units=caps["c1_units"]), "C2": dict(unit, units=caps["c2_units"])}


def _number(value):
    return f"{value:.5g}"


def render(design, table_path, result, tables):
    lines = [f"# generated by boxtune size from {design['_path']} and {table_path}; do not edit", ""]
    lines += ["[design]", f'name = "{design["name"]}"', f'kit = "{kit.KIT}"', ""]
    lines += ["[filter]",
              f"c1_pf = {_number(result['c1'] * 1e12)}",
              f"c2_pf = {_number(result['c2'] * 1e12)}",
              f"gm_1khz_ns = {_number(result['gm_low'] * 1e9)}",
              f"gm_10khz_ns = {_number(result['gm_high'] * 1e9)}",
              f"vcm = {_number(result['vcm'])}",
              f"ibias_lo_na = {_number(result['ibias_lo'] * 1e9)}",
              f"ibias_hi_na = {_number(result['ibias_hi'] * 1e9)}",
              f"tuning_range = {_number(result['ibias_hi'] / result['ibias_lo'])}",
              f"cap_unit_pf = {_number(result['caps']['unit_f'] * 1e12)}",
              f"c1_units = {result['caps']['c1_units']}",
              f"c2_units = {result['caps']['c2_units']}",
              f"vout_load_pf = {_number(result['caps']['load_f'] * 1e12)}", ""]
    lines += ["[transconductor]",
              f"division = {_get(design, 'transconductor.division', int)}",
              f"tail_ratio = {_get(design, 'transconductor.tail_ratio', int)}",
              f"rt_ohm = {_number(result['rt_ohm'])}",
              f"vds0_1khz_mv = {_number(result['vds0_low'] * 1e3)}",
              f"tia_offset_sigma_mv = {_number(result['offset_sigma'] * 1e3)}"]
    lines += [f"tia_offset_{name.replace(' ', '_')}_mv = {_number(value * 1e3)}"
              for name, value in result["offset_terms"].items()]
    lines.append("")

    compensation = result["compensation"]
    lines += ["[compensation]",
              f"miller_pf = {_number(compensation['miller_f'] * 1e12)}",
              f'miller_sized_at = "{compensation["miller_sized_at"]}"',
              f"miller_sized_ibias_na = {_number(compensation['miller_sized_ibias'] * 1e9)}",
              f"miller_crossover_khz = {_number(compensation['miller_crossover_hz'] / 1e3)}",
              f"fold_pole_khz = {_number(compensation['fold_pole_hz'] / 1e3)}",
              f"cs_pf = {_number(compensation['cs_f'] * 1e12)}",
              f"cm_zero_1khz_khz = {_number(compensation['cm_zero_hz'] / 1e3)}", ""]

    rooms = result["rooms"]
    typical = rooms[(result["typical"], "1khz")]
    lines += ["# threshold mismatch of one transconductor, one sigma, by the relations of mismatch_contributors",
              "[mismatch]",
              f"sigmas = {_number(MISMATCH_SIGMAS)}",
              f"sink_thd_margin_mv = {_number(result['thd_margin'] * 1e3)}",
              f"vcm = {_number(result['vcm'])}",
              f"vsd_1khz_sigma_mv = {_number(typical.vsd_sigma * 1e3)}",
              f"input_1khz_sigma_mv = {_number(typical.input_sigma * 1e3)}",
              f"window_met = {'false' if result['window_misses'] else 'true'}"]
    if result["window_misses"]:
        worst = min(min(room.margins(result["vcm"])) for room in rooms.values())
        lines += [f"# not met, out of reach after {len(result['window_out_of_reach'])} recorded attempts: "
                  f"{len(result['window_misses'])} corner points miss it",
                  f"window_worst_room_mv = {_number(worst * 1e3)}"]
    lines += ["",
              f"# each device at the 1 kHz point of {result['typical']}: sigma of V_T, and what it gives of the "
              "differential V_SD and of the input offset",
              f"[mismatch.{result['typical']}_1khz]"]
    lines += [f"{term.device} = {{ sigma_vt_mv = {_number(term.sigma_vt * 1e3)}, vsd_mv = {_number(term.vsd * 1e3)}, "
              f"input_mv = {_number(term.input * 1e3)} }}" for term in typical.terms]
    lines.append("")

    (worst_name, worst_tag), worst = worst_supply(result["supplies"])
    lines += ["# supply current of the block, tuning current included, by supply_current at every corner point",
              "[supply]",
              f"budget_ua = {_number(result['supply_budget'] * 1e6)}",
              f"met = {'false' if result['supply_misses'] else 'true'}",
              f"worst_ua = {_number(worst.total * 1e6)}",
              f'worst_at = "{worst_name}, {worst_tag}"',
              f"worst_ibias_na = {_number(worst.ibias * 1e9)}",
              f"worst_times_ibias = {_number(worst.total / worst.ibias)}"]
    if result["supply_misses"]:
        lines += [f"# not met, out of reach after {len(result['supply_out_of_reach'])} recorded attempts: "
                  f"{len(result['supply_misses'])} corner points miss it"]
    lines += ["", "# what one transconductor draws from vdd there, in times ibias", "[supply.branches]"]
    lines += [f'"{branch}" = {_number(current / worst.ibias)}' for branch, current in worst.branches.items()]
    lines.append("")

    (worst_name, worst_tag), worst = greatest(result["noises"], "noise")
    lines += ["# output noise of the block from 10 Hz to 10 fc, by noise.output_noise at every corner point",
              "[noise]",
              f"worst_uvrms = {_number(worst.rms())}",
              f'worst_at = "{worst_name}, {worst_tag}"']
    for tag in ("1khz", "10khz"):
        found = result["noises"][(result["typical"], tag)]
        lines += ["", f"# each group of both transconductors at the {tag} point of {result['typical']}: thermal and "
                  "flicker, uVrms", f"[noise.{result['typical']}_{tag}]"]
        lines += [f'"{group}" = [{_number(math.sqrt(thermal) * 1e6)}, {_number(math.sqrt(flicker) * 1e6)}]'
                  for group, (thermal, flicker) in found.groups.items()]
    lines.append("")

    # one table a corner: the band ends and the ends of the tuning range
    for name, (corner, rt, c_scale, ends, extremes) in result["records"].items():
        kind = "corner" if any(corner == entry for entry in design["_corners"]) else "crossing"
        lines += [f"[{kind}.{name}]",
                  f'process = "{corner.process}"', f"vdd = {_number(corner.vdd)}", f"temp = {_number(corner.temp)}",
                  f'res = "{corner.res}"', f'cap = "{corner.cap}"', f"rt_ohm = {_number(rt)}"]
        for tag, (ibias, point, window, fc) in ends.items():
            lines += [f"ibias_{tag}_na = {_number(ibias * 1e9)}",
                      f"vds0_{tag}_mv = {_number(point.vds0 * 1e3)}",
                      f"vsg_{tag} = {_number(point.vsg)}",
                      f"window_{tag} = [{_number(window.low)}, {_number(window.high)}]",
                      f"window_{tag}_bounds_mv = [{_number(window.low_sink * 1e3)}, {_number(window.low_tia * 1e3)}, "
                      f"{_number(window.low_it * 1e3)}, {_number(window.high_tia * 1e3)}, {_number(window.high_tail * 1e3)}]",
                      f"vid_max_{tag}_mv = {_number(relations.differential_range(point) * 1e3)}"]
            lines += [f"idd_{tag}_ua = {_number(result['supplies'][(name, tag)].total * 1e6)}",
                      f"noise_{tag}_uvrms = {_number(result['noises'][(name, tag)].rms())}"]
            room = rooms[(name, tag)]
            below, above = room.margins(result["vcm"])
            lines += [f"vsd_sigma_{tag}_mv = {_number(room.vsd_sigma * 1e3)}",
                      f"offset_sigma_{tag}_mv = {_number(room.input_sigma * 1e3)}",
                      f"room_{tag}_mv = [{_number(below * 1e3)}, {_number(above * 1e3)}]"]
        for tag, (point, window, fc) in extremes.items():
            if point.vds0 >= point.vov:
                lines += [f"pair_saturated_ibias_{tag} = true"]
            lines += [f"fc_ibias_{tag}_khz = {_number(fc / 1e3)}",
                      f"vds0_ibias_{tag}_mv = {_number(point.vds0 * 1e3)}",
                      f"window_ibias_{tag} = [{_number(window.low)}, {_number(window.high)}]"]
        lines.append("")

    lines.append("# every device: model, w and l of one unit in um, units in parallel, stack in series")
    for cell, devices in tables.items():
        for name, entry in devices.items():
            lines += [f"[{cell}.{name}]", f'model = "{entry["model"]}"', f"w = {_number(entry['w'])}",
                      f"l = {_number(entry['l'])}", f"units = {entry['units']}"]
            lines += [f"stack = {entry['stack']}"] if "stack" in entry else []
            lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


def run(design_path, table_path="kit/sky130.toml", out_path=None):
    design = read_design(design_path)
    table = kit.Table.load(table_path)
    result = size(design, table)
    tables = {"gm_ota": devices(design, result), "lpf_bias": bias_devices(design),
              "lpf_biquad": biquad_devices(result)}
    found = None
    if "detector" in design:
        try:
            found = detector_sizing.size(design, table, result)
        except (detector_sizing.DetectorError, RelationError) as error:
            raise ClosureError(f"detector: {error}") from None
        tables["envdet"] = detector_sizing.devices(design, found)
        result["detector"] = found
    text = render(design, table_path, result, tables)
    if found:
        text = text + "\n" + "\n".join(detector_sizing.render(found)).rstrip("\n") + "\n"
    out = Path(out_path or Path(design_path).with_suffix(".sizing.toml"))
    out.write_text(text)
    return out, result


def load(path):
    """The committed sizing, for the renderers and the layout writer."""
    sizing = _read_toml(path, "sizing")
    for key in ("design", "filter", "transconductor", "gm_ota", "lpf_bias", "lpf_biquad"):
        if key not in sizing:
            raise DesignError(f"sizing {path} has no [{key}]")
    return sizing


def corner_of(limits_path, name):
    """A corner of the limits file by name, with its resistor and capacitor corners."""
    limits = _read_toml(limits_path, "limits file")
    for entry in limits.get("corner", []):
        if entry.get("name") == name:
            return _corner(entry, f"corner {name} of {limits_path}")
    raise DesignError(f"limits file {limits_path} has no corner {name!r}")


def predicted_points(design_path, sizing_path, table, corner, currents):
    """boxtune's prediction of the pair's operating point at each tuning current, at one corner.

    The pair, N, the tail ratio and R_T come from the committed sizing, so a patched width reaches the
    prediction; beta, V_T and the sheet resistance come from the kit table at the corner."""
    design = read_design(design_path)
    committed = load(sizing_path)
    cell = committed["gm_ota"]
    for name in ("M1", "RT", "MNP", "MPD", "MP0"):
        if name not in cell:
            raise DesignError(f"sizing {sizing_path} has no [gm_ota.{name}]")
    rt = cell["RT"]
    squares = rt["units"] * rt["l"] / rt["w"]
    sheet, end = table.sheet(corner.res, corner.temp, corner.process)
    rt_ohm = sheet * squares + end * rt["units"]
    core = _core(design, float(cell["M1"]["l"]), rt_ohm, float(committed["filter"]["vcm"]))
    drawn = lambda name: Geometry(float(cell[name]["w"]), float(cell[name]["l"]), int(cell[name]["units"]),
                                  int(cell[name].get("stack", 1)))
    mirrors = dataclasses.replace(core.mirrors, copy=drawn("MNP"), diode=drawn("MPD"))
    core = dataclasses.replace(core, pair=drawn("M1"), tail=drawn("MP0"), mirrors=mirrors,
                               division=float(committed["transconductor"]["division"]),
                               tail_ratio=float(committed["transconductor"]["tail_ratio"]))
    return rt_ohm, [relations.operating_point(table, corner, core, current) for current in currents]
