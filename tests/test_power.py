"""Power record tests."""

from pathlib import Path

import pytest

from measure import benches, chain
from measure.extract import MeasureError

CASES = Path(__file__).parent / "cases"
VDD = 3.3


def currents(**changes):
    values = {"regulator_vdda": 800e-6, "bias_vdda": 50e-6, "bias_vreg": 20e-6, "csa_vreg": 300e-6,
              "dummy_vreg": 100e-6, "shaper_vreg": 250e-6, "tuning_vreg": 30e-6, "reference": 10e-6}
    values.update(changes)
    return values


def figures(supply, well=0.5e-6):
    record = {"i_" + name: value for name, value in currents().items()}
    record.update({"i_supply": supply, "i_well": well, "code": 14})
    return record


# probe copies
def test_probe_copy_breaks_each_net_at_its_pin(tmp_path):
    breaks = {"xregulator": ["vdda"], "xcsa": ["vreg"]}
    copy = chain.probe_copy(CASES / "probe_top.sp", tmp_path, "top", breaks)
    lines = copy.read_text().splitlines()
    assert "vpregulator_vdda vdda vdda_regulator dc 0" in lines
    assert "xregulator vdda_regulator vreg vreg vss regulator" in lines
    assert "vpcsa_vreg vreg vreg_csa dc 0" in lines
    assert "xcsa in out vreg_csa vss csa $ vreg on the third pin" in lines
    assert "xload out vss cparasitic c=10f" in lines


def test_probe_copy_refuses_missing_or_doubled_pin(tmp_path):
    with pytest.raises(MeasureError):
        chain.probe_copy(CASES / "probe_top.sp", tmp_path, "top", {"xbias": ["vreg"]})
    with pytest.raises(MeasureError):
        chain.probe_copy(CASES / "probe_top.sp", tmp_path, "top", {"xcsa": ["vdda"]})
    with pytest.raises(MeasureError):
        chain.probe_copy(CASES / "probe_top.sp", tmp_path, "top", {"xregulator": ["vreg"]})


def test_probes_of_the_product_levels_match_the_control_lines(tmp_path):
    control = "\n".join(benches.power_probes() + benches.well_probe())
    for level, breaks in chain.PROBES.items():
        copy = chain.probe_copy(chain.ROOT / "circuits" / f"{level}.sp", tmp_path, level, breaks)
        text = copy.read_text()
        for instance, nets in breaks.items():
            for net in nets:
                assert f"\n{chain.probe_name(instance, net)} {net} " in text
                assert chain.probe_current(level, instance, net) in control


def test_levels_take_probe_copies_only_when_asked(tmp_path):
    assert "_probes.sp" not in chain.levels(tmp_path)
    text = chain.levels(tmp_path, probes=True)
    assert "linphaseshaper_probes.sp" in text and "tuning_probes.sp" in text
    assert (tmp_path / "tuning_probes.sp").is_file()


# power by block
def test_power_by_block_known_answer():
    power = benches.power_by_block(currents(), VDD)
    assert power["regulator"] == pytest.approx(VDD * 100e-6)
    assert power["bias"] == pytest.approx(VDD * 70e-6)
    assert power["csa"] == pytest.approx(VDD * 300e-6)
    assert power["dummy"] == pytest.approx(VDD * 100e-6)
    assert power["shaper"] == pytest.approx(VDD * 250e-6)
    assert power["tuning"] == pytest.approx(VDD * 30e-6)
    assert power["reference"] == pytest.approx(VDD * 10e-6)
    assert sum(power.values()) == pytest.approx(VDD * 860e-6)


def test_power_by_block_follows_each_probe_in_both_orders():
    one = benches.power_by_block(currents(csa_vreg=300e-6, shaper_vreg=250e-6), VDD)
    two = benches.power_by_block(currents(csa_vreg=250e-6, shaper_vreg=300e-6), VDD)
    assert one["csa"] == pytest.approx(two["shaper"])
    assert one["shaper"] == pytest.approx(two["csa"])
    assert one["regulator"] == pytest.approx(two["regulator"])


@pytest.mark.parametrize("changes", [{"csa_vreg": -300e-6}, {"regulator_vdda": 600e-6},
                                     {"tuning_vreg": float("nan")}, {"bias_vdda": "garbled"}])
def test_power_by_block_refuses_bad_currents(changes):
    with pytest.raises(MeasureError):
        benches.power_by_block(currents(**changes), VDD)


def test_power_by_block_refuses_missing_probe_or_supply():
    values = currents()
    del values["dummy_vreg"]
    with pytest.raises(MeasureError):
        benches.power_by_block(values, VDD)
    with pytest.raises(MeasureError):
        benches.power_by_block(currents(), 0.0)


# record against the supply
def test_power_figures_add_up_to_the_supply():
    record = benches.power_figures(figures(supply=861e-6), VDD)
    assert record["power_sum_mw"] == pytest.approx(VDD * 0.860)
    assert record["power_supply_mw"] == pytest.approx(VDD * 0.861)
    assert record["power_csa_uw"] == pytest.approx(VDD * 300)
    assert record["well_pa"] == pytest.approx(0.5e6)


def test_power_figures_refuse_a_missed_block_either_side():
    with pytest.raises(MeasureError):
        benches.power_figures(figures(supply=900e-6), VDD)
    with pytest.raises(MeasureError):
        benches.power_figures(figures(supply=820e-6), VDD)
    record = figures(supply=861e-6)
    del record["i_well"]
    with pytest.raises(MeasureError):
        benches.power_figures(record, VDD)


def test_power_record_switch(monkeypatch):
    monkeypatch.delenv("POWER_BY_BLOCK", raising=False)
    assert benches.power_record() is False
    monkeypatch.setenv("POWER_BY_BLOCK", "1")
    assert benches.power_record() is True
    monkeypatch.setenv("POWER_BY_BLOCK", "yes")
    with pytest.raises(MeasureError):
        benches.power_record()


# tracking against the master
def test_tracking_known_answer():
    assert benches.tracking(40e6, 5e6) == pytest.approx(0.0, abs=1e-12)
    assert benches.tracking(38e6, 5e6) == pytest.approx(-5.0, rel=1e-9)


def test_tracking_catches_factor_of_two_and_sign():
    assert benches.tracking(40e6, 10e6) == pytest.approx(-50.0, rel=1e-9)
    assert benches.tracking(42e6, 5e6) == pytest.approx(5.0, rel=1e-9)


def test_tracking_refuses_garbled_input():
    for corner, master in ((float("nan"), 5e6), (40e6, 0.0), (-40e6, 5e6)):
        with pytest.raises(MeasureError):
            benches.tracking(corner, master)
