import re
from dataclasses import dataclass
from pathlib import Path

from . import kit, relations, render, sizing, spice

BUILD = Path("build/offset")
CORNER = "tt"
STEP = 1e-3
TIMEOUT_S = 900
POINTS = ("1khz", "lo", "hi")


class OffsetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Run:
    """One operating point of gm_ota and what each MOS group's threshold does to it."""
    point: str
    ibias: float        # A, set on the mirror's reference
    measured: float     # A, into the bias cell
    gm: float           # S, d i(vout) / d vinp
    vsd_mean: float     # V, V_SD of the pair against the mean of d1 and d2
    vsd_diff: float     # V, V_SD(M1) - V_SD(M2) with no mismatch
    offset: float       # V, i(vout) / Gm with no mismatch
    terms: list         # sizing.Contributor, in the order of the devices

    @property
    def vsd_sigma(self):
        return sizing.mismatch_sigmas(self.terms)[0]

    @property
    def input_sigma(self):
        return sizing.mismatch_sigmas(self.terms)[1]


def devices(committed):
    """The MOS groups of gm_ota by sizing name; resistors and MIM capacitors carry no threshold."""
    found = {}
    for name, entry in committed["gm_ota"].items():
        if entry.get("model") not in kit.MOS:
            continue
        if entry["model"] not in sizing.AVT_MV_UM:
            raise OffsetError(f"gm_ota.{name}: no Pelgrom coefficient for {entry['model']}")
        found[name] = entry
    if not found:
        raise OffsetError("the sizing holds no MOS device of gm_ota")
    return found


def sigma_vt(entry):
    geometry = relations.Geometry(float(entry["w"]), float(entry["l"]), int(entry.get("units", 1)),
                                  int(entry.get("stack", 1)))
    return sizing.sigma_vt(entry["model"], geometry)


def split_gates(cell_text, groups):
    """gm_ota with the gates of every unit of a group on one 0 V source, vs_<name> from gs_<name> to the gate."""
    start = cell_text.find(".subckt gm_ota ")
    end = cell_text.find(".ends gm_ota")
    if start < 0 or end < start:
        raise OffsetError("the rendered cells hold no subcircuit gm_ota")
    by_lower = {name.lower(): name for name in groups}
    gates = {}
    counts = dict.fromkeys(groups, 0)
    lines = []
    for line in cell_text[start:end].split("\n"):
        words = line.split()
        match = re.fullmatch(r"x(.+?)_\d+(?:_\d+)?", words[0]) if words else None
        name = by_lower.get(match[1]) if match else None
        if name is None:
            lines.append(line)
            continue
        if len(words) < 6 or words[5] != f"sky130_fd_pr__{groups[name]['model']}":
            raise OffsetError(f"instance {words[0]} of {name} is not a {groups[name]['model']}: {line.strip()}")
        if gates.setdefault(name, words[2]) != words[2]:
            raise OffsetError(f"the units of {name} have gates on {gates[name]} and {words[2]}")
        words[2] = f"gs_{name.lower()}"
        counts[name] += 1
        lines.append(" ".join(words))

    for name, entry in groups.items():
        expected = int(entry.get("units", 1)) * int(entry.get("stack", 1))
        if counts[name] != expected:
            raise OffsetError(f"gm_ota holds {counts[name]} instances of {name}, not {expected}")

    lines.append("* gate sources of the mismatch steps")
    lines += [f"vs_{name.lower()} gs_{name.lower()} {gates[name]} 0" for name in groups]
    return cell_text[:start] + "\n".join(lines) + "\n" + cell_text[end:]


def deck(committed, sizing_path, corner, ibias, groups=None):
    groups = groups or devices(committed)
    if corner.res != "typ" or corner.cap != "typ":
        raise OffsetError(f"corner {corner.name} moves the passives off typical, which this deck does not model")
    cells = split_gates(render.gm_ota(committed, sizing_path), groups)
    return render.environment().get_template("offset.sp.j2").render(
        sizing_path=sizing_path, corner=corner, ibias=f"{ibias:.6g}", library=spice.library(), cells=cells,
        vcm=f"{committed['filter']['vcm']:g}", source=render.SOURCE, step=f"{STEP * 1e3:g}m",
        names=[name.lower() for name in groups])


def contributors(text, groups, point="", ibias=0.0):
    """Every group's sensitivities from the printed lines of an offset run; a missing or garbled line fails."""
    names = ["ibias", "vsd_mean", "dvsd_nominal", "iout_nominal", "dvsd_input", "iout_input"]
    for name in groups:
        names += [f"dvsd_{name.lower()}", f"iout_{name.lower()}"]
    try:
        found = spice.values(text, names)
    except spice.SpiceError as error:
        raise OffsetError(f"the offset log is incomplete: {error}") from None

    dvsd, iout = found["dvsd_nominal"], found["iout_nominal"]
    gm = (found["iout_input"] - iout) / STEP
    if abs(gm) < 1e-12:
        raise OffsetError(f"the input step moves the output by {gm * STEP:.3g} A only, so Gm is unknown")

    terms = []
    for name, entry in groups.items():
        to_vsd = (found[f"dvsd_{name.lower()}"] - dvsd) / STEP
        to_input = (found[f"iout_{name.lower()}"] - iout) / STEP / gm
        terms.append(sizing.Contributor(name, sigma_vt(entry), to_vsd, to_input))
    return Run(point, ibias, found["ibias"], gm, found["vsd_mean"], dvsd, iout / gm, terms)


def execute(text, folder, timeout=TIMEOUT_S):
    """ngspice on one deck in its own folder, by spice.run with a time limit; returns the log."""
    try:
        return spice.run(text, folder, "offset", timeout)
    except spice.SpiceError as error:
        raise OffsetError(str(error)) from None


def currents(committed, corner_name=CORNER):
    filter_ = committed["filter"]
    return {"1khz": committed["corner"][corner_name]["ibias_1khz_na"] * 1e-9,
            "lo": filter_["ibias_lo_na"] * 1e-9, "hi": filter_["ibias_hi_na"] * 1e-9}


def run(sizing_path, limits_path="signoff/biquad.limits.toml", out=BUILD, points=POINTS):
    committed = sizing.load(sizing_path)
    corner = sizing.corner_of(limits_path, CORNER)
    groups = devices(committed)
    runs = []
    for point in points:
        ibias = currents(committed)[point]
        log = execute(deck(committed, sizing_path, corner, ibias, groups), Path(out) / point)
        runs.append(contributors(log, groups, point, ibias))
    return corner, groups, runs


def summary(item):
    return (f"{item.point}: ibias {item.ibias * 1e9:.4g} nA ({item.measured * 1e9:.4g} nA into the bias cell), "
            f"Gm {abs(item.gm) * 1e9:.4g} nS, V_SD {item.vsd_mean * 1e3:.3f} mV, "
            f"systematic V_SD(M1) - V_SD(M2) {item.vsd_diff * 1e3:.3f} mV and input offset {item.offset * 1e3:.3f} mV, "
            f"one sigma {item.vsd_sigma * 1e3:.3f} mV and {item.input_sigma * 1e3:.2f} mV")


def report(sizing_path, corner, groups, runs):
    lines = ["# Threshold mismatch of gm_ota", "",
             f"Sizing {sizing_path} on the schematic at corner {corner.name} ({corner.process}, {corner.vdd:g} V, "
             f"{corner.temp:g} C), with the output held at the input common mode. Each MOS group's gates are moved "
             f"by {STEP * 1e3:g} mV through a 0 V source in series, one group at a time. The sensitivities are per "
             "volt of threshold, the input offset is i(vout) / Gm (a source in series with inp), and one sigma of "
             "V_T is A_VT / sqrt(W L units stack). Totals are root sums of squares.", "",
             "| run | ibias (nA) | into the bias cell (nA) | Gm (nS) | V_SD (mV) | systematic V_SD(M1) - V_SD(M2) (mV) "
             "| systematic input offset (mV) | sigma V_SD(M1) - V_SD(M2) (mV) | sigma input offset (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for item in runs:
        lines.append(f"| {item.point} | {item.ibias * 1e9:.4g} | {item.measured * 1e9:.4g} | {abs(item.gm) * 1e9:.4g} | "
                     f"{item.vsd_mean * 1e3:.3f} | {item.vsd_diff * 1e3:.3f} | {item.offset * 1e3:.3f} | "
                     f"{item.vsd_sigma * 1e3:.3f} | {item.input_sigma * 1e3:.2f} |")

    first = runs[0]
    order = sorted(range(len(first.terms)), key=lambda index: -abs(first.terms[index].input))
    for item in runs:
        lines += ["", f"## {item.point}, ibias {item.ibias * 1e9:.4g} nA", "",
                  "| device | model | W/L (um) | units x stack | sigma V_T (mV) | dV_SD / dV_T | dV_os / dV_T "
                  "| V_SD(M1) - V_SD(M2) (mV) | input offset (mV) |",
                  "|---|---|---|---|---|---|---|---|---|"]
        for index in order:
            term = item.terms[index]
            entry = groups[term.device]
            lines.append(f"| {term.device} | {entry['model']} | {entry['w']:g}/{entry['l']:g} | "
                         f"{entry.get('units', 1)} x {entry.get('stack', 1)} | {term.sigma_vt * 1e3:.3f} | "
                         f"{term.to_vsd:.4f} | {term.to_input:.3f} | {term.vsd * 1e3:.4f} | {term.input * 1e3:.3f} |")
        lines.append(f"| total | | | | | | | {item.vsd_sigma * 1e3:.4f} | {item.input_sigma * 1e3:.3f} |")
    return "\n".join(lines) + "\n"
