"""Trim choice and lock band tests."""

import numpy as np
import pytest

from measure import chain
from measure.benches import band_from_sweep
from measure.extract import MeasureError


def ugf(best, code):
    # ugf falls with code, nearest 5 MHz at `best`
    return 5e6 * (1 + 0.03 * (best - code) + 0.001)


def search(best, codes):
    text = "\n".join(f"trim step {c} {ugf(best, c):.6e}" for c in codes)
    return {"code": best}, text


def test_trim_choice_known_answer():
    assert chain.check_trim(*search(12, [15, 11, 12, 13]))[0] == 12
    assert chain.check_trim(*search(0, [15, 2, 0, 1]))[0] == 0
    assert chain.check_trim(*search(31, [15, 29, 31]))[0] == 31


def test_trim_picks_nearer_of_bracket_either_side():
    # 5.06 MHz at code 7 against 4.90 MHz at code 8, and the reverse
    text = "trim step 15 3.8e6\ntrim step 7 5.06e6\ntrim step 8 4.90e6"
    assert chain.check_trim({"code": 7}, text)[0] == 7
    text = "trim step 15 3.8e6\ntrim step 7 5.14e6\ntrim step 8 4.98e6"
    assert chain.check_trim({"code": 8}, text)[0] == 8


def test_trim_refuses_wrong_choice():
    figures, text = search(12, [15, 11, 12, 13])
    figures["code"] = 13
    with pytest.raises(MeasureError):
        chain.check_trim(figures, text)


def test_trim_refuses_open_bracket():
    with pytest.raises(MeasureError):
        chain.check_trim(*search(12, [15, 10]))
    with pytest.raises(MeasureError):
        chain.check_trim(*search(31, [15, 30]))


def test_trim_refuses_rising_ugf():
    text = "trim step 15 5.5e6\ntrim step 10 4.5e6\ntrim step 11 5.2e6"
    with pytest.raises(MeasureError):
        chain.check_trim({"code": 10}, text)


def test_trim_refuses_missing_or_garbled_steps():
    with pytest.raises(MeasureError):
        chain.check_trim({"code": 12}, "")
    with pytest.raises(MeasureError):
        chain.check_trim({"code": 12}, "trim step 12 nan\ntrim step 13 4.8e6")
    with pytest.raises(MeasureError):
        chain.check_trim({"code": 12}, "trim step 12 5.1e6 x\ntrim step 13 4.8e6")
    with pytest.raises(MeasureError):
        chain.check_trim({}, "trim step 12 5.1e6\ntrim step 13 4.8e6")


def test_trim_search_restores_enable():
    lines = chain.trim_search()
    assert lines[1] == "alter @ven[pwl] = [ 0 0 1 0 ]"
    assert lines[-1].startswith("alter @ven[pwl] = [ 0 0 1e-06 0")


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


def test_deck_holds_release_switch_and_reference_level(tmp_path):
    netlist = tmp_path / "n.sp"
    netlist.write_text("* cells\n")
    env = {"SIGNOFF_HEADER": "h.sp", "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)}
    text = chain.deck(env, ["op"], reference_dc=0.45)
    assert "srelease nforce vctrl nrelease 0 release" in text
    assert "sin(0.45 0.075 5e+06 0)" in text


def test_settled_lock_known_answer_and_sign():
    assert chain.check_settled({"well_fb_v": 0.2010, "well_fb_before_v": 0.2000}) == pytest.approx(1e-3)
    assert chain.check_settled({"well_fb_v": 0.2000, "well_fb_before_v": 0.2010}) == pytest.approx(-1e-3)


def test_settled_lock_refuses_moving_or_missing():
    with pytest.raises(MeasureError):
        chain.check_settled({"well_fb_v": 0.2030, "well_fb_before_v": 0.2000})
    with pytest.raises(MeasureError):
        chain.check_settled({"well_fb_v": 0.1970, "well_fb_before_v": 0.2000})
    with pytest.raises(MeasureError):
        chain.check_settled({"well_fb_v": 0.2})


def test_levels_leave_out_a_drawn_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n.SUBCKT biquad1 inp inn\n.ends\n.subckt gm_unit a b\n.ends\n")
    text = chain.levels(netlist=netlist)
    assert "biquad1.sp" not in text
    assert "biquad2.sp" in text and "linphaseshaper.sp" in text
    assert "biquad1.sp" in chain.levels()
