"""Helpers and fixtures of the layout tests: the committed sizing, edited copies of it, and the drawn cells."""

import os
import re
import shutil
from pathlib import Path

import pytest

from boxtune import layout
from boxtune.layout import devices, place

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"


def sizing_with(tmp_path, device, key, value, cell="gm_ota", text=None):
    text = SIZING.read_text() if text is None else text
    pattern = re.compile(r"(\[%s\.%s\]\n(?:[^\[\n].*\n)*?%s = )[^\n]*" % (cell, re.escape(device), key))
    text, count = pattern.subn(lambda match: match.group(1) + value, text, count=1)
    assert count == 1
    path = tmp_path / "sizing.toml"
    path.write_text(text)
    return path


def ports_of(name):
    return devices.schematic(name, devices.load_sizing(SIZING, name), SIZING).ports


def generator_lines(text, model):
    return [line for line in text.splitlines() if "gencell_makecell" in line and model in line]


def parameter(line, name):
    return float(re.search(r"\b%s (\S+)" % name, line).group(1))


@pytest.fixture(scope="module")
def script():
    return layout.script(SIZING)


@pytest.fixture(scope="module")
def drawn():
    bands, router, _ = layout.layout(SIZING)
    return bands, router


@pytest.fixture(scope="module")
def bias_script():
    return layout.script(SIZING, "lpf_bias")


@pytest.fixture(scope="module")
def bias_drawn():
    bands, router, drawing = layout.layout(SIZING, "lpf_bias")
    return bands, router, drawing


@pytest.fixture(scope="module")
def block():
    return layout.block(SIZING)


@pytest.fixture(scope="module")
def block_script(block):
    return layout.render(layout.BLOCK, SIZING, block[3])


def segment_of(bands, name):
    return next(segment for row in place.rows_of(bands) for segment in row.segments
                if any(device.name.startswith(f"x{name.lower()}_") for device in segment.devices))


def positions(devices):
    found = {}
    for index, device in enumerate(devices):
        if not device.name.startswith("xdummy_"):
            found.setdefault(device.name[1:].rsplit("_", 1)[0].split("_")[0], []).append(index)
    return {name: sum(places) / len(places) for name, places in found.items()}
