import sys

from .. import render, spice
from . import PostError, run

BAND_POINTS = render.TUNE["interior"] + 2
BAND_KHZ = tuple(value / 1e3 for _, value in render.TUNE_TARGETS_HZ)

# the deck stops the search once within 0.05 %, and the plan allows 0.2 %
BAND_TOLERANCE = 2e-3

# printed in place of the law when the band was not reached, so that the row fails
UNREACHED_PCT = 100.0

# the operating point at the 10 kHz end, from its own transient, against the DC sweep's
STATE_TOLERANCE_MV = 1.0


def read_band(text):
    """fc and ibias at each band point, in the order printed, and the operating-point check of the deck."""
    try:
        found = spice.printed(text, ("fc_khz", "ibias_na", "offset_mv", "state_offset_mv"))
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    for name in ("fc_khz", "ibias_na", "offset_mv"):
        if len(found[name]) != BAND_POINTS:
            raise PostError(f"the log holds {len(found[name])} values of {name}, not {BAND_POINTS}")
    if len(found["state_offset_mv"]) != 1:
        raise PostError(f"the log holds {len(found['state_offset_mv'])} values of state_offset_mv, not 1")
    return found


def linearity_pct(fc, ibias):
    """Half the spread of fc/ibias over its mean: the smallest band around one proportional law that holds every
    point, in percent."""
    if len(fc) != len(ibias) or len(fc) < 2:
        raise PostError(f"{len(fc)} cut-offs against {len(ibias)} currents")
    if min(fc) <= 0 or min(ibias) <= 0:
        raise PostError("a cut-off or a tuning current is not positive")
    ratios = [f / i for f, i in zip(fc, ibias)]
    return 100.0 * (max(ratios) - min(ratios)) / (max(ratios) + min(ratios))


def band_reached(fc):
    return all(abs(value / target - 1.0) <= BAND_TOLERANCE for value, target in zip((fc[0], fc[-1]), BAND_KHZ))


def figures(found):
    fc, ibias = found["fc_khz"], found["ibias_na"]
    state_error = abs(found["state_offset_mv"][0] - found["offset_mv"][-1])
    if state_error > STATE_TOLERANCE_MV:
        raise PostError(f"the operating point at the 10 kHz end sits {state_error:.2f} mV from the DC sweep's, so "
                        f"the sweep left the state that the cut-offs were measured in")
    if not band_reached(fc):
        print(f"boxtune post tune: the band runs from {fc[0]:.4g} to {fc[-1]:.4g} kHz, not from {BAND_KHZ[0]:g} to "
              f"{BAND_KHZ[1]:g} kHz", file=sys.stderr)
        return [("linearity_pct", UNREACHED_PCT)]
    return [("linearity_pct", linearity_pct(fc, ibias))]


if __name__ == "__main__":
    sys.exit(run("tune", lambda folder, text: figures(read_band(text))))
