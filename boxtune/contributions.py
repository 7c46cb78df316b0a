import math
import re
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import crossings, kit, noise, render, sizing, spice

BUILD = Path("build/noise")
CORNERS = ("tt", "ff_hot")
TAGS = (("1k", "1khz"), ("10k", "10khz"))
BIAS = "bias cell"
SOURCE = "tuning source"

# ngspice's names for the noise generators of a BSIM4 device and of the kit's resistor model
MOS_KINDS = {"id": "thermal", "rd": "thermal", "rs": "thermal", "rg": "thermal", "1overf": "flicker",
             "igs": "gate and body", "igd": "gate and body", "igb": "gate and body", "rbpb": "gate and body",
             "rbpd": "gate and body", "rbps": "gate and body", "rbdb": "gate and body", "rbsb": "gate and body"}
RES_KINDS = {"thermal": "thermal", "1overf": "flicker"}
TOTAL_TOLERANCE = 0.005


class ContributionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Measured:
    """The noise bench's output noise at one band point, V^2 by (group, kind)."""
    tag: str
    parts: dict

    def rms(self, group=None, kind=None):
        value = sum(power for (name, part), power in self.parts.items()
                    if (group is None or name == group) and (kind is None or part == kind))
        return math.sqrt(value) * 1e6

    def groups(self):
        order = list(noise.GROUPS) + [noise.REST, BIAS, SOURCE]
        present = {name for name, _ in self.parts}
        return [name for name in order if name in present]


def deck(committed, sizing_path, corner):
    cells = render.lpf_biquad(committed, sizing_path)
    return crossings.deck(cells, render.noise_text(committed, sizing_path, contributions=True), corner)


def device_of(path, cell):
    """The sizing's device name of one instance path below xdut, and its group."""
    parts = path.split(".")
    if parts[0] != "xdut":
        if len(parts) == 1 and parts[0].startswith("x"):
            return parts[0], SOURCE
        raise ContributionError(f"a noise source outside the block: {path}")
    if len(parts) == 3 and parts[1] == "xbias":
        return parts[2], BIAS
    if len(parts) == 3 and re.fullmatch(r"xota\d", parts[1]):
        match = re.fullmatch(r"x(\w+?)_\d+(?:_\d+)?", parts[2])
        names = {name.lower(): name for name in cell}
        if match and match[1] in names:
            name = names[match[1]]
            return name, noise.group_of(name)
    raise ContributionError(f"no device of the sizing for the noise source {path}")


def read(path, tag, cell):
    """One band point's contributions from the raw file that the deck writes after its .noise."""
    path = Path(path)
    if not path.is_file():
        raise ContributionError(f"{path} is missing; the noise deck did not write it")
    try:
        vectors = spice.read_raw(path)
    except (spice.SpiceError, ValueError) as error:
        raise ContributionError(f"{path} can't be read: {error}") from None
    if "v(onoise_total)" not in vectors:
        raise ContributionError(f"{path} holds no total output noise")
    parts = defaultdict(float)
    for name, values in vectors.items():
        if not name.startswith("v(onoise_total") or name == "v(onoise_total)":
            continue
        mos = re.fullmatch(r"v\(onoise_total\.m\.(.+)\.msky130_fd_pr__\w+(?:\.(\w+))?\)", name)
        res = re.fullmatch(r"v\(onoise_total_r\.(.+)\.x0\.r(?:body|head)(?:_(\w+))?\)", name)
        if mos:
            if mos[2] is None:
                continue
            kind = MOS_KINDS.get(mos[2])
            where = mos[1]
        elif res:
            if res[2] is None:
                continue
            kind = RES_KINDS.get(res[2])
            where = res[1]
        else:
            raise ContributionError(f"{path}: a noise vector of no known form, {name}")
        if kind is None:
            raise ContributionError(f"{path}: a noise generator of no known kind, {name}")
        _, group = device_of(where, cell)
        parts[(group, kind)] += float(values[0]) ** 2
    total = float(vectors["v(onoise_total)"][0]) ** 2
    if not parts or abs(sum(parts.values()) - total) > TOTAL_TOLERANCE * total:
        raise ContributionError(f"{path}: the contributions add up to {math.sqrt(sum(parts.values())) * 1e6:.2f} "
                                f"uVrms against a total of {math.sqrt(total) * 1e6:.2f} uVrms")
    return Measured(tag, dict(parts))


def measure(committed, sizing_path, corner, folder):
    log = spice.run(deck(committed, sizing_path, corner), folder, "noise")
    printed = spice.printed(log, ["out_uvrms"])["out_uvrms"]
    if len(printed) != len(TAGS):
        raise ContributionError(f"the noise deck at {corner.name} printed {len(printed)} totals, not {len(TAGS)}")
    found = []
    for (tag, name), bench in zip(TAGS, printed):
        measured = read(Path(folder) / f"noise_{tag}.raw", tag, committed["gm_ota"])
        if abs(measured.rms() - bench) > TOTAL_TOLERANCE * bench:
            raise ContributionError(f"the raw total at {corner.name}, {name} is {measured.rms():.2f} uVrms against "
                                    f"{bench:.2f} printed")
        found.append(measured)
    return found


def run(sizing_path, design_path="designs/wurx_lpf.toml", limits_path="signoff/biquad.limits.toml",
        kit_path="kit/sky130.toml", corners=CORNERS, jobs=2, out=BUILD):
    """The noise bench with every device's contribution at each corner, on the schematic, beside the sizing's
    prediction from the design file and the kit table."""
    committed = sizing.load(sizing_path)
    chosen = [sizing.corner_of(limits_path, name) for name in corners]
    result = sizing.size(sizing.read_design(design_path), kit.Table.load(kit_path))
    for corner in chosen:
        if corner.name not in result["records"]:
            raise ContributionError(f"the sizing holds no corner {corner.name}")
    with ThreadPoolExecutor(max(1, jobs)) as pool:
        measured = list(pool.map(lambda corner: measure(committed, sizing_path, corner, Path(out) / corner.name),
                                 chosen))
    return [(corner, found, [result["noises"][(corner.name, name)] for _, name in TAGS])
            for corner, found in zip(chosen, measured)]


def _model(predicted, group):
    if group not in predicted.groups:
        return ("-", "-", "-")
    thermal, flicker = predicted.groups[group]
    return tuple(f"{math.sqrt(value) * 1e6:.1f}" for value in (thermal, flicker, thermal + flicker))


def report(sizing_path, rows):
    lines = ["# Output noise of lpf_biquad by device group", "",
             f"The noise bench of sizing {sizing_path} on the schematic, with the integrated contribution of every "
             "noise generator added in quadrature over each group of both transconductors, from 10 Hz to 10 fc. "
             "Beside each figure of the bench stands the sizing's prediction (noise.output_noise), which counts no "
             "common-mode path, cascode, bias cell or gate leakage. Figures in uVrms.", ""]
    for corner, measured, predicted in rows:
        for point, model in zip(measured, predicted):
            lines += [f"## {corner.name}, fc at {point.tag}Hz", "",
                      f"{corner.process}, {corner.vdd:g} V, {corner.temp:g} C, resistors {corner.res}, capacitors "
                      f"{corner.cap}.", "",
                      "| group | thermal | model | flicker | model | gate and body | total | model |",
                      "|---|---|---|---|---|---|---|---|"]
            for group in point.groups():
                thermal, flicker, total = _model(model, group)
                lines.append(f"| {group} | {point.rms(group, 'thermal'):.1f} | {thermal} | "
                             f"{point.rms(group, 'flicker'):.1f} | {flicker} | {point.rms(group, 'gate and body'):.1f} "
                             f"| {point.rms(group):.1f} | {total} |")
            lines.append(f"| all | {point.rms(kind='thermal'):.1f} | {math.sqrt(model.thermal) * 1e6:.1f} | "
                         f"{point.rms(kind='flicker'):.1f} | {math.sqrt(model.flicker) * 1e6:.1f} | "
                         f"{point.rms(kind='gate and body'):.1f} | {point.rms():.1f} | {model.rms():.1f} |")
            lines.append("")
    return "\n".join(lines)
