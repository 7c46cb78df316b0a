import math

import pytest

from boxtune import detector


def test_follower_shift_against_the_bessel_series():
    # I0(x) = 1 + x^2/4 + x^4/64 + ..., worked by hand at A = 20 mV, n U_T = 38.8 mV
    x = 0.020 / 0.0388
    expected = 0.0388 * math.log(1 + x ** 2 / 4 + x ** 4 / 64 + x ** 6 / 2304)
    assert detector.follower_shift(0.020, 0.0388) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(2.536e-3, rel=1e-3)


def test_small_carrier_follows_the_square_law():
    slope = 1.5 * detector.thermal_voltage(27)
    assert detector.square_law_gain(slope) == pytest.approx(6.446, rel=1e-3)
    assert detector.follower_shift(1e-3, slope) / 1e-6 == pytest.approx(detector.square_law_gain(slope), rel=1e-3)


def test_gain_falls_with_temperature_at_a_fixed_slope_factor():
    cold, hot = (detector.square_law_gain(1.5 * detector.thermal_voltage(t)) for t in (-40, 85))
    assert cold / hot == pytest.approx(358.15 / 233.15, rel=1e-6)


def test_attenuation_is_a_capacitive_divider():
    assert detector.attenuation(1e-12, 65e-15) == pytest.approx(1 / 1.065)
    with pytest.raises(detector.RelationError):
        detector.attenuation(0.0, 1e-15)


def test_amplifier_gain_by_hand():
    # noise gain (1 + 0.02 + 0.03) / 0.02 = 52.5, so 50 / (1 + 0.0525)
    assert detector.amplifier_gain(1e-12, 20e-15, 30e-15, 1000) == pytest.approx(47.506, rel=1e-4)
    with pytest.raises(detector.RelationError):
        detector.amplifier_gain(1e-12, 20e-15, 30e-15, 0)


def test_follower_gain_by_hand():
    # U_T = 25.852 mV at 27 C; exp(-40/25.852) = 0.2128, so the drain term is 10.457 /V against 1/35 mV
    assert detector.follower_gain(0.035, 27, 0.040) == pytest.approx(0.7321, rel=1e-3)
    assert detector.follower_gain(0.035, 27, 0.200) > 0.99


def test_pole_and_two_poles():
    assert detector.pole_hz(1e-6, 1e-12) == pytest.approx(159.155e3, rel=1e-5)
    assert detector.two_pole_bandwidth(100e3, 100e3) == pytest.approx(100e3 * math.sqrt(math.sqrt(2) - 1))
    assert detector.two_pole_bandwidth(50e3, 1e9) == pytest.approx(50e3, rel=1e-6)
    assert detector.two_pole_bandwidth(40e3, 90e3) == detector.two_pole_bandwidth(90e3, 40e3) < 40e3


def test_shot_noise_by_hand():
    assert detector.shot_density(40e-9) == pytest.approx(1.1321e-13, rel=1e-4)
    assert detector.voltage_density([40e-9] * 4, 0.8e-6) == pytest.approx(283.0e-9, rel=1e-3)
    with pytest.raises(detector.RelationError):
        detector.shot_density(-1e-9)


def test_pseudo_resistor_noise_of_the_plan():
    # kT / (pi^2 R C^2 f) at 85 C, 1e12 ohm, 1 pF, above 10 Hz
    assert detector.pseudo_resistor_noise(85, 1e12, 1e-12, 10) == pytest.approx(7.079e-6, rel=1e-3)
    with pytest.raises(detector.RelationError):
        detector.pseudo_resistor_noise(85, 1e9, 1e-12, 10)


def test_band_and_delay():
    assert detector.band_rms(100e-9, 10, 1010) == pytest.approx(100e-9 * math.sqrt(1000))
    assert detector.delay(100e-15, 0.7, 10e-9) == pytest.approx(7e-6)
    with pytest.raises(detector.RelationError):
        detector.band_rms(1e-9, 10, 10)
    with pytest.raises(detector.RelationError):
        detector.delay(100e-15, 0.7, 0.0)
