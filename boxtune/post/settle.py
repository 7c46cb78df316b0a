import sys

import numpy as np

from .. import render, spice
from . import PostError, run
from .tune import BAND_TOLERANCE

BAND = 0.01

# the bench's run length, printed when vout is still outside the band at the end of the record
NEVER_US = 1500.0

LEAST_POINTS = 10

# each bench's figures from the tables that render its deck: the name printed, the deck's wrdata record, the names of
# the final value and of the start of the settling that the deck prints once each, and the band point whose cut-off
# the deck prints in turn as fc_khz
CASES = {
    "settle": tuple((point["figure"], point["record"], point["vfinal"], render.SETTLE["start"], float(point["khz"]))
                    for point in render.SETTLE["points"]),
    "powerup": tuple((ramp["figure"], ramp["record"], render.POWERUP["vfinal"], ramp["start"],
                      float(render.POWERUP["khz"])) for ramp in render.POWERUP["ramps"]),
}


def read_log(text, names):
    """The final values and the start times that the deck printed, each once."""
    try:
        return spice.values(text, sorted(set(names)))
    except spice.SpiceError as error:
        raise PostError(str(error)) from None


def read_cutoffs(text, bench):
    """The cut-off that the deck printed at each band point it settles at, in order."""
    points = sorted({case[4] for case in CASES[bench]}, reverse=True)
    try:
        found = spice.printed(text, ("fc_khz",))["fc_khz"]
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    if len(found) != len(points):
        raise PostError(f"the log holds {len(found)} values of fc_khz, not {len(points)}")
    return dict(zip(points, found))


def read_record(path):
    """Time and vout from the deck's wrdata file."""
    try:
        time, (vout,) = spice.read_columns(path, 1, least=LEAST_POINTS)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    return time, vout


def settle_us(time, value, vfinal, t_enable, scale=None, never=NEVER_US):
    """Time from the enable edge to the last entry of vout into the band around vfinal, in us, and never when the
    last sample lies outside it.

    The band's half-width is BAND times scale, which is vfinal unless given (a fall to vss takes the level it falls
    from). The entry lies between the last sample outside the band and the next one, where the straight line through
    the two crosses the band's edge. A sample on the edge counts as inside."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < LEAST_POINTS:
        raise PostError(f"a record of {len(time)} points is too short, it needs {LEAST_POINTS}")
    if np.any(np.diff(time) <= 0):
        raise PostError("the record's time does not rise")
    if time[0] > t_enable:
        raise PostError(f"the record starts at {time[0]:.6g} s, after the enable edge at {t_enable:.6g} s")
    if time[-1] <= t_enable:
        raise PostError(f"the record ends at {time[-1]:.6g} s, not after the enable edge at {t_enable:.6g} s")
    scale = vfinal if scale is None else scale
    if scale == 0:
        raise PostError("the band's scale is 0 V, so there is no band around the final value")

    # both edges are compared directly, so that a sample placed on one counts as inside
    half = BAND * abs(scale)
    low, high = vfinal - half, vfinal + half
    outside = (value < low) | (value > high)
    outside[time < t_enable] = False

    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(time) - 1:
        return never

    edge = high if value[last] > high else low
    share = (value[last] - edge) / (value[last] - value[last + 1])
    instant = time[last] + share * (time[last + 1] - time[last])
    return (instant - t_enable) * 1e6


def unreached(bench, cutoffs, point, figure, value):
    """Whether the search left the band point more than its tolerance from its frequency; says what stands instead."""
    if abs(cutoffs[point] / point - 1.0) <= BAND_TOLERANCE:
        return False
    print(f"boxtune post {bench}: the cut-off is {cutoffs[point]:.4g} kHz, not {point:g} kHz, so {figure} is "
          f"{value:g}", file=sys.stderr)
    return True


def figures(folder, log_text, bench):
    cases = CASES[bench]
    fall = render.SETTLE["fall"]
    cutoffs = read_cutoffs(log_text, bench)
    names = [name for case in cases for name in case[2:4]]
    found = read_log(log_text, names + ([fall["vhigh"], fall["start"]] if bench == "settle" else []))
    lines = []
    for figure, record, vfinal, start, point in cases:
        time, vout = read_record(folder / record)
        # a block that does not reach the point has no final value there to settle to
        if unreached(bench, cutoffs, point, figure, NEVER_US):
            lines.append((figure, NEVER_US))
            continue
        lines.append((figure, settle_us(time, vout, found[vfinal], found[start])))
    if bench == "settle":
        lines.append(disable_line(folder, found, cutoffs))
    return lines


def disable_line(folder, found, cutoffs):
    """Time from the falling edge of en to the last entry of vout into the band of 1 % of the en-high value around
    vss, at the 10 kHz point; the record's length after the edge when it never enters, or when the block did not
    reach the point."""
    fall = render.SETTLE["fall"]
    time, vout = read_record(folder / fall["record"])
    never = (time[-1] - found[fall["start"]]) * 1e6
    if unreached("settle", cutoffs, fall["khz"], fall["figure"], never):
        return fall["figure"], never
    return fall["figure"], settle_us(time, vout, 0.0, found[fall["start"]], scale=found[fall["vhigh"]], never=never)


def main(argv):
    if len(argv) != 2 or argv[1] not in CASES:
        print(f"usage: python3 -m boxtune.post.settle {'|'.join(CASES)}", file=sys.stderr)
        return 2
    return run(argv[1], lambda folder, text: figures(folder, text, argv[1]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
