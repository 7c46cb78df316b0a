from pathlib import Path

import pytest

from boxtune import relations, sweep

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "designs" / "wurx_lpf.sizing.toml"
DESIGN = ROOT / "designs" / "wurx_lpf.toml"
DEVICES = ("vsd_m0_min", "vds_ma_min", "vds_mb_min", "vds_mc_min", "vds_tail_min", "vds_itk_min", "vsd_load_min")
TEMPS = {"ss_cold": -40, "sf_cold": -40, "fs_cold": -40, "sf_cold_lh": -40, "fs_hot_lh": 85}


@pytest.fixture(scope="module")
def sweeps(tmp_path_factory):
    return {(item.corner, item.point): item for item in sweep.run(SIZING, DESIGN)}


POINTS = [(name, point) for name in sweep.CORNERS for point in ("1khz", "10khz")]


@pytest.mark.parametrize("name, point", POINTS)
def test_vds0_loop_holds_over_the_swing(sweeps, name, point):
    assert sweeps[(name, point)].values["vds0_dev_pct"] <= 5.0


@pytest.mark.parametrize("name, point", POINTS)
def test_output_current_holds_over_the_swing(sweeps, name, point):
    # the output sink M6 at the bottom of the swing; out of saturation it would lose tens of percent
    assert sweeps[(name, point)].values["out_dev_pct"] <= 5.0


@pytest.mark.parametrize("name, point", POINTS)
@pytest.mark.parametrize("device", DEVICES)
def test_every_device_stays_saturated(sweeps, name, point, device):
    floor = 3 * relations.thermal_voltage(TEMPS[name])
    assert sweeps[(name, point)].values[device] >= floor


def test_sweep_spans_the_common_mode_swing():
    # the sizing's 198 mV of swing lies inside the 200 mV the sweep covers
    assert 2 * sweep.SPAN >= 0.2 * 0.99


def test_missing_corner_is_refused(tmp_path):
    text = DESIGN.read_text()
    start = text.index('name = "fs_cold"')
    path = tmp_path / "design.toml"
    path.write_text(text[:start] + 'name = "fs_cool"' + text[start + len('name = "fs_cold"'):])
    path.write_text(path.read_text().replace('limits = "signoff/biquad.limits.toml"',
                                             f'limits = "{ROOT / "signoff" / "biquad.limits.toml"}"'))
    with pytest.raises(sweep.SweepError, match="fs_cold"):
        sweep.run(SIZING, path)
