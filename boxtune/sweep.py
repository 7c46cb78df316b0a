from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import render, sizing, spice

BUILD = Path("build/sweep")
SPAN = 0.100
STEPS = 40
CORNERS = ("ss_cold", "sf_cold", "fs_cold", "sf_cold_lh", "fs_hot_lh")
NAMES = ("vsd_m0_min", "vds_ma_min", "vds_mb_min", "vds_mc_min", "vds_tail_min", "vds_itk_min",
         "vsd_load_min", "vds0_dev_pct", "out_dev_pct")


class SweepError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sweep:
    corner: str
    point: str
    ibias: float
    values: dict


def deck(cell_text, corner, ibias, vcm, branch):
    lines = [f"* common-mode sweep of gm_ota at {corner.name}, ibias {ibias * 1e9:.4g} nA",
             *spice.header(corner.process, corner.temp, corner.res, corner.cap), cell_text,
             f"vdd vdd 0 {corner.vdd:g}", f"vddr vddr 0 {corner.vdd:g}", f"ven en 0 {corner.vdd:g}",
             f"vin in 0 {vcm:g}", "vinp inp in 0", "vinn inn in 0", "vout out in 0",
             f"iref ref 0 {ibias:.6g}",
             f"xmpr ref ref vddr vddr sky130_fd_pr__pfet_01v8_lvt w={render.SOURCE['w']} l={render.SOURCE['l']}",
             f"xmpo ib ref vdd vdd sky130_fd_pr__pfet_01v8_lvt w={render.SOURCE['w']} l={render.SOURCE['l']}",
             "xbias ib en vbc vbn vdd 0 lpf_bias", "xdut inp inn out vbc vbn en vdd 0 gm_ota",
             # gmin stepping never converges on this cell, so ngspice goes straight to source stepping
             ".option gminsteps=0",
             ".control", "set num_threads=1",
             f"dc vin {vcm - SPAN:.4f} {vcm + SPAN:.4f} {2 * SPAN / STEPS:.5f}",
             f"let vsd_m0 = {corner.vdd:g} - v(xdut.s)",
             "let vds_ma = v(xdut.xa) - v(xdut.t)", "let vds_mb = v(xdut.xb) - v(xdut.t)",
             "let vds_mc = v(xdut.xc) - v(xdut.t)", "let vds_tail = v(xdut.t)",
             "let vds_itk = v(xdut.r) - v(xdut.xt)",
             f"let vsd_load = {corner.vdd:g} - v(xdut.xa)",
             "let vds0 = v(xdut.s) - (v(xdut.d1) + v(xdut.d2)) / 2",
             f"let centre = vds0[{STEPS // 2}]",
             "let vds0_dev_pct = 100 * abs(vds0 - centre) / centre",
             # the output current against its value at the centre, in parts of the output branch's current
             f"let out_dev_pct = 100 * abs(i(vout) - i(vout)[{STEPS // 2}]) / {branch:.6g}"]

    for name in NAMES:
        if name.endswith("_pct"):
            lines += [f"let {name} = vecmax({name})", f"print {name}"]
        else:
            lines += [f"let {name} = vecmin({name[:-4]})", f"print {name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(sizing_path, design_path="designs/wurx_lpf.toml", jobs=2):
    committed = sizing.load(sizing_path)
    design = sizing.read_design(design_path)
    corners = {corner.name: corner for corner in design["_corners"] + design["_crossings"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise SweepError(f"the design holds no corner or crossing {', '.join(missing)}")
    cell_text = render.gm_ota(committed, sizing_path)
    vcm = committed["filter"]["vcm"]
    jobs_list = []
    for name in CORNERS:
        record = committed["corner"].get(name) or committed.get("crossing", {}).get(name)
        if record is None:
            raise SweepError(f"the sizing holds no record of {name}")
        for point in ("1khz", "10khz"):
            jobs_list.append((corners[name], point, record[f"ibias_{point}_na"] * 1e-9))

    def one(job):
        corner, point, ibias = job
        folder = BUILD / f"{corner.name}_{point}"
        branch = committed["transconductor"]["tail_ratio"] * ibias / (2 * committed["transconductor"]["division"])
        log = spice.run(deck(cell_text, corner, ibias, vcm, branch), folder)
        return Sweep(corner.name, point, ibias, spice.values(log, NAMES))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, jobs_list))
