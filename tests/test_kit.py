import math
from pathlib import Path

import numpy as np
import pytest

from boxtune import kit, relations, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TABLE = ROOT / "kit" / "sky130.toml"
BUILT_FROM = "designs/wurx_lpf.toml"
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
DESIGN = CASES / "kit_design.toml"
RUNS = ROOT / "build" / "kit" / "test"

# grid queries
DEVICE = "pfet_01v8_lvt"
L = 4.0

# forced-current checks against the sizing
BETA_LIMIT = 0.05
VOLTAGE_LIMIT = 0.010
SIGNOFF_CORNERS = ("tt", "ss_cold", "ff_hot")
POINTS = ("1khz", "10khz")
TIA_CORNER = "sf_cold"
TIA_INPUT_RATIO = 1.0
TIA_LOAD_RATIO = 1.25


@pytest.fixture(scope="module")
def table():
    return kit.Table.load(TABLE)


@pytest.fixture(scope="module")
def cell():
    return sizing.load(SIZING)


def design_text(*changes, path=DESIGN):
    text = path.read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return text


def beta_agrees(table_value, simulated):
    return abs(table_value / simulated - 1) <= BETA_LIMIT


def voltage_agrees(table_value, simulated):
    return abs(table_value - simulated) <= VOLTAGE_LIMIT


def sized_corner(cell, name):
    for kind in ("corner", "crossing"):
        if name in cell.get(kind, {}):
            return cell[kind][name]
    raise KeyError(f"the sizing has no corner or crossing {name}")


def geometry(cell, name):
    entry = cell["gm_ota"][name]
    return relations.Geometry(float(entry["w"]), float(entry["l"]), int(entry["units"]), int(entry.get("stack", 1)))


def forced_op(device, w, l, current, vds, process, temp, folder, guess):
    """gm, gds, drain current and |V_GS| of one device whose gate is driven until it carries the forced current."""
    sign = 1 if kit.MOS[device] == "n" else -1
    instance = f"@m.xm1.msky130_fd_pr__{device}"

    # the gate follows node x, whose only current balance is the forced current against the drain current;
    # x starts at the table's V_GS, because a start deep in cut-off leaves x without conductance (singular matrix),
    # and the tolerances are tight, because at the defaults V_GS lands anywhere within 0.6 mV, by the start
    deck = "\n".join([
        f"* {device} W {w:g} L {l:g} at {current:.4g} A, {process}, {temp:g} C", *spice.header(process, temp),
        f"vd d 0 dc {sign * vds:.6g}",
        f"xm1 d g 0 0 sky130_fd_pr__{device} w={w:g} l={l:g}",
        f"iforce 0 x dc {current:.6g}",
        f"fsense x 0 vd {-sign}",
        f"egate g 0 x 0 {sign}",
        f".nodeset v(x)={guess:.4f}",
        ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
        ".control", "set rndseed=1", "op",
        f"let gm = {instance}[gm]", f"let gds = {instance}[gds]",
        f"let drain = {-sign} * i(vd)", f"let gate = {sign} * v(g)",
        "print gm", "print gds", "print drain", "print gate",
        ".endc", ".end",
    ]) + "\n"
    found = spice.values(spice.run(deck, RUNS / folder), ["gm", "gds", "drain", "gate"])
    assert found["drain"] == pytest.approx(current, rel=1e-3)
    return found


# table files

def test_missing_table_is_refused(tmp_path):
    with pytest.raises(kit.KitError, match="can't be read"):
        kit.Table.load(tmp_path / "sky130.toml")


def test_garbled_table_is_refused():
    with pytest.raises(kit.KitError, match="not valid TOML"):
        kit.Table.load(CASES / "kit_garbled.toml")


def test_table_of_another_kit_is_refused(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(TABLE.read_text().replace('kit = "sky130"', 'kit = "nokit"', 1))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.Table.load(path)


def test_table_without_passives_is_refused(tmp_path):
    path = tmp_path / "sky130.toml"
    path.write_text(TABLE.read_text().split("\n[res]\n")[0])
    with pytest.raises(kit.KitError, match="has no res"):
        kit.Table.load(path)


def test_table_missing_a_length_is_refused(tmp_path):
    text = TABLE.read_text()
    start = text.index("[[mos]]")
    path = tmp_path / "sky130.toml"
    path.write_text(text[:start] + text[text.index("[[mos]]", start + 1):])
    with pytest.raises(kit.KitError, match=r"has no pfet_01v8_lvt W 1 at tt, -40 C, L 0.5"):
        kit.Table.load(path)


def uncovered(table, design):
    missing = []
    for entry in design["mos"]:
        if not table.holds(entry["device"], entry["w"]):
            missing.append(f"{entry['device']} W {entry['w']:g}")
            continue
        for process in design["processes"]:
            for temp in design["temps"]:
                for l in entry["lengths"]:
                    try:
                        if table.vt(entry["device"], process, temp, l, entry["w"]) <= 0:
                            missing.append(f"V_T of {entry['device']} at {process}, {temp:g} C, L {l:g}")
                    except kit.KitError:
                        missing.append(f"{entry['device']} at {process}, {temp:g} C, L {l:g}")
    for part in ("res", "cap"):
        if table.data[part]["device"] != design[part]:
            missing.append(design[part])
    return missing


def test_table_names_its_design_and_covers_it(table):
    first = TABLE.read_text().split("\n")[0]
    assert first == f"# generated by boxtune kit from {BUILT_FROM} and the sky130A ngspice models; do not edit"
    assert uncovered(table, kit.read_design(ROOT / BUILT_FROM)) == []


@pytest.mark.parametrize("old, new, missing", [
    ("lengths = [4.0, 6.0, 8.0]", "lengths = [4.0, 6.0, 8.0, 12.0]", "nfet_01v8 at tt, -40 C, L 12"),
    ("temps = [-40, 27, 85]", "temps = [-40, 0, 27, 85]", "pfet_01v8_lvt at tt, 0 C, L 0.5"),
    ('device = "nfet_01v8"\nw = 1.0', 'device = "nfet_01v8"\nw = 2.0', "nfet_01v8 W 2"),
    ('device = "cap_mim_m3_1"', 'device = "cap_mim_m3_2"', "cap_mim_m3_2"),
])
def test_design_past_the_table_is_not_covered(table, tmp_path, old, new, missing):
    path = tmp_path / "design.toml"
    path.write_text(design_text((old, new), path=ROOT / BUILT_FROM))
    assert missing in uncovered(table, kit.read_design(path))


# design files

def test_design_of_another_kit_is_refused(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(design_text(('kit = "sky130"', 'kit = "nokit"')))
    with pytest.raises(kit.KitError, match="kit 'nokit' is not supported"):
        kit.read_design(path)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.run(path, tmp_path / "out.toml")
    assert not (tmp_path / "out.toml").exists()


@pytest.mark.parametrize("old, new, message", [
    ('"sf", "fs"]', '"sf", "tt_mm"]', "process 'tt_mm' is not one of"),
    ('device = "nfet_01v8_lvt"', 'device = "nfet_20v0"', "unknown device 'nfet_20v0'"),
    ('device = "cap_mim_m3_1"', 'device = "cap_var_lvt"', "unknown device 'cap_var_lvt'"),
    ('device = "res_high_po_0p35"', 'device = "res_xhigh_po_0p35"', "unknown device 'res_xhigh_po_0p35'"),
    ("w = 1.0\n", "", "has no key w"),
    ("temps = [-40, 27, 85]\n", "", "has no key temps"),
    ("temps = [-40, 27, 85]", "temps = [-40, 27, 27]", "temps repeats"),
    ("w = 2.0", "w = 2.0\nwidth = 2.0", "unknown keys: width"),
    ("[kit.res]", "[kit.res", "not valid TOML"),
    ('[[kit.mos]]\ndevice = "nfet_01v8_lvt"\nw = 1.0', '[[kit.mos]]\ndevice = "pfet_01v8_lvt"\nw = 2.0',
     "device pfet_01v8_lvt at w 2 is listed twice"),
])
def test_faulty_design_is_refused(tmp_path, old, new, message):
    path = tmp_path / "design.toml"
    path.write_text(design_text((old, new)))
    with pytest.raises(kit.KitError, match=message):
        kit.read_design(path)


def test_design_lengths_in_either_order(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(design_text(("lengths = [0.5, 1.0, 2.0, 4.0, 8.0]\n\n[[kit.mos]]",
                                       "lengths = [8.0, 4.0, 2.0, 1.0, 0.5]\n\n[[kit.mos]]")))
    assert kit.read_design(path) == kit.read_design(DESIGN)


# queries

@pytest.mark.parametrize("query, message", [
    (dict(density=1e-11), "density 1e-11 is outside"),
    (dict(density=3e-5), "density 3e-05 is outside"),
    (dict(vds=0.001), r"\|V_DS\| 0.001 is outside"),
    (dict(vds=0.5), r"\|V_DS\| 0.5 is outside"),
    (dict(temp=26), "no temperature 26"),
    (dict(l=3.0), "no L 3"),
    (dict(process="tt_mm"), "no process 'tt_mm'"),
    (dict(device="pfet_01v8"), "no device 'pfet_01v8'"),
    (dict(density=1e-5, vds=0.005), "not in the table"),
    (dict(density=8e-6, vds=0.007), "not in the table"),
])
def test_query_outside_the_grid_raises(table, query, message):
    point = dict(device=DEVICE, process="tt", temp=27, l=L, density=1e-7, vds=0.05) | query
    with pytest.raises(kit.KitError, match=message):
        table.beta(**point)
    with pytest.raises(kit.KitError, match=message):
        table.vgs(**point)


@pytest.mark.parametrize("name", ["gds_sat", "gm_id_sat"])
def test_saturation_queries_past_the_density_grid_raise(table, name):
    query = getattr(table, name)
    low, high = table.sat_density[0], table.sat_density[-1]
    assert query(DEVICE, "tt", 27, L, low) > 0
    assert query(DEVICE, "tt", 27, L, high) > 0
    for density in (low * 0.999, high * 1.001, 1e-11, 3e-5):
        with pytest.raises(kit.KitError, match="saturation density .* is outside"):
            query(DEVICE, "tt", 27, L, density)

    # inside the grid, but below the first density that the hot, fast, short device reaches
    with pytest.raises(kit.KitError, match="not in the table at density 1e-10"):
        query(DEVICE, "ff", 85, 0.5, low)


def test_other_queries_outside_the_table_raise(table):
    with pytest.raises(kit.KitError, match="no temperature 30"):
        table.vt(DEVICE, "tt", 30, L)
    with pytest.raises(kit.KitError, match="no temperature 30"):
        table.gds_sat(DEVICE, "tt", 30, L, 1e-7)
    with pytest.raises(kit.KitError, match="no resistor at 26"):
        table.sheet("typ", 26)
    with pytest.raises(kit.KitError, match="no resistor corner 'nom'"):
        table.sheet("nom", 27)
    with pytest.raises(kit.KitError, match="no resistor corner 'nom'"):
        table.tempco("nom")
    with pytest.raises(kit.KitError, match="no capacitor corner 'nom'"):
        table.mim("nom")


def test_grid_points_and_blends(table):
    entry = table._entry(DEVICE, "ss", -40, L)
    row = table.vds_grid.index(0.05)
    column = table.density.index(1e-7)
    stored = entry["beta"][row][column - entry["first"][row]]
    above = entry["beta"][row][column + 1 - entry["first"][row]]
    assert table.beta(DEVICE, "ss", -40, L, 1e-7, 0.05) == pytest.approx(stored, rel=1e-12)

    # log beta over log density
    middle = math.sqrt(1e-7 * table.density[column + 1])
    assert table.beta(DEVICE, "ss", -40, L, middle, 0.05) == pytest.approx(math.sqrt(stored * above), rel=1e-12)

    # beta vds over vds
    lower = table.beta(DEVICE, "ss", -40, L, 1e-7, 0.05)
    upper = table.beta(DEVICE, "ss", -40, L, 1e-7, 0.1)
    assert table.beta(DEVICE, "ss", -40, L, 1e-7, 0.075) == pytest.approx((0.05 * lower + 0.1 * upper) / 2 / 0.075,
                                                                         rel=1e-12)
    # V_GS: the stored value at a grid point, and between rows the cubic through four rows in log |V_DS|
    assert table.vgs(DEVICE, "ss", -40, L, 1e-7, 0.05) == pytest.approx(
        entry["vgs"][row][column - entry["first"][row]], rel=1e-12)
    rows = [table.vds_grid.index(value) for value in (0.02, 0.05, 0.1, 0.15)]
    xs = [math.log(table.vds_grid[index]) for index in rows]
    ys = [entry["vgs"][index][column - entry["first"][index]] for index in rows]
    cubic = np.polyval(np.polyfit(xs, ys, 3), math.log(0.075))
    assert table.vgs(DEVICE, "ss", -40, L, 1e-7, 0.075) == pytest.approx(cubic, rel=1e-9)
    linear = (table.vgs(DEVICE, "ss", -40, L, 1e-7, 0.05) + table.vgs(DEVICE, "ss", -40, L, 1e-7, 0.1)) / 2
    assert table.vgs(DEVICE, "ss", -40, L, 1e-7, 0.075) != pytest.approx(linear, abs=1e-4)


def test_number_format():
    assert kit.number(2.154434690031884e-07) == "2.1544e-07"
    assert kit.number(100) == "100.0"
    assert kit.number(-0.0) == "0.0"
    with pytest.raises(kit.KitError):
        kit.number(math.nan)


# fits, both orders

def test_resistor_fit_in_either_order():
    sheet, end, w = 350.0, 960.0, 0.35
    resistances = [sheet * length / w + end for length in (100.0, 50.0)]
    for lengths, values in (((100.0, 50.0), resistances), ((50.0, 100.0), resistances[::-1])):
        found = kit.resistor_fit(lengths, values, w)
        assert found == pytest.approx((sheet, end), rel=1e-12)
    with pytest.raises(kit.KitError):
        kit.resistor_fit((50.0, 50.0), resistances, w)


def test_mim_fit_in_either_order():
    area, perimeter = 2.0, 0.15
    capacitances = [(area * side * side + perimeter * 4 * side) * 1e-15 for side in (10.0, 20.0)]
    for sides, values in (((10.0, 20.0), capacitances), ((20.0, 10.0), capacitances[::-1])):
        assert kit.mim_fit(sides, values) == pytest.approx((area, perimeter), rel=1e-9)


# models and runs

def test_header_swaps_the_passive_corner():
    lines = spice.header("ss", -40, "high", "high")
    text = "\n".join(lines)
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "rescap/res_high__cap_high.spice" in text
    assert "res_nom" not in text and "cap_nom" not in text and "typical" not in text
    assert lines[-1] == ".temp -40"
    for line in lines:
        if line.startswith(".include"):
            assert Path(line.split()[1]).is_absolute() and Path(line.split()[1]).is_file()
        assert not line.startswith(".lib")

    typical = "\n".join(spice.header("tt", 27))
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_header_refuses_corners_the_library_lacks():
    with pytest.raises(spice.SpiceError, match="no model file"):
        spice.header("tt", 27, "typ", "high")
    with pytest.raises(spice.SpiceError, match="process 'tt_mm'"):
        spice.header("tt_mm", 27)
    with pytest.raises(spice.SpiceError, match="res corner 'nom'"):
        spice.header("tt", 27, "nom", "nom")


def test_failed_run_raises():
    deck = "* broken\nv1 a 0 dc 1\nx1 a 0 missing_cell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError):
        spice.run(deck, RUNS / "broken")


def test_print_of_a_missing_vector_raises():
    deck = "* no vector\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    with pytest.raises(spice.SpiceError, match="not available"):
        spice.run(deck, RUNS / "no_vector")


def test_missing_or_garbled_value_raises():
    deck = "* values\nv1 a 0 dc 1\nr1 a 0 1k\n.control\nop\nlet current = -i(v1)\nprint current\n.endc\n.end\n"
    log = spice.run(deck, RUNS / "values")
    assert spice.values(log, ["current"])["current"] == pytest.approx(1e-3, rel=1e-9)
    with pytest.raises(spice.SpiceError, match="no value of voltage"):
        spice.values(log, ["voltage"])
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.values("current = 1.0e-3x\n", ["current"])


def test_missing_raw_file_raises(tmp_path):
    with pytest.raises(spice.SpiceError, match="wrote no"):
        spice.read_raw(tmp_path / "sweep.raw")
    (tmp_path / "short.raw").write_bytes(b"Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 2\n"
                                         b"Variables:\n\t0\tv(a)\tvoltage\nBinary:\n" + bytes(8))
    with pytest.raises(spice.SpiceError, match="bytes"):
        spice.read_raw(tmp_path / "short.raw")


# against fresh simulations

def pair_point(table, cell, name, tag):
    """One unit of M1 at the sizing's operating point, with its density and |V_SD|, against the table."""
    corner = sized_corner(cell, name)
    pair = geometry(cell, "M1")
    current = cell["transconductor"]["tail_ratio"] * corner[f"ibias_{tag}_na"] * 1e-9 / 2
    density = current / pair.squares
    vds = corner[f"vds0_{tag}_mv"] * 1e-3
    process, temp = corner["process"], corner["temp"]
    point = {"beta_table": table.beta(DEVICE, process, temp, pair.l, density, vds),
             "vsg_table": table.vgs(DEVICE, process, temp, pair.l, density, vds)}
    found = forced_op(DEVICE, pair.w, pair.l, density * pair.w / pair.l, vds, process, temp,
                      f"pair_{name}_{tag}", point["vsg_table"])
    point["beta"] = found["gm"] / (vds * pair.w / pair.l)
    point["vsg"] = found["gate"]
    return point


@pytest.fixture(scope="module")
def pair_points(table, cell):
    return {(name, tag): pair_point(table, cell, name, tag) for name in SIGNOFF_CORNERS for tag in POINTS}


def test_limits_of_the_comparisons():
    assert beta_agrees(1.049, 1.0) and beta_agrees(0.951, 1.0) and beta_agrees(1.0, 1.049)
    assert not beta_agrees(1.051, 1.0) and not beta_agrees(0.949, 1.0) and not beta_agrees(1.0, 1.055)
    assert voltage_agrees(0.6099, 0.6) and voltage_agrees(0.6, 0.6099)
    assert not voltage_agrees(0.6101, 0.6) and not voltage_agrees(0.6, 0.6101)


@pytest.mark.parametrize("name", SIGNOFF_CORNERS)
@pytest.mark.parametrize("tag", POINTS)
def test_beta_matches_a_forced_current_op(pair_points, name, tag):
    point = pair_points[name, tag]
    print(f"{name} {tag}: beta {point['beta_table']:.5g} against {point['beta']:.5g} A/V^2 per square "
          f"({(point['beta_table'] / point['beta'] - 1) * 100:+.2f} %)")
    assert beta_agrees(point["beta_table"], point["beta"])


@pytest.mark.parametrize("name", SIGNOFF_CORNERS)
@pytest.mark.parametrize("tag", POINTS)
def test_vsg_matches_a_forced_current_op(pair_points, name, tag):
    point = pair_points[name, tag]
    print(f"{name} {tag}: V_SG {point['vsg_table']:.5f} against {point['vsg']:.5f} V "
          f"({(point['vsg_table'] - point['vsg']) * 1e3:+.2f} mV)")
    assert voltage_agrees(point["vsg_table"], point["vsg"])


def test_forced_current_op_outside_the_models_raises():
    with pytest.raises(spice.SpiceError):
        forced_op(DEVICE, 1.0, 0.1, 1e-8, 0.1, "tt", 27, "no_model", 0.5)


# TIA devices wider than the table's W = 1 um

def tia_current(cell, ratio, tag):
    corner = sized_corner(cell, TIA_CORNER)
    return ratio * corner[f"ibias_{tag}_na"] * 1e-9, corner


@pytest.mark.parametrize("tag", POINTS)
def test_tia_input_vgs_at_its_width(table, cell, tag):
    current, corner = tia_current(cell, TIA_INPUT_RATIO, tag)
    device = relations.NFET
    unit = geometry(cell, "MA")
    density = current / unit.squares
    vds = table.vds_grid[-1]
    used = table.vgs(device, corner["process"], corner["temp"], unit.l, density, vds,
                     relations.width(table, device, unit))
    found = forced_op(device, unit.w, unit.l, density * unit.w / unit.l, vds, corner["process"], corner["temp"],
                      f"tia_input_{tag}", used)
    print(f"MA {tag}: V_GS {found['gate']:.5f} V at W {unit.w:g}, table {used:.5f} V "
          f"({(found['gate'] - used) * 1e3:+.2f} mV)")
    assert voltage_agrees(used, found["gate"])


@pytest.mark.parametrize("tag", POINTS)
def test_tia_load_saturation_at_its_width(table, cell, tag):
    current, corner = tia_current(cell, TIA_LOAD_RATIO, tag)
    device = relations.PFET
    load = geometry(cell, "MSA")
    where = relations.Corner(TIA_CORNER, corner["process"], corner["vdd"], corner["temp"], corner["res"],
                             corner["cap"])
    used = relations.saturation_voltage(table, device, where, load, current)

    # one unit of the stack at the density that the sizing looks up for the whole stack
    density = current / load.squares
    guess = table.vgs(device, where.process, where.temp, load.l, density, table.vds_grid[-1])
    found = forced_op(device, load.w, load.l, density * load.w / load.l, kit.SAT_VDS, where.process, where.temp,
                      f"tia_load_{tag}", guess)
    simulated = max(2.0 * found["drain"] / found["gm"], 3.0 * relations.thermal_voltage(where.temp))
    print(f"MSA {tag}: V_DS,sat {simulated * 1e3:.2f} mV at W {load.w:g}, sizing {used * 1e3:.2f} mV")
    assert voltage_agrees(used, simulated)


def test_tia_check_of_a_missing_corner_raises(cell):
    with pytest.raises(KeyError, match="no corner or crossing nocorner"):
        sized_corner(cell, "nocorner")


def test_passives_match_a_fresh_run(table):
    deck = "\n".join([
        "* passives at high", *spice.header("tt", 85, "high", "high"),
        "vr r 0 dc 0.1", "xr r 0 0 sky130_fd_pr__res_high_po_0p35 l=30",
        "vc c 0 dc 0 ac 1", "xc c 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15",
        ".control", "op", "let resistance = -0.1 / i(vr)", "print resistance",
        "ac lin 1 1e6 1e6", "let capacitance = -imag(i(vc)) / (2 * pi * 1e6)", "print capacitance",
        ".endc", ".end",
    ]) + "\n"
    found = spice.values(spice.run(deck, RUNS / "passives"), ["resistance", "capacitance"])

    sheet, end = table.sheet("high", 85)
    assert sheet * 30 / 0.35 + end == pytest.approx(found["resistance"], rel=0.002)
    area, perimeter = table.mim("high")
    assert (area * 225 + perimeter * 60) * 1e-15 == pytest.approx(found["capacitance"], rel=0.002)

    # the coefficient at 27 C against the secant from -40 to 85 C, which differs by the small tc2 term
    cold, middle = table.sheet("high", -40)[0], table.sheet("high", 27)[0]
    assert table.tempco("high") == pytest.approx((sheet - cold) / (125 * middle), rel=0.05)
    assert table.sheet("low", 27)[0] < table.sheet("typ", 27)[0] < middle
    assert table.mim("low")[0] < table.mim("typ")[0] < area
