import argparse
import math
import re
import resource
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import spice

NETLIST = Path("build/netlist/envdet.spice")
BENCH = Path("build/benches/rf.sp")
BUILD = Path("build/rf_check")
SIGNOFF = ["signoff", "sim", "signoff/baseband.toml", "rf", "--corner", "tt", "--schematic"]
TIMEOUT_S = 3 * 3600

PROCESS = "tt"
TEMP = 27
VDD = 1.4
IED = 40e-9
OPTIONS = ".option gmin=1e-15 reltol=1e-4"

CARRIER_HZ = 433.92e6
AMPLITUDE = 5e-3
STEPS_PER_PERIOD = 16

# plain carriers: frequency, whole periods before the carrier, settling time and whole periods averaged at the end
SLOW = (1e6, 20, 60e-6, 20)
FAST = (CARRIER_HZ, 1000, 30e-6, 2000)
CARRIER_STEPS = (16, 64, 256)

# amplitude modulation
DEPTH = 0.2
REFERENCE_HZ = 2e3
MODULATION_HZ = (30e3, 45e3, 60e3)
SETTLE_S = 60e-6
LEAST_WINDOW_S = 100e-6
CELLS = 64
HARMONICS = 3

# one-device sweep of the detector, in carrier amplitudes either side of its operating point
SWEEP_SPAN = 4
SWEEP_POINTS_PER_AMPLITUDE = 50
FIT_DEGREE = 8


class CheckError(RuntimeError):
    pass


# records

def _record(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise CheckError(f"a record needs two or more samples of time and value alike, not {time.shape} and "
                         f"{value.shape}")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise CheckError("the record holds values that are not finite")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise CheckError("the record's time does not rise")
    return time, value


def _covered(time, start, end, period):
    # ngspice ends a run within rounding of its stop time, so a hair past the last sample is accepted
    slack = 1e-6 * period + 1e-12 * abs(end)
    if start < time[0] - slack or end > time[-1] + slack:
        raise CheckError(f"the record runs from {time[0]:.6g} to {time[-1]:.6g} s and does not cover the window "
                         f"from {start:.6g} to {end:.6g} s")


def _integral(time, value, points):
    """Trapezoid integral of the record from its first sample to each point, the record taken as piecewise linear."""
    offset = value[0]
    level = value - offset
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (level[1:] + level[:-1]) / 2)])
    points = np.clip(points, time[0], time[-1])
    index = np.clip(np.searchsorted(time, points, "right") - 1, 0, time.size - 2)
    partial = (points - time[index]) * (level[index] + np.interp(points, time, level)) / 2
    return running[index] + partial + offset * (points - time[0])


def period_mean(time, value, start, period, count=1):
    """Time average of the record over count whole periods from start, on the record's own uneven steps."""
    time, value = _record(time, value)
    if not period > 0 or int(count) != count or count < 1:
        raise CheckError(f"a window needs a positive period and a whole count of one or more, not {period:g} "
                         f"and {count}")
    end = start + count * period
    _covered(time, start, end, period)
    first, last = _integral(time, value, np.array([start, end]))
    return float((last - first) / (end - start))


def tone(time, value, frequency, start, periods, cells=CELLS, trend=True):
    """Phasor s + jc of the record's component s sin + c cos at frequency over whole periods, phase zero at start.

    The record is averaged over cells of equal width, which is exact on the uneven grid and rejects the carrier's
    ripple. An offset, the tone and its low harmonics and, with trend, a straight line are fitted to the cell means
    by least squares, and the result is corrected for the cells' own sinc response. The harmonics are fitted as
    well because a straight line over whole periods is not orthogonal to them."""
    time, value = _record(time, value)
    if not frequency > 0 or int(periods) != periods or periods < 1 or int(cells) != cells or cells < 2 * HARMONICS + 2:
        raise CheckError(f"a tone needs a positive frequency, one whole period or more and {2 * HARMONICS + 2} cells "
                         f"or more a period, not {frequency:g} Hz, {periods} periods and {cells} cells")
    period = 1 / frequency
    _covered(time, start, start + periods * period, period)

    edges = start + np.arange(periods * cells + 1) * (period / cells)
    means = np.diff(_integral(time, value, edges)) / np.diff(edges)
    centres = (edges[1:] + edges[:-1]) / 2
    phase = 2 * math.pi * frequency * (centres - start)
    columns = [np.ones_like(centres)]
    for harmonic in range(1, HARMONICS + 1):
        columns += [np.sin(harmonic * phase), np.cos(harmonic * phase)]
    if trend:
        columns.append((centres - centres.mean()) * frequency)
    solution = np.linalg.lstsq(np.column_stack(columns), means, rcond=None)[0]
    return complex(solution[1], solution[2]) / np.sinc(1 / cells)


def tone_amplitude(time, value, frequency, start, periods, cells=CELLS, trend=True):
    """Peak amplitude of the record's component at frequency over whole periods from start."""
    return abs(tone(time, value, frequency, start, periods, cells, trend))


def corner_frequency(frequencies, gains, level=1 / math.sqrt(2)):
    """First frequency where the relative gain falls through level, interpolated in dB against log frequency."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if frequencies.ndim != 1 or frequencies.shape != gains.shape or frequencies.size < 2:
        raise CheckError("the corner needs two or more frequencies, each with its gain")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(gains))):
        raise CheckError("the gains or frequencies are not finite")
    if np.any(frequencies <= 0) or np.any(np.diff(frequencies) <= 0) or np.any(gains <= 0):
        raise CheckError("the frequencies must rise from above zero and every gain must be positive")

    below = np.flatnonzero(gains < level)
    if below.size == 0:
        raise CheckError(f"the gain stays at {level:.4g} or above up to {frequencies[-1]:g} Hz")
    if below[0] == 0:
        raise CheckError(f"the gain is below {level:.4g} already at {frequencies[0]:g} Hz")
    index = below[0]
    x = np.log(frequencies[index - 1:index + 1])
    y = 20 * np.log10(gains[index - 1:index + 1])
    target = 20 * math.log10(level)
    return float(math.exp(x[0] + (target - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def follower_shift(overdrive, current, amplitude, degree=FIT_DEGREE):
    """Shift of a held source that keeps a follower's mean current when its gate swings by amplitude, quasi-statically.

    overdrive is V_SG less its operating value and current the drain current at each point. A polynomial fitted
    over the sweep is averaged over one cycle, and the shift is found by bisection."""
    overdrive, current = _record(overdrive, current)
    if not amplitude > 0 or overdrive[0] > -2 * amplitude or overdrive[-1] < 2 * amplitude:
        raise CheckError(f"the sweep from {overdrive[0]:.4g} to {overdrive[-1]:.4g} V does not span twice the "
                         f"amplitude of {amplitude:.4g} V either side")
    if np.any(np.diff(current) <= 0):
        raise CheckError("the follower's current does not rise with V_SG over the sweep")

    scale = overdrive[-1] - overdrive[0]
    fit = np.polynomial.Polynomial.fit(overdrive, current, degree, window=[-1, 1])
    swing = amplitude * np.sin(2 * math.pi * np.arange(256) / 256)
    held = fit(0.0)

    def excess(shift):
        return float(np.mean(fit(shift + swing)) - held)

    low, high = -amplitude, amplitude
    if not excess(low) < 0 < excess(high):
        raise CheckError("the mean current does not cross its operating value within one amplitude of shift")
    while high - low > 1e-12 * scale:
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# decks

def load_lines(bench=BENCH):
    """The rf bench's load of out, as it stands."""
    bench = Path(bench)
    if not bench.is_file():
        raise CheckError(f"{bench} is missing; render it with boxtune benches")
    lines = [line.strip() for line in bench.read_text().split("\n") if re.match(r"(vload|xload)\w*\s", line)]
    if not any(line.startswith("vload") for line in lines) or not any(line.startswith("xload") for line in lines):
        raise CheckError(f"{bench} holds no vload and xload lines")
    return lines


def detector_lines(netlist=NETLIST):
    """Every unit of the detector MD from the rendered envdet, as instance name, model and parameters."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist} is missing; render it with boxtune netlist")
    units = []
    for line in netlist.read_text().split("\n"):
        words = line.split()
        if words and re.fullmatch(r"xmd_\d+", words[0]):
            if len(words) < 6:
                raise CheckError(f"the detector unit is garbled: {line.strip()}")
            units.append((words[0], words[5], " ".join(words[6:])))
    if not units:
        raise CheckError(f"{netlist} holds no unit of the detector MD")
    return units


def deck(title, sources, commands, netlist=None, load=()):
    """A deck at tt, with envdet supplied and loaded as in the rf bench when a netlist is given."""
    lines = [f"* {title}", *spice.header(PROCESS, TEMP), OPTIONS]
    if netlist is not None:
        lines += [f".include {Path(netlist).resolve()}", f"vdd vdd 0 {VDD:g}", f"ven en 0 {VDD:g}",
                  f"iied vdd ied dc {IED:g}", *load, "xdut rf out ied en vdd 0 envdet"]
    return "\n".join([*lines, *sources, ".control", *commands, ".endc", ".end", ""])


def linear_deck(netlist, load):
    units = detector_lines(netlist)
    current = " + ".join(f"@m.xdut.{name}.m{model}[id]" for name, model, _ in units)
    return deck("envdet operating point and the linear path from the detector's source to out",
                ["vrf rf 0 dc 0", "iprobe 0 xdut.sd dc 0 ac 1n"],
                ["op", "let vg0 = v(xdut.g)", "let vs0 = v(xdut.sd)", "let vout0 = v(out)", f"let id0 = {current}",
                 "print vg0 vs0 vout0 id0",
                 "ac dec 20 1 10meg",
                 "let gain = mag(v(out))", "let ratio = mag(v(out)) / mag(v(xdut.sd))",
                 "meas ac mid find gain at=1000", "meas ac a1_gain find ratio at=1000",
                 "let edge = mid / sqrt(2)", "meas ac corner_hz when gain=edge fall=last"],
                netlist, load)


def device_deck(netlist, vg0, vs0):
    units = detector_lines(netlist)
    span = SWEEP_SPAN * AMPLITUDE
    step = AMPLITUDE / SWEEP_POINTS_PER_AMPLITUDE
    return deck("detector MD alone, drain on vss and well on its held source, gate swept about its operating point",
                [f"{name} 0 gate source source {model} {parameters}" for name, model, parameters in units]
                + [f"vsource source 0 {vs0:.9g}", f"vgate gate 0 {vg0:.9g}"],
                [f"dc vgate {vg0 - span:.9g} {vg0 + span + step / 2:.9g} {step:.9g}", "let current = -i(vsource)",
                 "wrdata device.txt current"])


def carrier_window(carrier):
    """Carrier start, start of the last window and the run's stop time of a plain carrier."""
    frequency, before, settle, average = carrier
    start = before / frequency
    last = start + settle
    return start, last, last + average / frequency


def carrier_deck(netlist, load, carrier, steps):
    frequency = carrier[0]
    start, _, stop = carrier_window(carrier)
    step = 1 / frequency / steps
    return deck(f"envdet with a {AMPLITUDE * 1e3:g} mV carrier at {frequency / 1e6:g} MHz from {start * 1e6:.4g} us, "
                f"step T/{steps}",
                [f"vrf rf 0 dc 0 sin(0 {AMPLITUDE:g} {frequency:.15g} {start:.15g})"],
                ["save v(out) v(xdut.g) v(xdut.sd)", f"tran {step:.15g} {stop:.15g} 0 {step:.15g}",
                 "write carrier.raw v(out) v(xdut.g) v(xdut.sd)"],
                netlist, load)


def am_window(frequency):
    """Start and whole periods of the window that a modulated run is read over."""
    skip = max(SETTLE_S, 2 / frequency)
    return skip, max(1, math.ceil(LEAST_WINDOW_S * frequency - 1e-9))


def am_deck(netlist, load, frequency):
    step = 1 / CARRIER_HZ / STEPS_PER_PERIOD
    start, periods = am_window(frequency)
    envelope = f"{AMPLITUDE:g}*(1+{DEPTH:g}*sin(2*pi*{frequency:g}*time))"
    return deck(f"envdet with a {AMPLITUDE * 1e3:g} mV carrier at {CARRIER_HZ / 1e6:g} MHz, {DEPTH:g} modulated at "
                f"{frequency / 1e3:g} kHz",
                [f"brf rf 0 v = {envelope}*sin(2*pi*{CARRIER_HZ:.15g}*time)"],
                ["save v(out) v(xdut.g) v(xdut.sd)",
                 f"tran {step:.15g} {start + periods / frequency:.15g} 0 {step:.15g}",
                 "write am.raw v(out) v(xdut.g) v(xdut.sd)"],
                netlist, load)


# figures of each run

def carrier_figures(record, carrier):
    frequency, before, _, average = carrier
    period = 1 / frequency
    _, last, _ = carrier_window(carrier)
    time = record["time"]
    vsg = record["v(xdut.sd)"] - record["v(xdut.g)"]

    def shift(value):
        return period_mean(time, value, last, period, average) - period_mean(time, value, 0.0, period, before)

    # the gate's mean over the last window against the one before it
    earlier = period_mean(time, record["v(xdut.g)"], last - average * period, period, average)
    drift = period_mean(time, record["v(xdut.g)"], last, period, average) - earlier
    return {"out_shift": shift(record["v(out)"]), "vsg_shift": shift(vsg), "gate_shift": shift(record["v(xdut.g)"]),
            "gate_drift": drift / (average * period),
            "gate": tone_amplitude(time, record["v(xdut.g)"], frequency, last, average),
            "vsg": tone_amplitude(time, vsg, frequency, last, average)}


def am_figures(record, frequency):
    time, out = record["time"], record["v(out)"]
    start, periods = am_window(frequency)
    phasors = {node: tone(time, record[key], frequency, start, periods)
               for node, key in (("out", "v(out)"), ("gate", "v(xdut.g)"), ("source", "v(xdut.sd)"))}

    # out follows the detector's source through A1 alone, so out / v(sd) at f_m splits out into the part that the
    # gate's own movement brings and the part of the detector's V_SG
    share = phasors["gate"] / phasors["source"]
    return {"tone": abs(phasors["out"]),
            "untrended": tone_amplitude(time, out, frequency, start, periods, trend=False),
            "detector": abs(phasors["out"] * (1 - share)), "gate": abs(phasors["out"] * share),
            "shift": period_mean(time, out, start, 1 / frequency, periods) - out[0],
            "start": start, "periods": periods}


def bench_figures(text):
    """conversion_gain and bandwidth_khz of the rf bench at tt from what signoff sim prints."""
    found = {}
    for name in ("conversion_gain", "bandwidth_khz"):
        match = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
        if not match:
            raise CheckError(f"signoff sim printed no {name}")
        found[name] = float(match[1])
        if not math.isfinite(found[name]):
            raise CheckError(f"signoff sim printed {name} = {match[1]}")
    return found


def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _execute(job):
    """One run and its figures, with the CPU time of its children. A worker takes one job at a time, so the
    difference is this run's alone."""
    name, text, folder, analyse, arguments = job
    before = _cpu()
    if text is None:
        done = subprocess.run(SIGNOFF, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=TIMEOUT_S)
        Path(folder).mkdir(parents=True, exist_ok=True)
        Path(folder, "signoff.out").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise CheckError(f"{' '.join(SIGNOFF)} exited with {done.returncode}; see {folder}/signoff.out")
        result = analyse(done.stdout, *arguments)
    else:
        spice.run(text, folder, name, TIMEOUT_S)
        raws = sorted(Path(folder).glob("*.raw"))
        if len(raws) != 1:
            raise CheckError(f"ngspice wrote {len(raws)} raw files in {folder}, not one")
        result = analyse(spice.read_raw(raws[0]), *arguments)
    return result, _cpu() - before


def _simple(text, folder, name):
    before = _cpu()
    log = spice.run(text, folder, name, TIMEOUT_S)
    return log, _cpu() - before


# the whole check

def run(netlist=NETLIST, bench=BENCH, out=BUILD, jobs=4):
    load = load_lines(bench)
    out = Path(out)
    costs = {}

    # operating point, A1 and the one-device sweep
    log, costs["linear"] = _simple(linear_deck(netlist, load), out / "linear", "linear")
    point = spice.values(log, ["vg0", "vs0", "vout0", "id0", "a1_gain", "corner_hz"])
    _, costs["device"] = _simple(device_deck(netlist, point["vg0"], point["vs0"]), out / "device", "device")
    sweep, (current,) = spice.read_columns(out / "device" / "device.txt", 1)
    order = np.argsort(point["vg0"] - sweep)
    overdrive, current = (point["vg0"] - sweep)[order], current[order]
    held = float(np.interp(0.0, overdrive, current))
    if abs(held - point["id0"]) > 0.01 * abs(point["id0"]):
        raise CheckError(f"the detector alone draws {held * 1e9:.4g} nA at its operating point, not the "
                         f"{point['id0'] * 1e9:.4g} nA that it draws in envdet")

    # transients and the bench, longest first
    frequencies = (REFERENCE_HZ, *MODULATION_HZ)
    modulated = [(f"am_{frequency / 1e3:g}k", am_deck(netlist, load, frequency), am_figures, (frequency,))
                 for frequency in frequencies]
    plain = {f"{name}_{steps}": (carrier_deck(netlist, load, carrier, steps), carrier_figures, (carrier,))
             for name, carrier in (("fast", FAST), ("slow", SLOW)) for steps in CARRIER_STEPS}
    order = [modulated[0], (f"fast_{CARRIER_STEPS[-1]}", *plain[f"fast_{CARRIER_STEPS[-1]}"]), *modulated[1:],
             ("signoff", None, bench_figures, ())]
    order += [(name, *entry) for name, entry in plain.items() if name not in {item[0] for item in order}]
    results = {}
    with ProcessPoolExecutor(max_workers=max(1, min(jobs, 4))) as pool:
        futures = {name: pool.submit(_execute, (name, text, out / name, analyse, arguments))
                   for name, text, analyse, arguments in order}
        try:
            for name, future in futures.items():
                results[name], costs[name] = future.result()
        except BaseException:
            for future in futures.values():
                future.cancel()
            raise

    # quasi-static law with the whole carrier on the gate, and with the V_SG swing of the finest slow run
    law_shift = follower_shift(overdrive, current, AMPLITUDE)
    swing = results[f"slow_{CARRIER_STEPS[-1]}"]["vsg"]
    swung_shift = follower_shift(overdrive, current, swing)
    modulated = [results[f"am_{frequency / 1e3:g}k"] for frequency in frequencies]
    relative = {key: [item[key] / modulated[0][key] for item in modulated] for key in ("tone", "detector")}
    figures = dict(point=point, law_shift=law_shift, swing=swing, swung_shift=swung_shift, relative=relative,
                   corner={key: corner_frequency(frequencies, gains) for key, gains in relative.items()},
                   frequencies=frequencies)
    return report(netlist, bench, results, costs, figures)


def report(netlist, bench, results, costs, figures):
    point = figures["point"]
    square = AMPLITUDE ** 2
    gain = point["a1_gain"]
    signed = results["signoff"]
    lines = [f"# envdet conversion gain and envelope bandwidth at {PROCESS}", "",
             f"Schematic {netlist} at {PROCESS}, {VDD:g} V, {TEMP:g} C, ied {IED * 1e9:g} nA from vdd, out loaded as in "
             f"{bench}, carrier {AMPLITUDE * 1e3:g} mV peak at rf. The detector sits at V_G {point['vg0']:.4f} V, "
             f"V_S {point['vs0']:.4f} V and I_D {point['id0'] * 1e9:.4g} nA. A1's gain v(out) / v(sd) at 1 kHz "
             f"is {gain:.4g}. Shifts are means over the last window less the means before the carrier.", "",
             "## Conversion gain", "",
             "| run | step | out shift / A^2 (V/V2) | A1 x V_SG shift / A^2 (V/V2) | gate shift (uV) "
             "| gate drift (uV/us) | gate / A | V_SG swing / A | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|",
             f"| rf bench, signoff sim | T/{STEPS_PER_PERIOD} | {signed['conversion_gain']:.4g} | | | | | | "
             f"{costs['signoff']:.0f} |"]
    for name, carrier in (("fast", FAST), ("slow", SLOW)):
        for steps in CARRIER_STEPS:
            item = results[f"{name}_{steps}"]
            lines.append(f"| {carrier[0] / 1e6:g} MHz | T/{steps} | {abs(item['out_shift']) / square:.4g} | "
                         f"{gain * abs(item['vsg_shift']) / square:.4g} | {item['gate_shift'] * 1e6:.3g} | "
                         f"{item['gate_drift']:.3g} | {item['gate'] / AMPLITUDE:.4f} | "
                         f"{item['vsg'] / AMPLITUDE:.4f} | {costs[f'{name}_{steps}']:.0f} |")
    for frequency in figures["frequencies"]:
        item = results[f"am_{frequency / 1e3:g}k"]
        lines.append(f"| {CARRIER_HZ / 1e6:g} MHz, {DEPTH:g} modulated at {frequency / 1e3:g} kHz, mean over "
                     f"A^2 (1 + m^2 / 2) | T/{STEPS_PER_PERIOD} | "
                     f"{abs(item['shift']) / (square * (1 + DEPTH ** 2 / 2)):.4g} | | | | | | below |")
    lines += ["", "| quasi-static law of the detector alone | source shift (uV) | times A1 over A^2 (V/V2) | CPU (s) |",
              "|---|---|---|---|",
              f"| gate swing A, source held | {figures['law_shift'] * 1e6:.2f} | "
              f"{gain * abs(figures['law_shift']) / square:.4g} | {costs['linear'] + costs['device']:.1f} |",
              f"| V_SG swing of the T/{CARRIER_STEPS[-1]} slow run ({figures['swing'] * 1e3:.3f} mV) | "
              f"{figures['swung_shift'] * 1e6:.2f} | {gain * abs(figures['swung_shift']) / square:.4g} | |",
              "", "## Envelope bandwidth", "",
              "| f_m (kHz) | window | out at f_m (mV) | relative | relative, no trend term | gate's part (mV) "
              "| V_SG's part, relative | CPU (s) |",
              "|---|---|---|---|---|---|---|---|"]
    first = results[f"am_{REFERENCE_HZ / 1e3:g}k"]
    for index, frequency in enumerate(figures["frequencies"]):
        name = f"am_{frequency / 1e3:g}k"
        item = results[name]
        lines.append(f"| {frequency / 1e3:g} | {item['periods']} periods from {item['start'] * 1e6:.4g} us | "
                     f"{item['tone'] * 1e3:.4f} | {figures['relative']['tone'][index]:.4f} | "
                     f"{item['untrended'] / first['untrended']:.4f} | {item['gate'] * 1e3:.4f} | "
                     f"{figures['relative']['detector'][index]:.4f} | {costs[name]:.0f} |")
    lines += ["", "| figure | value (kHz) |", "|---|---|",
              f"| -3 dB of out in the modulated runs | {figures['corner']['tone'] / 1e3:.4g} |",
              f"| -3 dB of V_SG's part of out | {figures['corner']['detector'] / 1e3:.4g} |",
              f"| rf bench bandwidth_khz, signoff sim | {signed['bandwidth_khz']:.4g} |",
              f"| own .ac of v(out) for a current into the detector's source | {point['corner_hz'] / 1e3:.4g} |", "",
              f"The runs took {sum(costs.values()):.0f} s of CPU time in all."]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m boxtune.rf_check",
                                     description="envdet's conversion gain and envelope bandwidth at tt against a "
                                                 "slow carrier, the quasi-static law and modulated carriers")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--bench", type=Path, default=BENCH)
    parser.add_argument("--out", type=Path, default=BUILD)
    parser.add_argument("--jobs", type=int, default=4, help="parallel runs, four at most")
    args = parser.parse_args(argv)

    try:
        lines = run(args.netlist, args.bench, args.out, args.jobs)
    except (CheckError, spice.SpiceError, subprocess.TimeoutExpired) as error:
        print(f"boxtune rf_check: {error}", file=sys.stderr)
        return 1
    text = "\n".join(lines) + "\n"
    args.out.mkdir(parents=True, exist_ok=True)
    (args.out / "report.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
