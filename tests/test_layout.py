import os
import shutil

import pytest

from boxtune import layout
from layout_common import SIZING, block


# magic

def test_magic_writes_every_gds(tmp_path):
    assert shutil.which("magic"), "magic is not on PATH"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    out = tmp_path / "layout"
    written = layout.run(SIZING, out)
    assert written == [out / f"{name}.gds" for name in ("lpf_bias", "gm_ota", "lpf_biquad")]
    for gds in written:
        assert gds.stat().st_size > 10000
        assert gds.with_suffix(".tcl").is_file()
        assert "gds written" in gds.with_suffix(".log").read_text()

    # the block holds the leaves' own cells, read from their GDS
    data = written[2].read_bytes()
    assert b"gm_ota" in data and b"lpf_bias" in data
    assert (out / "lpf_biquad.tcl").read_text().count("getcell gm_ota ") == 2
