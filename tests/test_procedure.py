"""Trim choice and lock band tests."""

import numpy as np
import pytest

from measure import chain
from measure.benches import band_from_sweep
from measure.extract import MeasureError


def sweep(best):
    # ugf falls with code, nearest 5 MHz at `best`
    figures = {f"ugf_{c}": 5e6 * (1 + 0.03 * (best - c)) for c in chain.CODES}
    figures["code"] = best
    return figures


def test_trim_choice_matches_sweep():
    assert chain.check_trim(sweep(12))[0] == 12
    assert chain.check_trim(sweep(0))[0] == 0
    assert chain.check_trim(sweep(31))[0] == 31


def test_trim_refuses_wrong_choice():
    figures = sweep(12)
    figures["code"] = 13
    with pytest.raises(MeasureError):
        chain.check_trim(figures)


def test_trim_refuses_missing_code():
    figures = sweep(12)
    del figures["ugf_7"]
    with pytest.raises(MeasureError):
        chain.check_trim(figures)


def test_trim_skips_failed_crossings():
    figures = sweep(3)
    figures["ugf_31"] = -1
    assert chain.check_trim(figures)[0] == 3


def test_bits_msb_first():
    assert chain.bits(16) == [1, 0, 0, 0, 0]
    assert chain.bits(1) == [0, 0, 0, 0, 1]
    assert "alter vt4 dc=1.25" in chain.set_code(16)
    assert "alter vt0 dc=0" in chain.set_code(16)


def test_band_known_answer_either_order():
    fb = [0.1, 0.2, 0.3]
    f = [36e6, 40e6, 44e6]
    low, high = band_from_sweep(fb, f)
    assert low == pytest.approx(0.2 - 0.1 * 2.4 / 4)
    assert high == pytest.approx(0.2 + 0.1 * 2.4 / 4)
    assert band_from_sweep(fb[::-1], f[::-1]) == pytest.approx((low, high))


def test_band_open_edges_inside_sweep():
    assert band_from_sweep([0.1, 0.2, 0.3], [39e6, 40e6, 41e6]) == (-np.inf, np.inf)
    low, high = band_from_sweep([0.1, 0.2, 0.3], [39e6, 42e6, 45e6])
    assert low == -np.inf
    assert high == pytest.approx(0.1 + 0.1 * 3.4 / 3)


def test_band_unreachable_is_none():
    assert band_from_sweep([0.0, 0.2, 0.4], [43e6, 45e6, 47e6]) is None
    assert band_from_sweep([0.0, 0.2, 0.4], [31e6, 33e6, 35e6]) is None


def test_band_merges_points_at_the_rail():
    low, high = band_from_sweep([0.0, 0.0002, 0.1, 0.2], [36e6, 35.9e6, 40e6, 44e6])
    assert low == pytest.approx(0.1 * 1.6 / 4)


def test_band_refuses_garbage():
    with pytest.raises(MeasureError):
        band_from_sweep([0.1], [40e6])
    with pytest.raises(MeasureError):
        band_from_sweep([0.1, 0.2], [40e6, np.nan])


def test_band_refuses_falling_corner():
    with pytest.raises(MeasureError):
        band_from_sweep([0.1, 0.2, 0.3], [44e6, 40e6, 36e6])


def test_log_temperatures():
    text = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" \
           "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n"
    assert chain.temperatures_in_log(text) == [27.0, 70.0]


# bench-only master offset
def test_offset_copy_puts_source_at_master_input(tmp_path):
    level = tmp_path / "tuning.sp"
    level.write_text("* tuning\n.subckt tuning a b\nxmaster mip min out vss master_int\n.ends\n")
    copy = chain.offset_copy(level, tmp_path, 5e-3)
    lines = copy.read_text().splitlines()
    assert "xmaster mip_offset min out vss master_int" in lines
    assert "vmasteroffset mip_offset mip dc 0.005" in lines


def test_offset_copy_refuses_level_without_master(tmp_path):
    level = tmp_path / "tuning.sp"
    level.write_text("* tuning\n.subckt tuning a b\n.ends\n")
    with pytest.raises(MeasureError):
        chain.offset_copy(level, tmp_path, 5e-3)


def test_deck_holds_release_switch_and_reference_level():
    env = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": "n.sp", "SIGNOFF_DIR": "."}
    text = chain.deck(env, ["op"], reference_dc=0.45)
    assert "srelease nforce vctrl nrelease 0 release" in text
    assert "sin(0.45 0.075 5e+06 0)" in text
