import os
import sys

import numpy as np

from .. import kit, render, sizing, spice
from . import PostError, run

DESIGN = "designs/wurx_lpf.toml"
SIZING = "designs/wurx_lpf.sizing.toml"
TABLE = "kit/sky130.toml"
LIMITS = "signoff/biquad.limits.toml"
POINT_NAMES = ("ibias_na", "vsr_mv", "vsd1_mv", "vsd2_mv", "gm_ns")
OFFSET_NAMES = ("iout_1khz_na", "gm_1khz_ns")
STEP_ENDS = ("lo", "hi")
STEP_AT = render.STEP_AT_US * 1e-6
STEP_RISE = {end: value * 1e-6 for end, value in render.STEP_RISE_US.items()}
SETTLED_FRACTION = 0.05
SMALLEST_EXCURSION = 1e-6


def read_points(text):
    """The deck's lines at each tuning point, in the order printed."""
    try:
        found = spice.printed(text, POINT_NAMES)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    counts = {name: len(values) for name, values in found.items()}
    if len(set(counts.values())) != 1 or not counts["gm_ns"]:
        raise PostError(f"the log holds unequal or no tuning points: {counts}")
    return [dict(zip(POINT_NAMES, row)) for row in zip(*(found[name] for name in POINT_NAMES))]


def read_offset_point(text):
    """DC output current and Gm at the 1 kHz point, each printed once."""
    try:
        return spice.values(text, OFFSET_NAMES)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None


def read_step(path):
    """Time and V_SD of M1 and M2 from the deck's wrdata file."""
    try:
        time, (first, second) = spice.read_columns(path, 2, least=100)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    return time, first, second


def overshoot_pct(time, value, step_at=STEP_AT):
    """Recovery overshoot of the V_DS0 loop after a step that disturbs V_SD.

    The excursion is the largest departure from the final value after the step. The overshoot is the
    largest departure to the other side after that peak, in percent of the excursion."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    after = time >= step_at
    if np.count_nonzero(after) < 10:
        raise PostError("the run ends too soon after the step")
    error = value[after] - value[-1]
    peak = int(np.argmax(np.abs(error)))
    excursion = error[peak]
    if abs(excursion) < SMALLEST_EXCURSION:
        raise PostError(f"the step moved V_SD by only {abs(excursion) * 1e6:.2f} uV, too little to judge")
    tail = error[int(len(error) * 0.9):]
    if np.max(np.abs(tail)) > SETTLED_FRACTION * abs(excursion):
        raise PostError("V_SD has not settled in the last tenth of the run")
    opposite = float(np.max(-np.sign(excursion) * error[peak:]))
    if opposite <= 0.0:
        return 0.0
    return 100.0 * opposite / abs(excursion)


def error_pct(predicted, simulated):
    if simulated <= 0:
        raise PostError(f"the simulated Gm {simulated:g} is not positive")
    return 100.0 * (predicted - simulated) / simulated


def vds0_diff_mv(point):
    """V_SD(M1) - V_SD(M2) at one tuning point, in mV."""
    # rounded to 1 nV, because a matched pair otherwise leaves the residue of the printed digits (about 1e-10 mV),
    # which reads as a figure without its unit prefix
    return round(point["vsd1_mv"] - point["vsd2_mv"], 6) + 0.0


def offset_mv(iout_na, gm_ns):
    # positive means the cell acts as if inp were this much higher (i(vout) is the current sourced at out)
    if gm_ns <= 0:
        raise PostError(f"the Gm {gm_ns:g} nS at the 1 kHz point is not positive")
    return 1e3 * iout_na / gm_ns


def figures(points, predicted, rt_ohm, steps, offset_point):
    lines = []
    for point, prediction in zip(points, predicted):
        lines.append(("error_pct", error_pct(prediction.gm * 1e9, point["gm_ns"])))
    for point in points:
        lines.append(("it_ratio", point["vsr_mv"] * 1e-3 / (rt_ohm * point["ibias_na"] * 1e-9)))
    for tag, point in (("lo", points[0]), ("hi", points[-1])):
        error = (point["vsd1_mv"] + point["vsd2_mv"]) / 2 - point["vsr_mv"]
        lines.append((f"vds0_error_{tag}_mv", error))
        lines.append((f"gm_{tag}_ns", point["gm_ns"]))
        lines.append((f"vds0_diff_{tag}_mv", vds0_diff_mv(point)))
    lines.append(("offset_1khz_mv", offset_mv(offset_point["iout_1khz_na"], offset_point["gm_1khz_ns"])))
    for tag in STEP_ENDS:
        time, first, second = steps[tag]
        start = STEP_AT + STEP_RISE[tag]
        lines.append(("vsd_overshoot_pct", max(overshoot_pct(time, first, start), overshoot_pct(time, second, start))))
    return lines


def run_figures(folder, text):
    name = os.environ.get("SIGNOFF_CORNER")
    if not name:
        raise PostError("SIGNOFF_CORNER is not set")
    points = read_points(text)
    offset_point = read_offset_point(text)
    corner = sizing.corner_of(LIMITS, name)
    table = kit.Table.load(TABLE)
    rt_ohm, predicted = sizing.predicted_points(DESIGN, SIZING, table, corner,
                                                [point["ibias_na"] * 1e-9 for point in points])
    steps = {tag: read_step(folder / f"step_{tag}.txt") for tag in STEP_ENDS}
    return figures(points, predicted, rt_ohm, steps, offset_point)


if __name__ == "__main__":
    sys.exit(run("gm", run_figures, (sizing.DesignError, kit.KitError, spice.SpiceError)))
