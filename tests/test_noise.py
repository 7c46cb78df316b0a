import math
import struct

import pytest

from boxtune import contributions, kit, noise, relations, sizing, spice
from boxtune.relations import Corner, Geometry
from test_sizing import ROOT, FlatTable, core, edited_design

TT = Corner("tt", "tt", 1.4, 27)
FOUR_KT_27C = 4 * 1.380649e-23 * 300.15


def flat_sources(tmp_path):
    design = sizing.read_design(edited_design(tmp_path))
    table = FlatTable(gm_id=25.0)
    point = relations.operating_point(table, TT, core(), 10e-9)
    found = noise.sources(table, TT, core(), point, sizing.noise_devices(design, core()))
    return {source.device: source for source in found}


def test_pair_and_tia_input_terms_by_hand(tmp_path):
    found = flat_sources(tmp_path)

    # pair: 4 kT I_D / V_DS0 with I_D = 8 x 10 nA / 2, over (N Gm)^2 = (3 x 66.7 nS)^2
    assert found["M1"].thermal == pytest.approx(FOUR_KT_27C * 4e-6 / 4e-14, rel=1e-3)
    assert found["M1"].thermal == pytest.approx(1.6576e-12, rel=1e-3)

    # TIA input at 10 nA, gm 250 nS: 1.2 x 4 kT gm, times ((V_ov - V_DS0) / V_DS0 / gm)^2 = (19.5 / 250 nS)^2
    assert found["MA"].thermal == pytest.approx(1.2 * FOUR_KT_27C * 250e-9 * (19.5 / 250e-9) ** 2, rel=1e-3)
    assert found["MA"].thermal == pytest.approx(3.0255e-11, rel=1e-3)

    # its flicker is the gate's K / (W L) times the same gain, 1.4e-10 / 144 um2 x 19.5^2
    assert found["MA"].flicker == pytest.approx(1.4e-10 / 144.0 * 19.5 ** 2, rel=1e-6)
    assert found["MA"].exponent == 1.2


def test_the_tia_gain_falls_as_v_ds0_rises(tmp_path):
    design = sizing.read_design(edited_design(tmp_path))
    table = FlatTable(gm_id=25.0)
    gains = []
    for rt in (1e6, 2e6):
        point = relations.operating_point(table, TT, core(rt), 10e-9)
        found = {source.device: source for source in
                 noise.sources(table, TT, core(rt), point, sizing.noise_devices(design, core(rt)))}
        gains.append(found["MA"].thermal)
    # (V_ov - V_DS0) / V_DS0 goes from 19.5 to (0.1 + 0.01 - 0.02) / 0.02 = 4.5
    assert gains[1] / gains[0] == pytest.approx((4.5 / 19.5) ** 2, rel=1e-3)


def test_every_group_of_the_model_has_its_devices(tmp_path):
    found = flat_sources(tmp_path)
    assert {source.group for source in found.values()} == set(noise.GROUPS)
    assert {source.device for source in found.values()} == {name for names in noise.GROUPS.values() for name in names}
    assert noise.group_of("MC") == noise.REST and noise.group_of("MKA") == noise.REST


def test_noise_bandwidths_of_the_butterworth_biquad():
    # low-pass: pi / 2 Q fc = 1.1107 fc; band-pass s tau1 / D: pi / 2 fc / Q = 2.2214 fc
    white = noise.weights(1000.0, 2.0, [0.0], start=1e-3, stop_fc=1e4, grid=40000)[0.0]
    assert white[0] == pytest.approx(1110.7, rel=2e-3)
    assert white[1] == pytest.approx(2221.4, rel=2e-3)

    # the bench's band from 10 Hz to 10 fc holds nearly all of it, and a flicker exponent weighs the low end
    band = noise.weights(1000.0, 2.0, [0.0, 1.0])
    assert 0.97 * 1110.7 < band[0.0][0] < 1110.7
    assert band[1.0][0] == pytest.approx(math.log(1000.0 / 10.0), rel=0.05)


def test_output_noise_adds_both_transconductors():
    source = noise.Source("M1", "pair", 1e-12, 0.0, 1.0)
    found = noise.output_noise([source], 1000.0, 2.0)
    white = noise.weights(1000.0, 2.0, [0.0])[0.0]
    assert found.thermal == pytest.approx(1e-12 * sum(white))
    assert found.flicker == 0.0
    assert found.rms() == pytest.approx(math.sqrt(1e-12 * sum(white)) * 1e6)


def test_greatest_noise_in_both_orders():
    low = noise.Prediction(1e3, {"pair": (1e-8, 0.0)})
    high = noise.Prediction(1e3, {"pair": (1e-8, 2e-9)})
    assert sizing.greatest({"a": low, "b": high}, "noise") == ("b", high)
    assert sizing.greatest({"b": high, "a": low}, "noise") == ("b", high)
    with pytest.raises(relations.ClosureError, match="noise: no corner point"):
        sizing.greatest({}, "noise")


def test_missing_coefficients_and_no_filter_are_refused(tmp_path, monkeypatch):
    with pytest.raises(noise.NoiseError, match="pfet_01v8_hvt"):
        noise.coefficients("pfet_01v8_hvt")
    with pytest.raises(noise.NoiseError, match="no filter"):
        noise.weights(0.0, 2.0, [0.0])

    # a model of the design without coefficients stops the sizing, naming the step
    monkeypatch.delitem(noise.FLICKER, "nfet_01v8")
    with pytest.raises(relations.ClosureError, match="noise: no noise coefficients for nfet_01v8"):
        sizing.size(sizing.read_design(edited_design(tmp_path)), kit.Table.load(ROOT / "kit" / "sky130.toml"))


def test_a_missing_device_is_refused(tmp_path):
    design = sizing.read_design(edited_design(tmp_path))
    table = FlatTable(gm_id=25.0)
    point = relations.operating_point(table, TT, core(), 10e-9)
    devices = sizing.noise_devices(design, core())
    del devices["MNB"]
    with pytest.raises(noise.NoiseError, match="MNB"):
        noise.sources(table, TT, core(), point, devices)


# the coefficients against one-device runs of the kit's models

def one_device(model, w, l, current, tmp_path):
    """Drain current noise at 1 MHz and 1 Hz of a device at the gate voltage of a diode carrying current."""
    nmos = model.startswith("n")
    rail = "0" if nmos else "vdd"
    lines = ["one device", *spice.header("tt", 27), "vdd vdd 0 1.4",
             f"ib {'0 g' if nmos else 'g 0'} {current}",
             f"xd g g {rail} {rail} sky130_fd_pr__{model} w={w} l={l} nf=1",
             "cg g 0 1", "eg gx 0 g 0 1", "vgs gs gx dc 0 ac 1", f"vd d 0 {0.6 if nmos else 0.8}",
             f"xm d gs {rail} {rail} sky130_fd_pr__{model} w={w} l={l} nf=1",
             "hmeas o 0 vd 1", "ro o 0 1e12",
             ".control", "op", f"let gm = @m.xm.msky130_fd_pr__{model}[gm]", "print gm",
             "noise v(o) vgs dec 1 1 1e6", "setplot noise1",
             "let s1 = onoise_spectrum[0]^2", "let s6 = onoise_spectrum[6]^2", "print s1 s6", ".endc", ".end"]
    found = spice.values(spice.run("\n".join(lines), tmp_path / model), ["gm", "s1", "s6"])
    return found["gm"], found["s1"], found["s6"]


@pytest.mark.parametrize("model, w, l, current", [("nfet_01v8", 2.0, 8.0, 2e-9), ("nfet_01v8_lvt", 9.0, 8.0, 7e-9),
                                                  ("pfet_01v8_lvt", 6.0, 4.0, 20e-9)])
def test_coefficients_against_one_device(model, w, l, current, tmp_path):
    gm, at_1hz, at_1mhz = one_device(model, w, l, current, tmp_path)
    thermal, (flicker, _) = noise.coefficients(model)
    assert at_1mhz / (FOUR_KT_27C * gm) == pytest.approx(thermal, rel=0.15)
    assert (at_1hz - at_1mhz) / gm ** 2 * w * l == pytest.approx(flicker, rel=0.25)


# reading the bench's contributions

def raw_file(path, vectors):
    """A binary ngspice raw file of one point."""
    names = list(vectors)
    header = ["Title: test", "Plotname: Integrated Noise", "Flags: real", f"No. Variables: {len(names)}",
              "No. Points: 1", "Variables:"] + [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = struct.pack(f"<{len(names)}d", *vectors.values())
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)
    return path


CELL = {"MA": {}, "M1": {}, "RT": {}, "MC": {}}


def good_vectors():
    return {"v(onoise_total)": math.sqrt(3e-8 + 4e-8 + 1e-10),
            "v(onoise_total.m.xdut.xota1.xma_0.msky130_fd_pr__nfet_01v8_lvt)": 1.0,
            "v(onoise_total.m.xdut.xota1.xma_0.msky130_fd_pr__nfet_01v8_lvt.id)": math.sqrt(3e-8),
            "v(onoise_total.m.xdut.xota2.xm1_1.msky130_fd_pr__pfet_01v8_lvt.1overf)": math.sqrt(4e-8),
            "v(onoise_total_r.xdut.xota1.xrt_0.x0.rbody_thermal)": math.sqrt(1e-10),
            "v(inoise_total)": 5.0}


def test_contributions_are_read_by_group_and_kind(tmp_path):
    found = contributions.read(raw_file(tmp_path / "n.raw", good_vectors()), "1k", CELL)
    assert found.rms("TIA inputs", "thermal") == pytest.approx(math.sqrt(3e-8) * 1e6)
    assert found.rms("pair", "flicker") == pytest.approx(math.sqrt(4e-8) * 1e6)
    assert found.rms(noise.REST) == pytest.approx(10.0)
    assert found.rms() == pytest.approx(math.sqrt(7.01e-8) * 1e6)


@pytest.mark.parametrize("edit, match", [
    (lambda v: v.pop("v(onoise_total)"), "no total"),
    (lambda v: v.update({"v(onoise_total.q.xdut.xq1)": 1e-5}), "no known form"),
    (lambda v: v.update({"v(onoise_total.m.xdut.xota1.xma_0.msky130_fd_pr__nfet_01v8_lvt.xyz)": 1e-5}), "no known kind"),
    (lambda v: v.update({"v(onoise_total.m.xdut.xota1.xzz_0.msky130_fd_pr__nfet_01v8_lvt.id)": 1e-5}), "no device"),
    (lambda v: v.update({"v(onoise_total)": 1e-3}), "add up"),
])
def test_garbled_contributions_fail(tmp_path, edit, match):
    vectors = good_vectors()
    edit(vectors)
    with pytest.raises(contributions.ContributionError, match=match):
        contributions.read(raw_file(tmp_path / "n.raw", vectors), "1k", CELL)


def test_a_missing_raw_file_fails(tmp_path):
    with pytest.raises(contributions.ContributionError, match="missing"):
        contributions.read(tmp_path / "none.raw", "1k", CELL)
