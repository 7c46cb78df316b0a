"""boxtune layout: Magic Tcl and GDS of every cell from the committed sizing, the leaves first."""

import os
import subprocess
from pathlib import Path

from .devices import BLOCK, CELLS, LEAVES, LayoutError
from .draw import render
from .leaf import layout
from .lpf_biquad import block


def scripts(sizing_path):
    leaves = {name: layout(sizing_path, name) for name in LEAVES}
    texts = {name: render(name, sizing_path, leaves[name][2]) for name in LEAVES}
    texts[BLOCK] = render(BLOCK, sizing_path, block(sizing_path, leaves)[3])
    return texts


def script(sizing_path, name="gm_ota"):
    if name == BLOCK:
        return render(name, sizing_path, block(sizing_path)[3])
    return render(name, sizing_path, layout(sizing_path, name)[2])


def run(sizing_path, out_dir):
    """Write every cell's script and run Magic on each in turn, the leaves first; returns the GDS files."""
    out_dir = Path(out_dir)
    if "PDK_ROOT" not in os.environ:
        raise LayoutError("PDK_ROOT is not set, so Magic can't find sky130A")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    texts = scripts(sizing_path)
    out_dir.mkdir(parents=True, exist_ok=True)
    written = []
    for name in CELLS:
        tcl = out_dir / f"{name}.tcl"
        gds = out_dir / f"{name}.gds"
        log = out_dir / f"{name}.log"
        tcl.write_text(texts[name])
        gds.unlink(missing_ok=True)
        command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl.name]
        try:
            result = subprocess.run(command, cwd=out_dir, capture_output=True, text=True)
        except OSError as error:
            raise LayoutError(f"magic did not run on {tcl}: {error}") from None
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0 or "gds written" not in result.stdout or not gds.is_file():
            raise LayoutError(f"magic failed on {tcl} (exit {result.returncode}); see {log}")
        written.append(gds)
    return written
