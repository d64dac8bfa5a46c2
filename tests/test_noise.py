"""Noise share tests."""

import numpy as np
import pytest

from measure.extract import (MeasureError, device_totals, integrated_noise, noise_group,
                             noise_shares)
from measure.table import read_raw

from rawfile import DEVICE, RESISTOR, TOTAL, write_noise_raw


def test_device_totals_skip_parts(tmp_path):
    vectors = read_raw(write_noise_raw(tmp_path / "noise.raw"))
    assert device_totals(vectors) == [DEVICE, RESISTOR, "rin"]


def test_shares_add_to_total(tmp_path):
    vectors = read_raw(write_noise_raw(tmp_path / "noise.raw"))
    shares, total = noise_shares(vectors["frequency"], vectors, 1e3, 1e9)
    assert total == pytest.approx(TOTAL * np.sqrt(1e9 - 1e3), rel=1e-6)
    # the amplifier sits outside the top cell here, so all is bench noise
    assert shares["bench"] == pytest.approx(total, rel=1e-6)


def test_shares_refuse_missing_device(tmp_path):
    vectors = read_raw(write_noise_raw(tmp_path / "noise.raw"))
    for name in [n for n in vectors if n.startswith("onoise_" + RESISTOR)]:
        del vectors[name]
    with pytest.raises(MeasureError):
        noise_shares(vectors["frequency"], vectors, 1e3, 1e9)


def test_shares_refuse_missing_total(tmp_path):
    vectors = read_raw(write_noise_raw(tmp_path / "noise.raw"))
    del vectors["onoise_spectrum"]
    with pytest.raises(MeasureError):
        noise_shares(vectors["frequency"], vectors, 1e3, 1e9)


def test_known_answer_of_two_white_groups():
    freq = np.logspace(3, np.log10(2e9), 400)
    vectors = {
        "onoise_n.xdut.xcsa.xn1.nsg13_lv_nmos": np.full(freq.size, 3e-9),
        "onoise_n.xdut.xshaper.xbq1.xint2.xna1.nsg13_lv_nmos": np.full(freq.size, 4e-9),
        "onoise_spectrum": np.full(freq.size, 5e-9),
    }
    shares, total = noise_shares(freq, vectors)
    band = np.sqrt(2e9 - 1e3)
    assert total == pytest.approx(5e-9 * band, rel=1e-6)
    assert shares["csa"] == pytest.approx(3e-9 * band, rel=1e-6)
    assert shares["signal"] == pytest.approx(4e-9 * band, rel=1e-6)
    assert shares["cmfb"] == 0


@pytest.mark.parametrize("device, group", [
    ("n.xdut.xcsa.xn1.nsg13_lv_nmos", "csa"),
    ("n.xdut.xdummy.xn1.nsg13_lv_nmos", "dummy"),
    ("n.xdut.xdummylp.xr.nr1", "dummy"),
    ("n.xdut.xregulator.xpass.nsg13_hv_pmos", "rail"),
    ("n.xdut.xbias.xn1.nsg13_lv_nmos", "rail"),
    ("n.xdut.xshaper.xbq1.xin.xpa2.nsg13_lv_pmos", "signal"),
    ("n.xdut.xshaper.xbq2.xdamp.xnx1.nsg13_lv_nmos", "cmff"),
    ("n.xdut.xshaper.xbq1.xcm1.xnd1.nsg13_lv_nmos", "cmfb"),
    ("n.xdut.xshaper.xbq1.xbank1.xs0p.nsg13_lv_nmos", "shaper_other"),
    ("n.xdut.xtuning.xmaster.xna1.nsg13_lv_nmos", "tuning"),
    ("rsup", "bench"),
])
def test_groups(device, group):
    assert noise_group(device) == group


def test_group_refuses_bare_top():
    with pytest.raises(MeasureError):
        noise_group("n.xdut")


def test_white_density_integrates():
    freq = np.logspace(3, np.log10(2e9), 50)
    assert integrated_noise(freq, np.full(freq.size, 1e-9)) == pytest.approx(1e-9 * np.sqrt(2e9 - 1e3))
