import re
import sys

import numpy as np

from .. import render, spice
from . import PostError, run

HARMONICS = 10

# the deck's own step, so that an even record falls on the grid and needs no interpolation
SAMPLES_PER_PERIOD = render.THD["steps_per_period"]

# two methods on one record: numpy's FFT over the window and ngspice's fourier over the last period
METHODS_AGREE = 0.10

# the harmonics of the window against those of the one before it, in percent of the fundamental: a start
# transient still dying shows here. The bound is a hundredth of the figure, and never less than 0.005 %.
SETTLED_SHARE = 0.01
SETTLED_PCT = 0.005

_FOURIER = re.compile(r"^\s*No\. Harmonics:\s*\d+,\s*THD:\s*(\S+)\s*%", re.M)


def harmonics(time, value, hz, periods):
    """Amplitudes of the fundamental and its harmonics 2 to HARMONICS over the last whole periods of a record.

    The record is resampled onto an even grid of the window, so ngspice's uneven time steps do no harm."""
    if periods != int(periods) or periods < 1:
        raise PostError(f"a window of {periods:g} periods is not a whole number of periods")
    periods = int(periods)
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 4 * periods * HARMONICS:
        raise PostError(f"a record of {len(time)} points is too short for {periods} periods")
    if np.any(np.diff(time) <= 0):
        raise PostError("the record's time does not rise")
    span = periods / hz
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise PostError(f"the record spans {time[-1] - time[0]:.6g} s, less than {periods} periods of {hz:g} Hz")
    count = periods * SAMPLES_PER_PERIOD
    grid = time[-1] - span + np.arange(count) * (span / count)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) * 2 / count
    return spectrum[periods * np.arange(1, HARMONICS + 1)]


def thd_pct(time, value, hz, periods):
    amplitudes = harmonics(time, value, hz, periods)
    if amplitudes[0] <= 0:
        raise PostError("the record holds no fundamental")
    return 100.0 * float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def settled(time, value, hz, periods):
    """The harmonics of the last window against those of the window before it, in percent of the fundamental."""
    end = time[-1] - periods / hz
    earlier = time <= end * (1 + 1e-12)
    last = harmonics(time, value, hz, periods)
    before = harmonics(time[earlier], value[earlier], hz, periods)
    return 100.0 * float(np.max(np.abs(last[1:] - before[1:])) / last[0])


def drift_allowed(value):
    return max(SETTLED_PCT, SETTLED_SHARE * value)


def read_record(path):
    """Time, vout and n1 from the deck's wrdata file."""
    try:
        time, (vout, n1) = spice.read_columns(path, 2, least=4 * HARMONICS)
    except spice.SpiceError as error:
        raise PostError(str(error)) from None
    return time, vout, n1


def fourier_pct(text):
    """THD of each point as ngspice's fourier printed it, in the order printed."""
    found = _FOURIER.findall(text)
    try:
        return [float(value) for value in found]
    except ValueError:
        raise PostError(f"ngspice's fourier printed a THD that is not a number: {found}") from None


def figures(folder, log_text):
    sines = render.sines()
    fourier = fourier_pct(log_text)
    if len(fourier) != len(sines):
        raise PostError(f"the log holds {len(fourier)} fourier analyses, not {len(sines)}")
    lines = []
    for sine, second in zip(sines, fourier):
        hz, window = float(sine["hz"]), sine["window"]
        time, vout, n1 = read_record(folder / f"thd_{sine['tag']}.txt")
        value = thd_pct(time, vout, hz, window)
        drift = settled(time, vout, hz, window)
        if drift > drift_allowed(value):
            raise PostError(f"at {sine['hz']} Hz the harmonics move by {drift:.3g} % of the fundamental from one "
                            f"window to the next, against a THD of {value:.3g} %, so the start transient has not died")
        if abs(second - value) > METHODS_AGREE * value:
            raise PostError(f"at {sine['hz']} Hz the FFT gives {value:.4g} % and ngspice's fourier {second:.4g} %")
        window_start = time >= time[-1] - window / hz
        lines += [("thd_pct", value), ("thd_fourier_pct", second),
                  ("vout_min_mv", 1e3 * float(vout[window_start].min())),
                  ("n1_min_mv", 1e3 * float(n1[window_start].min()))]
    return lines


if __name__ == "__main__":
    sys.exit(run("thd", figures))
