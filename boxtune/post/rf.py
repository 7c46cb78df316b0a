import sys

import numpy as np

from .. import spice
from . import PostError, run

WINDOW_PERIODS = 200

# fewer samples than this per carrier period, on average over a window, and the carrier ripple no longer averages out
LEAST_SAMPLES_PER_PERIOD = 8

# the log's times are rounded, so a window may end a hair past the record's last sample (in carrier periods)
SLACK_PERIODS = 1e-6

# the window before the large carrier may differ from the one before it by this share of the shift, or out is
# still moving and the gain is not read
SETTLED = 0.02

NAMES = ("t_small", "t_large", "t_stop", "period", "a_small", "a_large")


def read_log(text):
    """The carrier's edges, period and amplitudes that the deck printed, each once."""
    try:
        found = spice.values(text, NAMES)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    for name in ("period", "a_small", "a_large"):
        if found[name] <= 0:
            raise PostError(f"{name} = {found[name]:g} is not positive")

    if not found["t_small"] < found["t_large"] < found["t_stop"]:
        raise PostError(f"the log's times are out of order: t_small = {found['t_small']:g}, "
                        f"t_large = {found['t_large']:g}, t_stop = {found['t_stop']:g}")
    span = WINDOW_PERIODS * found["period"]
    slack = SLACK_PERIODS * found["period"]
    for name, start, end in (("before the small carrier", 0.0, found["t_small"]),
                             ("with the small carrier", found["t_small"], found["t_large"]),
                             ("with the large carrier", found["t_large"], found["t_stop"])):
        least = 2 * span if name == "with the small carrier" else span
        if end - start < least - slack:
            raise PostError(f"the run spends {end - start:.6g} s {name}, less than one window of {WINDOW_PERIODS} "
                            f"periods ({span:.6g} s)")
    return found


def read_record(path):
    """Time and v(out) from the deck's wrdata file."""
    try:
        time, (vout,) = spice.read_columns(path, 1)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    if np.any(np.diff(time) <= 0):
        raise PostError(f"the time in {path.name} does not rise")
    return time, vout


def window_mean(time, value, start, period):
    """Time average of the record over WINDOW_PERIODS periods from start, its ends interpolated.

    The integral is taken by trapezoids on the record's own uneven steps, since a plain mean of the samples would
    weigh the dense stretches more."""
    end = start + WINDOW_PERIODS * period
    slack = SLACK_PERIODS * period
    if start < time[0] - slack or end > time[-1] + slack:
        raise PostError(f"the record runs from {time[0]:.6g} to {time[-1]:.6g} s and does not cover the window "
                        f"from {start:.6g} to {end:.6g} s")
    samples = np.searchsorted(time, end, "right") - np.searchsorted(time, start, "left")
    if samples < LEAST_SAMPLES_PER_PERIOD * WINDOW_PERIODS:
        raise PostError(f"the window from {start:.6g} s holds {samples / WINDOW_PERIODS:.3g} samples per period, "
                        f"fewer than {LEAST_SAMPLES_PER_PERIOD}")

    inside = slice(np.searchsorted(time, start, "right"), np.searchsorted(time, end, "left"))
    steps = np.concatenate([[start], time[inside], [end]])
    levels = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.sum(np.diff(steps) * (levels[1:] + levels[:-1])) / 2 / (end - start))


def figures(folder, log_text):
    found = read_log(log_text)
    time, vout = read_record(folder / "rf.txt")
    period = found["period"]
    span = WINDOW_PERIODS * period

    # levels just before each carrier edge
    v0 = window_mean(time, vout, found["t_small"] - span, period)
    v5 = window_mean(time, vout, found["t_large"] - span, period)
    earlier = window_mean(time, vout, found["t_large"] - 2 * span, period)
    if abs(v5 - earlier) > SETTLED * abs(v5 - v0):
        raise PostError(f"out moves by {abs(v5 - earlier) * 1e3:.3g} mV over the last two windows before the large "
                        f"carrier, more than {SETTLED:.0%} of its shift of {abs(v5 - v0) * 1e3:.3g} mV, so it has not settled")

    # whole windows from the large carrier's edge to the end, the last partial one dropped
    count = int((found["t_stop"] - found["t_large"] + SLACK_PERIODS * period) // span)
    shifts = [abs(window_mean(time, vout, found["t_large"] + index * span, period) - v0) for index in range(count)]

    return [("conversion_gain", abs(v5 - v0) / found["a_small"] ** 2), ("overload_mv", 1e3 * max(shifts))]


def main():
    return run("rf", figures)


if __name__ == "__main__":
    sys.exit(main())
