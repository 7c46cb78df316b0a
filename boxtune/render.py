from pathlib import Path

import jinja2

from . import sizing

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def netlist(sizing_path, out_dir="build/netlist"):
    cell = sizing.load(sizing_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "gm_ota.spice"
    path.write_text(environment().get_template("gm_ota.spice.j2").render(cell=cell["gm_ota"], sizing_path=sizing_path))
    return [path]
