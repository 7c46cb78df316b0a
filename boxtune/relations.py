import math
from dataclasses import dataclass

from . import kit

PFET = "pfet_01v8_lvt"
NFET = "nfet_01v8_lvt"
THERMAL_VOLTAGE_27C = 0.025852
BISECTIONS = 60
MIRROR_STEPS = 4

# gate capacitance per area of the 1.8 V devices (4.1 nm oxide), for the pole estimates of the compensation;
# in weak and moderate inversion C_gg is about half of Cox W L (nfet_01v8_lvt W 2 L 8 at 1 to 30 nA, tt)
COX_F_UM2 = 8.4e-15
WEAK_GATE_FRACTION = 0.5


class ClosureError(ValueError):
    """A design that cannot close, with the constraint and the corner in the message."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Geometry:
    w: float
    l: float
    units: int = 1
    stack: int = 1

    @property
    def squares(self):
        return self.units * self.w / (self.l * self.stack)

    @property
    def area(self):
        return self.units * self.stack * self.w * self.l


@dataclass(frozen=True)
class Core:
    """What the relations need of one transconductor."""
    pair: Geometry
    tail: Geometry          # M0, I_0 + I_T
    tia_load: Geometry      # one PMOS source of the TIA
    tia_input: Geometry     # one TIA input (MA)
    output_sink: Geometry   # M6
    tia_tail: Geometry      # TIA tail sink
    rt_ohm: float
    tail_ratio: float       # I_0 / ibias
    division: float         # N
    tia_load_ratio: float = 1.25   # I_b / ibias
    tia_tail_ratio: float = 4.0    # TIA tail / ibias, I_a = tail / 4
    it_mirror: Geometry = Geometry(1.0, 8.0)   # MND, MNT and the cascode MNTK
    output_sink_device: str = NFET
    mirrors: "Mirrors | None" = None
    vcm: "float | None" = None     # the input and output level; None keeps the pair at tail_ratio ibias


@dataclass(frozen=True)
class Mirrors:
    """The copies that set the pair's current and carry it to the output, as the kit table's mirrors hold them:
    ibias in the diode MND (reference), the stack MNP over vbp (copy), the stack MPD (diode) into MP0 (the core's
    tail), and the conveyor M3 against its output copy M6, one unit each of conveyor."""
    reference: Geometry
    copy: Geometry
    diode: Geometry
    conveyor: Geometry
    conveyor_device: str


def butterworth_caps(c2_pf):
    return 2.0 * c2_pf, c2_pf


def gm_for_fc(fc_hz, c1_f, c2_f):
    """Gm of both transconductors that puts the pole, and so fc of the Butterworth biquad, at fc_hz."""
    return 2.0 * math.pi * fc_hz * math.sqrt(c1_f * c2_f)


def thermal_voltage(temp_c):
    return THERMAL_VOLTAGE_27C * (temp_c + 273.15) / 300.15


def width(table, device, geometry):
    """The device's own width where the kit table holds it, else the table's first width."""
    return geometry.w if table.holds(device, geometry.w) else None


def saturation_voltage(table, device, corner, geometry, current):
    """V_DS,sat from gm/I_D, never under 3 kT/q, where a weak-inversion device carries 95 % of its current.

    A hot low-threshold pfet carries a few nA per square at V_GS = 0, so the lowest tuning currents lie below
    the table; such a device is in deep weak inversion, and its V_DS,sat is the floor."""
    floor = 3.0 * thermal_voltage(corner.temp)
    density = current / geometry.squares
    try:
        gm_id = table.gm_id_sat(device, corner.process, corner.temp, geometry.l, density,
                                width(table, device, geometry))
    except kit.Unreached:
        return floor
    return max(2.0 / gm_id, floor)


def gm_per_current(table, corner, device, geometry, current):
    """gm / I_D in saturation at the device's current density.

    A hot low-threshold device may carry less per square than V_GS = 0 gives; it is then deep in weak inversion,
    and the table's weak-inversion plateau stands for it."""
    held = width(table, device, geometry)
    try:
        return table.gm_id_sat(device, corner.process, corner.temp, geometry.l, current / geometry.squares, held)
    except kit.Unreached:
        return table.gm_id_weak(device, corner.process, corner.temp, geometry.l, held)


def rt_at(table, corner, rt_typ_ohm, rt_squares, rt_segments):
    """R_T at a corner, from the squares and segment ends that give rt_typ_ohm at 27 C."""
    sheet, end = table.sheet(corner.res, corner.temp, corner.process)
    return sheet * rt_squares + end * rt_segments


@dataclass(frozen=True)
class Point:
    ibias: float
    vds0: float
    density: float
    beta: float       # A/V^2 of one device of the pair
    gm: float         # S
    vsg: float        # pair |V_GS|, that is |V_T1| + V_ov
    vt: float
    vov: float        # by the relation I_0 / (2 beta V_DS0) + V_DS0 / 2
    pair_current: float = 0.0   # I_0 - I_T, both devices
    copy_gain: float = 1.0      # output copy over conveyor


def copied(table, corner, device, unit, diode_stack, copy, diode_current, vds):
    """The current of a copy of a diode of diode_stack units in series, both of the unit's W and L, with the copy's
    drain at vds, by the kit table's mirror at the diode's density."""
    density = diode_current * unit.l * diode_stack / unit.w
    # the searches for a tuning current pass through points far off the range, where the pair's source comes near
    # vdd: there the copy is read at the grid's end
    vds = min(max(vds, table.copy_vds[0]), table.copy_vds[-1])
    ratio = table.copy_ratio(device, corner.process, corner.temp, unit.w, unit.l, diode_stack, copy.stack, density, vds)
    return ratio * density * copy.squares


def pair_current(table, corner, core, ibias, vs):
    """I_0 - I_T from the mirrors of ibias: MND into the stack MNP, whose drain sits at vdd less the V_SG of the
    stack MPD, and MPD into MP0, whose drain is the pair's source vs.

    Neither ratio is the drawn one: the upper units of a stack sit off the rail that holds their body, and each
    copy's drain sits away from its diode's, which the kit table's mirrors hold (the stack MPD carries 16 to 25 %
    more than a quarter of one unit at the same V_SG)."""
    mirrors = core.mirrors
    unit_n = Geometry(mirrors.reference.w, mirrors.reference.l)
    unit_p = Geometry(mirrors.diode.w, mirrors.diode.l)
    vgs_held = table.vds_grid[-1]
    guess = ibias * mirrors.copy.squares / mirrors.reference.squares
    try:
        vsg_diode = table.vgs(PFET, corner.process, corner.temp, unit_p.l, guess / mirrors.diode.squares, vgs_held,
                              width(table, PFET, unit_p))
    except kit.KitError:
        # a hot low-threshold diode that carries this much below V_SG = 0, where the table ends
        vsg_diode = 0.0
    vbp_copy = copied(table, corner, NFET, unit_n, mirrors.reference.stack, mirrors.copy, ibias,
                      corner.vdd - vsg_diode)
    tail = copied(table, corner, PFET, unit_p, mirrors.diode.stack, core.tail, vbp_copy, corner.vdd - vs)
    return tail - ibias


def copy_gain(table, corner, core, current, vsg, vds0):
    """The output copy M6 over its conveyor M3 at one conveyor current: M3's drain is the pair's drain,
    vcm + V_SG - V_DS0, and M6's is the output at vcm, where M5K holds M5 as well."""
    mirrors = core.mirrors
    unit = Geometry(mirrors.conveyor.w, mirrors.conveyor.l)
    density = current / mirrors.conveyor.squares
    ratio = lambda vds: table.copy_ratio(mirrors.conveyor_device, corner.process, corner.temp, unit.w, unit.l, 1, 1,
                                         density, vds)
    return ratio(core.vcm) / ratio(core.vcm + vsg - vds0)


def operating_point(table, corner, core, ibias, rt_ohm=None):
    """The pair at one tuning current: Gm = beta1 V_DS0 / N with beta1 at the pair's density and V_SD.

    With the design's mirrors and level (core.vcm), the pair carries what the mirrors copy and Gm carries the
    output copies' gain over the conveyors; the pair's source vs = vcm + V_SG follows its current, so the
    two are taken together in MIRROR_STEPS steps."""
    rt = core.rt_ohm if rt_ohm is None else rt_ohm
    vds0 = rt * ibias
    current = core.tail_ratio * ibias / 2.0
    gain = 1.0
    modelled = core.vcm is not None and core.mirrors is not None
    for _ in range(MIRROR_STEPS if modelled else 1):
        density = current / core.pair.squares
        vsg = table.vgs(PFET, corner.process, corner.temp, core.pair.l, density, vds0)
        if modelled:
            current = pair_current(table, corner, core, ibias, core.vcm + vsg) / 2.0
    density = current / core.pair.squares
    beta = table.beta(PFET, corner.process, corner.temp, core.pair.l, density, vds0) * core.pair.squares
    vsg = table.vgs(PFET, corner.process, corner.temp, core.pair.l, density, vds0)
    vt = table.vt(PFET, corner.process, corner.temp, core.pair.l)
    vov = current / (beta * vds0) + vds0 / 2.0
    if modelled:
        gain = copy_gain(table, corner, core, current / core.division, vsg, vds0)
    return Point(ibias, vds0, density, beta, beta * vds0 / core.division * gain, vsg, vt, vov, current * 2.0, gain)


def ibias_span(table, core, rt_ohm):
    """Tuning currents that keep V_DS0 inside the kit table."""
    return table.vds_grid[0] / rt_ohm * 1.0001, table.vds_grid[-1] / rt_ohm * 0.9999


def ibias_for_gm(table, corner, core, gm_target, rt_ohm):
    """Bisection of log ibias to the wanted Gm; Gm rises with ibias."""
    low, high = ibias_span(table, core, rt_ohm)
    if operating_point(table, corner, core, high, rt_ohm).gm < gm_target:
        raise ClosureError(f"range: Gm {gm_target * 1e9:.1f} nS needs V_DS0 above {table.vds_grid[-1]:g} V "
                           f"at {corner.name}")
    if operating_point(table, corner, core, low, rt_ohm).gm > gm_target:
        raise ClosureError(f"range: Gm {gm_target * 1e9:.1f} nS needs V_DS0 below {table.vds_grid[0]:g} V "
                           f"at {corner.name}")
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if operating_point(table, corner, core, middle, rt_ohm).gm < gm_target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass(frozen=True)
class Window:
    low: float
    high: float
    high_tail: float
    high_tia: float
    low_sink: float
    low_tia: float
    low_it: float

    @property
    def width(self):
        return self.high - self.low


def input_window(table, corner, core, point):
    """Instantaneous input range of the transconductor at one operating point."""
    tail_current = (core.tail_ratio + 1.0) * point.ibias
    tail_sat = saturation_voltage(table, PFET, corner, core.tail, tail_current)
    load_current = core.tia_load_ratio * point.ibias
    load_sat = saturation_voltage(table, PFET, corner, core.tia_load, load_current)
    vt_tia = table.vt(NFET, corner.process, corner.temp, core.tia_input.l)
    high_tail = corner.vdd - tail_sat - point.vsg
    high_tia = corner.vdd - load_sat + vt_tia - point.vsg

    sink_current = core.tail_ratio * point.ibias / (2.0 * core.division)
    low_sink = saturation_voltage(table, core.output_sink_device, corner, core.output_sink, sink_current)

    # the TIA inputs sit V_DS0 below s and need V_GS plus the tail's V_DS,sat
    input_current = core.tia_tail_ratio * point.ibias / 4.0
    input_density = input_current / core.tia_input.squares
    vgs_tia = table.vgs(NFET, corner.process, corner.temp, core.tia_input.l, input_density, table.vds_grid[-1],
                        width(table, NFET, core.tia_input))
    tia_tail_sat = saturation_voltage(table, NFET, corner, core.tia_tail, core.tia_tail_ratio * point.ibias)
    low_tia = vgs_tia + tia_tail_sat + point.vds0 - point.vsg

    # r = s - V_DS0 must hold the I_T cascode MNTK in saturation above the diode voltage of MND
    mirror = core.it_mirror
    vgs_diode = table.vgs(NFET, corner.process, corner.temp, mirror.l, point.ibias / mirror.squares,
                          table.vds_grid[-1], width(table, NFET, mirror))
    cascode_sat = saturation_voltage(table, NFET, corner, mirror, point.ibias)
    low_it = vgs_diode + cascode_sat + point.vds0 - point.vsg
    return Window(max(low_sink, low_tia, low_it), min(high_tail, high_tia), high_tail, high_tia, low_sink,
                  low_tia, low_it)


def differential_range(point):
    """v_id,max = 2 (V_ov - V_DS0), from the relation's overdrive."""
    return 2.0 * (point.vov - point.vds0)



def fold_pole(table, corner, core, fold, ibias, device=NFET):
    """Pole of the fold mirror MDA/MNA: gm of the diode over both gates."""
    current = (core.tia_load_ratio - core.tia_tail_ratio / 4.0) * ibias
    gm = current * table.gm_id_sat(device, corner.process, corner.temp, fold.l, current / fold.squares,
                                   width(table, device, fold))
    return gm / (2.0 * math.pi * 2.0 * WEAK_GATE_FRACTION * COX_F_UM2 * fold.area)


def tia_input_gm(table, corner, core, ibias):
    current = core.tia_tail_ratio * ibias / 4.0
    return current * table.gm_id_sat(NFET, corner.process, corner.temp, core.tia_input.l,
                                     current / core.tia_input.squares, width(table, NFET, core.tia_input))


def miller_capacitance(table, corner, core, fold, ibias, ratio, device=NFET):
    """C_c that puts the Miller crossover gm_in / C_c a factor ratio below the fold-mirror pole.

    Above V_DS0 = n kT/q the conveyor gain g_m3 / g_ds of the pair exceeds one and the differential loop
    crosses over at gm_in / C_c. The only pole of the loop that scales with ibias below that is the fold
    mirror's, which carries I_b - I_a, so its ratio to the crossover is the same over the tuning range."""
    pole = fold_pole(table, corner, core, fold, ibias, device)
    return ratio * tia_input_gm(table, corner, core, ibias) / (2.0 * math.pi * pole)


def cm_zero(point, core, cs_farad):
    """Zero of the common-mode loop: the gate transconductance of the pair, beta V_DS0 = N Gm, into C_s."""
    return core.division * point.gm / (2.0 * math.pi * cs_farad)
