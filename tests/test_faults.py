import re
import shutil
import subprocess
from pathlib import Path

import pytest

from boxtune import render, sizing

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
SIZING = Path("designs") / "wurx_lpf.sizing.toml"


def planted(folder, name):
    """A copy of the committed sizing with the fault's patch applied, as signoff plants it."""
    (folder / "designs").mkdir(parents=True)
    shutil.copy(ROOT / SIZING, folder / SIZING)
    done = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / f"{name}.patch")], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return sizing.load(folder / SIZING)


@pytest.mark.parametrize("path", sorted(FAULTS.glob("*.patch")), ids=lambda path: path.stem)
def test_each_patch_says_it_is_a_deliberate_test_bug(path):
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()


def test_halved_triode_w_halves_the_pair_and_nothing_else(tmp_path):
    committed = sizing.load(ROOT / SIZING)
    faulted = planted(tmp_path, "halved_triode_w")
    for name in ("M1", "M2"):
        assert faulted["gm_ota"][name]["w"] == pytest.approx(committed["gm_ota"][name]["w"] / 2)
        assert faulted["gm_ota"][name]["w"] >= 0.42, "the halved pair must still have a model"
        faulted["gm_ota"][name]["w"] = committed["gm_ota"][name]["w"]
    assert faulted == committed


def test_halved_triode_w_reaches_the_netlist(tmp_path):
    text = render.cell_text(planted(tmp_path, "halved_triode_w"), SIZING, "gm_ota")
    pair = re.findall(r"^xm[12]_\d+ \S+ \S+ s s sky130_fd_pr__pfet_01v8_lvt w=(\S+) ", text, re.M)
    assert len(pair) == 4 and set(pair) == {"0.5"}


def test_stuck_conveyors_ties_the_conveyor_pull_downs_on_and_nothing_else(tmp_path):
    # the patch edits a copy of the netlist template, as signoff plants it in a copy of the project
    template = Path("boxtune") / "templates" / "gm_ota.spice.j2"
    (tmp_path / template.parent).mkdir(parents=True)
    shutil.copy(ROOT / template, tmp_path / template)
    done = subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / "stuck_conveyors.patch")], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before = (ROOT / template).read_text().splitlines()
    after = (tmp_path / template).read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after) and [new for _, new in changed] == [
        '{{ mos("MEO1", "o1", "vdd", "vss", "vss") }}', '{{ mos("MEO2", "o2", "vdd", "vss", "vss") }}']
    assert all('"enb"' in old for old, _ in changed)
