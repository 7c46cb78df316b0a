import math
from dataclasses import dataclass, field

import numpy as np

from . import relations

BOLTZMANN = 1.380649e-23

# drain thermal noise of the kit's models in weak and moderate inversion as a multiple of 4 kT gm (BSIM4 with
# tnoimod = 1 puts the nfets above shot noise and the low-threshold pfet below it), and gate-referred flicker noise
# K / (W L f^ef), K in V^2 um^2 at 1 Hz; both from one-device .noise runs at tt, 27 C (tests/test_noise.py)
THERMAL_GM = {"nfet_01v8": 1.28, "nfet_01v8_lvt": 1.2, "pfet_01v8_lvt": 0.47}
FLICKER = {"nfet_01v8": (3.6e-10, 0.84), "nfet_01v8_lvt": (1.4e-10, 1.2), "pfet_01v8_lvt": (6.0e-11, 0.88)}

# the noise bench integrates from 10 Hz to 10 fc
START_HZ = 10.0
STOP_FC = 10.0
GRID = 600

# the device groups of one transconductor whose noise reaches the output; every other device of gm_ota adds to the
# common mode of the pair, which moves no output current at rest, or is a cascode in series with one branch
GROUPS = {
    "pair": ("M1", "M2"),
    "TIA inputs": ("MA", "MB"),
    "TIA loads": ("MSA", "MSB"),
    "TIA folds": ("MDA", "MNA", "MDB", "MNB", "MKC1", "MKC2"),
    "conveyors": ("M3", "M4"),
    "output copies": ("M5", "M6", "M7", "M8"),
}
REST = "rest"


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Source:
    """One device's noise at the input of its transconductor: white V^2/Hz and flicker V^2/Hz at 1 Hz."""
    device: str
    group: str
    thermal: float
    flicker: float
    exponent: float


@dataclass(frozen=True)
class Prediction:
    """Output noise of the biquad in V^2 over the band, thermal and flicker, by group."""
    fc: float
    groups: dict = field(default_factory=dict)

    @property
    def thermal(self):
        return sum(value[0] for value in self.groups.values())

    @property
    def flicker(self):
        return sum(value[1] for value in self.groups.values())

    @property
    def total(self):
        return self.thermal + self.flicker

    def rms(self, group=None):
        """uVrms of one group, or of the whole output."""
        value = self.total if group is None else sum(self.groups[group])
        return math.sqrt(value) * 1e6


def group_of(device):
    for group, members in GROUPS.items():
        if device in members:
            return group
    return REST


def coefficients(model):
    if model not in THERMAL_GM or model not in FLICKER:
        raise NoiseError(f"no noise coefficients for {model}")
    return THERMAL_GM[model], FLICKER[model]


def device_noise(model, geometry, temp, gm):
    """Drain current noise of one saturated device: white A^2/Hz and flicker A^2/Hz at 1 Hz, with its exponent."""
    thermal, (flicker, exponent) = coefficients(model)
    return thermal * 4.0 * BOLTZMANN * (temp + 273.15) * gm, gm * gm * flicker / geometry.area, exponent


def triode_noise(temp, current, vds):
    """White drain current noise of a triode device at small V_DS: 4 kT g_ds0 with g_ds0 = I_D / V_DS."""
    return 4.0 * BOLTZMANN * (temp + 273.15) * current / vds


def sources(table, corner, core, point, devices):
    """The noise of every device of one transconductor at its input.

    devices maps the sizing's names of the pair, the TIA, the conveyors and the output copies to (model, Geometry).
    A TIA device's noise current is balanced at its output like a current of the input MA, so it reaches the pair
    as a differential V_SD of that current over gm of MA, and the pair turns a differential V_SD into an input
    voltage (V_ov - V_DS0) / V_DS0 times as large. A conveyor's noise reaches the output through the 1/N copy, a
    copy's or an output fold device's directly; both are divided by Gm. The pair's drain noise is divided by N Gm,
    its flicker noise adds at the gate."""
    temp = corner.temp
    ibias = point.ibias

    def gm_per_current(model, geometry, current):
        return relations.gm_per_current(table, corner, model, geometry, current)

    def need(name):
        if name not in devices:
            raise NoiseError(f"no device {name} to take the noise of")
        return devices[name]

    input_current = core.tia_tail_ratio * ibias / 4.0
    load_current = core.tia_load_ratio * ibias
    fold_current = load_current - input_current
    pair_current = core.tail_ratio * ibias / 2.0
    branch = pair_current / core.division
    if fold_current <= 0 or point.vds0 <= 0 or point.gm <= 0:
        raise NoiseError(f"no noise path at ibias {ibias * 1e9:.3g} nA at {corner.name}")
    model, geometry = need("MA")
    gm_input = input_current * gm_per_current(model, geometry, input_current)
    tia_gain = (point.vov - point.vds0) / point.vds0 / gm_input

    found = []

    def add(name, current, gain):
        model, geometry = need(name)
        white, flicker, exponent = device_noise(model, geometry, temp,
                                                current * gm_per_current(model, geometry, current))
        found.append(Source(name, group_of(name), white * gain ** 2, flicker * gain ** 2, exponent))

    for name in ("MA", "MB"):
        add(name, input_current, tia_gain)
    for name in ("MSA", "MSB"):
        add(name, load_current, tia_gain)
    for name in GROUPS["TIA folds"]:
        add(name, fold_current, tia_gain)
    for name in ("M3", "M4"):
        add(name, pair_current, 1.0 / (core.division * point.gm))
    for name in GROUPS["output copies"]:
        add(name, branch, 1.0 / point.gm)
    for name in ("M1", "M2"):
        model, geometry = need(name)
        _, (flicker, exponent) = coefficients(model)
        white = triode_noise(temp, pair_current, point.vds0) / (core.division * point.gm) ** 2
        found.append(Source(name, "pair", white, flicker / geometry.area, exponent))
    return found


def _integral(values, frequency):
    return float(np.sum((values[1:] + values[:-1]) * np.diff(frequency)) / 2.0)


def weights(fc, c_ratio, exponents, start=START_HZ, stop_fc=STOP_FC, grid=GRID):
    """Integrals over the band of |H1|^2 / f^e and |H2|^2 / f^e for each exponent e (0 for white noise).

    H1 takes a source at the input of the first transconductor to the output, the low-pass 1 / D(s), and H2 one
    at the input of the second, s tau1 / D(s), with D(s) = 1 + s tau1 + s^2 tau1 tau2, tau1 = C1 / Gm and
    tau2 = C2 / Gm, and the pole 1 / sqrt(tau1 tau2) at fc, as the Butterworth ratio C1 / C2 = 2 puts it."""
    if fc <= 0 or c_ratio <= 0:
        raise NoiseError(f"no filter at fc {fc:g} Hz and C1 / C2 {c_ratio:g}")
    omega0 = 2.0 * math.pi * fc
    tau1 = math.sqrt(c_ratio) / omega0
    frequency = np.logspace(math.log10(start), math.log10(stop_fc * fc), grid)
    s = 2j * math.pi * frequency
    denominator = 1.0 + s * tau1 + s * s / omega0 ** 2
    low = np.abs(1.0 / denominator) ** 2
    band = np.abs(s * tau1 / denominator) ** 2
    found = {}
    for exponent in set(exponents):
        scale = frequency ** -exponent
        found[exponent] = (_integral(low * scale, frequency), _integral(band * scale, frequency))
    return found


def output_noise(found, fc, c_ratio):
    """The biquad's output noise from the sources of one transconductor, which both carry alike."""
    integrals = weights(fc, c_ratio, [0.0] + [source.exponent for source in found])
    white = sum(integrals[0.0])
    groups = {}
    for source in found:
        thermal, flicker = groups.get(source.group, (0.0, 0.0))
        groups[source.group] = (thermal + source.thermal * white,
                                flicker + source.flicker * sum(integrals[source.exponent]))
    return Prediction(fc, groups)
