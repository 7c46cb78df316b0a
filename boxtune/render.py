import math
from pathlib import Path

import jinja2

from . import sizing

TEMPLATES = Path(__file__).parent / "templates"


def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


CELLS = ("lpf_bias", "gm_ota", "lpf_biquad")


def netlist(sizing_path, out_dir="build/netlist"):
    committed = sizing.load(sizing_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in CELLS + (("envdet",) if "envdet" in committed else ()):
        path = out / f"{name}.spice"
        path.write_text(cell_text(committed, sizing_path, name))
        paths.append(path)
    return paths


def cell_text(committed, sizing_path, name, probe=False):
    """One cell's subcircuit from its template; probe adds the loop-gain sources to gm_ota."""
    return environment().get_template(f"{name}.spice.j2").render(cell=committed[name], sizing_path=sizing_path,
                                                                   probe=probe)


def lpf_biquad(committed, sizing_path):
    """The block with every cell it instantiates, for boxtune's own decks on the schematic."""
    return "\n".join(cell_text(committed, sizing_path, name) for name in CELLS)


def gm_ota(committed, sizing_path, probe=False):
    """The transconductor with the bias cell that feeds it, for boxtune's own decks."""
    return "\n".join([cell_text(committed, sizing_path, "lpf_bias"),
                      cell_text(committed, sizing_path, "gm_ota", probe)])


# gm bench
GM_POINTS = 5
STEP_MV = 10
STEP_AT_US = 10
STEP_STOP_US = {"lo": 2000, "hi": 200}

# rise times well inside the loop's time constant at each end, so the pair's gate capacitance does not kick d
STEP_RISE_US = {"lo": 2, "hi": 0.05}
AC_HZ = 10
SOURCE = {"w": 2, "l": 20}

# every corner takes the offset at the typical corner's 1 kHz current, as it runs the same tuning points
OFFSET_CORNER = "tt"


def tuning_points(low, high, count):
    """count currents spaced evenly in log from low to high, both ends included."""
    if not (0 < low < high) or count < 2:
        raise ValueError(f"tuning points need 0 < {low:g} < {high:g} and at least two of them")
    ratio = (high / low) ** (1.0 / (count - 1))
    return [low * ratio ** index for index in range(count)]


def offset_point(committed, sizing_path):
    """The typical corner's 1 kHz tuning current, where the gm bench takes the offset."""
    try:
        current = float(committed["corner"][OFFSET_CORNER]["ibias_1khz_na"]) * 1e-9
    except (KeyError, TypeError, ValueError):
        current = 0.0
    if not current > 0:
        raise sizing.DesignError(f"sizing {sizing_path} has no 1 kHz current at corner {OFFSET_CORNER}")
    return f"{current:.6g}"


# look bench
LOOK = {"per_decade": 50, "start_hz": "1", "stop_hz": "10meg", "gain_hz": "10"}


def look_text(committed, sizing_path):
    filter_ = committed["filter"]
    ends = [("lo", f"{filter_['ibias_lo_na'] * 1e-9:.6g}"), ("hi", f"{filter_['ibias_hi_na'] * 1e-9:.6g}")]
    return environment().get_template("look.sp.j2").render(
        sizing_path=sizing_path, vcm=filter_["vcm"], load_pf=filter_["vout_load_pf"], ends=ends, source=SOURCE,
        **LOOK)


# tune bench
TUNE = {"per_decade": 100, "start_hz": "1", "stop_hz": "10meg", "gain_hz": "10", "floor_to_hz": "9meg",
        "optran_step": "20u", "optran_stop": "5m", "steps": 8, "interior": 7, "hold": 5e-4}
TUNE_TARGETS_HZ = (("1k", 1e3), ("10k", 10e3))

# the pin-current sweep brackets both ends for a mirror ratio from 0.69 to 1.44; its first point is only a
# lead-in, whose currents carry the transient's capacitor currents
TUNE_SWEEP = {"start": -0.15, "stop": 1.1, "step": 0.05}


def _band_bench(name, committed, sizing_path, **values):
    """A bench of lpf_biquad that finds the 1 and 10 kHz points with the search of search.j2."""
    filter_ = committed["filter"]
    low, high = filter_["ibias_lo_na"] * 1e-9, filter_["ibias_hi_na"] * 1e-9
    if not 0 < low < high:
        raise sizing.DesignError(f"sizing {sizing_path} has no tuning range: {low:g} to {high:g} A")
    targets = {f"ln_{tag}": f"{math.log(value):.8g}" for tag, value in TUNE_TARGETS_HZ}
    return environment().get_template(f"{name}.sp.j2").render(
        sizing_path=sizing_path, vcm=filter_["vcm"], load_pf=filter_["vout_load_pf"], source=SOURCE,
        lo=f"{low:.6g}", span=f"{math.log(high / low):.8g}", ln_lo=f"{math.log(low):.8g}",
        ln_hi=f"{math.log(high):.8g}", sweep=TUNE_SWEEP, **targets, **TUNE, **values)


# the AC sweep of vout at each band end, which the tune deck writes out for the datasheet
RESPONSES = tuple({"tag": tag, "khz": f"{value / 1e3:g}", "record": f"response_{tag}.txt"}
                  for tag, value in TUNE_TARGETS_HZ)


def tune_text(committed, sizing_path):
    return _band_bench("tune", committed, sizing_path, responses=RESPONSES)


# thd bench: the sine runs for a whole number of periods; the post script takes the last window, and the one
# before it to see that the start transient has died. ngspice saves from the first step after the start, so the
# saved span begins a quarter period early.
THD = {"amplitude_v": 0.1, "fc_ratio": 0.2, "periods": 8, "window": 2, "steps_per_period": 500}


def sines():
    """Frequency, time step and saved span of the sine at each band end."""
    found = []
    for tag, fc in TUNE_TARGETS_HZ:
        hz = THD["fc_ratio"] * fc
        period = 1.0 / hz
        found.append({"tag": tag, "fc_khz": f"{fc / 1e3:g}", "hz": f"{hz:g}", "periods": THD["periods"],
                      "window": THD["window"], "step": f"{period / THD['steps_per_period']:.6g}",
                      "stop": f"{THD['periods'] * period:.6g}",
                      "start": f"{(THD['periods'] - 2 * THD['window'] - 0.25) * period:.6g}"})
    return found


def thd_text(committed, sizing_path):
    return _band_bench("thd", committed, sizing_path, amplitude=f"{THD['amplitude_v']:g}", sines=sines())


# noise bench: output noise integrated from 10 Hz to 10 fc
NOISE = {"start_hz": 10, "fc_ratio": 10, "per_decade": 20}


def noise_text(committed, sizing_path, contributions=False):
    """The noise bench; with contributions, every generator's integrated noise is written out at each band point."""
    bands = [{"tag": tag, "fc_khz": f"{fc / 1e3:g}", "start": f"{NOISE['start_hz']:g}",
              "stop": f"{NOISE['fc_ratio'] * fc:g}"} for tag, fc in TUNE_TARGETS_HZ]
    return _band_bench("noise", committed, sizing_path, bands=bands, noise_per_decade=NOISE["per_decade"],
                       contributions=contributions)


# settle bench: en rises at the edge after a hold, at the 10 kHz point for the specification's row and at the
# 1 kHz point, where the loops are slowest; the run ends at the time that post.settle prints when vout never settles
SETTLE = {"edge": "50u", "risen": "50.1u", "step": "0.5u", "stop": "1.5m", "lead": 0.05, "start": "t_enable",
          "points": [{"tag": "10k", "khz": 10, "vfinal": "vfinal", "record": "settle.txt", "figure": "settle_us"},
                     {"tag": "1k", "khz": 1, "vfinal": "vfinal_1k", "record": "settle_1k.txt",
                      "figure": "settle_1khz_us"}],
          # en falls at the 10 kHz point, from its en-high operating point, and vout is followed to vss
          "fall": {"edge": "2u", "fallen": "2.1u", "step": "2n", "stop": "20u", "start": "t_disable",
                   "record": "disable.txt", "figure": "disable_us", "vhigh": "vfinal", "khz": 10.0}}

# power-up bench: the supply ramps from 0 with en tied high, fast and slow, and each run goes on as long after it
POWERUP = {"after": "1.5m", "khz": 10, "vfinal": "vfinal",
           "ramps": [{"time": "20u", "step": "0.5u", "stop": "1.52m", "start": "t_fast", "record": "powerup_fast.txt",
                      "figure": "powerup_fast_us"},
                     {"time": "2m", "step": "1u", "stop": "3.5m", "start": "t_slow", "record": "powerup_slow.txt",
                      "figure": "powerup_slow_us"}]}


def settle_text(committed, sizing_path):
    return _band_bench("settle", committed, sizing_path, settle=SETTLE)


def powerup_text(committed, sizing_path):
    return _band_bench("powerup", committed, sizing_path, powerup=POWERUP)


def gm_text(committed, sizing_path):
    filter_ = committed["filter"]
    low, high = filter_["ibias_lo_na"] * 1e-9, filter_["ibias_hi_na"] * 1e-9
    points = [f"{value:.6g}" for value in tuning_points(low, high, GM_POINTS)]
    return environment().get_template("gm.sp.j2").render(
        sizing_path=sizing_path, vcm=filter_["vcm"], points=points, step_mv=STEP_MV, step_at_us=STEP_AT_US,
        steps=[(end, current, STEP_STOP_US[end], STEP_RISE_US[end]) for end, current in (("lo", points[0]), ("hi", points[-1]))],
        ac_hz=AC_HZ, source=SOURCE, offset_point=offset_point(committed, sizing_path))


# dc and rf benches of envdet: the carrier starts from the en-high operating point, the small one long enough for A1
# to settle within its window, the large one a whole number of periods later
CARRIER_HZ = 433.92e6
RF = {"a_small": 5e-3, "a_large": 100e-3, "lead_periods": 1000, "small_periods": 10800, "large_periods": 3500,
      "steps_per_period": 16, "per_decade": 20, "ac_start": 1, "ac_stop": "10meg", "mid_hz": 1000}


def filter_load(committed):
    """The gates of the filter's input pair, with their channel at the level of s at the typical corner."""
    pair = committed["gm_ota"]["M2"]
    level = committed["filter"]["vcm"] + committed["corner"]["tt"]["vsg_1khz"]
    lines = [f"vload sload 0 {level:.4g}"]
    lines += [f"xload_{k} sload out sload sload sky130_fd_pr__{pair['model']} w={pair['w']} l={pair['l']} nf=1"
              for k in range(int(pair["units"]))]
    return "\n".join(lines)


def envdet_values(committed):
    if "envdet" not in committed or "detector" not in committed:
        raise sizing.DesignError("the sizing has no envdet")
    return {"ied": f"{committed['detector']['ied_na'] * 1e-9:.6g}", "vcm": committed["filter"]["vcm"],
            "load": filter_load(committed)}


def dc_text(committed, sizing_path):
    return environment().get_template("dc.sp.j2").render(sizing_path=sizing_path, **envdet_values(committed))


def rf_times():
    period = 1.0 / CARRIER_HZ
    t_small = RF["lead_periods"] * period
    t_large = t_small + RF["small_periods"] * period
    return period, t_small, t_large, t_large + RF["large_periods"] * period


def rf_text(committed, sizing_path):
    period, t_small, t_large, t_stop = rf_times()
    return environment().get_template("rf.sp.j2").render(
        sizing_path=sizing_path, carrier=f"{CARRIER_HZ:.8g}", carrier_mhz=f"{CARRIER_HZ / 1e6:g}",
        period=f"{period:.10g}", t_small=f"{t_small:.10g}", t_large=f"{t_large:.10g}", t_stop=f"{t_stop:.10g}",
        step=f"{period / RF['steps_per_period']:.6g}", a_small=f"{RF['a_small']:g}", a_large=f"{RF['a_large']:g}",
        a_rest=f"{RF['a_large'] - RF['a_small']:g}", a_small_mv=f"{RF['a_small'] * 1e3:g}",
        a_large_mv=f"{RF['a_large'] * 1e3:g}", per_decade=RF["per_decade"], ac_start=RF["ac_start"],
        ac_stop=RF["ac_stop"], mid_hz=RF["mid_hz"], **envdet_values(committed))


def benches(sizing_path, out_dir="build/benches"):
    data = sizing.load(sizing_path)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "gm.sp"
    path.write_text(gm_text(data, sizing_path))
    look = out / "look.sp"
    look.write_text(look_text(data, sizing_path))
    written = [path, look]
    for name, text in (("tune", tune_text), ("thd", thd_text), ("noise", noise_text), ("settle", settle_text),
                       ("powerup", powerup_text)):
        written.append(out / f"{name}.sp")
        written[-1].write_text(text(data, sizing_path))
    if "envdet" in data:
        for name, text in (("dc", dc_text), ("rf", rf_text)):
            written.append(out / f"{name}.sp")
            written[-1].write_text(text(data, sizing_path))
    return written
