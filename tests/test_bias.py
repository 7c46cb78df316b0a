from pathlib import Path

import jinja2
import pytest

from boxtune import render, sizing, spice

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
RUNS = ROOT / "build" / "kit" / "test"

VDS0_LIMIT = 0.03
BIAS_PATH = ("mndk", "mnd", "mnt", "mntk", "rt")
POINTS = ("1khz", "10khz")


def vds0_agrees(simulated, sized):
    return abs(simulated / sized - 1) <= VDS0_LIMIT


def bias_lines(path):
    """The stacked diodes of lpf_bias, the I_T mirror with its cascode and the R_T segments of gm_ota, joined
    on the node ib (vbc of both cells)."""
    cell = sizing.load(path)
    lines = []
    for name, tuning in (("lpf_bias", "vbc"), ("gm_ota", "vbc")):
        for line in render.cell_text(cell, path, name).split("\n"):
            words = line.split()
            lines.append(" ".join("ib" if word == tuning else word for word in words))
    found = {name: [line for line in lines if line.startswith(f"x{name}_")] for name in BIAS_PATH}
    for name, group in found.items():
        if not group:
            raise ValueError(f"the rendered cells of {path} hold no {name.upper()}")
    return cell, [line for group in found.values() for line in group]


def bias_deck(path, name, tag):
    cell, lines = bias_lines(path)
    corner = cell["corner"][name]
    ibias = corner[f"ibias_{tag}_na"] * 1e-9
    source = cell["filter"]["vcm"] + corner[f"vsg_{tag}"]
    deck = "\n".join([
        f"* gm_ota bias path at {name}, {tag}",
        *spice.header(corner["process"], corner["temp"], corner["res"], corner["cap"]),
        "vvss vss 0 dc 0",
        f"iib 0 ib dc {ibias:.6g}",
        f"vs s 0 dc {source:.6g}",
        *lines,
        ".control", "set rndseed=1", "op",
        "let vds0 = v(s) - v(r)", "let it = -i(vs)",
        "print vds0", "print it",
        ".endc", ".end",
    ]) + "\n"
    return deck, ibias, corner[f"vds0_{tag}_mv"] * 1e-3


def test_limits_of_the_comparison():
    sized = 0.0139
    assert vds0_agrees(sized * 1.029, sized) and vds0_agrees(sized * 0.971, sized)
    assert not vds0_agrees(sized * 1.035, sized) and not vds0_agrees(sized * 0.965, sized)
    assert not vds0_agrees(sized, sized * 1.035) and not vds0_agrees(sized, sized * 0.965)


@pytest.mark.parametrize("name", ["tt", "ss_cold"])
@pytest.mark.parametrize("tag", POINTS)
def test_vds0_matches_the_bias_path(name, tag):
    deck, ibias, sized = bias_deck(SIZING, name, tag)
    found = spice.values(spice.run(deck, RUNS / f"bias_{name}_{tag}"), ["vds0", "it"])
    print(f"{name} {tag}: V_DS0 {found['vds0'] * 1e3:.3f} mV against {sized * 1e3:.3f} mV "
          f"({(found['vds0'] / sized - 1) * 100:+.2f} %), I_T / ibias {found['it'] / ibias:.4f}")
    assert vds0_agrees(found["vds0"], sized)


def test_missing_sizing_fails(tmp_path):
    with pytest.raises(sizing.DesignError, match="can't be read"):
        bias_deck(tmp_path / "wurx_lpf.sizing.toml", "tt", "1khz")


def test_sizing_without_the_cascode_fails(tmp_path):
    text = SIZING.read_text()
    start = text.index("[gm_ota.MNTK]")
    path = tmp_path / "wurx_lpf.sizing.toml"
    path.write_text(text[:start] + text[text.index("[gm_ota.", start + 1):])
    with pytest.raises(jinja2.UndefinedError, match="MNTK"):
        bias_deck(path, "tt", "1khz")
