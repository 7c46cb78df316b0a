import csv
import hashlib
import io
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import crossings, render, sizing, spice
from .post import PostError, settle, thd, tune

RUN = Path("build/signoff/biquad")
CONFIG = Path("signoff/biquad.toml")
CROSSINGS = Path("doc/crossings.rst")
BLOCK = Path("doc/lpf_biquad.rst")
SIZING = Path("designs/wurx_lpf.sizing.toml")
OUT = Path("doc/datasheet.rst")

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NEAREST_HEADER = ["row", "limit", "nearest", "figure", "margin"]
PORTS_HEADER = ["port", "direction", "function"]
STRETCH = " (stretch)"

# the post scripts print six significant digits, and the table holds what they printed
PRINTED = 1e-5

# the cut-off of an AC record against the one that the deck measured on the same sweep
RESPONSE_AGREES = 1e-3


class DatasheetError(RuntimeError):
    pass


@dataclass(frozen=True)
class Row(crossings.Row):
    unit: str = ""
    samples: int = 0
    specified: bool = True

    def worst(self, found):
        """The (value, where) nearest a limit or farthest past one."""
        return min(found, key=lambda pair: self.margin(pair[0]))

    @property
    def limits(self):
        """The limits in the words of the sign-off report."""
        return ", ".join(f"at {word} {bar:.7g}" for word, bar in (("least", self.low), ("most", self.high))
                         if bar is not None)

    @property
    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.high is not None:
            return f"at most {self.high:g}{unit}"
        return f"at least {self.low:g}{unit}"


@dataclass(frozen=True)
class Report:
    path: Path
    version: str
    verdict: str
    figures: dict
    items: dict
    notes: list
    inputs: dict


@dataclass(frozen=True)
class Nearest:
    case: str
    value: float
    margin: float


@dataclass(frozen=True)
class Line:
    """One row of the datasheet's table: the worst (value, where) at each corner, in the worst sample and over the
    whole run, the study's nearest crossing, and why a row without figures has none."""
    row: Row
    corners: dict
    sample: tuple
    worst: tuple
    crossing: Nearest
    reason: str = ""

    @property
    def status(self):
        if self.worst is None:
            return "not run"
        value, where = self.worst
        if self.row.margin(value) < 0:
            return f"not met, {number(value)} {self.row.unit} at {where}".replace("  ", " ")
        if self.crossing is not None and self.crossing.margin < 0:
            return f"met, not met at the crossing {self.crossing.case}"
        return "met"


def number(value):
    """Four significant digits, or the whole number where it has more, never in exponent form."""
    digits = math.floor(math.log10(abs(value))) + 1 if value else 1
    return np.format_float_positional(value, precision=max(4, digits), unique=False, fractional=False, trim="-")


def _number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{what} is {text!r}, not a finite number")
    return value


def _post(call, where):
    try:
        return call()
    except (PostError, spice.SpiceError) as error:
        raise DatasheetError(f"{where}: {error}") from None


# specification

def _rows(path, specified, taken):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    rows = []
    for spec in data.get("spec", []):
        name, figure = spec.get("name"), spec.get("figure")
        if not isinstance(name, str) or not isinstance(figure, str) or "." not in figure:
            raise DatasheetError(f"a [[spec]] row of {path} lacks its name or its figure BENCH.NAME")
        if name in taken:
            raise DatasheetError(f"{path} holds the row {name} a second time")
        taken.add(name)
        bars = [spec.get(key) for key in ("min", "max")]
        if bars == [None, None]:
            raise DatasheetError(f"the row {name} of {path} has no limit")
        low, high = [None if bar is None else _number(bar, f"a limit of {name} in {path}") for bar in bars]
        rows.append(Row(name, figure, low, high, stretch=bool(spec.get("stretch", False)), unit=spec.get("unit", ""),
                        samples=int(spec.get("samples", 0)), specified=specified))
    corners = [corner.get("name") for corner in data.get("corner", [])]
    included = data.get("include", [])
    return rows, corners, [included] if isinstance(included, str) else included


def read_rows(config=CONFIG):
    """The rows of the sign-off's configuration, those of the specification (the included limits file) first, and
    the specification's corner names. An included path is taken from the project's root, as the sign-off takes it."""
    taken = set()
    own, corners, included = _rows(config, False, taken)
    if not any(str(path).endswith(".limits.toml") for path in included):
        raise DatasheetError(f"{config} includes no limits file, so it has no specification")
    rows = []
    for path in included:
        found, named, _ = _rows(path, str(path).endswith(".limits.toml"), taken)
        rows += found
        corners += [name for name in named if name not in corners]
    if not any(row.specified for row in rows):
        raise DatasheetError(f"the limits file that {config} includes holds no [[spec]] row")
    if not corners or not all(isinstance(name, str) and name for name in corners):
        raise DatasheetError(f"{config} and the files it includes name no corners")
    return rows + own, corners


# sign-off run

def read_report(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"can't read the report {path}: {error}") from None

    def section(holder, key, kind, name):
        if not isinstance(holder, dict) or not isinstance(holder.get(key), kind):
            raise DatasheetError(f"the report {path} has no section {name}")
        return holder[key]

    version = section(data, "version", str, "version")
    verdict = section(data, "verdict", str, "verdict")
    not_run = section(data, "not_run", list, "not_run")
    figures = section(data, "figures", dict, "figures")
    inputs = section(data, "inputs", dict, "inputs")
    spec = section(section(data, "checks", dict, "checks"), "spec", dict, "checks.spec")
    items = section(spec, "items", list, "checks.spec.items")
    notes = section(spec, "notes", list, "checks.spec.notes")
    if not version.strip() or not verdict.strip():
        raise DatasheetError(f"the report {path} gives no signoff version or verdict")
    if "spec" in not_run:
        raise DatasheetError(f"the run of {path} left out the spec check")
    if not all(isinstance(item, dict) and isinstance(item.get("name"), str) for item in items):
        raise DatasheetError(f"the report {path} holds an item of checks.spec without a name")
    spec_figures = {key: _number(value, f"the figure {key} of {path}") for key, value in figures.items()
                    if key.startswith("spec.")}
    return Report(path, version, verdict, spec_figures, {item["name"]: item for item in items},
                  [str(note) for note in notes], inputs)


def _place(where, corners, row):
    """Whether where names a run that this row can have: a corner, a sample at a corner, or a layout's box."""
    if row.figure.endswith("area_um2"):
        return re.fullmatch(r"the bounding box of \w+", where) is not None
    if row.samples:
        match = re.fullmatch(r"(\w+) sample (\d+)", where)
        return bool(match) and match[1] in corners
    return where in corners


def read_values(path, rows, corners):
    """(value, where) of every run of each row, from the table of values that the sign-off writes."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise DatasheetError(f"can't read the values {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(VALUES_HEADER)}")
    known = {row.name: row for row in rows}
    found = {}
    for index, line in enumerate(lines[1:], 2):
        where_in_file = f"line {index} of {path}"
        if len(line) != len(VALUES_HEADER):
            raise DatasheetError(f"{where_in_file} holds {len(line)} fields, not {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = line
        row = known.get(name)
        if row is None:
            raise DatasheetError(f"{where_in_file} names the row {name}, which the specification lacks")
        value = _number(text, f"{name} at {where} on {where_in_file}")
        if unit != row.unit:
            raise DatasheetError(f"{where_in_file} gives {name} in {unit!r}, the specification in {row.unit!r}")
        if netlist != "layout":
            raise DatasheetError(f"{where_in_file} has {name} at {where} from the {netlist} netlist, not from the "
                                 "extracted layout")
        if not _place(where, corners, row):
            raise DatasheetError(f"{where_in_file} places {name} at {where!r}, which is no run of that row")
        found.setdefault(name, []).append((value, where))
    for row in rows:
        samples = {where for _, where in found.get(row.name, [])}
        if row.samples and samples and len(samples) != row.samples:
            raise DatasheetError(f"{path} holds {row.name} in {len(samples)} samples, not {row.samples}")
    return found


def _judged(report, row):
    """Whether the report finds the row met, and its text, checked against the specification's limits."""
    if row.stretch:
        pattern = re.compile(rf"stretch row {re.escape(row.name)}, ([^:]+): (.*)", re.S)
        matches = [match for match in map(pattern.fullmatch, report.notes) if match]
        if not matches:
            return None, ""
        word, text = matches[0][1], matches[0][2]
        met = {"met": True, "missed": False}.get(word)
    else:
        item = report.items.get(row.name)
        if item is None:
            return None, ""
        text = str(item.get("text", ""))
        met = {"pass": True, "fail": False}.get(item.get("status"))
    limits = re.search(r"\((at (?:least|most) [^()]*)\) at ", text)
    if limits and limits[1] != row.limits:
        raise DatasheetError(f"the report {report.path} judged {row.name} {limits[1]}, and the specification "
                             f"now says {row.limits}")
    return met, text


def judge(rows, corners, values, report, nearest):
    """A line of the table for every row of the configuration, each checked against the report."""
    lines = []
    for row in rows:
        found = values.get(row.name, [])
        key = f"spec.{row.name}"
        met, text = _judged(report, row)
        if not found:
            if key in report.figures:
                raise DatasheetError(f"the report {report.path} has the figure {key}, and the values hold none")
            if met:
                raise DatasheetError(f"the report {report.path} finds {row.name} met without a value")
            reason = text or f"the run has no row {row.name}"
            lines.append(Line(row, {}, None, None, nearest.get(row.name), reason))
            continue

        worst = row.worst(found)
        if key not in report.figures:
            raise DatasheetError(f"the values hold {row.name}, and the report {report.path} has no figure {key}")
        if not math.isclose(report.figures[key], worst[0], rel_tol=1e-9, abs_tol=1e-12):
            raise DatasheetError(f"the report {report.path} gives {key} = {report.figures[key]:.7g}, and the worst "
                                 f"of the values is {worst[0]:.7g}")
        if met is None:
            raise DatasheetError(f"the report {report.path} does not judge the row {row.name}")
        if met != (row.margin(worst[0]) >= 0):
            raise DatasheetError(f"the report {report.path} finds {row.name} {'met' if met else 'not met'} at "
                                 f"{worst[0]:.7g}, against {row.limits}")

        at = {}
        if not row.samples and not row.figure.endswith("area_um2"):
            for corner in corners:
                here = [pair for pair in found if pair[1] == corner]
                at[corner] = row.worst(here) if here else None
        sample = row.worst(found) if row.samples else None
        lines.append(Line(row, at, sample, worst, nearest.get(row.name)))
    return lines


# reStructuredText

def _section(text, title, path):
    """The lines of a section, from below its underline to the next heading."""
    lines = text.split("\n")
    underline = re.compile(r"([=\-~^\"'`#*+])\1+")
    for index in range(len(lines) - 1):
        if lines[index].strip() == title and underline.fullmatch(lines[index + 1].strip()):
            body = []
            for later in range(index + 2, len(lines)):
                if later + 1 < len(lines) and lines[later].strip() and underline.fullmatch(lines[later + 1].strip()) \
                        and len(lines[later + 1].strip()) >= len(lines[later].strip()):
                    break
                body.append(lines[later])
            return body
    raise DatasheetError(f"{path} has no section {title}")


def list_table(lines, what):
    """The rows of the first list-table among lines, its header row first, each as a list of cells."""
    starts = [index for index, line in enumerate(lines) if line.strip() == ".. list-table::"]
    if not starts:
        raise DatasheetError(f"{what} holds no list-table")
    rows = []
    for line in lines[starts[0] + 1:]:
        if not line.strip() or re.match(r"\s+:[\w-]+:", line):
            continue
        if not line.startswith(" "):
            break
        if match := re.fullmatch(r"\s+\* -(?: (.*))?", line):
            rows.append([(match[1] or "").strip()])
        elif (match := re.fullmatch(r"\s+-(?: (.*))?", line)) and rows:
            rows[-1].append((match[1] or "").strip())
        elif rows:
            rows[-1][-1] += " " + line.strip()
        else:
            raise DatasheetError(f"{what} has a line that is no row of its list-table: {line.strip()!r}")
    if len(rows) < 2:
        raise DatasheetError(f"the list-table of {what} has no rows below its header")
    return rows


def read_nearest(path, rows):
    """The study's nearest corner or crossing to each limit, from Crossings, section Nearest each limit."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"can't read the crossings study {path}: {error}") from None
    what = f"the section Nearest each limit of {path}"
    table = list_table(_section(text, "Nearest each limit", path), what)
    if table[0] != NEAREST_HEADER:
        raise DatasheetError(f"{what} has the header {' | '.join(table[0])}, not {' | '.join(NEAREST_HEADER)}")
    known = {row.name: row for row in rows}
    found = {}
    for cells in table[1:]:
        if len(cells) != len(NEAREST_HEADER):
            raise DatasheetError(f"{what} has a row of {len(cells)} cells: {' | '.join(cells)}")
        name, limit, case, figure, margin = cells
        stretch = name.endswith(STRETCH)
        name = name.removesuffix(STRETCH)
        row = known.get(name)
        if row is None:
            raise DatasheetError(f"{what} names the row {name}, which the specification lacks")
        if name in found:
            raise DatasheetError(f"{what} holds the row {name} twice")
        if stretch != row.stretch:
            raise DatasheetError(f"{what} marks {name} as {'a stretch' if stretch else 'a binding'} row, and the "
                                 "specification does not")
        if not re.fullmatch(r"[\w+-]+", case):
            raise DatasheetError(f"{what} gives {name} at {case!r}, which is no corner or crossing")
        _check_limit(row, limit, what)
        value = _number(figure, f"the figure of {name} in {what}")
        margin = _number(margin, f"the margin of {name} in {what}")
        if abs(row.margin(value) - margin) > 1e-3 * (abs(value) + abs(margin)) + 1e-12:
            raise DatasheetError(f"{what} gives {name} a margin of {margin:g} at {value:g}, against {row.limits}")
        found[name] = Nearest(case, value, margin)
    return found


def _check_limit(row, text, what):
    bars = {"least": None, "most": None}
    for part in text.split(" and "):
        match = re.fullmatch(r"at (least|most) (\S+)", part.strip())
        if not match or bars[match[1]] is not None:
            raise DatasheetError(f"{what} gives {row.name} the limit {text!r}, which does not read")
        bars[match[1]] = _number(match[2], f"the limit of {row.name} in {what}")
    for given, bar in ((bars["least"], row.low), (bars["most"], row.high)):
        if (given is None) != (bar is None) or given is not None and not math.isclose(given, bar, rel_tol=PRINTED,
                                                                                      abs_tol=1e-12):
            raise DatasheetError(f"{what} judged {row.name} {text}, and the specification says {row.limits}")


def read_ports(path=BLOCK):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"can't read {path}: {error}") from None
    what = f"the section Ports of {path}"
    table = list_table(_section(text, "Ports", path), what)
    if table[0] != PORTS_HEADER or any(len(cells) != len(PORTS_HEADER) for cells in table):
        raise DatasheetError(f"{what} is not a table of {', '.join(PORTS_HEADER)}")
    return table[1:]


def _table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        out += [f"   * - {cells[0]}", *[f"     - {cell}".rstrip() for cell in cells[1:]]]
    return out + [""]


def _pair(pair):
    return "" if pair is None else f"{number(pair[0])} ({pair[1]})"


def table(lines, corners):
    header = ["row", "limit", *corners, "worst sample", "worst crossing", "worst", "margin", "status"]
    body = []
    for line in lines:
        row = line.row
        cells = [row.name + STRETCH * row.stretch, row.limit_text]
        cells += [("not run" if line.worst is not None and line.corners else "") if line.corners.get(corner) is None
                  else number(line.corners[corner][0]) for corner in corners]
        cells.append(_pair(line.sample))
        cells.append("" if line.crossing is None else f"{number(line.crossing.value)} ({line.crossing.case})")
        cells.append(_pair(line.worst))
        cells.append("" if line.worst is None else number(row.margin(line.worst[0])))
        cells.append(line.status)
        body.append(cells)
    return _table(header, body)


# run folders

def run_folder(runs, bench, where):
    path = Path(runs) / bench / where.replace(" ", "_")
    if not (path / "run.log").is_file():
        raise DatasheetError(f"the run folder {path} holds no run.log")
    return path


def _agrees(rows, values, figure, where, value, source):
    """Fails unless every row that reads the figure there holds the value that the run folder gives."""
    for row in rows:
        if row.figure != figure:
            continue
        here = [found for found, place in values.get(row.name, []) if place == where]
        if here and not any(math.isclose(found, value, rel_tol=PRINTED, abs_tol=1e-9) for found in here):
            raise DatasheetError(f"{source} gives {figure} = {value:.6g} at {where}, and the table of {row.name} "
                                 f"holds {', '.join(f'{found:.6g}' for found in here)} there, so the run folders "
                                 "are not those of the report")


@dataclass(frozen=True)
class Law:
    fc_khz: list
    ibias_na: list
    ends_khz: tuple
    linearity_pct: float

    @property
    def ratio(self):
        """The proportional law that centres the band of the linearity figure, in kHz/nA."""
        ratios = [fc / ibias for fc, ibias in zip(self.fc_khz, self.ibias_na)]
        return (max(ratios) + min(ratios)) / 2


def tuning_law(runs, where, rows, values):
    """The band points, the range ends and the linearity of the tune bench in one run folder."""
    path = run_folder(runs, "tune", where)
    log = (path / "run.log").read_text()
    band = _post(lambda: tune.read_band(log), str(path))
    ((_, linearity),) = _post(lambda: tune.figures(band), str(path))
    ends = _post(lambda: spice.values(log, ["fc_lo_khz", "fc_hi_khz"]), str(path))
    source = f"the tune bench in {path}"
    _agrees(rows, values, "tune.linearity_pct", where, linearity, source)
    _agrees(rows, values, "tune.fc_lo_khz", where, ends["fc_lo_khz"], source)
    _agrees(rows, values, "tune.fc_hi_khz", where, ends["fc_hi_khz"], source)
    return Law(band["fc_khz"], band["ibias_na"], (ends["fc_lo_khz"], ends["fc_hi_khz"]), linearity)


def read_response(path):
    """Frequency and the complex vout of a wrdata record of an AC sweep."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from None
    if data.shape[1] != 3 or data.shape[0] < 10:
        raise DatasheetError(f"{path} does not hold frequency, real and imaginary parts of 10 points or more")
    if not np.all(np.isfinite(data)) or data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise DatasheetError(f"{path} holds a frequency that does not rise from above 0, or a value not finite")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def cutoff_hz(hz, gain_db, reference_hz):
    """Where the gain first falls 3 dB under its value at reference_hz, interpolated in log frequency."""
    reference = np.interp(np.log(reference_hz), np.log(hz), gain_db)
    below = np.flatnonzero((gain_db < reference - 3) & (hz > reference_hz))
    if not below.size:
        raise DatasheetError("the gain never falls 3 dB in the record")
    index = below[0]
    share = (gain_db[index - 1] - (reference - 3)) / (gain_db[index - 1] - gain_db[index])
    return float(np.exp(np.log(hz[index - 1]) + share * (np.log(hz[index]) - np.log(hz[index - 1]))))


def responses(runs, where, law):
    """The AC record at each band end in the tune bench's run folder, as frequency and gain in dB."""
    path = run_folder(runs, "tune", where)
    found = {}
    for response, fc in zip(render.RESPONSES, (law.fc_khz[0], law.fc_khz[-1])):
        hz, vout = read_response(path / response["record"])
        gain = 20 * np.log10(np.maximum(np.abs(vout), 1e-30))
        try:
            measured = cutoff_hz(hz, gain, float(render.TUNE["gain_hz"]))
        except DatasheetError as error:
            raise DatasheetError(f"{path / response['record']}: {error}") from None
        if abs(measured / (fc * 1e3) - 1) > RESPONSE_AGREES:
            raise DatasheetError(f"{path / response['record']} falls 3 dB at {measured:.6g} Hz, and the deck "
                                 f"printed {fc:.6g} kHz at that point")
        found[response["tag"]] = (hz, gain)
    return found


def harmonics(runs, where, rows, values):
    """THD of the sine with fc at the first band end, and its harmonics 2 and up in dB under the fundamental."""
    path = run_folder(runs, "thd", where)
    sine = render.sines()[0]
    record = path / f"thd_{sine['tag']}.txt"
    time, vout, _ = _post(lambda: thd.read_record(record), str(record))
    hz, window = float(sine["hz"]), sine["window"]
    amplitudes = _post(lambda: thd.harmonics(time, vout, hz, window), str(record))
    value = _post(lambda: thd.thd_pct(time, vout, hz, window), str(record))
    _agrees(rows, values, "thd.thd_pct", where, value, f"the record {record}")
    return value, 20 * np.log10(np.maximum(amplitudes[1:], 1e-30) / amplitudes[0])


def enable(runs, where, rows, values):
    """vout against the time after en rises at each settle point, with its final value and settling time."""
    path = run_folder(runs, "settle", where)
    log = (path / "run.log").read_text()
    figures = dict(_post(lambda: settle.figures(path, log, "settle"), str(path)))
    for name, value in figures.items():
        _agrees(rows, values, f"settle.{name}", where, value, f"the settle bench in {path}")
    start = _post(lambda: settle.read_log(log, [render.SETTLE["start"]]), str(path))[render.SETTLE["start"]]
    found = {}
    for point in render.SETTLE["points"]:
        vfinal = _post(lambda: settle.read_log(log, [point["vfinal"]]), str(path))[point["vfinal"]]
        time, vout = _post(lambda: settle.read_record(path / point["record"]), str(path))
        found[point["tag"]] = ((time - start) * 1e6, vout * 1e3, vfinal * 1e3, figures[point["figure"]])
    return found


def sample_places(rows, values):
    """The samples of the row that reads the linearity of the tune bench with mismatch."""
    chosen = [row for row in rows if row.figure == "tune.linearity_pct" and row.samples]
    if not chosen:
        raise DatasheetError("no row of the specification reads tune.linearity_pct in samples")
    places = sorted({where for _, where in values.get(chosen[0].name, [])}, key=lambda where: int(where.split()[-1]))
    if not places:
        raise DatasheetError(f"the run holds no sample of {chosen[0].name}, so the spread of fc/ibias can't be drawn")
    return places


# pictures

def _figure(size=(4.8, 3.2)):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 8, "legend.fontsize": 6.5, "lines.linewidth": 1.0})
    return plt, plt.figure(figsize=size, dpi=100)


def _plain(*scales):
    """Tick labels of log axes as plain numbers."""
    from matplotlib.ticker import FuncFormatter, LogLocator, NullFormatter
    for scale in scales:
        scale.set_major_locator(LogLocator(subs=(1.0, 2.0, 5.0)))
        scale.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
        scale.set_minor_formatter(NullFormatter())


def _save(plt, figure, path):
    from PIL import Image
    figure.tight_layout()
    drawn = io.BytesIO()
    figure.savefig(drawn, format="png", dpi=100)
    plt.close(figure)

    # a palette of 64 colours keeps a picture at about a quarter of its size, small enough to commit
    Image.open(drawn).convert("RGB").quantize(colors=64).save(path, optimize=True)


COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")


def draw_law(laws, span, path):
    plt, figure = _figure()
    axes = figure.add_subplot()
    currents = np.geomspace(*span, 50)
    for (corner, law), colour in zip(laws.items(), COLOURS):
        axes.fill_between(currents, 0.9 * law.ratio * currents, 1.1 * law.ratio * currents, color=colour,
                          alpha=0.12, linewidth=0)
        axes.plot(currents, law.ratio * currents, color=colour, linestyle="--", linewidth=0.8)
        axes.plot(law.ibias_na, law.fc_khz, "o", color=colour, markersize=3,
                  label=f"{corner}, {number(law.linearity_pct)} %")
        axes.plot(span, law.ends_khz, "s", color=colour, markerfacecolor="none", markersize=4)
    axes.set_xscale("log")
    axes.set_yscale("log")
    _plain(axes.xaxis, axes.yaxis)
    axes.set_xlabel("ibias (nA)")
    axes.set_ylabel("fc (kHz)")
    axes.set_title("cut-off against tuning current, law and band of 10 %")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(title="corner, linearity", title_fontsize=6.5)
    _save(plt, figure, path)


def draw_response(found, path):
    plt, figure = _figure()
    axes = figure.add_subplot()
    for (corner, records), colour in zip(found.items(), COLOURS):
        for index, (tag, (hz, gain)) in enumerate(records.items()):
            axes.plot(hz, gain, color=colour, linestyle=("-", "--")[index % 2], label=f"{corner}, fc {tag}Hz")
    axes.set_xscale("log")
    axes.set_xlim(100, 1e6)
    axes.set_ylim(-80, 5)
    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vout / vin (dB)")
    axes.set_title("magnitude response at the 1 and 10 kHz points")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(ncol=2)
    _save(plt, figure, path)


def draw_harmonics(found, sine, path):
    plt, figure = _figure()
    hz = float(sine["hz"])
    axes = figure.add_subplot()
    orders = np.arange(2, thd.HARMONICS + 1)
    width = 0.8 / len(found)
    floor = -140
    for index, ((corner, (value, levels)), colour) in enumerate(zip(found.items(), COLOURS)):
        axes.bar(orders + (index - (len(found) - 1) / 2) * width, np.maximum(levels, floor) - floor, width,
                 bottom=floor, color=colour, label=f"{corner}, THD {number(value)} %")
    axes.set_xticks(orders)
    axes.set_ylim(floor, 0)
    axes.set_xlabel(f"harmonic of {hz:g} Hz")
    axes.set_ylabel("level under the fundamental (dB)")
    axes.set_title(f"harmonics of a {2e3 * render.THD['amplitude_v']:g} mV peak-to-peak sine at {hz:g} Hz, "
                   f"fc {sine['fc_khz']} kHz")
    axes.grid(True, axis="y", linewidth=0.3)
    axes.legend()
    _save(plt, figure, path)


def draw_enable(found, path):
    plt, figure = _figure((6.4, 4.4))
    points = render.SETTLE["points"]
    for column, point in enumerate(points):
        whole = figure.add_subplot(2, len(points), column + 1)
        near = figure.add_subplot(2, len(points), len(points) + column + 1, sharex=whole)
        for (corner, records), colour in zip(found.items(), COLOURS):
            after, vout, vfinal, settled = records[point["tag"]]
            words = "not settled in the run" if settled >= settle.NEVER_US else f"{number(settled)} us"
            whole.plot(after, vout, color=colour, label=f"{corner}, {words}")
            near.plot(after, 100 * (vout / vfinal - 1), color=colour)
        near.axhspan(-100 * settle.BAND, 100 * settle.BAND, color="grey", alpha=0.2, linewidth=0)
        near.set_ylim(-5, 5)
        whole.set_xlim(-20, after[-1])
        whole.set_ylabel("vout (mV)")
        whole.set_title(f"fc {point['khz']} kHz")
        whole.legend(title="corner, settling", title_fontsize=6.5)
        near.set_xlabel("time after en rises (us)")
        near.set_ylabel("from the final value (%)")
        for axes in (whole, near):
            axes.grid(True, linewidth=0.3)
    _save(plt, figure, path)


def draw_samples(laws, corner_law, path):
    plt, figure = _figure()
    axes = figure.add_subplot()
    for index, (where, law) in enumerate(laws.items()):
        ratios = [fc * 1e3 / ibias for fc, ibias in zip(law.fc_khz, law.ibias_na)]
        axes.plot(law.ibias_na, ratios, "-o", color="grey", markersize=2, linewidth=0.6,
                  label="samples" if index == 0 else None)
    ratios = [fc * 1e3 / ibias for fc, ibias in zip(corner_law.fc_khz, corner_law.ibias_na)]
    axes.plot(corner_law.ibias_na, ratios, "-o", color="black", markersize=3, label="tt without mismatch")
    axes.set_xscale("log")
    _plain(axes.xaxis)
    axes.set_xlabel("ibias (nA)")
    axes.set_ylabel("fc / ibias (Hz/nA)")
    axes.set_title(f"fc / ibias over the band in {len(laws)} mismatch samples at tt")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend()
    _save(plt, figure, path)


# provenance

def _git(*words, root=".", raw=False):
    try:
        done = subprocess.run(["git", *words], cwd=root, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise DatasheetError(f"git {' '.join(words)} did not run: {error}") from None
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(words)} failed: {done.stderr.strip()[:200]}")
    # porcelain lines begin with a space, which a strip would take from the first one
    return done.stdout if raw else done.stdout.strip()


def provenance(report, crossings, outputs, root="."):
    """The commit that made the run and the one that last wrote the crossings study. Fails when the work tree has
    changes beside the datasheet's own files, or when a file that the run read has changed since."""
    changed = [line[3:] for line in _git("status", "--porcelain", "--untracked-files=no", root=root, raw=True).split("\n")
               if line.strip()]
    changed = [name for name in changed if Path(name) not in outputs and Path(name).parent not in outputs]
    if changed:
        raise DatasheetError(f"the work tree has uncommitted changes ({', '.join(changed[:5])}), so no commit "
                             "names the run")
    stale = []
    for name, digest in report.inputs.items():
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            stale.append(name)
    if stale:
        raise DatasheetError(f"the run read {', '.join(stale[:5])} in another form than the work tree holds; run "
                             "the sign-off again")
    commit = _git("rev-parse", "--short", "HEAD", root=root)
    study = _git("log", "-1", "--format=%h", "--", str(crossings), root=root)
    if not study:
        raise DatasheetError(f"{crossings} is not committed, so no commit names the crossings study")
    return commit, study


# the page

TIME_UNITS = {"m": "ms", "u": "us", "n": "ns"}


def time_text(value):
    """A bench's time in SPICE's notation, such as 50u, written with its unit for the page."""
    match = re.fullmatch(r"(\d+(?:\.\d+)?)([mun])", str(value).strip())
    if not match:
        raise DatasheetError(f"the bench's time {value!r} is not a number with one of the suffixes m, u or n")
    return f"{match.group(1)} {TIME_UNITS[match.group(2)]}"


@dataclass(frozen=True)
class Run:
    commit: str
    study: str
    version: str
    verdict: str


def document(lines, corners, ports, run, span, pictures, names):
    label = f"signoff {run.version} on commit {run.commit}"
    out = [".. generated by boxtune datasheet from the sign-off run; do not edit", "",
           "lpf_biquad datasheet", "====================", "",
           "``lpf_biquad`` is a second-order Butterworth low-pass filter on sky130 whose cut-off follows the tuning "
           "current at ``ibias`` in proportion, over 1 to 10 kHz, from a 1.4 V supply. The tuning range of the "
           f"datasheet is {span[0]:.4g} to {span[1]:.4g} nA.", "",
           f"Every figure and picture on this page comes from one sign-off run, ``signoff run "
           f"signoff/biquad.toml`` with signoff {run.version} on commit {run.commit}, on the netlists extracted from "
           f"the layout, and that run's verdict was {run.verdict}. ``boxtune datasheet`` wrote this page and its "
           "pictures from the run's report, its table of values and the records that its benches left in their run "
           "folders. After a sign-off run on a clean work tree, ``python3 -m boxtune.cli datasheet`` makes them "
           "again.", "",
           "Pins", "----", "",
           "The pins are those of lpf_biquad, section Ports.", ""]
    out += _table(PORTS_HEADER, ports)
    out += ["Specification", "-------------", "",
            f"The table holds every row of the specification with the figures of the run ({label}). A figure is the "
            "worst of its runs as judged against the row's limit, that is the greatest for a maximum, the least for "
            "a minimum, and the one nearest either limit for a range. The corner columns hold the worst at each "
            f"corner ({', '.join(corners)}), and a row with mismatch runs only in its samples at tt. The worst "
            "column names the run that gave the row's figure, and the margin is its distance inside the limit, in "
            "the row's unit, negative past it. The worst crossing is the corner or crossing nearest the limit in "
            f"Crossings, section Nearest each limit, as committed at {run.study}, and rows that the study does not "
            "judge have none. A stretch row gates nothing.", ""]
    out += table([line for line in lines if line.row.specified], corners)
    own = [line for line in lines if not line.row.specified]
    if own:
        out += ["The configuration of the sign-off adds rows of the project's own, with the same columns.", ""]
        out += table(own, corners)
    out += [f"A settling time of {settle.NEVER_US:g} us stands for an output that is not within its band by the end "
            f"of the run. The settling figures are for ``en`` raised {time_text(render.SETTLE['edge'])} after a start "
            "from 0 V with ``en`` low. A block that is enabled after it has run, or after it has been disabled for "
            "long, starts with the common source ``s`` of each pair near vdd and settles later (lpf_biquad, section "
            "Enable and power-up).", ""]
    missing = [line for line in lines if line.worst is None]
    if missing:
        out += ["The run gave no figure for these rows.", ""]
        out += _table(["row", "reason"], [[line.row.name, line.reason] for line in missing])

    captions = {
        "law": ("Tuning law", f"Cut-off against tuning current at {names['corners']}, at the band points from 1 to "
                "10 kHz (dots) and at the ends of the tuning range (squares), with each corner's proportional law "
                "(dashed) and its band of 10 %. The legend gives the linearity figure of each corner."),
        "response": ("Frequency response", f"Magnitude of vout over vin at {names['corners']}, with the tuning "
                     "current set for 1 kHz (solid) and for 10 kHz (dashed), from the tune bench's AC sweep."),
        "harmonics": ("Distortion", f"Harmonics of vout in the thd bench at {names['corners']}, with fc at 1 kHz "
                      "and a sine at 0.2 fc, over the window from which the post script takes THD."),
        "enable": ("Enable", f"vout after en rises at {names['corners']}, with fc at 10 and at 1 kHz, and the band "
                   "of 1 % around each final value. The legend gives each settling time."),
        "samples": ("Mismatch", f"fc / ibias at the band points of {names['samples']} mismatch samples at tt, and "
                    "at tt without mismatch."),
    }
    for key, (title, caption) in captions.items():
        out += [title, "-" * len(title), "", f".. figure:: {pictures[key]}", "", f"   {caption} Run: {label}.", ""]
    return "\n".join(out).rstrip("\n") + "\n"


def build(run=RUN, config=CONFIG, crossings=CROSSINGS, block=BLOCK, sizing_path=SIZING, out=OUT, revision=None):
    """Reads the sign-off run and writes the page and its pictures. revision, the commits of the run and of the
    crossings study, stands in for the checks of the work tree when given."""
    run, out = Path(run), Path(out)
    rows, corners = read_rows(config)
    report = read_report(run / "report.json")
    values = read_values(run / "spec" / "values.csv", rows, corners)
    nearest = read_nearest(crossings, rows)
    lines = judge(rows, corners, values, report, nearest)
    ports = read_ports(block)
    try:
        filter_ = sizing.load(sizing_path)["filter"]
        span = (float(filter_["ibias_lo_na"]), float(filter_["ibias_hi_na"]))
    except (OSError, KeyError, TypeError, ValueError, sizing.DesignError) as error:
        raise DatasheetError(f"no tuning range in {sizing_path}: {error}") from None

    runs = run / "spec"
    laws = {corner: tuning_law(runs, corner, rows, values) for corner in corners}
    found_responses = {corner: responses(runs, corner, laws[corner]) for corner in corners}
    found_harmonics = {corner: harmonics(runs, corner, rows, values) for corner in corners}
    found_enable = {corner: enable(runs, corner, rows, values) for corner in corners}
    samples = {where: tuning_law(runs, where, rows, values) for where in sample_places(rows, values)}

    outputs = {out, out.with_suffix("")}
    commit, study = revision or provenance(report, crossings, outputs)
    folder = out.with_suffix("")
    folder.mkdir(parents=True, exist_ok=True)
    pictures = {key: folder / f"{key}.png" for key in ("law", "response", "harmonics", "enable", "samples")}
    draw_law(laws, span, pictures["law"])
    draw_response(found_responses, pictures["response"])
    draw_harmonics(found_harmonics, render.sines()[0], pictures["harmonics"])
    draw_enable(found_enable, pictures["enable"])
    corner = "tt" if "tt" in laws else corners[0]
    draw_samples(samples, laws[corner], pictures["samples"])

    names = {"corners": " and ".join([", ".join(corners[:-1]), corners[-1]] if len(corners) > 1 else corners),
             "samples": len(samples)}
    relative = {key: path.relative_to(out.parent).as_posix() for key, path in pictures.items()}
    text = document(lines, corners, ports, Run(commit, study, report.version, report.verdict), span, relative,
                    names)
    out.write_text(text)
    return out, lines, [*pictures.values()]
