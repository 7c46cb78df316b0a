import resource
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import kit, render, sizing, spice
from .post import PostError, gm, settle, thd, tune

BUILD = Path("build/crossings")
LIMITS = Path("signoff/biquad.limits.toml")

# the benches of the study, each rendered for lpf_biquad and judged by the rows of the specification that read it
BENCHES = ("tune", "thd", "settle", "gm")
TEXTS = {"tune": render.tune_text, "thd": render.thd_text, "settle": render.settle_text, "gm": render.gm_text}

# figures that the tune deck prints and the study reports, beside the law of its post script
TUNE_PRINTED = ("fc_lo_khz", "fc_hi_khz", "ibias_1khz_na", "ibias_10khz_na", "gain_db", "idd_ua", "notch_db")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row:
    """A row of the specification: its figure BENCH.NAME and its limits, either of which may be None."""
    name: str
    figure: str
    low: float = None
    high: float = None
    stretch: bool = False

    def margin(self, value):
        """How far value lies inside the nearer limit, in the row's unit; negative past it."""
        margins = [value - self.low] if self.low is not None else []
        margins += [self.high - value] if self.high is not None else []
        return min(margins)

    def worst(self, values):
        """The value nearest to a limit or farthest past one."""
        if not values:
            raise CrossingError(f"no value of {self.figure} to judge {self.name} by")
        return min(values, key=self.margin)


def read_rows(limits_path=LIMITS, benches=BENCHES):
    """The rows of the specification whose figures the study's benches print, without the mismatch rows, since
    the crossings run without mismatch."""
    path = Path(limits_path)
    try:
        specs = tomllib.loads(path.read_text())["spec"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise CrossingError(f"no rows in {path}: {error}") from None
    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        if bench not in benches or "samples" in spec:
            continue
        if "min" not in spec and "max" not in spec:
            raise CrossingError(f"the row {spec['name']} of {path} has no limit")
        rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"), spec.get("stretch", False)))
    if not rows:
        raise CrossingError(f"{path} holds no row of the benches {', '.join(benches)}")
    return rows


@dataclass(frozen=True)
class Crossing:
    """The figures of one corner or crossing: BENCH.NAME to the values printed under that name, in order."""
    name: str
    values: dict

    def value(self, figure):
        found = self.values.get(figure)
        if not found:
            raise CrossingError(f"{self.name} holds no value of {figure}")
        return found

    def worst(self, row):
        return row.worst(self.value(row.figure))

    def misses(self, rows):
        """The binding rows that a value of this crossing lies past."""
        return [row.name for row in rows if not row.stretch and row.margin(self.worst(row)) < 0]


def deck(cells, bench, corner):
    """A bench of lpf_biquad at one corner with its own resistor and capacitor corners, which signoff ties."""
    title, body = bench.split("\n", 1)
    lines = [f"{title} at {corner.name}", *spice.header(corner.process, corner.temp, corner.res, corner.cap),
             f".param vdd={corner.vdd:g}", cells, body]
    return "\n".join(lines)


def figures(bench, folder, log):
    """BENCH.NAME to its values from one run's folder and log, by the bench's own post script."""
    try:
        if bench == "tune":
            found = spice.printed(log, TUNE_PRINTED)
            found["linearity_pct"] = [value for _, value in tune.figures(tune.read_band(log))]
        elif bench == "thd":
            found = {}
            for name, value in thd.figures(Path(folder), log):
                found.setdefault(name, []).append(value)
        elif bench == "settle":
            found = spice.printed(log, ("idd_off_na",))
            for name, value in settle.figures(Path(folder), log, "settle"):
                found.setdefault(name, []).append(value)
        else:
            raise CrossingError(f"no bench {bench} in the study")
    except (PostError, spice.SpiceError) as error:
        raise CrossingError(f"{bench} in {folder}: {error}") from None
    return {f"{bench}.{name}": [float(value) for value in values] for name, values in found.items()}


def gm_figures(folder, log, corner, design_path, sizing_path):
    """The error of boxtune's Gm at each tuning point, as the gm bench's post script gives it at the sign-off's
    corners, here at the corner or crossing of the run."""
    try:
        points = gm.read_points(log)
        table = kit.Table.load(gm.TABLE)
        _, predicted = sizing.predicted_points(design_path, sizing_path, table, corner,
                                               [point["ibias_na"] * 1e-9 for point in points])
        errors = [gm.error_pct(prediction.gm * 1e9, point["gm_ns"]) for point, prediction in zip(points, predicted)]
    except (PostError, spice.SpiceError, kit.KitError, sizing.DesignError) as error:
        raise CrossingError(f"gm in {folder}: {error}") from None
    return {"gm.error_pct": errors}


def select(corners, names):
    if not names:
        return corners
    known = {corner.name for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CrossingError(f"the design holds no corner or crossing {', '.join(unknown)}")
    return [corner for corner in corners if corner.name in names]


def read_netlist(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise CrossingError(f"the netlist {path} is missing; signoff extract writes it")
    cells = path.read_text()
    if ".subckt lpf_biquad " not in cells:
        raise CrossingError(f"{path} holds no subcircuit lpf_biquad")
    return cells


def read_leaves(netlist):
    """lpf_bias and gm_ota from the folder of the block's extracted netlist."""
    texts = []
    for name in ("lpf_bias", "gm_ota"):
        path = Path(netlist).parent / f"{name}.spice"
        if not path.is_file():
            raise CrossingError(f"the netlist {path} is missing beside {netlist}; the gm bench needs it")
        text = path.read_text()
        if f".subckt {name} " not in text:
            raise CrossingError(f"{path} holds no subcircuit {name}")
        texts.append(text)
    return "\n".join(texts)


def run(sizing_path, design_path="designs/wurx_lpf.toml", jobs=2, names=None, netlist=None, benches=BENCHES,
        out=BUILD):
    """Every bench at every selected corner and crossing, one run folder and one ngspice thread each. Returns the
    crossings in the design file's order and the CPU time of the simulations in seconds."""
    unknown = [bench for bench in benches if bench not in TEXTS]
    if unknown:
        raise CrossingError(f"no bench {', '.join(unknown)} in the study")
    committed = sizing.load(sizing_path)
    design = sizing.read_design(design_path)
    corners = select(design["_corners"] + design["_crossings"], names)
    cells = read_netlist(netlist) if netlist else render.lpf_biquad(committed, sizing_path)
    # the gm bench takes the transconductor and the bias cell, extracted apart beside the block's netlist
    leaves = read_leaves(netlist) if netlist and "gm" in benches else cells
    texts = {bench: TEXTS[bench](committed, sizing_path) for bench in benches}

    def one(job):
        corner, bench = job
        folder = Path(out) / corner.name / bench
        try:
            log = spice.run(deck(leaves if bench == "gm" else cells, texts[bench], corner), folder)
        except spice.SpiceError as error:
            raise CrossingError(f"{bench} at {corner.name}: {error}") from None
        if bench == "gm":
            return corner.name, gm_figures(folder, log, corner, design_path, sizing_path)
        return corner.name, figures(bench, folder, log)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    jobs_list = [(corner, bench) for corner in corners for bench in benches]
    found = {corner.name: {} for corner in corners}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, values in pool.map(one, jobs_list):
            found[name].update(values)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return [Crossing(corner.name, found[corner.name]) for corner in corners], cpu


def nearest(crossings, rows):
    """For each row, the crossing whose worst value lies nearest its limit (or farthest past it), its value and its
    margin."""
    if not crossings:
        raise CrossingError("no crossing to judge")
    found = []
    for row in rows:
        case = min(crossings, key=lambda crossing: row.margin(crossing.worst(row)))
        value = case.worst(row)
        found.append((row, case.name, value, row.margin(value)))
    return found


def _table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for index, cells in enumerate([header, *lines]):
        out += [f"   * - {cells[0]}", *[f"     - {cell}" for cell in cells[1:]]]
    return out + [""]


def _limit_text(row):
    parts = ([f"at least {row.low:g}"] if row.low is not None else []) + (
        [f"at most {row.high:g}"] if row.high is not None else [])
    return " and ".join(parts)


def report(crossings, rows, committed, command, netlist=None, cpu=None):
    """doc/crossings.rst: every row of the study at every corner and crossing, the crossing nearest each limit, and
    the misses."""
    filter_ = committed["filter"]
    low, high = float(filter_["ibias_lo_na"]), float(filter_["ibias_hi_na"])
    where = (f"the extracted netlist ``{netlist}``, which ``signoff extract signoff/biquad.toml lpf_biquad`` writes"
             if netlist else "the schematic netlists of the committed sizing")
    lines = [".. generated by boxtune crossings; do not edit", "", "Crossings", "=========", "",
             "The tune, thd and settle benches of lpf_biquad and the gm bench of gm_ota at every corner and crossing "
             f"of the design file, each with its own resistor and capacitor corners, on {where}"
             + (" (the gm bench on the extracted gm_ota and lpf_bias beside it)" if netlist else "")
             + f", without mismatch. Run: ``{command}``"
             + (f", {cpu / 60:.1f} CPU minutes of ngspice" if cpu is not None else "") + ". Each figure is the "
             "bench's own, read by its post script, and a miss names the row of the specification whose limit the "
             "crossing does not reach, judged against the limit itself.", ""]

    def worst(crossing, figure):
        judged = [row for row in rows if row.figure == figure]
        return crossing.worst(judged[0]) if judged else max(crossing.value(figure))

    lines += ["Tuning", "------", "",
              f"The datasheet's range is {low:.4g} to {high:.4g} nA. The tuning current for 1 kHz is given with its "
              "ratio to ibias,lo, and that for 10 kHz with the ratio of ibias,hi to it, so a ratio above 1 is room "
              "left in the range. DC gain is the worst of the nine band points, and the notch the shallowest.", ""]
    tuning = []
    for crossing in crossings:
        lo1 = crossing.value("tune.ibias_1khz_na")[0]
        hi10 = crossing.value("tune.ibias_10khz_na")[0]
        tuning.append([crossing.name, f"{crossing.value('tune.fc_lo_khz')[0]:.3f}",
                       f"{crossing.value('tune.fc_hi_khz')[0]:.2f}", f"{lo1:.3f} ({lo1 / low:.2f})",
                       f"{hi10:.2f} ({high / hi10:.2f})", f"{worst(crossing, 'tune.linearity_pct'):.2f}",
                       f"{worst(crossing, 'tune.gain_db'):.3f}", f"{min(crossing.value('tune.notch_db')):.1f}"])
    lines += _table(["corner", "fc at ibias,lo (kHz)", "fc at ibias,hi (kHz)", "ibias for 1 kHz (nA)",
                     "ibias for 10 kHz (nA)", "linearity (%)", "DC gain (dB)", "notch (dB)"], tuning)

    lines += ["Supply, distortion and enable", "-----------------------------", "",
              "Supply current is the largest of the nine band points, tuning current included. THD is at 0.2 fc "
              "with fc at 1 and at 10 kHz. Settling runs from en rising to vout within 1 % of its final value "
              "(1500 us: not within it by the end of the run), the current with en low and the fall after en falls "
              "are taken at the 10 kHz point.", ""]
    others = []
    for crossing in crossings:
        thd_values = crossing.value("thd.thd_pct")
        others.append([crossing.name, f"{max(crossing.value('tune.idd_ua')):.3f}",
                       " / ".join(f"{value:.3f}" for value in thd_values),
                       f"{crossing.value('settle.settle_us')[0]:.1f}",
                       f"{crossing.value('settle.settle_1khz_us')[0]:.1f}",
                       f"{crossing.value('settle.idd_off_na')[0]:.3f}",
                       f"{crossing.value('settle.disable_us')[0]:.3f}",
                       ", ".join(crossing.misses(rows)) or "none"])
    lines += _table(["corner", "supply (uA)", "THD at 1 / 10 kHz (%)", "settle at 10 kHz (us)",
                     "settle at 1 kHz (us)", "en low (nA)", "disable (us)", "misses"], others)

    lines += ["Nearest each limit", "------------------", "",
              "For every row that the study judges, the corner or crossing whose figure lies nearest the limit, or "
              "farthest past it; a negative margin is a miss. Stretch rows gate nothing and are marked.", ""]
    near = []
    for row, name, value, margin in nearest(crossings, rows):
        near.append([row.name + (" (stretch)" if row.stretch else ""), _limit_text(row), name, f"{value:.4g}",
                     f"{margin:.4g}"])
    lines += _table(["row", "limit", "nearest", "figure", "margin"], near)
    missed = [(crossing.name, name) for crossing in crossings for name in crossing.misses(rows)]
    lines += ["Misses: " + (", ".join(f"``{name}`` at ``{case}``" for case, name in missed) if missed else
                            "none; every binding row holds at every corner and crossing.")]
    return "\n".join(lines) + "\n"
