import hashlib
import json
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from boxtune import cli, datasheet, render, sizing
from boxtune.post import tune

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet.toml"
REPORT = CASES / "datasheet_report.json"
VALUES = CASES / "datasheet_values.csv"
CROSSINGS = CASES / "datasheet_crossings.rst"

MAX = datasheet.Row("row", "bench.figure", high=1.0)
MIN = datasheet.Row("row", "bench.figure", low=1.0)
RANGE = datasheet.Row("row", "bench.figure", low=-0.5, high=0.5)


@pytest.fixture(autouse=True)
def root(monkeypatch):
    # the configuration names its limits file from the project's root, as the sign-off reads it
    monkeypatch.chdir(ROOT)


def judged(values_path=VALUES):
    rows, corners = datasheet.read_rows(CONFIG)
    values = datasheet.read_values(values_path, rows, corners)
    report = datasheet.read_report(REPORT)
    nearest = datasheet.read_nearest(CROSSINGS, rows)
    return datasheet.judge(rows, corners, values, report, nearest), corners


def cells(lines, corners):
    """The generated table as a cell dictionary for each row name."""
    table = datasheet.list_table(datasheet.table(lines, corners), "the generated table")
    return {row[0].removesuffix(datasheet.STRETCH): dict(zip(table[0], row)) for row in table[1:]}


def signoff_folder(tmp_path, report=None, values=None):
    """A sign-off folder with the case's report and values, either replaced by the given text."""
    (tmp_path / "spec").mkdir(parents=True, exist_ok=True)
    (tmp_path / "report.json").write_text(report if report is not None else REPORT.read_text())
    (tmp_path / "spec" / "values.csv").write_text(values if values is not None else VALUES.read_text())
    return tmp_path


def refused(capsys, folder, crossings=CROSSINGS):
    code = cli.main(["datasheet", "--signoff", str(folder), "--config", str(CONFIG), "--crossings", str(crossings),
                     "-o", str(folder / "datasheet.rst")])
    error = capsys.readouterr().err
    assert code == 1 and error.startswith("boxtune datasheet: ")
    assert not (folder / "datasheet.rst").exists()
    return error


# the words of the status column

def test_a_met_a_failed_and_an_unrun_row_say_so():
    lines, corners = judged()
    table = cells(lines, corners)
    assert table["tuning_low"]["status"] == "met"
    assert table["tuning_high"]["status"] == "not met, 14.49 kHz at ff_hot"
    assert table["thd"]["status"] == "not run"
    assert table["enable_settling_1khz"]["status"] == "not met, 1500 us at ff_hot"

    # an unrun row has no figure anywhere, and keeps the report's reason
    assert all(table["thd"][name] == "" for name in ("tt", "ss_cold", "ff_hot", "worst", "margin"))
    (line,) = [line for line in lines if line.row.name == "thd"]
    assert line.reason.startswith("3 of 3 runs gave no value")


def test_each_cell_names_its_run():
    lines, corners = judged()
    table = cells(lines, corners)
    assert table["tuning_low"]["worst"] == "0.5601 (ss_cold)"
    assert table["tuning_low"]["margin"] == "0.4399"
    assert table["tuning_linearity"]["worst sample"] == "5.079 (tt sample 3)"
    assert table["tuning_linearity"]["tt"] == ""
    assert table["tuning_high"]["worst crossing"] == "10.47 (fs_hot_lh)"
    assert table["thd"]["worst crossing"] == ""
    assert table["notch_depth"]["row"] == "notch_depth (stretch)"


@pytest.mark.parametrize("value, text", [(0.5600668, "0.5601"), (-0.330714, "-0.3307"), (1500.0, "1500"),
                                         (47348.959125, "47349"), (0.0763812, "0.07638"), (0.0, "0")])
def test_figures_keep_four_digits_or_every_whole_one(value, text):
    assert datasheet.number(value) == text


@pytest.mark.parametrize("row, inside, past", [(MAX, 1.0, 1.0001), (MIN, 1.0, 0.9999), (RANGE, 0.5, 0.5001),
                                               (RANGE, -0.5, -0.5001)])
def test_a_figure_just_past_a_limit_is_not_met(row, inside, past):
    def status(value):
        return datasheet.Line(row, {}, None, (value, "tt"), None).status

    assert status(inside) == "met"
    assert status(past).startswith("not met")


def test_a_met_row_that_a_crossing_misses_says_so():
    line = datasheet.Line(MAX, {}, None, (0.9, "tt"), datasheet.Nearest("fs_hot_lh", 1.1, -0.1))
    assert line.status == "met, not met at the crossing fs_hot_lh"


# the worst of several figures

@pytest.mark.parametrize("row, values, worst", [
    (MAX, [0.2, 0.7], 0.7), (MAX, [1.3, 0.9], 1.3),
    (MIN, [1.2, 1.7], 1.2), (MIN, [0.8, 1.1], 0.8),
    (RANGE, [-0.4, 0.3], -0.4), (RANGE, [0.45, -0.3], 0.45), (RANGE, [0.6, -0.7], -0.7)])
def test_the_worst_is_judged_against_the_limit_in_either_order(row, values, worst):
    pairs = [(value, f"run {index}") for index, value in enumerate(values)]
    assert row.worst(pairs)[0] == worst
    assert row.worst(pairs[::-1])[0] == worst


def test_the_table_does_not_depend_on_the_order_of_the_values(tmp_path):
    lines = VALUES.read_text().splitlines()
    reversed_values = tmp_path / "values.csv"
    reversed_values.write_text("\n".join([lines[0], *lines[:0:-1]]) + "\n")
    forward, corners = judged()
    backward, _ = judged(reversed_values)
    assert datasheet.table(forward, corners) == datasheet.table(backward, corners)

    # a maximum takes the greatest at a corner, a minimum the least
    table = cells(forward, corners)
    assert table["tuning_high"]["ff_hot"] == "14.49" and table["tuning_low"]["ss_cold"] == "0.5601"
    assert table["dc_gain"]["tt"] == "-0.2661"


# inputs that are missing or garbled

@pytest.mark.parametrize("path", [["version"], ["not_run"], ["figures"], ["inputs"], ["checks", "spec"],
                                  ["checks", "spec", "items"], ["checks", "spec", "notes"]])
def test_a_report_without_a_section_is_refused(tmp_path, capsys, path):
    report = json.loads(REPORT.read_text())
    holder = report
    for key in path[:-1]:
        holder = holder[key]
    del holder[path[-1]]
    error = refused(capsys, signoff_folder(tmp_path, report=json.dumps(report)))
    assert f"no section {'.'.join(path)}" in error


def test_a_missing_report_is_refused(tmp_path, capsys):
    folder = signoff_folder(tmp_path)
    (folder / "report.json").unlink()
    assert "can't read the report" in refused(capsys, folder)


def test_a_run_that_left_out_the_spec_check_is_refused(tmp_path, capsys):
    report = json.loads(REPORT.read_text())
    report["not_run"] = ["spec"]
    assert "left out the spec check" in refused(capsys, signoff_folder(tmp_path, report=json.dumps(report)))


@pytest.mark.parametrize("old, new", [("0.48625", "0.486x25"), ("0.48625", "nan"), ("0.48625", ""),
                                      (",tt,0.48625", ",typical,0.48625"), ("0.48625,kHz", "0.48625,Hz")])
def test_a_garbled_value_is_refused(tmp_path, capsys, old, new):
    text = VALUES.read_text()
    assert text.count(old) == 1
    refused(capsys, signoff_folder(tmp_path, values=text.replace(old, new)))


@pytest.mark.parametrize("figure", ["0.56", None, 0.56])
def test_a_garbled_or_disagreeing_report_figure_is_refused(tmp_path, capsys, figure):
    report = json.loads(REPORT.read_text())
    report["figures"]["spec.tuning_low"] = figure
    refused(capsys, signoff_folder(tmp_path, report=json.dumps(report)))


def test_a_report_that_judges_another_limit_is_refused(tmp_path, capsys):
    report = json.loads(REPORT.read_text())
    item = report["checks"]["spec"]["items"][0]
    item["text"] = item["text"].replace("(at most 1)", "(at most 2)")
    assert "now says at most 1" in refused(capsys, signoff_folder(tmp_path, report=json.dumps(report)))


def test_a_report_whose_verdict_disagrees_with_the_figure_is_refused(tmp_path, capsys):
    report = json.loads(REPORT.read_text())
    report["checks"]["spec"]["items"][1]["status"] = "pass"
    refused(capsys, signoff_folder(tmp_path, report=json.dumps(report)))


# the crossings study

def test_the_nearest_crossings_are_read_with_their_stretch_marks():
    rows, _ = datasheet.read_rows(CONFIG)
    found = datasheet.read_nearest(CROSSINGS, rows)
    assert sorted(found) == ["dc_gain", "notch_depth", "tuning_high", "tuning_linearity_corners", "tuning_low"]
    assert found["tuning_high"] == datasheet.Nearest("fs_hot_lh", 10.47, -4.53)
    assert found["notch_depth"].case == "ff_hot"


@pytest.mark.parametrize("old, new, words", [
    ("Nearest each limit\n", "Nearest the limits\n", "no section Nearest each limit"),
    ("     - nearest\n", "     - corner\n", "has the header"),
    ("     - 10.47\n", "     - 10.4?\n", "not a number"),
    ("     - -4.53\n", "     - 4.53\n", "margin"),
    ("   * - notch_depth (stretch)\n", "   * - notch_depth\n", "binding"),
    ("     - at least 15\n", "     - at least 10\n", "the specification says"),
    ("     - at least -0.5 and at most 0.5\n", "     - between -0.5 and 0.5\n", "does not read"),
    ("   * - tuning_low\n", "   * - tuning_lowest\n", "lacks"),
])
def test_a_missing_or_garbled_crossings_table_is_refused(tmp_path, capsys, old, new, words):
    text = CROSSINGS.read_text()
    assert text.count(old) == 1
    crossings = tmp_path / "crossings.rst"
    crossings.write_text(text.replace(old, new))
    assert words in refused(capsys, signoff_folder(tmp_path / "run"), crossings)


def test_the_table_of_another_section_does_not_stand_in(tmp_path, capsys):
    text = CROSSINGS.read_text()
    start = text.index("Nearest each limit")
    table = text.index(".. list-table::", start)
    crossings = tmp_path / "crossings.rst"
    crossings.write_text(text[:table] + text[text.index("Misses:"):])
    assert "holds no list-table" in refused(capsys, signoff_folder(tmp_path / "run"), crossings)


# the pictures' data against the table

@pytest.fixture
def runs(tmp_path):
    """Run folders of the tune bench, each holding the case's printed lines as its run.log."""
    found = {}
    for line in (CASES / "datasheet_tune.txt").read_text().splitlines()[1:]:
        if line.startswith("run "):
            found[line.split()[1]] = []
        else:
            found[list(found)[-1]].append(line)
    for name, lines in found.items():
        folder = tmp_path / "tune" / name
        folder.mkdir(parents=True)
        (folder / "run.log").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_the_plotted_law_holds_the_figures_of_the_table(runs, tmp_path):
    rows, corners = datasheet.read_rows(CONFIG)
    values = datasheet.read_values(VALUES, rows, corners)
    lines, _ = judged()
    table = cells(lines, corners)
    laws = {corner: datasheet.tuning_law(runs, corner, rows, values) for corner in corners}

    # the end of the range at ibias,lo is the square drawn at each corner
    for corner in corners:
        assert datasheet.number(laws[corner].ends_khz[0]) == table["tuning_low"][corner]
        assert datasheet.number(laws[corner].ends_khz[1]) == table["tuning_high"][corner]
        assert datasheet.number(tune.linearity_pct(laws[corner].fc_khz, laws[corner].ibias_na)) == \
            table["tuning_linearity_corners"][corner]

    # every band point lies in the band of its linearity figure around the dashed law
    for law in laws.values():
        shares = [fc / (law.ratio * ibias) - 1 for fc, ibias in zip(law.fc_khz, law.ibias_na)]
        assert max(map(abs, shares)) == pytest.approx(law.linearity_pct / 100, rel=1e-9)

    picture = tmp_path / "law.png"
    datasheet.draw_law(laws, (3.0651, 117.18), picture)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n" and picture.stat().st_size < 60_000


def test_the_samples_drawn_are_those_of_the_table(runs):
    rows, corners = datasheet.read_rows(CONFIG)
    values = datasheet.read_values(VALUES, rows, corners)
    places = datasheet.sample_places(rows, values)
    assert places == ["tt sample 1", "tt sample 2", "tt sample 3"]
    worst = max(places, key=lambda where: datasheet.tuning_law(runs, where, rows, values).linearity_pct)
    assert worst == "tt sample 3"


def test_a_run_folder_that_disagrees_with_the_table_is_refused(runs):
    rows, corners = datasheet.read_rows(CONFIG)
    values = datasheet.read_values(VALUES, rows, corners)
    values["tuning_low"] = [(0.49, "tt") if where == "tt" else (value, where) for value, where in values["tuning_low"]]
    with pytest.raises(datasheet.DatasheetError, match="not those of the report"):
        datasheet.tuning_law(runs, "tt", rows, values)


def test_a_missing_run_folder_is_refused(runs):
    rows, corners = datasheet.read_rows(CONFIG)
    values = datasheet.read_values(VALUES, rows, corners)
    shutil.rmtree(runs / "tune" / "ss_cold")
    with pytest.raises(datasheet.DatasheetError, match="holds no run.log"):
        datasheet.tuning_law(runs, "ss_cold", rows, values)


def test_a_run_log_with_a_band_point_missing_is_refused(runs):
    rows, corners = datasheet.read_rows(CONFIG)
    values = datasheet.read_values(VALUES, rows, corners)
    log = runs / "tune" / "ff_hot" / "run.log"
    lines = log.read_text().splitlines()
    lines.remove(next(line for line in lines if line.startswith("fc_khz")))
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(datasheet.DatasheetError, match="values of fc_khz"):
        datasheet.tuning_law(runs, "ff_hot", rows, values)


# the AC records of the tune bench

def butterworth(tmp_path, fc=1e3, columns=3):
    hz = np.logspace(0, 7, 701)
    s = 1j * hz / fc
    vout = 0.97 / (1 + np.sqrt(2) * s + s ** 2)
    data = np.column_stack([hz, vout.real, vout.imag] if columns == 3 else [hz, 20 * np.log10(np.abs(vout))])
    path = tmp_path / "response_1k.txt"
    np.savetxt(path, data)
    return path


def test_the_response_falls_3_db_where_the_butterworth_law_puts_it(tmp_path):
    # 3 dB, not 10 log 2, under the gain at 10 Hz
    hz, vout = datasheet.read_response(butterworth(tmp_path))
    expected = 1e3 * (10 ** 0.3 - 1) ** 0.25
    assert datasheet.cutoff_hz(hz, 20 * np.log10(np.abs(vout)), 10.0) == pytest.approx(expected, rel=1e-4)


def test_a_response_without_its_imaginary_part_is_refused(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="real and imaginary"):
        datasheet.read_response(butterworth(tmp_path, columns=2))


def test_a_response_that_never_falls_is_refused():
    hz = np.logspace(0, 3, 301)
    with pytest.raises(datasheet.DatasheetError, match="never falls"):
        datasheet.cutoff_hz(hz, np.zeros_like(hz), 10.0)


# pins and provenance

def test_the_pins_come_from_the_block_document():
    ports = datasheet.read_ports(ROOT / "doc" / "lpf_biquad.rst")
    assert [port[0] for port in ports] == ["vin", "vout", "ibias", "en", "vdd", "vss"]
    assert "open while ``en`` is low" in dict((port[0], port[2]) for port in ports)["ibias"]


def test_the_input_level_of_the_pins_is_the_sizing_level_and_says_where_thd_holds():
    ports = dict((port[0], port[2]) for port in datasheet.read_ports(ROOT / "doc" / "lpf_biquad.rst"))
    level = re.search(r"input common mode of (\d+\.\d+) V", ports["vin"])
    assert level, ports["vin"]
    vcm = sizing.load(ROOT / "designs" / "wurx_lpf.sizing.toml")["filter"]["vcm"]
    assert float(level.group(1)) == pytest.approx(vcm, abs=5e-4)
    assert "THD is met only near that level" in ports["vin"]


def test_a_block_document_without_ports_is_refused(tmp_path):
    path = tmp_path / "block.rst"
    path.write_text((ROOT / "doc" / "lpf_biquad.rst").read_text().replace("Ports\n-----", "Pins\n----"))
    with pytest.raises(datasheet.DatasheetError, match="no section Ports"):
        datasheet.read_ports(path)


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=boxtune maintainers", "-c",
                    "user.email=maintainers@users.noreply.boxtune.example", *words], cwd=folder, check=True,
                   capture_output=True)


def test_the_run_is_named_only_from_a_clean_tree_whose_inputs_it_read(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "crossings.rst").write_text("study\n")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True).stdout.strip()
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    report = datasheet.Report(tmp_path / "report.json", "1.6c", "PASS", {}, {}, [], {"deck.sp": digest})
    outputs = {Path("doc/datasheet.rst"), Path("doc/datasheet")}
    assert datasheet.provenance(report, Path("doc/crossings.rst"), outputs, tmp_path) == (head, head)

    # the datasheet's own files may change, nothing else may
    (tmp_path / "doc" / "datasheet").mkdir()
    (tmp_path / "doc" / "datasheet.rst").write_text("page\n")
    git(tmp_path, "add", "doc")
    assert datasheet.provenance(report, Path("doc/crossings.rst"), outputs, tmp_path)[0] == head
    (tmp_path / "deck.sp").write_text("* another deck\n")
    with pytest.raises(datasheet.DatasheetError, match=r"uncommitted changes \(deck\.sp\)"):
        datasheet.provenance(report, Path("doc/crossings.rst"), outputs, tmp_path)
    git(tmp_path, "commit", "-q", "-am", "second")
    with pytest.raises(datasheet.DatasheetError, match="another form"):
        datasheet.provenance(report, Path("doc/crossings.rst"), outputs, tmp_path)


@pytest.mark.xfail(strict=True, reason="the report lists no hash of the configuration or of signoff/pending, so a "
                                       "change to either committed after the run goes unseen and the later commit "
                                       "is named")
def test_a_pending_list_changed_after_the_run_is_refused(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "crossings.rst").write_text("study\n")
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("biquad:goals:area    not met\n")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "run")
    report = datasheet.Report(tmp_path / "report.json", "1.6c", "OPEN", {}, {}, [], {})
    (tmp_path / "signoff" / "pending").write_text("")
    git(tmp_path, "commit", "-q", "-am", "after the run")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.provenance(report, Path("doc/crossings.rst"), set(), tmp_path)


# the notes under the specification

@pytest.mark.parametrize("value, text", [("50u", "50 us"), ("5m", "5 ms"), ("2.5n", "2.5 ns"), (" 1.5m ", "1.5 ms")])
def test_a_bench_time_is_written_with_its_unit(value, text):
    assert datasheet.time_text(value) == text


@pytest.mark.parametrize("value", ["50", "50us", "", "u50", "fifty", "50k", None])
def test_a_garbled_bench_time_is_refused(value):
    with pytest.raises(datasheet.DatasheetError, match="bench's time"):
        datasheet.time_text(value)


def test_the_notes_give_the_start_that_the_settling_figures_come_from():
    lines, corners = judged()
    ports = datasheet.read_ports(ROOT / "doc" / "lpf_biquad.rst")
    pictures = {key: f"datasheet/{key}.png" for key in ("law", "response", "harmonics", "enable", "samples")}
    text = datasheet.document(lines, corners, ports, datasheet.Run("abc1234", "abc1234", "1.6c", "PASS"),
                              (3.835, 116.5), pictures, {"corners": "tt, ss_cold and ff_hot", "samples": 10})
    edge = datasheet.time_text(render.SETTLE["edge"])
    assert edge == "50 us"
    assert f"The settling figures are for ``en`` raised {edge} after a start from 0 V with ``en`` low." in text
    assert "near vdd and settles later" in text
    # the notes stand under the specification's tables, before the pictures
    assert text.index("settles later") < text.index("Tuning law\n")
