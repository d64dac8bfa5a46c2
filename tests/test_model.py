"""Model equations on ideal Gm-C cases."""

import numpy as np
import pytest

from measure.extract import MeasureError
from measure import table
from model import blocks, gmc

CASES = "tests/cases/"


def ideal_biquad_z(freq, c1, c2, g1, g2, gf, gb):
    """Transimpedances of an ideal two-node Gm-C biquad, for a test current into each node."""
    s = 2j * np.pi * freq
    y = np.zeros(freq.shape + (2, 2), complex)
    y[:, 0, 0] = g1 + s * c1
    y[:, 1, 1] = g2 + s * c2
    y[:, 1, 0] = -gf
    y[:, 0, 1] = gb
    z = np.linalg.inv(y)
    return z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1]


def test_biquad_known_answer():
    # gm 200 uS on 0.8 and 0.9 pF, damping 400 uS on node 2
    freq = np.arange(1, 401) * 0.5e6
    c1, c2, gm, gd = 0.8e-12, 0.9e-12, 200e-6, 400e-6
    y = gmc.node_admittance(*ideal_biquad_z(freq, c1, c2, 0.0, gd, gm, gm))
    result = gmc.biquad(freq, y, 10e6)
    f0 = gm / (2 * np.pi * np.sqrt(c1 * c2))
    assert result["f0"] == pytest.approx(f0, rel=1e-6)
    assert result["q"] == pytest.approx(gm / gd * np.sqrt(c2 / c1), rel=1e-6)
    assert result["c1"] == pytest.approx(c1, rel=1e-6)
    assert result["c2"] == pytest.approx(c2, rel=1e-6)
    assert result["gf"] == pytest.approx(gm, rel=1e-6)


def test_biquad_refuses_inverted_feedback():
    freq = np.arange(1, 401) * 0.5e6
    y = gmc.node_admittance(*ideal_biquad_z(freq, 0.8e-12, 0.9e-12, 0.0, 4e-4, 2e-4, -2e-4))
    with pytest.raises(MeasureError):
        gmc.biquad(freq, y, 10e6)


def ideal_master_gain(gm, c, freq=5e6, dc_gain=8.0):
    # damped integrator gm / (gm/A0 + j w C)
    return np.abs(gm / (gm / dc_gain + 2j * np.pi * freq * c))


def test_master_ugf_known_answer():
    gm, c = 25e-6, 0.8e-12
    assert gmc.master_ugf(ideal_master_gain(gm, c)) == pytest.approx(gm / (2 * np.pi * c), rel=1e-9)


def test_trim_code_known_answer():
    # bank of 22.4 fF steps, gm set so that code 12 sits nearest 5 MHz
    steps = 470e-15 + 22.4e-15 * np.arange(32)
    gm = 2 * np.pi * 5e6 * (steps[12] + 3e-15)
    code, ugf = gmc.trim_code(ideal_master_gain(gm, steps))
    assert code == 12
    assert ugf[12] > 5e6 > ugf[13]


def test_trim_code_with_measured_dc_gain():
    gm, c = 200e-6, 6.4e-12
    steps = c * (1 + 0.05 * (np.arange(32) - 15))
    gains = ideal_master_gain(gm, steps, dc_gain=5.4)
    code, ugf = gmc.trim_code(gains, np.full(32, 5.4))
    assert code == 15
    assert ugf[15] == pytest.approx(gm / (2 * np.pi * c), rel=1e-9)
    with pytest.raises(MeasureError):
        gmc.trim_code(gains, np.full(32, 0.5))


def test_trim_code_takes_nearer_either_side():
    # 5.06 MHz above against 4.90 MHz below, and 5.14 against 4.98
    for above, below, expected in ((5.06e6, 4.90e6, 7), (5.14e6, 4.98e6, 8)):
        ugf = 5e6 + (7.5 - np.arange(32)) * 0.1e6
        ugf[7], ugf[8] = above, below
        gain = 8 * ugf / np.sqrt(64 * 5e6 ** 2 + ugf ** 2)
        assert gmc.trim_code(gain)[0] == expected


def test_trim_code_bank_ends():
    assert gmc.trim_code(8 * np.full(32, 0.3) - np.arange(32) * 1e-3)[0] == 31
    assert gmc.trim_code(np.full(32, 0.5) - np.arange(32) * 1e-3)[0] == 0


def test_trim_code_refuses_rising_or_short_sweep():
    with pytest.raises(MeasureError):
        gmc.trim_code(np.linspace(0.5, 1.5, 32))
    with pytest.raises(MeasureError):
        gmc.trim_code(np.linspace(1.5, 0.5, 31))


def test_lock_bias_known_answer():
    fb = np.linspace(0, 0.45, 19)
    gain = np.exp(0.9 * (fb - 0.25))
    value, clamped = gmc.lock_bias(fb, gain)
    assert value == pytest.approx(0.25, abs=1e-9)
    assert not clamped


def test_lock_bias_clamps_at_either_end():
    fb = np.linspace(0, 0.45, 19)
    assert gmc.lock_bias(fb, np.exp(fb + 0.1)) == (0.0, True)
    assert gmc.lock_bias(fb, np.exp(fb - 1.0)) == (pytest.approx(0.45), True)


def test_lock_bias_refuses_falling_gain():
    fb = np.linspace(0, 0.45, 19)
    with pytest.raises(MeasureError):
        gmc.lock_bias(fb, np.exp(-(fb - 0.25)))


def test_shaper_corner_of_one_pole():
    # 40 MHz pole cascaded with a flat stage, and one at twice the pole
    freq = np.arange(1, 2001) * 0.5e6
    pole = 1 / (1 + 1j * freq / 40e6)
    corner, _ = gmc.corner(freq, gmc.shaper(pole, np.ones_like(pole)))
    assert corner == pytest.approx(40e6, rel=2e-3)
    slower = 1 / (1 + 1j * freq / 20e6)
    assert gmc.corner(freq, gmc.shaper(slower, np.ones_like(pole)))[0] == pytest.approx(20e6, rel=2e-3)


def test_peak_of_cr_rc_known_answer():
    # 1 / (1 + j w tau)^2 answers a unit charge with t/tau^2 exp(-t/tau), peak 1/(e tau) at tau
    freq = np.arange(1, 4001) * 0.5e6
    tau = 20e-9
    transfer = 1 / (1 + 2j * np.pi * freq * tau) ** 2
    per_electron, peaking = gmc.peak_per_electron(freq, transfer, width=1e-12)
    assert per_electron / gmc.ELECTRON == pytest.approx(1 / (np.e * tau), rel=5e-3)
    assert peaking == pytest.approx(tau, rel=0.03)


def test_peak_refuses_inverted_pulse():
    freq = np.arange(1, 4001) * 0.5e6
    transfer = -1 / (1 + 2j * np.pi * freq * 20e-9) ** 2
    with pytest.raises(MeasureError):
        gmc.peak_per_electron(freq, transfer)


def test_enc_of_white_noise_known_answer():
    # 10 nV/rtHz at biquad 1's output through a flat unit gain, nothing from biquad 2
    freq = np.arange(1, 2001) * 0.5e6
    noise_freq = np.logspace(3, np.log10(2.5e9), 300)
    density = np.full(noise_freq.shape, 10e-9)
    first = (noise_freq, density, {"shaper": density})
    second = (noise_freq, np.zeros_like(density), {"shaper": np.zeros_like(density)})
    flat = np.ones(freq.shape, complex)
    total, shares = gmc.enc(freq, flat, first, second, 1e-6, f_high=1e9)
    expected = 10e-9 * np.sqrt(1e9 - 1e3) / 1e-6
    assert total == pytest.approx(expected, rel=0.01)
    assert shares["shaper"] == pytest.approx(expected, rel=0.01)


def test_enc_refuses_runs_on_two_grids():
    freq = np.arange(1, 2001) * 0.5e6
    a = np.logspace(3, np.log10(2.5e9), 300)
    b = np.logspace(3, np.log10(2.5e9), 301)
    first = (a, np.ones_like(a), {"shaper": np.ones_like(a)})
    second = (b, np.ones_like(b), {"shaper": np.ones_like(b)})
    with pytest.raises(MeasureError):
        gmc.enc(freq, np.ones(freq.shape, complex), first, second, 1e-6)


def test_echoed_rows_read_and_refuse_garbage():
    rows = blocks.read_rows("trim_gain 0 1.05\nother line\ntrim_gain 1 1.01\n", "trim_gain", 2)
    assert rows.tolist() == [[0, 1.05], [1, 1.01]]
    with pytest.raises(MeasureError):
        blocks.read_rows("trim_gain 0 nan\n", "trim_gain", 2)
    with pytest.raises(MeasureError):
        blocks.read_rows("trim_gain 0\n", "trim_gain", 2)
    with pytest.raises(MeasureError):
        blocks.read_rows("nothing here\n", "trim_gain", 2)


def test_named_table_refuses_missing_short_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        table.read_named(tmp_path / "missing.txt", 2)
    with pytest.raises(MeasureError):
        table.read_named(CASES + "model_short_row.txt", 2)
    with pytest.raises(MeasureError):
        table.read_named(CASES + "model_garbled.txt", 2)
    freq, (re, im) = table.read_named(CASES + "model_table.txt", 2)
    assert freq.tolist() == [5e5, 1e6, 1.5e6]
    assert re[1] == pytest.approx(0.98)


def test_probe_copy_refuses_missing_cell():
    with pytest.raises(MeasureError):
        blocks.probe_copy("circuits/biquad2.sp", "nokit_cell", ["n3p", "n3n"])
    text = blocks.probe_copy("circuits/biquad2.sp", "biquad2", ["n3p", "n3n"])
    assert text.splitlines()[0].endswith("vss n3p n3n")


def test_record_corner_setting_from_header(tmp_path):
    from model import records
    folder = tmp_path / "slow_cold"
    folder.mkdir()
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "header.spice").write_text("* slow_cold\n.option seed=1\n.temp 10\n.param vdd=3.0\n.param vref=1.25\n")
    setting = records.corner_setting(folder)
    assert (setting["SIGNOFF_TEMP"], setting["SIGNOFF_VDD"], setting["SIGNOFF_CORNER"]) == ("10", "3.0", "slow_cold")


def test_record_refuses_missing_or_doubled_temperature(tmp_path):
    from model import records
    folder = tmp_path / "tt"
    folder.mkdir()
    with pytest.raises(ValueError):
        records.corner_setting(folder)
    (folder / "cells.spice").write_text("* cells\n")
    (folder / "header.spice").write_text(".temp 27\n.temp 70\n.param vdd=3.3\n")
    with pytest.raises(ValueError):
        records.corner_setting(folder)
