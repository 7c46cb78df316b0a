import dataclasses
from pathlib import Path

import pytest

from boxtune import kit, relations, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "kit" / "sky130.toml"
DESIGN = ROOT / "designs" / "wurx_lpf.toml"
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
RUNS = ROOT / "build" / "kit" / "mirrors"

# one-cell runs against the relations
COPY_LIMIT = 0.02
PAIR_LIMIT = 0.03
CORNERS = {"tt": relations.Corner("tt", "tt", 1.40, 27),
           "ss_cold": relations.Corner("ss_cold", "ss", 1.33, -40, "high", "high"),
           "ff_hot": relations.Corner("ff_hot", "ff", 1.47, 85, "low", "low")}


@pytest.fixture(scope="module")
def table():
    return kit.Table.load(TABLE)


@pytest.fixture(scope="module")
def committed():
    return sizing.load(SIZING)


def agrees(relation, simulated, limit):
    return abs(relation / simulated - 1) <= limit


def design_core(committed, name):
    design = sizing.read_design(DESIGN)
    cell = committed["gm_ota"]
    return sizing._core(design, float(cell["M1"]["l"]), committed["transconductor"]["rt_ohm"],
                        float(committed["filter"]["vcm"]))


def stack(name, drain, gate, rail, units, model):
    nodes = [drain] + [f"{name[1:]}{unit}" for unit in range(1, units)] + [rail]
    return [f"{name}_{unit} {nodes[unit]} {gate} {nodes[unit + 1]} {rail} {model}" for unit in range(units)]


def one_cell(lines, measures, corner, folder):
    names = [measure.split()[1] for measure in measures]
    deck = "\n".join([f"* mirror at {corner.name}", *spice.header(corner.process, corner.temp, corner.res, corner.cap),
                      f"vdd vdd 0 {corner.vdd:g}", *lines, ".control", "set num_threads=1", "op", *measures,
                      *[f"print {name}" for name in names], ".endc", ".end"]) + "\n"
    return spice.values(spice.run(deck, RUNS / folder), names)


def mirror_run(corner, device, unit, diode_stack, copy_stack, current, vds, folder):
    """The copy's current with the diode forced to current and the copy's drain at vds from its rail."""
    model = f"sky130_fd_pr__{device} w={unit.w:g} l={unit.l:g}"
    if kit.MOS[device] == "n":
        lines = [f"iin vdd g {current:.6g}", *stack("xd", "g", "g", "0", diode_stack, model),
                 f"vc c 0 {vds:.6g}", *stack("xc", "c", "g", "0", copy_stack, model)]
        copy = "-i(vc)"
    else:
        lines = [f"iin g 0 {current:.6g}", *stack("xd", "g", "g", "vdd", diode_stack, model),
                 f"vc c 0 {corner.vdd - vds:.6g}", *stack("xc", "c", "g", "vdd", copy_stack, model)]
        copy = "i(vc)"
    return one_cell(lines, [f"let copy = {copy}"], corner, folder)["copy"]


def test_limits_of_the_comparisons():
    assert agrees(1.0199, 1.0, COPY_LIMIT) and agrees(0.9801, 1.0, COPY_LIMIT)
    assert not agrees(1.0201, 1.0, COPY_LIMIT) and not agrees(0.9799, 1.0, COPY_LIMIT)
    assert agrees(1.0, 1.0203, COPY_LIMIT) and not agrees(1.0, 1.0205, COPY_LIMIT)


# MND into the stack MNP, the stack MPD into MP0, a conveyor into its copy
@pytest.mark.parametrize("name", ("tt", "ss_cold", "ff_hot"))
@pytest.mark.parametrize("device, w, l, diode_stack, copy_stack, current, vds", [
    ("nfet_01v8_lvt", 8.0, 4.0, 1, 4, 5e-9, 1.05),
    ("pfet_01v8_lvt", 6.0, 8.0, 4, 1, 1.6e-9, 0.45),
    ("nfet_01v8", 3.0, 4.0, 1, 1, 12e-9, 0.7),
])
def test_copy_matches_a_one_cell_run(table, name, device, w, l, diode_stack, copy_stack, current, vds):
    corner = CORNERS[name]
    unit = relations.Geometry(w, l)
    copy = relations.Geometry(w, l, 1, copy_stack)
    relation = relations.copied(table, corner, device, unit, diode_stack, copy, current, vds)
    simulated = mirror_run(corner, device, unit, diode_stack, copy_stack, current, vds,
                           f"copy_{device}_{diode_stack}_{copy_stack}_{name}")
    drawn = current * diode_stack / copy_stack
    print(f"{device} {diode_stack} to {copy_stack} at {name}: copy {relation * 1e9:.4f} nA against "
          f"{simulated * 1e9:.4f} nA, drawn ratio {drawn * 1e9:.4f} nA")
    assert agrees(relation, simulated, COPY_LIMIT)


@pytest.mark.parametrize("name", ("tt", "ss_cold", "ff_hot"))
@pytest.mark.parametrize("tag", ("1khz", "10khz"))
def test_pair_current_matches_a_one_cell_run(table, committed, name, tag):
    """ibias into MND, the stack MNP over vbp into the stack MPD, and MP0 with its drain at the pair's source."""
    corner = CORNERS[name]
    core = design_core(committed, name)
    cell = committed["gm_ota"]
    ibias = committed["corner"][name][f"ibias_{tag}_na"] * 1e-9
    vs = core.vcm + committed["corner"][name][f"vsg_{tag}"]
    relation = relations.pair_current(table, corner, core, ibias, vs)

    def model(entry):
        return f"sky130_fd_pr__{entry['model']} w={entry['w']:g} l={entry['l']:g}"
    lines = [f"iin vdd vbn {ibias:.6g}", f"xmnd vbn vbn 0 0 {model(cell['MNT'])}",
             *stack("xmnp", "vbp", "vbn", "0", cell["MNP"]["stack"], model(cell["MNP"])),
             *stack("xmpd", "vbp", "vbp", "vdd", cell["MPD"]["stack"], model(cell["MPD"])),
             f"vs s 0 {vs:.6g}"]
    lines += [f"xmp0_{unit} s vbp vdd vdd {model(cell['MP0'])}" for unit in range(cell["MP0"]["units"])]
    found = one_cell(lines, [f"let pair = i(vs) - {ibias:.6g}"], corner, f"pair_{name}_{tag}")
    print(f"{name} {tag}: I_0 - I_T {relation / ibias:.3f} ibias against {found['pair'] / ibias:.3f}, drawn "
          f"{committed['transconductor']['tail_ratio']}")
    assert agrees(relation, found["pair"], PAIR_LIMIT)


@pytest.mark.parametrize("name", ("tt", "ss_cold", "ff_hot"))
def test_copy_gain_matches_a_one_cell_run(table, committed, name):
    """Two conveyor units on one gate, one with its drain at the pair's drain and one at the output level."""
    corner = CORNERS[name]
    core = design_core(committed, name)
    entry = committed["corner"][name]
    ibias = entry["ibias_1khz_na"] * 1e-9
    point = relations.operating_point(table, corner, core, ibias)
    current = point.pair_current / 2 / core.division
    drain = core.vcm + point.vsg - point.vds0
    conveyor = committed["gm_ota"]["M3"]
    model = f"sky130_fd_pr__{conveyor['model']} w={conveyor['w']:g} l={conveyor['l']:g}"
    lines = [f"iin vdd g {current:.6g}", f"xd g g 0 0 {model}", f"va a 0 {drain:.6g}", f"xa a g 0 0 {model}",
             f"vb b 0 {core.vcm:.6g}", f"xb b g 0 0 {model}"]
    found = one_cell(lines, ["let gain = i(vb) / i(va)"], corner, f"gain_{name}")
    print(f"{name}: output copy over conveyor {point.copy_gain:.4f} against {found['gain']:.4f}")
    assert agrees(point.copy_gain, found["gain"], COPY_LIMIT / 2)


def test_drawn_ratio_without_a_level(table, committed):
    core = dataclasses.replace(design_core(committed, "tt"), vcm=None)
    point = relations.operating_point(table, CORNERS["tt"], core, 6e-9)
    assert point.pair_current == pytest.approx(core.tail_ratio * 6e-9, rel=1e-12)
    assert point.copy_gain == 1.0


def test_design_with_a_faulty_mirror_is_refused(tmp_path):
    text = DESIGN.read_text()
    for old, new, message in (
            ("diode_stack = 4", "diode_stack = 0", "diode_stack = 0 is not a whole number"),
            ("diode_stack = 4", "diode_stack = true", "diode_stack = True is not a whole number"),
            ("copy_stack = 4", "copy_stack = 4\nunits = 2", "unknown keys: units"),
            ('device = "nfet_01v8"\nw = 3.0', 'device = "nokit_fet"\nw = 3.0', "unknown device 'nokit_fet'"),
            ('device = "nfet_01v8"\nw = 3.0\nl = 4.0\ndiode_stack = 1\ncopy_stack = 1',
             'device = "nfet_01v8_lvt"\nw = 8.0\nl = 4.0\ndiode_stack = 1\ncopy_stack = 4', "listed twice")):
        assert old in text
        path = tmp_path / "design.toml"
        path.write_text(text.replace(old, new, 1))
        with pytest.raises(kit.KitError, match=message):
            kit.read_design(path)


def test_table_missing_a_mirror_corner_is_refused(tmp_path):
    text = TABLE.read_text()
    entry = text.index("[[copy]]")
    end = text.index("\n\n", entry)
    path = tmp_path / "sky130.toml"
    path.write_text(text[:entry] + text[end + 2:])
    with pytest.raises(kit.KitError, match="has no mirror of nfet_01v8_lvt W 8 L 4, 1 to 4 in series, at tt, -40 C"):
        kit.Table.load(path)


def test_table_with_a_garbled_mirror_is_refused(tmp_path):
    text = TABLE.read_text()
    entry = text.index("[[copy]]")
    start = text.index("ratio = [\n", entry) + len("ratio = [\n")
    path = tmp_path / "sky130.toml"
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(kit.KitError, match="one row per copy_vds"):
        kit.Table.load(path)


def test_mirror_queries_outside_the_table_raise(table):
    args = ("nfet_01v8_lvt", "tt", 27, 8.0, 4.0, 1, 4)
    with pytest.raises(kit.KitError, match="copy's |V_DS| 2 is outside"):
        table.copy_ratio(*args, 1e-9, 2.0)
    with pytest.raises(kit.KitError, match="diode's density 1e-12 is outside"):
        table.copy_ratio(*args, 1e-12, 0.5)
    with pytest.raises(kit.KitError, match="no mirror of nfet_01v8_lvt W 8 L 4, 1 to 3"):
        table.copy_ratio("nfet_01v8_lvt", "tt", 27, 8.0, 4.0, 1, 3, 1e-9, 0.5)
