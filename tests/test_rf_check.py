import math

import numpy as np
import pytest

from boxtune import rf_check
from boxtune.rf_check import CheckError

PERIOD = 1e-6


def uneven(stop, count, seed=3):
    """A time grid from 0 to stop with steps of 0.4 to 1.6 of the nominal."""
    widths = 0.4 + 1.2 * np.random.default_rng(seed).random(count)
    return np.concatenate([[0.0], np.cumsum(widths)]) * stop / np.sum(widths)


# whole-period average

def test_sine_averages_to_its_offset():
    time = uneven(7.3 * PERIOD, 7300)
    value = 0.25 + 3e-3 * np.sin(2 * math.pi * time / PERIOD + 0.7)
    assert rf_check.period_mean(time, value, 1.1 * PERIOD, PERIOD, 5) == pytest.approx(0.25, abs=1e-9)


def test_step_averages_exactly():
    # 0.2 V up to 3.25 periods, 0.7 V from a hair later, so the record is exact as a piecewise-linear trace
    edge = 3.25 * PERIOD
    time = np.union1d(uneven(6 * PERIOD, 600), [edge, edge + 1e-15])
    value = np.where(time <= edge, 0.2, 0.7)
    assert rf_check.period_mean(time, value, 4 * PERIOD, PERIOD, 2) == pytest.approx(0.7, abs=1e-12)
    assert rf_check.period_mean(time, value, 2 * PERIOD, PERIOD, 2) == pytest.approx(0.2 + 0.5 * 0.375, abs=1e-9)


def test_short_record_fails():
    time = np.linspace(0, 0.8 * PERIOD, 100)
    with pytest.raises(CheckError, match="does not cover"):
        rf_check.period_mean(time, np.ones_like(time), 0.0, PERIOD)
    with pytest.raises(CheckError, match="does not cover"):
        rf_check.tone_amplitude(time, np.ones_like(time), 1 / PERIOD, 0.0, 1)


def test_nan_fails():
    time = np.linspace(0, 3 * PERIOD, 300)
    value = np.sin(2 * math.pi * time / PERIOD)
    value[150] = np.nan
    with pytest.raises(CheckError, match="not finite"):
        rf_check.period_mean(time, value, 0.0, PERIOD)
    with pytest.raises(CheckError, match="not finite"):
        rf_check.tone_amplitude(time, value, 1 / PERIOD, 0.0, 2)


# single-frequency amplitude

@pytest.mark.parametrize("trend", [True, False])
def test_sine_amplitude_on_uneven_grid(trend):
    time = uneven(4.5 * PERIOD, 9000)
    value = 0.6 + 1.6e-3 * np.sin(2 * math.pi * time / PERIOD + 1.1) + 0.8e-3 * np.cos(4 * math.pi * time / PERIOD)
    found = rf_check.tone_amplitude(time, value, 1 / PERIOD, 0.3 * PERIOD, 4, trend=trend)
    assert found == pytest.approx(1.6e-3, rel=1e-5)


def test_carrier_ripple_is_rejected():
    # a ripple as large as the tone, sixteen samples to its period
    time = uneven(4.5 * PERIOD, 72000)
    value = 1.6e-3 * np.sin(2 * math.pi * time / PERIOD) + 1.6e-3 * np.sin(2 * math.pi * 1000.37 * time / PERIOD)
    assert rf_check.tone_amplitude(time, value, 1 / PERIOD, 0.3 * PERIOD, 4) == pytest.approx(1.6e-3, rel=3e-4)


def test_trend_is_removed():
    time = uneven(3 * PERIOD, 6000)
    value = 2e-3 * np.sin(2 * math.pi * time / PERIOD) + 5e-3 * time / PERIOD
    assert rf_check.tone_amplitude(time, value, 1 / PERIOD, 0.0, 3) == pytest.approx(2e-3, rel=1e-5)
    assert rf_check.tone_amplitude(time, value, 1 / PERIOD, 0.0, 3, trend=False) != pytest.approx(2e-3, rel=0.1)


# -3 dB point

def test_corner_in_log_frequency():
    gains = 10 ** (np.array([0.0, -1.0, -7.0]) / 20)
    expected = 10 ** (4 + (20 * math.log10(math.sqrt(2)) - 1) / 6)
    assert rf_check.corner_frequency([1e3, 1e4, 1e5], gains) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("gains", [[1.0, 0.9, 0.8], [0.6, 0.5, 0.4], [1.0, float("nan"), 0.5]])
def test_corner_out_of_reach_fails(gains):
    with pytest.raises(CheckError):
        rf_check.corner_frequency([2e3, 3e4, 6e4], gains)


# quasi-static follower

def test_exponential_follower_shift():
    # a device in weak inversion moves its source by n U_T ln I0(A / n U_T)
    slope = 0.045
    overdrive = np.linspace(-0.02, 0.02, 401)
    current = 40e-9 * np.exp(overdrive / slope)
    expected = -slope * math.log(np.i0(5e-3 / slope))
    assert rf_check.follower_shift(overdrive, current, 5e-3) == pytest.approx(expected, rel=1e-6)


# decks and the bench's printout

def test_modulated_deck(monkeypatch, tmp_path):
    netlist = tmp_path / "envdet.spice"
    netlist.write_text(".subckt envdet rf out ied en vdd vss\n.ends envdet\n")
    monkeypatch.setattr(rf_check.spice, "header", lambda process, temp: ["* models"])
    text = rf_check.am_deck(netlist, ["vload sload 0 0.8678"], 45e3)
    step = f"{1 / 433.92e6 / 16:.15g}"
    start, periods = rf_check.am_window(45e3)
    assert f"tran {step} {start + periods / 45e3:.15g} 0 {step}" in text
    assert "uic" not in text
    assert ".option gmin=1e-15 reltol=1e-4" in text and "iied vdd ied dc 4e-08" in text
    assert start >= 60e-6 and periods / 45e3 >= 100e-6


def test_bench_printout():
    line = "rf tt: mid=0.068886, bandwidth_khz=47.071, a_small=0.005, conversion_gain=252.99, overload_mv=42.297\n"
    assert rf_check.bench_figures(line) == {"conversion_gain": 252.99, "bandwidth_khz": 47.071}
    with pytest.raises(CheckError, match="conversion_gain"):
        rf_check.bench_figures("rf tt: bandwidth_khz=47.071\n")
