import math

import numpy as np

from .kit import KitError

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


class RelationError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def _positive(**values):
    for name, value in values.items():
        if not value > 0:
            raise RelationError(f"{name} must be positive, not {value!r}")


# detector

def follower_shift(amplitude, slope):
    """Shift of a weak-inversion follower's source for a carrier of the given peak amplitude: slope ln I0(A/slope).

    slope is the voltage of one e-fold of the drain current, n U_T in weak inversion."""
    _positive(slope=slope)
    if amplitude < 0:
        raise RelationError(f"amplitude must not be negative, not {amplitude!r}")
    return slope * math.log(float(np.i0(amplitude / slope)))


def square_law_gain(slope):
    """The small-carrier limit of the shift over the square of the amplitude, in V/V^2."""
    _positive(slope=slope)
    return 1.0 / (4.0 * slope)


def detector_slope(table, corner, device, geometry, current, step=1.1):
    """The follower's effective e-fold voltage at its density: 1 / (gm/I_D (1 + dln(gm/I_D)/dln I_D)).

    The shift is a quarter of the curvature of ln I_D against V_GS, which is gm/I_D only in deep weak
    inversion; the kit table's gm/I_D in saturation gives the rest."""
    _positive(current=current)
    density = current / geometry.squares
    try:
        low = table.gm_id_sat(device, corner.process, corner.temp, geometry.l, density / step ** 0.5)
        high = table.gm_id_sat(device, corner.process, corner.temp, geometry.l, density * step ** 0.5)
    except KitError as error:
        raise RelationError(f"detector: {error}") from None
    mean = math.sqrt(low * high)
    slope = math.log(high / low) / math.log(step)
    curvature = mean * (1.0 + slope)
    if not curvature > 0:
        raise RelationError(f"detector: gm/I_D falls faster than I_D rises at {density:g} A per square")
    return 1.0 / curvature


def attenuation(coupling, load):
    """The share of the carrier that a coupling capacitor passes onto a node with the given capacitance."""
    _positive(coupling=coupling)
    if load < 0:
        raise RelationError(f"load must not be negative, not {load!r}")
    return coupling / (coupling + load)


# amplifier

def amplifier_gain(c_in, c_f, c_p, open_loop):
    """Gain of the capacitive-feedback stage, C_in / C_f, less its loop's error."""
    _positive(c_in=c_in, c_f=c_f, open_loop=open_loop)
    noise_gain = (c_in + c_f + c_p) / c_f
    return (c_in / c_f) / (1.0 + noise_gain / open_loop)


def follower_gain(slope, temp_c, vds):
    """Gain of a weak-inversion source follower whose drain sits vds above its source.

    Near its drain the channel current falls as 1 - exp(-V_DS/U_T), which loads the follower as much as its gm."""
    _positive(slope=slope, vds=vds)
    ut = thermal_voltage(temp_c)
    fall = math.exp(-vds / ut)
    conductance = fall / (ut * (1.0 - fall))
    return (1.0 / slope) / (1.0 / slope + conductance)


def pole_hz(gm, capacitance):
    _positive(gm=gm, capacitance=capacitance)
    return gm / (2.0 * math.pi * capacitance)


def two_pole_bandwidth(first, second):
    """The -3 dB frequency of two real poles in cascade."""
    _positive(first=first, second=second)
    a, b = 1.0 / first ** 2, 1.0 / second ** 2
    return math.sqrt((-(a + b) + math.sqrt((a + b) ** 2 + 4.0 * a * b)) / (2.0 * a * b))


# noise

def shot_density(current):
    """Current noise of a device in weak inversion, A/rtHz."""
    if current < 0:
        raise RelationError(f"current must not be negative, not {current!r}")
    return math.sqrt(2.0 * CHARGE * current)


def voltage_density(currents, gm):
    """The shot noise of the given currents at a node whose conductance is gm, V/rtHz."""
    _positive(gm=gm)
    return math.sqrt(sum(shot_density(current) ** 2 for current in currents)) / gm


def pseudo_resistor_noise(temp_c, resistance, capacitance, f_low):
    """Noise of a resistor on a capacitor above f_low, where the RC corner lies far below it, V rms."""
    _positive(resistance=resistance, capacitance=capacitance, f_low=f_low)
    corner = 1.0 / (2.0 * math.pi * resistance * capacitance)
    if corner > f_low / 10:
        raise RelationError(f"the RC corner {corner:g} Hz is not far below {f_low:g} Hz")
    kt = BOLTZMANN * (temp_c + 273.15)
    return math.sqrt(kt / (math.pi ** 2 * resistance * capacitance ** 2 * f_low))


def band_rms(density, f_low, f_high):
    if not 0 < f_low < f_high:
        raise RelationError(f"band {f_low:g} to {f_high:g} Hz is empty")
    return density * math.sqrt(f_high - f_low)


# reference, clip and release

def delay(capacitance, threshold, current):
    """Time for a current to charge a capacitor from zero to a threshold."""
    _positive(capacitance=capacitance, threshold=threshold, current=current)
    return capacitance * threshold / current
