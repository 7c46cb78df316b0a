import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import render, sizing, spice

BUILD = Path("build/loops")
START_HZ = 0.1
STOP_HZ = 1e8
PER_DECADE = 40
MODES = ("dm", "cm")
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET_DEG = {"tt": 60.0}
TARGET_DEFAULT_DEG = 45.0


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Margin:
    crossover_hz: float
    phase_margin_deg: float
    low_gain: float


def middlebrook(tv, ti):
    """Return ratio from the voltage-injection ratio T_v and the current-injection ratio T_i."""
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def margin(frequency, loop):
    """Crossover and phase margin of a return ratio that is positive real at the lowest frequency.

    The phase is unwrapped from the lowest frequency. The margin is the further phase lag that would put
    the first crossing of unit magnitude on the negative real axis. At the top of the tuning range the open
    loop holds a right-half-plane pole (the phase rises from zero), and the crossing then lies beyond 180
    degrees of lead; the rule gives the margin on either side, and the gm bench's step checks the closed
    loop."""
    frequency = np.asarray(frequency, float)
    loop = np.asarray(loop, complex)
    if frequency.ndim != 1 or len(frequency) != len(loop) or len(frequency) < 3:
        raise LoopError("the loop gain needs one value per frequency, three or more")
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(loop)):
        raise LoopError("the frequencies do not rise or the loop gain is not finite")
    magnitude = np.abs(loop)
    if magnitude[0] <= 1.0:
        raise LoopError(f"the loop gain is {magnitude[0]:.3g} at {frequency[0]:g} Hz, so it never crosses one")
    if abs(np.angle(loop[0], deg=True)) > 45.0:
        raise LoopError(f"the loop gain is not positive at {frequency[0]:g} Hz (phase "
                        f"{np.angle(loop[0], deg=True):.0f} degrees), so the loop does not feed back negatively")
    below = np.flatnonzero(magnitude <= 1.0)
    if not len(below):
        raise LoopError(f"the loop gain is still {magnitude[-1]:.3g} at {frequency[-1]:g} Hz")
    index = int(below[0])
    phase = np.unwrap(np.angle(loop)) * 180.0 / math.pi
    phase -= phase[0]

    # log-linear interpolation between the samples around the crossing
    low, high = index - 1, index
    weight = math.log(magnitude[low]) / (math.log(magnitude[low]) - math.log(magnitude[high]))
    crossover = math.exp(math.log(frequency[low]) + weight * (math.log(frequency[high]) - math.log(frequency[low])))
    angle = phase[low] + weight * (phase[high] - phase[low])
    return Margin(crossover, (angle % 360.0) - 180.0, float(magnitude[0]))


def deck(cell_text, corner, ibias, mode, hint=None):
    if mode not in MODES:
        raise LoopError(f"mode {mode!r} is not one of {', '.join(MODES)}")
    second = "0" if mode == "cm" else "180"
    sign = "+" if mode == "cm" else "-"
    lines = [f"* loop gain of gm_ota, {mode}, at {corner.name}, ibias {ibias * 1e9:.4g} nA",
             *spice.header(corner.process, corner.temp, corner.res, corner.cap),
             cell_text,
             f"vdd vdd 0 {corner.vdd:g}", f"ven en 0 {corner.vdd:g}", f"vcm cm 0 {{vcm}}",
             "vinp inp cm 0", "vinn inn cm 0", "vout out cm 0",
             f"iib 0 ib {ibias:.6g}",
             "xbias ib en vbc vbn vdd 0 lpf_bias", "xdut inp inn out vbc vbn en vdd 0 gm_ota",
             *([f".nodeset v(xdut.s)={hint['s']:.4f} v(xdut.r)={hint['r']:.4f} v(xdut.d1)={hint['r']:.4f} "
                f"v(xdut.d2)={hint['r']:.4f}"] if hint else []),
             # gmin stepping never converges on this cell, so ngspice goes straight to source stepping
             ".option gminsteps=0",
             ".control", "set num_threads=1", "op",
             "alter @v.xdut.vprobe1[acmag] = 1", "alter @v.xdut.vprobe2[acmag] = 1",
             f"alter @v.xdut.vprobe2[acphase] = {second}",
             f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
             f"let tv = -(v(xdut.o1) {sign} v(xdut.o2)) / (v(xdut.g1) {sign} v(xdut.g2))",
             "alter @v.xdut.vprobe1[acmag] = 0", "alter @v.xdut.vprobe2[acmag] = 0",
             "alter @i.xdut.iprobe1[acmag] = 1", "alter @i.xdut.iprobe2[acmag] = 1",
             f"alter @i.xdut.iprobe2[acphase] = {second}",
             f"ac dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
             f"let iy = -(i(v.xdut.vprobe1) {sign} i(v.xdut.vprobe2))",
             f"let ix = (1 + i(v.xdut.vprobe1)) {sign} ({'1' if mode == 'cm' else '-1'} + i(v.xdut.vprobe2))",
             "let ti = iy / ix",
             "let freq = real(frequency)",
             "let tvr = real(ac1.tv)", "let tvi = imag(ac1.tv)", "let tir = real(ti)", "let tii = imag(ti)",
             "wrdata loop.txt tvr tvi tir tii",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_loop(path):
    try:
        frequency, (tvr, tvi, tir, tii) = spice.read_columns(path, 4)
    except spice.SpiceError as error:
        raise LoopError(str(error)) from None
    return frequency, middlebrook(tvr + 1j * tvi, tir + 1j * tii)


def points(sizing_path, limits_path):
    committed = sizing.load(sizing_path)
    low, high = committed["filter"]["ibias_lo_na"] * 1e-9, committed["filter"]["ibias_hi_na"] * 1e-9
    corners = [sizing.corner_of(limits_path, name) for name in CORNERS]
    return committed, [(corner, end, current, mode) for corner in corners
                       for end, current in (("lo", low), ("hi", high)) for mode in MODES]


def hint(committed, corner, end):
    """Starting voltages of s and r from the sizing, which the operating point needs at the cold corners."""
    record = committed["corner"][corner.name]
    tag = "1khz" if end == "lo" else "10khz"
    source = committed["filter"]["vcm"] + record[f"vsg_{tag}"]
    return {"s": source, "r": source - record[f"vds0_ibias_{end}_mv"] * 1e-3}


def run_one(cell_text, committed, corner, end, current, mode):
    folder = BUILD / f"{corner.name}_{end}_{mode}"
    vcm = committed["filter"]["vcm"]
    text = deck(cell_text, corner, current, mode, hint(committed, corner, end)).replace("{vcm}", f"{vcm:g}")
    spice.run(text, folder)
    frequency, loop = read_loop(folder / "loop.txt")
    return margin(frequency, loop)


def run(sizing_path, limits_path="signoff/biquad.limits.toml", jobs=2):
    committed, jobs_list = points(sizing_path, limits_path)
    cell_text = render.gm_ota(committed, sizing_path, probe=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, cell_text, committed, *job) for job in jobs_list]
        results = [future.result() for future in futures]
    return [(corner.name, end, current, mode, result)
            for (corner, end, current, mode), result in zip(jobs_list, results)]


def target(corner_name):
    return TARGET_DEG.get(corner_name, TARGET_DEFAULT_DEG)


def report(rows, fc_by_point):
    lines = ["| corner | end | ibias (nA) | loop | crossover (kHz) | crossover / fc | phase margin (deg) | target |",
             "|---|---|---|---|---|---|---|---|"]
    for name, end, current, mode, result in rows:
        fc = fc_by_point[(name, end)]
        lines.append(f"| {name} | {end} | {current * 1e9:.4g} | {mode} | {result.crossover_hz / 1e3:.4g} | "
                     f"{result.crossover_hz / fc:.3g} | {result.phase_margin_deg:.1f} | {target(name):g} |")
    return "\n".join(lines) + "\n"
